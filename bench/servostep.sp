embleed LO bias servo: step response of its target with the LO running

.include $ROOT/spice/embleed.spice
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/rfcore.spice
.include $ROOT/bench/pairsense.inc
.include $ROOT/bench/losource.inc

.param iref=38.625u
.param comparator_on=1
.param lo_kind=0
* target steps into the reference node: about 1 % of the pair current at 600 ns, then
* 2 % more at 900 ns
.param step_current=0.11u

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

* LO at 0 dBm per pin from the start
xlo LOP LON losource kind={lo_kind} peak=0.632 delay=0

* IF load
cifp IFP 0 2p
cifn IFN 0 2p

* the pair's current, read from the IF nodes
xpair xdut.vlna IFP IFN 0 PAIRP PAIRN pairsense

* Current into the servo's reference node raises it, so the target drop and the pair
* current fall. The edges take 1 ns, short against the loop.
istep 0 xdut.xcore.xmixer_ref pwl(0 0 600n 0 601n {step_current} 900n {step_current} 901n {3*step_current})

.save v(IFP) v(IFN) v(xdut.vlna) v(xdut.xcore.vblo)
.save v(PAIRP) v(PAIRN) v(CMP) v(tsense) i(vsupply)

.include $ROOT/bench/search27.inc

.control
* mission mode: comparator off, the found code kept
alterparam comparator_on = 0
reset

let probe_points = 0
let probe_points = length(v(xdut.xcore.vblo))
if probe_points eq 0
  echo "Error: the core's net vblo is missing"
  quit 1
end

* A loose reltol, as in bench/lorun.inc: every figure is an average over LO periods.
option reltol=1e-3
tran 20p 1200n 0 20p
option reltol=1e-4

let ipair = v(PAIRP) + v(PAIRN)

* levels before and after each step, over the last 60 ns of each stretch
meas tran pair_start avg ipair from=540n to=600n
meas tran pair_early avg ipair from=540n to=570n
meas tran pair_late avg ipair from=570n to=600n
meas tran pair_first avg ipair from=840n to=900n
meas tran pair_second avg ipair from=1140n to=1200n
meas tran pair_second_early avg ipair from=1140n to=1170n
meas tran pair_second_late avg ipair from=1170n to=1200n
meas tran vblo_start avg v(xdut.xcore.vblo) from=540n to=600n
let supply_current = -i(vsupply)
meas tran supply_average avg supply_current from=540n to=600n
let change_first = pair_first - pair_start
let change_second = pair_second - pair_first
let step_first_pct = 100*change_first/pair_start
let step_second_pct = 100*change_second/pair_first
let i_pair_ua = pair_start*1e6
let vblo_v = vblo_start
let supply_ua = supply_average*1e6
let power_mw = supply_average*@vsupply[dc]*1e3
print i_pair_ua vblo_v supply_ua power_mw step_first_pct step_second_pct

* Settling after the LO starts, in means over 10 LO periods. Settled is the end of the
* last block whose vblo is more than 1 % or whose pair current is more than 2 % off its
* level before the first step (2 % of the pair current moves the gain by about 0.05 dB).
let period = 10/2.43e9
let block_start = 0
let settle_end = 0
while block_start lt 540e-9
  let block_end = block_start + period
  meas tran block_vblo avg v(xdut.xcore.vblo) from=$&block_start to=$&block_end
  meas tran block_pair avg ipair from=$&block_start to=$&block_end
  if abs(block_vblo - vblo_start) gt 0.01*abs(vblo_start) or abs(block_pair - pair_start) gt 0.02*abs(pair_start)
    let settle_end = block_end
  end
  let block_start = block_end
end
let servo_settle_us = settle_end*1e6
print servo_settle_us
if settle_end gt 520e-9
  echo "Error: vblo or the pair current had not settled 520 ns after the LO started"
  quit 1
end

* A response that has not settled before its step, or by the end, has no overshoot to read.
let drift_before = abs(pair_late - pair_early)/abs(change_first)
let drift_after = abs(pair_second_late - pair_second_early)/abs(change_second)
print drift_before drift_after
if drift_before gt 0.1 or drift_after gt 0.1
  echo "Error: the pair current moved more than 10 % of a step within 30 ns before the first step or at the end"
  quit 1
end
if abs(step_first_pct) lt 0.5 or abs(step_first_pct) gt 2 or abs(step_second_pct) lt 1 or abs(step_second_pct) gt 4
  echo "Error: the steps moved the pair current by $&step_first_pct % and $&step_second_pct %, not about 1 % and 2 %"
  quit 1
end

* Overshoot: the largest excursion past the final level of any block of 10 LO periods
* after the step, as a share of the step.
set step_names = ( first second )
set step_times = ( 600n 900n )
let overshoot = vector(2)
let index = 1
repeat 2
  set name = $step_names[$&index]
  set step_time = $step_times[$&index]
  let final = pair_first
  let change = change_first
  if index eq 2
    let final = pair_second
    let change = change_second
  end
  let worst = 0
  let block_start = $step_time
  let block_end = block_start + period
  while block_end lt $step_time + 300e-9
    meas tran block_pair avg ipair from=$&block_start to=$&block_end
    let excursion = (block_pair - final)/change
    if excursion gt worst
      let worst = excursion
    end
    let block_start = block_end
    let block_end = block_start + period
  end
  let overshoot[index - 1] = 100*worst
  let index = index + 1
end
let overshoot_first_pct = overshoot[0]
let overshoot_second_pct = overshoot[1]
let servo_overshoot_pct = max(overshoot_first_pct, overshoot_second_pct)
print overshoot_first_pct overshoot_second_pct servo_overshoot_pct
.endc
.end
