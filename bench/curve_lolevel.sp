embleed conversion gain against LO level, 6 dB below to 6 dB above 0 dBm in 3 dB steps

.include $ROOT/spice/embleed.spice
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/rfcore.spice
.include $ROOT/bench/pairsense.inc

.param iref=38.625u
.param comparator_on=1
.param rf_peak=0.632m

* LO open-circuit peak per pin at 0 dBm, and at each level of the sweep
.param lo_zero=0.632
.param lo_m6={lo_zero*pwr(10, -6/20)} lo_m3={lo_zero*pwr(10, -3/20)}
.param lo_p3={lo_zero*pwr(10, 3/20)} lo_p6={lo_zero*pwr(10, 6/20)}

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

* LO per pin from 50 ohm, DC-coupled, rising 3 dB at 500, 900, 1300 and 1700 ns. Each rise
* is one more sine in series that starts on a whole number of LO periods, as in lolevel.
vlop0 LOPSOURCE LOPSTEP1 dc 0 sin(0 {lo_m6} 2.43g)
vlop1 LOPSTEP1 LOPSTEP2 dc 0 sin(0 {lo_m3 - lo_m6} 2.43g 500n)
vlop2 LOPSTEP2 LOPSTEP3 dc 0 sin(0 {lo_zero - lo_m3} 2.43g 900n)
vlop3 LOPSTEP3 LOPSTEP4 dc 0 sin(0 {lo_p3 - lo_zero} 2.43g 1300n)
vlop4 LOPSTEP4 0 dc 0 sin(0 {lo_p6 - lo_p3} 2.43g 1700n)
rlop LOPSOURCE LOP 50
vlon0 LONSOURCE LONSTEP1 dc 0 sin(0 {-lo_m6} 2.43g)
vlon1 LONSTEP1 LONSTEP2 dc 0 sin(0 {lo_m6 - lo_m3} 2.43g 500n)
vlon2 LONSTEP2 LONSTEP3 dc 0 sin(0 {lo_m3 - lo_zero} 2.43g 900n)
vlon3 LONSTEP3 LONSTEP4 dc 0 sin(0 {lo_zero - lo_p3} 2.43g 1300n)
vlon4 LONSTEP4 0 dc 0 sin(0 {lo_p3 - lo_p6} 2.43g 1700n)
rlon LONSOURCE LON 50

* IF load
cifp IFP 0 2p
cifn IFN 0 2p

* the pair's current, read from the IF nodes
xpair xdut.vlna IFP IFN 0 PAIRP PAIRN pairsense

.save v(CMP) v(tsense) v(RFIN) v(IFP) v(IFN) v(xdut.vlna) v(xdut.xcore.vblo)
.save v(xdut.xcore.xmixer_cs) v(xdut.xcore.xmixer_glop) v(xdut.xcore.xmixer_glon)
.save v(PAIRP) v(PAIRN)

.include $ROOT/bench/search27.inc

.control
* mission mode: comparator off, the found code kept
alterparam comparator_on = 0
reset

* The first window opens 400 ns after the LO starts from rest, as in conv, and each later
* one 300 ns after a 3 dB rise, which lolevel showed settled (the servo is slower after a
* fall, so the sweep only rises). The same fixed 8 ps step as conv, so that the 0 dBm
* point can be set beside conv's gain.
tran 8p 2100n 0 8p

let vif = v(IFP) - v(IFN)
let if_cos = vif*cos(2*pi*10e6*time)
let if_sin = vif*sin(2*pi*10e6*time)
let rf_cos = v(RFIN)*cos(2*pi*2.44e9*time)
let rf_sin = v(RFIN)*sin(2*pi*2.44e9*time)
let ipair = v(PAIRP) + v(PAIRN)
let ifcm = (v(IFP) + v(IFN))/2
let source_points = 0
let gate_points = 0
let source_points = length(v(xdut.xcore.xmixer_cs))
let gate_points = min(length(v(xdut.xcore.xmixer_glop)), length(v(xdut.xcore.xmixer_glon)))
if source_points eq 0 or gate_points eq 0
  echo "Error: the core's net xmixer_cs, xmixer_glop or xmixer_glon is missing, so the switches' VGS cannot be read"
  quit 1
end
let vgs_p = abs(v(xdut.xcore.xmixer_glop) - v(xdut.xcore.xmixer_cs))
let vgs_n = abs(v(xdut.xcore.xmixer_glon) - v(xdut.xcore.xmixer_cs))
let vgd_p = abs(v(xdut.xcore.xmixer_glop) - v(IFP))
let vgd_n = abs(v(xdut.xcore.xmixer_glon) - v(IFN))

set names = ( m6 m3 mid p3 p6 )
set levels = ( -6 -3 0 3 6 )
set starts = ( 400n 800n 1200n 1600n 2000n )
set middles = ( 450n 850n 1250n 1650n 2050n )
set ends = ( 500n 900n 1300n 1700n 2100n )
let unsettled = 0
let index = 1
repeat 5
  set name = $names[$&index]
  set level = $levels[$&index]
  set from = $starts[$&index]
  set middle = $middles[$&index]
  set to = $ends[$&index]
  meas tran if_cos_$name integ if_cos from=$from to=$to
  meas tran if_sin_$name integ if_sin from=$from to=$to
  meas tran rf_cos_$name integ rf_cos from=$from to=$to
  meas tran rf_sin_$name integ rf_sin from=$from to=$to
  meas tran pair_$name avg ipair from=$from to=$to
  meas tran vblo_$name avg v(xdut.xcore.vblo) from=$from to=$to
  meas tran vgs_p_$name max vgs_p from=$from to=$to
  meas tran vgs_n_$name max vgs_n from=$from to=$to
  meas tran vgd_p_$name max vgd_p from=$from to=$to
  meas tran vgd_n_$name max vgd_n from=$from to=$to
  meas tran vblo_first_$name avg v(xdut.xcore.vblo) from=$from to=$middle
  meas tran vblo_second_$name avg v(xdut.xcore.vblo) from=$middle to=$to
  meas tran ifcm_first_$name avg ifcm from=$from to=$middle
  meas tran ifcm_second_$name avg ifcm from=$middle to=$to
  meas tran vlna_first_$name avg v(xdut.vlna) from=$from to=$middle
  meas tran vlna_second_$name avg v(xdut.vlna) from=$middle to=$to
  let cg_$name = 20*log10(sqrt(if_cos_$name^2 + if_sin_$name^2)/sqrt(rf_cos_$name^2 + rf_sin_$name^2))
  let vgs_$name = max(vgs_p_$name, vgs_n_$name)
  let vgd_$name = max(vgd_p_$name, vgd_n_$name)
  let window_cg = cg_$name
  let window_vblo = vblo_$name
  let window_vgs = vgs_$name
  let window_vgd = vgd_$name
  let pair_ua = pair_$name*1e6
  let vblo_drift_mv = 1e3*abs(vblo_second_$name - vblo_first_$name)
  let ifcm_drift_mv = 1e3*abs(ifcm_second_$name - ifcm_first_$name)
  let vlna_drift_mv = 1e3*abs(vlna_second_$name - vlna_first_$name)
  let ifcm_limit_mv = 20*(vlna_first_$name + vlna_second_$name - ifcm_first_$name - ifcm_second_$name)/2
  echo "curve lo_dbm $level cg_db $&window_cg i_pair_ua $&pair_ua vblo_v $&window_vblo vgs_peak_v $&window_vgs vgd_peak_v $&window_vgd"
  echo "drift lo_dbm $level vblo_mv $&vblo_drift_mv ifcm_mv $&ifcm_drift_mv ifcm_limit_mv $&ifcm_limit_mv vlna_mv $&vlna_drift_mv"
  if vblo_drift_mv gt 2 or ifcm_drift_mv gt ifcm_limit_mv or vlna_drift_mv gt 1
    let unsettled = unsettled + 1
    echo "window at $level dBm of LO did not settle"
  end
  let index = index + 1
end

let cg_mid_db = cg_mid
let cg_m6_db = cg_m6
let cg_p6_db = cg_p6
let switch_vgs_peak_p6_v = vgs_p6
let switch_vgd_peak_p6_v = vgd_p6
print cg_m6_db cg_mid_db cg_p6_db switch_vgs_peak_p6_v switch_vgd_peak_p6_v

* A window on a node still moving would draw a gain that the chip never settles to.
if unsettled gt 0
  echo "Error: vblo, the IF common mode or VLNA still moves across a window (limits 2 mV, 2 % of the load drop and 1 mV)"
  quit 1
end
.endc
.end
