embleed conversion gain, compression and mixer currents with the LO running

.include $ROOT/spice/embleed.spice
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/rfcore.spice
.include $ROOT/bench/pairsense.inc
.include $ROOT/bench/losource.inc

.param iref=38.625u
.param comparator_on=1
.param rf_peak=0.632m

xdut VDD 0 RFIN LOP LON IFP IFN VREF EN IREF CMP_EN CMP CODE0 CODE1 CODE2 CODE3 CODE4 embleed

* supplies, enable and tester current; the tester current is off in mission mode
vsupply VDD 0 {vdd}
vref VREF 0 {vref}
ven EN 0 {vdd}
vcmpen CMP_EN 0 {vdd*comparator_on}
iiref 0 IREF {iref*comparator_on}
rtester IREF 0 5meg
ctester IREF 0 3p

* RF port, open-circuit peak 0.632 mV at -60 dBm, stepped to 6.32 mV (-40 dBm) at 500 ns.
* The step starts on a whole number of RF periods, so the two sources stay in phase.
vrf RFSOURCE RFSTEP dc 0 sin(0 {rf_peak} 2.44g)
vrf40 RFSTEP 0 dc 0 sin(0 {10*rf_peak - rf_peak} 2.44g 500n)
rrf RFSOURCE RFIN 50

* LO, 0 dBm per pin in antiphase from 50 ohm, DC-coupled
xlo LOP LON losource kind=0 peak=0.632 delay=0

* IF load, with its current sensed for the pair's RF share
vcifp IFP IFPLOAD 0
cifp IFPLOAD 0 2p
vcifn IFN IFNLOAD 0
cifn IFNLOAD 0 2p
xpair xdut.vlna IFP IFN 0 PAIRP PAIRN pairsense

.save v(RFSOURCE) v(RFIN) v(IFP) v(IFN) i(vsupply) v(CMP) v(tsense) v(xdut.vlna) v(xdut.xcore.vblo)
.save v(PAIRP) v(PAIRN) i(vcifp) i(vcifn)

.include $ROOT/bench/search27.inc

.control
* mission mode: comparator off, the found code kept
alterparam comparator_on = 0
reset

* LO at rest
op
let i_pair_op_ua = (v(PAIRP) + v(PAIRN))*1e6
let vlna_v = v(xdut.vlna)
print vlna_v i_pair_op_ua
set pair_op = "$&i_pair_op_ua"

* The LO starts at 0 from rest, and the servo then takes vblo from its rest level down
* to its LO-on level, so the -60 dBm window opens at 400 ns. Both tones fit 100 ns
* exactly (244 and 243 periods), and each amplitude is a correlation with a reference
* cosine and sine. The -40 dBm window follows 100 ns after the step. A fixed 8 ps step:
* left to the truncation error, the small tone came out 1.6 dB high.
tran 8p 700n 0 8p

let vif = v(IFP) - v(IFN)
let if_cos = vif*cos(2*pi*10e6*time)
let if_sin = vif*sin(2*pi*10e6*time)
let rf_cos = v(RFIN)*cos(2*pi*2.44e9*time)
let rf_sin = v(RFIN)*sin(2*pi*2.44e9*time)
let source_cos = v(RFSOURCE)*cos(2*pi*2.44e9*time)
let source_sin = v(RFSOURCE)*sin(2*pi*2.44e9*time)
let supply_current = -i(vsupply)
let ifcm = (v(IFP) + v(IFN))/2
* The pair's drain current as the IF nodes see it: what the load copies carry, less what
* leaves into the IF capacitors. On the schematic it read the switches' channel current
* within 0.1 % on average and 3 % low at RF, the share of the nodes' own capacitance.
let ipair = v(PAIRP) + v(PAIRN) - i(vcifp) - i(vcifn)
let pair_cos = ipair*cos(2*pi*2.44e9*time)
let pair_sin = ipair*sin(2*pi*2.44e9*time)

* -60 dBm
meas tran if_cos_60 integ if_cos from=400n to=500n
meas tran if_sin_60 integ if_sin from=400n to=500n
meas tran rf_cos_60 integ rf_cos from=400n to=500n
meas tran rf_sin_60 integ rf_sin from=400n to=500n
meas tran source_cos_60 integ source_cos from=400n to=500n
meas tran source_sin_60 integ source_sin from=400n to=500n
meas tran supply_average avg supply_current from=400n to=500n
meas tran pair_average avg ipair from=400n to=500n
meas tran vblo_average avg v(xdut.xcore.vblo) from=400n to=500n

* settling: each node's mean over the second half of a window against the first
meas tran vlna_first avg v(xdut.vlna) from=400n to=450n
meas tran vlna_second avg v(xdut.vlna) from=450n to=500n
meas tran vblo_first avg v(xdut.xcore.vblo) from=400n to=450n
meas tran vblo_second avg v(xdut.xcore.vblo) from=450n to=500n
meas tran ifcm_first avg ifcm from=400n to=450n
meas tran ifcm_second avg ifcm from=450n to=500n
meas tran vlna_first_40 avg v(xdut.vlna) from=600n to=650n
meas tran vlna_second_40 avg v(xdut.vlna) from=650n to=700n
meas tran vblo_first_40 avg v(xdut.xcore.vblo) from=600n to=650n
meas tran vblo_second_40 avg v(xdut.xcore.vblo) from=650n to=700n
meas tran ifcm_first_40 avg ifcm from=600n to=650n
meas tran ifcm_second_40 avg ifcm from=650n to=700n

* -40 dBm
meas tran if_cos_40 integ if_cos from=600n to=700n
meas tran if_sin_40 integ if_sin from=600n to=700n
meas tran rf_cos_40 integ rf_cos from=600n to=700n
meas tran rf_sin_40 integ rf_sin from=600n to=700n
meas tran pair_least min ipair from=600n to=700n
meas tran pair_average_40 avg ipair from=600n to=700n
meas tran pair_cos_40 integ pair_cos from=600n to=700n
meas tran pair_sin_40 integ pair_sin from=600n to=700n

* S11 with the LO running: the reflection is 2 v(RFIN)/v(RFSOURCE) - 1, both as phasors
let pin_phasor = rf_cos_60 - j(rf_sin_60)
let source_phasor = source_cos_60 - j(source_sin_60)
let reflection = 2*pin_phasor/source_phasor - 1

* figures
let cg_db = 20*log10(sqrt(if_cos_60^2 + if_sin_60^2)/sqrt(rf_cos_60^2 + rf_sin_60^2))
let cg_40_db = 20*log10(sqrt(if_cos_40^2 + if_sin_40^2)/sqrt(rf_cos_40^2 + rf_sin_40^2))
let cg_change_db = cg_40_db - cg_db
let cg_drop_db = abs(cg_change_db)
let power_mw = supply_average*@vsupply[dc]*1e3
let supply_ua = supply_average*1e6
let i_pair_ua = pair_average*1e6
let i_pair_op_ua = $pair_op
let i_pair_40_ua = pair_average_40*1e6
let i_pair_min_ua = pair_least*1e6
let s11_lo_db = 20*log10(mag(reflection))
let i_pair_rf_ua = 2/100e-9*sqrt(pair_cos_40^2 + pair_sin_40^2)*1e6
let pair_rf_ratio = i_pair_rf_ua/i_pair_40_ua
let vblo_v = vblo_average
let vlna_drift_mv = 1e3*(vlna_second - vlna_first)
let vblo_drift_mv = 1e3*(vblo_second - vblo_first)
let ifcm_drift_mv = 1e3*(ifcm_second - ifcm_first)
let vlna_drift_40_mv = 1e3*(vlna_second_40 - vlna_first_40)
let vblo_drift_40_mv = 1e3*(vblo_second_40 - vblo_first_40)
let ifcm_drift_40_mv = 1e3*(ifcm_second_40 - ifcm_first_40)
print cg_db cg_40_db cg_drop_db cg_change_db power_mw supply_ua s11_lo_db
print i_pair_ua i_pair_op_ua i_pair_40_ua i_pair_min_ua i_pair_rf_ua pair_rf_ratio vblo_v
print vlna_drift_mv vblo_drift_mv ifcm_drift_mv vlna_drift_40_mv vblo_drift_40_mv ifcm_drift_40_mv

* A window on a node still moving would judge a gain that the chip never settles to. The
* IF common mode may move by 2 % of the load drop, which is 2 % of the pair current.
let worst_vlna = max(abs(vlna_drift_mv), abs(vlna_drift_40_mv))
let worst_bias = max(abs(vblo_drift_mv), abs(vblo_drift_40_mv))
let worst_ifcm = max(abs(ifcm_drift_mv), abs(ifcm_drift_40_mv))
let ifcm_limit_mv = 20*(vlna_first + vlna_second - ifcm_first - ifcm_second)/2
if worst_vlna gt 1 or worst_bias gt 2 or worst_ifcm gt ifcm_limit_mv
  echo "Error: VLNA, vblo or the IF common mode moved more than 1 mV, 2 mV or 2 % of the load drop across a window"
  quit 1
end
.endc
.end
