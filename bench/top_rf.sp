* the fused code at the corner: RF at -60 dBm and the LO at 0 dBm, from the LO-on state
.param t_enable=1n t_start=1 trim_mode=0 iref_on=0 running=1 t_reset=20n code_from_logic=0
.param rf_peak=0.632m lo_peak=0.632 t_rf=0
.include $ROOT/bench/top_circuit.inc
.include running.ic

.save v(code_read) v(code_logic)
.save v(RFIN) v(IFP) v(IFN) i(vsupply) v(xdut.vlna) v(tsense) v(xdut.xcore.xmixer_glop) v(xdut.xcore.xmixer_glon) v(xdut.xcore.vblo)
* the LNA's own supply pin, through the bench's probe
.save i(v.xdut.vlnaprobe)

.control
* The saved state holds every node while ngspice finds the operating point and is released
* at 0, where the tones restart at the phase at which the LO-on run stopped. The window opens
* at 50 ns, after the restart's own transient (the gate inductor's current and the IF nodes).
* Both tones fit 100 ns exactly (244 and 243 periods), and each amplitude is a correlation
* with a reference cosine and sine. A fixed 8 ps step: left to the truncation error, the
* small tone came out 1.6 dB high.
tran 8p 150n 0 8p
wrdata rf_waves.txt v(xdut.vlna) v(IFP) v(IFN) v(RFIN)

let supply = @vsupply[dc]
let window_start = 50e-9
let window_end = 150e-9
let edge = 50/2.43e9
let first_end = window_start + edge
let last_start = window_end - edge

* gain
let vif = v(IFP) - v(IFN)
let if_cos = vif*cos(2*pi*10e6*time)
let if_sin = vif*sin(2*pi*10e6*time)
let rf_cos = v(RFIN)*cos(2*pi*2.44e9*time)
let rf_sin = v(RFIN)*sin(2*pi*2.44e9*time)
meas tran if_cos_int integ if_cos from=$&window_start to=$&window_end
meas tran if_sin_int integ if_sin from=$&window_start to=$&window_end
meas tran rf_cos_int integ rf_cos from=$&window_start to=$&window_end
meas tran rf_sin_int integ rf_sin from=$&window_start to=$&window_end
let cg = 20*log10(sqrt(if_cos_int^2 + if_sin_int^2)/sqrt(rf_cos_int^2 + rf_sin_int^2))

* code on the pins and from the logic
meas tran code_run find v(code_read) at=$&window_start
meas tran code_logic_run find v(code_logic) at=$&window_start
meas tran run_temp find v(tsense) at=$&window_start

* VLNA and the LO bias over the window, and their drift from its first 50 LO periods to its last
meas tran vlna_average avg v(xdut.vlna) from=$&window_start to=$&window_end
meas tran vlna_first avg v(xdut.vlna) from=$&window_start to=$&first_end
meas tran vlna_last avg v(xdut.vlna) from=$&last_start to=$&window_end
meas tran lop_first avg v(xdut.xcore.xmixer_glop) from=$&window_start to=$&first_end
meas tran lop_last avg v(xdut.xcore.xmixer_glop) from=$&last_start to=$&window_end
meas tran lon_first avg v(xdut.xcore.xmixer_glon) from=$&window_start to=$&first_end
meas tran lon_last avg v(xdut.xcore.xmixer_glon) from=$&last_start to=$&window_end
meas tran vblo_first avg v(xdut.xcore.vblo) from=$&window_start to=$&first_end
meas tran vblo_last avg v(xdut.xcore.vblo) from=$&last_start to=$&window_end
let vlna_drift = 1e3*abs(vlna_last - vlna_first)
let lo_bias_drift = 1e3*max(abs(lop_last - lop_first), max(abs(lon_last - lon_first), abs(vblo_last - vblo_first)))

* supply and LNA currents over the window
let supply_current = -i(vsupply)
meas tran supply_average avg supply_current from=$&window_start to=$&window_end
let lna_current = i(v.xdut.vlnaprobe)
meas tran lna_average avg lna_current from=$&window_start to=$&window_end
let i_lna = abs(lna_average)*1e6
let power = supply_average*supply*1e3

echo "result cg_db $&cg code_run $&code_run code_logic $&code_logic_run vlna_v $&vlna_average vlna_drift_mv $&vlna_drift lo_bias_drift_mv $&lo_bias_drift i_lna_ua $&i_lna power_mw $&power run_temp $&run_temp"
.endc
.end
