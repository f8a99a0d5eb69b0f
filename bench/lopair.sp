embleed conversion gain with a user's LO drive against the DC-coupled 0 dBm LO, side by side

.include $ROOT/spice/embleed.spice
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/rfcore.spice
.include $ROOT/bench/pairsense.inc
.include $ROOT/bench/losource.inc

.param iref=38.625u
.param comparator_on=1
.param rf_peak=0.632m
* the case: source kind (bench/losource.inc) and level against 0 dBm per pin
.param lo_kind=0
.param lo_level_db=0
.param lo_level={lo_level_db}

* The case drives xdut, the reference xref, two copies of the macro on the same supply,
* reference and code pins. The search runs on xdut and sets the code of both.
xdut VDD 0 RFIN LOP LON IFP IFN VREF EN IREF CMP_EN CMP CODE0 CODE1 CODE2 CODE3 CODE4 embleed
xref VDD 0 RFINREF LOPREF LONREF IFPREF IFNREF VREF EN IREFREF CMP_EN CMPREF CODE0 CODE1 CODE2 CODE3 CODE4 embleed

* supplies, enable and tester currents; the tester current is off in mission mode
vsupply VDD 0 {vdd}
vref VREF 0 {vref}
ven EN 0 {vdd}
vcmpen CMP_EN 0 {vdd*comparator_on}
iiref 0 IREF {iref*comparator_on}
rtester IREF 0 5meg
ctester IREF 0 3p
iirefref 0 IREFREF {iref*comparator_on}
rtesterref IREFREF 0 5meg
ctesterref IREFREF 0 3p

* RF ports, -60 dBm
vrf RFSOURCE 0 dc 0 sin(0 {rf_peak} 2.44g)
rrf RFSOURCE RFIN 50
vrfref RFSOURCEREF 0 dc 0 sin(0 {rf_peak} 2.44g)
rrfref RFSOURCEREF RFINREF 50

* LO drives
xlo LOP LON losource kind={lo_kind} peak={0.632*pow(10, lo_level/20)} delay=0
xloref LOPREF LONREF losource kind=0 peak=0.632 delay=0

* IF loads and the pairs' currents
cifp IFP 0 2p
cifn IFN 0 2p
cifpref IFPREF 0 2p
cifnref IFNREF 0 2p
xpair xdut.vlna IFP IFN 0 PAIRP PAIRN pairsense
xpairref xref.vlna IFPREF IFNREF 0 PAIRPREF PAIRNREF pairsense

.save v(CMP) v(tsense) v(RFIN) v(IFP) v(IFN) v(RFINREF) v(IFPREF) v(IFNREF)
.save v(xdut.vlna) v(xdut.xcore.vblo) v(xref.vlna) v(xref.xcore.vblo)
.save v(xdut.xcore.xmixer_cs) v(xdut.xcore.xmixer_glop) v(xdut.xcore.xmixer_glon)
.save v(PAIRP) v(PAIRN) v(PAIRPREF) v(PAIRNREF)

.include $ROOT/bench/search27.inc

.control
* mission mode: comparator off, the found code kept
alterparam comparator_on = 0
reset

* inner nets of the case's core, by their flattened names
let probe_points = 0
let probe_points = length(v(xdut.xcore.xmixer_cs)) + length(v(xdut.xcore.xmixer_glop))
if probe_points eq 0
  echo "Error: the core's nets xmixer_cs or xmixer_glop are missing, so the switches cannot be read"
  quit 1
end

* Both LO drives start from rest at 0 and the servos take vblo down from their rest
* level, so the window opens 500 ns later. Both tones and the 10 MHz IF fit its 100 ns
* exactly. A fixed step, because the truncation error control lifts the small tone.
tran 12p 600n 0 12p

let vgs_p = abs(v(xdut.xcore.xmixer_glop) - v(xdut.xcore.xmixer_cs))
let vgs_n = abs(v(xdut.xcore.xmixer_glon) - v(xdut.xcore.xmixer_cs))
let vgd_p = abs(v(xdut.xcore.xmixer_glop) - v(IFP))
let vgd_n = abs(v(xdut.xcore.xmixer_glon) - v(IFN))
meas tran vgs_p_peak max vgs_p from=500n to=600n
meas tran vgs_n_peak max vgs_n from=500n to=600n
meas tran vgd_p_peak max vgd_p from=500n to=600n
meas tran vgd_n_peak max vgd_n from=500n to=600n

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
  meas tran if_cos_$side integ wave_if_cos_$side from=500n to=600n
  meas tran if_sin_$side integ wave_if_sin_$side from=500n to=600n
  meas tran rf_cos_$side integ wave_rf_cos_$side from=500n to=600n
  meas tran rf_sin_$side integ wave_rf_sin_$side from=500n to=600n
  meas tran pair_$side avg wave_pair_$side from=500n to=600n
  meas tran vblo_$side avg wave_vblo_$side from=500n to=600n
  meas tran vblo_first_$side avg wave_vblo_$side from=500n to=550n
  meas tran vblo_second_$side avg wave_vblo_$side from=550n to=600n
  meas tran ifcm_first_$side avg wave_ifcm_$side from=500n to=550n
  meas tran ifcm_second_$side avg wave_ifcm_$side from=550n to=600n
  meas tran vlna_first_$side avg wave_vlna_$side from=500n to=550n
  meas tran vlna_second_$side avg wave_vlna_$side from=550n to=600n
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
