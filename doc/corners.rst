Crossed corners
===============

The locked corners pair the slow process with the low supply and 0 C (ss_cold), and the
fast process with the high supply and 50 C (ff_hot). A part can sit anywhere else in the
operating range, which is ss to ff, 1.08 to 1.32 V and 0 to 50 C, running on the code that
the trim found at 27 C at its own process and supply. We run six more corners outside CI
to see where a row stops holding inside that range, and the datasheet takes its min and
max over these and the locked corners together.

============================ ======= ====== ====== ========== ==========
corner                       process VDD    temp   resistors  capacitors
============================ ======= ====== ====== ========== ==========
ff_cold                      ff      1.32 V 0 C    bcs        bcs
ss_hot                       ss      1.08 V 50 C   wcs        wcs
ff_low                       ff      1.08 V 50 C   bcs        bcs
ss_high                      ss      1.32 V 0 C    wcs        wcs
tt_res_wcs_cap_bcs           tt      1.2 V  27 C   wcs        bcs
tt_res_bcs_cap_wcs           tt      1.2 V  27 C   bcs        wcs
============================ ======= ====== ====== ========== ==========

ff_cold and ss_hot are the locked corners taken to the other end of the temperature
range. The HBT corner follows the passives in each, and VREF is 0.6 V. Because the search
runs at 27 C, ff_cold finds the same code as ff_hot and ss_hot the same as ss_cold, so
these two corners differ from the locked ones in temperature alone. The other four cross
supply and temperature against process, or the resistors against the capacitors.

Running them
------------

The corners are in signoff/crossed/crossed.toml, which includes signoff/embleed.toml, so
the benches, rows and limits are those of sign-off, and every bench simulates the
extracted core that embleed.toml names in core_netlist
(build/extracted/rfcore_merged.spice). ``make crossed`` builds the netlists, the logic,
the layout and its extraction, and then runs

::

    signoff sim signoff/crossed/crossed.toml lopair servostep lostart top conv noise match \
        loop start stab trim cmp servo \
        --corner ff_cold,ss_hot,ff_low,ss_high,tt_res_wcs_cap_bcs,tt_res_bcs_cap_wcs \
        -j 3 --samples 0 --out build/crossed/range

These are the benches behind the datasheet's electrical characteristics. The model bench,
the OpenROAD flow and the two Icarus benches (logic and reset) are not run here. signoff
sim runs each row's points at every corner named, in place of the row's own corners. So
trim runs at 0, 27 and 50 C, lopair its two LO levels and three LO sources, lostart its four
LO sources, servostep the DC-coupled and floating LO and the 50 C, 1.32 V point of the
supply rows, and conv the two supplies at 0 C of the ff row. The rows that the
specification holds at tt alone (total power and the 340 uA budget) get figures at every
corner too. The table lists them against the tt limit for reference, and a figure above it
is no failure there.

Mismatch samples are left out (``--samples 0``). They would multiply the trim runs by 21,
and the locked corners carry them in every sign-off. At ff_cold and ss_hot the trim runs
are the same as at ff_hot and ss_cold, whose samples are in the CI run.

The run recorded here is ``make crossed`` on revision 7a6d195, with the six corners in
crossed.toml and this target in the Makefile, neither of which changes a circuit or a
bench. It started at 21:37 UTC and took 72 minutes of wall time (213 CPU-minutes) with
three ngspice processes at a time on the 8-core machine, which other work shared. From the
README's run times we had expected about 5.5 CPU-hours. make rebuilt the netlists, the
layout and the extraction first, and the extracted netlist came out the same as before,
byte for byte. The decks confirm what was simulated: each run's cells.spice holds the
rfcore subcircuit under the heading "rfcore, extracted by the project", and its body is
the same as build/extracted/rfcore_merged.spice (compared for conv at ss_hot), under the
corner's own model sections (mos_ss, res_wcs, cap_wcs, hbt_wcs and .temp 50 there).
Since 24cc279, the revision of the CI run behind the locked corners, only the documents
and the way three bench scripts read the search's code have changed. The points that the
two runs share agree to every printed digit. conv at ss, 0 C and 1.08 V with wcs
passives, which is ss_cold and which the crossed run reaches as ss_hot's 0 C point, gave
23.173 dB, and servostep at ff, 50 C and 1.32 V gave 401.99 uA, both as in CI.

signoff sim exits with an error when a row is missed, so ``make crossed`` ends with one
after this run. The figures are in build/crossed/range/spec, with spec/table.md and
spec/values.csv beside them. signoff marks every row "on the schematic" there, because
the regulator and comparator are schematics, as in sign-off.

Results
-------

Four rows are unmet inside the operating range. Three of them hold at the locked corners,
and the fourth is the row already open at ss_cold. No circuit has been changed for them. The
three that hold at the locked corners stand in signoff/pending under keys of our own
(range_servo_step_overshoot, range_comparator_off, range_conversion_gain_margin), and the
fourth under its row.

- **LO servo overshoot (servo_step_overshoot, at most 10 %).** The servostep bench's
  overshoot after the 1 % and 2 % steps of the target reads 11.45 % at ss_hot with the
  floating LO and 11.30 % with the DC-coupled LO, 10.95 % at tt with resistors wcs and
  capacitors bcs (DC-coupled), and 10.21 % at ss_high (DC-coupled). The locked corners
  read at most 9.79 % (ss_cold). At 50 C and 1.32 V, the supply rows' point, it reads
  9.95 % at ss and 10.25 % with the tt crossing above, which no row judges.
- **Switch gate to VSS over the LO start (lo_start_switch_vgb, at most 1.32 V).** It is
  1.41 to 1.42 V at ss_hot and 1.44 to 1.45 V at ss_high, for every LO source. This is the
  row already open at ss_cold (1.456 V in CI, on the pending list). The crossed run shows
  that it is open at the slow process at both temperatures and both supplies.
- **isense with the comparator off (comparator_off, at most 10 pA).** 11.65 pA at ss_hot.
  The locked corners read at most 0.25 pA (ss_cold), and the other crossed corners at most
  0.87 pA (ff_low), so the leakage rises steeply with temperature at the slow process.
- **Conversion gain margin (conversion_gain_margin, at least 21.5 dB).** 21.20 dB at
  ff_cold. At ff, 0 C and 1.08 V, the second supply of the ff row, conv reads 21.12 dB,
  which the row that holds only 21 dB at ff and 0 C (conversion_gain_fast_cold) already
  reports in CI. The specification's 20 dB (conversion_gain) is met at every corner.

The current from VDD exceeds the specification's 340 uA budget, which it holds at tt
alone, at ss_hot (391.3 uA) and ff_low (396.8 uA). At tt with resistors bcs and capacitors
wcs it reads 339.8 uA, 0.2 uA under. Every other row is met at every crossed corner.

Every figure below comes from that run. Where a row has several points at a corner, the
cell gives the range over them. "(unmet)" marks a row that fails its limit there, and
"(over)" a figure above a limit that the specification holds at tt alone.

.. list-table::
   :header-rows: 1
   :widths: 28 12 10 10 10 10 10 10

   * - row
     - limit
     - ff_cold
     - ss_hot
     - ff_low
     - ss_high
     - tt res wcs cap bcs
     - tt res bcs cap wcs
   * - conversion_gain
     - >= 20
     - 21.20
     - 24.97
     - 23.75
     - 22.90
     - 23.79
     - 22.82
   * - conversion_gain_margin
     - >= 21.5
     - 21.20 (unmet)
     - 24.97
     - 23.75
     - 22.90
     - 23.79
     - 22.82
   * - conversion_gain_fast_cold
     - >= 21 (ff_hot)
     - 21.12 to 21.20
     - 22.90 to 23.17
     - 21.12 to 21.20
     - 22.90 to 23.17
     - 22.27 to 22.44
     - 21.40 to 21.54
   * - gain_compression
     - <= 1
     - 0.048
     - 0.039
     - 0.038
     - 0.048
     - 0.044
     - 0.033
   * - whole_circuit
     - >= 20
     - 21.73
     - 25.31
     - 24.05
     - 23.41
     - 24.24
     - 23.19
   * - lna_noise_figure
     - <= 7
     - 5.22
     - 5.01
     - 5.15
     - 4.97
     - 4.87
     - 5.32
   * - mixer_noise_estimate
     - none
     - 14.06
     - 13.05
     - 13.50
     - 13.39
     - 13.60
     - 13.41
   * - input_match
     - <= -7
     - -19.3
     - -12.7
     - -22.1
     - -13.7
     - -19.7
     - -13.0
   * - rf_stability
     - >= 1
     - 1.059
     - 1.016
     - 1.045
     - 1.037
     - 1.023
     - 1.057
   * - stab_port_bias_shift
     - <= 1
     - 0.00008
     - 0.00002
     - 0.00005
     - 0.00019
     - 0.00010
     - 0.00021
   * - lna_current_27c
     - >= 120, <= 180
     - 150.8
     - 153.6
     - 149.4
     - 150.2
     - 148.2
     - 152.3
   * - lna_current_0c_50c
     - >= 85, <= 250
     - 115.5 to 184.9
     - 121.7 to 183.8
     - 114.5 to 183.1
     - 117.9 to 181.2
     - 114.7 to 180.3
     - 117.9 to 185.4
   * - lna_current_untrimmed
     - none
     - 326.5
     - 63.4
     - 320.8
     - 64.8
     - 158.2
     - 162.5
   * - trim_code
     - none
     - 2
     - 29
     - 2
     - 28
     - 15
     - 15
   * - isense_trip_error
     - <= 3
     - 0.13
     - 0.09
     - 0.07
     - 0.18
     - 0.12
     - 0.12
   * - isense_offset
     - <= 50
     - 9.6
     - 3.6
     - 6.2
     - 5.6
     - 9.6
     - 9.5
   * - comparator_off
     - <= 10
     - 0.000
     - 11.645 (unmet)
     - 0.869
     - 0.000
     - 0.015
     - 0.017
   * - regulator_phase_margin
     - >= 50
     - 83.6
     - 97.1
     - 86.9
     - 91.9
     - 89.6
     - 89.6
   * - regulator_phase_margin_code31
     - >= 50
     - 93.2
     - 99.9
     - 114.4
     - 93.3
     - 94.4
     - 94.8
   * - regulator_phase_margin_code0
     - >= 50
     - 84.1
     - 84.2
     - 87.7
     - 72.0
     - 85.2
     - 84.1
   * - regulator_crossover_code31
     - >= 1
     - 4.22
     - 1.11
     - 1.46
     - 2.20
     - 2.28
     - 2.83
   * - supply_settling
     - <= 2
     - 0.19
     - 0.85
     - 0.24
     - 0.67
     - 0.45
     - 0.39
   * - core_startup
     - <= 10
     - 1.58
     - 1.45
     - 1.12
     - 1.69
     - 1.21
     - 1.60
   * - vlna_lo_settling
     - <= 2
     - 0.015
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.015
   * - vlna_drift_top
     - <= 1
     - 0.007
     - 0.053
     - 0.006
     - 0.058
     - 0.015
     - 0.017
   * - pair_current
     - >= 40, <= 80
     - 47.0
     - 55.2
     - 57.3
     - 46.3
     - 48.2
     - 55.0
   * - pair_rf_share
     - <= 0.4
     - 0.155
     - 0.198
     - 0.179
     - 0.175
     - 0.186
     - 0.170
   * - servo_phase_margin
     - >= 50
     - 70.3
     - 52.3
     - 67.9
     - 54.2
     - 54.4
     - 68.7
   * - servo_settling
     - <= 0.35
     - 0.226 to 0.230
     - 0.267 to 0.272
     - 0.202
     - 0.342
     - 0.272 to 0.276
     - 0.218
   * - servo_step_overshoot
     - <= 10
     - 0.73 to 1.07
     - 11.30 to 11.45 (unmet)
     - 0.53 to 2.05
     - 7.13 to 10.21 (unmet)
     - 8.74 to 10.95 (unmet)
     - 0.94 to 1.01
   * - lo_level_gain_spread
     - <= 1
     - 0.144 to 0.223
     - 0.032 to 0.046
     - 0.043 to 0.113
     - 0.058 to 0.095
     - 0.111 to 0.142
     - 0.091 to 0.098
   * - pair_current_lo_low
     - >= 40
     - 45.2 to 47.1
     - 54.3 to 55.3
     - 55.2 to 57.3
     - 45.5 to 46.3
     - 47.2 to 48.2
     - 53.4 to 55.1
   * - pair_current_lo_high
     - <= 80
     - 47.0 to 49.4
     - 55.3 to 56.4
     - 57.3 to 60.1
     - 46.3 to 47.3
     - 48.2 to 49.6
     - 55.1 to 57.1
   * - switch_vgs_peak
     - <= 1.32
     - 0.636
     - 0.557
     - 0.647
     - 0.569
     - 0.599
     - 0.590
   * - switch_vgd_peak
     - <= 1.32
     - 0.830
     - 0.776
     - 0.803
     - 0.800
     - 0.806
     - 0.807
   * - lo_source_gain
     - <= 1
     - 0.009 to 0.133
     - 0.007 to 0.129
     - 0.007 to 0.143
     - 0.008 to 0.125
     - 0.007 to 0.143
     - 0.008 to 0.123
   * - lo_source_pair_current
     - >= 40, <= 80
     - 46.9 to 47.0
     - 55.2 to 55.3
     - 57.1 to 57.3
     - 46.2 to 46.3
     - 48.2 to 48.2
     - 54.9 to 55.1
   * - lo_start_switch_vgs
     - <= 1.32
     - 0.821 to 0.832
     - 0.935 to 0.948
     - 0.800 to 0.811
     - 0.962 to 0.974
     - 0.879 to 0.890
     - 0.875 to 0.886
   * - lo_start_switch_vgd
     - <= 1.32
     - 0.852 to 0.867
     - 0.926 to 0.940
     - 0.800 to 0.817
     - 0.956 to 0.968
     - 0.872 to 0.884
     - 0.866 to 0.878
   * - lo_start_switch_vgb
     - <= 1.32
     - 1.209 to 1.219
     - 1.406 to 1.416 (unmet)
     - 1.177 to 1.185
     - 1.443 to 1.454 (unmet)
     - 1.303 to 1.312
     - 1.305 to 1.315
   * - total_power
     - <= 0.82 (tt)
     - 0.353
     - 0.423
     - 0.429
     - 0.350
     - 0.386
     - 0.408
   * - supply_current_budget
     - <= 340 (tt)
     - 267.1
     - 391.3 (over)
     - 396.8 (over)
     - 265.2
     - 321.3
     - 339.8
   * - supply_current_worst
     - none
     - 402.0
     - 386.6
     - 402.0
     - 386.6
     - 386.0
     - 406.8
   * - supply_power_worst
     - none
     - 0.531
     - 0.510
     - 0.531
     - 0.510
     - 0.510
     - 0.537


Operating points
----------------

The search found the code that the process and supply call for: 2 at ff at both
supplies, 29 at ss at 1.08 V and 28 at 1.32 V, and 15 with the passives crossed at tt, the
same as at tt. In every top bench run trim_sar found the same code as the deck-level search,
and TRIM_DONE rose 23.953 us after EN.

=================== ==== ======= ======= ====== ======== ======== ======== ======
corner              code VLNA    vblo    pair   LNA at   isense   VDD      VLNA
                         (V)     (V)     (uA)   corner   (uA)     (uA)     drift
                                                (uA)                       (mV)
=================== ==== ======= ======= ====== ======== ======== ======== ======
ff_cold             2    0.762   0.417   47.0   115.5    28.81    267.1    0.007
ss_hot              29   0.967   0.606   55.2   183.8    44.38    391.3    0.053
ff_low              2    0.762   0.394   57.3   183.1    43.99    396.8    0.006
ss_high             28   0.964   0.629   46.3   117.9    29.49    265.2    0.058
tt_res_wcs_cap_bcs  15   0.861   0.501   48.2   148.2    36.99    321.3    0.015
tt_res_bcs_cap_wcs  15   0.865   0.514   55.0   152.3    38.03    339.8    0.017
=================== ==== ======= ======= ====== ======== ======== ======== ======

VLNA, vblo, the pair current and the VDD current are conv's with the LO at 0 dBm, the LNA
current and isense the trim bench's at the corner's temperature, and the drift is VLNA's
across the top bench's gain window. isense is 24.9 to 25.0 % of the LNA current at 0 and
27 C, and 23.9 to 24.3 % at 50 C.

A few things are worth knowing when reading the table.

At ss and ff the pair current follows temperature rather than process: 46 to 47 uA at
0 C and 55 to 57 uA at 50 C. At 27 C the passives set it, 48.2 uA with resistors wcs and
55.0 uA with resistors bcs. The supply current follows temperature in the same way, 265 to
267 uA at 0 C and 391 to 397 uA at 50 C. The highest current found
anywhere in the range is 406.8 uA, at tt with resistors bcs and capacitors wcs at 50 C and
1.32 V (servostep), above the 402.0 uA at ff that CI found at the same temperature and
supply.

The servo's phase margin at rest falls to 52.3 deg at ss_hot and 54.2 deg at ss_high
(servo bench), against 52.9 deg at ss_cold, and at tt with resistors wcs and capacitors
bcs it is 54.4 deg. The step overshoot is worst at the same corners, the slow process
and the resistors at wcs, which is where the datasheet already places the servo's thin
margins (Datasheet, section "Where the design departs from its intent"). We have not
checked the cause at these corners.

The stability factor reaches its least at ss_hot (1.016), against 1.037 at ss_cold, and
1.023 at tt with resistors wcs and capacitors bcs. It holds, with less margin than at any
locked corner.

VLNA moves by at most 0.06 mV across the gain windows of conv and top, and vblo by at
most 0.20 mV across conv's (ss_high). Before the window, at the end of conv's LO-on run,
VLNA or vblo still moved by up to 1.25 mV between its last two stretches at ss_high,
which the bench's checks accept.

In lopair the DC-coupled 0 dBm reference copy, which is the same circuit with the same
drive in every run, reads 0.32 to 0.38 dB more gain in the run with the other copy at 3 dB
above 0 dBm than in the run at 3 dB below, at each crossed corner, and within 0.14 dB
across the three runs with the other sources. The two copies share
only ideal sources, so we take this as the spread of the bench's gain reading from run to
run, which its rows cancel by taking the distance within one run. The absolute gains of
lopair, conv and top differ by as much as 0.7 dB at ff_cold (21.20 dB in conv, 21.45 to
21.90 dB for lopair's reference, 21.74 dB in top). We have not traced this further. If the
shift were real rather than numerical, the gain of the driven copy would move by up to
0.75 dB from 3 dB below to 3 dB above 0 dBm (ff_cold), against the 0.22 dB that the row
reads.
