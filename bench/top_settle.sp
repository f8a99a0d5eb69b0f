* the fused code at the corner: mission mode from enable until every node has settled
.param t_enable=100n t_start=1 trim_mode=0 iref_on=0 running=0 t_reset=300n code_from_logic=1
.param rf_peak=0 lo_peak=0 t_rf=0
.include $ROOT/bench/top_circuit.inc

.save v(code_read)
.save v(xdut.vlna) v(tsense) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4) v(xdut.xcore.xmixer_glop) v(xdut.xcore.xmixer_glon) v(xdut.xcore.vblo)

.control
* The switch gates charge C13 and C14 from vblo, and vblo comes from a slow bias loop, so
* the run lasts 12 us.
tran 2n 12u 0 10n
wrnodev settled.ic
wrdata settle_waves.txt v(xdut.vlna) v(xdut.xcore.xmixer_glop) v(xdut.xcore.xmixer_glon)

meas tran code_run find v(code_read) at=11.9u
meas tran vlna_v find v(xdut.vlna) at=11.9u
meas tran vlna_early find v(xdut.vlna) at=10u
meas tran glop_v find v(xdut.xcore.xmixer_glop) at=11.9u
meas tran glop_early find v(xdut.xcore.xmixer_glop) at=10u
meas tran vblo_v find v(xdut.xcore.vblo) at=11.9u
meas tran vblo_early find v(xdut.xcore.vblo) at=10u
meas tran run_temp find v(tsense) at=11.9u
let drift_mv = 1e3*max(abs(vlna_v - vlna_early), max(abs(glop_v - glop_early), abs(vblo_v - vblo_early)))
echo "result code_run $&code_run vlna_v $&vlna_v glop_v $&glop_v drift_mv $&drift_mv run_temp $&run_temp"
.endc
.end
