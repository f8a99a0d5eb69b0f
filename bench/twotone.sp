* twotone, window run: IF tones and third-order products from the settled state
.include $ROOT/bench/twotone_circuit.inc

.include $ROOT/bench/search27.inc
.include settled.ic

.control
* mission mode: comparator off, the found code kept
alterparam comparator_on = 0
reset

* LO at rest
op
let i_pair_op_ua = (v(PAIRP) + v(PAIRN))*1e6
let vlna_op_v = v(xdut.vlna)
let ifcm_op_v = (v(IFP) + v(IFN))/2
print vlna_op_v i_pair_op_ua ifcm_op_v

* IF response at the tone and product frequencies, as the IF impedance seen by a test current
* across IFP and IFN with the LO at rest (as bench/model_ac.sp measures the IF pole)
alter @iifprobe[acmag] = 1
ac lin 4 8meg 14meg
let if_ohm = mag(v(IFN) - v(IFP))
let if_ohm_8 = if_ohm[0]
let if_ohm_10 = if_ohm[1]
let if_ohm_12 = if_ohm[2]
let if_ohm_14 = if_ohm[3]
set if_ohm_8 = "$&if_ohm_8"
set if_ohm_10 = "$&if_ohm_10"
set if_ohm_12 = "$&if_ohm_12"
set if_ohm_14 = "$&if_ohm_14"
print if_ohm_8 if_ohm_10 if_ohm_12 if_ohm_14
alter @iifprobe[acmag] = 0

* The window opens 300 ns after the restart and holds 500 ns, one period of the beat and a
* whole number of periods of every tone, the LO, the IF tones and the products. The servo
* takes that long to leave the coarse run's state: at tt, a window from 50 ns read the
* products at -45 dBm 7 dB (lower) and 5 dB (upper) off, and from 300 ns on four windows
* agreed within 0.2 dB. A fixed 8 ps step, as in the gain bench.
tran 8p 800n 0 8p

let vif = v(IFP) - v(IFN)
let ifcm = (v(IFP) + v(IFN))/2
let ipair = v(PAIRP) + v(PAIRN)
let supply_current = -i(vsupply)
let if_cos_8 = vif*cos(2*pi*8e6*time)
let if_sin_8 = vif*sin(2*pi*8e6*time)
let if_cos_10 = vif*cos(2*pi*10e6*time)
let if_sin_10 = vif*sin(2*pi*10e6*time)
let if_cos_12 = vif*cos(2*pi*12e6*time)
let if_sin_12 = vif*sin(2*pi*12e6*time)
let if_cos_14 = vif*cos(2*pi*14e6*time)
let if_sin_14 = vif*sin(2*pi*14e6*time)
let vblo_cos = v(xdut.xcore.vblo)*cos(2*pi*2e6*time)
let vblo_sin = v(xdut.xcore.vblo)*sin(2*pi*2e6*time)
let vlna_cos = v(xdut.vlna)*cos(2*pi*2e6*time)
let vlna_sin = v(xdut.vlna)*sin(2*pi*2e6*time)
let ifcm_cos = ifcm*cos(2*pi*2e6*time)
let ifcm_sin = ifcm*sin(2*pi*2e6*time)
let pair_cos = ipair*cos(2*pi*2e6*time)
let pair_sin = ipair*sin(2*pi*2e6*time)

* correlations over the window
meas tran c8 integ if_cos_8 from=300n to=800n
meas tran s8 integ if_sin_8 from=300n to=800n
meas tran c10 integ if_cos_10 from=300n to=800n
meas tran s10 integ if_sin_10 from=300n to=800n
meas tran c12 integ if_cos_12 from=300n to=800n
meas tran s12 integ if_sin_12 from=300n to=800n
meas tran c14 integ if_cos_14 from=300n to=800n
meas tran s14 integ if_sin_14 from=300n to=800n
meas tran vblo_c2 integ vblo_cos from=300n to=800n
meas tran vblo_s2 integ vblo_sin from=300n to=800n
meas tran vlna_c2 integ vlna_cos from=300n to=800n
meas tran vlna_s2 integ vlna_sin from=300n to=800n
meas tran ifcm_c2 integ ifcm_cos from=300n to=800n
meas tran ifcm_s2 integ ifcm_sin from=300n to=800n
meas tran pair_c2 integ pair_cos from=300n to=800n
meas tran pair_s2 integ pair_sin from=300n to=800n

* operating point under the LO, and settling: each node's mean over the window against its
* mean over the beat period 250 ns before. Halves of the window, as the gain bench compares,
* would each hold half a beat period: at -35 dBm the IF common mode carries 4.6 mV at 2 MHz
* (tt), which alone can put the halves' means 6 mV apart, over the limit below.
meas tran pair_average avg ipair from=300n to=800n
meas tran supply_average avg supply_current from=300n to=800n
meas tran vlna_average avg v(xdut.vlna) from=300n to=800n
meas tran vblo_average avg v(xdut.xcore.vblo) from=300n to=800n
meas tran ifcm_average avg ifcm from=300n to=800n
meas tran vlna_before avg v(xdut.vlna) from=50n to=550n
meas tran vblo_before avg v(xdut.xcore.vblo) from=50n to=550n
meas tran ifcm_before avg ifcm from=50n to=550n

* IF amplitudes, each as dBm into 50 ohm, and referred to the IF response at 10 MHz
let window = 500e-9
let if_8_v = 2/window*sqrt(c8^2 + s8^2)
let if_10_v = 2/window*sqrt(c10^2 + s10^2)
let if_12_v = 2/window*sqrt(c12^2 + s12^2)
let if_14_v = 2/window*sqrt(c14^2 + s14^2)
let response_8_db = 20*log10($if_ohm_8/$if_ohm_10)
let response_12_db = 20*log10($if_ohm_12/$if_ohm_10)
let response_14_db = 20*log10($if_ohm_14/$if_ohm_10)
let lower_dbm = 10*log10(if_8_v^2/(2*50)/1e-3) - response_8_db
let tone1_dbm = 10*log10(if_10_v^2/(2*50)/1e-3)
let tone2_dbm = 10*log10(if_12_v^2/(2*50)/1e-3) - response_12_db
let upper_dbm = 10*log10(if_14_v^2/(2*50)/1e-3) - response_14_db

let vblo_ripple_mv = 1e3*2/window*sqrt(vblo_c2^2 + vblo_s2^2)
let vlna_ripple_mv = 1e3*2/window*sqrt(vlna_c2^2 + vlna_s2^2)
let ifcm_ripple_mv = 1e3*2/window*sqrt(ifcm_c2^2 + ifcm_s2^2)
let pair_ripple_ua = 1e6*2/window*sqrt(pair_c2^2 + pair_s2^2)
let i_pair_ua = pair_average*1e6
let supply_ua = supply_average*1e6
let vlna_v = vlna_average
let vblo_v = vblo_average
let ifcm_v = ifcm_average
let vlna_drift_mv = 1e3*(vlna_average - vlna_before)
let vblo_drift_mv = 1e3*(vblo_average - vblo_before)
let ifcm_drift_mv = 1e3*(ifcm_average - ifcm_before)
print response_8_db response_12_db response_14_db
print tone1_dbm tone2_dbm lower_dbm upper_dbm
print i_pair_ua supply_ua vlna_v vblo_v ifcm_v
print vblo_ripple_mv vlna_ripple_mv ifcm_ripple_mv pair_ripple_ua
print vlna_drift_mv vblo_drift_mv ifcm_drift_mv
echo "result code $trim_code tone1_dbm $&tone1_dbm tone2_dbm $&tone2_dbm lower_dbm $&lower_dbm upper_dbm $&upper_dbm"

* A window on a node still moving would judge products that the chip never settles to. The
* IF common mode may move by 2 % of the load drop, as in the gain bench.
let ifcm_limit_mv = 20*(vlna_average - ifcm_average)
if abs(vlna_drift_mv) gt 1 or abs(vblo_drift_mv) gt 2 or abs(ifcm_drift_mv) gt ifcm_limit_mv
  echo "Error: VLNA, vblo or the IF common mode moved more than 1 mV, 2 mV or 2 % of the load drop across the window"
  quit 1
end
.endc
.end
