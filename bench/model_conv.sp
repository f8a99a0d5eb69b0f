* embleed model: LNA and mixer gains in transient, small and large RF, from the LO-on state
.include $ROOT/spice/embleed.spice
.include $ROOT/spice/inductor.spice
.include $ROOT/bench/losource.inc

.param iref=38.625u
.param comparator_on=1
.param rf_peak=0.632m rf_large_peak=11.25m

xdut VDD 0 RFIN LOP LON IFP IFN VREF EN IREF CMP_EN CMP CODE0 CODE1 CODE2 CODE3 CODE4 embleed

* supplies, enable and tester current; the tester current is off in mission mode
vsupply VDD 0 {vdd}
vref VREF 0 {vref}
ven EN 0 {vdd}
vcmpen CMP_EN 0 {vdd*comparator_on}
iiref 0 IREF {iref*comparator_on}
rtester IREF 0 5meg
ctester IREF 0 3p

* RF port, -60 dBm available (0.632 mV open-circuit peak), stepped to -35 dBm (11.25 mV) at 150 ns on a
* whole number of RF periods
vrf RFSOURCE RFSTEP dc 0 sin(0 {rf_peak} 2.44g)
vrflarge RFSTEP 0 dc 0 sin(0 {rf_large_peak - rf_peak} 2.44g 150n)
rrf RFSOURCE RFIN 50

* LO, 0 dBm per pin in antiphase from 50 ohm, DC-coupled
xlo LOP LON losource kind=0 peak=0.632 delay=0

* IF load
cifp IFP 0 2p
cifn IFN 0 2p

.save v(RFSOURCE) v(RFIN) v(IFP) v(IFN) v(xdut.lna_out) v(CMP) v(tsense) v(xdut.vlna) v(xdut.xcore.vblo)

.include $ROOT/bench/search27.inc
.include lorun.ic

.control
alterparam comparator_on = 0
reset

* The run starts from the state that the LO-on run saved, and the small window opens after
* 50 ns for the restart's own transient. The large tone gets 100 ns to settle the bias after
* its step. Both tones fit 100 ns exactly. A fixed 8 ps step, because a free step let the
* small tone's truncation error through.
tran 8p 350n 0 8p

let vif = v(IFP) - v(IFN)
let if_cos = vif*cos(2*pi*10e6*time)
let if_sin = vif*sin(2*pi*10e6*time)
let rf_cos = v(RFIN)*cos(2*pi*2.44e9*time)
let rf_sin = v(RFIN)*sin(2*pi*2.44e9*time)
let lna_cos = v(xdut.lna_out)*cos(2*pi*2.44e9*time)
let lna_sin = v(xdut.lna_out)*sin(2*pi*2.44e9*time)
let source_cos = v(RFSOURCE)*cos(2*pi*2.44e9*time)
let source_sin = v(RFSOURCE)*sin(2*pi*2.44e9*time)
let ifcm = (v(IFP) + v(IFN))/2

* small tone
meas tran if_cos_small integ if_cos from=50n to=150n
meas tran if_sin_small integ if_sin from=50n to=150n
meas tran rf_cos_small integ rf_cos from=50n to=150n
meas tran rf_sin_small integ rf_sin from=50n to=150n
meas tran lna_cos_small integ lna_cos from=50n to=150n
meas tran lna_sin_small integ lna_sin from=50n to=150n
meas tran source_cos_small integ source_cos from=50n to=150n
meas tran source_sin_small integ source_sin from=50n to=150n

* large tone
meas tran if_cos_large integ if_cos from=250n to=350n
meas tran if_sin_large integ if_sin from=250n to=350n
meas tran rf_cos_large integ rf_cos from=250n to=350n
meas tran rf_sin_large integ rf_sin from=250n to=350n
meas tran lna_cos_large integ lna_cos from=250n to=350n
meas tran lna_sin_large integ lna_sin from=250n to=350n
meas tran source_cos_large integ source_cos from=250n to=350n
meas tran source_sin_large integ source_sin from=250n to=350n

* settling: each node's mean over the second half of a window against the first
meas tran vlna_first avg v(xdut.vlna) from=50n to=100n
meas tran vlna_second avg v(xdut.vlna) from=100n to=150n
meas tran vblo_first avg v(xdut.xcore.vblo) from=50n to=100n
meas tran vblo_second avg v(xdut.xcore.vblo) from=100n to=150n
meas tran ifcm_first avg ifcm from=50n to=100n
meas tran ifcm_second avg ifcm from=100n to=150n
meas tran vlna_first_large avg v(xdut.vlna) from=250n to=300n
meas tran vlna_second_large avg v(xdut.vlna) from=300n to=350n
meas tran vblo_first_large avg v(xdut.xcore.vblo) from=250n to=300n
meas tran vblo_second_large avg v(xdut.xcore.vblo) from=300n to=350n
meas tran ifcm_first_large avg ifcm from=250n to=300n
meas tran ifcm_second_large avg ifcm from=300n to=350n
meas tran run_temp avg v(tsense) from=50n to=150n

* amplitudes, peak volts
let if_small = 2/100e-9*sqrt(if_cos_small^2 + if_sin_small^2)
let rf_small = 2/100e-9*sqrt(rf_cos_small^2 + rf_sin_small^2)
let lna_small = 2/100e-9*sqrt(lna_cos_small^2 + lna_sin_small^2)
let source_small = 2/100e-9*sqrt(source_cos_small^2 + source_sin_small^2)
let if_large = 2/100e-9*sqrt(if_cos_large^2 + if_sin_large^2)
let rf_large = 2/100e-9*sqrt(rf_cos_large^2 + rf_sin_large^2)
let lna_large = 2/100e-9*sqrt(lna_cos_large^2 + lna_sin_large^2)
let source_large = 2/100e-9*sqrt(source_cos_large^2 + source_sin_large^2)
let vlna_drift_mv = 1e3*max(abs(vlna_second - vlna_first), abs(vlna_second_large - vlna_first_large))
let vblo_drift_mv = 1e3*max(abs(vblo_second - vblo_first), abs(vblo_second_large - vblo_first_large))
let ifcm_drift_mv = 1e3*max(abs(ifcm_second - ifcm_first), abs(ifcm_second_large - ifcm_first_large))
let ifcm_limit_mv = 20*(vlna_first + vlna_second - ifcm_first - ifcm_second)/2
echo "result if_small $&if_small rf_small $&rf_small lna_small $&lna_small source_small $&source_small"
echo "result if_large $&if_large rf_large $&rf_large lna_large $&lna_large source_large $&source_large"
echo "result vlna_drift_mv $&vlna_drift_mv vblo_drift_mv $&vblo_drift_mv ifcm_drift_mv $&ifcm_drift_mv ifcm_limit_mv $&ifcm_limit_mv run_temp $&run_temp"
echo "result code $trim_code"
.endc
.end
