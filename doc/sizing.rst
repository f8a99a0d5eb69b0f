Device sizing
=============

Every device that sets or copies the trimmed current (the LNA, the replica, the isense
copies, the mixer's bleeder and transconductor, and the comparator's isense diodes) is
built from one unit: an sg13_lv NMOS of W = 4.8 um (2 fingers) and an sg13_lv PMOS of
W = 9.6 um (4 fingers), both at L = 0.25 um. The LNA is eight units and the replica one.

Why L = 0.25 um
---------------

The trim moves VLNA so that a unit carries 18.75 uA at 27 C. How far VLNA must move
between the ss and ff corners decides whether the 27 C code stays inside the 5-bit range,
and that span shrinks with L because the sg13_lv threshold corners are wider at minimum
length. The table comes from ``make gmft`` (bench/gmft.sp at tt, ss and ff, 27 C, reduced
by bench/gmft_plot.py into build/gmft/table.md). The current is that of a diode-connected
unit inverter (PMOS twice the NMOS width) at VLNA = 0.864 V, tt, and the codes are where
the same current is found at ss and ff.

====== ============================ ============== ============== =========== =========== ============ ============
L (um) current at 0.864 V, tt       VLNA at ss (V) VLNA at ff (V) code at ss  code at ff  NMOS fT      PMOS fT
       (uA per um of NMOS)                                                                (GHz)        (GHz)
====== ============================ ============== ============== =========== =========== ============ ============
0.13   1.74                         0.995          0.741          31.9        0.2         3.9          2.4
0.18   2.70                         0.976          0.754          29.5        1.8         4.6          2.3
0.20   2.98                         0.973          0.756          29.1        2.0         4.6          2.2
0.25   3.41                         0.969          0.759          28.7        2.4         4.3          1.9
0.30   3.58                         0.968          0.760          28.5        2.5         3.7          1.5
====== ============================ ============== ============== =========== =========== ============ ============

At L = 0.13 um the span is 254 mV against the 248 mV range, so ss rails at code 31 and ff
at code 0. From 0.25 um on the span is about 210 mV and the codes fit 2 to 29 with a
little room. We take 0.25 um rather than 0.3 um because fT falls with L and the unit's
area grows, while the span hardly improves. Longer L also helps the unit's mismatch.

Inversion level and fT
----------------------

At the trimmed bias the unit NMOS runs at 3.9 uA/um with gm/ID = 16 /V and the PMOS at
2.0 uA/um with gm/ID = 14 /V, both in moderate inversion (``make gmft``, tt, VDS = 0.43 V).
The peak of gm fT / ID lies at 32 uA/um for the NMOS and 11 uA/um for the PMOS, far above
what the 0.74 to 0.99 V rail allows an inverter stacked across it. Counting the overlap
capacitance, which is about 0.6 fF/um on each side in the kit's PSP model and dominates
the intrinsic 0.2 fF/um, fT at the unit's bias is 4.6 GHz for the NMOS and 2.0 GHz for the
PMOS. The rule of fT above four times 2.44 GHz is therefore not met at any L in the sweep.
The LNA's gain comes mostly from the Q of its input network, and the chain's conversion
gain from the mixer's IF load, as the datasheet figures show.

.. image:: img/gmft.png

The first unit (NMOS 5.5 um, PMOS 11 um, sized from this table for 18.75 uA at 0.864 V)
drew 9 % more in the circuit, where the replica also feeds the vblo divider, and the 27 C
code landed on 13 at tt and below 0 at ff. The unit was scaled by 0.87, which put the
codes at 16 (tt), 29 (ss_cold) and 3 (ff_hot) in the trim bench.

Trim under mismatch
-------------------

The search stops at the code where the isense copies reach IREF, so any device that moves
isense against IREF at a given code also moves the code. Only part of that is an LNA
error. A shift of vbp (the replica unit) or of VLNA (the regulator's OTA and string) moves
the LNA and the copies together, and the trim takes it out. The copies against the LNA's
PMOS and the comparator's own offset are not taken out, and they end up in the trimmed
current. Both kinds use up the 5-bit range, which at ss_cold is what pushed four first-cut
samples to code 31 (review C3).

The table gives the spread of the comparator's trip at code 16, in percent of IREF, one
sigma over the trim bench's 20 samples at 27 C, with mismatch on one group of devices and
every other device at its nominal instance (``mm_ok=0``). At code 16 one step is 5.8 % of
isense at tt and 7.4 % at ss_cold. The decks were scratch copies of bench/trim.sp with the
IREF sweep of bench/cmp.sp added (runs build/trim/decomp_old for the first cut and
build/trim/decomp_new_run for this one, with the replica NMOS at 5.3 um), so they can't be
rerun from the repository. Groups that this revision did not touch were run once.

=============================== ============= =========== =========== =========== ===========
group                           trim takes it first cut   first cut   this one    this one
                                out           tt (%)      ss_cold (%) tt (%)      ss_cold (%)
=============================== ============= =========== =========== =========== ===========
comparator IREF mirror          no            7.9         8.0         0.6         0.8
comparator clamp                no            \-          \-          0.0         0.0
comparator pair and bias        no            0.3         0.4         0.2         0.3
regulator OTA                   yes           3.0         3.8         same        same
regulator string and switches   yes           0.4         0.5         same        same
replica unit                    yes           2.3         3.0         2.2         2.9
isense copies                   no            1.8         2.4         1.7         2.4
LNA, mixer, old vblo divider    \-            below 0.02  below 0.02  same        same
all together                                  6.2         6.1 (16)    3.4         4.7
=============================== ============= =========== =========== =========== ===========

The first cut's ss_cold total counts the 16 samples that found a code. Its IREF mirror
(two 4.8/0.25 um NMOS a side) was 1.4 steps of sigma at tt on its own, more than every
other group together, and did nothing for the LNA (review C10). The rest is about 0.7 step
of sigma at both corners, most of it the OTA offset and the replica unit, which the trim
is there to take out. All together the spread is now 0.6 step of sigma at tt and at
ss_cold.

Comparator
~~~~~~~~~~

isense flows through MCLAMP, a 100/0.5 um PMOS with its bulk on its source and its gate on
enb, which is at 0 V while the comparator is on. The isense node then sits one VSG above
ground. That VSG follows the VGS of a unit NMOS at the same current per unit within 20 mV
from 3 to 150 uA of isense, at tt, ss and ff and from 0 to 50 C (scratch sweep,
build/trim/vgs), and the LNA output's DC is that VGS, because the LNA's NMOS carry their
PMOS current with the gate on the drain through Rf. The clamp needs no reference from the
core, and its own mismatch moves the node a few mV but not the current.

From the clamp's drain (sense) the current goes into MCOPY, the output of a 1:1 mirror of
80/2 um NMOS whose diode MREF takes IREF. The pair compares sense with iref, so at the trip
MREF and MCOPY see the same VDS. MREF sits at 0.21 to 0.29 V at 38.6 uA, 100 to 150 mV
below isense, which keeps the clamp saturated. The mirror runs at a gm/ID of about 20 /V,
so its 320 um2 of gate keep the trip to 0.6 to 0.8 % sigma. With en low, enb turns the
clamp off and MOFF grounds the mirror's gates, and isense is below 1 pA. CMP is still high
when isense is above IREF. IREF stays 38.63 uA (2 x 18.75 uA x 1.03), since the copies are
unchanged.

The cmp bench reads the copies' drain against lna_out at the point of the IREF sweep where
cmp crosses, because the clamp holds the drain only while isense is at most IREF. Above
that, sense rises, the clamp leaves saturation and the drain follows it up, which only
makes the comparator's answer firmer.

Centring the codes
~~~~~~~~~~~~~~~~~~

With the comparator's offset gone, the 27 C crossing sat at 30.2 steps at ss_cold and 3.3
at ff_hot (nominal, interpolated between codes), so the range had 0.8 step of room at the
top and 2.3 at the bottom. The spread in steps is also larger at ss_cold, where one step
is a smaller part of the current. The replica's NMOS is therefore 5.5 um instead of 4.8 um.
That lowers vbp at a given VLNA, and since the LNA, the bleeder and the copies all take
their VSG from vbp, the trimmed currents stay where they were while VLNA, and the code,
move down by about 1.2 steps. The crossings were then 15.3 (tt), 28.9 (ss_cold) and 2.2
(ff_hot), about three sigma from both ends of the range (scratch runs under build/trim).
Removing the replica's old vblo divider, which the servo made unused, took 0.8 uA off vbp
and moved the ss_cold code back to 29 in the sign-off run. Note that VLNA per code is 7.6 mV rather than 8 mV at ss_cold with isense on (6 mV
high at code 1, 7 mV low at code 31), which the centring already includes.

The mismatch draws follow the order of the devices in the netlist, so a change in any
block deals each sample a new draw. The margin above is statistical: a block change can
move a sample by a step or more, so we rerun the trim rows at every corner after each one.

Results
~~~~~~~

Every sample at every corner finds a code from 1 to 30 and meets both mismatch rows in the
sign-off run (``signoff run signoff/embleed.toml`` on a clean clone of this revision, the
run of the README's table). The codes fill the whole range: ff_hot samples reach code 1
and ss_cold samples code 30, so the range has no step to spare at either end. The spread
left is mostly the regulator's OTA offset and the replica unit, which the trim takes out,
so narrowing it further means a longer OTA input pair rather than another centring.

======== ====== ========= ============ ============ ========== =========
corner   code   codes of  LNA at 27 C  LNA at 0 and trip error drain to
                20        (uA)         50 C (uA)    (%)        lna_out
                samples                                        (mV)
======== ====== ========= ============ ============ ========== =========
tt       15     14 to 16  141.4..157.4 108.5..190.6 0.12       9.6
ss_cold  29     27 to 30  141.7..155.8 110.9..185.8 0.18       5.6
ff_hot   2      1 to 3    141.5..154.7 107.5..188.9 0.07       6.1
======== ====== ========= ============ ============ ========== =========
