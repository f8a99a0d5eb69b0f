* conv, second run: conversion gain, compression and mixer currents with the LO running, from the saved LO-on state
.param t_step=150n
.include $ROOT/bench/conv_circuit.inc

.include $ROOT/bench/search27.inc
.include running.ic

* the core's supply pins, through the bench's probes
.save i(v.xdut.vlnaprobe) i(v.xdut.vmixprobe) i(v.xdut.vrepprobe)

.control
* mission mode: comparator off, the found code kept
alterparam comparator_on = 0
reset

* LO at rest
op
let i_pair_op_ua = (v(PAIRP) + v(PAIRN))*1e6
let vlna_v = v(xdut.vlna)
print vlna_v i_pair_op_ua
set pair_op = "$&i_pair_op_ua"

* The run starts from the state that the LO-on run saved, with every source at the same
* phase, and the -60 dBm window opens 50 ns later, after the restart's own transient (the
* gate inductor's current and the IF nodes). Both tones fit 100 ns exactly (244 and 243
* periods), and each amplitude is a correlation with a reference cosine and sine. The
* -40 dBm window follows 100 ns after the step. A fixed 8 ps step: left to the truncation
* error, the small tone came out 1.6 dB high.
tran 8p 350n 0 8p

let vif = v(IFP) - v(IFN)
let if_cos = vif*cos(2*pi*10e6*time)
let if_sin = vif*sin(2*pi*10e6*time)
let rf_cos = v(RFIN)*cos(2*pi*2.44e9*time)
let rf_sin = v(RFIN)*sin(2*pi*2.44e9*time)
let source_cos = v(RFSOURCE)*cos(2*pi*2.44e9*time)
let source_sin = v(RFSOURCE)*sin(2*pi*2.44e9*time)
let supply_current = -i(vsupply)

* budget shares: the LNA with the replica, the mixer, and what is left for the regulator,
* comparator and biases
let lna_current = i(v.xdut.vlnaprobe) + i(v.xdut.vrepprobe)
let mixer_current = i(v.xdut.vmixprobe)

let ifcm = (v(IFP) + v(IFN))/2
* The pair's drain current as the IF nodes see it: what the load copies carry, less what
* leaves into the IF capacitors. On the schematic it read the switches' channel current
* within 0.1 % on average and 3 % low at RF, the share of the nodes' own capacitance.
let ipair = v(PAIRP) + v(PAIRN) - i(vcifp) - i(vcifn)
let pair_cos = ipair*cos(2*pi*2.44e9*time)
let pair_sin = ipair*sin(2*pi*2.44e9*time)

* -60 dBm
meas tran if_cos_60 integ if_cos from=50n to=150n
meas tran if_sin_60 integ if_sin from=50n to=150n
meas tran rf_cos_60 integ rf_cos from=50n to=150n
meas tran rf_sin_60 integ rf_sin from=50n to=150n
meas tran source_cos_60 integ source_cos from=50n to=150n
meas tran source_sin_60 integ source_sin from=50n to=150n
meas tran supply_average avg supply_current from=50n to=150n
meas tran lna_average avg lna_current from=50n to=150n
meas tran mixer_average avg mixer_current from=50n to=150n
meas tran pair_average avg ipair from=50n to=150n
meas tran vblo_average avg v(xdut.xcore.vblo) from=50n to=150n

* settling: each node's mean over the second half of a window against the first
meas tran vlna_first avg v(xdut.vlna) from=50n to=100n
meas tran vlna_second avg v(xdut.vlna) from=100n to=150n
meas tran vblo_first avg v(xdut.xcore.vblo) from=50n to=100n
meas tran vblo_second avg v(xdut.xcore.vblo) from=100n to=150n
meas tran ifcm_first avg ifcm from=50n to=100n
meas tran ifcm_second avg ifcm from=100n to=150n
meas tran vlna_first_40 avg v(xdut.vlna) from=250n to=300n
meas tran vlna_second_40 avg v(xdut.vlna) from=300n to=350n
meas tran vblo_first_40 avg v(xdut.xcore.vblo) from=250n to=300n
meas tran vblo_second_40 avg v(xdut.xcore.vblo) from=300n to=350n
meas tran ifcm_first_40 avg ifcm from=250n to=300n
meas tran ifcm_second_40 avg ifcm from=300n to=350n

* -40 dBm
meas tran if_cos_40 integ if_cos from=250n to=350n
meas tran if_sin_40 integ if_sin from=250n to=350n
meas tran rf_cos_40 integ rf_cos from=250n to=350n
meas tran rf_sin_40 integ rf_sin from=250n to=350n
meas tran pair_least min ipair from=250n to=350n
meas tran pair_average_40 avg ipair from=250n to=350n
meas tran pair_cos_40 integ pair_cos from=250n to=350n
meas tran pair_sin_40 integ pair_sin from=250n to=350n

* S11 with the LO running: the reflection is 2 v(RFIN)/v(RFSOURCE) - 1, both as phasors
let pin_phasor = rf_cos_60 - j(rf_sin_60)
let source_phasor = source_cos_60 - j(source_sin_60)
let reflection = 2*pin_phasor/source_phasor - 1

* figures
let cg_db = 20*log10(sqrt(if_cos_60^2 + if_sin_60^2)/sqrt(rf_cos_60^2 + rf_sin_60^2))
let cg_40_db = 20*log10(sqrt(if_cos_40^2 + if_sin_40^2)/sqrt(rf_cos_40^2 + rf_sin_40^2))
let cg_change_db = cg_40_db - cg_db
let cg_drop_db = abs(cg_change_db)
let power_mw = supply_average*@vsupply[dc]*1e3
let supply_ua = supply_average*1e6
let i_lna_share_ua = lna_average*1e6
let i_mixer_share_ua = mixer_average*1e6
let i_bias_share_ua = (supply_average - lna_average - mixer_average)*1e6
let i_pair_ua = pair_average*1e6
let i_pair_op_ua = $pair_op
let i_pair_40_ua = pair_average_40*1e6
let i_pair_min_ua = pair_least*1e6
let s11_lo_db = 20*log10(mag(reflection))
let i_pair_rf_ua = 2/100e-9*sqrt(pair_cos_40^2 + pair_sin_40^2)*1e6
let pair_rf_ratio = i_pair_rf_ua/i_pair_40_ua
let vblo_v = vblo_average
let vlna_drift_mv = 1e3*(vlna_second - vlna_first)
let vblo_drift_mv = 1e3*(vblo_second - vblo_first)
let ifcm_drift_mv = 1e3*(ifcm_second - ifcm_first)
let vlna_drift_40_mv = 1e3*(vlna_second_40 - vlna_first_40)
let vblo_drift_40_mv = 1e3*(vblo_second_40 - vblo_first_40)
let ifcm_drift_40_mv = 1e3*(ifcm_second_40 - ifcm_first_40)
print cg_db cg_40_db cg_drop_db cg_change_db power_mw supply_ua s11_lo_db
print i_lna_share_ua i_mixer_share_ua i_bias_share_ua
print i_pair_ua i_pair_op_ua i_pair_40_ua i_pair_min_ua i_pair_rf_ua pair_rf_ratio vblo_v
print vlna_drift_mv vblo_drift_mv ifcm_drift_mv vlna_drift_40_mv vblo_drift_40_mv ifcm_drift_40_mv

* A window on a node still moving would judge a gain that the chip never settles to. The
* IF common mode may move by 2 % of the load drop, which is 2 % of the pair current.
let worst_vlna = max(abs(vlna_drift_mv), abs(vlna_drift_40_mv))
let worst_bias = max(abs(vblo_drift_mv), abs(vblo_drift_40_mv))
let worst_ifcm = max(abs(ifcm_drift_mv), abs(ifcm_drift_40_mv))
let ifcm_limit_mv = 20*(vlna_first + vlna_second - ifcm_first - ifcm_second)/2
if worst_vlna gt 1 or worst_bias gt 2 or worst_ifcm gt ifcm_limit_mv
  echo "Error: VLNA, vblo or the IF common mode moved more than 1 mV, 2 mV or 2 % of the load drop across a window"
  quit 1
end
.endc
.end
