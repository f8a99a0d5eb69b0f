Crossed corners
===============

The locked corners pair slow process with low supply and cold, and fast process with high
supply and hot. A real part can also see the crossings: a fast die at the bottom of the
supply range while hot, a slow die at the top while cold, and resistors and capacitors
that sit at opposite ends of their own spreads. We run each block's shortest bench once
at those crossings, outside CI, so that a block that stops working there shows up before
it becomes a row.

============================ ======= ====== ====== ========== ==========
corner                       process VDD    temp   resistors  capacitors
============================ ======= ====== ====== ========== ==========
ff_low                       ff      1.08 V 50 C   bcs        bcs
ss_high                      ss      1.32 V 0 C    wcs        wcs
tt_res_wcs_cap_bcs           tt      1.2 V  27 C   wcs        bcs
tt_res_bcs_cap_wcs           tt      1.2 V  27 C   bcs        wcs
============================ ======= ====== ====== ========== ==========

The corners are in signoff/crossed/crossed.toml, which includes signoff/embleed.toml, so
every row and bench is the same as in sign-off. Every figure below comes from one run,
``make crossed``, which is

::

    signoff sim signoff/crossed/crossed.toml trim cmp loop start match stab noise servo conv \
        --corner ff_low,ss_high,tt_res_wcs_cap_bcs,tt_res_bcs_cap_wcs --out build/crossed

on the schematics of this revision (the trim rows with their 20 mismatch samples at each
corner). It took 19 minutes on 8 cores. The top and lolevel benches were not run at these
corners.

Results
-------

Every row is met at every crossed corner. The table gives the figures closest to their
limits.

================================= ========= ========= ========= ========= =========
row (limit)                       ff_low    ss_high   tt, res   tt, res   unit
                                                      wcs, cap  bcs, cap
                                                      bcs       wcs
================================= ========= ========= ========= ========= =========
conversion_gain (>= 20)           23.07     22.73     22.89     22.57     dB
lna_noise_figure (<= 7)           4.97      4.66      4.70      5.01      dB
input_match (<= -7)               -13.7     -19.6     -12.2     -22.8     dB
rf_stability (>= 1)               1.041     1.040     1.021     1.058
code found at 27 C                2         28        15        15
codes of 20 samples               1 to 3    27 to 29  14 to 17  14 to 16
LNA at 27 C, samples (120..180)   142..157  140..156  144..156  142..157  uA
LNA at 0 and 50 C, samples        109..192  109..188  111..188  109..190  uA
(85..250)
regulator_phase_margin (>= 50)    87.8      92.4      90.2      90.2      deg
regulator_phase_margin_code0      87.7      72.4      85.6      84.8      deg
regulator_crossover_code31 (>= 1) 1.30      2.21      2.23      2.81      MHz
supply_settling (<= 2)            0.25      0.68      0.45      0.39      us
core_startup (<= 10)              1.51      2.30      1.90      2.07      us
vlna_lo_settling (<= 2)           0.028     0.040     0.032     0.036     us
pair_current (40..80)             63.3      46.9      51.2      56.2      uA
servo_phase_margin (>= 50)        79.4      59.8      64.7      80.8      deg
servo_settling (<= 0.35)          0.25      0.27      0.26      0.26      us
isense_trip_error (<= 3)          0.07      0.18      0.12      0.12      %
total power                       0.460     0.371     0.412     0.432     mW
================================= ========= ========= ========= ========= =========

Two things are worth knowing. The stability factor is lowest with high resistors and low
capacitors (1.021 against 1.039 at the worst locked corner), because the LNA's Rf, which
damps the inverter, is then at its highest. It is the row to watch once the core is drawn.
The servo's phase margin at ss_high (59.8 deg) stays near ss_cold's (57.6 deg), so it
follows the slow process rather than the supply. No case failed, so none became a row of
its own.
