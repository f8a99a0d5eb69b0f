* conv, first run: RF at -60 dBm and the LO at 0 dBm from rest until the LO bias has settled
.param t_step=1
.include $ROOT/bench/conv_circuit.inc

.include $ROOT/bench/search27.inc

.control
* mission mode: comparator off, the found code kept
alterparam comparator_on = 0
reset

* The LO starts at 0 from rest, and the servo then takes vblo from its rest level down to its
* LO-on level within 400 ns. The run ends there, on a whole number of periods of the RF, the
* LO and the IF (976, 972 and 4), so the tone run restarts every source at phase 0 from this
* state. A coarse step and a loose reltol, as in bench/lorun.inc, because only the state at
* the end is kept.
option reltol=1e-3
tran 20p 400n 0 20p
wrnodev running.ic

* VLNA and vblo over the last 100 LO periods against the 100 before
let edge = 100/2.43e9
let last_start = 400e-9 - edge
let early_start = 400e-9 - 2*edge
meas tran vlna_end avg v(xdut.vlna) from=$&last_start to=400n
meas tran vlna_before avg v(xdut.vlna) from=$&early_start to=$&last_start
meas tran vblo_end avg v(xdut.xcore.vblo) from=$&last_start to=400n
meas tran vblo_before avg v(xdut.xcore.vblo) from=$&early_start to=$&last_start
let lo_drift = 1e3*max(abs(vlna_end - vlna_before), abs(vblo_end - vblo_before))
echo "result code $trim_code vlna_v $&vlna_end vblo_v $&vblo_end lo_drift_mv $&lo_drift"
.endc
.end
