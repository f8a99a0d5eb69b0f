embleed LO bias servo: loop gain at rest

.include $ROOT/spice/embleed.spice
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/rfcore.spice
.include $ROOT/bench/pairsense.inc
.include $ROOT/bench/losource.inc

.param iref=38.625u
.param comparator_on=1
.param lift=0
.param break=1e-18
.param pin_probe=0

xdut VDD 0 RFIN LOP LON IFP IFN VREF EN IREF CMP_EN CMP CODE0 CODE1 CODE2 CODE3 CODE4 embleed

* supplies, enable and tester current; the tester current is off in mission mode
vsupply VDD 0 {vdd}
vref VREF 0 {vref}
ven EN 0 {vdd}
vcmpen CMP_EN 0 {vdd*comparator_on}
iiref 0 IREF {iref*comparator_on}
rtester IREF 0 5meg
ctester IREF 0 3p

* RF port at rest
vrf RFSOURCE 0 0
rrf RFSOURCE RFIN 50

* LO source at rest, DC-coupled from 50 ohm as in conv
xlo LOP LON losource kind=0 peak=0 delay=0

* IF load
cifp IFP 0 2p
cifn IFN 0 2p

* the pair's current, read from the IF nodes
xpair xdut.vlna IFP IFN 0 PAIRP PAIRN pairsense

* Loop probes. With the LO at rest the servo drives vblo to its upper limit. For the loop
* gain, currents from vblo into the gate nets (lift) raise both gates above vblo, as the LO
* crests do, until vblo sits near its LO-on level and the amplifier works in its linear
* range. A test current into vblo gives its impedance with the loop closed and, with the
* amplifier's sense input grounded for AC (break), with the loop open; the ratio of the
* two is 1 + T.
iloplift xdut.xcore.vblo xdut.xcore.xmixer_glop dc {lift}
ilonlift xdut.xcore.vblo xdut.xcore.xmixer_glon dc {lift}
iprobe 0 xdut.xcore.vblo dc 0 ac {1 - pin_probe}

* LO pin impedance at rest: a test current into LOP, in parallel with the source's 50 ohm
ipinprobe 0 LOP dc 0 ac {pin_probe}
cbreak xdut.xcore.xmixer_ifcm 0 {break}

.save v(CMP) v(tsense) v(IFP) v(IFN) v(LOP) v(xdut.xcore.xmixer_glop) v(xdut.vlna) v(xdut.xcore.vblo)
.save v(PAIRP) v(PAIRN)

.include $ROOT/bench/search27.inc

.control
* mission mode: comparator off, the found code kept
alterparam comparator_on = 0
reset

* operating point at rest
op
let vblo_rest_v = v(xdut.xcore.vblo)
let i_pair_rest_ua = (v(PAIRP) + v(PAIRN))*1e6
let vlna_v = v(xdut.vlna)
print vlna_v vblo_rest_v i_pair_rest_ua
set vlna_rest = "$&vlna_v"

* loop gain with 150 uA through R5 and R6, which lifts the gates about 0.3 V over vblo
alterparam lift = 150u
reset
op
let vblo_lift_v = v(xdut.xcore.vblo)
let glop_lift_v = v(xdut.xcore.xmixer_glop)
let i_pair_lift_ua = (v(PAIRP) + v(PAIRN))*1e6
print vblo_lift_v glop_lift_v i_pair_lift_ua
if vblo_lift_v gt $vlna_rest - 0.2
  echo "Error: vblo stays near its upper limit with the gates lifted, so the loop gain would be that of a clipped amplifier"
  quit 1
end
ac dec 40 1k 1g
let vblo_closed = v(xdut.xcore.vblo)
set closed_plot = $curplot
alterparam break = 1
reset
ac dec 40 1k 1g
let loop = v(xdut.xcore.vblo)/{$closed_plot}.vblo_closed - 1
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac servo_dc_gain_db find loop_db at=1k
meas ac servo_crossover_hz when loop_db=0 fall=1
meas ac servo_phase_deg find loop_deg at=$&servo_crossover_hz
if servo_dc_gain_db lt 6
  echo "Error: the servo's loop gain is below 6 dB at 1 kHz, so the loop did not close"
  quit 1
end
let servo_pm_deg = 180 + servo_phase_deg
let servo_crossover_mhz = servo_crossover_hz/1e6
print servo_dc_gain_db servo_crossover_mhz servo_pm_deg

* LO pin at 2.43 GHz, as a resistance and a capacitance in parallel
alterparam lift = 0
alterparam break = 1e-18
alterparam pin_probe = 1
reset
ac lin 1 2.43g 2.43g
let pin_admittance = 1/v(LOP) - 1/50
let lo_pin_r_kohm = 1e-3/real(pin_admittance)
let lo_pin_c_ff = 1e15*imag(pin_admittance)/(2*pi*2.43e9)
print lo_pin_r_kohm lo_pin_c_ff
.endc
.end
