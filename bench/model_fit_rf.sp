* embleed model: chain gain at -60, -35 and -30 dBm (or -60 dBm alone) under the running LO, from the saved LO-on state
.param t_step=150n
.include $ROOT/bench/conv_circuit.inc
.param rf_step_peak=11.25m t_step2=300n rf_step2_peak=20m

.include $ROOT/bench/search27.inc
.include running.ic
.save v(xdut.lna_out)

.control
* mission mode: comparator off
alterparam comparator_on = 0
reset

* As conv's tone run, every source restarts at phase 0 from the saved state, and each window
* holds 100 ns (244 RF, 243 LO and one IF period). Each opens 50 ns after the restart or
* its level step, on a whole number of RF periods. A fixed 8 ps step. With fit_levels = 1
* (set by the model bench) only the -60 dBm window runs.
if $?fit_levels
  set level_names = ( small )
  tran 8p 150n 0 8p
else
  set level_names = ( small large1 large2 )
  tran 8p 450n 0 8p
end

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

* one window a level
let worst_vlna = 0
let worst_vblo = 0
let worst_ifcm = 0
let level_index = 0
foreach level $level_names
  let start = 50e-9 + 150e-9*level_index
  let level_index = level_index + 1
  let middle = start + 50e-9
  let stop = start + 100e-9
  meas tran if_c integ if_cos from=$&start to=$&stop
  meas tran if_s integ if_sin from=$&start to=$&stop
  meas tran rf_c integ rf_cos from=$&start to=$&stop
  meas tran rf_s integ rf_sin from=$&start to=$&stop
  meas tran lna_c integ lna_cos from=$&start to=$&stop
  meas tran lna_s integ lna_sin from=$&start to=$&stop
  meas tran source_c integ source_cos from=$&start to=$&stop
  meas tran source_s integ source_sin from=$&start to=$&stop
  meas tran vlna_first avg v(xdut.vlna) from=$&start to=$&middle
  meas tran vlna_second avg v(xdut.vlna) from=$&middle to=$&stop
  meas tran vblo_first avg v(xdut.xcore.vblo) from=$&start to=$&middle
  meas tran vblo_second avg v(xdut.xcore.vblo) from=$&middle to=$&stop
  meas tran ifcm_first avg ifcm from=$&start to=$&middle
  meas tran ifcm_second avg ifcm from=$&middle to=$&stop
  let if_amplitude = 2/100e-9*sqrt(if_c^2 + if_s^2)
  let rf_amplitude = 2/100e-9*sqrt(rf_c^2 + rf_s^2)
  let lna_amplitude = 2/100e-9*sqrt(lna_c^2 + lna_s^2)
  let source_amplitude = 2/100e-9*sqrt(source_c^2 + source_s^2)
  echo "result if_$level $&if_amplitude rf_$level $&rf_amplitude lna_$level $&lna_amplitude source_$level $&source_amplitude"
  let worst_vlna = max(worst_vlna, abs(vlna_second - vlna_first))
  let worst_vblo = max(worst_vblo, abs(vblo_second - vblo_first))
  let worst_ifcm = max(worst_ifcm, abs(ifcm_second - ifcm_first))
  let ifcm_limit = 0.02*(vlna_first + vlna_second - ifcm_first - ifcm_second)/2
end

meas tran run_temp avg v(tsense) from=50n to=150n
let vlna_drift_mv = 1e3*worst_vlna
let vblo_drift_mv = 1e3*worst_vblo
let ifcm_drift_mv = 1e3*worst_ifcm
let ifcm_limit_mv = 1e3*ifcm_limit
let vlna_v = vlna_second
echo "result vlna_drift_mv $&vlna_drift_mv vblo_drift_mv $&vblo_drift_mv ifcm_drift_mv $&ifcm_drift_mv ifcm_limit_mv $&ifcm_limit_mv"
echo "result vlna_v $&vlna_v run_temp $&run_temp code $trim_code"
.endc
.end
