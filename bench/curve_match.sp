embleed input match at RFIN from 2 to 3 GHz

.include $ROOT/spice/embleed.spice
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/rfcore.spice
.include $ROOT/bench/pairsense.inc
.include $ROOT/bench/losource.inc

.param iref=38.625u

xdut VDD 0 RFIN LOP LON IFP IFN VREF EN IREF CMP_EN CMP CODE0 CODE1 CODE2 CODE3 CODE4 embleed

* supplies, enable and tester current
vsupply VDD 0 {vdd}
vref VREF 0 {vref}
ven EN 0 {vdd}
vcmpen CMP_EN 0 {vdd}
iiref 0 IREF {iref}
rtester IREF 0 5meg
ctester IREF 0 3p

* RF port
vrf RFSOURCE 0 dc 0 ac 1
rrf RFSOURCE RFIN 50

* LO, 0 dBm per pin in antiphase from 50 ohm, DC-coupled, and the hold sources on the
* switch gates that the held-LO search drives through 50 ohm once the LO is at rest
.param lo_peak=0 hold_r=1e12
xlo LOP LON losource kind=0 peak={lo_peak} delay=0
vlophold LOPHOLD 0 dc 0
rlophold LOPHOLD xdut.xcore.xmixer_glop {hold_r}
vlonhold LONHOLD 0 dc 0
rlonhold LONHOLD xdut.xcore.xmixer_glon {hold_r}

* IF load
cifp IFP 0 2p
cifn IFN 0 2p

* the pair's current, read from the IF nodes
xpair xdut.vlna IFP IFN 0 PAIRP PAIRN pairsense

.include $ROOT/bench/search27.inc

.control
set pair_p = v(PAIRP)
set pair_n = v(PAIRN)
set lo_settle = 500e-9
.endc

.include $ROOT/bench/lorun.inc
.include $ROOT/bench/lohold.inc

.control
let vlna = v(xdut.vlna)
let vlna_out = v(xdut.lna_out)
echo "VLNA $&vlna V, lna_out $&vlna_out V"

ac lin 201 2.0G 3.0G
let zin = v(RFIN)/(-i(vrf))
let s11 = (zin - 50)/(zin + 50)
let s11_db = db(s11)
meas ac s11_band_max_db max s11_db from=2.40G to=2.48G
meas ac s11_min_db min s11_db from=2.0G to=3.0G
print s11_band_max_db s11_min_db
wrdata s11.txt s11_db
.endc
.end
