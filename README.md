# embleed

embleed is a 2.4 GHz receive front end for the body-area radio of a skin-worn sensor
patch, on IHP SG13G2 with sg13_lv MOS only. A self-biased-inverter LNA drives a
single-balanced current-bleeding mixer, which converts 2.44 GHz to a 10 MHz IF with more
than 20 dB of conversion gain from about 0.4 mW. A slow servo in the mixer holds the
switching pair's average current under the LO, so the gain holds over the LO level. Both
run from an on-chip rail, VLNA, that a small regulator makes from the 1.2 V supply and
that is trimmed once at production test, at 27 C, so that the LNA draws 150 uA. It ships
as a hard macro.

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

Every figure below is from the schematics, with junction areas and estimated wire loads;
no block is drawn yet, so the rows that the specification holds on the extracted core are
met on the schematic only. The table is signoff's spec/table.md from the
`signoff run signoff/embleed.toml` that `.ci/run` made on a clean clone of this revision,
copied as it was written. The last seven rows are the project's own, from the design
review (doc/design_review.rst). The logic's bench, reset test and flow, and the model, are
not built yet (signoff/pending).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain, matched RF pin to differential IF, on the extracted core | at least 20 | 20.891 | dB | ss_cold | 20.891 | 24.145 | met on the schematic |
| Conversion gain at -40 dBm input, distance from its small-signal value | at most 1 | 0.065431 | dB | ff_hot | 0.0024965 | 0.065431 | met on the schematic |
| LNA noise figure at 2.44 GHz by .noise, mixer as load, on the extracted core | at most 7 | 4.9596 | dB | ff_hot | 4.6586 | 4.9596 | met on the schematic |
| Mixer noise figure, an estimate from .noise with the LO held at its bias; ngspice has no periodic noise analysis | no limit | 12.839 | dB | tt | 12.556 | 13.12 | measured on the schematic (stretch) |
| Worst S11 from 2.40 to 2.48 GHz, on the extracted core | at most -7 | -12.122 | dB | ff_hot | -15.7 | -12.122 | met on the schematic |
| Worst S11 from 2.40 to 2.48 GHz, stretch | at most -10 | -12.122 | dB | ff_hot | -15.7 | -12.122 | met on the schematic (stretch) |
| LNA current at 27 C after trim | at least 120, at most 180 | 145.99 | uA | ss_cold temp=27 | 145.99 | 152.99 | met on the schematic |
| LNA current at 27 C after trim, mismatch samples | at least 120, at most 180 | 130.04 | uA | tt temp=27 sample 5 | 130.04 | 162.45 | met on the schematic |
| LNA current at 0 C and 50 C with the code found at 27 C | at least 85, at most 250 | 115.71 | uA | ss_cold temp=0 | 115.71 | 186.08 | met on the schematic |
| LNA current at 0 C and 50 C with the code found at 27 C, mismatch samples | at least 85, at most 250 | 99.483 | uA | tt temp=0 sample 5 | 99.483 | 194.95 | met on the schematic |
| LNA current at 27 C at mid code 16, before trim | no limit | 152.09 | uA | tt temp=27 | 60.978 | 309.48 | measured on the schematic (stretch) |
| LNA current at 27 C at mid code 16, before trim, mismatch samples | no limit | 137.55 | uA | tt temp=27 sample 1 | 137.55 | 162.89 | measured on the schematic (stretch) |
| Code found at 27 C | no limit | 16 |  | tt temp=27 | 3 | 29 | measured on the schematic (stretch) |
| Regulator loop phase margin with the LNA, replica and mixer as load | at least 50 | 87.114 | deg | ff_hot | 87.114 | 95.783 | met on the schematic |
| LNA supply within 1% of final, time after enable | at most 2 | 0.94394 | us | ss_cold | 0.19186 | 0.94394 | met on the schematic |
| Smallest stability factor mu of the LNA two-port, mixer attached, 0.1 to 10 GHz | at least 1 | 1.0414 |  | ss_cold | 1.0414 | 1.0519 | met on the schematic |
| Self-biased nodes of replica, LNA and mixer within 1% of their operating point, time after enable | at most 10 | 3.4939 | us | ss_cold | 1.6519 | 3.4939 | met on the schematic |
| Total power from VDD with the LO running | at most 0.82 | 0.41225 | mW | tt | 0.41225 | 0.41225 | met on the schematic |
| Whole circuit: logic trims the supply at 27 C, then conversion gain at the typical corner | at least 20 | 24.369 | dB | tt | 24.369 | 24.369 | met on the schematic |
| Whole circuit: logic trims the supply at 27 C, then conversion gain at every corner | at least 20 | 20.931 | dB | ss_cold | 20.931 | 24.369 | met on the schematic |
| Two-tone input IP3 from the real-number model | at least -27 |  | dBm |  |  |  | not measured (stretch) |
| Model conversion gain against the transistors | at most 1 |  | dB |  |  |  | not measured (stretch) |
| Failed checks in the self-checking trim bench around the model | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| Violations after detailed routing in the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Comparator trip against the isense current at the code found at 27 C, within half a step (review R8) | at most 3 | 0.4744 | % | ss_cold | 0.27445 | 0.4744 | met on the schematic |
| isense node against the LNA output's DC at codes 3, 16 and 28 and the code found at 27 C, the worst (review R8) | at most 50 | 9.299 | mV | ff_hot | 2.3724 | 9.299 | met on the schematic |
| Switching pair's 2.44 GHz current at -40 dBm over its average current (review R5) | at most 0.4 | 0.21801 |  | ss_cold | 0.12395 | 0.21801 | met on the schematic |
| Regulator phase margin with code 31 forced (review R6) | at least 50 | 94.311 | deg | ff_hot | 94.311 | 97.859 | met on the schematic |
| Regulator phase margin with code 0 forced (review R6) | at least 50 | 75.619 | deg | ss_cold | 75.619 | 86.069 | met on the schematic |
| Regulator crossover with code 31 forced (review R6) | at least 1 | 1.2832 | MHz | ss_cold | 1.2832 | 3.8963 | met on the schematic |
| LNA current with the stability bench's ports against without them (review R10) | at most 1 | 0.00029181 | % | tt | 0.00016575 | 0.00029181 | met on the schematic |

At tt the top bench's logic found code 16, the same as the deck-level search, and the
fused code gave VLNA = 0.870 V, 151 uA in the LNA, 0.410 mW from VDD and 24.4 dB of
conversion gain, in that same run. Its waveforms below were drawn from that run by
bench/top_plot.py (`make plots` draws them from the run that `make` leaves).

![top bench waveforms](doc/img/top_waves.png)

## Running it

`make` builds the netlists and the logic and runs the whole circuit at typical: trim_sar
finds the code at 27 C, then the fused code runs with -60 dBm at RFIN and the LO at
0 dBm. It prints the code, VLNA, the LNA current and the conversion gain.

    make

`make check` builds everything from source, runs `signoff run` on each configuration in
signoff/, and runs the project's own tests.

    make check

Both need the IHP SG13G2 PDK in `PDK_ROOT`, ngspice 45 with its XSPICE code models,
xschem, Icarus Verilog, Python 3 with matplotlib and pytest, and `signoff`, the sign-off
command installed on this machine. signoff judges every row of the specification from the
project's benches. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is on the pending list (signoff/pending), and this
revision ends OPEN.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREF | input | 0.6 V reference for the regulator |
| EN | input | regulator enable, VDD logic level |
| RFIN | input | RF input, matched to 50 ohm through the 13.3 nH gate inductor, DC-blocked on chip |
| LOP, LON | input | LO, 0 dBm per pin in antiphase, from 3 dB below to 3 dB above; biased on chip from the servo's vblo through 2 kohm, with 1 pF from each pin to vblo, so the source needs a DC block (the benches use 2 pF) |
| IFP, IFN | output | differential IF, about 5 kohm, for 2 pF per pin |
| IREF | input | tester current during trim, 38.63 uA (2 x 18.75 uA x 1.03); no current in mission mode, where the comparator is off and a driven IREF flows to VSS through its off switch |
| CMP_EN, CMP | input, output | comparator enable and answer; CMP is high when the isense current is above IREF |
| CODE0 to CODE4 | input | regulator code, from trim_sar |

trim_sar (rtl/trim_sar.sv) runs on the 10 MHz tester clock. A rising TRIM_START starts the
search: the first trial is held for 104 clocks, so that it is sampled after the core's
10 us start-up, and every later one for 32, so the search ends 23.2 us after TRIM_START.
TRIM_FAIL is raised when all five answers agree, which is how a missing IREF or a target
outside the range shows. A search that ends on code 0 or 31 raises it too, since its five
answers agree. With TRIM_MODE low the code follows FUSE[4:0].

## Where things are

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols: lna, mixer, replica, regulator, comparator |
| spice/ | rfcore, embleed and the lumped inductor above the leaves |
| rtl/ | trim_sar.sv |
| bench/ | ngspice benches, the shared 27 C search (search27.inc), the short LO run and the held LO of the AC benches (lorun.inc, lohold.inc), the top bench (top.sh and its decks), the gm fT / ID sweep |
| signoff/ | embleed.toml, the locked limits (embleed.limits.toml), the pending list, and the crossed corners (crossed/, run by `make crossed`, outside CI) |
| tests/ | trim_sar's Icarus test, the sweep reduction's tests, and planted faults in faults/ |
| doc/ | sizing note, design review, design failures, crossed corners, plots |

## Run time

Each bench run is one single-threaded ngspice process (the top bench four in a row). The
times below are the wall times of the runs in the sign-off that made the table above, on
the 8-core machine, which ran up to a dozen of them at once. `make check` took 614 s in
all, sign-off and tests.

| bench | tt | ss_cold | ff_hot | what costs |
|---|---|---|---|---|
| top | 491 s | 442 s | 525 s | 500 ns of tones at a fixed 8 ps step with trim_sar in Icarus |
| conv | 291 s | 287 s | 305 s | 700 ns of tones at a fixed 8 ps step |
| noise | 15 s | 11 s | 8 s | |
| stab | 10 s | 8 s | 6 s | |
| cmp | 9 s | 11 s | 9 s | |
| match | 10 s | 8 s | 4 s | |
| start | 7 s | 7 s | 7 s | |
| loop | 5 s | 5 s | 4 s | |
| trim | 4 s | 4 s | 3 s | each run; 3 temperatures a corner, and 60 mismatch runs at tt |
