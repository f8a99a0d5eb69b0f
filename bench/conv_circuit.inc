* embleed with the tester around it, for the conversion gain bench
.include $ROOT/spice/embleed.spice
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/rfcore.spice
.include $ROOT/bench/pairsense.inc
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

* RF port, open-circuit peak 0.632 mV at -60 dBm, stepped to 6.32 mV (-40 dBm) at t_step,
* and to rf_step2_peak at t_step2 (never, unless a deck sets it). Each step starts on a
* whole number of RF periods, so the sources stay in phase.
.param rf_step_peak={10*rf_peak} rf_step2_peak={10*rf_peak} t_step2=1
vrf RFSOURCE RFSTEP dc 0 sin(0 {rf_peak} 2.44g)
vrf40 RFSTEP RFSTEP2 dc 0 sin(0 {rf_step_peak - rf_peak} 2.44g {t_step})
vrfstep2 RFSTEP2 0 dc 0 sin(0 {rf_step2_peak - rf_step_peak} 2.44g {t_step2})
rrf RFSOURCE RFIN 50

* LO, 0 dBm per pin in antiphase from 50 ohm, DC-coupled
xlo LOP LON losource kind=0 peak=0.632 delay=0

* IF load, with its current sensed for the pair's RF share
vcifp IFP IFPLOAD 0
cifp IFPLOAD 0 2p
vcifn IFN IFNLOAD 0
cifn IFNLOAD 0 2p
xpair xdut.vlna IFP IFN 0 PAIRP PAIRN pairsense

.save v(RFSOURCE) v(RFIN) v(IFP) v(IFN) i(vsupply) v(CMP) v(tsense) v(xdut.vlna) v(xdut.xcore.vblo)
.save v(PAIRP) v(PAIRN) i(vcifp) i(vcifn)
