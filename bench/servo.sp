embleed LO bias servo: loop gain and settling after the LO starts

.include $ROOT/spice/embleed.spice
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/rfcore.spice
.include $ROOT/bench/pairsense.inc

.param iref=38.625u
.param comparator_on=1
.param lo_peak=0
.param lift=0
.param break=1e-18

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

* LO at 0 dBm per pin from 20 ns, through the DC blocks of conv
vlop LOPSOURCE 0 dc 0 sin(0 {lo_peak} 2.43g 20n)
rlop LOPSOURCE LOPBLOCK 50
cblop LOPBLOCK LOP 2p
vlon LONSOURCE 0 dc 0 sin(0 {-lo_peak} 2.43g 20n)
rlon LONSOURCE LONBLOCK 50
cblon LONBLOCK LON 2p

* IF load
cifp IFP 0 2p
cifn IFN 0 2p

* the pair's current, read from the IF nodes
xpair xdut.vlna IFP IFN 0 PAIRP PAIRN pairsense

* Loop probes. With the LO at rest the servo drives vblo to its upper limit. For the loop
* gain, currents from vblo into the pins (lift) raise both gates above vblo, as the LO
* crests do, until vblo sits near its LO-on level and the amplifier works in its linear
* range. A test current into vblo gives its impedance with the loop closed and, with the
* amplifier's sense input grounded for AC (break), with the loop open; the ratio of the
* two is 1 + T.
iloplift xdut.xcore.vblo LOP dc {lift}
ilonlift xdut.xcore.vblo LON dc {lift}
iprobe 0 xdut.xcore.vblo dc 0 ac 1
cbreak xdut.xcore.xmixer_ifcm 0 {break}

.save v(CMP) v(tsense) v(IFP) v(IFN) v(LOP) v(LON) v(xdut.vlna) v(xdut.xcore.vblo)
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
let lop_lift_v = v(LOP)
let i_pair_lift_ua = (v(PAIRP) + v(PAIRN))*1e6
print vblo_lift_v lop_lift_v i_pair_lift_ua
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

* settling after the LO starts at 20 ns, from rest
alterparam lift = 0
alterparam break = 1e-18
alterparam lo_peak = 0.632
reset
* A loose reltol for this run alone, as in bench/lorun.inc, where it moved the pair's
* average by less than 0.1 %: the settling figures are averages over LO periods too.
option reltol=1e-3
tran 20p 720n 0 20p
option reltol=1e-4
let ipair = v(PAIRP) + v(PAIRN)
meas tran vblo_final avg v(xdut.xcore.vblo) from=620n to=720n
meas tran pair_final avg ipair from=620n to=720n

* Means over 10 LO periods, from the LO start on. Settled is the end of the last block
* whose vblo is more than 1 % or whose pair current is more than 2 % off its final value
* (2 % of the pair current moves the gain by about 0.05 dB).
let period = 10/2.43e9
let block_start = 20e-9
let settle_end = 0
while block_start lt 600e-9
  let block_end = block_start + period
  meas tran block_vblo avg v(xdut.xcore.vblo) from=$&block_start to=$&block_end
  meas tran block_pair avg ipair from=$&block_start to=$&block_end
  if abs(block_vblo - vblo_final) gt 0.01*abs(vblo_final) or abs(block_pair - pair_final) gt 0.02*abs(pair_final)
    let settle_end = block_end
  end
  let block_start = block_end
end
let servo_settle_us = (settle_end - 20e-9)*1e6
let vblo_lo_v = vblo_final
let i_pair_lo_ua = pair_final*1e6
print vblo_lo_v i_pair_lo_ua servo_settle_us
if settle_end gt 580e-9
  echo "Error: vblo or the pair current had not settled 560 ns after the LO started"
  quit 1
end
.endc
.end
