Fine DAC monotonicity
=====================

The fine DAC raises f by removing capacitance from the eight collector nodes
of the ring (see the ring document, section Fine DAC). In the symmetric four-stage ring
every collector node has the same sensitivity of the period to its
capacitance, so to first order f rises at a code step exactly when the
capacitance summed over the eight nodes falls. The fine_carry bench checks
this at the carries of the code, where a wrong bit weight shows first. The
carries are the steps 2^k - 1 to 2^k and 4095 - 2^k to 4096 - 2^k for k = 1 to
11. That is 21 distinct steps, because k = 11 gives 2047 to 2048 from both
ends. They are run at bands 0, 32 and 63.

Measurement
-----------

The bench biases the ring with the bias cell and applies the band and fine
codes from DC sources through sg13g2_buf_1, as the osc bench does. Each
collector node is an ngspice sp port (50 ohm) behind a series capacitor. The
sp analysis solves the operating point once and returns the admittance matrix
of the eight ports. The capacitance of a node is C = Im(Y_kk)/w, and the
bench sums it over the eight nodes.

Y_kk is the admittance of one node with the other seven collectors shorted. A
DAC branch is a shunt from one collector to ground, so its admittance adds to
exactly one diagonal entry, whatever the rest of the ring does. The
open-circuit impedance of a node (a test current with the other nodes open)
is not used, because at the balanced operating point it is dominated by the
regenerative loop of the ring. The series capacitors are 1e-21 F during the
transients and 1 uF for the sp analysis, so the ports load neither. All codes
of a band run in one ngspice process, in a .control loop that alters the fine
sources.

The switched step of a unit depends on f, because the off-state capacitance
of its switch node is seen through the 52 kohm bleed. At typ and band 0 the
2047 to 2048 fall is -32, +83 and +152 aF at 0.88, 1.25 and 1.63 GHz. Each
band therefore starts with two 10 ns transients (4 ps step) at codes 0 and
4095, which give the period over rises 3 to 8 of t1p - t1n. Every pair of
codes runs at the frequency found by interpolating the period linearly at the
middle code of the pair, and both codes of a pair see exactly that frequency.

These early cycles run slow of the settled ring, because the HBTs are still
heating. Against the settled f that the osc bench gives at band 0, code 0 and
band 63, code 4095, the transients read 0.7 to 2.1 % low at typ and slow and
4.5 to 4.7 % low at fast. Falls grow with f, so the
error makes the bench pessimistic. A 45 ns transient would settle, but it
costs about 80 s of CPU for each of the six transients of a run.

Figures
-------

=================== ====== ====================================================
Figure              Unit   Meaning
=================== ====== ====================================================
fine_reversals             carries where the summed capacitance does not fall
fine_c_step_min_af  aF     smallest fall over all carries and bands
fine_c_step_max_af  aF     largest fall over all carries and bands
fine_c_span_ff      fF     summed capacitance at code 0 less that at code 4095,
                           least of the three bands
=================== ====== ====================================================

fine_monotonic judges fine_reversals (at most 0) at every corner, and
fine_monotonic_mismatch judges it in 10 mismatch samples at typ. A failed
measure, a missing or unread line, or a value that is not finite stops the
bench with a non-zero exit. The bench writes fine_carry.csv into the run
folder, a row for each band and pair, with the two transient frequencies, the
analysis frequency, the summed capacitance on both sides and the fall.

Results
-------

Schematic netlists of bias and ring, no mismatch, one ngspice thread. f is
from the 10 ns transients (band 0 at code 0, band 63 at code 4095).

============================== ========= ========= =========
Figure                         typ       slow      fast
============================== ========= ========= =========
fine_reversals                 0         0         4
smallest fall (aF)             34.7      48.9      -4.8
carry of the smallest fall     b0 255    b0 1      b0 255
largest fall (aF)              236.3     288.5     188.0
span, band 0 (fF)              183.5     210.9     156.2
span, band 32 (fF)             191.2     217.6     164.0
span, band 63 (fF)             190.6     216.1     163.6
summed C, band 0, code 0 (fF)  1189      1308      1079
f, band 0 (GHz)                1.175     1.029     1.324
f, band 63 (GHz)               3.688     3.189     4.324
run time, one thread (s)       217       285       228
============================== ========= ========= =========

A carry is named by its lower code. The largest falls are at 2047 to 2048 at
bands 32 and 63. A typical fall away from the big carries is 40 to 60 aF, one
LSB cell, or 30 to 40 ppm of the summed capacitance. At typ and fast the
weakest carries are those into bits 4 to 8 at band 0, taken from the low end
of the code. A unit's step shrinks at low f, while the weight of an LSB cell
(bits 0 to 4, cmim divider) hardly moves. At typ and band 0 the 0 to 1 fall is
46.5, 46.1 and 45.7 aF at 0.88, 1.25 and 1.63 GHz.

At fast the four reversals are 31, 63, 127 and 255 at band 0 (-2.7 to
-4.8 aF, about 0.1 LSB cell). The same carries from the top end, at a
frequency 11 % higher, fall by 8 to 12 aF. A development run at fast with
45 ns transients (settled f 1.380 GHz at code 0 and 1.555 GHz at code 4095)
gives falls of +3.3, +3.4, +3.0 and +1.4 aF at these four carries. Their sign
therefore rests on a 4 % error in the analysis frequency, and either way the
margin lies within 0.12 LSB cell of zero. The row fails at fast as the bench
stands.

Mismatch
--------

signoff draws a sample by switching the header to the mismatch sections of
the kit (mos_tt_mismatch for lv and hv MOS, res_typ_mismatch,
cap_typ_mismatch and hbt_typ_mismatch, with dio_tt) and by setting .option
seed to the sample number. The mismatch of the kit reaches the cmim caps.
cap_cmim scales its core by agauss(1, 0.01) divided by the square root of its
area in um^2, which is 0.65 % for a 1.55u unit. The draw is made once for each
instance, so the m units of one instance (m=8 for bit 11 on each node) move
together. The cparasitic wire loads and the diodes do not vary.

Every one of the 10 samples reverses at least one carry, so
fine_monotonic_mismatch fails (1 to 15 reversals, against 0 without
mismatch). The 11 runs of typ took 2388 s of CPU, 217 s each.

====== ========= ================ ===================================
Seed   Reversals Smallest fall    Carries reversed (lower code)
                 (aF)
====== ========= ================ ===================================
1      15        -333.7           511, 1023, 2047, 3071, 3583
2      10        -162.2           31, 127, 511, 1023, 3071, 3967
3      8         -131.9           511, 1023, 3071, 3583
4      6         -261.0           1023, 3071
5      9         -112.6           63, 255, 2047, 3839, 4031
6      4         -648.0           31, 2047
7      13        -184.9           63, 255, 1023, 3071, 3839
8      8         -349.6           511, 1023, 3071, 3583
9      1         -4.3             63
10     2         -29.4            127, 3967
====== ========= ================ ===================================

Of the 36 reversed carries, 20 reverse at all three bands and the other 16 at
band 0 alone, where the nominal margins are smallest. The large ones follow
the bit weights rather than f. Over the 10 samples at band 32 the standard
deviation of the fall is 637 aF at 2047 to 2048, 228 aF at 1023 to 1024,
121 aF at 511 to 512, 80 aF at 255 to 256, 22 aF at 31 to 32 and 0.9 aF at 1
to 2. It grows with the number of units that change sides.

Two development runs with cap_typ_mismatch alone (seeds 1 and 2, everything
else typ) give 9 and 6 reversals, with smallest falls of -235 and -121 aF, at
the same carries. The cmim mismatch alone is therefore enough to reverse them.

At typ a big carry falls by 35 to 240 aF, while the switched step of one unit
has a standard deviation of about 15.5 aF (0.65 % of 3.8 fF, times the 0.63
share of the cmim in the step). The 2047 to 2048 carry swaps 64 units for 63,
so its standard deviation is about sqrt(127) x 15.5 = 175 aF with independent
units, and about 415 aF with one draw for each instance as the kit does it.
These two figures are estimates, not simulations, and the spread of the
samples lies above the lower one. As drawn, the fine DAC is not monotonic
under mismatch at its upper carries.

Limits of the method
--------------------

The check is first order. It assumes that every collector node has the same
sensitivity of the period to its capacitance, although stage 4 carries bits 0
to 8 and its nodes hold 20 to 45 fF more than those of the other stages. It
uses only the imaginary part of the admittance, and the conductance of the DAC
branches (bleed and switch) also changes with the code. It is a small-signal
reading at the balanced operating point and at the fundamental, so the large
swing and the harmonics are left out. The analysis frequency is that of the
start-up cycles, as described above.

Not run: the extracted netlists (no layout yet), mismatch at slow and fast
(the row is typ only), a transient that confirms any single carry, and a full
signoff run.
