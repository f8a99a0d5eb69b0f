embleed loop: regulator phase margin by a Tian probe at sense, full load, test and mission mode
.include $ROOT/spice/embleed.spice
.include $ROOT/spice/rfcore.spice
.include $ROOT/bench/pairsense.inc
.include $ROOT/spice/inductor.spice
.include $ROOT/bench/losource.inc

* tester = 1 is test mode (comparator on, tester current in), 0 is mission mode. held = 1
* connects the hold sources to the switch gates for the mission-mode hold below.
.param tester=1
.param held=0
.param lo_peak=0

* supplies and enables
vsupply vdd 0 {vdd}
vvref vref 0 {vref}
ven en 0 {vdd}
vcmpen cmp_en 0 {vdd*tester}

* tester current with its output resistance and pin capacitance
iiref 0 iref {38.63u*tester}
rtester iref 0 4meg
ctester iref 0 3p

* RF source at rest, and the LO source on the pins, DC-coupled from 50 ohm. In test mode the
* LO rests at 0 V and the gates sit at vblo. In mission mode both gates are held through 50 ohm
* at the one DC level that makes the pair carry its average under the running LO, found by a
* short LO run first.
vrf rfsource 0 0
rrf rfsource rfin 50
xlo lop lon losource kind=0 peak={lo_peak} delay=0
vlophold lophold 0 dc 0
rlophold lophold xcore.xmixer_glop {held ? 50 : 1e12}
vlonhold lonhold 0 dc 0
rlonhold lonhold xcore.xmixer_glon {held ? 50 : 1e12}
cifp ifp 0 2p
cifn ifn 0 2p

xlg rfin rfin_core inductor l={lg}
xcore rfin_core lna_out lop lon ifp ifn vlna vlna vlna 0 isense rfcore

* the pair's current, read from the IF nodes
xpair vlna ifp ifn 0 PAIRP PAIRN pairsense
xregulator vdd 0 vref en code0 code1 code2 code3 code4 vlna sense regulator
xcomparator vdd 0 iref isense cmp_en cmp comparator

* Tian probe: vprobe carries the loop, iprobe injects into sense
vprobe sense vlna dc 0 ac 1
iprobe 0 sense dc 0 ac 0

.include $ROOT/bench/search27.inc

.control
* the pair's average under the running LO, in mission mode at the found code
alterparam tester = 0
set pair_p = v(PAIRP)
set pair_n = v(PAIRN)
set lo_settle = 500e-9
.endc

.include $ROOT/bench/lorun.inc

.control
echo "pair_running_ua = $pair_running_text"
set found_code = $trim_code
set pm_worst = 999
set pm31_worst = 999
set pm0_worst = 999
set fc31_worst = 1e9

* Test mode at the found code, code 31 and code 0, mission mode at the found code and code 31.
* Mission mode is not held at code 0 (0.740 V), where test mode covers the loop.
foreach mission 0 1
  foreach forced -1 31 0
    if $mission = 1 and $forced = 0
      continue
    end
    if $forced < 0
      alterparam code = $found_code
      set case_code = $found_code
    else
      alterparam code = $forced
      set case_code = $forced
    end
    if $mission = 1
      alterparam tester = 0
      alterparam held = 1
    else
      alterparam tester = 1
      alterparam held = 0
    end
    reset

    * mission mode: gate level for the pair's average current
    set hold_note = ""
    if $mission = 1
      set lo_low = 0.2
      set lo_high = 1.2
      repeat 16
        let lo_mid = ($lo_low + $lo_high)/2
        set lo_try = "$&lo_mid"
        alter vlophold dc = $lo_try
        alter vlonhold dc = $lo_try
        op
        let ipair = v(PAIRP) + v(PAIRN)
        if ipair gt $pair_target
          set lo_high = $lo_try
        else
          set lo_low = $lo_try
        end
      end
      if $lo_try gt 1.15 or $lo_try lt 0.25
        echo "Error: the LO hold search ended at its limit (gates $lo_try V) at code $case_code"
        quit 1
      end
      let ipair_ua = ipair*1e6
      set hold_note = ", gates held at $lo_try v, pair at $&ipair_ua ua"
    end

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
    let case_fc_hz = -1
    meas ac case_fc_hz when gain_db=0
    if case_fc_hz lt 0
      echo "Error: no loop crossover at code $case_code (mission $mission)"
      quit 1
    end
    meas ac case_phase find phase_deg at=case_fc_hz
    let case_pm = 180 + case_phase
    let case_fc_mhz = case_fc_hz/1e6
    let case_dc_db = gain_db[0]
    echo "loop case: mission $mission, code $case_code$hold_note: phase margin $&case_pm deg, crossover $&case_fc_mhz MHz, DC gain $&case_dc_db dB"

    * figures of the case, and the worse of the two modes
    if $forced < 0
      if $mission = 1
        set pm_mission = "$&case_pm"
        set fc_mission = "$&case_fc_mhz"
      else
        set pm_test = "$&case_pm"
        set fc_test = "$&case_fc_mhz"
      end
      if case_pm lt $pm_worst
        set pm_worst = "$&case_pm"
      end
    end
    if $forced = 31
      if $mission = 1
        set pm31_mission = "$&case_pm"
        set fc31_mission = "$&case_fc_mhz"
      end
      if case_pm lt $pm31_worst
        set pm31_worst = "$&case_pm"
      end
      if case_fc_mhz lt $fc31_worst
        set fc31_worst = "$&case_fc_mhz"
      end
    end
    if $forced = 0
      if case_pm lt $pm0_worst
        set pm0_worst = "$&case_pm"
      end
    end
  end
end

let pm_test_deg = $pm_test
let fc_test_mhz = $fc_test
let pm_mission_deg = $pm_mission
let fc_mission_mhz = $fc_mission
let pm31_mission_deg = $pm31_mission
let fc31_mission_mhz = $fc31_mission
print pm_test_deg fc_test_mhz pm_mission_deg fc_mission_mhz pm31_mission_deg fc31_mission_mhz
let pm_deg = $pm_worst
let pm31_deg = $pm31_worst
let pm0_deg = $pm0_worst
let fc31_mhz = $fc31_worst
print pm_deg pm31_deg pm0_deg fc31_mhz
.endc
.end
