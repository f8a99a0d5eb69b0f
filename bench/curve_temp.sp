embleed conversion gain at -60 dBm with the code found at 27 C, for the sweep over temperature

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

* RF port, -60 dBm
vrf RFSOURCE 0 dc 0 sin(0 {rf_peak} 2.44g)
rrf RFSOURCE RFIN 50

* LO, 0 dBm per pin in antiphase from 50 ohm, DC-coupled
xlo LOP LON losource kind=0 peak=0.632 delay=0

* IF load
cifp IFP 0 2p
cifn IFN 0 2p

* the pair's current, read from the IF nodes
xpair xdut.vlna IFP IFN 0 PAIRP PAIRN pairsense

.save v(RFIN) v(IFP) v(IFN) i(vsupply) v(CMP) v(tsense) v(xdut.vlna) v(xdut.xcore.vblo)
.save v(PAIRP) v(PAIRN)

.include $ROOT/bench/search27.inc

.control
* mission mode: comparator off, the found code kept
alterparam comparator_on = 0
reset

* The window opens 400 ns after the LO starts and holds whole periods of both tones and
* the IF, as in conv. The same fixed 8 ps step, because the small tone reads high with a
* free one.
tran 8p 500n 0 8p

let vif = v(IFP) - v(IFN)
let if_cos = vif*cos(2*pi*10e6*time)
let if_sin = vif*sin(2*pi*10e6*time)
let rf_cos = v(RFIN)*cos(2*pi*2.44e9*time)
let rf_sin = v(RFIN)*sin(2*pi*2.44e9*time)
let supply_current = -i(vsupply)
let ipair = v(PAIRP) + v(PAIRN)
let ifcm = (v(IFP) + v(IFN))/2

meas tran if_cos_60 integ if_cos from=400n to=500n
meas tran if_sin_60 integ if_sin from=400n to=500n
meas tran rf_cos_60 integ rf_cos from=400n to=500n
meas tran rf_sin_60 integ rf_sin from=400n to=500n
meas tran supply_average avg supply_current from=400n to=500n
meas tran pair_average avg ipair from=400n to=500n
meas tran run_temp avg v(tsense) from=400n to=500n

* settling across the window
meas tran vlna_first avg v(xdut.vlna) from=400n to=450n
meas tran vlna_second avg v(xdut.vlna) from=450n to=500n
meas tran vblo_first avg v(xdut.xcore.vblo) from=400n to=450n
meas tran vblo_second avg v(xdut.xcore.vblo) from=450n to=500n
meas tran ifcm_first avg ifcm from=400n to=450n
meas tran ifcm_second avg ifcm from=450n to=500n

let cg_db = 20*log10(sqrt(if_cos_60^2 + if_sin_60^2)/sqrt(rf_cos_60^2 + rf_sin_60^2))
let supply_ua = supply_average*1e6
let i_pair_ua = pair_average*1e6
let vlna_v = (vlna_first + vlna_second)/2
let vlna_drift_mv = 1e3*(vlna_second - vlna_first)
let vblo_drift_mv = 1e3*(vblo_second - vblo_first)
let ifcm_drift_mv = 1e3*(ifcm_second - ifcm_first)
print cg_db supply_ua i_pair_ua vlna_v run_temp
print vlna_drift_mv vblo_drift_mv ifcm_drift_mv

* same settling limits as conv
let ifcm_limit_mv = 20*(vlna_first + vlna_second - ifcm_first - ifcm_second)/2
if abs(vlna_drift_mv) gt 1 or abs(vblo_drift_mv) gt 2 or abs(ifcm_drift_mv) gt ifcm_limit_mv
  echo "Error: VLNA, vblo or the IF common mode moved more than 1 mV, 2 mV or 2 % of the load drop across the window"
  quit 1
end
.endc
.end
