Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, and a
second time later from the plan and the specification alone. Each row is a failing case
that they showed, how severe it is, what was done about it, and the test or run that
covers it. Figures name the run that made them. In the first table "sign-off run" is
``signoff run signoff/embleed.toml`` at the first landing, on schematics, and the logic
bench's figures come from the clean-clone CI run of the revision that added it (README).
Every row still holds, on the extracted core, in the README's table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With the replica's trip point on the LNA's NMOS gate, the NMOS threshold mismatch
       between one replica unit and the LNA gives 10 to 15 % sigma of LNA current.
     - block
     - The replica biases the PMOS gates (LNA, bleeder, isense copies) and each NMOS
       self-biases through its Rf, so only the isense copies against the LNA's PMOS mismatch.
     - trim bench, 20 samples at tt (rows lna_current_27c_mismatch and
       lna_current_0c_50c_mismatch); each sample prints its code, isense and LNA current.
       Sign-off run: codes 14 to 18, 130.0 to 162.5 uA at 27 C, 99.5 to 195.0 uA at 0
       and 50 C.
   * - R2
     - Keeping a bit while the current is below IREF always rounds down, so the error is
       0 to -6 % instead of +-3 %.
     - risk
     - IREF is half a step high, 2 x 18.75 uA x 1.03 = 38.63 uA.
     - trim bench at tt without mismatch (lna_current_27c): 152.1 uA, 1.4 % above 150 uA
       in the sign-off run. The logic bench (bench/logic_tb.sv, row trim_logic_bench) has
       the crossing 0.9 step above code 16 at each corner's model table and expects 17,
       and targets on every code from 1 to 30 and a quarter step either side, which expect
       the nearest code. Nine of them, a quarter step above codes 22 to 30 at ff_hot, are
       listed misses: there the step is under 4.4 %, so a 3 % offset is more than half a
       step and the search rounds up. The production code at ff_hot is 2.
   * - R3
     - alterparam needs a reset, and reset restores the corner's temperature, so a search
       by alterparam runs its trials at 0 C at ss_cold.
     - risk, false pass
     - The shared search (bench/search27.inc) steps the code sources with alter under
       ``option temp=27`` and applies only the found code by alterparam and reset. Every
       trial prints the temperature that it ran at, read from a ``temper`` source.
     - trim bench at tt at 0, 27 and 50 C finds the same code (16 in the sign-off run),
       and every trial reads 27 C. The search stops the deck if a trial reads anything
       else.
   * - R4
     - A bleeder self-biased through Rf from the pair's common source turns off when the
       running LO raises that node.
     - risk
     - The bleeder's gate takes its DC from vbp, so it is a replica-mirrored source.
     - conv prints the bleeder's and the pair's average currents under the LO beside their
       .op values, at every corner. Sign-off run, tt, ss_cold, ff_hot: bleeder 94.7, 72.3,
       115.6 uA under the LO against 96.2, 73.2, 117.7 uA at .op; pair 70.9, 33.5,
       103.7 uA under the LO, off at .op.
   * - R5
     - The RF current into the switching pair at -40 dBm exceeds the pair's DC current, so
       the pair clips.
     - risk
     - The pair carries its current with the LO running, and gain goes into the IF load.
     - conv at -40 dBm at every corner (gain_compression, and our row pair_rf_share on
       pair_rf_ratio, the pair's 2.44 GHz current over its average). Sign-off run: ratio
       0.17, 0.22, 0.12 and gain change +0.002, +0.023, -0.065 dB at tt, ss_cold, ff_hot.
       The pair's least current is near zero at every corner, because both switches are
       briefly off at each LO zero crossing, so the ratio is the figure that judges R5.
   * - R6
     - At ss_cold with code 31 the pass device is in triode and the loop too slow for 1 %
       settling in 2 us.
     - risk
     - The crossover is set at ss_cold with code 31, and the margin is checked at ff_hot
       and codes 0 and 31.
     - start and loop benches at every corner (supply_settling,
       regulator_phase_margin, and our rows on codes 0 and 31). Sign-off run: settling
       0.19 to 0.94 us; margin 87.1 to 95.8 degrees at the found code, 94.3 to 97.9 at
       code 31, 75.6 to 86.1 at code 0; crossover 1.28 MHz at ss_cold with code 31.
   * - R7
     - At L = 0.13 um the threshold corners need 275 mV of VLNA against a 248 mV range.
     - risk
     - L is chosen from our own sweep so that the 27 C code stays within 2 to 29.
     - ``make gmft`` (the sizing note) and the trim bench at every corner (trim_code):
       codes 16, 29 and 3 at tt, ss_cold and ff_hot in the sign-off run.
   * - R8
     - An isense copy at another VDS than the LNA's PMOS trims the LNA 8 % high.
     - risk
     - isense flows into two unit NMOS diodes that sit at the replica's trip point, which
       is the LNA output's DC, and the comparator's input stage sees equal VDS at the trip.
     - cmp bench at codes 3, 16 and 28 and the found code (our rows isense_trip_error
       and isense_offset), and the trim rows. Sign-off run: trip error 0.27 to 0.47 % at
       the found code, isense within 9.3 mV of lna_out. At ss_cold code 3, where isense
       is 2.9 uA, the error reads 3.3 %, most of it the tester's own 4 Mohm.
   * - R9
     - With IREF missing the search returns 00000 with TRIM_DONE high.
     - minor
     - TRIM_FAIL rises when all five answers agree.
     - tests/trim_sar_tb.sv (every answer high, every answer low, comparator stuck); the top
       bench run once without IREF, below; the logic bench's cases with IREF absent and the
       comparator stuck at 1 and at 0, at each corner's model table. The planted fault
       tests/faults/trim_sar_fail_all_low.patch (TRIM_FAIL on all-high answers only) fails
       the stuck-at-0 case at every corner.
   * - R10
     - An S-parameter port at 0 V on lna_out pulls the output to ground, so mu is computed
       at a bias that never occurs.
     - minor
     - Both ports of the stab bench are DC-blocked with 10 nF.
     - stab prints lna_out and the LNA current with and without its ports (our row
       stab_port_bias_shift): 0.0003 % at most in the sign-off run.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - No row checks the code that trim_sar finds on the real circuit. If isense were still
       rising at the first sample, trim_sar would keep the MSB and end on code 16 with
       TRIM_FAIL low, while the benches' own search passes.
     - risk
     - The top bench fails unless TRIM_DONE is high, TRIM_FAIL low, and trim_sar's code is
       within one of the deck-level search on the same circuit. CMP is high when isense is
       above IREF. The first trial is held for 104 clocks, so it is sampled 10.45 us after
       TRIM_START, past the 10 us start-up limit.
     - top bench at every corner; tests/trim_sar_tb.sv checks the 104 + 4 x 32 clocks.
       Sign-off run: trim_sar and the deck-level search agree at every corner (16, 29, 3),
       TRIM_DONE 23.75 us after enable.
   * - S2
     - With the LO pins at DC the switching pair is cut off, so match, noise and stab see a
       mixer that never occurs when the LO runs.
     - risk
     - The LO pins are DC-coupled to the pair's gates with on-chip bias from vblo. match,
       noise and stab hold LOP at the DC level that gives the pair 45 uA, with LON at 0 V.
       conv cross-checks S11 at 2.44 GHz from its transient with the LO running. Partly
       fixed: 45 uA is one level for every corner.
     - match, noise and stab print the held LO level and the pair current; conv prints
       s11_lo_db. Sign-off run: LOP held at 0.81, 0.95 and 0.69 V at tt, ss_cold, ff_hot,
       while conv measures 70.9, 33.5 and 103.7 uA in the pair with the LO running, so the
       hold at one fixed current is listed as open (signoff/pending). S11 with the LO
       running at 2.44 GHz: -19.0, -23.3, -15.5 dB; the .ac worst over the band: -14.0,
       -15.7, -12.1 dB.
   * - S3
     - A signed gain drop lets gain expansion pass the compression row.
     - risk
     - cg_drop_db is the absolute difference between the gains at -40 and -60 dBm, and the
       signed value is printed beside it as cg_change_db.
     - conv at every corner (gain_compression): 0.065 dB at most in the sign-off run,
       with the signed change printed.

Review of the first cut
-----------------------

The first landing was reviewed from its netlists, benches, sign-off run and waveforms, and
a reviewer worked further cases on the corners and layout plan by hand. "Sign-off run" is
``signoff run signoff/embleed.toml`` in the clean-clone CI run of the revision that closed
the corners, on schematics with estimated wire loads, before rfcore was drawn. The same
rows now hold on the extracted core, and the README's table gives their figures from the
CI run of the drawn revision. C8, C12 and C13 are covered by the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The switching pair is cut off at rest, so the gain follows the LO level: 14.6 dB at
       tt and -1.8 dB at ss_cold with the LO 3 dB low.
     - block
     - A servo in the mixer drives vblo so that the IF common-mode drop equals the drop
       across a load-type rppd fed from a replica-tracking reference, which holds the
       pair's average current under the LO.
     - lolevel bench at every corner (our row lo_level_gain_spread, at most 1 dB). Sign-off
       run: 0.10 to 0.42 dB, the pair at 44.7 to 70.6 uA over the three LO levels.
   * - C2
     - The pair's share spreads from 33.5 to 103.7 uA over the corners, and ss_cold has
       0.9 dB of gain margin before any wiring is drawn.
     - block
     - The servo of C1. Its reference adds a rail-derived current (R10) to the replica's,
       so that the target spreads less over the corners than the unit current.
     - conv at every corner (our rows pair_current, 40 to 80 uA, and
       conversion_gain_margin, at least 21.5 dB, then named
       conversion_gain_schematic_margin). Sign-off run: 47.7 to 63.6 uA,
       22.95 to 23.16 dB with the re-estimated wire loads.
   * - C3
     - With mismatch at ss_cold, 4 of 20 samples read low on every trial and end on code 31.
     - block
     - The comparator's long mirror and clamp (C10) and a 5.5 um replica NMOS, which centres
       the nominal crossings at 15.3, 28.9 and 2.2 steps.
     - lna_current_27c_mismatch and lna_current_0c_50c_mismatch at every corner, and our
       stretch row trim_code_mismatch, which lists each sample's code. Sign-off run: codes 1
       to 30, 141.4 to 157.4 uA at 27 C, 107.5 to 190.6 uA at 0 and 50 C.
   * - C4
     - The top bench measures while VLNA is still 12 to 16 mV low after a 75 mV dip at
       ss_cold, and prints VLNA as an instant.
     - risk
     - The dip came from the logic's code outputs, which are 0 until their first event, so
       the restarted run put code 0 on the regulator for 1.5 ns. The tone run now holds the
       pins at the fused levels and checks the logic's code against them, and the window
       prints averages and drifts.
     - top at every corner (our row vlna_drift_top, at most 1 mV). Sign-off run: 0.003 to
       0.016 mV across the window, VLNA 0.967 V at ss_cold.
   * - C5
     - The LO start is a load step that the regulator is not checked for.
     - risk
     - Checked. With the restart glitch of C4 gone, the LO start dips VLNA 11 to 14 mV and it
       is back within 1 % in 0.05 us, so the regulator was not changed.
     - start bench, LO case at every corner (our row vlna_lo_settling, at most 2 us).
       Sign-off run: 0.023 to 0.048 us.
   * - C6
     - The loop is measured in test mode only.
     - risk
     - loop also runs mission mode (comparator off, no tester current, the pair held at its
       LO-running average), and pm_deg, pm31_deg and pm0_deg are the worse of the two.
     - regulator_phase_margin and our R6 rows at every corner. Sign-off run: 86.1 to
       95.5 deg, 76.4 deg at code 0, crossover 1.23 MHz at ss_cold with code 31.
   * - C7
     - match, noise and stab hold the pair at 45 uA at every corner.
     - risk
     - Each deck runs the LO for 600 ns first (bench/lorun.inc), takes the pair's average
       over the last 100 ns once it moves less than 2 % from the 100 ns before, and holds
       LOP at the DC level that gives the same current (bench/lohold.inc). loop takes the
       same LO run for mission mode.
     - match, noise, stab and loop print pair_running_ua and pair_held_ua: 53.1 to 53.3 uA
       at tt, 47.5 to 47.6 at ss_cold, 63.3 to 63.4 at ff_hot in the sign-off run.
   * - C8
     - A bent resistor reads as one segment's length, so a layout or an LVS reading of l as
       the total gives a tenth of the resistance.
     - risk (layout)
     - rppd and rhigh are drawn by their PCells with the schematic's l and b, and come out
       of extraction with both. The kit's rsil PCell draws no bends, so both Rf are chains
       of straight segments in the schematic and the layout alike (six of 49 um and ten of
       71.5 um, whose lengths keep the bent values from the kit's model).
     - LVS of rfcore in signoff/rfcore.toml, and every row on the extracted core.
   * - C9
     - The LNA runs at 3.9 uA/um, about 45 GHz/V of gm fT/ID against a peak of 104 GHz/V.
     - accepted
     - None in the circuit within the specified rail.
     - The sizing note's table and plot, and the datasheet's section on where the design
       departs from its intent.
   * - C10
     - The comparator's IREF mirror is two short units a side and sets half the code
       spread.
     - block
     - isense goes through a 100/0.5 um PMOS clamp, whose VSG follows the LNA output's DC,
       into an 80/2 um mirror of IREF, with equal VDS on both sides at the trip.
     - The sizing note's breakdown (mirror 7.9 % sigma of trip before, 0.6 % after), the
       mismatch rows, and our rows isense_trip_error and isense_offset. Sign-off run: trip
       error 0.07 to 0.18 %, drain within 9.6 mV of lna_out.
   * - C11
     - No open-loop vblo holds the gain over plus and minus 3 dB of LO, and at ff_hot the
       IF sits 50 mV above cs.
     - block
     - The servo of C1. The IF loads stay on VLNA, because from VDD the LO troughs would
       take the switches past their rating.
     - lolevel and conv at every corner, as C1 and C2.
   * - C12
     - The LNA's Rf is a straight 300 um bar, and its wiring eats the gain and mu margins.
     - risk
     - Rf is folded into six segments beside the LNA's rows with its ends on the out and
       ngate risers. The drawn core's extraction puts 30 fF on lna_out and 33.7 fF on ngate
       (the estimates were 15 and 12 fF), most of ngate from C2's bottom plate. The match,
       noise and stability rows still hold on it, so the plate order was kept.
     - stab, match, noise and conv at every corner on the extracted core, and our row
       lna_gain_alone in signoff/rfcore.toml (the LNA's gain into the mixer on the core
       alone). CI run of the drawn core: mu_min 1.049 at ss_cold, S11 -11.7 dB or lower,
       NF 4.99 dB or lower, conversion gain 25.3 dB or more, lna_gain_alone -1.66 dB or
       more.
   * - C13
     - The replica's PMOS share the LNA's n-well but not its bulk net, so LVS fails either
       way.
     - block
     - The replica has a well pin, tied to vlna inside rfcore, while its sources keep vrep.
       The replica and the isense copies sit in the LNA's PMOS row, in its n-well.
     - LVS of rfcore in signoff/rfcore.toml. The trim bench reads the LNA's current alone
       through its own source on the core's vlna pin.
   * - C14
     - A threshold-level vblo puts the LO crests at 1.3 to 1.9 V on the switch gates.
     - risk
     - The servo keeps vblo at 0.41 to 0.67 V under the LO, and 1 pF from each LO pin to
       vblo divides the LO at the pins to about 0.58 of the source's open-circuit swing.
     - lolevel at every corner (our rows switch_vgs_peak and switch_vgd_peak, at most
       1.32 V). Sign-off run: at most 0.62 V and 0.81 V at 3 dB above 0 dBm.

Review of the drawn core
------------------------

The design as signed off on its extraction was read netlist by netlist and run outside CI
with other LO sources, other corners and the kit's gate capacitance switched on (D1 to D9),
and the plan for the work that followed was reviewed once more (E1 to E5). "CI run" is the
clean-clone CI run named in the README, on the extracted core with pre_layout=1. The LO
level rows of C1, C11 and C14 now run in the lopair bench (bench/lopair.sh), each LO level
beside a DC-coupled 0 dBm copy of the macro, in place of the lolevel bench.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The LO bias servo oscillates when the LO comes from one floating differential
       source, because the benches' 2 pF DC blocks were its dominant pole.
     - block
     - The coupling and every pole of the servo are on chip: 0.6 pF in series from each
       pin to its gate (C13, C14), 3 kohm from each pin to VSS (R11, R12) and 3 pF on vblo
       (C15). The IF common mode reaches the amplifier through 250 kohm with 100 fF across
       each resistor (R7, R8, C16, C17), which keeps the sense pole out of the loop.
     - lopair at every corner with the floating source (our rows lo_source_gain and
       lo_source_pair_current) and servostep with it (servo_step_overshoot). CI run: with the floating source the gain is within 0.16 dB of the DC-coupled gain at every corner (worst ff_hot lo_kind=3), the pair at 46.6 to 56.6 uA, and the servo step overshoots by at most 8.9 % (ss_cold lo_kind=3).
   * - D2
     - The user's DC block sets the LO swing at the gates and the pair current: 127 uA at
       tt through 100 pF blocks.
     - block
     - The same coupling: the gate takes about 0.6 of the open-circuit LO through about
       270 ohm of capacitive divider, so a 50 ohm source and any block of 10 pF or more
       change it little.
     - lopair with 10 pF and 100 pF blocks at every corner (lo_source_gain,
       lo_source_pair_current). CI run: the gain through 10 pF and 100 pF blocks is within 0.05 dB of the DC-coupled gain (ss_cold lo_kind=1), and the pair carries 46.9 to 57.5 uA.
   * - D3
     - The extraction drops the kit's gate fringe and overlap capacitance, so the signed-off
       gain was about 2.5 dB above the kit's own device estimate.
     - major
     - layout/merge_parallel.py writes every device with pre_layout=1, so every bench signs
       off on the pessimistic bound.
     - Every row on the extracted core. The failure notes give the figures with and
       without.
   * - D4
     - The gain is least at ff and 0 C with the code found at 27 C: 20.17 dB with
       pre_layout=1, where no corner ran.
     - major
     - IF loads of 9 kohm, with R9 scaled so that the servo keeps the pair current.
     - conv at ff, 0 C, 1.08 V and 1.32 V (our row conversion_gain_fast_cold, at least
       21 dB). CI run: 21.12 dB at 1.08 V, 21.20 dB at 1.32 V at ff and 0 C.
   * - D5
     - The model's RF parameters are constants at one point, and its agreement row compares
       it with the transient it was fitted to.
     - major
     - Every RF parameter is a surface over the rail and the temperature, fitted to .ac and
       .noise grids at rest, with a running factor and a saturation level from transients
       away from the found code. The agreement compares the model with
       a conversion run at the found code, which the fit does not read.
     - The model bench at the three corners (model_agreement at tt, model_agreement_corners
       at ss_cold and ff_hot); ``make model-check`` at 0 and 50 C (model/check.txt); the
       fit's refusals in tests/test_model_fit.py.
   * - D6
     - IIP3 rests on a tanh limit fitted at one level.
     - medium
     - The tanh limit is fitted to the gain drops at -35 and -30 dBm at two codes, and a
       two-tone test on the transistors at three levels and three corners is recorded. Its
       two products differ by 1.5 to 3.9 dB because the LO servo follows the 2 MHz beat,
       which the memoryless model can't show; the model's IIP3 is 0.5 to 0.9 dB below the
       transistors' mean.
     - ``make twotone`` (doc/twotone.txt), printed by the model bench at each corner; the
       datasheet's IIP3 curve; the record's refusals in tests/test_twotone.py and
       tests/test_model_fit.py.
   * - D7
     - The servo's margin is measured with the LO at rest only.
     - medium
     - The servo step deck steps the servo's target by about 1 % and 2 % with the LO running
       and reads the pair current averaged over 10 LO periods. The AC margin at rest stays.
     - servostep at every corner, DC-coupled and floating (servo_step_overshoot, at most
       10 %, and servo_settling). CI run: overshoot at most 9.8 % (ss_cold lo_kind=0), settling after the LO starts at most 0.337 us (ss_cold lo_kind=0), 52.9 deg at rest at worst (ss_cold).
   * - D8
     - TRIM_START and TRIM_MODE enter the search unsynchronised.
     - risk
     - Two flops on each, as on CMP. The raw TRIM_MODE pin can still force fuse mode, so
       mission mode needs no clock.
     - The logic bench's cases with TRIM_START and TRIM_MODE 0.1 ns before and after a clock
       edge, and tests/trim_sar_tb.sv. CI run: no failures in the logic bench, hold slack 0.099 ns.
   * - D9
     - The fast corner's trim sits one code from the end of the range.
     - risk
     - Not in this revision; it belongs with the drawn regulator and comparator.
     - A yield run of at least 200 samples at ff_hot and ss_cold.
   * - E1
     - LO pins with only a series capacitor have no DC level behind a block or a floating
       source.
     - block
     - R11 and R12, 3 kohm from each pin to VSS, so vblo sees C13 and C14 to VSS for every
       source.
     - lopair with all four sources (the LO pins' operating point is solved in every run).
   * - E2
     - A current step into vblo cannot show the servo's overshoot, and slewing hides
       ringing.
     - major
     - The step goes into the servo's reference node, about 1 % and then 2 % of the pair
       current, with the RF off; the deck stops if the pair current is still moving before
       a step or at the end, or if a step is not about 1 % or 2 %.
     - servostep, as D7.
   * - E3
     - With the LO off vblo rests at its ceiling, and the first crests at 3 dB above 0 dBm
       land on it.
     - risk
     - The gate swing stays near 0.6 of the open-circuit LO. VGS and VGD stay under 1.32 V
       over the LO's start, stop and restart, but the gate reaches about 1.45 V to VSS at
       ss_cold before vblo slews down. Four attempts at capping vblo's ceiling are recorded
       in Design failures. A sharp-kneed clamp at 0.757 of VLNA met the row at every corner
       and for every source, but it cut the mixer's current with the LO off, which moved the
       27 C search and broke the model bench's two-tone check, so it is out of the circuit
       again. The row stands in signoff/pending.
     - lostart at every corner and for every source (our rows lo_start_switch_vgs,
       lo_start_switch_vgd and lo_start_switch_vgb). CI run: VGS at most 0.98 V and VGD at most 0.97 V; gate to VSS 1.46 V at ss_cold, 1.31 V at tt and 1.19 V at ff_hot. Clean-clone CI run of ef78cb3, with the clamp: gate to VSS at most 1.29 V at ss_cold.
   * - E4
     - Current cannot buy the fast-cold gain.
     - risk
     - The IF loads, as E4 proposes, with the servo's compensation redesigned around their
       lower IF pole (D1, D7).
     - As D4 and D7.
   * - E5
     - CI time with the new rows.
     - risk
     - The LO-level runs are one case a run beside a DC-coupled reference (lopair), each LO
       source is a deck run of its own, and the servo's LO-start settling moved from the
       servo deck into servostep. lopair, conv and the top bench settle the LO at a coarse
       step and run their gain windows at the fine step from the saved state, our rows on
       the long LO benches come first, and the gate-inductor fault reads the input match.
     - The README's run-time table. CI run: ``make check`` took 1507 s.
   * - E6
     - The mixer draws 152.5 uA at tt with the LO running, against its 150 uA share.
     - minor
     - Servo output mirrors 2:1, C15 3 pF (Design failures).
     - conv at tt, our three share rows. CI run: 147.9 uA.
   * - E7
     - The LNA row's last vss via pad stands 0.185 um beside the 3 um Metal1 strap over a
       1.03 um run, under the 0.22 um wide-line space (M1.e), and the sign-off's DRC passes
       it, because the kit's deck checks the rule with shielding on.
     - block
     - The strap runs over the pad (Design failures).
     - ``make wide-space`` (layout/wide_space.drc: M1.e, M1.f, Mn.e and Mn.f on Metal1 to
       Metal5, shielding off) in ``make check``, and tests/test_wide_space.py, where a
       planted copy of the short strap gives two M1.e markers at that spot. ``make check``
       fails unless the drawn core gives 0 markers.

Top bench without IREF
----------------------

The top bench's search deck was run once at tt with the tester current source set to zero
(bench/top_search.sp with ``iref_on=0``, run by hand in a scratch folder, not a bench of
its own). Every trial read CMP high (codes 16, 8, 4, 2 and 1), trim_sar ended on CODE
00000 with TRIM_DONE and TRIM_FAIL both high, 23.75 us after enable. That is the case R9
describes, now flagged, and the top bench stops on TRIM_FAIL before it prints a gain.
