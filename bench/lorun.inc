* LO running, included after search27.inc. It needs the LO source's peak on .param lo_peak
* (losource kind 0 on the pins), the gate hold open (hold_r), and the variables pair_p and
* pair_n naming the pair's two halves' currents and lo_settle the wait in seconds. It leaves
* the pair's average in pair_target (A).

.control
alterparam lo_peak = 0.632
reset
save all $pair_p $pair_n
let window = $lo_settle
set window_start = "$&window"
let window = $lo_settle - 100e-9
set window_early = "$&window"
let window = $lo_settle + 100e-9
set window_end = "$&window"

* A loose reltol for this run alone: at 1e-4 the step follows the LO's truncation error
* and the run takes three times as long for the same average within 0.1 %.
option reltol=1e-3
tran 20p $window_end 0 20p
option reltol=1e-4

let ipair = $pair_p + $pair_n
meas tran pair_running avg ipair from=$window_start to=$window_end
meas tran pair_running_early avg ipair from=$window_early to=$window_start
let pair_running_ua = pair_running*1e6
let pair_drift_pct = 100*(pair_running - pair_running_early)/pair_running
echo "LO running: pair $&pair_running_ua uA, drift over the last 100 ns $&pair_drift_pct %"
if abs(pair_drift_pct) gt 2
  echo "Error: the pair's average current under the LO is still moving ($&pair_drift_pct % in 100 ns)"
  quit 1
end
set pair_target = "$&pair_running"
set pair_running_text = "$&pair_running_ua"
alterparam lo_peak = 0
.endc
