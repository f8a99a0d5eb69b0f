embleed datasheet
=================

embleed is a 2.4 GHz receive front end for a body-area radio, built on IHP SG13G2 with
sg13_lv MOS only. It takes a 2.44 GHz signal from a 50 ohm antenna port and gives a
differential 10 MHz IF with about 25 dB of conversion gain, from 0.40 mW at 1.2 V. It is
delivered as a hard macro whose LNA supply is trimmed once at production test.

Design
------

::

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
 IREF (tester) ---------------------------> comparator --CMP--> trim_sar
 CLK, RST_N, TRIM_START, TRIM_MODE, FUSE[4:0] --------------------^   |--> CODE[4:0], TRIM_DONE, TRIM_FAIL

The LNA is a self-biased CMOS inverter of eight unit cells (each an NMOS of 4.8 um and a
PMOS of 9.6 um, both 0.25 um long). An rsil feedback resistor from output to NMOS gate sets
the NMOS bias, and a cap_cmim capacitor splits the two gates so that the PMOS gate can take
its bias from the replica. The input is matched to 50 ohm by a capacitive divider and the
13.3 nH series gate inductor. The inverter runs in moderate inversion at about 150 uA.

The LNA drives a single-balanced current-bleeding mixer. Its transconductor is a second
inverter on the LNA output: eight NMOS units, self-biased through an rsil resistor, and
four PMOS units whose gates take vbp from the replica. The PMOS half is the bleeder. It
supplies most of the NMOS current at rest, so the switching pair carries only 46 to 60 uA and
sits near threshold under the LO. A slow servo holds the pair's average current at a
target taken from the replica. It compares the IF common-mode drop with a reference drop
and drives vblo, the bias of the switch gates, so that the gain moves little from 3 dB
below to 3 dB above 0 dBm of LO. The IF loads are 9 kohm rppd resistors on VLNA, which give
about 5.6 kohm of IF impedance at 10 MHz with the specified 2 pF on each pin.

The LO coupling is on chip. Each LO pin has 3 kohm to VSS and 0.6 pF in series to its
switch gate, and the gate has 0.3 pF to vblo and its DC from vblo through 2 kohm. The gate
so takes about 0.6 of the source's open-circuit LO through a divider of about 270 ohm,
which a 50 ohm source, a DC block of 10 pF or more, or a floating balun hardly changes,
and the servo's compensation (3 pF on vblo) does not depend on what drives the pins.

The LNA, the mixer and the replica run from VLNA, which a small regulator makes from VDD.
The regulator is a five-transistor OTA with a PMOS pass device and a 5-bit rppd feedback
string, and it spans 0.740 to 0.988 V in 8 mV steps from the 0.6 V reference on VREF. A
one-eighth-scale replica of the LNA unit, diode-connected on VLNA, sets the PMOS gate bias
(vbp) of the LNA, the bleeder and two isense copies that sit in the LNA's own row. At
production test a comparator compares isense with a tester current on IREF, and the trim
logic (trim_sar) searches the code at 27 C for which the LNA draws 150 uA. The code is then
burnt into fuses. The trim takes out process and the replica's and regulator's offsets, so
the LNA current stays within 142 to 159 uA at 27 C over corners and mismatch, against 59 to
352 uA untrimmed.

LNA, mixer and replica are drawn as one cell (rfcore), extracted with Magic (capacitance
only) and simulated in every bench. The gate inductor is a lumped model with a Q of 10 and
is not part of the drawn core, nor are the regulator and comparator, which are still
schematics. When placing the macro, note that the inductor must be provided between RFIN
and the core with at least that Q. The LO source may be DC-coupled at 0 V, DC-blocked, or
floating.

Pins
----

=============== ======== ========= ==================================================================
pin             block    direction function
=============== ======== ========= ==================================================================
VDD, VSS        embleed  supply    1.08 to 1.32 V
VREF            embleed  input     0.6 V reference for the regulator
EN              embleed  input     regulator enable, VDD logic level
RFIN            embleed  input     RF input, 50 ohm through the 13.3 nH gate inductor, DC-blocked on
                                   chip
LOP, LON        embleed  input     LO in antiphase, 0 dBm per pin (0.632 V peak open-circuit from
                                   50 ohm). 3 kohm to VSS and 0.6 pF in series to the switch gate
                                   on chip; 1.97 kohm in parallel with 0.22 pF at 2.43 GHz at tt
                                   with the LO at rest, 1.8 to 2.1 kohm and 0.20 to 0.24 pF over
                                   the corners (servo bench)
IFP, IFN        embleed  output    differential IF, 9 kohm loads on VLNA, for 2 pF per pin
IREF            embleed  input     tester current during trim, 38.63 uA, and none in mission mode
CMP_EN          embleed  input     comparator enable, from trim_sar
CMP             embleed  output    high when isense is above IREF, to trim_sar
CODE0 to CODE4  embleed  input     regulator code, from trim_sar
CLK             trim_sar input     tester clock, 10 MHz
RST_N           trim_sar input     asynchronous reset, active low
TRIM_START      trim_sar input     a rising edge starts the search, in trim mode only
TRIM_MODE       trim_sar input     high puts the search result on CODE, low puts FUSE on CODE
FUSE[4:0]       trim_sar input     fused code
CODE[4:0]       trim_sar output    regulator code, to CODE0 to CODE4 and to the tester
CMP_EN          trim_sar output    high while the search runs, and low whenever TRIM_MODE is low
TRIM_DONE       trim_sar output    high when the search has ended
TRIM_FAIL       trim_sar output    high when all five answers agreed (IREF missing, or the target
                                   outside the code range)
=============== ======== ========= ==================================================================

Operating conditions
--------------------

======================= ================================ =====================================
condition               value                            note
======================= ================================ =====================================
VDD                     1.08 to 1.32 V                   1.2 V typical
temperature             0 to 50 C                        trim at 27 C
VREF                    0.6 V
RF                      2.40 to 2.48 GHz, 50 ohm source  benches at 2.44 GHz, -60 and -40 dBm
LO                      RF less 10 MHz, 0 dBm per pin    3 dB below to 3 dB above; two
                                                         50 ohm sources DC-coupled at 0 V
                                                         or through 10 pF or more, or one
                                                         floating source behind 100 ohm
IF load                 2 pF from each pin to VSS
IREF                    38.63 uA into the pin            during trim only
CLK                     10 MHz                           during trim only
======================= ================================ =====================================

Electrical characteristics
--------------------------

The operating range is ss to ff, 1.08 to 1.32 V and 0 to 50 C, and the part runs with the
code that the trim found at 27 C at its own process and supply. Every bench first finds
that code, as trim_sar does, and then measures at the corner with it. Min and max below
are over nine corners:

============================ ======= ====== ====== ========= ========== =====================
corner                       process VDD    temp   resistors capacitors run
============================ ======= ====== ====== ========= ========== =====================
tt                           tt      1.2 V  27 C   typical   typical    CI of 24cc279
ss_cold                      ss      1.08 V 0 C    wcs       wcs        CI of 24cc279
ff_hot                       ff      1.32 V 50 C   bcs       bcs        CI of 24cc279
ff_cold                      ff      1.32 V 0 C    bcs       bcs        ``make crossed``
ss_hot                       ss      1.08 V 50 C   wcs       wcs        ``make crossed``
ff_low                       ff      1.08 V 50 C   bcs       bcs        ``make crossed``
ss_high                      ss      1.32 V 0 C    wcs       wcs        ``make crossed``
tt_res_wcs_cap_bcs           tt      1.2 V  27 C   wcs       bcs        ``make crossed``
tt_res_bcs_cap_wcs           tt      1.2 V  27 C   bcs       wcs        ``make crossed``
============================ ======= ====== ====== ========= ========== =====================

The first three are the locked corners of sign-off. Their figures come from ``signoff run
signoff/embleed.toml`` in the clean-clone CI run of revision 24cc279. The other six come
from one ``make crossed`` run on revision 7a6d195 with the same limits (Crossed corners,
section "Running them"). Between the two revisions only the documents and the way three
bench scripts read the search's code changed, and the points that both runs share gave the
same figures. The clean-clone CI run of df1c0a8 gave every row of the circuit the same
figures as that of 24cc279. Typical is tt. Rows
measured at several points of a corner (temperature, supply, LO drive) count every point.
Mismatch rows take 20 fixed-seed samples at each locked corner, and the crossed run has
none. The model rows come from the locked corners alone, in the CI run of fa68e5f, because
the model was refitted after 24cc279 and the model bench was not run at the other corners.
The transistors' two-tone intercepts come from ``make twotone`` (doc/twotone.txt).
"Extracted" means the extracted rfcore with the regulator and comparator schematics.

The circuit has changed once since those runs. The LO servo's output mirrors are now two
to one with 3 pF on vblo, where they were three to one with 5 pF, which takes about 4.6 uA
off the mixer. The clean-clone CI run of fa68e5f met every row that was met before. At
the locked corners it moved the conversion gain by at most 0.06 dB (21.06 against 21.12 dB
at ff, 0 C and 1.08 V), the pair current by at most 0.9 uA, the
current from VDD by 4.5 to 6.1 uA down, the LO-level and LO-source gain distances by at most
0.012 dB, and the servo's margin at rest up to 54.2 degrees and its step overshoot down to
8.9 % at ss_cold. The tables in this section have not been redone from that run or from a
new crossed run, except the model and two-tone rows and the budget shares under Supply
current.

The drawn core's Metal1 vss strap under the LNA row now runs over the row's last via pad,
which lowers the extracted capacitance from lna_out to vss by 0.0016 fF. The clean-clone CI
run of ce0f426, the README's table, met the same rows as that of fa68e5f; at the locked
corners it moved the conversion gain by at most 0.004 dB, the model's distances from the
transistors by at most 0.004 dB, and the servo's step overshoot at ss_cold from 8.9 to
8.4 %. The tables in this section have not been redone from that run either.

.. list-table::
   :header-rows: 1
   :widths: 30 14 8 8 8 6 12 14

   * - parameter
     - specification
     - min
     - typ
     - max
     - unit
     - netlist
     - bench
   * - Conversion gain, RFIN to IFP - IFN, -60 dBm
     - at least 20
     - 21.12
     - 23.48
     - 24.97
     - dB
     - extracted
     - conv
   * - Gain change at -40 dBm against -60 dBm
     - at most 1
     - 0.033
     - 0.040
     - 0.053
     - dB
     - extracted
     - conv
   * - LNA noise figure at 2.44 GHz (.noise, mixer as load)
     - at most 7
     - 4.87
     - 5.05
     - 5.32
     - dB
     - extracted
     - noise
   * - Mixer noise figure, an estimate (.noise, LO held at its bias)
     - none
     - 13.05
     - 13.50
     - 14.06
     - dB
     - schematic of the mixer
     - noise
   * - Worst S11, 2.40 to 2.48 GHz
     - at most -7 (stretch -10)
     - -22.05
     - -16.62
     - -12.68
     - dB
     - extracted
     - match
   * - LNA current at 27 C after trim
     - 120 to 180
     - 148.2
     - 149.9
     - 153.6
     - uA
     - extracted
     - trim
   * - LNA current at 27 C after trim, 20 mismatch samples a locked corner
     - 120 to 180
     - 142.0
     -
     - 158.2
     - uA
     - extracted
     - trim
   * - LNA current at 0 C and 50 C, code found at 27 C
     - 85 to 250
     - 114.5
     - 116.0, 182.4
     - 185.4
     - uA
     - extracted
     - trim
   * - LNA current at 0 C and 50 C, mismatch samples at the locked corners
     - 85 to 250
     - 109.4
     -
     - 192.8
     - uA
     - extracted
     - trim
   * - Regulator phase margin, LNA, replica and mixer as load
     - at least 50
     - 83.6
     - 89.8
     - 97.1
     - deg
     - extracted
     - loop
   * - VLNA within 1 % of final after EN
     - at most 2
     - 0.19
     - 0.43
     - 0.95
     - us
     - extracted
     - start
   * - Total power from VDD, LO running
     - at most 0.82 (tt)
     - 0.350
     - 0.395
     - 0.537
     - mW
     - extracted
     - conv, servostep
   * - Current from VDD, LO running
     - budget 340 (tt)
     - 265.2
     - 329.1
     - 406.8
     - uA
     - extracted
     - conv, servostep
   * - Whole circuit: trim_sar trims, then conversion gain with the fused code
     - at least 20
     - 21.73
     - 23.90
     - 25.31
     - dB
     - extracted
     - top
   * - Two-tone input IP3, locked corners (model)
     - stretch, at least -27
     - -15.44
     - -14.71
     - -14.71
     - dBm
     - model
     - model
   * - Two-tone input IP3, locked corners (transistors, mean of the two products)
     - none
     - -14.89
     - -14.00
     - -14.00
     - dBm
     - extracted
     - twotone
   * - Model conversion gain against a transistor run that the fit does not read
     - stretch, at most 1 (tt), and at most 1 (the project's own row, ss_cold and ff_hot)
     - 0.011
     - 0.110
     - 0.110
     - dB
     - model and extracted
     - model
   * - Model conversion gain, locked corners
     - at least 20 (the project's own row)
     - 23.16
     - 23.54
     - 23.84
     - dB
     - model
     - model

Over the range the conversion gain is least at ff and 0 C, 21.12 dB at 1.08 V and
21.20 dB at 1.32 V (ff_cold), and greatest at ss and 50 C, 24.97 dB (ss_hot). The worst
S11 is -12.68 dB at ss_hot, and the LNA noise figure is highest, 5.32 dB, at tt with
resistors bcs and capacitors wcs. The specification holds total power and the 340 uA
budget at tt alone. Their min and max here take in every corner and the servostep bench's
point at 50 C and 1.32 V (see Supply current).

The rows below are not in the specification but are what an integrator tends to ask. They
come from the same two runs, and the logic rows from the CI run alone, where no SPICE
corner applies.

.. list-table::
   :header-rows: 1
   :widths: 30 14 8 8 8 6 12 14

   * - parameter
     - limit
     - min
     - typ
     - max
     - unit
     - netlist
     - bench
   * - Stability factor mu, RFIN to lna_out, 0.1 to 10 GHz
     - at least 1
     - 1.016
     - 1.039
     - 1.059
     -
     - extracted
     - stab
   * - Self-biased nodes settled after EN
     - at most 10
     - 1.07
     - 1.40
     - 1.86
     - us
     - extracted
     - start
   * - Gain change over LO from 3 dB below to 3 dB above 0 dBm
     - at most 1
     - 0.03
     - 0.12
     - 0.22
     - dB
     - extracted
     - lopair
   * - Switching pair's average current, LO at 0 dBm
     - 40 to 80
     - 46.3
     - 51.3
     - 57.5
     - uA
     - extracted
     - conv
   * - Switching pair's average current, LO from 3 dB below to 3 dB above 0 dBm
     - 40 to 80
     - 45.2
     -
     - 60.4
     - uA
     - extracted
     - lopair
   * - LO servo phase margin, LO at rest
     - at least 50
     - 52.3
     - 61.5
     - 70.3
     - deg
     - extracted
     - servo
   * - LO servo settling after a 0 dBm LO starts (vblo 1 %, pair 2 %)
     - at most 0.35
     - 0.202
     - 0.276
     - 0.342
     - us
     - extracted
     - servostep
   * - LO servo overshoot after a 1 % and a 2 % step of its target, LO running
     - at most 10
     - 0.4
     - 4.7
     - 11.5
     - %
     - extracted
     - servostep
   * - Gain with the LO through 10 pF or 100 pF DC blocks or from a floating source, distance from DC-coupled
     - at most 1
     - 0.01
     - 0.13
     - 0.14
     - dB
     - extracted
     - lopair
   * - Switching pair's average current with those LO sources
     - 40 to 80
     - 46.2
     - 51.3
     - 57.5
     - uA
     - extracted
     - lopair
   * - Switches' peak VGS and VGD, LO 3 dB above 0 dBm, running
     - at most 1.32
     - 0.56, 0.78
     -
     - 0.65, 0.83
     - V
     - extracted
     - lopair
   * - Switches' peak VGS and VGD over LO start, stop and restart, +3 dBm
     - at most 1.32
     - 0.80, 0.80
     -
     - 0.98, 0.97
     - V
     - extracted
     - lostart
   * - Switches' peak gate to VSS over LO start, stop and restart, +3 dBm
     - at most 1.32 (open)
     - 1.18
     - 1.31
     - 1.46
     - V
     - extracted
     - lostart
   * - Conversion gain at ff and 0 C, code found at 27 C, 1.08 and 1.32 V
     - at least 21
     - 21.12
     -
     - 21.20
     - dB
     - extracted
     - conv
   * - Current from VDD at 50 C and 1.32 V, LO running
     - none
     - 386.0
     -
     - 406.8
     - uA
     - extracted
     - servostep
   * - Comparator trip against isense at the code found at 27 C
     - at most 3
     - 0.07
     -
     - 0.18
     - %
     - extracted
     - cmp
   * - isense with the comparator off (CMP_EN low)
     - at most 10
     - 0.000
     -
     - 11.645
     - pA
     - extracted
     - cmp
   * - Code found at 27 C
     -
     - 2
     - 15
     - 29
     -
     - extracted
     - trim
   * - Code found at 27 C, mismatch samples at the locked corners
     -
     - 1
     -
     - 30
     -
     - extracted
     - trim
   * - Failed checks of the logic bench around the model (9 listed misses apart)
     - 0
     -
     - 0
     -
     -
     - RTL and model
     - logic
   * - trim_sar outputs unknown after reset
     - 0
     -
     - 0
     -
     -
     - RTL
     - reset
   * - trim_sar routing violations, stock OpenROAD flow
     - 0
     -
     - 0
     -
     -
     - layout of trim_sar
     - flow
   * - trim_sar worst setup and hold slack, slow and fast, 5 % derate
     - at least 0
     -
     - 4.741, 0.099
     -
     - ns
     - layout of trim_sar
     - flow

Three of these rows fail inside the operating range, at corners outside the locked ones
(Crossed corners, section "Results"). The LO servo overshoots by up to 11.5 % after its
target steps, against 10 %, at ss_hot (also 10.9 % at tt with resistors wcs and
capacitors bcs, and 10.2 % at ss_high). isense with the comparator off reaches 11.6 pA at
ss_hot, against 10 pA. The switch gate reaches 1.45 V to VSS as the LO starts at ss_high
and 1.42 V at ss_hot, which is the item already open at ss_cold. Our own 21.5 dB margin
row on the conversion gain, which is not in these tables, reads 21.20 dB at ff_cold.

Supply current
~~~~~~~~~~~~~~

At tt, 1.2 V and 27 C with the LO running, the current divides into the specification's
shares as follows (conv, through 0 V probes on the core's supply pins, clean-clone CI run
of fa68e5f). The mixer's share takes in the transconductor, the bleeder, the switching
pair, the IF loads and the LO servo.

=================================== ============ ===========
share                               current (uA) budget (uA)
=================================== ============ ===========
LNA and replica                     169.3        170
mixer                               147.9        150
regulator, comparator and biases    7.4          20
total from VDD                      324.6        340
=================================== ============ ===========

The current from VDD with the LO running rises with temperature, because the trimmed
currents do, and moves little with the supply, which the regulator takes up. It is
highest at 50 C and 1.32 V, where the servostep bench reads it at each corner's process
and passives (row supply_current_worst). The most found anywhere in the range is
406.8 uA, or 0.537 mW, at tt with resistors bcs and capacitors wcs, 50 C and 1.32 V (crossed
run). The least is 265.2 uA at ss, 0 C and 1.32 V. These figures and the table below
predate the servo's present output stage, which took 4.5 uA off at tt (329.1 in the table),
5.1 uA at ss, 50 C and 1.32 V (381.5 uA) and 6.1 uA at ff there (395.9 uA) in the CI run of
fa68e5f. The crossed corners have not been run again.

========================== ====== ===== ============ ========== ========= ===================
process and passives       VDD    temp  current (uA) power (mW) bench     run
========================== ====== ===== ============ ========== ========= ===================
tt, res bcs, cap wcs       1.32 V 50 C  406.8        0.537      servostep crossed
ff, bcs                    1.32 V 50 C  402.0        0.531      servostep CI and crossed
ff, bcs                    1.08 V 50 C  396.8        0.429      conv      crossed (ff_low)
ss, wcs                    1.08 V 50 C  391.3        0.423      conv      crossed (ss_hot)
ss, wcs                    1.32 V 50 C  386.6        0.510      servostep CI and crossed
tt, res wcs, cap bcs       1.32 V 50 C  386.0        0.510      servostep crossed
tt, res bcs, cap wcs       1.2 V  27 C  339.8        0.408      conv      crossed
tt                         1.2 V  27 C  329.1        0.395      conv      CI
tt, res wcs, cap bcs       1.2 V  27 C  321.3        0.386      conv      crossed
ff, bcs                    1.32 V 0 C   267.1        0.353      conv      crossed (ff_cold)
ss, wcs                    1.32 V 0 C   265.2        0.350      conv      crossed (ss_high)
========================== ====== ===== ============ ========== ========= ===================

Note that the specification's 340 uA is a budget at tt. At 50 C every process draws more
than that. CI did not read the current at ss_cold and ff_hot themselves, because that row
holds at tt only.

LO interface
~~~~~~~~~~~~

The LO reaches the switch gates through the on-chip coupling (see Design), so the pins
need only an antiphase pair at 2.43 GHz. The reference drive, which every LO bench uses, is
two 50 ohm sources in antiphase, DC-coupled at 0 V, each at 0 dBm (0.632 V peak
open-circuit). The benches run the drives below as well. lopair runs each one beside a
DC-coupled 0 dBm copy of the macro in the same run and reports the distance between their
gains. lostart starts the LO at 3 dB above 0 dBm, stops it after 300 ns and starts it again
300 ns later, and servostep runs the DC-coupled and the floating LO.

====================================================== ================= ==================
LO drive                                               peak per pin,     benches
                                                       open-circuit
====================================================== ================= ==================
two 50 ohm sources, DC-coupled at 0 V, 0 dBm           0.632 V           every LO bench
the same, 3 dB below 0 dBm                             0.447 V           lopair
the same, 3 dB above 0 dBm                             0.893 V           lopair, lostart
the same through 10 pF DC blocks, 0 dBm                0.632 V           lopair
the same through 100 pF DC blocks, 0 dBm               0.632 V           lopair
floating differential source behind 100 ohm, 0 dBm     1.264 V across    lopair, servostep
                                                       the pair
each of the four sources at 3 dB above 0 dBm           0.893 V           lostart
====================================================== ================= ==================

Over the nine corners of the tables above, the pins need and tolerate the following.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 8 12 10

   * - quantity
     - min
     - typ
     - max
     - unit
     - limit
     - bench
   * - Gain change at 3 dB below and above 0 dBm, against 0 dBm in the same run
     - 0.03
     - 0.12
     - 0.22
     - dB
     - at most 1
     - lopair
   * - Gain change with 10 pF or 100 pF DC blocks or the floating source, against DC-coupled
     - 0.01
     - 0.13
     - 0.14
     - dB
     - at most 1
     - lopair
   * - Switching pair's average current, LO from 3 dB below to 3 dB above 0 dBm
     - 45.2
     -
     - 60.4
     - uA
     - 40 to 80
     - lopair
   * - Switching pair's average current with the DC blocks or the floating source
     - 46.2
     - 51.3
     - 57.5
     - uA
     - 40 to 80
     - lopair
   * - LO pin impedance at 2.43 GHz with the LO at rest, parallel R
     - 1.77
     - 1.97
     - 2.17
     - kohm
     -
     - servo
   * - LO pin impedance at 2.43 GHz with the LO at rest, parallel C
     - 0.20
     - 0.22
     - 0.24
     - pF
     -
     - servo
   * - LO servo settling after a 0 dBm LO starts
     - 0.202
     - 0.276
     - 0.342
     - us
     - at most 0.35
     - servostep
   * - Switches' peak VGS and VGD, running at 3 dB above 0 dBm
     - 0.56, 0.78
     -
     - 0.65, 0.83
     - V
     - at most 1.32
     - lopair
   * - Switches' peak VGS and VGD over the start, stop and restart at 3 dB above 0 dBm
     - 0.80, 0.80
     -
     - 0.98, 0.97
     - V
     - at most 1.32
     - lostart
   * - Switches' peak gate to VSS over the start, stop and restart at 3 dB above 0 dBm
     - 1.18
     - 1.31
     - 1.46
     - V
     - at most 1.32 (open)
     - lostart

The gain holds within 0.22 dB of the 0 dBm copy in the same run from 3 dB below to 3 dB
above, and within 0.14 dB with each of the sources, and the servo keeps the pair within
its window. Note that lopair's gain reading itself moves by about 0.35 dB from run to run
at a corner (Crossed corners, section "Operating points"), which the distance within one
run cancels. In steady running the switches see well under 1.32 V. When an LO at 3 dB
above 0 dBm starts, its first crests take the gate above 1.32 V to VSS at the slow
process, because the servo holds vblo at its ceiling while the LO is off. This holds for every source and is open (see "Where the design
departs from its intent"). The IF is valid once the servo has settled, within 0.35 us of
a 0 dBm LO starting. An LO 3 dB above 0 dBm takes longer than that at ss_cold, because
vblo has further to fall from its ceiling; the servostep bench runs a 0 dBm LO only, so
no run gives a settling time for that level.

No run covers an LO frequency other than 2.43 GHz, a DC level other than 0 V on
DC-coupled pins, a level outside 3 dB either side of 0 dBm, a DC block under 10 pF, or a
single-ended LO on this circuit, so none of them is specified.

Curves
------

The curves come from ``make curves``, which runs the four sweep benches of
signoff/curves/curves.toml (the sign-off configuration with those benches added) into
build/curves, runs the model bench at tt, and draws the plots with bench/curves_plot.py.
The plots below, except the two-tone curve, come from the ``make curves`` run on the
working tree of revision 4d0efa4,
on the extracted core as it was then: before the LO coupling moved on chip, the IF loads
became 9 kohm and the extraction took pre_layout=1. They have not been redrawn for the
present circuit, so their figures are those of 4d0efa4 and differ from the table above. Every point uses the code found at 27 C at
its own process and supply (15, 29 and 2 at tt, ss_cold and ff_hot).

.. image:: img/curve_gain.png

Conversion gain at tt against the LO level per pin (left, RF at -60 dBm, 27 C) and against
temperature (right, LO at 0 dBm). The LO sweep rises in 3 dB steps within one transient,
so the servo has 300 ns to settle after each step. At 0 dBm the sweep reads 24.92 dB, as
the conv bench does. The gain is 0.27 dB lower at 3 dB below 0 dBm and 0.18 dB higher at
3 dB above. At 6 dB below it is 0.74 dB lower, because the servo still keeps 46 uA in the
pair there. At 6 dB above, the switches see at most 0.93 V from gate to source and 1.16 V
from gate to drain, within the 1.32 V rating. Against temperature the gain rises from
23.2 dB at 0 C to 26.1 dB at 50 C, because the trimmed currents follow temperature. The
current from VDD goes from 266 uA at 0 C to 397 uA at 50 C.

.. image:: img/curve_s11.png

S11 at RFIN from 2 to 3 GHz at the three corners, with the LO pins held at the DC level
that gives the switching pair its average current under a running LO. The band is shaded
and the specification's -7 dB and the stretch -10 dB are dashed and dotted. The match is
centred above the band (at 2.52 GHz at tt, 2.48 GHz at ss_cold and 2.56 GHz at ff_hot),
so the worst point in the band is 2.40 GHz at every corner, with -14.0, -16.6 and
-11.8 dB as in sign-off.

.. image:: img/curve_lna_current.png

LNA current against temperature with the code found at 27 C (solid) and at mid code 16
without trim (dashed), at each corner. The grey bars are the specification's windows.
Trimmed, the three corners stay within 7 uA of one another from 0 to 50 C, between 115.7
and 185.0 uA. At code 16 they spread from 43 uA (ss_cold at 0 C) to 372 uA (ff_hot at
50 C).

.. image:: img/curve_iip3.png

Two-tone test at tt, with tones at 2.440 and 2.442 GHz of equal available power from 50 ohm
and the LO at 2.43 GHz and 0 dBm per pin, on the transistors (filled) and on the
real-number model (open). Every IF tone and product is referred to the IF response at
10 MHz, measured by .ac of the IF impedance with the LO at rest, so the IF pole does not
show as a difference between the products (at tt the response at 14 MHz is 1.53 dB below
that at 10 MHz, and at 8 MHz 0.75 dB above). The transistor figures come from ``make
twotone``, which runs bench/twotone.sh at the three corners on the extracted core with the
code found at 27 C and writes doc/twotone.txt. The figures below are from its run on
revision 7fd9b48 (build/twotone), whose circuit is that of fa68e5f. Lines
of slope 1 and 3 are fitted to -41, -38 and -35 dBm per tone, where the products rise 2.96
to 3.13 dB per dB, the IF tones 0.97 dB per dB, and the products stand at least 50.4 dB above
a run with the tones off.

======= ============================= ============================= ======
corner  IIP3, lower product           IIP3, upper product           mean
        (2f1 - f2, 8 MHz IF), dBm     (2f2 - f1, 14 MHz IF), dBm    dBm
======= ============================= ============================= ======
tt      -12.7                         -15.3                         -14.0
ss_cold -14.1                         -15.6                         -14.9
ff_hot  -12.0                         -16.0                         -14.0
======= ============================= ============================= ======

The model's points come from the model bench at tt in the ``make model-params`` run of
7fd9b48 (build/model_params), whose fit reads no two-tone run: its tanh limit is fitted to
the gain drops at -35 and -30 dBm in single-tone transients at two codes other than the
found one. It prints an intercept (iip3_dbm) of -14.71 dBm at tt, 0.7 dB below the
transistors' mean, -15.44 dBm at ss_cold (0.6 dB below) and -15.02 dBm at ff_hot (1.0 dB
below). The model's only third-order term is the LNA's tanh limit, which has no memory, so
its two products are equal and it cannot show the spread between them. The model bench
prints the recorded transistor intercepts beside its own at each corner (fit.py reads
doc/twotone.txt and refuses it if its products do not rise about 3 dB per dB). The plot
was drawn by bench/curves_plot.py from that run's tt twotone.txt and doc/twotone.txt, as
``make curves`` draws it.

The two products differ because the mixer's LO servo follows the 2 MHz beat of the tones.
At tt the pair's average current carries 0.94 uA at 2 MHz at -35 dBm per tone, and vblo
3.7 mV, rising 2 dB per dB from 0.94 mV at -41 dBm. The servo's answer modulates the
mixer's gain at the beat, which adds a third-order term with its own phase to the LNA's.
It adds to one product and partly cancels in the other. We showed this by rerunning the
-35 dBm window at tt by hand with one change to the bench each time. With 1 nF from vblo
to ground, which holds vblo through the beat (0.02 mV left), the products fell from -56.3
and -51.4 dBm to -59.8 and -59.9 dBm, within 0.1 dB of each other. With VLNA held by 1 uF
they stayed 6.2 dB apart (-57.4 and -51.1 dBm). With the IF capacitors cut to 0.2 pF, so
that 14 MHz lies 0.09 dB below 10 MHz, they stayed 3.7 dB apart (-53.6 and -49.9 dBm). The
supply and the IF pole therefore do not set the difference, and what is left with vblo held
(the LNA's own AM-PM among it) is within 0.1 dB at this level. At -45 dBm with vblo held
the products came out at -85.0 and -92.0 dBm. The upper one is 18 dB above the floor
there, so that case is not resolved. The servo's share depends on the tone spacing against
the servo loop's bandwidth, and only the 2 MHz spacing has been run.

.. image:: img/rfcore_layout.png

The drawn core, rfcore (300 x 105.6 um), drawn from build/layout/rfcore.gds by
layout/rfcore.py. From left to right: the LNA with the replica and the isense copies in
its rows, the mixer's signal core, and the LO servo.

Real-number model
-----------------

model/embleed_rx.sv is a real-number SystemVerilog model of the macro for receiver
testbenches. It runs in Icarus Verilog (``iverilog -g2012``), and each corner's parameters
come as an override list in model/corners, which ``make model-params`` writes from the
model bench's fit at that corner:

.. code-block:: systemverilog

   embleed_rx #(
   `include "model/corners/tt.svh"
   ) rx (.en(en), .code(code), .temp_c(temp_c), .iref_ua(iref_ua), .cmp_en(cmp_en),
         .cmp(cmp), .i_lna_ua(i_lna_ua), .rf_source(rf_source), .lo(lo), .if_out(if_out),
         .rf_pin_v(rf_pin_v), .vlna_v(vlna_v));

============ ========= ================================================================
port         direction meaning
============ ========= ================================================================
en           input     regulator enable
code         input     regulator code
temp_c       input     die temperature, C
iref_ua      input     tester current into IREF, uA
cmp_en       input     comparator enable
cmp          output    high when isense (about a quarter of the LNA current) exceeds IREF
i_lna_ua     output    LNA current, uA
rf_source    input     open-circuit voltage of the 50 ohm source on RFIN, V
lo           input     LO waveform, of which only the sign is used
if_out       output    IFP less IFN, V
rf_pin_v     output    voltage on RFIN, V
vlna_v       output    regulator rail, V
============ ========= ================================================================

The rail is a cubic in the code with a temperature term, fitted to the regulator at ten
codes and at 0, 27 and 50 C. The LNA current is exp of a polynomial in the rail (cubic)
and the temperature (quadratic), fitted to the same grid on the extracted core, and cmp
compares the fitted isense share of it with IREF.

On the RF side every parameter follows the rail (so the code) and the temperature. With
x the rail less 0.864 V and t the temperature less 27 C, each small-signal quantity below
is a surface, a quartic in x whose constant, linear and square terms move with t (c0 + c1 x
+ c2 x\ :sup:`2` + c3 x\ :sup:`3` + c4 x\ :sup:`4` + (c5 + c6 x + c7 x\ :sup:`2`) t + c8
t\ :sup:`2`), fitted to .ac and .noise runs of the extracted core with the LO at rest, at
codes 0, 8, 16, 24, 31 and the found code, each at 0, 27 and 50 C:

================ ==================================================================
surface          quantity
================ ==================================================================
input_ratio      RFIN over the source's open-circuit voltage at 2.44 GHz
lna_gain_db      lna_out over RFIN at 2.44 GHz
mixer_gm_db      the pair's RF current (what reaches the IF capacitors) over lna_out
if_kohm          IF load from IFP to IFN at DC, from the IF impedance at 10 MHz
if_pole_mhz      IF pole, from the same impedance's phase
nf_lna_db        LNA noise figure at 2.44 GHz by .noise, mixer attached
if_noise_db      noise from IFP to IFN at 10 MHz with the LO at rest
================ ==================================================================

The source voltage is divided by input_ratio and amplified by the LNA into a tanh limit at
lna_out. The sign of the LO then steers the pair's RF current into half the IF load, which
gives 2/pi of the current times half the load at the IF, and the IF pole follows. Two
things the grid at rest can't give come from transients with the LO running: three codes
either side of the found code at the corner's temperature (code 31 where that is nearer),
each at -60, -35 and -30 dBm, and the upper one again at the far end of the temperature
range at -60 dBm alone. The running factor is the chain's gain under the LO over the
estimate at rest (the LNA's gain also changes once the pair switches), a plane c0 + c1 x +
c2 t through the three points. The saturation level of the tanh fits the gain drops at
-35 and -30 dBm, and is a line c0 + c1 x through the two points at the corner's
temperature, so compression follows the temperature only through the LNA's gain. The far
point runs the small tone alone to keep the model bench, and the model's planted fault,
within CI's time (Design failures).

The noise figure that the model applies is the LNA's from .noise plus the mixer's share,
which is an estimate: the IF noise with the LO at rest, referred to the source through the
conversion gain. It leaves out the transconductor's noise that the running LO converts and
the noise that the switches fold, so the running part is noisier. With ``noise_on`` set,
the model adds 4kTR(F - 1) at the source, carried through the chain's gain for the signal
band, as one sample for each time point, which is held while rf_source and lo change within
it. The image band's noise, which a single-balanced mixer also brings to the IF, is not
added.

The model bench refits all of this at every corner in each sign-off. It then compares the
model's conversion gain at the found code and the corner's temperature with a conversion
run on the transistors that the fit does not read (the fit's own decks at the found code,
with the -60 dBm tone alone). ``make model-check`` does the same at 0 and 50 C at the three corners, and
model/check.txt holds its record. The two-tone test runs in Icarus with tones 2 MHz apart,
and the input IP3 is read from the third-order products at the lowest input level. A case
with the noise on checks the IF signal-to-noise ratio against the model's noise figure.

The model's own figures below come from the ``make model-params`` run of 7fd9b48
(build/model_params), the model bench at the three corners, each at the code found at
27 C and the corner's temperature. The transistor column is the held-out conversion run,
and the model's noise figure includes the mixer's estimated share.

=========================================== ======= ======= =======
figure                                      tt      ss_cold ff_hot
=========================================== ======= ======= =======
code found at 27 C                          15      29      2
codes of the fit's transients               12, 18  26, 31  0, 5
conversion gain, model (dB)                 23.54   23.16   23.84
conversion gain, transistors (dB)           23.43   23.15   23.78
model less transistors (dB)                 0.11    0.01    0.06
gain change at -40 dBm, model (dB)          -0.026  -0.031  -0.028
input IP3, model (dBm)                      -14.7   -15.4   -15.0
LNA noise figure, .noise (dB)               5.05    4.93    5.13
noise figure with the mixer estimate (dB)   13.3    14.0    12.5
noise figure from the noisy IF (dB)         13.3    14.0    12.5
running factor at the found code            1.177   1.123   1.209
largest surface miss over the grid (dB)     0.06    0.31    0.34
=========================================== ======= ======= =======

The mixer's estimated share is large, because the LNA's voltage gain from RFIN to lna_out
is only about 3.4 (10.5 dB) and the IF noise at rest (28 nV per root hertz at tt, of which
the 9.7 kohm IF load alone gives 13) is referred through it. The figure is an estimate and
not a specification row. The agreement away from the found code was read once, at tt, on a
trial fit made before e24da63 with surfaces cubic in the rail (signoff sim of the model
bench). The transients of an earlier trial at codes 9 and 21 (27 C) and 21 (0 C), which
that fit did not read, were within 0.27, 0.18 and 0.03 dB of its model.

``make model-check`` ran the model bench at each corner with the held-out conversion run
at 0 and 50 C instead, with the same fits (model/check.txt, from fa68e5f, whose working
tree differed only in the documents and in the wording of signoff/pending, which the model
bench does not read). Every case is within 0.29 dB:

======= ====== ==== ============= =================== ==========
corner  temp   code model (dB)    transistors (dB)    difference
======= ====== ==== ============= =================== ==========
tt      0 C    15   22.09         22.08               0.01
tt      50 C   15   24.55         24.39               0.16
ss_cold 0 C    29   23.16         23.15               0.01
ss_cold 50 C   29   25.24         24.95               0.29
ff_hot  0 C    2    21.02         21.14               -0.13
ff_hot  50 C   2    23.84         23.78               0.06
======= ====== ==== ============= =================== ==========

Trim at production test
-----------------------

The trim is done once per die at 27 C and at the supply that the part will run from,
because the code depends on the supply as well as the process. At ss, for example, the
search found 29 at 1.08 V and 28 at 1.32 V (trim bench, ss_hot and ss_high in the crossed
run). The tester drives the trim_sar pins and the embleed pins named below, with trim_sar's
CODE and CMP_EN wired to the macro. Times assume the 10 MHz clock. No run has trimmed at
another temperature or at a supply other than the one the part then runs from, so neither
has a tolerance here.

Each figure in the table names its source. "RTL" is rtl/trim_sar.sv. "Top bench" is the
whole-circuit bench, in which trim_sar runs in Icarus against the transistors, and its
search waveform was read with bench/search_timing.py (VLNA within 1 mV of its level in each
trial, and the time of the comparator's last change). CI is the clean-clone CI run of
24cc279 at the locked corners, and "crossed" the ``make crossed`` run at the six others.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - step
     - tester applies
     - wait
     - tester reads, pass and fail
   * - 1
     - VDD at the supply that the part will run from, 1.08 to 1.32 V. VREF 0.6 V. RF and
       LO off. EN low, RST_N low, TRIM_START low, TRIM_MODE high. CLK running at 10 MHz.
       Die at 27 C.
     -
     -
   * - 2
     - EN high.
     - VLNA is within 1 % of its level 0.19 to 0.95 us after EN, and the self-biased nodes
       within 1 % after 1.07 to 1.86 us (start bench, CI and crossed). No wait is needed
       before step 5, because trim_sar samples its first trial 102 clocks after the search
       starts (RTL).
     -
   * - 3
     - IREF 38.625 uA into the pin (2 x 18.75 uA x 1.03, half a step above the target).
     - The benches model the tester as that current with 4 or 5 Mohm and 3 pF on the pin.
     - No bench varies IREF, so its tolerance has no run behind it. The search ends on the
       highest code whose isense is below IREF, so the trimmed current follows IREF in
       proportion. At the nominal IREF the LNA drew 148.2 to 153.6 uA at 27 C over the nine
       corners, and 142.0 to 158.2 uA over the CI's mismatch samples, against the 120 to
       180 uA of the specification (trim bench). The comparator trips within 0.18 % of
       isense at the code found (cmp bench, CI and crossed).
   * - 4
     - RST_N high. It must have been low since power-up, because trim_sar's registers are
       unknown until reset, and an unknown CMP_EN leaves the comparator half on.
     -
     - TRIM_DONE and TRIM_FAIL low, CMP_EN low, and CODE at 16 (RTL).
   * - 5
     - TRIM_START rising, after RST_N and no earlier than EN.
     - trim_sar starts the search two clocks after the edge that first samples TRIM_START,
       raises CMP_EN and holds code 16 for 104 clocks. Each later trial is held for 32
       clocks. The comparator is read through two flops, so its answer is taken as it stood
       102 clocks after the search starts, and 30 clocks (3.0 us) after each later code
       change (RTL).
     - CMP_EN high.
   * - 6
     -
     - Wait at least 240 clocks (24 us) from the TRIM_START edge. TRIM_DONE rises 234
       clocks after the edge that first samples TRIM_START (RTL), 23.95 us after EN in the
       top bench at every corner, with EN at 0.1 us and TRIM_START at 0.6 us. After a code
       change VLNA is within 1 mV of its new level in 0.13 to 0.79 us, and the comparator's
       answer is final within 0.70 us, against the 3.0 us that trim_sar allows (top bench,
       crossed run, worst at ss_hot). The CI run did not keep the search waveform, so the
       locked corners have no figure here.
     -
   * - 7
     -
     -
     - Pass: TRIM_DONE high and TRIM_FAIL low. Fail: TRIM_FAIL high, which means that all
       five answers agreed because IREF was missing or the target lay outside the code
       range, or TRIM_DONE still low after the wait of step 6 (RTL). The logic bench raises
       TRIM_FAIL for a missing IREF and for a comparator stuck at either level (CI).
   * - 8
     -
     -
     - CODE[4:0], the trim code. A pass ends on 1 to 30, since codes 0 and 31 come only
       with TRIM_FAIL (RTL). The runs found 2 to 29 over the nine corners (trim bench, CI
       and crossed) and 1 to 30 over the CI's mismatch samples, so the range has no spare
       step at either end.
   * - 9
     - IREF off. Burn the fuses that drive FUSE[4:0] with the code read in step 8.
     -
     -
   * - 10
     - TRIM_MODE low.
     - None. The pin forces fuse mode without a clock (RTL).
     - CODE[4:0] equal to the burnt code, CMP_EN low.
   * - 11
     - LO at 0 dBm per pin at 2.43 GHz, RF at -60 dBm at 2.44 GHz.
     - The LO servo settles within 0.34 us of the LO starting (servostep bench, CI and
       crossed).
     - IF at 10 MHz with at least 20 dB of conversion gain. The VDD current at 1.2 V and
       27 C was 329.1 uA at tt (conv, CI), and 321.3 and 339.8 uA with the passives
       crossed at tt (conv, crossed), against the specification's 340 uA at tt. No run
       covers ss or ff at 27 C, so there is no pass window for those dies at the tester.
       Over the whole operating range the current lies between 265.2 and 406.8 uA (see
       Supply current).

In the top bench EN rose at 0.1 us, RST_N at 0.3 us and TRIM_START at 0.6 us. At each of
the nine corners trim_sar found the same code as the deck-level search (15, 29 and 2 at
tt, ss_cold and ff_hot in CI, 2, 29, 2, 28, 15 and 15 at ff_cold, ss_hot, ff_low, ss_high
and the two tt crossings in the crossed run).

Without trim the LNA current at mid code 16 spreads by more than five times over the
corners, as the table shows (trim bench, i_lna_mid_ua and i_lna_ua at 27 C, CI 24cc279).

=========== ===================== ======================== ===================== ========================
corner      code 16, nominal (uA) code 16, 20 samples (uA) after trim, nominal   after trim, 20 samples
                                                           (uA)                  (uA)
=========== ===================== ======================== ===================== ========================
ss_cold     63.4                  59.4 to 72.3             153.6                 142.0 to 155.7
tt          160.0                 152.2 to 176.1           149.9                 143.1 to 157.9
ff_hot      326.5                 313.6 to 351.6           150.8                 143.9 to 158.2
=========== ===================== ======================== ===================== ========================

Where the design departs from its intent
----------------------------------------

**The LNA is not at the peak of gm fT/ID.** The specification asks for a bias where
gm fT/ID peaks. At 150 uA the unit NMOS runs at 3.9 uA/um (gm/ID 16 /V), which gives
about 45 GHz/V of gm fT/ID against a peak of 104 GHz/V at 32 uA/um. The 0.74 to 0.99 V
rail, stacked across an inverter, cannot reach that density at any length in our sweep
(Device sizing, section "Inversion level and fT", with its gm fT/ID plot, and Design
review, case C9). fT at the bias is 4.6 GHz for the NMOS and 2.0 GHz for the PMOS, so the
LNA's gain comes mostly from the Q of its input network, and the chain's gain from the
mixer's IF load.

**The extracted netlist counts the gate capacitance at its pessimistic bound.** Magic writes
the transistors with pre_layout=0, which drops the model's own estimate of gate fringe and
overlap capacitance, and its capacitance-only extraction puts back almost none of it. The
benches simulate the extracted netlist with pre_layout=1, which may count a little of that
capacitance twice. On the core as drawn before the LO coupling moved on chip, that took the
gain at ff, 0 C and 1.08 V from 21.64 to 20.17 dB (Design failures, section "LO interface
on chip"). The true figures lie between the two bounds, and the table above is taken on
the pre_layout=1 netlist.

**The mixer's noise figure is an estimate.** ngspice has no periodic noise analysis, and
its devices make no noise in a transient. The mixer's 11.9 to 12.1 dB comes from .noise on
a schematic copy of the mixer with the LO pins held at the DC level that gives the pair
its running current. It leaves out the switching gain and the noise folded from the LO
harmonics, so it is a guide rather than a figure to design against.

**The LO servo has thin margins at ss_cold, and misses its overshoot row at three crossed
corners.** The 9 kohm IF loads, which buy the gain at ff
and 0 C, put the IF pole at about 7 MHz, inside the reach of the servo's loop. With 3 pF on
vblo and 100 fF across each sense resistor, the ss_cold corner sits close to three of our
rows at once: the phase margin at rest, the overshoot of the servo step with the LO
running, and the settling after the LO starts (the table above). A faster loop rings and
a slower one misses the settling row. A servo that senses the pair's current away from the
IF pins would take the IF pole out of the loop. Inside the operating range but outside the
locked corners the servo step overshoots by more than the 10 % of our row: 11.45 % at
ss_hot with the floating LO, 11.30 % there with the DC-coupled LO, 10.95 % at tt with
resistors wcs and capacitors bcs, and 10.21 % at ss_high (servostep, crossed run). At ss,
50 C and 1.32 V it reads 9.95 % (the servostep run of the supply row in CI).

**The switch gates see more than 1.32 V to VSS when the LO starts.** With the LO off the
servo drives vblo to its ceiling, about VLNA - 0.07 V, and the first crests of an LO that
starts at 3 dB above 0 dBm land on it before vblo slews down, up to about 1.46 V from gate
to VSS at ss_cold and 1.31 V at tt. The crossed run finds 1.45 V at ss_high and 1.42 V at
ss_hot, so the slow process exceeds the rating at both ends of the supply and of the
temperature range. The switches are in strong inversion then, and VGS and
VGD stay under 1 V, but the gate-to-bulk voltage exceeds the rating for those first crests.
A clamp on vblo at 0.757 of VLNA kept the gate within 1.29 V at every corner, but with the
LO off it took the mixer's current off VLNA, which moved the trim code and the model's
rest point, so it is not in this revision (design failures, second attempt). This is open
(signoff/pending).

**The model's RF figures hold at one operating point.** The model gives the LNA current
against code and temperature, but its gains, compression and noise figure are fitted at
the code found at 27 C and at the corner's temperature, and they do not follow the code or
temp_c inputs. Its noise is the LNA's alone, and its compression is a tanh limit fitted to
one level, -35 dBm, so its IIP3 carries about 1 dB of uncertainty (a scratch fit at -30 dBm
gave -16.3 dBm at tt against -17.3 dBm).

**The search takes 23.4 us.** The plan gave the trim search 20 us from enable. trim_sar
holds its first trial for 104 clocks so that the core has started up, and its two input
flops add two clocks, so the search ends 23.4 us after the clock edge that first samples
TRIM_START.

**The input match is centred above the band.** The S11 minimum lies at 2.48 to 2.56 GHz
over the corners, so the band's low edge sets the worst S11 (-11.8 dB at ff_hot against
the -7 dB limit and the -10 dB stretch). The margin is ample, and we have not retuned Lg
or the divider.

Two more points matter when the macro is placed. The regulator, the comparator and the
gate inductor are schematics or lumped models only, so their wiring is not in any figure
here. The trim range has no spare step at either end, since with mismatch ff_hot samples
reach code 1 and ss_cold samples code 30.
