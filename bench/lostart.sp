embleed switch terminals over the LO's start, stop and restart, 3 dB above 0 dBm

.include $ROOT/spice/embleed.spice
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/rfcore.spice
.include $ROOT/bench/losource.inc

.param iref=38.625u
.param comparator_on=1
.param lo_kind=0

xdut VDD 0 RFIN LOP LON IFP IFN VREF EN IREF CMP_EN CMP CODE0 CODE1 CODE2 CODE3 CODE4 embleed

* supplies, enable and tester current; the tester current is off in mission mode
vsupply VDD 0 {vdd}
vref VREF 0 {vref}
ven EN 0 {vdd}
vcmpen CMP_EN 0 {vdd*comparator_on}
iiref 0 IREF {iref*comparator_on}
rtester IREF 0 5meg
ctester IREF 0 3p

* RF port at rest
vrf RFSOURCE 0 0
rrf RFSOURCE RFIN 50

* LO 3 dB above 0 dBm per pin: on at 20 ns, off at 320 ns and on again at 620 ns, each
* after 729 whole LO periods
xlo LOP LON losource kind={lo_kind} peak=0.893 delay=20n stop=320n restart=620n

* IF load
cifp IFP 0 2p
cifn IFN 0 2p

.save v(CMP) v(tsense) v(IFP) v(IFN) v(xdut.vlna) v(xdut.xcore.vblo)
.save v(xdut.xcore.xmixer_cs) v(xdut.xcore.xmixer_glop) v(xdut.xcore.xmixer_glon)

.include $ROOT/bench/search27.inc

.control
* mission mode: comparator off, the found code kept
alterparam comparator_on = 0
reset

let probe_points = 0
let probe_points = length(v(xdut.xcore.xmixer_cs)) + length(v(xdut.xcore.xmixer_glop))
if probe_points eq 0
  echo "Error: the core's nets xmixer_cs or xmixer_glop are missing, so the switches cannot be read"
  quit 1
end

* vblo at rest, where the servo leaves it with the LO off
op
let vblo_op = v(xdut.xcore.vblo)
set vblo_rest = "$&vblo_op"

* A loose reltol, as in bench/lorun.inc, and at most 20 ps, so the crests are found
* within about 1 % of the swing.
option reltol=1e-3
tran 20p 820n 0 20p
option reltol=1e-4

let vgs_p = abs(v(xdut.xcore.xmixer_glop) - v(xdut.xcore.xmixer_cs))
let vgs_n = abs(v(xdut.xcore.xmixer_glon) - v(xdut.xcore.xmixer_cs))
let vgd_p = abs(v(xdut.xcore.xmixer_glop) - v(IFP))
let vgd_n = abs(v(xdut.xcore.xmixer_glon) - v(IFN))
let vgb_p = abs(v(xdut.xcore.xmixer_glop))
let vgb_n = abs(v(xdut.xcore.xmixer_glon))

* each phase: the start, the LO off and the restart
set names = ( start stop restart )
set starts = ( 0 320n 620n )
set ends = ( 320n 620n 820n )
let index = 1
repeat 3
  set name = $names[$&index]
  set from = $starts[$&index]
  set to = $ends[$&index]
  meas tran vgs_p_$name max vgs_p from=$from to=$to
  meas tran vgs_n_$name max vgs_n from=$from to=$to
  meas tran vgd_p_$name max vgd_p from=$from to=$to
  meas tran vgd_n_$name max vgd_n from=$from to=$to
  meas tran vgb_p_$name max vgb_p from=$from to=$to
  meas tran vgb_n_$name max vgb_n from=$from to=$to
  let index = index + 1
end
meas tran vblo_on_v avg v(xdut.xcore.vblo) from=270n to=320n
meas tran vblo_off_v avg v(xdut.xcore.vblo) from=570n to=620n
meas tran vblo_restart_v avg v(xdut.xcore.vblo) from=770n to=820n

let vgs_start_v = max(vgs_p_start, vgs_n_start)
let vgs_stop_v = max(vgs_p_stop, vgs_n_stop)
let vgs_restart_v = max(vgs_p_restart, vgs_n_restart)
let vgd_start_v = max(vgd_p_start, vgd_n_start)
let vgd_stop_v = max(vgd_p_stop, vgd_n_stop)
let vgd_restart_v = max(vgd_p_restart, vgd_n_restart)
let switch_vgs_peak_v = max(max(vgs_start_v, vgs_stop_v), vgs_restart_v)
let switch_vgd_peak_v = max(max(vgd_start_v, vgd_stop_v), vgd_restart_v)
let vblo_rest_v = $vblo_rest
let switch_vgb_peak_v = max(max(max(vgb_p_start, vgb_n_start), max(vgb_p_stop, vgb_n_stop)), max(vgb_p_restart, vgb_n_restart))
print vblo_rest_v vblo_on_v vblo_off_v vblo_restart_v
print vgs_start_v vgs_stop_v vgs_restart_v vgd_start_v vgd_stop_v vgd_restart_v
print switch_vgs_peak_v switch_vgd_peak_v switch_vgb_peak_v

* The start from rest, with vblo at its ceiling, is the worst case. After 300 ns with the
* LO off vblo has made only part of its way back, which the restart shows.
let vblo_return = (vblo_off_v - vblo_on_v)/(vblo_rest_v - vblo_on_v)
print vblo_return
.endc
.end
