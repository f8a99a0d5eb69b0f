* Lumped inductor, Q = 10 at 2.44 GHz (the kit has no inductor model)
.subckt inductor a b l=10n
.param rs = {2*3.14159265*2.44e9*l/10}
l1 a mid {l}
r1 mid b {rs}
.ends inductor
