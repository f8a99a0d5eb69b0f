embleed LNA stability factor, RFIN to lna_out

.include $ROOT/spice/embleed.spice
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/rfcore.spice
.include $ROOT/bench/pairsense.inc
.include $ROOT/bench/losource.inc

.param iref=38.625u

* embleed built up here, so that port 2 can reach lna_out, with an ammeter on
* the LNA supply
xlg RFIN RFIN_CORE inductor l={lg}
xcore RFIN_CORE LNA_OUT LOP LON IFP IFN VLNA_LNA VLNA VLNA 0 ISENSE rfcore
vilna VLNA VLNA_LNA 0
xregulator VDD 0 VREF EN CODE0 CODE1 CODE2 CODE3 CODE4 VLNA VLNA regulator
xcomparator VDD 0 IREF ISENSE CMP_EN CMP comparator

* supplies, enable and tester current
vsupply VDD 0 {vdd}
vref VREF 0 {vref}
ven EN 0 {vdd}
vcmpen CMP_EN 0 {vdd}
iiref 0 IREF {iref}
rtester IREF 0 5meg
ctester IREF 0 3p

* ports, DC-blocked so that neither moves the bias
vport1 PORT1SOURCE 0 dc 0 ac 1
rport1 PORT1SOURCE PORT1 50
cport1 PORT1 RFIN 10n
vport2 PORT2SOURCE 0 dc 0 ac 0
rport2 PORT2SOURCE PORT2 50
cport2 PORT2 LNA_OUT 10n

* LO, 0 dBm per pin in antiphase from 50 ohm, DC-coupled, and the hold sources on the
* switch gates that the held-LO search drives through 50 ohm once the LO is at rest
.param lo_peak=0 hold_r=1e12
xlo LOP LON losource kind=0 peak={lo_peak} delay=0
vlophold LOPHOLD 0 dc 0
rlophold LOPHOLD xcore.xmixer_glop {hold_r}
vlonhold LONHOLD 0 dc 0
rlonhold LONHOLD xcore.xmixer_glon {hold_r}

* IF load
cifp IFP 0 2p
cifn IFN 0 2p

* the pair's current, read from the IF nodes
xpair VLNA IFP IFN 0 PAIRP PAIRN pairsense

.include $ROOT/bench/search27.inc

.control
set pair_p = v(PAIRP)
set pair_n = v(PAIRN)
set lo_settle = 500e-9
.endc

.include $ROOT/bench/lorun.inc
.include $ROOT/bench/lohold.inc

.control
let vlna = v(VLNA)
let vlna_out = v(LNA_OUT)
echo "VLNA $&vlna V, lna_out $&vlna_out V"

* operating point with the ports, then with them removed
let ilna = i(vilna)
set ilna = "$&ilna"
echo "with ports: lna_out $&vlna_out V, LNA current $ilna A"
alter rport1 = 1e15
alter rport2 = 1e15
op
let vlna_out_open = v(LNA_OUT)
let ilna_open = i(vilna)
echo "ports removed: lna_out $&vlna_out_open V, LNA current $&ilna_open A"
let bias_shift = 100*abs(ilna_open/$ilna - 1)
echo "LNA current shift from the ports $&bias_shift %"
set bias_shift_text = "$&bias_shift"
alter rport1 = 50
alter rport2 = 50

* port 1 driven
ac dec 50 0.1G 10G
let s11 = 2*v(PORT1) - 1
let s21 = 2*v(PORT2)
set drive1 = "$curplot"

* port 2 driven
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac dec 50 0.1G 10G
let s12 = 2*v(PORT1)
let s22 = 2*v(PORT2) - 1
let s11 = {$drive1}.s11
let s21 = {$drive1}.s21

let delta = s11*s22 - s12*s21
let mu = (1 - mag(s11)^2)/(mag(s22 - conj(s11)*delta) + mag(s12*s21))
let mu_min = vecmin(mu)
let bias_shift_pct = $bias_shift_text
print mu_min bias_shift_pct
.endc
.end
