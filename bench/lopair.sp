* embleed conversion gain with a user's LO drive against the DC-coupled 0 dBm LO, side by side

* the fine step from the state that bench/lopair_settle.sp saved
.include $ROOT/bench/lopair_circuit.inc
.include lopair_settled.ic

.save v(CMP) v(tsense) v(RFIN) v(IFP) v(IFN) v(RFINREF) v(IFPREF) v(IFNREF)
.save v(xdut.vlna) v(xdut.xcore.vblo) v(xref.vlna) v(xref.xcore.vblo)
.save v(xdut.xcore.xmixer_cs) v(xdut.xcore.xmixer_glop) v(xdut.xcore.xmixer_glon)
.save v(PAIRP) v(PAIRN) v(PAIRPREF) v(PAIRNREF)

.control
* mission mode: comparator off, the found code kept
alterparam comparator_on = 0
reset

* The saved state holds every node while ngspice finds the operating point and is
* released at 0. The RF inputs' inductors restart with no current, and the IF carries the
* coarse run's amplitude, which the 13 ns IF pole forgets, so the window opens at 40 ns.
* Both tones and the 10 MHz IF fit its 100 ns exactly. A fixed step, because the
* truncation error control lifts the small tone.
tran 12p 140n 0 12p

let vgs_p = abs(v(xdut.xcore.xmixer_glop) - v(xdut.xcore.xmixer_cs))
let vgs_n = abs(v(xdut.xcore.xmixer_glon) - v(xdut.xcore.xmixer_cs))
let vgd_p = abs(v(xdut.xcore.xmixer_glop) - v(IFP))
let vgd_n = abs(v(xdut.xcore.xmixer_glon) - v(IFN))
meas tran vgs_p_peak max vgs_p from=40n to=140n
meas tran vgs_n_peak max vgs_n from=40n to=140n
meas tran vgd_p_peak max vgd_p from=40n to=140n
meas tran vgd_n_peak max vgd_n from=40n to=140n

* gain, pair current and settling of each copy
let wave_if_case = v(IFP) - v(IFN)
let wave_if_ref = v(IFPREF) - v(IFNREF)
let wave_pair_case = v(PAIRP) + v(PAIRN)
let wave_pair_ref = v(PAIRPREF) + v(PAIRNREF)
let wave_ifcm_case = (v(IFP) + v(IFN))/2
let wave_ifcm_ref = (v(IFPREF) + v(IFNREF))/2
let wave_if_cos_case = wave_if_case*cos(2*pi*10e6*time)
let wave_if_sin_case = wave_if_case*sin(2*pi*10e6*time)
let wave_rf_cos_case = v(RFIN)*cos(2*pi*2.44e9*time)
let wave_rf_sin_case = v(RFIN)*sin(2*pi*2.44e9*time)
let wave_if_cos_ref = wave_if_ref*cos(2*pi*10e6*time)
let wave_if_sin_ref = wave_if_ref*sin(2*pi*10e6*time)
let wave_rf_cos_ref = v(RFINREF)*cos(2*pi*2.44e9*time)
let wave_rf_sin_ref = v(RFINREF)*sin(2*pi*2.44e9*time)
let wave_vblo_case = v(xdut.xcore.vblo)
let wave_vblo_ref = v(xref.xcore.vblo)
let wave_vlna_case = v(xdut.vlna)
let wave_vlna_ref = v(xref.vlna)
set sides = ( case ref )
let index = 1
repeat 2
  set side = $sides[$&index]
  meas tran if_cos_$side integ wave_if_cos_$side from=40n to=140n
  meas tran if_sin_$side integ wave_if_sin_$side from=40n to=140n
  meas tran rf_cos_$side integ wave_rf_cos_$side from=40n to=140n
  meas tran rf_sin_$side integ wave_rf_sin_$side from=40n to=140n
  meas tran pair_$side avg wave_pair_$side from=40n to=140n
  meas tran vblo_$side avg wave_vblo_$side from=40n to=140n
  meas tran vblo_first_$side avg wave_vblo_$side from=40n to=90n
  meas tran vblo_second_$side avg wave_vblo_$side from=90n to=140n
  meas tran ifcm_first_$side avg wave_ifcm_$side from=40n to=90n
  meas tran ifcm_second_$side avg wave_ifcm_$side from=90n to=140n
  meas tran vlna_first_$side avg wave_vlna_$side from=40n to=90n
  meas tran vlna_second_$side avg wave_vlna_$side from=90n to=140n
  let index = index + 1
end

* figures
let cg_db = 20*log10(sqrt(if_cos_case^2 + if_sin_case^2)/sqrt(rf_cos_case^2 + rf_sin_case^2))
let cg_ref_db = 20*log10(sqrt(if_cos_ref^2 + if_sin_ref^2)/sqrt(rf_cos_ref^2 + rf_sin_ref^2))
let gain_distance_db = abs(cg_db - cg_ref_db)
let i_pair_ua = pair_case*1e6
let i_pair_ref_ua = pair_ref*1e6
let i_pair_min_ua = min(i_pair_ua, i_pair_ref_ua)
let i_pair_max_ua = max(i_pair_ua, i_pair_ref_ua)
let vblo_v = vblo_case
let vblo_ref_v = vblo_ref
let switch_vgs_peak_v = max(vgs_p_peak, vgs_n_peak)
let switch_vgd_peak_v = max(vgd_p_peak, vgd_n_peak)
print cg_db cg_ref_db gain_distance_db i_pair_ua i_pair_ref_ua i_pair_min_ua i_pair_max_ua
print vblo_v vblo_ref_v switch_vgs_peak_v switch_vgd_peak_v

* Settling across the window, second half against first. The IF common mode may move by
* 2 % of the load drop, which is 2 % of the pair current and about 0.05 dB of gain.
let vblo_drift_mv = 1e3*max(abs(vblo_second_case - vblo_first_case), abs(vblo_second_ref - vblo_first_ref))
let ifcm_drift_mv = 1e3*max(abs(ifcm_second_case - ifcm_first_case), abs(ifcm_second_ref - ifcm_first_ref))
let vlna_drift_mv = 1e3*max(abs(vlna_second_case - vlna_first_case), abs(vlna_second_ref - vlna_first_ref))
let drop_case = (vlna_first_case + vlna_second_case - ifcm_first_case - ifcm_second_case)/2
let drop_ref = (vlna_first_ref + vlna_second_ref - ifcm_first_ref - ifcm_second_ref)/2
let ifcm_limit_mv = 20*min(drop_case, drop_ref)
print vblo_drift_mv ifcm_drift_mv ifcm_limit_mv vlna_drift_mv
if vblo_drift_mv gt 2 or ifcm_drift_mv gt ifcm_limit_mv or vlna_drift_mv gt 1
  echo "Error: vblo, the IF common mode or VLNA still moves across the window (limits 2 mV, 2 % of the load drop and 1 mV)"
  quit 1
end
.endc
.end
