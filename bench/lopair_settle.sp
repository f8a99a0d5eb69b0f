* embleed with a user's LO drive beside the DC-coupled 0 dBm LO: settling at a coarse step

.include $ROOT/bench/lopair_circuit.inc

.save v(CMP) v(tsense) v(IFP) v(IFN) v(IFPREF) v(IFNREF) v(PAIRP) v(PAIRN) v(PAIRPREF) v(PAIRNREF)
.save v(xdut.vlna) v(xdut.xcore.vblo) v(xref.vlna) v(xref.xcore.vblo)

.control
* mission mode: comparator off, the found code kept
alterparam comparator_on = 0
reset

* Both LO drives start from rest at 0, and the servos take vblo down from its ceiling.
* This run only settles the servos and the IF, so it takes the coarse step and loose
* reltol of bench/lorun.inc. It ends on whole LO, RF and IF periods (1458, 1464 and 6),
* where the tone run takes over from the saved state with its sources at phase 0 again.
option reltol=1e-3
tran 20p 600n 0 20p
wrnodev lopair_settled.ic

let wave_pair_case = v(PAIRP) + v(PAIRN)
let wave_pair_ref = v(PAIRPREF) + v(PAIRNREF)
meas tran settle_pair_case avg wave_pair_case from=500n to=600n
meas tran settle_pair_ref avg wave_pair_ref from=500n to=600n
meas tran settle_vblo_early_case avg v(xdut.xcore.vblo) from=500n to=550n
meas tran settle_vblo_late_case avg v(xdut.xcore.vblo) from=550n to=600n
meas tran settle_vblo_early_ref avg v(xref.xcore.vblo) from=500n to=550n
meas tran settle_vblo_late_ref avg v(xref.xcore.vblo) from=550n to=600n
let settle_vblo_drift_mv = 1e3*max(abs(settle_vblo_late_case - settle_vblo_early_case), abs(settle_vblo_late_ref - settle_vblo_early_ref))
let settle_pair_case_ua = settle_pair_case*1e6
let settle_pair_ref_ua = settle_pair_ref*1e6
echo "result settle_pair_case_ua $&settle_pair_case_ua settle_pair_ref_ua $&settle_pair_ref_ua settle_vblo_drift_mv $&settle_vblo_drift_mv settle_vblo_case $&settle_vblo_late_case"
.endc
.end
