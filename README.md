# embleed

embleed is a 2.4 GHz receive front end for the body-area radio of a skin-worn sensor
patch, on IHP SG13G2 with sg13_lv MOS only. A self-biased-inverter LNA drives a
single-balanced current-bleeding mixer, which converts 2.44 GHz to a 10 MHz IF with more
than 20 dB of conversion gain from about 0.4 mW. Both run from an on-chip rail, VLNA, that
a small regulator makes from the 1.2 V supply and that is trimmed once at production test,
at 27 C, so that the LNA draws 150 uA. It ships as a hard macro.

```
                      VDD 1.2 V
                         |
 VREF 0.6 V --->+-----------------+   VLNA 0.740 + 0.008 x code V
 EN ----------->|    regulator    |-----+--------------+-------------+
                | 5T OTA, PMOS    |     |              |             |
 CODE[4:0] ---->| pass, 5-bit rppd|  +--v--------------v-------------v---+
                +-----------------+  | rfcore                             |
                                     |  replica 1/8 --vbp, vblo-->        |
 RFIN --------- Lg 13.3 nH -------->|  LNA --lna_out--> mixer ----------->|--> IFP, IFN
                                     |                    ^ LOP, LON       |
                                     +--------------|isense|---------------+
                                                    v
 IREF (tester) ---------------------------> comparator --CMP--> trim_sar (SystemVerilog)
 CLK, RST_N, TRIM_START, TRIM_MODE, FUSE[4:0] ---------------------^   |--> CODE[4:0], TRIM_DONE, TRIM_FAIL
```

## Results

RESULTS_TABLE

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
| LOP, LON | input | LO, 0 dBm per pin in antiphase; biased on chip from vblo through about 82 kohm, so the source needs a DC block (the benches use 2 pF) |
| IFP, IFN | output | differential IF, about 5 kohm, for 2 pF per pin |
| IREF | input | tester current during trim, 38.63 uA (2 x 18.75 uA x 1.03) |
| CMP_EN, CMP | input, output | comparator enable and answer; CMP is high when the isense current is above IREF |
| CODE0 to CODE4 | input | regulator code, from trim_sar |

trim_sar (rtl/trim_sar.sv) runs on the 10 MHz tester clock. A rising TRIM_START starts the
search: the first trial is held for 104 clocks, so that it is sampled after the core's
10 us start-up, and every later one for 32, so the search ends 23.2 us after TRIM_START.
TRIM_FAIL is raised when all five answers agree, which is how a missing IREF or a target
outside the range shows. With TRIM_MODE low the code follows FUSE[4:0]. Codes 0 and 31
therefore also read as a failed search.

## Where things are

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols: lna, mixer, replica, regulator, comparator |
| spice/ | rfcore, embleed and the lumped inductor above the leaves |
| rtl/ | trim_sar.sv |
| bench/ | ngspice benches, the shared 27 C search (search27.inc), the top bench (top.sh and its decks), the gm fT / ID sweep |
| signoff/ | embleed.toml, the locked limits (embleed.limits.toml) and the pending list |
| tests/ | trim_sar's Icarus test, the sweep reduction's tests, and planted faults in faults/ |
| doc/ | sizing note, design review, design failures, plots |

## Run time

Each bench run is one single-threaded ngspice process (the top bench four in a row). The
times below are the wall times of the runs in one `signoff run signoff/embleed.toml` on
the 8-core machine, which ran up to a dozen of them at once. The whole sign-off took about
12 minutes.

| bench | tt | ss_cold | ff_hot | what costs |
|---|---|---|---|---|
| top | 619 s | 585 s | 651 s | 500 ns of tones at a fixed 8 ps step with trim_sar in Icarus |
| conv | 330 s | 320 s | 334 s | 700 ns of tones at a fixed 8 ps step |
| noise | 14 s | 11 s | 6 s | |
| stab | 10 s | 9 s | 5 s | |
| match | 9 s | 7 s | 6 s | |
| start | 8 s | 8 s | 7 s | |
| loop | 5 s | 6 s | 3 s | |
| trim | 4 s | 3 s | 2 s | each of 3 temperatures, and 60 mismatch runs at tt |
