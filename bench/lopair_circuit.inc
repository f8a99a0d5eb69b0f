* two copies of embleed on the same supply, reference and code pins: xdut takes the case's
* LO drive (lo_kind, lo_level_db), xref the DC-coupled 0 dBm LO. The search runs on xdut.
.include $ROOT/spice/embleed.spice
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/rfcore.spice
.include $ROOT/bench/pairsense.inc
.include $ROOT/bench/losource.inc

.param iref=38.625u
.param rf_peak=0.632m
.param comparator_on=1
.param lo_level={lo_level_db}

xdut VDD 0 RFIN LOP LON IFP IFN VREF EN IREF CMP_EN CMP CODE0 CODE1 CODE2 CODE3 CODE4 embleed
xref VDD 0 RFINREF LOPREF LONREF IFPREF IFNREF VREF EN IREFREF CMP_EN CMPREF CODE0 CODE1 CODE2 CODE3 CODE4 embleed

* supplies, enable and tester currents; the tester current is off in mission mode
vsupply VDD 0 {vdd}
vref VREF 0 {vref}
ven EN 0 {vdd}
vcmpen CMP_EN 0 {vdd*comparator_on}
iiref 0 IREF {iref*comparator_on}
rtester IREF 0 5meg
ctester IREF 0 3p
iirefref 0 IREFREF {iref*comparator_on}
rtesterref IREFREF 0 5meg
ctesterref IREFREF 0 3p

* RF ports, -60 dBm from 50 ohm
vrf RFSOURCE 0 dc 0 sin(0 {rf_peak} 2.44g)
rrf RFSOURCE RFIN 50
vrfref RFSOURCEREF 0 dc 0 sin(0 {rf_peak} 2.44g)
rrfref RFSOURCEREF RFINREF 50

* LO drives
xlo LOP LON losource kind={lo_kind} peak={0.632*pow(10, lo_level/20)} delay=0
xloref LOPREF LONREF losource kind=0 peak=0.632 delay=0

* IF loads and the pairs' currents
cifp IFP 0 2p
cifn IFN 0 2p
cifpref IFPREF 0 2p
cifnref IFNREF 0 2p
xpair xdut.vlna IFP IFN 0 PAIRP PAIRN pairsense
xpairref xref.vlna IFPREF IFNREF 0 PAIRPREF PAIRNREF pairsense

.include $ROOT/bench/search27.inc
