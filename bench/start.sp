embleed start: supply and core settling after enable
.include $ROOT/spice/embleed.spice
.include $ROOT/spice/rfcore.spice
.include $ROOT/bench/pairsense.inc
.include $ROOT/spice/inductor.spice
.include $ROOT/bench/losource.inc

* en_low and tester stay at their search values until the transient, when the
* chip starts from rest in mission mode (comparator off, no tester current)
.param en_low={vdd}
.param tester=1
.param lo_peak=0
.param t_lo=100n

* supplies and enables
vsupply vdd 0 {vdd}
vvref vref 0 {vref}
venable enable_source 0 pulse({en_low} {vdd} 100n 1n 1n 1 2)
renable enable_source en 1k
vcmpen cmp_en 0 {vdd*tester}

* tester current with its output resistance and pin capacitance
iiref 0 iref {38.63u*tester}
rtester iref 0 4meg
ctester iref 0 3p

* RF source at rest. The LO is 0 dBm per pin in antiphase from 50 ohm, DC-coupled, and
* off until the LO case.
vrf rfsource 0 0
rrf rfsource rfin 50
xlo lop lon losource kind=0 peak={lo_peak} delay={t_lo}
cifp ifp 0 2p
cifn ifn 0 2p

xdut vdd 0 rfin lop lon ifp ifn vref en iref cmp_en cmp code0 code1 code2 code3 code4 embleed

* the pair's current, read from the IF nodes
xpair xdut.vlna ifp ifn 0 PAIRP PAIRN pairsense

.include $ROOT/bench/search27.inc

.control
* operating point in mission mode with enable high
alterparam tester = 0
reset
op
* The drawn core's inner nets carry their flattened names (xlna_ngate), which the schematic
* lacks; a probe that reads nothing leaves its -1 and stops the run.
let op_ngate = -1
let op_pgate = -1
let op_source = -1
let op_ngate_mixer = -1
let op_glop = -1
let op_vlna = v(xdut.vlna)
let op_vbp = v(xdut.xcore.vbp)
let op_vblo = v(xdut.xcore.vblo)
let op_lna_out = v(xdut.lna_out)
let op_ngate = v(xdut.xcore.xlna_ngate)
let op_pgate = v(xdut.xcore.xlna_pgate)
let op_ifp = v(ifp)
let op_ifn = v(ifn)
let op_source = v(xdut.xcore.xmixer_cs)
let op_ngate_mixer = v(xdut.xcore.xmixer_gn)
let op_glop = v(xdut.xcore.xmixer_glop)
if op_ngate lt 0 or op_pgate lt 0 or op_source lt 0 or op_ngate_mixer lt 0 or op_glop lt 0
  echo "Error: an inner net of the core (xlna_ngate, xlna_pgate, xmixer_cs, xmixer_gn, xmixer_glop) is missing"
  quit 1
end
let i_supply_ua = -i(vsupply)*1e6
print op_vlna op_vbp op_lna_out i_supply_ua
set op_plot = $curplot

* from rest, enable rises at 100 ns
alterparam en_low = 0
reset
save v(xdut.vlna) v(xdut.xcore.vbp) v(xdut.xcore.vblo) v(xdut.lna_out) v(xdut.xcore.xlna_ngate) v(xdut.xcore.xlna_pgate) v(ifp) v(ifn) v(xdut.xcore.xmixer_cs) v(xdut.xcore.xmixer_gn) v(xdut.xcore.xmixer_glop) v(en)
tran 1n 8u 0 5n uic
let t_enable = 100e-9

* Settled means within 1 % of the operating point from then on, so the figure is the
* last sample outside the band.
let out_vlna = abs(v(xdut.vlna) - {$op_plot}.op_vlna) gt 0.01*abs({$op_plot}.op_vlna)
let out_core = abs(v(xdut.xcore.vbp) - {$op_plot}.op_vbp) gt 0.01*abs({$op_plot}.op_vbp)
let out_core = out_core + (abs(v(xdut.xcore.vblo) - {$op_plot}.op_vblo) gt 0.01*abs({$op_plot}.op_vblo))
let out_core = out_core + (abs(v(xdut.lna_out) - {$op_plot}.op_lna_out) gt 0.01*abs({$op_plot}.op_lna_out))
let out_core = out_core + (abs(v(xdut.xcore.xlna_ngate) - {$op_plot}.op_ngate) gt 0.01*abs({$op_plot}.op_ngate))
let out_core = out_core + (abs(v(xdut.xcore.xlna_pgate) - {$op_plot}.op_pgate) gt 0.01*abs({$op_plot}.op_pgate))
let out_core = out_core + (abs(v(ifp) - {$op_plot}.op_ifp) gt 0.01*abs({$op_plot}.op_ifp))
let out_core = out_core + (abs(v(ifn) - {$op_plot}.op_ifn) gt 0.01*abs({$op_plot}.op_ifn))
let out_core = out_core + (abs(v(xdut.xcore.xmixer_cs) - {$op_plot}.op_source) gt 0.01*abs({$op_plot}.op_source))
let out_core = out_core + (abs(v(xdut.xcore.xmixer_gn) - {$op_plot}.op_ngate_mixer) gt 0.01*abs({$op_plot}.op_ngate_mixer))
let out_core = out_core + (abs(v(xdut.xcore.xmixer_glop) - {$op_plot}.op_glop) gt 0.01*abs({$op_plot}.op_glop))
let last = length(time) - 1
if out_vlna[last] gt 0
  echo "Error: VLNA is not within 1 % of its operating point at the end of the run"
  quit 1
end
if out_core[last] gt 0
  echo "Error: a core node is not within 1 % of its operating point at the end of the run"
  quit 1
end
let vlna_settle_us = (vecmax(time*(out_vlna gt 0)) - t_enable)*1e6
let core_settle_us = (vecmax(time*(out_core gt 0)) - t_enable)*1e6
let vlna_final_v = v(xdut.vlna)[last]
print vlna_settle_us core_settle_us vlna_final_v

* LO start on a settled rail. The LO's delay and the step are set here alone, and the step
* is 20 points of an LO period.
let supply_v = @vsupply[dc]
let t_lo = 100e-9
let lo_step = 1/(20*2.43e9)
set t_lo_text = "$&t_lo"
set lo_step_text = "$&lo_step"
alterparam en_low = $&supply_v
alterparam t_lo = $t_lo_text
alterparam lo_peak = 0.632
reset
save v(xdut.vlna) v(PAIRP) v(PAIRN)
* a loose reltol for the LO run alone, as in bench/lorun.inc: VLNA and the pair's average
* are read over many LO periods
option reltol=1e-3
tran $lo_step_text 600n 0 $lo_step_text
option reltol=1e-4
let ipair = v(PAIRP) + v(PAIRN)
meas tran pair_lo_average avg ipair from=500n to=600n
let pair_lo_ua = pair_lo_average*1e6
set pair_lo_ua = "$&pair_lo_ua"

* VLNA in windows of 10 LO periods (20 points a period on the even grid), so the LO ripple
* does not count. Settled is the rail's level before the LO starts, which the loop holds
* whatever the load. The pair's bias may still be moving at the end of the run, so the
* last 100 ns must stay in the band and drift less than 2 mV from the 100 ns before.
linearize v(xdut.vlna)
let vlna_even = v(xdut.vlna)
let points = length(vlna_even)
let per_window = 200
let windows = floor(points/per_window)
let window_mean = vector(windows)
let window_end = vector(windows)
let k = 0
while k < windows
  let first = k*per_window
  let last = first + per_window - 1
  let window_mean[k] = mean(vlna_even[first,last])
  let window_end[k] = time[last]
  let k = k + 1
end

let t_lo = $t_lo_text
let lo_step = $lo_step_text
let vlna_before_v = mean(vlna_even[0, floor(t_lo/lo_step) - 1])
let tail_points = floor(100e-9/lo_step)
let vlna_lo_v = mean(vlna_even[points - tail_points, points - 1])
let vlna_tail_before = mean(vlna_even[points - 2*tail_points, points - tail_points - 1])
let vlna_lo_drift_mv = 1e3*abs(vlna_lo_v - vlna_tail_before)
let band = 0.01*vlna_before_v
let lo_on = window_end gt t_lo
let out_lo = lo_on*(abs(window_mean - vlna_before_v) gt band)
let tail_out = out_lo*(window_end gt (window_end[windows - 1] - 100e-9))
if vecmax(tail_out) gt 0
  echo "Error: VLNA is outside 1 % of its level before the LO in the last 100 ns of the run"
  quit 1
end
if vlna_lo_drift_mv gt 2
  echo "Error: VLNA still moves by $&vlna_lo_drift_mv mV per 100 ns at the end of the LO run"
  quit 1
end
let vlna_lo_settle_us = abs(vecmax(out_lo*(window_end - t_lo)))*1e6
let vlna_lo_dip_mv = (vlna_before_v - vecmin(window_mean + (1 - lo_on)*10))*1e3
let pair_lo_ua = $pair_lo_ua
print vlna_before_v vlna_lo_v vlna_lo_drift_mv vlna_lo_dip_mv pair_lo_ua vlna_lo_settle_us
.endc
.end
