Design failures
===============

Each failure met while building the first cut, with its cause, the fix and the run that
showed it. Runs named "scratch" were plain ngspice decks outside the project, on an ideal
supply or load, and are not repeatable from the repository.

Unit device
-----------

**fT rule not met at any L.** The plan asked for fT above four times 2.44 GHz. Counting
overlap capacitance (about 0.6 fF/um a side in the PSP model), fT at the unit's bias is
4.6 GHz for the NMOS and 2.0 GHz for the PMOS at L = 0.25 um, and below 5 GHz at every L
from 0.13 to 0.3 um (``make gmft``). The VLNA range fixes the inverter's current density,
so no choice of L or W moves it. L was chosen for the trim span alone (see the sizing
note), and the gain comes from the input network's Q and the mixer's IF load.

**ff_hot search failed, every trial high.** The first unit (NMOS 5.5 um, PMOS 11 um) drew
20.5 uA at 0.864 V instead of 18.75 uA, partly because the replica also fed the vblo
divider. The 27 C code landed on 13 at tt, 27 at ss_cold and below 0 at ff_hot, where the
search stopped with its failure message (trim bench, all three corners). The unit was
scaled to 4.8 um and 9.6 um and the vblo divider was moved to rhigh at twice the
resistance. The trim bench then found 16, 29 and 3.

LNA
---

**mu below 1.** With Rf = 8.1 kohm, mu_min was 0.927 near 0.95 GHz and below 1 from about
0.3 to 2.5 GHz (stab, tt, the mixer attached). Too little resistive feedback is left to
damp the inverter, and changing Rb, Csplit, Cin or Cshunt gave 0.875 to 0.959. Rf is now
4.1 kohm, for mu_min of 1.04 at the cost of 0.5 dB of noise figure.

**LNA gain 9.7 dB against a 12 dB budget.** With the mixer as load the inverter itself
gives 0 to 1 dB from gate to output, because fT is near 3 GHz. The input network gives
about 10 dB, and Lg's 20 ohm of series loss takes about 40 % of the power (match,
lna_gain_db, tt; 10.1 dB after the unit was scaled). The chain still meets its 20 dB at
every corner through the mixer's gain, so for now the budget split is moved rather than
the circuit.

Mixer
-----

**Pair current does not follow vblo = 0.75 vbp.** At ss_cold the pair carried 21.7 uA
under the LO and conv gave 18.4 dB. The switches turn on against the common-source node,
which tracks the NMOS threshold, so their gate bias must move about 2.4 times as far as
vbp across corners. The ratio is now 0.85, which gives 33.5 uA and 20.9 dB at ss_cold
in the sign-off run's conv, still short of the 40 uA that the plan budgets for the pair.
A bias that tracks the switch threshold would need a replica of the switch.

**A resistor shorted by placement.** The first mixer schematic put R5 on MN7's pins, and
it netlisted from cs to vss. The schematic was redrawn and the netlist checked device by
device.

**Short switches lost gain.** At L = 0.13 um the switches needed more gate bias and gave
about 3 dB less conversion gain than at 0.25 um (scratch), so they stay at 0.25 um.

Regulator and comparator
------------------------

**Phase margin 44 degrees at ff_hot, code 31.** The top leg (up to 242 kohm) and Rbot
against the feedback node's and the switches' capacitance make a pole near the crossover,
worst at code 31 (scratch, stand-in load). A 0.49 pF cap_cmim across the top leg raised
the margin to at least 79 degrees everywhere.

**36 dB of loop gain and a 4 mV offset.** With the OTA pair at L = 0.5 um in weak
inversion, drain-induced barrier lowering gave the pair an output conductance of about
1.5 per volt of drain current. The pair is now 1 um long and the mirror 2 um.

**OTA at its floor at ss_cold, code 31.** A 40 um pass device left its gate at 0.37 V with
90 mV across the OTA's input device, and the loop gain fell to 19 dB. The pass device is
now 80 um.

**LO pins at 0 V turned the switching pair off.** The LO pins take their DC from vblo on
chip, so a bench that ties them to 50 ohm at 0 V pulls the switches off. Every bench that
drives the LO now has 2 pF DC blocks, and the AC benches hold the pins at DC levels
chosen for the pair's current.

Benches and tools
-----------------

**Comparison in ngspice's control language.** In ``let``, ``>`` is output redirection,
so the first search read no answer and reported every trial high. The search uses ``gt``.
Vectors made by ``let`` also vanish with each new analysis's plot, so loop state is kept
in ``set`` variables.

**trim_sar searched 25 % fast in the top bench.** The first trial was sampled 7.4 us after
TRIM_START instead of 10.45 us, and later ones every 2.4 to 2.8 us. The clock's input
bridge had a band between two thresholds, and a time point inside it made X; Verilog takes
0 to X and X to 1 as two rising edges. The bridge now has one threshold at VDD/2, and the
search takes 23.2 us from TRIM_START.

**d_cosim does not survive a second analysis.** After ``reset`` a second transient hung,
and without it the second transient ran with "mismatched XSPICE/co-simulator input
counts: 10/0". d_cosim's outputs are also all low at an operating point. The top bench is
therefore a command bench of five ngspice runs, and each mission-mode run after the first
starts from the state that the run before it saved with ``wrnodev``, loaded as ``.ic`` lines.

**The saved state did not hold under uic.** Started with ``uic``, the tone run jumped at
its first time point (EN read 0.41 V, vbp -0.05 V) and VLNA settled back over hundreds of
nanoseconds, so the run read 191 uA in the LNA and 25.6 dB (top, tt). Without ``uic``,
ngspice holds the ``.ic`` nodes while it finds the operating point and then releases them,
and the run starts at the saved VLNA.

**The -60 dBm tone came out 1.6 dB high with a free time step.** Left to the truncation
error, a scratch copy of the conv deck gave 25.86 dB at -60 dBm and 24.15 dB at -40 dBm;
with a fixed 8 ps step the deck gave 24.26 and 24.23 dB (tt, windows 40 to 140 ns). The error is a fixed residue at 10 MHz, which only the
small tone shows. Breakpoints every 8 ps from a dummy pulse did not help (25.84 dB); we
have not found out why. Every tone measurement now runs at a fixed 8 ps step.

**The top bench read 15.9 dB with the tones 3 us after enable.** The LO pins' bias, fed
from vblo through about 200 kohm into the bench's 20 pF DC blocks, was still moving, and
the switching pair was starved. With 2 pF blocks the time constant is about 0.4 us, and
the top bench settles for 12 us before it saves the state.

**conv measured while the LO was still pulling VLNA down.** The LO starts with the
transient, and the pair's 76 uA pulls VLNA 35 mV down for about 100 ns before the regulator
takes it up, with a 100 ns tail. Measured from 40 to 140 ns the top bench's tone run read
22.9 dB, and from 300 to 400 ns 24.3 dB (tt, a scratch copy of the top bench's tone run).
conv and the top bench now let the LO run for 400 ns at a coarse step, save that state,
and open their -60 dBm window 50 ns into a fine-step run from it. conv takes its -40 dBm
window from that run after a step in the RF source.

**The IF tone restarted from nothing with the LO alone in the coarse run.** With the RF
source off until the fine-step run, the IF nodes took the tone up with their own time
constant, and a window from 20 to 120 ns read 24.20 dB against 23.91 dB from the single
fine-step run (top, tt, a scratch copy of the bench). With the -60 dBm tone in the coarse
run as well, the saved state holds the IF tone at the phase at which the sources restart,
and the same window read 23.89 dB, and 23.90 dB from 50 to 150 ns.

**The top bench drew 47 uA more than conv.** Its tone run started with RST_N high, so
trim_sar's registers stayed X, and the X on cmp_en came out of the bridge at mid-supply and
left the comparator half on with the isense copies conducting. The supply read 390 uA
against conv's 343.5 uA at tt, and 343.5 uA with the logic's outputs replaced by fixed
sources (scratch copies of the tone run). Every run of the top bench now holds RST_N low
until its own reset time.

Corners and mismatch
--------------------

Failures met while closing the corners and the mismatch rows on the schematic. Runs named
under build/ were ``signoff sim`` runs of the project's benches, with the mixer, replica
or comparator of that moment; they are not kept.

**The trim railed at code 31 at ss_cold.** The comparator's IREF mirror, two 4.8/0.25 um
NMOS a side, gave 7.9 to 8.0 % sigma of trip on its own, more than every other block
together (the breakdown in the sizing note). It was replaced by a clamp and an 80/2 um
mirror with equal VDS at the trip, 0.6 to 0.8 % sigma.

**With the precise comparator, the ss_cold code moved from 29 to 30.** The old mirror had
tripped about 1 % low and hidden a crossing at 30.2 steps. The replica NMOS was widened to
5.5 um, which moves every code about 1.2 steps down without moving the trimmed currents.

**isense leaked 0.04 to 0.3 uA with the comparator off.** The first clamp had its gate on
vss, so the wide mirror output conducted below threshold. The clamp's gate is now on enb,
and isense is below 1 pA with CMP_EN low (row comparator_off).

**A replica NMOS at L = 0.5 um moved every code far down.** The longer device has a lower
threshold in this kit, so ff_hot fell below code 1. It was dropped.

**The servo settled in 0.40 us at ss_cold.** The 1 pF shunts on the LO pins were returned
to ground and put about 6 pF on vblo. Returned to vblo, they no longer load the servo's
output, and it settles in 0.28 us.

**The pair carried 38 uA at ss_cold, 32 uA with the LO 3 dB low.** A target current from
a quarter-unit NMOS on vbp alone follows the unit current, which spans 1.6 times over the
corners. R10 adds a current from the rail that falls where the unit's rises, and the pair
now runs 45.8 to 63 uA over the corners at 0 dBm.

**The servo's first loop probe read 5 dB at ff_hot.** It split the LO pins so that one
switch carried the whole pair, and that switch's load drop put it in triode at 0.76 V of
VLNA. The probe now lifts both gates above vblo with bench currents.

**A 3 dB LO step left the IF common mode moving.** The lolevel bench's windows opened 400 ns
after each step and read 3.2 mV of drift at tt against its 2.9 mV check. They now open
600 ns after the step.

**The top bench's tone run dipped 75 mV at ss_cold.** The logic's code outputs are 0 until
its first input event, so the run restarted from the saved state put code 0 on the
regulator for about 1.5 ns, and the switch gates' charge kicked the string. The tone run
now holds the code pins at the fused levels through the same 200 ohm and stops unless the
logic's own code equals them. With the LO started from .op, VLNA dips 11 to 14 mV and is
back within 1 % in 0.05 us (row vlna_lo_settling).

**A parameter default in an included file overrode the deck's.** The first pin fix had no
effect, because ``.param code_from_logic=1`` in the shared circuit came after the deck's
``=0``. Only the decks set it now.

**The LO start case in the start bench ran for 10 minutes.** At 2.43 GHz the step is set by
the truncation error, not by the largest step. It now runs 600 ns with 500 ns of LO.

**The noise bench's LO run never settled.** Its standalone mixer shared LOP and LON with
the core, so two servos drove the same pins through 2 kohm and the pair's average moved
3.2 % in 100 ns (noise, tt). The standalone mixer now has its own held LO pins.

**The held-LO transient took four minutes.** At reltol 1e-4 the step follows the LO's
truncation error whatever the largest step is. The 400 ns LO run in the AC benches runs
at reltol 1e-3 for that analysis alone, which gives the pair's average within 0.1 % in a
third of the time (match, tt, a scratch copy of the deck).

**A one-cut via stack failed the minimum metal area.** The kit's via_stack PCell draws
only the cut's own enclosure on the metals in between, which is under the M2.d and M4.d
areas. Every stack of one or two cuts now gets a 0.4 um pad on each metal it passes
(``via()`` in layout/rfcore.py).

**The LNA's vss strap stopped beside the last unit's via pad.** The Metal1 strap under the
NMOS row ended 2.06 um into the last unit, and that unit's vss via pad (three by three
cuts, 1.11 um wide) stood 0.185 um beside the 3 um strap over a 1.03 um run, under the
0.22 um of M1.e. The sign-off's DRC passed it: the kit's deck checks M1.e with KLayout's
default shielding, and the pad, itself wider than 0.3 um, shields its own edge. The strap
now runs over the pad. ``make wide-space`` runs the wide-line space rules of Metal1 to
Metal5 with shielding off (layout/wide_space.drc), and gives two M1.e markers at that spot
on the layout of 94570f2.

**KLayout's batch mode exits 0 after sys.exit.** The first layout scripts stopped on a
missing PCell library with status 0, so make went on to an empty GDS. layout/rfcore.py
leaves through ``os._exit(1)`` after printing the error, and the Makefile checks that the
GDS is written.

**Two scratch sign-off configurations shared one report folder.** signoff names the folder
after the configuration, and two block checks both called scratch.toml emptied each other's
reports. Each block check got its own name.

**The rsil cell draws no bends.** The kit's rsil PCell has no bends parameter, so the LNA's
Rf (b = 5) and the mixer's Rf (b = 9) could not be drawn as the schematic had them. Both
are now chains of straight segments in the schematic too: six of 49 um and ten of 71.5 um,
whose lengths keep the bent resistors' values (4.14 and 9.99 kohm) from the kit's model.

**The drawn LNA's gate node carried three times its wire-load estimate.** ngate came out at
33.7 fF against 12 fF, because C2's bottom plate (Metal5, 30 um square) is on ngate and
gives 10.6 fF to the substrate, and C3's top-plate fringe adds 4.7 fF. lna_out came out at
30 fF against 15 fF, a third of it inside the transistor cells (pex of the LNA block's own
check and of signoff/rfcore.toml). The extracted core still
meets the match, noise and stability rows (mu_min 1.049, S11 -11.7 dB or lower in the CI
run of the drawn core), so the plate order was kept.

**Magic's netlist misread the drawn transistors.** Magic writes each finger as a device of
its own, and the kit's model gives a lone finger more drain capacitance than the same
finger inside a multi-finger device: 17 % more on a 9.6u ng=4 PMOS at 2.44 GHz (a
two-device deck at tt). On that netlist the LNA's gain into the mixer read 0.8 dB below the
schematic's (core bench at tt, one scratch run on each netlist), and the benches ran two to three times longer than on the schematic. Merging
every parallel finger into one device overshot the other way, since eight ng=2 units then
read as one ng=16 device, 0.35 dB above the schematic. layout/merge_parallel.py now shares
the fingers out over the schematic's own devices, each with its drawn junction areas, and
the benches simulate that netlist (make extract). It keeps every capacitor that Magic
extracted.

**Device probes do not survive extraction.** The benches read the switching pair's current
as the sum of its two switches' drain currents, and the top bench the LNA's as the sum of
its eight PMOS, but the extracted core's devices are renumbered. The pair's current is now
read from the IF nodes by copies of the loads outside the core (bench/pairsense.inc), which
matched the switches' channel current within 0.1 % on average and 3 % at RF on the
schematic (conv, tt). The top bench reads the LNA through a 0 V source that it puts into its
own copy of embleed, on the core's vlna pin.

**Probes of the core's inner nets read nothing on the extracted netlist.** The extracted
core is flat, so the schematic's v(xdut.xcore.xlna.ngate) is v(xdut.xcore.xlna_ngate)
there. The start bench's settling check printed "RHS invalid" for four nodes and still
gave a figure from the others, and the servo bench's loop break landed on a new, floating
node. The benches now name those nets in the flat form and stop when one is missing.

**The LO-level bench set the length of the sign-off run.** On the extracted core lolevel
ran for more than 11 minutes a corner in a scratch sign-off run, queued behind the locked
rows' benches. Split into one run for each 3 dB step (1.2 us each), its six runs met the
whole circuit's three on an eight-core machine, and the clean-clone CI run of 1fdfb29 took
33 minutes. In scratch lolevel runs, a 16 ps step instead of 12 ps read the 0 dBm gain
0.75 dB low at tt, and with 300 ns after each step the IF common mode still moved 5.6 mV
across the window after the fall to 3 dB below (tt, limit 2.9 mV), while after the rise it
had settled. It now runs once a corner, with 600 ns after the fall and 300 ns after the
rise, 1.6 us in all.

**A planted regulator fault errored instead of failing.** The first replacement for the
circuit fault crossed the error amplifier's inputs. At tt the rail fell to 0.4 mV and the
LNA drew nothing (the sign-off's fault run), but at ff_hot the 27 C search read low on
every trial and the trim bench
stopped, as it must, so the row gave no value there and signoff counted no catch. The
Miller capacitor's lower plate on vss was caught by the regulator's phase margin (29 deg at
ff_hot, a loop run on a patched copy), but its loop runs add three minutes at the end of
CI. The planted fault is now the comparator's clamp entered 10 um wide for 100 um, caught by
the isense offset row (144 to 269 mV against 50 mV, cmp on a patched copy), whose bench takes
15 s.

**The extracted conversion gain read 0.9 dB above the schematic's.** conv at tt gave
25.34 dB on the extracted core against 24.40 dB on the schematic (signoff sim, with and
without --schematic), and 25.44 dB with every wiring capacitor of the extraction removed
(a copy of that deck), so the devices, not the wiring, make the
difference. Magic writes its transistors with pre_layout=0, which takes out the kit's
estimate of the gate's fringe and overlap capacitance, and the extraction puts back only
part of it. With pre_layout=1 on the same netlist, which counts that capacitance twice,
conv gave 22.94 dB at tt and stab gave mu_min 1.043 at ss_cold (copies of the CI run's
decks, run by hand). The gain and stability rows hold at both bounds, so the extraction is
kept as Magic writes it, and the gap is stated with the results.

**The supply drew 350 uA against the specification's 340 uA budget.** With the LO
running, conv at tt read 350.3 uA from VDD on the extracted core (clean-clone CI of
45790cd). An operating point of the schematics at code 15 with the LO at rest (a scratch
deck) put the mixer at 145 uA: eight transconductor units at 14.9 uA, five bleeder units
at 18.9 uA, and 26 uA in the LO servo (4.5 uA tail, 12.3 uA output stage, 9.4 uA
reference). Under the LO the pair's current rises to its held 54 uA, and every microamp
of it passes through the transconductor. One bleeder unit was taken out (schematic and
layout), which takes 18.9 uA off without touching the servo. On the extracted core,
signoff sim of conv, lolevel, servo, stab, match and noise on a scratch copy gave 332.6 uA
at tt, conversion gain 24.92 to 25.09 dB (0.4 dB less), the LO-level spread 0.32 dB, pair
current 46.1 to 70.3 uA over the LO levels, servo phase margin 50.4 deg and mu_min 1.050
at ss_cold, and S11 -11.8 dB and NF 4.98 dB at ff_hot. The sign-off of rfcore alone
(DRC, LVS, its row and fault) passed on the same copy. The first layout of the change lost
the vmix feed of the IF loads, because the bleeder's Metal1 bar, which also carries vmix
to the loads, had been shortened with the row. LVS caught it (port vmix lacking one rppd
end), and the bar now keeps its length.

**The mixer drew 152.5 uA against its 150 uA share of the budget.** With the LO running,
conv at tt read 152.5 uA into the core's mixer pin, 169.2 uA into the LNA and replica pins
and 7.4 uA for the regulator, comparator and biases (signoff sim of conv on the extraction
of 5b8f6a2, through 0 V probes in the bench's copy of embleed). The 150 uA had been
planned for the transconductor alone, before the LO servo existed. Its reference divider
(R9, R10, MR) took 9.2 uA and its amplifier about 17 uA, most of it in the two 3:1 output
mirrors, and the pair's rectified LO current adds about 11 uA while the LO runs. No row
read a block's current, only the total from VDD against 340 uA.

**Halving the servo's reference divider raised the step overshoot at ss_cold (first
attempt).** R9 at 52 kohm (six 32.76 um segments), R10 at 230 kohm (0.5 um wide) and MR as
two quarter-unit NMOS in series kept the target drop within 1.5 mV at tt, ss_cold and
ff_hot and took the mixer to 148.0 uA at tt (signoff sim of conv, with the servo step's
current halved to keep its 1 % and 2 % steps). MR as one eighth-unit NMOS had not kept the
target, because at 0.6 um its current fell to 0.41 of the quarter unit's at ss_cold
against 0.50 at ff_hot, and the pair lost 2.7 uA and 0.27 dB there (signoff sim of conv on
a hand-edited copy of the extraction). The divider's
Thevenin resistance rose from 21 to 42 kohm, and the reference node then followed the
amplifier's tail through MA1's gate capacitance. The servo's margin at rest fell from 52.9
to 52.3 degrees at ss_cold and the step overshoot read 10.32 % there against 9.79 % (signoff
sim of servo and servostep), so our 10 % row would have failed. In scratch runs of the
same decks on edited copies of that extraction, C16 and C17 at 121 fF gave the margin back
(52.9 degrees) but not the step (10.20 %), and a 0.5 pF capacitor on the reference node
gave 52.9 degrees and 3 to 6 % overshoot, but only because the step itself then passed a
22 ns pole, so the row would no longer have judged the loop. The divider stays as it
was.

**The servo step's figure carries the pair current's own drift.** The same servostep deck
at ss_cold with the DC-coupled LO and no step shows the pair current still falling by 10
to 30 nA between 600 and 1200 ns after the LO starts, with ripples of about 10 nA over a
few blocks, against steps of 0.5 and 1.0 uA. With that run subtracted from the stepped
run, the circuit of 5b8f6a2 overshoots by 10.6 and 10.0 % where the deck reads 8.3 and
9.8 % (scratch runs of the deck with its waveform written out). The row's figure is
therefore good to about 2 % of a step at ss_cold, and the deck has no reference run yet.

**The output mirrors took the current instead (second attempt).** MA5 and MA6 are now two
units each over MA3 and MA4 instead of three, and C15 is 3 pF instead of 5 pF, so the
output current over the capacitance on vblo, and with it the slew after the LO starts and
the crossover, stay about where they were. The divider and the target are untouched. The
mixer took 147.9 uA at tt, the servo's margin at rest was 54.2 degrees at ss_cold, the step
overshot by at most 8.95 % at ss_cold and 10.16 % at ss_hot (against 11.45 % before), and
the LO-start settling stayed at 0.337 us (signoff sim of conv, servo and servostep on the
new extraction). With the no-step run subtracted as above, the step at ss_cold overshoots
by 8.8 and 7.9 %. C15 at 3.3 pF settled in 0.354 us, over the 0.35 us row (a scratch run
of the servostep deck on an edited copy of the extraction). The pair holds
0.3 to 0.9 uA less than before under the LO, which costs 0.03 to 0.06 dB of gain, and the
gain at ff, 0 C and 1.08 V reads 21.06 dB against 21.12 dB.

Model, logic and flow
---------------------

**Halving the IF loads did not fail the gain.** The first choice of a circuit fault for
the model's gain row was the IF load resistors drawn at half their length (6.05 um halves
in the schematic and the layout). conv at tt on a patched copy, made with ``make netlist
layout extract``, still gave 23.75 dB against the specification's 20 dB. The servo holds
the IF common-mode drop, so with half the load it doubled the pair's current, which took
more of the RF current into the pair, and the supply rose by 43 uA instead. The planted
fault is now the gate inductor entered as 3.3 nH for 13.3 nH, with which conv gave 14.8 dB
at tt (signoff sim on a patched copy) and the model's conversion gain fell to 15.4 to
15.9 dB over the corners (the fault run of the clean-clone CI of 4d0efa4).

**The refitted model missed the transistors by 1.01 dB at ss and 50 C.** The first cut of
the model that follows code and temperature took its transient points three codes either
side of the found code, or six codes below it where the code range ended, and its surfaces
were cubic in the rail with one cross term. A trial ``make model-check`` (signoff sim with
check_temp 0 and 50, on the working tree before the commit that brought the model in) met
the agreement within 0.17 dB at tt and ss_cold at their own temperatures, but at ss_cold
and 50 C the model gave 23.96 dB against 24.97 dB from the transistors. The found code there
is 29, so both fit codes (23 and 26) were below it and the running factor was extrapolated
in the rail with the temperature slope of code 23. At ff_hot the fit refused, because the
IF load's surface missed code 31 at 50 C by 0.64 dB, where the pair's output conductance
takes the load from 8.9 to 5.8 kohm. The upper fit code now stops at 31, and the surfaces
are quartic in the rail with two cross terms. The same two runs then gave 0.27 dB at ss_cold
and 0.05 dB at ff_hot, both at 50 C (signoff sim of the model bench with check_temp 50).

**The model's fault took CI past 30 minutes.** With the refitted model bench, about 500 s
a run, and the gate-inductor fault read by the model too, ``make check`` took 2072 s and
2035 s in the clean-clone CI runs of 9e5fe20 and decdd9b. signoff runs each fault's rows
two at a time (-j 2 on the fault's command line), so the fault ran the model bench twice
in a row after the rows, about 1050 s, and putting it first among the faults changed
nothing. The model bench now opens each tone level 50 ns after its step instead of 100 ns,
runs the far-temperature fit point with the small tone alone, so that the saturation level
follows the rail but not the temperature, and skips the 27 C search in decks that run at
a set code, and its held-out run takes the fit's own decks with the small tone alone instead
of conv's (its -40 dBm window is gone). The clean-clone CI run of df1c0a8 then took
1687 s, with the model bench at 345 to 347 s a run and the faults at 780 s.

**trim_sar started a search in mission mode.** The logic bench around the model found two
sequences that the first RTL got wrong. A TRIM_START pulse with TRIM_MODE low started a
search and turned the comparator on, although CODE still followed the fuses, and a
TRIM_START held high through reset started a search as RST_N rose, because the edge
detector's last sample reset to 0. A search now starts only in trim mode, CMP_EN is low
whenever TRIM_MODE is, and the last sample resets to 1, so a level held through reset is
no edge. Both cases stay in the bench.

LO interface on chip
--------------------

The review of the drawn core ran the macro with other LO sources and found that the
benches' own 2 pF DC blocks were part of the circuit: they divided the LO onto the switch
gates and set the servo's dominant pole. The coupling is now on chip. Each pin has
3 kohm to VSS (R11, R12) and 0.6 pF in series to its gate (C13, C14), the gate has 0.3 pF
to vblo (C11, C12) and its bias from vblo through 2 kohm, and C15 on vblo sets the servo's
dominant pole. The notes below are the failures met on the way. "Schematic run" means
``signoff sim`` of the named bench with ``--schematic`` on a scratch configuration that
pointed the schematic folder at an edited copy of the netlists, and "stand-in" means the
new schematic flattened with the previous extraction's wiring capacitance, which signoff
accepts as the extracted core. Neither is kept in the repository.

**Signed-off gain counted too little device capacitance.** Magic writes every transistor
with pre_layout=0, which drops the kit's gate fringe and overlap estimate, and its
capacitance-only extraction puts almost none of it back. The regrouped netlist now carries
pre_layout=1, which may count a little of that capacitance twice, so the benches sign off
on the pessimistic bound. On the core as drawn before this change, conv at ff and 0 C at
1.08 V with the code found at 27 C gave 20.17 dB with pre_layout=1 (signoff sim of conv at
ff_hot with ``--at temp=0 --at vdd=1.08``), against 21.64 dB with pre_layout=0 in the
review's run.

**Fast and cold gain.** The gain is least at ff and 0 C with the code found at 27 C,
because the fast code is low and the LNA current falls with temperature. We raised the IF
loads from 6.4 to 9 kohm (two 17.14 um rppd halves a side) and R9 with them, so that the
servo keeps the same pair current. Schematic runs of conv at ff, 0 C and 1.08 V gave
20.84 dB with 6.4 kohm, 21.71 dB with 8 kohm and 22.10 dB with 9 kohm, with the pair at 50.5,
48.0 and 46.9 uA.

**The 9 kohm loads took the servo's phase margin.** The larger loads put the IF pole at
about 7 MHz at ss_cold and raised the loop gain, and the servo rang. Schematic runs of the
servo step deck (bench/servostep.sp with hierarchical names) gave 19.5 % overshoot at tt
and no settled level before the step at ss_cold with C15 at 2.8 pF, and the servo's AC
margin at rest was 35.2 deg at tt on the stand-in. A 15 or 25 kohm resistor in series with
C15 did not help (32 to 39 % at ss_cold), and a divider that took 0.6 of the IF drop to the
amplifier damped the loop (3 % at ss_cold) but slowed the LO-start settling to 0.39 to
0.46 us against the 0.35 us row. Halving the sense resistors R7 and R8 to 250 kohm and
putting 200 fF across each (C16, C17), so that the IF common mode reaches the amplifier
without the sense pole, and C15 at 5 pF gave 0.7 to 3.9 % overshoot, 0.21 to 0.32 us of
settling and 57 to 71 deg at rest over the three corners (schematic runs).

**The servo's fix cost the fast-cold gain.** On the extracted core that circuit gave
20.96 dB at ff, 0 C and 1.08 V (signoff sim of conv), short of our 21 dB row, because
C16 and C17 load each IF node like a capacitor to a virtual ground and the 250 kohm sense
resistors load the IF too. Schematic runs of conv there gave 21.71 dB with 200 fF,
21.88 dB with 100 fF and 21.92 dB with 100 fF and 500 kohm, while the servo step at
ss_cold gave 3.4, 5.6 and 10.1 % overshoot and 0.32, 0.33 and 0.37 us of settling. We
took 100 fF with 250 kohm. On the extracted core that gave 21.12 dB at ff, 0 C and 1.08 V,
52.9 deg at rest at ss_cold, and with the floating LO at ss_cold 7.5 and 9.5 % overshoot
and 0.337 us of settling (signoff sim of conv, servo and servostep). The margins are thin
on every side, and ss at 50 C and 1.32 V with the floating LO gave 13.7 % overshoot in the
same servostep run, a point that no row judges.

**C15 too small rang.** C15 at 1.4 pF, tried to speed the LO-start settling with the
6.4 kohm loads, gave 27 to 142 % overshoot in the step deck (schematic runs), where 2.8 pF
gave 0.3 to 2 %. The margin depends on C15 much more than a one-pole loop would, because
the IF pole sits close to the crossover.

**The LO-pair window opened too early.** bench/lopair.sp first opened its window 300 ns
after the LO started. On the stand-in at ss_cold with the floating source, vblo moved
11 mV and the IF common mode 24 mV across the window, and the deck stopped on its own
check. The window then opened at 400 ns, and in the first clean-clone CI run of the
extracted core the LO at 3 dB above 0 dBm at ss_cold still moved vblo 2.7 mV and the IF
common mode 8.3 mV (against 4.6 mV) across it, because the larger swing starts from vblo's
ceiling. The window now opens at 500 ns.

**One switch held on collapsed the IF node at ff_hot.** match, noise, stab and loop hold
the switch gates at the DC level that gives the pair its average current under the
running LO. They held one gate up and the other at 0 V, so one IF load carried the whole
pair current. With 9 kohm loads on the 0.76 V rail at ff_hot, 57 uA would drop 0.52 V, and
in the first clean-clone CI run of this circuit the hold search ran to its 1.2 V limit at
ff_hot in all four benches. Both gates are now held at one level, so each load carries
half the current, as under the LO. At ff_hot the gates then sit at 0.656 V with the pair at
57.40 uA against 57.40 uA under the LO (signoff sim of match). The mixer's noise estimate
holds one switch of its own copy at that level, so that switch carries about half of it.

**CI took about an hour.** The first clean-clone CI run of this circuit took 3348 s
for ``make check`` and the second, with the LO-pair window at 500 to 600 ns, 3506 s,
against the 30 minutes aimed at. The LO-pair runs (two copies of the macro for 600 ns at a
fixed 12 ps step, 15 runs), the LO-start runs (12), the servo step runs (7) and the
fast-cold conv runs (2) added about 110 CPU-minutes, and the model fault alone took 651 s
at the end. Now lopair, conv and the top bench let the LO settle at a coarse step (20 ps,
reltol 1e-3), save the state, and run their gain windows at the fine step from it, the
gate-inductor fault reads the input match instead of the model bench, and our rows on the
long LO benches come first in the configuration, so that their runs start early. The
clean-clone CI run of d01e2f7 took 1687 s for ``make check``, with the faults at 180 s
and no ngspice deck over 205 s, and that of 24cc279, the same circuit, 1507 s.

**The LO-pair settling run stopped 2.6 mV short at ss_cold.** The first version of the
staged lopair settled for 500 ns. With the LO 3 dB above 0 dBm at ss_cold, vblo still
rose 2.6 mV between 400 to 450 ns and 450 to 500 ns (clean-clone CI run of 75fb70a), over
the 2 mV that the bench allows, because vblo has furthest to fall from its ceiling at
that level. It now settles for 600 ns, where the same case moved 0.38 mV (signoff sim of
lopair at ss_cold).

**A clamp on vblo did not cap the LO-start crests (first attempt).** With the LO off the
servo rests vblo at its ceiling, about VLNA - 0.07 V, and the first crests of an LO that
starts at 3 dB above 0 dBm put the gates 1.46 V above VSS at ss_cold. We tried a PMOS
clamp from vblo to VSS (2/0.5 um, bulk on its source) with its gate on a rhigh divider at
0.25 and at 0.22 of VLNA, in schematic runs of lostart and of lopair at 3 dB below 0 dBm
at ss_cold. The clamp lowered vblo at rest from 0.896 to 0.795 and 0.771 V, and the gate's
peak to VSS from 1.466 to 1.369 and 1.345 V, still over 1.32 V. It already conducted under
the LO: at 3 dB below 0 dBm the pair fell from 46.0 to 41.3 and 39.0 uA, the gain's
distance from the 0 dBm gain grew from 0.04 to 0.37 and 0.57 dB, and the 0 dBm gain itself
fell by 0.55 dB. vblo under that LO (0.73 V) lies too close to the ceiling that the limit
needs (0.76 V) for a clamp whose knee is a threshold voltage, so the clamp is not in the
circuit. Part of the 0.55 dB is probably the trim code at ss_cold moving from 29 to 28,
as it did with the second attempt (below). That was not run again.

**A sharp-kneed clamp capped vblo's ceiling but moved the trim and the model (second
attempt).** MC1 and MC2 (3/1 um) compared vblo with a rhigh divider at 0.757 of VLNA, and
MC6 sank vblo through a mirror with a 10 kohm source resistor, so the sink went from 1 to
15 uA within about 20 mV. Because the trim sets VLNA, that reference follows the NMOS
threshold as the vblo that the pair needs does. Drawn beside the servo amplifier (rfcore
39134 um2, DRC and LVS clean), it met the gate-to-VSS row everywhere in the clean-clone
CI run of ef78cb3: at most 1.294 V at ss_cold (floating LO), 1.205 V at tt and 1.115 V at
ff_hot, over the four LO sources. Under an LO 3 dB below 0 dBm at ss_cold the pair carried
43.2 uA against 46.0 uA before, the servo step overshot by at most 9.0 %, and the servo
settled within 0.239 us. But with the LO off the pair now carried 0.6 uA at ss_cold and 13
uA at ff_hot instead of about 40 uA, so the regulator's load during the 27 C search was
lighter and VLNA higher at each code. The search at ss_cold ended on code 28 instead of
29, which took 0.56 dB off the conversion gain there (22.61 against 23.17 dB), and mismatch sample 8 at
ff_hot read high at every code, so its search failed (1 of 60 runs at 27 C and 2 of 120 at
0 and 50 C). The model bench's block runs take the LNA with the LO at rest, and its
two-tone check then read an IIP3 of -16.34 dBm at tt and -18.12 dBm at ss_cold against
-15.37 and -15.56 dBm from the fitted saturation, so the model bench failed at both.
Outside the rows, the servo step at ss, 50 C and 1.32 V overshot by 12.6 % in the same
run against 9.95 % without the clamp (clean-clone CI run of d01e2f7), which the code that
the clamp moved may explain. The clamp was taken out again (the commit after ef78cb3). A clamp that leaves the
pair's LO-off current where it was, a regulator whose output moves less with its load, or
a model that fits its rest runs at the running pair current would each remove one of
these failures.

**A smaller LO share at the gates widened the window but cost gain (third attempt).** We
kept the sharp-kneed clamp of the second attempt, enlarged C11 and C12 from 14 to 16 um
square (0.30 to 0.38 pF) and raised the clamp's reference to 0.80 of VLNA, so that the gate
takes about 0.58 of the open-circuit LO on the first crest instead of 0.64. In schematic
runs of lostart the gate peaked at 1.292 V above VSS at ss_cold (DC-coupled and floating
LO), 1.200 V at tt and 1.106 V at ff_hot. vblo rested at 0.772 V at ss_cold, 24 mV above
what an LO 3 dB below 0 dBm needs, and there the pair held 45.8 uA against 46.0 uA with a
gain distance of 0.05 dB, so the clamp no longer touched the servo. At the same trim code,
though, the 0 dBm gain at ss_cold fell from 25.60 to 25.46 dB, because the weaker LO at
the gates switches the pair more slowly. C11 and C12 stay at 0.3 pF.

**Longer switches lowered the vblo that a weak LO needs but cost gain (fourth attempt).**
With the same clamp, the switches drawn 22/0.35 um instead of 22/0.25 um need 22 to 25 mV
less gate voltage at ss for the same current, from the kit's reverse short-channel effect.
Under an LO 3 dB below 0 dBm at ss_cold vblo fell from 0.724 to 0.709 V and the pair came
back to 46.1 uA, and the gate peaked at 1.300 V at ss_cold, 1.212 V at tt and 1.121 V at
ff_hot (schematic runs of lostart). At the same trim code the 0 dBm gain at ss_cold fell
from 25.60 to 25.48 dB and the gain distance at 3 dB below 0 dBm grew to 0.16 dB, so the
switches stay at 0.25 um.
