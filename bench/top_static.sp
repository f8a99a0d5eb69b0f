* the deck-level 27 C search on the same circuit, for comparison with trim_sar's code
.include $ROOT/spice/embleed.spice
.include $ROOT/spice/rfcore.spice
.include $ROOT/spice/inductor.spice
.include $ROOT/bench/losource.inc

xdut VDD 0 RFIN LOP LON IFP IFN VREF EN IREF CMP_EN cmp CODE0 CODE1 CODE2 CODE3 CODE4 embleed

vsupply VDD 0 {vdd}
vvref VREF 0 {vref}
ven EN 0 {vdd}
vcmpen CMP_EN 0 {vdd}
iiref 0 IREF 38.63u
rtester IREF 0 4meg
ctester IREF 0 3p
vrf rfsource 0 0
rrf rfsource RFIN 50
xlo LOP LON losource kind=0 peak=0 delay=0
cifp IFP 0 2p
cifn IFN 0 2p

.include $ROOT/bench/search27.inc
.end
