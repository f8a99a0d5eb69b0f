* the fused code at the corner: mission mode, RF at -60 dBm and the LO at 0 dBm
.param t_enable=100n t_start=1 trim_mode=0 iref_on=0
.param rf_peak=0.632m lo_peak=0.632 t_rf=10u
.include $ROOT/bench/top_circuit.inc

.save v(RFIN) v(IFP) v(IFN) i(vsupply) v(xdut.vlna) v(tsense) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4)

.control
* Both tones fit 100 ns exactly (244 and 243 periods); the window opens 40 ns after the
* tones start, and each amplitude is a correlation with a reference cosine and sine.
tran 0.5n 10.14u
wrdata rf_waves.txt v(xdut.vlna) v(IFP) v(IFN) v(RFIN)

let supply = @vsupply[dc]
let code_now = (v(CODE0) gt supply/2) + 2*(v(CODE1) gt supply/2) + 4*(v(CODE2) gt supply/2) + 8*(v(CODE3) gt supply/2) + 16*(v(CODE4) gt supply/2)
let vif = v(IFP) - v(IFN)
let if_cos = vif*cos(2*pi*10e6*time)
let if_sin = vif*sin(2*pi*10e6*time)
let rf_cos = v(RFIN)*cos(2*pi*2.44e9*time)
let rf_sin = v(RFIN)*sin(2*pi*2.44e9*time)
meas tran if_cos_int integ if_cos from=10.04u to=10.14u
meas tran if_sin_int integ if_sin from=10.04u to=10.14u
meas tran rf_cos_int integ rf_cos from=10.04u to=10.14u
meas tran rf_sin_int integ rf_sin from=10.04u to=10.14u
meas tran code_run find code_now at=10.0u
meas tran vlna_v find v(xdut.vlna) at=10.0u
meas tran run_temp find v(tsense) at=10.0u
let supply_current = -i(vsupply)
meas tran supply_average avg supply_current from=10.04u to=10.14u
let cg = 20*log10(sqrt(if_cos_int^2 + if_sin_int^2)/sqrt(rf_cos_int^2 + rf_sin_int^2))
let power = supply_average*supply*1e3
echo "result cg_db $&cg code_run $&code_run vlna_v $&vlna_v power_mw $&power run_temp $&run_temp"
.endc
.end
