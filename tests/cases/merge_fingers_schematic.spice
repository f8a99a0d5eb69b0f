* the schematic of merge_fingers.spice: two ng=2 units on g, one in each orientation, and one device on c
.subckt unit d g s b
XM1 d g s b sg13_lv_nmos w=4.8u l=0.25u ng=2 m=1
.ends
.subckt pair a b c vss
xu1 a g b vss unit
xu2 b g a vss unit
XM3 a c b vss sg13_lv_nmos w=2.4u l=0.25u ng=1 m=1
XR1 a c vss rsil w=0.5e-6 l=49e-6 m=1 b=0
.ends
