embleed conversion gain over the LO level, and the switches' terminal voltages

.include $ROOT/spice/embleed.spice
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/rfcore.spice
.include $ROOT/bench/pairsense.inc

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

* LO per pin, open-circuit peak: 0 dBm (0.632 V) from 0, 3 dB below (0.447 V) from
* 500 ns and 3 dB above (0.893 V) from 1200 ns. Each change is one more sine in series
* that starts on a whole number of LO periods, so the phase runs on unbroken.
vlop0 LOPSOURCE LOPSTEP1 dc 0 sin(0 0.632 2.43g)
vlop1 LOPSTEP1 LOPSTEP2 dc 0 sin(0 -0.185 2.43g 500n)
vlop2 LOPSTEP2 0 dc 0 sin(0 0.446 2.43g 1200n)
rlop LOPSOURCE LOPBLOCK 50
cblop LOPBLOCK LOP 2p
vlon0 LONSOURCE LONSTEP1 dc 0 sin(0 -0.632 2.43g)
vlon1 LONSTEP1 LONSTEP2 dc 0 sin(0 0.185 2.43g 500n)
vlon2 LONSTEP2 0 dc 0 sin(0 -0.446 2.43g 1200n)
rlon LONSOURCE LONBLOCK 50
cblon LONBLOCK LON 2p

* IF load
cifp IFP 0 2p
cifn IFN 0 2p

* the pair's current, read from the IF nodes
xpair xdut.vlna IFP IFN 0 PAIRP PAIRN pairsense

.save v(CMP) v(tsense) v(RFIN) v(IFP) v(IFN) v(LOP) v(LON) v(xdut.vlna) v(xdut.xcore.vblo)
.save v(xdut.xcore.xmixer_cs)
.save v(PAIRP) v(PAIRN)

.include $ROOT/bench/search27.inc

.control
* mission mode: comparator off, the found code kept
alterparam comparator_on = 0
reset

* The LO starts from rest and the servo takes vblo from its rest level down to its
* LO-on level, so the first window opens 400 ns later, as in conv. The servo takes longer
* after the LO falls than after it rises: the IF common mode still moved 5.6 mV (against a
* 2.9 mV limit) 300 ns after the 3 dB fall at tt, and 0.1 mV 300 ns after the 6 dB rise
* to 3 dB above. So the window after the fall opens 600 ns later and the one after the
* rise 300 ns later, and the bench stops below if vblo, VLNA or the IF common mode still
* moves across a window. Both tones and the 10 MHz IF fit 100 ns exactly. A fixed step,
* because the truncation error control lifts the small tone; at 16 ps the 0 dBm gain read
* 0.75 dB low against 12 ps (tt).
tran 12p 1600n 0 12p

let vif = v(IFP) - v(IFN)
let if_cos = vif*cos(2*pi*10e6*time)
let if_sin = vif*sin(2*pi*10e6*time)
let rf_cos = v(RFIN)*cos(2*pi*2.44e9*time)
let rf_sin = v(RFIN)*sin(2*pi*2.44e9*time)
let ipair = v(PAIRP) + v(PAIRN)
let ifcm = (v(IFP) + v(IFN))/2
* the pair's source is the core's inner net xmixer_cs, by its flattened name
let source_points = 0
let source_points = length(v(xdut.xcore.xmixer_cs))
if source_points eq 0
  echo "Error: the core's net xmixer_cs is missing, so the switches' VGS cannot be read"
  quit 1
end
let vgs_p = abs(v(LOP) - v(xdut.xcore.xmixer_cs))
let vgs_n = abs(v(LON) - v(xdut.xcore.xmixer_cs))
let vgd_p = abs(v(LOP) - v(IFP))
let vgd_n = abs(v(LON) - v(IFN))

* windows at 0 dBm, 3 dB below and 3 dB above
set names = ( mid low high )
set starts = ( 400n 1100n 1500n )
set middles = ( 450n 1150n 1550n )
set ends = ( 500n 1200n 1600n )
let index = 1
repeat 3
  set name = $names[$&index]
  set from = $starts[$&index]
  set middle = $middles[$&index]
  set to = $ends[$&index]
  meas tran if_cos_$name integ if_cos from=$from to=$to
  meas tran if_sin_$name integ if_sin from=$from to=$to
  meas tran rf_cos_$name integ rf_cos from=$from to=$to
  meas tran rf_sin_$name integ rf_sin from=$from to=$to
  meas tran pair_$name avg ipair from=$from to=$to
  meas tran vblo_$name avg v(xdut.xcore.vblo) from=$from to=$to
  meas tran vblo_first_$name avg v(xdut.xcore.vblo) from=$from to=$middle
  meas tran vblo_second_$name avg v(xdut.xcore.vblo) from=$middle to=$to
  meas tran ifcm_first_$name avg ifcm from=$from to=$middle
  meas tran ifcm_second_$name avg ifcm from=$middle to=$to
  meas tran vlna_first_$name avg v(xdut.vlna) from=$from to=$middle
  meas tran vlna_second_$name avg v(xdut.vlna) from=$middle to=$to
  let index = index + 1
end

* switch terminals at 3 dB above 0 dBm
meas tran vgs_p_peak max vgs_p from=1500n to=1600n
meas tran vgs_n_peak max vgs_n from=1500n to=1600n
meas tran vgd_p_peak max vgd_p from=1500n to=1600n
meas tran vgd_n_peak max vgd_n from=1500n to=1600n

* figures
let cg_mid_db = 20*log10(sqrt(if_cos_mid^2 + if_sin_mid^2)/sqrt(rf_cos_mid^2 + rf_sin_mid^2))
let cg_low_db = 20*log10(sqrt(if_cos_low^2 + if_sin_low^2)/sqrt(rf_cos_low^2 + rf_sin_low^2))
let cg_high_db = 20*log10(sqrt(if_cos_high^2 + if_sin_high^2)/sqrt(rf_cos_high^2 + rf_sin_high^2))
let lo_gain_spread_db = max(abs(cg_low_db - cg_mid_db), abs(cg_high_db - cg_mid_db))
let switch_vgs_peak_v = max(vgs_p_peak, vgs_n_peak)
let switch_vgd_peak_v = max(vgd_p_peak, vgd_n_peak)
let i_pair_mid_ua = pair_mid*1e6
let i_pair_low_ua = pair_low*1e6
let i_pair_high_ua = pair_high*1e6
let vblo_mid_v = vblo_mid
let vblo_low_v = vblo_low
let vblo_high_v = vblo_high
let i_pair_lo_min_ua = min(min(i_pair_mid_ua, i_pair_low_ua), i_pair_high_ua)
let i_pair_lo_max_ua = max(max(i_pair_mid_ua, i_pair_low_ua), i_pair_high_ua)

* drift across each window, second half against first
let vblo_drift_mv = 1e3*max(max(abs(vblo_second_mid - vblo_first_mid), abs(vblo_second_low - vblo_first_low)), abs(vblo_second_high - vblo_first_high))
let ifcm_drift_mv = 1e3*max(max(abs(ifcm_second_mid - ifcm_first_mid), abs(ifcm_second_low - ifcm_first_low)), abs(ifcm_second_high - ifcm_first_high))
let vlna_drift_mv = 1e3*max(max(abs(vlna_second_mid - vlna_first_mid), abs(vlna_second_low - vlna_first_low)), abs(vlna_second_high - vlna_first_high))
print cg_mid_db cg_low_db cg_high_db lo_gain_spread_db switch_vgs_peak_v switch_vgd_peak_v
print i_pair_mid_ua i_pair_low_ua i_pair_high_ua i_pair_lo_min_ua i_pair_lo_max_ua vblo_mid_v vblo_low_v vblo_high_v

* The IF common mode may move by 2 % of the load drop, which is 2 % of the pair current
* and about 0.05 dB of gain.
let drop_mid = (vlna_first_mid + vlna_second_mid - ifcm_first_mid - ifcm_second_mid)/2
let drop_low = (vlna_first_low + vlna_second_low - ifcm_first_low - ifcm_second_low)/2
let drop_high = (vlna_first_high + vlna_second_high - ifcm_first_high - ifcm_second_high)/2
let ifcm_limit_mv = 20*min(min(drop_mid, drop_low), drop_high)
print vblo_drift_mv ifcm_drift_mv ifcm_limit_mv vlna_drift_mv
if vblo_drift_mv gt 2 or ifcm_drift_mv gt ifcm_limit_mv or vlna_drift_mv gt 1
  echo "Error: vblo, the IF common mode or VLNA still moves across a window (limits 2 mV, 2 % of the load drop and 1 mV)"
  quit 1
end
.endc
.end
