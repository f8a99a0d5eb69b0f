* the fused code at the corner: RF at -60 dBm and the LO at 0 dBm from the settled state, until the LO bias has settled
.param t_enable=1n t_start=1 trim_mode=0 iref_on=0 running=1 t_reset=20n code_from_logic=0
.param rf_peak=0.632m lo_peak=0.632 t_rf=0
.include $ROOT/bench/top_circuit.inc
.include settled.ic

.save v(code_read) v(IFP) v(IFN) v(xdut.vlna) v(xdut.xcore.xmixer_glop) v(xdut.xcore.xmixer_glon) v(xdut.xcore.vblo)

.control
* The pair's share of the mixer current is a load step on VLNA when the LO starts, and the
* servo then takes vblo to its LO-on level within 400 ns. The run ends there, on a whole
* number of periods of the RF, the LO and the IF, so the tone run restarts every source at
* phase 0 from this state. A coarse step and a loose reltol, as in bench/lorun.inc, because
* only the state at the end is kept.
option reltol=1e-3
tran 20p 400n 0 20p
wrnodev running.ic
wrdata lo_waves.txt v(xdut.vlna) v(xdut.xcore.xmixer_glop) v(xdut.xcore.vblo)

* VLNA and vblo over the last 100 LO periods against the 100 before
let edge = 100/2.43e9
let last_start = 400e-9 - edge
let early_start = 400e-9 - 2*edge
meas tran vlna_end avg v(xdut.vlna) from=$&last_start to=400n
meas tran vlna_before avg v(xdut.vlna) from=$&early_start to=$&last_start
meas tran vblo_end avg v(xdut.xcore.vblo) from=$&last_start to=400n
meas tran vblo_before avg v(xdut.xcore.vblo) from=$&early_start to=$&last_start
meas tran code_run find v(code_read) at=400n
let lo_drift = 1e3*max(abs(vlna_end - vlna_before), abs(vblo_end - vblo_before))
echo "result code_run $&code_run vlna_v $&vlna_end vblo_v $&vblo_end lo_drift_mv $&lo_drift"
.endc
.end
