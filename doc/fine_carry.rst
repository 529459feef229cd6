Fine DAC monotonicity
=====================

The fine DAC raises f by removing capacitance from the eight collector nodes
of the ring (see *Ring oscillator*, section Fine DAC). In the symmetric
four-stage ring every collector node has to first order the same
sensitivity of the period to its capacitance, so f rises at a code step
exactly when the capacitance summed over the eight nodes falls. The
fine_carry bench checks this at every carry of the code, where a wrong
weight shows first: the 31 boundaries between unary segments (code 128k + 127
to 128(k + 1)) and the carries of the seven lower bits (code 2^b - 1 to 2^b).
It runs at bands 0 and 63, the ends of the frequency range.

Measurement
-----------

The bench biases the ring with the bias cell and drives every band, segment
and bit line from a DC source through sg13g2_buf_1, as the top does, at the
levels that whetgear/codes.py gives for each code. Each collector node is an ngspice sp
port (50 ohm) behind 1 uF, which leaves the operating point untouched. The
sp analysis returns the admittance matrix of the eight ports, the
capacitance of a node is C = Im(Y_kk)/w, and the bench sums it over the
nodes.

Y_kk is the admittance of one node with the other seven shorted. A DAC cell
is a shunt from one collector to ground, so its admittance adds to one
diagonal entry. In the drawn core a cell's switch node also couples to its
neighbours' and to the other collector of its stage, so cells do not add up
exactly. The open-circuit
impedance of a node is not used, because at the balanced operating point it
is dominated by the regenerative loop of the ring.

Every band runs 77 codes in one ngspice process, in a .control loop that
alters the segment and bit line sources and solves each code's operating
point from the last one:

* the first code of every segment count (128k, k = 0 to 31),
* each lower bit alone (2^b, b = 0 to 6),
* the last code of every segment count (128k + 127),
* the code below each lower bit's carry (2^b - 1, b = 1 to 6).

Every fall is read directly from the two codes of its carry: a segment
boundary from 128k + 127 and 128(k + 1), the carry into bit b from 2^b - 1
and 2^b. The weight w_b of a lower bit (code 0 less code 2^b) is reported,
and so is the largest departure of a last code from the first code less the
sum of the lower weights, which measures how far the cells are from adding
up.

The analysis frequency is the mid-range f of the band from the osc bench's
estimate for the corner. The weight of a lower bit is its divider's share of
a unit, which moves little with f, while a unit's switched step rises with
f, so the falls at band 0 are the smallest.

Figures
-------

=============================== ====== =============================================
Figure                          Unit   Meaning
=============================== ====== =============================================
fine_reversals                         carries where the summed capacitance does not
                                       fall, over both bands
fine_c_step_min_af              aF     smallest fall over all carries and bands
fine_c_step_max_af              aF     largest fall
fine_c_span_ff                  fF     capacitance at code 0 less that at 4095, the
                                       lesser band
fine_segment_margin_min_lsb     LSB    smallest fall at a segment boundary, in mean
                                       steps (span / 4095)
fine_segment_margin_max_lsb     LSB    largest fall at a segment boundary
fine_additivity_error_af        aF     largest departure of a last code from the first
                                       less the sum of the lower weights
=============================== ====== =============================================

fine_monotonic judges fine_reversals (at most 0) at every corner, and
fine_monotonic_mismatch judges it in 10 mismatch samples at typ. A missing
or unread line, a value that is not finite or an ngspice error stops the
bench with a non-zero exit. The bench writes fine_carry.csv into the run
folder, with a row for every carry and weight at each band.

Results
-------

Schematic netlists of bias, ring_core and ring_dac, no mismatch, one
ngspice thread (``signoff sim signoff/whetgear.toml fine_carry --corner C
--samples 0``, runs fc_typ5, fc_slow1 and fc_fast1). A carry is named by the
bit it sets, or by the segment count it leaves.

=================================== ========= ========= =========
Figure                              typ       slow      fast
=================================== ========= ========= =========
fine_reversals                      0         0         0
smallest fall (aF), bit 0           8.8       8.9       8.2
falls at segment boundaries (aF)    151-153   168-173   129-130
smallest segment margin (LSB)       6.65      6.80      6.31
largest fall (aF)                   153       173       130
span, lesser band (fF)              92.8      101.3     83.2
additivity error (aF)               2.6       2.3       2.8
analysis f, band 0 / 63 (GHz)       1.38/4.33 1.11/3.50 1.73/5.43
CPU time (min)                      6.7       15.3      6.5
=================================== ========= ========= =========

A segment weighs 2.90 to 2.95 fF at typ (128 LSB of the span), and its
boundary falls by about 6.7 LSB. The lower-bit weights, in LSB of the span,
are 0.45, 1.20, 3.09, 7.33, 14.92, 30.43 and 64.06 for bits 0 to 6 at typ
and band 0, and move by less than 0.1 LSB from band 0 to band 63 and across
the corners. Each carry into a lower bit therefore falls by 0.4 to 3.5 LSB,
and the carry into bit 6 by 6.7 LSB. The smallest fall is that of bit 0
itself. The code steps are therefore uneven, from 0.4 LSB at bit 0 to about
6.7 LSB at a segment boundary, around a mean step of one LSB.

At slow the operating point of each code takes about twice as long as at
typ and fast, which sets the slow corner's CPU time.

These three runs came before the hold line of ring_dac got its coupling
capacitor and its 64-unit pull-down. Hold is low at the operating point
that the bench linearises, so neither touches the collector admittances,
but slow and fast were not run again. The typical corner was run again on
the final cells with the mismatch samples below.

Extracted core
--------------

On the drawn core (clean-clone run of that change, nominal at every corner
and 10 mismatch samples at typ) each unit switches about a third less than
on the schematic, because its switch node carries about 1.5 fF of drawn
plate and wiring, and the cells no longer add up: a last code departs from
the first less the lower weights by 290 to 320 aF. With the dividers of bits
4, 3 and 2 grown to 2.96, 4.31 and 7.335 um:

=================================== ========= ========= =========
Figure                              typ       slow      fast
=================================== ========= ========= =========
fine_reversals                      2         0         3
smallest fall (aF)                  -18.7     3.6       -40.7
smallest segment margin (LSB)       3.93      5.03      2.55
span, lesser band (fF)              93.3      101.8     83.6
additivity departure (aF)           306       315       293
=================================== ========= ========= =========

The reversals are the carries into bit 5 (-0.80 and -0.63 LSB at typ at
bands 0 and 63, -1.96 and -1.80 LSB at fast) and into bit 3 at fast and
band 0 (-0.07 LSB). Every mismatch sample reverses at the carry into bit 5,
once or twice. Bit 5's divider is 1.34 um, and a run with it at the least
cmim of 1.15 um (slow only, run fc5_slow, not landed) raised the least fall
at slow to 9.5 aF and cut the least segment margin to 2.7 LSB. The rows stand
in signoff/pending.

Mismatch
--------

signoff draws a sample by switching the header to the mismatch sections of
the kit and by setting .option seed to the sample number. The kit's cmim
mismatch is drawn once for each instance, so every unit of the fine DAC
draws its own. The run ``signoff sim signoff/whetgear.toml fine_carry
--corner typ --samples 10 -j 3 --out build/runs/fc_mc1`` on the final cells
took 52 CPU minutes for the nominal run and the 10 samples.

====== ========= ============ ============================ =========
Seed   Reversals Least fall   Least segment boundary       Additivity
                 (aF)         (aF, LSB, where)             (aF)
====== ========= ============ ============================ =========
none   0         8.81         152.7, 6.65, b0 segment 15   0.15
1      0         9.09         92.8, 4.04, b0 segment 1     0.15
2      0         8.93         115.7, 5.04, b0 segment 26   0.15
3      0         8.90         81.3, 3.54, b0 segment 4     0.15
4      0         8.77         104.6, 4.62, b63 segment 15  0.15
5      0         8.71         67.2, 2.93, b0 segment 29    0.15
6      0         8.76         91.7, 4.00, b0 segment 19    0.15
7      0         8.80         64.4, 2.81, b0 segment 25    0.15
8      0         9.01         115.8, 5.03, b0 segment 3    0.15
9      0         8.84         132.6, 5.85, b63 segment 7   0.15
10     0         9.07         121.5, 5.28, b0 segment 5    0.15
====== ========= ============ ============================ =========

No carry reverses in any sample. The smallest segment margin falls from
6.65 LSB without mismatch to 2.81 LSB (64 aF) in the worst sample. The
carries of the lower bits spread with the size of the cells they swap, from
0.4 aF at bit 0 to 83 aF at bit 6 (118 to 201 aF) over the samples at either
band, and the least of them stays at bit 0 (8.7 to 9.1 aF).

Decoders in the logic
---------------------

With the segment and bit lines driven from the logic, the bench reads the
same carries at typ: no reversal, a least fall of 8.81 aF at bit 0, segment
boundaries falling by 6.65 to 6.68 LSB, a span of 92.75 fF and an additivity
error of 0.15 aF (run fc_typ, 1.7 CPU minutes). Two mismatch samples at typ
(run fc_mc2, 4.6 CPU minutes with the nominal run) show no reversal, least
falls of 8.84 and 8.99 aF and least segment margins of 5.77 and 3.73 LSB.
The kit draws mismatch instance by instance, and the decoder's instances
have left the netlist, so these draws differ from those of the same seeds in
the table above.

Limits of the method
--------------------

The check is first order. It assumes that every collector node has the same
sensitivity of the period to its capacitance, although the lower bits sit on
six of the eight nodes. It uses only the imaginary part of the admittance,
and the conductance of the DAC cells also changes with the code. It is a
small-signal reading at the balanced operating point and at the
fundamental, so the large swing and the harmonics are left out.

Not run: the extracted netlists (no layout yet), mismatch at slow and fast
(the row is typ only) and a transient that confirms any single carry.
