# embleed

embleed is a 2.4 GHz receive front end for the body-area radio of a skin-worn sensor
patch, on IHP SG13G2 with sg13_lv MOS only. A self-biased-inverter LNA drives a
single-balanced current-bleeding mixer, which converts 2.44 GHz to a 10 MHz IF with more
than 20 dB of conversion gain from about 0.4 mW. A slow servo in the mixer holds the
switching pair's average current under the LO, so the gain holds over the LO level. Both
run from an on-chip rail, VLNA, that a small regulator makes from the 1.2 V supply and
that is trimmed once at production test, at 27 C, so that the LNA draws 150 uA. It ships
as a hard macro, with a real-number SystemVerilog model for receiver testbenches and a
datasheet ([doc/datasheet.rst](doc/datasheet.rst)).

```
                      VDD 1.2 V
                         |
 VREF 0.6 V --->+-----------------+   VLNA 0.740 + 0.008 x code V
 EN ----------->|    regulator    |-----+--------------+-------------+
                | 5T OTA, PMOS    |     |              |             |
 CODE[4:0] ---->| pass, 5-bit rppd|  +--v--------------v-------------v---+
                +-----------------+  | rfcore                             |
                                     |  replica 1/8 --vbp-->              |
 RFIN --------- Lg 13.3 nH -------->|  LNA --lna_out--> mixer ----------->|--> IFP, IFN
                                     |              LO servo --vblo-->    |
                                     |                    ^ LOP, LON       |
                                     +--------------|isense|---------------+
                                                    v
 IREF (tester) ---------------------------> comparator --CMP--> trim_sar (SystemVerilog)
 CLK, RST_N, TRIM_START, TRIM_MODE, FUSE[4:0] ---------------------^   |--> CODE[4:0], TRIM_DONE, TRIM_FAIL
```

## Results

rfcore (LNA, mixer with its LO coupling and servo, and replica) is drawn, and every row
below is simulated on its extracted netlist (capacitance only, with the fingers regrouped
into the schematic's devices and written with pre_layout=1, so that the kit's estimate of
gate fringe and overlap capacitance is counted even where Magic already found some of it)
together with the regulator and comparator schematics, which are not drawn. The mixer
noise estimate alone takes a schematic copy of the mixer, because the drawn core is one
cell. The model rows come from the real-number model, which the model bench fits at each
corner in the same run from block simulations of that netlist, and compares with a
conversion run on that netlist that its fit does not read. The logic rows come from
trim_sar's RTL in Icarus and from its layout in the stock OpenROAD flow. The table is
signoff's spec/table.md from the `signoff run signoff/embleed.toml` that `.ci/run` made on
a clean clone of ce0f426, the revision before this table was copied in, which ended
SIGNOFF OPEN, with only the row on the pending list open (spec 51 of 52, faults 4 of 4),
while rfcore's configuration ended SIGNOFF PASS. Only the Netlist column is ours: signoff
marks a row "on the schematic" when any cell of its bench is a schematic, as the regulator
and comparator are, and that mark is dropped from the Status column. The rows after the
logic rows are the project's own, most of them from the design reviews
(doc/design_review.rst). Three of them read the specification's shares of its 340 uA
budget at tt with the LO running, through 0 V probes on the core's three supply pins in
conv's copy of embleed. One row is open and stands in signoff/pending: the switches'
gate-to-bulk voltage on the first LO crests after the LO starts at 3 dB above 0 dBm,
because vblo rests at its ceiling with the LO off. A clamp that met it moved the trim code
and the model bench, and is out of the circuit again (doc/failures.rst). The datasheet
([doc/datasheet.rst](doc/datasheet.rst)) gives the figures as min, typical and max.

The LO rows cover what a user may connect to LOP and LON: two 50 ohm sources DC-coupled
(the reference in every LO bench), the same through 10 pF and 100 pF DC blocks, and one
floating differential source (lo_kind 0 to 3 in bench/losource.inc). bench/lopair.sh runs
each case beside a DC-coupled 0 dBm copy of the macro in the same runs (both settle for
600 ns at a coarse step, and the gain window runs at the fine step from that state), bench/lostart.sp
starts, stops and restarts the LO at 3 dB above 0 dBm, and bench/servostep.sp steps the
servo's target by about 1 % and 2 % with the LO running.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Netlist | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Conversion gain, matched RF pin to differential IF, on the extracted core | at least 20 | 23.148 | dB | ss_cold | 23.148 | 23.784 | core extracted | met |
| Conversion gain at -40 dBm input, distance from its small-signal value | at most 1 | 0.055565 | dB | ss_cold | 0.039968 | 0.055565 | core extracted | met |
| LNA noise figure at 2.44 GHz by .noise, mixer as load, on the extracted core | at most 7 | 5.1343 | dB | ff_hot | 4.9317 | 5.1343 | core extracted | met |
| Mixer noise figure, an estimate from .noise with the LO held at its bias; ngspice has no periodic noise analysis | no limit | 13.527 | dB | tt | 13.283 | 13.527 | mixer schematic | measured (stretch) |
| Worst S11 from 2.40 to 2.48 GHz, on the extracted core | at most -7 | -13.599 | dB | ss_cold | -21.96 | -13.599 | core extracted | met |
| Worst S11 from 2.40 to 2.48 GHz, stretch | at most -10 | -13.599 | dB | ss_cold | -21.96 | -13.599 | core extracted | met (stretch) |
| LNA current at 27 C after trim | at least 120, at most 180 | 153.67 | uA | ss_cold temp=27 | 149.95 | 153.67 | core extracted | met |
| LNA current at 27 C after trim, mismatch samples | at least 120, at most 180 | 159.98 | uA | ff_hot temp=27 sample 6 | 142.18 | 159.98 | core extracted | met |
| LNA current at 0 C and 50 C with the code found at 27 C | at least 85, at most 250 | 115.58 | uA | ff_hot temp=0 | 115.58 | 184.96 | core extracted | met |
| LNA current at 0 C and 50 C with the code found at 27 C, mismatch samples | at least 85, at most 250 | 108.79 | uA | ff_hot temp=0 sample 3 | 108.79 | 194.89 | core extracted | met |
| LNA current at 27 C at mid code 16, before trim | no limit | 160.06 | uA | tt temp=27 | 63.416 | 326.67 | core extracted | measured (stretch) |
| LNA current at 27 C at mid code 16, before trim, mismatch samples | no limit | 165.31 | uA | tt temp=27 sample 1 | 59.641 | 345.63 | core extracted | measured (stretch) |
| Code found at 27 C | no limit | 15 |  | tt temp=27 | 2 | 29 | core extracted | measured (stretch) |
| Regulator loop phase margin with the LNA, replica and mixer as load | at least 50 | 85.224 | deg | ff_hot | 85.224 | 94.999 | core extracted | met |
| LNA supply within 1% of final, time after enable | at most 2 | 0.94983 | us | ss_cold | 0.18365 | 0.94983 | core extracted | met |
| Smallest stability factor mu of the LNA two-port, mixer attached, 0.1 to 10 GHz | at least 1 | 1.0368 |  | ss_cold | 1.0368 | 1.0454 | core extracted | met |
| Self-biased nodes of replica, LNA and mixer within 1% of their operating point, time after enable | at most 10 | 1.8998 | us | ss_cold | 1.1287 | 1.8998 | core extracted | met |
| Total power from VDD with the LO running | at most 0.82 | 0.38951 | mW | tt | 0.38951 | 0.38951 | core extracted | met |
| Whole circuit: logic trims the supply at 27 C, then conversion gain at the typical corner | at least 20 | 23.861 | dB | tt | 23.861 | 23.861 | core extracted | met |
| Whole circuit: logic trims the supply at 27 C, then conversion gain at every corner | at least 20 | 23.629 | dB | ss_cold | 23.629 | 24.101 | core extracted | met |
| Two-tone input IP3 from the real-number model | at least -27 | -15.438 | dBm | ss_cold | -15.438 | -14.707 | model, fitted on the extracted core | met (stretch) |
| Model conversion gain against the transistors | at most 1 | 0.1062 | dB | tt | 0.1062 | 0.1062 | model against the extracted core | met (stretch) |
| Failed checks in the self-checking trim bench around the model | at most 0 | 0 |  | tt | 0 | 0 | RTL and model | met |
| Outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | RTL | met |
| Violations after detailed routing in the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | trim_sar's layout | met |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 4.7412 | ns | tt | 4.7412 | 4.7412 | trim_sar's layout | met |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.0986 | ns | tt | 0.0986 | 0.0986 | trim_sar's layout | met |
| Conversion gain at ff and 0 C with the code found at 27 C, at both ends of the supply (review D4) | at least 21 | 21.064 | dB | ff_hot temp=0 vdd=1.08 | 21.064 | 21.141 | core extracted | met |
| Current from VDD with the LO running at 50 C and 1.32 V, ss and ff, where the operating range draws the most found so far | no limit | 381.48 | uA | ss_cold lo_kind=0 temp=50 vdd=1.32 | 381.48 | 395.92 | core extracted | measured (stretch) |
| Power from VDD with the LO running at 50 C and 1.32 V, ss and ff | no limit | 0.50356 | mW | ss_cold lo_kind=0 temp=50 vdd=1.32 | 0.50356 | 0.52261 | core extracted | measured (stretch) |
| LO bias servo: vblo within 1 % and the pair current within 2 % of final, time after the LO starts, DC-coupled and floating LO | at most 0.35 | 0.33745 | us | ss_cold lo_kind=0 | 0.20165 | 0.33745 | core extracted | met |
| LO bias servo with the LO running: overshoot of the pair current, averaged over LO periods, after steps of about 1 % and 2 % of its target, DC-coupled and floating LO (review D7, E2) | at most 10 | 8.3534 | % | ss_cold lo_kind=0 | 0.63068 | 8.3534 | core extracted | met |
| Conversion gain at 3 dB below and above 0 dBm of LO, distance from the 0 dBm gain in the same run (review C1, C11) | at most 1 | 0.13361 | dB | tt lo_level_db=3 | 0.019068 | 0.13361 | core extracted | met |
| Switching pair's peak gate-to-source voltage with the LO 3 dB above 0 dBm (review C14) | at most 1.32 | 0.64781 | V | ff_hot lo_level_db=3 | 0.56939 | 0.64781 | core extracted | met |
| Switching pair's peak gate-to-drain voltage with the LO 3 dB above 0 dBm (review C14) | at most 1.32 | 0.81043 | V | tt lo_level_db=3 | 0.79957 | 0.81043 | core extracted | met |
| Switching pair's average current, least of the LO at 3 dB below or above 0 dBm and of the 0 dBm LO beside it (review C1, C2) | at least 40 | 45.772 | uA | ss_cold lo_level_db=-3 | 45.772 | 56.66 | core extracted | met |
| Switching pair's average current, greatest of the LO at 3 dB below or above 0 dBm and of the 0 dBm LO beside it (review C1, C2) | at most 80 | 59.631 | uA | ff_hot lo_level_db=3 | 46.624 | 59.631 | core extracted | met |
| Conversion gain with the LO through 10 pF and 100 pF DC blocks (lo_kind 1, 2) and from one floating differential source (3), distance from the DC-coupled 0 dBm gain in the same run (review D1, D2) | at most 1 | 0.15481 | dB | ff_hot lo_kind=3 | 0.0065466 | 0.15481 | core extracted | met |
| Switching pair's average current with the LO through 10 pF and 100 pF DC blocks and from a floating differential source (review D1, D2) | at least 40, at most 80 | 46.558 | uA | ss_cold lo_kind=1 | 46.558 | 56.611 | core extracted | met |
| Switching pair's peak gate-to-source voltage over the LO's start, stop and restart at 3 dB above 0 dBm, each LO source (review E3) | at most 1.32 | 0.9728 | V | ss_cold lo_kind=0 | 0.79491 | 0.9728 | core extracted | met |
| Switching pair's peak gate-to-drain voltage over the LO's start, stop and restart at 3 dB above 0 dBm, each LO source (review E3) | at most 1.32 | 0.96623 | V | ss_cold lo_kind=0 | 0.80731 | 0.96623 | core extracted | met |
| Switching pair's peak gate-to-bulk voltage over the LO's start, stop and restart at 3 dB above 0 dBm, each LO source (review E3) | at most 1.32 | 1.455 | V | ss_cold lo_kind=3 | 1.1724 | 1.455 | core extracted | missed |
| Comparator trip against the isense current at the code found at 27 C, within half a step (review R8) | at most 3 | 0.17506 | % | ss_cold | 0.072954 | 0.17506 | core extracted | met |
| isense node against the LNA output's DC at codes 3, 16 and 28 and the code found at 27 C, the worst (review R8) | at most 50 | 9.5653 | mV | tt | 5.6406 | 9.5653 | core extracted | met |
| Switching pair's 2.44 GHz current at -40 dBm over its average current (review R5) | at most 0.4 | 0.18182 |  | ff_hot | 0.17969 | 0.18182 | core extracted | met |
| Regulator phase margin with code 31 forced (review R6) | at least 50 | 93.654 | deg | ff_hot | 93.654 | 97.153 | core extracted | met |
| Regulator phase margin with code 0 forced (review R6) | at least 50 | 75.717 | deg | ss_cold | 75.717 | 85.703 | core extracted | met |
| Regulator crossover with code 31 forced (review R6) | at least 1 | 1.2444 | MHz | ss_cold | 1.2444 | 4.009 | core extracted | met |
| LNA current with the stability bench's ports against without them (review R10) | at most 1 | 0.00020698 | % | ss_cold | 4.9704e-05 | 0.00020698 | core extracted | met |
| Code found at 27 C, mismatch samples | no limit | 15 |  | tt temp=27 sample 1 | 1 | 30 | core extracted | measured (stretch) |
| isense with the comparator off (CMP_EN low), as in mission mode | at most 10 | 0.24809 | pA | ss_cold | 0.0024593 | 0.24809 | core extracted | met |
| VLNA drift across the whole-circuit bench's gain window (review C4) | at most 1 | 0.1242 | mV | ss_cold | 0.0066 | 0.1242 | core extracted | met |
| LNA supply back within 1% of its level after the LO starts on a settled rail (review C5) | at most 2 | 0 | us | tt | 0 | 0 | core extracted | met |
| Switching pair's average current with the LO at 0 dBm (review C2) | at least 40, at most 80 | 46.623 | uA | ss_cold | 46.623 | 56.605 | core extracted | met |
| LO bias servo loop phase margin, LO at rest with both gates lifted over vblo by bench currents | at least 50 | 54.213 | deg | ss_cold | 54.213 | 69.54 | core extracted | met |
| Conversion gain with 1.5 dB over the specification's 20 dB, first held on the schematic to leave room for the wiring (review C2, C12) | at least 21.5 | 23.148 | dB | ss_cold | 23.148 | 23.784 | core extracted | met |
| Current from VDD with the LO running, against the specification's 340 uA budget | at most 340 | 324.59 | uA | tt | 324.59 | 324.59 | core extracted | met |
| Current into the core's LNA and replica pins with the LO running, against their 170 uA share of the budget | at most 170 | 169.28 | uA | tt | 169.28 | 169.28 | core extracted | met |
| Current into the core's mixer pin with the LO running (transconductor, bleeder, switching pair, IF loads and LO servo), against its 150 uA share of the budget | at most 150 | 147.89 | uA | tt | 147.89 | 147.89 | core extracted | met |
| Current from VDD less the core's three supply pins with the LO running (regulator, comparator and biases), against their 20 uA share of the budget | at most 20 | 7.4157 | uA | tt | 7.4157 | 7.4157 | core extracted | met |
| Model conversion gain against a conversion run on the extracted core that the fit does not read, at the slow and fast corners (review D5) | at most 1 | 0.0615 | dB | ff_hot | 0.0083 | 0.0615 | model against the extracted core | met |
| The real-number model's conversion gain, from block runs at the corner, against the specification's 20 dB | at least 20 | 23.157 | dB | ss_cold | 23.157 | 23.845 | model, fitted on the extracted core | met |

At tt the top bench's logic found code 15, the same as the deck-level search, and
the fused code gave VLNA = 0.863 V averaged over the gain window, 150 uA in the
LNA, 0.390 mW from VDD and 23.9 dB of conversion gain, with VLNA moving
0.012 mV across the window, in the same CI run. The waveforms below were drawn by
bench/top_plot.py from that run's tt folder (`make plots` draws them from the run that
`make` leaves). Six more corners of the operating range run outside CI with `make
crossed` (doc/corners.rst). Their last run predates the servo's present output stage, and
four of the rows above missed there: the servo step's overshoot, isense with the comparator off, the switches'
gate-to-bulk voltage at the LO start and the 21.5 dB gain margin. The drawn core alone, in
signoff/rfcore.toml, passes DRC, LVS and its planted layout fault, with this row in the
same CI run:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| LNA voltage gain at 2.44 GHz into the mixer, on the rail that the trim finds at each corner, from 50 ohm | at least -2.5 | -2.4962 | dB | ss_cold | -2.4962 | -1.7181 | met |

The rail of that row is VLNA as conv reads it at each corner with the code found at 27 C.
Its limit was set when the extraction still dropped the gate fringe capacitance, and with
pre_layout=1 the row sits at its limit at ss_cold.

The logic bench (bench/logic_tb.sv) runs trim_sar against the model's tables of the three
corners: 691 checks, of which 9 are listed misses that stay in the bench and
are printed apart from its failures. They are targets a quarter step above codes 22 to 30
at ff_hot, where the step is under 4.4 %, so the tester's 3 % offset on IREF rounds them up;
the production code at ff_hot is 2 (doc/design_review.rst, R2). Its cases with TRIM_START
and TRIM_MODE 0.1 ns before and after a clock edge check the two input flops. The planted
faults, each a patch in tests/faults applied to a copy, are caught in the same run: the
comparator's clamp 10 um wide for 100 um (isense offset), the gate inductor entered as
3.3 nH for 13.3 nH (the input match, and in a second entry the model's conversion gain,
which the model puts at 14.1 to 14.4 dB, within 0.13 dB of the held-out transistor run), trim_sar raising TRIM_FAIL on all-high
answers only (the logic bench), and, in rfcore's configuration, the vias missing at the
top of the vmix riser (LVS).

The model bench fits the real-number model at each corner from grids at rest and three
transients with the LO running, away from the found code, and compares its conversion gain
with a conversion run at the found code (the fit's own decks, with the small tone alone),
which the fit does not read: 0.11, 0.01 and
0.06 dB apart at tt, ss_cold and ff_hot in the same CI run. `make model-check` does the same
at 0 and 50 C and puts every case within 0.29 dB (model/check.txt). The two-tone test on
the transistors (`make twotone`, doc/twotone.txt) gives a mean input IP3 of -14.0, -14.9
and -14.0 dBm at tt, ss_cold and ff_hot, 0.6 to 1.0 dB above the model's in the same CI run.
Its two third-order products lie 1.5 to 4.0 dB apart, because the LO servo follows the 2 MHz beat
of the tones, which the memoryless model can't show.

![top bench waveforms](doc/img/top_waves.png)

## Running it

`make` builds the netlists, the logic, the drawn core and its extraction, and runs the
whole circuit at typical: trim_sar finds the code at 27 C, then the fused code runs with
-60 dBm at RFIN and the LO at 0 dBm. It prints the code, VLNA, the LNA current and the
conversion gain.

    make

`make check` builds everything from source, runs `signoff run` on each configuration in
signoff/, and runs the project's own tests and the wide-line space check of the drawn core
(`make wide-space`).

    make check

Outside CI, `make model-params` refits the model at the three corners and writes
model/corners/, which the logic bench reads, `make model-check` compares the model with
conversion runs at 0 and 50 C that its fit does not read (model/check.txt), `make twotone`
runs the two-tone test on the transistors at the three corners and writes its record,
doc/twotone.txt, `make curves` runs the datasheet's sweeps and draws its plots, and `make
crossed` runs the datasheet's other corners of the operating range.

Both need the IHP SG13G2 PDK in `PDK_ROOT`, ngspice 45 with its XSPICE code models,
xschem, KLayout, Icarus Verilog, Python 3 with numpy, matplotlib and pytest, the stock
OpenROAD flow in `FLOW_HOME` with Yosys and OpenROAD, and `signoff`, the sign-off command
installed on this machine, which also runs Magic and netgen; `make check` also needs
patch. signoff judges every row of the specification from the project's benches. Only a
run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is on the pending list (signoff/pending).

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREF | input | 0.6 V reference for the regulator |
| EN | input | regulator enable, VDD logic level |
| RFIN | input | RF input, matched to 50 ohm through the 13.3 nH gate inductor, DC-blocked on chip |
| LOP, LON | input | LO, 0 dBm per pin in antiphase (0.632 V peak open-circuit from 50 ohm), from 3 dB below to 3 dB above. The pins take two 50 ohm sources DC-coupled at 0 V or through DC blocks of 10 pF or more, or one floating differential source behind 100 ohm. On chip each pin has 3 kohm to VSS and 0.6 pF in series to its switch gate, which has 0.3 pF to vblo and its bias from vblo through 2 kohm, so the gate takes about 0.6 of the open-circuit LO whatever the source. Input impedance at 2.43 GHz with the LO at rest: 1.97 kohm in parallel with 0.22 pF at tt, 1.8 to 2.1 kohm and 0.20 to 0.24 pF over the corners (servo bench) |
| IFP, IFN | output | differential IF, 9 kohm loads on VLNA, about 5.6 kohm at 10 MHz with 2 pF per pin |
| IREF | input | tester current during trim, 38.63 uA (2 x 18.75 uA x 1.03); no current in mission mode, where the comparator is off and a driven IREF flows to VSS through its off switch |
| CMP_EN, CMP | input, output | comparator enable and answer; CMP is high when the isense current is above IREF |
| CODE0 to CODE4 | input | regulator code, from trim_sar |

trim_sar (rtl/trim_sar.sv) runs on the 10 MHz tester clock. A rising TRIM_START with
TRIM_MODE high starts the search. TRIM_START and TRIM_MODE each pass two flops, so the search
starts two clocks after the edge that first samples TRIM_START. The first trial is held for
104 clocks, so that it is sampled after the core's 10 us start-up, and every later one for
32, so TRIM_DONE rises 234 clocks (23.4 us) after that edge.
TRIM_FAIL is raised when all five answers agree, which is how a missing IREF or a target
outside the range shows. A search that ends on code 0 or 31 raises it too, since its five
answers agree. With TRIM_MODE low the code follows FUSE[4:0], and CMP_EN stays low. The
datasheet gives the trim as tester steps.

## The drawn core

rfcore (the LNA, the mixer with its LO servo, and the replica) is drawn as one cell by
layout/rfcore.py from the kit's PCells, with explicit wires and no router. The LNA's eight
units sit in one PMOS and one NMOS row, with the replica and the two isense copies among
them and a dummy at each end, so that the trim sees the LNA's own devices. The switching
pair and the IF loads are common-centroid, and the long resistors are folded into their
blocks. `make layout` writes build/layout/rfcore.gds and the picture below, and `make
extract` has Magic extract it (capacitance only) and regroups its fingers into the
schematic's devices (layout/merge_parallel.py). Every bench simulates that netlist.
signoff/rfcore.toml holds the core alone to DRC, LVS, a planted layout fault and one row
of its own. The kit's DRC deck checks the wide-line space rules (M1.e, M1.f, Mn.e, Mn.f)
with KLayout's default shielding, which passes a short space beside a shape that is itself
wider than the rule's width, so `make wide-space` runs those rules again over the core with
shielding off (layout/wide_space.drc), and tests/test_wide_space.py plants such a space.

![rfcore layout](doc/img/rfcore_layout.png)

## Where things are

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols: lna, mixer, replica, regulator, comparator |
| spice/ | rfcore, embleed and the lumped inductor above the leaves |
| layout/ | rfcore.py, which draws the core and its picture, merge_parallel.py, which regroups the extracted fingers, and wide_space.drc, the wide-line space rules with shielding off |
| rtl/ | trim_sar.sv |
| model/ | embleed_rx.sv, the real-number model, fit.py, which fits its parameters, corners/, the fitted parameters of each corner (generated by `make model-params`), check.txt, the model against held-out conversion runs at 0 and 50 C (generated by `make model-check`), and twotone.py, which reads the IIP3 of each third-order product from the transistors' two-tone table |
| flow/ | trim_sar's configuration, SDC and run script for the stock OpenROAD flow |
| bench/ | ngspice benches, the LO sources that a user may connect (losource.inc) and the LO benches built on them (lopair.sh with its decks, lostart.sp, servostep.sp), the shared 27 C search (search27.inc), the short LO run and the held LO of the AC benches (lorun.inc, lohold.inc), the pair's current read from the IF nodes (pairsense.inc), the drawn core alone (core.sp), the top bench (top.sh and its decks) and the reading of its search waveform (search_timing.py), the conversion gain bench (conv.sh, its decks and its circuit, conv_circuit.inc), the deck composition that the four scripts share (spice.sh), the model bench (model.sh, its grids, its tone run model_fit_rf.sp and model_tb.sv), the logic bench and reset test (logic_tb.sv, reset_tb.sv), the datasheet's sweeps (curve_*.sp, curves_plot.py), the two-tone test on the transistors (twotone.sh with its decks), the gm fT / ID sweep |
| signoff/ | embleed.toml, the locked limits (embleed.limits.toml), rfcore.toml for the drawn core alone, the pending list, and, outside CI, the crossed corners (crossed/), the datasheet's sweeps (curves/) and the two-tone test (twotone/) |
| tests/ | trim_sar's Icarus test, the tests of the sweep reduction, the finger regrouping, the model fit, the two-tone intercepts and the curve plots with their inputs in cases/ (the model fit's grid and transient cases are written by cases/model_fit_cases.py), the wide-line space check's test, and planted faults in faults/ |
| doc/ | datasheet, sizing note, design review, design failures, crossed corners, the two-tone record (twotone.txt, generated by `make twotone`), plots |

## Run time

Each bench run is one single-threaded ngspice process (the top bench five in a row, lopair
and conv two, the model bench ten and then Icarus), except the flow, which runs OpenROAD
on two threads. The times below are the wall times of each run folder in the clean-clone
CI run of fa68e5f on the 8-core machine, which ran up to eight of them at once, all on the
extracted core. `make check` took 3316 s in all, with the two configurations side by side
and the tests: embleed's rows took 2018 s and its planted faults 1266 s after them. signoff
runs each fault's rows two at a time (-j 2 on its command line), so the model's fault (the
gate inductor read by the model bench) runs the model bench twice in a row. lopair, conv,
the top bench and the model bench let the LO settle at a coarse step and save the state,
and only their gain windows run at the fine step. Our rows on the long LO benches come
first in signoff/embleed.toml, so that their runs start early.

The machine ran about twice as slow as in the CI run of df1c0a8, which took 1687 s. Run
side by side afterwards, eight at a time, lostart's four runs at ss_cold took 134 s on the
circuit of 5b8f6a2 and 151 s on this one, where that CI run had taken 68 to 69 s a run. So
most of the rise is the machine's. The present circuit's runs took about a tenth longer than
the old one's side by side, which we have not traced.

| bench | runs | tt | ss_cold | ff_hot | in all | what costs |
|---|---|---|---|---|---|---|
| lopair | 15 | 305 to 356 s | 297 to 365 s | 328 to 384 s | 5102 s | two copies of the macro, 600 ns of LO and tones at 20 ps with reltol 1e-3, then 140 ns at a fixed 12 ps from the saved state; five LO cases a corner |
| model | 3 | 790 s | 766 s | 747 s | 2304 s | the rail and small-signal grids, three fit runs (400 ns of LO at 20 ps, then 450 ns at a fixed 8 ps with three tone levels, or 150 ns with the small tone alone for the far-temperature point), the held-out run at the found code (400 ns of LO, 150 ns of tone), then the model in Icarus |
| servostep | 8 | 186 to 205 s | 184 to 208 s | 214 to 261 s | 1700 s | 1.2 us of LO at 20 ps; two LO sources a corner, and ss and ff at 50 C and 1.32 V |
| lostart | 12 | 121 to 143 s | 111 to 136 s | 102 to 117 s | 1468 s | 820 ns of LO at 20 ps; four LO sources a corner |
| conv | 5 | 228 s | 250 s | 179 to 236 s | 1098 s | 400 ns of LO and tones at 20 ps, then 350 ns at a fixed 8 ps from the saved state; two more runs at ff and 0 C |
| top | 3 | 336 s | 313 s | 310 s | 959 s | the search with trim_sar in Icarus, the settling run, 400 ns of LO at 20 ps, then 150 ns of tones at a fixed 8 ps |
| trim | 189 | 2 to 6 s | 2 to 6 s | 1 to 4 s | 716 s | each run; 3 temperatures a corner, and 60 mismatch runs at each corner |
| noise | 3 | 241 s | 226 s | 183 s | 651 s | 600 ns of LO at 20 ps for the held pair current, then .noise |
| match | 3 | 184 s | 147 s | 146 s | 477 s | 600 ns of LO at 20 ps for the held pair current, then AC |
| loop | 3 | 132 s | 143 s | 127 s | 403 s | 600 ns of LO at 20 ps for the held pair current, then AC |
| start | 3 | 99 s | 152 s | 110 s | 363 s | the enable run, then 600 ns with the LO running |
| stab | 3 | 110 s | 118 s | 103 s | 331 s | 600 ns of LO at 20 ps for the held pair current, then AC |
| flow | 1 | 217 s |  |  | 217 s | trim_sar through synthesis, placement, clock tree and routing, on two threads |
| cmp | 3 | 8 s | 7 s | 7 s | 23 s | operating points |
| servo | 3 | 8 s | 5 s | 3 s | 16 s | operating points and AC only |
| logic | 1 | 1 s |  |  | 1 s | the logic bench in Icarus |
| reset | 1 | 0 s |  |  | 0 s | the reset test in Icarus |

`make curves` (four sweeps on three cores, then the model bench at tt), `make
model-params` (the model bench at the three corners), `make model-check` (the model bench
six times, about 20 minutes on three cores), `make twotone` (about 20 minutes on three cores, with the model bench beside it) and
`make crossed` (72 minutes on three cores) run outside CI.
