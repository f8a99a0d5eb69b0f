* the fused code at the corner: RF at -60 dBm and the LO at 0 dBm, from the settled state
.param t_enable=1n t_start=1 trim_mode=0 iref_on=0 running=1 t_reset=20n
.param rf_peak=0.632m lo_peak=0.632 t_rf=0
.include $ROOT/bench/top_circuit.inc
.include settled.ic

.save v(code_read)
.save v(RFIN) v(IFP) v(IFN) i(vsupply) v(xdut.vlna) v(tsense) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4)
* the LNA inverter's eight PMOS
.save @n.xdut.xcore.xlna.xm9.nsg13_lv_pmos[ids] @n.xdut.xcore.xlna.xm10.nsg13_lv_pmos[ids] @n.xdut.xcore.xlna.xm11.nsg13_lv_pmos[ids] @n.xdut.xcore.xlna.xm12.nsg13_lv_pmos[ids] @n.xdut.xcore.xlna.xm13.nsg13_lv_pmos[ids] @n.xdut.xcore.xlna.xm14.nsg13_lv_pmos[ids] @n.xdut.xcore.xlna.xm15.nsg13_lv_pmos[ids] @n.xdut.xcore.xlna.xm16.nsg13_lv_pmos[ids]

.control
* The saved state holds every node at the settled values while ngspice finds the operating
* point, and is released at 0, where the tones start. The LO pulls VLNA down by about 35 mV
* for 100 ns while the regulator takes up the pair's current, so the window opens at
* 400 ns. Both tones fit 100 ns exactly (244 and 243 periods), and each amplitude is a
* correlation with a reference cosine and sine. A fixed 8 ps step: left to the truncation
* error, the small tone came out 1.6 dB high.
tran 8p 500n 0 8p
wrdata rf_waves.txt v(xdut.vlna) v(IFP) v(IFN) v(RFIN)

let supply = @vsupply[dc]
let vif = v(IFP) - v(IFN)
let if_cos = vif*cos(2*pi*10e6*time)
let if_sin = vif*sin(2*pi*10e6*time)
let rf_cos = v(RFIN)*cos(2*pi*2.44e9*time)
let rf_sin = v(RFIN)*sin(2*pi*2.44e9*time)
meas tran if_cos_int integ if_cos from=400n to=500n
meas tran if_sin_int integ if_sin from=400n to=500n
meas tran rf_cos_int integ rf_cos from=400n to=500n
meas tran rf_sin_int integ rf_sin from=400n to=500n
meas tran code_run find v(code_read) at=400n
meas tran vlna_v find v(xdut.vlna) at=400n
meas tran run_temp find v(tsense) at=400n
let supply_current = -i(vsupply)
meas tran supply_average avg supply_current from=400n to=500n
let lna_current = @n.xdut.xcore.xlna.xm9.nsg13_lv_pmos[ids] + @n.xdut.xcore.xlna.xm10.nsg13_lv_pmos[ids] + @n.xdut.xcore.xlna.xm11.nsg13_lv_pmos[ids] + @n.xdut.xcore.xlna.xm12.nsg13_lv_pmos[ids] + @n.xdut.xcore.xlna.xm13.nsg13_lv_pmos[ids] + @n.xdut.xcore.xlna.xm14.nsg13_lv_pmos[ids] + @n.xdut.xcore.xlna.xm15.nsg13_lv_pmos[ids] + @n.xdut.xcore.xlna.xm16.nsg13_lv_pmos[ids]
meas tran lna_average avg lna_current from=400n to=500n
let i_lna = abs(lna_average)*1e6
let cg = 20*log10(sqrt(if_cos_int^2 + if_sin_int^2)/sqrt(rf_cos_int^2 + rf_sin_int^2))
let power = supply_average*supply*1e3
echo "result cg_db $&cg code_run $&code_run vlna_v $&vlna_v i_lna_ua $&i_lna power_mw $&power run_temp $&run_temp"
.endc
.end
