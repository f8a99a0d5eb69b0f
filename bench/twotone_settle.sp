* twotone, settling run: the LO and both tones from rest until the LO bias has settled
.include $ROOT/bench/twotone_circuit.inc

.include $ROOT/bench/search27.inc

.control
* mission mode: comparator off, the found code kept
alterparam comparator_on = 0
reset

* The servo takes vblo from its rest level to its LO-on level, and meets the tones' beat
* here rather than in the window. The run ends on 500 ns, one period of the 2 MHz beat and
* a whole number of LO, tone and IF periods (1215, 1220, 1221, 5 and 6), so the window run
* restarts every source at phase 0 from this state. A coarse step and a loose reltol, as in
* bench/lorun.inc, because only the state at the end is kept.
option reltol=1e-3
tran 20p 500n 0 20p
wrnodev settled.ic

let ipair = v(PAIRP) + v(PAIRN)
meas tran settle_vblo find v(xdut.xcore.vblo) at=500n
meas tran settle_pair avg ipair from=400n to=500n
let settle_pair_ua = settle_pair*1e6
echo "result code $trim_code vblo_v $&settle_vblo pair_ua $&settle_pair_ua"
.endc
.end
