* embleed model: LO running from rest until the LO bias has settled, state saved for the gain run
.include $ROOT/spice/embleed.spice
.include $ROOT/spice/inductor.spice
.include $ROOT/bench/losource.inc

.param iref=38.625u
.param comparator_on=1
.param rf_peak=0.632m

xdut VDD 0 RFIN LOP LON IFP IFN VREF EN IREF CMP_EN CMP CODE0 CODE1 CODE2 CODE3 CODE4 embleed

* supplies, enable and tester current; the tester current is off in mission mode
vsupply VDD 0 {vdd}
vref VREF 0 {vref}
ven EN 0 {vdd}
vcmpen CMP_EN 0 {vdd*comparator_on}
iiref 0 IREF {iref*comparator_on}
rtester IREF 0 5meg
ctester IREF 0 3p

* RF port, -60 dBm available (0.632 mV open-circuit peak)
vrf RFSOURCE 0 dc 0 sin(0 {rf_peak} 2.44g)
rrf RFSOURCE RFIN 50

* LO, 0 dBm per pin in antiphase from 50 ohm, DC-coupled
xlo LOP LON losource kind=0 peak=0.632 delay=0

* IF load
cifp IFP 0 2p
cifn IFN 0 2p

.save v(RFSOURCE) v(RFIN) v(IFP) v(IFN) v(xdut.lna_out) v(CMP) v(tsense) v(xdut.vlna) v(xdut.xcore.vblo)

.include $ROOT/bench/search27.inc

.control
alterparam comparator_on = 0
reset

* The servo takes vblo from its rest level to its LO-on level within 400 ns, and the run
* goes on to 500 ns. It ends on a whole number of periods of both tones, so the gain run
* starts from this state with its sources at the same phase. A loose reltol, as for the
* held-LO benches, because only the state at the end is used.
option reltol=1e-3
tran 20p 500n 0 20p
wrnodev lorun.ic
meas tran vblo_end avg v(xdut.xcore.vblo) from=450n to=500n
meas tran vlna_end avg v(xdut.vlna) from=450n to=500n
echo "result vblo_settled $&vblo_end vlna_settled $&vlna_end"
echo "result code $trim_code"
.endc
.end
