embleed loop: regulator phase margin by a Tian probe at sense, full load
.include $ROOT/spice/embleed.spice
.include $ROOT/spice/rfcore.spice
.include $ROOT/spice/inductor.spice


* supplies and enables
vsupply vdd 0 {vdd}
vvref vref 0 {vref}
ven en 0 {vdd}
vcmpen cmp_en 0 {vdd}

* tester current with its output resistance and pin capacitance
iiref 0 iref 38.63u
rtester iref 0 4meg
ctester iref 0 3p

* RF and LO sources at rest. The LO pins take their DC from vblo inside the mixer,
* so the LO sources come through DC blocks.
vrf rfsource 0 0
rrf rfsource rfin 50
vlop losource_p 0 0
rlop losource_p loblock_p 50
clop loblock_p lop 2p
vlon losource_n 0 0
rlon losource_n loblock_n 50
clon loblock_n lon 2p
cifp ifp 0 2p
cifn ifn 0 2p

xlg rfin rfin_core inductor l={lg}
xcore rfin_core lna_out lop lon ifp ifn vlna vlna vlna 0 isense vdd rfcore
xregulator vdd 0 vref en code0 code1 code2 code3 code4 vlna sense regulator
xcomparator vdd 0 iref isense cmp_en cmp comparator

* Tian probe: vprobe carries the loop, iprobe injects into sense
vprobe sense vlna dc 0 ac 1
iprobe 0 sense dc 0 ac 0

.include $ROOT/bench/search27.inc

.control
* trimmed code, at the corner's temperature
ac dec 20 1k 10g
let vsense_v = v(sense)
let iprobe_v = i(vprobe)
set tian_plot = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 10g
let first_v = {$tian_plot}.vsense_v
let first_i = {$tian_plot}.iprobe_v
let gain = -1/(1-1/(2*(first_i*v(sense)-first_v*i(vprobe))+first_v+i(vprobe)))
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
meas ac fc_hz when gain_db=0
meas ac phase_fc find phase_deg at=fc_hz
let pm_deg = 180 + phase_fc
let fc_mhz = fc_hz/1e6
let dc_gain_db = gain_db[0]
print pm_deg fc_mhz dc_gain_db

* code 31 forced
alterparam code = 31
reset
ac dec 20 1k 10g
let vsense_v = v(sense)
let iprobe_v = i(vprobe)
set tian_plot = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 10g
let first_v = {$tian_plot}.vsense_v
let first_i = {$tian_plot}.iprobe_v
let gain = -1/(1-1/(2*(first_i*v(sense)-first_v*i(vprobe))+first_v+i(vprobe)))
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
meas ac fc31_hz when gain_db=0
meas ac phase31_fc find phase_deg at=fc31_hz
let pm31_deg = 180 + phase31_fc
let fc31_mhz = fc31_hz/1e6
print pm31_deg fc31_mhz

* code 0 forced
alterparam code = 0
reset
ac dec 20 1k 10g
let vsense_v = v(sense)
let iprobe_v = i(vprobe)
set tian_plot = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1k 10g
let first_v = {$tian_plot}.vsense_v
let first_i = {$tian_plot}.iprobe_v
let gain = -1/(1-1/(2*(first_i*v(sense)-first_v*i(vprobe))+first_v+i(vprobe)))
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
meas ac fc0_hz when gain_db=0
meas ac phase0_fc find phase_deg at=fc0_hz
let pm0_deg = 180 + phase0_fc
let fc0_mhz = fc0_hz/1e6
print pm0_deg fc0_mhz
.endc
.end
