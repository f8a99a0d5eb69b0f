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
L (um) current at 0.864 V, tt       VLNA at ss (V) VLNA at ff (V) code at ss  code at ff  NMOS fT     PMOS fT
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
