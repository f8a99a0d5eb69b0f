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

rfcore (LNA, mixer and replica) is drawn, and every row below is simulated on its
extracted netlist (capacitance only, with the fingers regrouped into the schematic's
devices) together with the regulator and comparator schematics, which are not drawn. The
mixer noise estimate alone takes a schematic copy of the mixer, because the drawn core is
one cell. The model rows come from the real-number model, which the model bench fits at
each corner in the same run from block simulations of that netlist. The logic rows come
from trim_sar's RTL in Icarus and from its layout in the stock OpenROAD flow. The table is
signoff's spec/table.md from the `signoff run signoff/embleed.toml` that `.ci/run` made on
a clean clone of 4d0efa4, the revision before this table was copied in, which ended
SIGNOFF PASS, as did the CI run of 2383510, with the same figures to the last digit. Only
the Netlist column is ours: signoff marks a row "on the schematic" when any cell of its
bench is a schematic, as the regulator and comparator are, and that mark is dropped from
the Status column. The rows after the logic rows are the project's own, most of them from
the design reviews (doc/design_review.rst). The datasheet
([doc/datasheet.rst](doc/datasheet.rst)) gives the same figures as min, typical and max,
with its curves.

Note that the extracted gain reads about 0.9 dB above the schematic's (24.9 against
24.0 dB at tt). Magic writes the transistors with pre_layout=0, which drops the kit's
estimate of gate fringe and overlap capacitance, and its extraction restores only part of
it. Counting that capacitance twice instead (pre_layout=1 on the extracted netlist, on the
circuit before one bleeder unit was taken out, when the gap was the same) gave 22.9 dB at
tt and mu_min 1.043 at ss_cold, so the gain and stability rows hold at either bound
(doc/failures.rst).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Netlist | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Conversion gain, matched RF pin to differential IF, on the extracted core | at least 20 | 24.918 | dB | tt | 24.918 | 25.088 | core extracted | met |
| Conversion gain at -40 dBm input, distance from its small-signal value | at most 1 | 0.044575 | dB | ss_cold | 0.02115 | 0.044575 | core extracted | met |
| LNA noise figure at 2.44 GHz by .noise, mixer as load, on the extracted core | at most 7 | 4.9771 | dB | ff_hot | 4.6666 | 4.9771 | core extracted | met |
| Mixer noise figure, an estimate from .noise with the LO held at its bias; ngspice has no periodic noise analysis | no limit | 12.141 | dB | tt | 11.861 | 12.141 | mixer schematic | measured (stretch) |
| Worst S11 from 2.40 to 2.48 GHz, on the extracted core | at most -7 | -11.822 | dB | ff_hot | -16.648 | -11.822 | core extracted | met |
| Worst S11 from 2.40 to 2.48 GHz, stretch | at most -10 | -11.822 | dB | ff_hot | -16.648 | -11.822 | core extracted | met (stretch) |
| LNA current at 27 C after trim | at least 120, at most 180 | 153.76 | uA | ss_cold temp=27 | 150.04 | 153.76 | core extracted | met |
| LNA current at 27 C after trim, mismatch samples | at least 120, at most 180 | 159.1 | uA | ss_cold temp=27 sample 9 | 142.81 | 159.1 | core extracted | met |
| LNA current at 0 C and 50 C with the code found at 27 C | at least 85, at most 250 | 115.67 | uA | ff_hot temp=0 | 115.67 | 185 | core extracted | met |
| LNA current at 0 C and 50 C with the code found at 27 C, mismatch samples | at least 85, at most 250 | 108.97 | uA | ff_hot temp=0 sample 1 | 108.97 | 191.76 | core extracted | met |
| LNA current at 27 C at mid code 16, before trim | no limit | 160.15 | uA | tt temp=27 | 63.556 | 326.6 | core extracted | measured (stretch) |
| LNA current at 27 C at mid code 16, before trim, mismatch samples | no limit | 161.79 | uA | tt temp=27 sample 1 | 58.554 | 337.73 | core extracted | measured (stretch) |
| Code found at 27 C | no limit | 15 |  | tt temp=27 | 2 | 29 | core extracted | measured (stretch) |
| Regulator loop phase margin with the LNA, replica and mixer as load | at least 50 | 85.698 | deg | ff_hot | 85.698 | 95.237 | core extracted | met |
| LNA supply within 1% of final, time after enable | at most 2 | 0.95503 | us | ss_cold | 0.18824 | 0.95503 | core extracted | met |
| Smallest stability factor mu of the LNA two-port, mixer attached, 0.1 to 10 GHz | at least 1 | 1.0496 |  | ss_cold | 1.0496 | 1.0573 | core extracted | met |
| Self-biased nodes of replica, LNA and mixer within 1% of their operating point, time after enable | at most 10 | 2.17 | us | ss_cold | 1.3782 | 2.17 | core extracted | met |
| Total power from VDD with the LO running | at most 0.82 | 0.39912 | mW | tt | 0.39912 | 0.39912 | core extracted | met |
| Whole circuit: logic trims the supply at 27 C, then conversion gain at the typical corner | at least 20 | 24.984 | dB | tt | 24.984 | 24.984 | core extracted | met |
| Whole circuit: logic trims the supply at 27 C, then conversion gain at every corner | at least 20 | 24.984 | dB | tt | 24.984 | 25.182 | core extracted | met |
| Two-tone input IP3 from the real-number model | at least -27 | -18.139 | dBm | ss_cold | -18.139 | -16.572 | model, fitted on the extracted core | met (stretch) |
| Model conversion gain against the transistors | at most 1 | 0.0588 | dB | tt | 0.0588 | 0.0588 | model against the extracted core | met (stretch) |
| Failed checks in the self-checking trim bench around the model | at most 0 | 0 |  | tt | 0 | 0 | RTL and model | met |
| Outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | RTL | met |
| Violations after detailed routing in the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | trim_sar's layout | met |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 4.7503 | ns | tt | 4.7503 | 4.7503 | trim_sar's layout | met |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.0801 | ns | tt | 0.0801 | 0.0801 | trim_sar's layout | met |
| Comparator trip against the isense current at the code found at 27 C, within half a step (review R8) | at most 3 | 0.17474 | % | ss_cold | 0.073006 | 0.17474 | core extracted | met |
| isense node against the LNA output's DC at codes 3, 16 and 28 and the code found at 27 C, the worst (review R8) | at most 50 | 9.5595 | mV | tt | 5.6402 | 9.5595 | core extracted | met |
| Switching pair's 2.44 GHz current at -40 dBm over its average current (review R5) | at most 0.4 | 0.25443 |  | ss_cold | 0.24593 | 0.25443 | core extracted | met |
| Regulator phase margin with code 31 forced (review R6) | at least 50 | 93.801 | deg | ff_hot | 93.801 | 97.383 | core extracted | met |
| Regulator phase margin with code 0 forced (review R6) | at least 50 | 75.403 | deg | ss_cold | 75.403 | 85.527 | core extracted | met |
| Regulator crossover with code 31 forced (review R6) | at least 1 | 1.2407 | MHz | ss_cold | 1.2407 | 3.9505 | core extracted | met |
| LNA current with the stability bench's ports against without them (review R10) | at most 1 | 0.00019084 | % | tt | 1.2053e-05 | 0.00019084 | core extracted | met |
| Code found at 27 C, mismatch samples | no limit | 14 |  | tt temp=27 sample 1 | 1 | 30 | core extracted | measured (stretch) |
| isense with the comparator off (CMP_EN low), as in mission mode | at most 10 | 0.24893 | pA | ss_cold | 0.0024607 | 0.24893 | core extracted | met |
| VLNA drift across the whole-circuit bench's gain window (review C4) | at most 1 | 0.0094 | mV | tt | 0.0052 | 0.0094 | core extracted | met |
| LNA supply back within 1% of its level after the LO starts on a settled rail (review C5) | at most 2 | 0.048127 | us | ss_cold | 0.023436 | 0.048127 | core extracted | met |
| Conversion gain at 3 dB below and above 0 dBm of LO, largest distance from the 0 dBm gain (review C1, C11) | at most 1 | 0.32153 | dB | ff_hot | 0.1033 | 0.32153 | core extracted | met |
| Switching pair's peak gate-to-source voltage with the LO 3 dB above 0 dBm (review C14) | at most 1.32 | 0.62368 | V | ff_hot | 0.52392 | 0.62368 | core extracted | met |
| Switching pair's peak gate-to-drain voltage with the LO 3 dB above 0 dBm (review C14) | at most 1.32 | 0.81305 | V | ff_hot | 0.73297 | 0.81305 | core extracted | met |
| Switching pair's average current with the LO at 0 dBm (review C2) | at least 40, at most 80 | 48.384 | uA | ss_cold | 48.384 | 63.66 | core extracted | met |
| Switching pair's average current, least of the LO at 3 dB below, at and 3 dB above 0 dBm (review C1, C2) | at least 40 | 46.106 | uA | ss_cold | 46.106 | 57.882 | core extracted | met |
| Switching pair's average current, greatest of the LO at 3 dB below, at and 3 dB above 0 dBm (review C1, C2) | at most 80 | 70.253 | uA | ff_hot | 51.351 | 70.253 | core extracted | met |
| LO bias servo loop phase margin, LO at rest with both gates lifted over vblo by bench currents | at least 50 | 50.423 | deg | ss_cold | 50.423 | 77.093 | core extracted | met |
| LO bias servo: vblo within 1 % and the pair current within 2 % of final, time after the LO starts | at most 0.35 | 0.27984 | us | ss_cold | 0.20988 | 0.27984 | core extracted | met |
| Conversion gain with 1.5 dB over the specification's 20 dB, first held on the schematic to leave room for the wiring (review C2, C12) | at least 21.5 | 24.918 | dB | tt | 24.918 | 25.088 | core extracted | met |
| Current from VDD with the LO running, against the specification's 340 uA budget | at most 340 | 332.6 | uA | tt | 332.6 | 332.6 | core extracted | met |
| The real-number model's conversion gain, from block runs at the corner, against the specification's 20 dB | at least 20 | 25.015 | dB | tt | 25.015 | 25.213 | model, fitted on the extracted core | met |

At tt the top bench's logic found code 15, the same as the deck-level search, and the
fused code gave VLNA = 0.863 V averaged over the gain window, 150 uA in the LNA, 0.399 mW
from VDD and 25.0 dB of conversion gain, with VLNA moving 0.009 mV across the window, in
the same CI run. The waveforms below were drawn by bench/top_plot.py from that run's tt
folder (`make plots` draws them from the run that `make` leaves). The crossed corners
(fast at 1.08 V and 50 C, slow at 1.32 V and 0 C, and resistors against capacitors at tt)
met every row on the schematic, before the core was drawn; doc/corners.rst has their
figures. The drawn core alone, in signoff/rfcore.toml, passes DRC, LVS and its planted
layout fault, with this row in the same CI run:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| LNA voltage gain at 2.44 GHz into the mixer, on the rail that the trim finds at each corner, from 50 ohm | at least -2.5 | -1.12 | dB | ff_hot | -1.12 | -0.21194 | met |

The logic bench (bench/logic_tb.sv) runs trim_sar against the model's tables of the three
corners: 625 checks, of which 9 are listed misses that stay in the bench and are printed
apart from its failures. They are targets a quarter step above codes 22 to 30 at ff_hot,
where the step is under 4.4 %, so the tester's 3 % offset on IREF rounds them up; the
production code at ff_hot is 2 (doc/design_review.rst, R2). The planted faults, each a
patch in tests/faults applied to a copy, are caught in the same run: the comparator's
clamp 10 um wide for 100 um (isense offset), the gate inductor entered as 3.3 nH for
13.3 nH (the model's conversion gain), trim_sar raising TRIM_FAIL on all-high answers only
(the logic bench), and, in rfcore's configuration, the vias missing at the top of the
vmix riser (LVS).

![top bench waveforms](doc/img/top_waves.png)

## Running it

`make` builds the netlists, the logic, the drawn core and its extraction, and runs the
whole circuit at typical: trim_sar finds the code at 27 C, then the fused code runs with
-60 dBm at RFIN and the LO at 0 dBm. It prints the code, VLNA, the LNA current and the
conversion gain.

    make

`make check` builds everything from source, runs `signoff run` on each configuration in
signoff/, and runs the project's own tests.

    make check

Outside CI, `make model-params` refits the model at the three corners and writes
model/corners/, which the logic bench reads, `make curves` runs the datasheet's sweeps and
draws its plots, and `make crossed` runs the crossed corners.

Both need the IHP SG13G2 PDK in `PDK_ROOT`, ngspice 45 with its XSPICE code models,
xschem, KLayout, Icarus Verilog, Python 3 with numpy, matplotlib and pytest, the stock
OpenROAD flow in `FLOW_HOME` with Yosys and OpenROAD, and `signoff`, the sign-off command
installed on this machine, which also runs Magic and netgen. signoff judges every row of
the specification from the project's benches. Only a run whose last line is SIGNOFF PASS
is signed off; SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending).

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREF | input | 0.6 V reference for the regulator |
| EN | input | regulator enable, VDD logic level |
| RFIN | input | RF input, matched to 50 ohm through the 13.3 nH gate inductor, DC-blocked on chip |
| LOP, LON | input | LO, 0 dBm per pin in antiphase (0.632 V peak open-circuit from 50 ohm), from 3 dB below to 3 dB above. The pins take two 50 ohm sources DC-coupled at 0 V or through DC blocks of 10 pF or more, or one floating differential source behind 100 ohm. On chip each pin has 3 kohm to VSS and 0.6 pF in series to its switch gate, which has 0.3 pF to vblo and its bias from vblo through 2 kohm, so the gate takes about 0.6 of the open-circuit LO whatever the source. Input impedance at 2.43 GHz with the LO at rest: about 2.1 kohm in parallel with 0.24 pF (servo bench) |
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
of its own.

![rfcore layout](doc/img/rfcore_layout.png)

## Where things are

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols: lna, mixer, replica, regulator, comparator |
| spice/ | rfcore, embleed and the lumped inductor above the leaves |
| layout/ | rfcore.py, which draws the core and its picture, and merge_parallel.py, which regroups the extracted fingers |
| rtl/ | trim_sar.sv |
| model/ | embleed_rx.sv, the real-number model, fit.py, which fits its parameters, and corners/, the fitted parameters of each corner (generated by `make model-params`) |
| flow/ | trim_sar's configuration, SDC and run script for the stock OpenROAD flow |
| bench/ | ngspice benches, the LO sources that a user may connect (losource.inc), the shared 27 C search (search27.inc), the short LO run and the held LO of the AC benches (lorun.inc, lohold.inc), the pair's current read from the IF nodes (pairsense.inc), the drawn core alone (core.sp), the top bench (top.sh and its decks), the model bench (model.sh, its decks and model_tb.sv), the logic bench and reset test (logic_tb.sv, reset_tb.sv), the datasheet's sweeps (curve_*.sp, curves_plot.py), the gm fT / ID sweep |
| signoff/ | embleed.toml, the locked limits (embleed.limits.toml), rfcore.toml for the drawn core alone, the pending list, and, outside CI, the crossed corners (crossed/) and the datasheet's sweeps (curves/) |
| tests/ | trim_sar's Icarus test, the tests of the sweep reduction, the finger regrouping, the model fit and the curve plots with their inputs in cases/, and planted faults in faults/ |
| doc/ | datasheet, sizing note, design review, design failures, crossed corners, plots |

## Run time

Each bench run is one single-threaded ngspice process (the top bench four in a row, the
model bench four and then Icarus), except the flow, which runs OpenROAD on two threads.
The times below are the wall times of the runs in the clean-clone CI run of 2383510, on the
8-core machine with nothing else running, which ran up to eight of them at once, all on the
extracted core. That run gave the table above to the last digit. `make check` took 1988 s
in all, with the two configurations side by side and the tests: 1428 s for the rows and
543 s for the planted faults. That is over the 30 minutes that we aim at. The lolevel runs
end the rows, because signoff starts them after every locked row's runs, and the model
fault takes two rounds of the model bench, which is about 5 minutes a corner.

| bench | tt | ss_cold | ff_hot | what costs |
|---|---|---|---|---|
| lolevel | 609 s | 613 s | 613 s | 1.6 us of tones at a fixed 12 ps step, three LO levels |
| top | 528 s | 526 s | 534 s | 500 ns of tones at a fixed 8 ps step with trim_sar in Icarus |
| conv | 342 s | 319 s | 335 s | 700 ns of tones at a fixed 8 ps step |
| model | 306 s | 306 s | 315 s | 500 ns of LO at 20 ps, then 350 ns of tones at 8 ps, and the two-tone test in Icarus (30 s) |
| flow | 231 s | | | trim_sar through synthesis, placement, clock tree and routing, on two threads |
| noise | 229 s | 232 s | 232 s | 600 ns of LO for the held pair current |
| loop | 157 s | 149 s | 161 s | the same |
| match | 149 s | 155 s | 157 s | the same |
| servo | 151 s | 145 s | 150 s | the servo's settling after the LO starts |
| start | 117 s | 129 s | 140 s | the enable run, then 600 ns with the LO running |
| stab | 121 s | 134 s | 129 s | 600 ns of LO for the held pair current |
| cmp | 13 s | 14 s | 10 s | |
| trim | 7 s at most | | | each run; 3 temperatures a corner, and 60 mismatch runs at each corner |
| logic | 1 s | | | 625 checks of trim_sar around the model in Icarus |
| reset | under 1 s | | | |

`make curves` (four sweeps on three cores, then the model bench at tt) and `make
model-params` (the model bench at the three corners) run outside CI.
