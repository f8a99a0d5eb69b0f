rfcore alone on its trimmed rail: the LNA's current and its gain into the mixer

.include $ROOT/spice/rfcore.spice

* rail at the corner's trimmed level (parameter rail); the LNA's own pin is read apart
vlna VLNA_LNA 0 {rail}
vmix VLNA 0 {rail}

xcore RFIN LNA_OUT LOP LON IFP IFN VLNA_LNA VLNA VLNA 0 ISENSE rfcore

* RF port, 50 ohm; the core's input is AC-coupled
vrf RFSOURCE 0 dc 0 ac 1
rrf RFSOURCE RFIN 50

* LO pins at rest, open as at a DC-blocked source (R11 and R12 hold them at vss); IF load;
* isense held where the comparator's clamp would hold it
cifp IFP 0 2p
cifn IFN 0 2p
visense ISENSE 0 0.43

.control
op
let lna_ua = -i(vlna)*1e6
let vout_v = v(LNA_OUT)
let vblo_v = v(xcore.vblo)
print lna_ua vout_v vblo_v

ac lin 41 2.40G 2.48G
let lna_gain = db(v(LNA_OUT)/v(RFIN))
meas ac lna_gain_db find lna_gain at=2.44G
print lna_gain_db
.endc
.end
