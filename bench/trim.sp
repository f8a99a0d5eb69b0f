embleed trim: LNA current with the code found at 27 C
.include $ROOT/spice/embleed.spice
.include $ROOT/spice/rfcore.spice
.include $ROOT/spice/inductor.spice
.include $ROOT/bench/losource.inc


* supplies and enables
vsupply vdd 0 {vdd}
vvref vref 0 {vref}
ven en 0 {vdd}
vcmpen cmp_en 0 {vdd}

* tester current with its output resistance and pin capacitance
iiref 0 iref 38.63u
rtester iref 0 4meg
ctester iref 0 3p

* RF and LO sources at rest
vrf rfsource 0 0
rrf rfsource rfin 50
xlo lop lon losource kind=0 peak=0 delay=0
cifp ifp 0 2p
cifn ifn 0 2p

* The LNA takes its supply through vlnameter, so the deck reads the inverter's current
* without touching the LNA.
xlg rfin rfin_core inductor l={lg}
xcore rfin_core lna_out lop lon ifp ifn vlna_lna vlna vlna 0 isense rfcore
vlnameter vlna vlna_lna 0
xregulator vdd 0 vref en code0 code1 code2 code3 code4 vlna vlna regulator
xcomparator vdd 0 iref isense cmp_en cmp comparator

.include $ROOT/bench/search27.inc

.control
* trimmed, at the corner's temperature
op
let i_lna_ua = i(vlnameter)*1e6
let isense_ua = abs(@n.xcomparator.xmclamp.nsg13_lv_pmos[ids])*1e6
let vlna_v = v(vlna)
let vbp_v = v(xcore.vbp)
let run_temp = v(tsense)
print i_lna_ua isense_ua vlna_v vbp_v run_temp

* untrimmed, mid code at 27 C
alterparam code = 16
reset
option temp=27
op
let i_lna_mid_ua = i(vlnameter)*1e6
let vlna_mid_v = v(vlna)
print i_lna_mid_ua vlna_mid_v
.endc
.end
