embleed conversion gain, compression and mixer currents with the LO running

.include $ROOT/spice/embleed.spice
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/rfcore.spice

.param code=16
.param lg=13.3n
.param iref=38.625u
.param comparator_on=1
.param rf_peak=0.632m

xdut VDD 0 RFIN LOP LON IFP IFN VREF EN IREF CMP_EN CMP CODE0 CODE1 CODE2 CODE3 CODE4 embleed lg={lg}

* supplies, enable and tester current
vsupply VDD 0 {vdd}
vref VREF 0 {vref}
ven EN 0 {vdd}
vcmpen CMP_EN 0 {vdd*comparator_on}
iiref 0 IREF {iref}
rtester IREF 0 5meg
ctester IREF 0 3p

* trim code
vcode0 CODE0 0 {vdd*(code - 2*floor(code/2))}
vcode1 CODE1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 CODE2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 CODE3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode4 CODE4 0 {vdd*(floor(code/16) - 2*floor(code/32))}

* RF port, open-circuit peak 0.632 mV at -60 dBm
vrf RFSOURCE 0 dc 0 sin(0 {rf_peak} 2.44g)
rrf RFSOURCE RFIN 50

* LO, 0 dBm per pin in antiphase. The pins are DC-coupled to the switch gates
* and biased from vblo on chip, so the sources are DC-blocked here.
vlop LOPSOURCE 0 dc 0 sin(0 0.632 2.43g)
rlop LOPSOURCE LOPBLOCK 50
cblop LOPBLOCK LOP 20p
vlon LONSOURCE 0 dc 0 sin(0 -0.632 2.43g)
rlon LONSOURCE LONBLOCK 50
cblon LONBLOCK LON 20p

* IF load
cifp IFP 0 2p
cifn IFN 0 2p

.save v(RFIN) v(IFP) v(IFN) i(vsupply) v(CMP) v(tsense) v(xdut.vlna)
.save @n.xdut.xcore.xmixer.xsp.nsg13_lv_nmos[ids] @n.xdut.xcore.xmixer.xsn.nsg13_lv_nmos[ids]
.save @n.xdut.xcore.xmixer.xmb1.nsg13_lv_pmos[ids] @n.xdut.xcore.xmixer.xmb2.nsg13_lv_pmos[ids]
.save @n.xdut.xcore.xmixer.xmb3.nsg13_lv_pmos[ids] @n.xdut.xcore.xmixer.xmb4.nsg13_lv_pmos[ids]
.save @n.xdut.xcore.xmixer.xmb5.nsg13_lv_pmos[ids]

.include $ROOT/bench/search27.inc

.control
* mission mode: comparator off, the found code kept
alterparam comparator_on = 0
reset

* LO at rest
op
let i_bleed_op_ua = (@n.xdut.xcore.xmixer.xmb1.nsg13_lv_pmos[ids] + @n.xdut.xcore.xmixer.xmb2.nsg13_lv_pmos[ids] + @n.xdut.xcore.xmixer.xmb3.nsg13_lv_pmos[ids] + @n.xdut.xcore.xmixer.xmb4.nsg13_lv_pmos[ids] + @n.xdut.xcore.xmixer.xmb5.nsg13_lv_pmos[ids])*1e6
let i_pair_op_ua = (@n.xdut.xcore.xmixer.xsp.nsg13_lv_nmos[ids] + @n.xdut.xcore.xmixer.xsn.nsg13_lv_nmos[ids])*1e6
let vlna_v = v(xdut.vlna)
print vlna_v i_bleed_op_ua i_pair_op_ua
set bleed_op = "$&i_bleed_op_ua"
set pair_op = "$&i_pair_op_ua"

* Both tones fit 100 ns exactly (244 and 243 periods), so the window starts after
* 40 ns of settling and each amplitude is a correlation with a reference cosine and sine.
set window_start = 40n
set window_stop = 140n

* -60 dBm
tran 8p 140n 0 8p
let vif = v(IFP) - v(IFN)
let if_cos = vif*cos(2*pi*10e6*time)
let if_sin = vif*sin(2*pi*10e6*time)
let rf_cos = v(RFIN)*cos(2*pi*2.44e9*time)
let rf_sin = v(RFIN)*sin(2*pi*2.44e9*time)
meas tran if_cos_60 integ if_cos from=$window_start to=$window_stop
meas tran if_sin_60 integ if_sin from=$window_start to=$window_stop
meas tran rf_cos_60 integ rf_cos from=$window_start to=$window_stop
meas tran rf_sin_60 integ rf_sin from=$window_start to=$window_stop
let cg_60 = 20*log10(sqrt(if_cos_60^2 + if_sin_60^2)/sqrt(rf_cos_60^2 + rf_sin_60^2))
set gain_60 = "$&cg_60"

let supply_current = -i(vsupply)
meas tran supply_average avg supply_current from=$window_start to=$window_stop
let ipair = @n.xdut.xcore.xmixer.xsp.nsg13_lv_nmos[ids] + @n.xdut.xcore.xmixer.xsn.nsg13_lv_nmos[ids]
let ibleed = @n.xdut.xcore.xmixer.xmb1.nsg13_lv_pmos[ids] + @n.xdut.xcore.xmixer.xmb2.nsg13_lv_pmos[ids] + @n.xdut.xcore.xmixer.xmb3.nsg13_lv_pmos[ids] + @n.xdut.xcore.xmixer.xmb4.nsg13_lv_pmos[ids] + @n.xdut.xcore.xmixer.xmb5.nsg13_lv_pmos[ids]
meas tran pair_average avg ipair from=$window_start to=$window_stop
meas tran bleed_average avg ibleed from=$window_start to=$window_stop
let power_60 = supply_average*@vsupply[dc]*1e3
set power = "$&power_60"
let pair_60 = pair_average*1e6
set pair = "$&pair_60"
let bleed_60 = bleed_average*1e6
set bleed = "$&bleed_60"

* -40 dBm
alterparam rf_peak = 6.32m
reset
tran 8p 140n 0 8p
let vif = v(IFP) - v(IFN)
let if_cos = vif*cos(2*pi*10e6*time)
let if_sin = vif*sin(2*pi*10e6*time)
let rf_cos = v(RFIN)*cos(2*pi*2.44e9*time)
let rf_sin = v(RFIN)*sin(2*pi*2.44e9*time)
meas tran if_cos_40 integ if_cos from=$window_start to=$window_stop
meas tran if_sin_40 integ if_sin from=$window_start to=$window_stop
meas tran rf_cos_40 integ rf_cos from=$window_start to=$window_stop
meas tran rf_sin_40 integ rf_sin from=$window_start to=$window_stop
let cg_40 = 20*log10(sqrt(if_cos_40^2 + if_sin_40^2)/sqrt(rf_cos_40^2 + rf_sin_40^2))
let ipair = @n.xdut.xcore.xmixer.xsp.nsg13_lv_nmos[ids] + @n.xdut.xcore.xmixer.xsn.nsg13_lv_nmos[ids]
meas tran pair_least min ipair from=$window_start to=$window_stop
meas tran pair_average_40 avg ipair from=$window_start to=$window_stop

* RF current reaching the pair, its 2.44 GHz component, to hold against the average
let pair_cos = ipair*cos(2*pi*2.44e9*time)
let pair_sin = ipair*sin(2*pi*2.44e9*time)
meas tran pair_cos_40 integ pair_cos from=$window_start to=$window_stop
meas tran pair_sin_40 integ pair_sin from=$window_start to=$window_stop

* figures
let cg_db = $gain_60
let cg_40_db = cg_40
let cg_change_db = cg_40 - cg_db
let cg_drop_db = abs(cg_change_db)
let power_mw = $power
let i_bleed_ua = $bleed
let i_bleed_op_ua = $bleed_op
let i_pair_ua = $pair
let i_pair_op_ua = $pair_op
let i_pair_40_ua = pair_average_40*1e6
let i_pair_min_ua = pair_least*1e6
let i_pair_rf_ua = 2/100e-9*sqrt(pair_cos_40^2 + pair_sin_40^2)*1e6
let pair_rf_ratio = i_pair_rf_ua/i_pair_40_ua
print cg_db cg_40_db cg_drop_db cg_change_db power_mw
print i_bleed_ua i_bleed_op_ua i_pair_ua i_pair_op_ua i_pair_40_ua i_pair_min_ua i_pair_rf_ua pair_rf_ratio
.endc
.end
