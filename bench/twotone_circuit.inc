* embleed with the tester around it, for the two-tone bench
.include $ROOT/spice/embleed.spice
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/rfcore.spice
.include $ROOT/bench/pairsense.inc
.include $ROOT/bench/losource.inc

.param iref=38.625u
.param comparator_on=1

xdut VDD 0 RFIN LOP LON IFP IFN VREF EN IREF CMP_EN CMP CODE0 CODE1 CODE2 CODE3 CODE4 embleed

* supplies, enable and tester current; the tester current is off in mission mode
vsupply VDD 0 {vdd}
vref VREF 0 {vref}
ven EN 0 {vdd}
vcmpen CMP_EN 0 {vdd*comparator_on}
iiref 0 IREF {iref*comparator_on}
rtester IREF 0 5meg
ctester IREF 0 3p

* RF port: two tones in series behind 50 ohm, each of available power tone_dbm, so each has
* an open-circuit peak of sqrt(8 x 50 ohm x P). tone_on = 0 leaves only the LO (the floor).
.param tone_peak={tone_on*sqrt(8*50*1e-3*pwr(10, tone_dbm/10))}
vtone1 RFSOURCE TONE2 dc 0 sin(0 {tone_peak} 2.440g)
vtone2 TONE2 0 dc 0 sin(0 {tone_peak} 2.442g)
rrf RFSOURCE RFIN 50

* LO, 0 dBm per pin in antiphase from 50 ohm, DC-coupled
xlo LOP LON losource kind=0 peak=0.632 delay=0

* IF load as in the conversion gain bench, and a test current across it for the IF response
cifp IFP 0 2p
cifn IFN 0 2p
iifprobe IFP IFN dc 0 ac 0
xpair xdut.vlna IFP IFN 0 PAIRP PAIRN pairsense

.save v(RFIN) v(IFP) v(IFN) i(vsupply) v(CMP) v(tsense) v(xdut.vlna) v(xdut.xcore.vblo)
.save v(PAIRP) v(PAIRN)
