Bang-bang phase detector
========================

bbpd runs from vdd. Its buffers and sense amplifier are drawn in xschem with
their own transistors, and its reference stage, latch, inverters and retiming
flip-flop are kit standard cells. ``early`` is high when fb rose before
``ref_matched``, the internal copy of ref described below.

Reference stage
---------------

The threshold of a sense-amplifier detector follows the difference of its two
input edges, so ref is given the same edge as fb before the two are compared.
ref passes a copy of the last stage of tspc_div: a kit inverter (x4), which
falls as ref rises like the TSPC output f1, a kit nand2_1 (x5) driven on pin A
with pin B held high like x42 of tspc_div, a kit buf_4 (x6) like x43, and two
wire loads of 15 fF, which stand for the 15 fF inside tspc_div and the 15 fF
of fb wire in the top. Its output ``ref_matched`` is the node that matches the
fb pin, and both drive the same input buffer of the detector.

The threshold of the detector is defined as t(fb) − t(ref_matched), both
taken where the rising edge crosses vdd/2, at which ``early`` changes. Every
detector testbench measures it this way, and the loop bench measures the
phase error between the same two points (``xbbpd.ref_matched`` in the top).

ref_matched lags the ref pin by the delay of the copy. The table gives it with
ref driven as the loop bench drives it (a kit buf_4 on the bench supply from
50 ps edges, with 15 fF of wire), together with both edges from 20 to 80 % of
vdd, with fb from the tspc_div output stage of the testbenches.

========================================= ======= ======= =======
Figure                                    typ     slow    fast
========================================= ======= ======= =======
ref pin to ref_matched at vdd/2 (ps)      163.1   233.2   116.3
ref_matched edge (ps)                     54.9    79.4    37.4
fb edge (ps)                              55.0    79.5    37.6
========================================= ======= ======= =======

Schematic, ``signoff sim signoff/whetgear.toml bbpd --corner C --samples 0``
(``copy_delay_ps``, ``matched_edge_ps``, ``fb_edge_ps``).

Input buffers
-------------

ref_matched and fb each pass the same three-inverter buffer. On the ref path
the second stage drives the sense amplifier clock (``clk``) and the third the
retiming clock (``clk_b``). On the fb path the second stage gives ``fb_t`` and
the third ``fb_c``, and the pair drives the input transistors. The rising
input thus leads the falling one by one stage, so the pair crosses high and
the sense amplifier never sees both gates low at the decision. Dummy gates
give each node of one path the load of its twin on the other path.

Only rising input edges are judged, so the first stage is skewed for them: a
4 um nMOS against a 0.75 um pMOS, both at L = 0.13 um. Its low trip point lets
a slower edge trip it earlier, which offsets part of the delay that a slower
edge adds, and the threshold moves by about 0.36 ps for each ps of difference
between the two input edges, against 0.47 ps with the balanced L = 0.2 um
stage that it replaced (see Sensitivity to the fb edge). The third stage
keeps L = 0.2 um. The mismatch model of the kit gives every device a length
spread of 2 nm, which is 1.5 % of the current at minimum length whatever the
width.

Sense amplifier
---------------

The sense amplifier is a StrongARM stage that evaluates while clk is high.

=================== ============ ==============================================
Devices             Size         Reason
=================== ============ ==============================================
tail (M0)           6u           twice the input pair, for a fast start
input pair (M1, M2) 3u           offset well under 1 ps at the slope of fb_t
latch nMOS (M3, M4) 2u           regeneration
latch pMOS (M5, M6) 1.5u
precharge (M7-M10)  0.5u         small, for less fight at the edge
tail precharge M11  0.5u         no floating node that carries a history
fb_t skew (MSK)     27.5u, ng=4  delays fb_t by the sampling delay
=================== ============ ==============================================

The sense amplifier samples about 20 ps after its clock crosses mid-rail.
MSK, an nMOS capacitor on ``fb_t``, delays the data by the same amount. Both
delays scale as gate delays, so the trim holds over the corners. MSK moves the
threshold by about 0.84 ps per um of width, and its width puts the threshold
within 0.4 ps of zero at typ, slow and fast.

M11 precharges the tail with the other nodes. Without it the tail floats
through the precharge phase at the level that the last evaluation left, and
the threshold of a first edge after power-up differed from that of an edge
after a full reference cycle by 2.7 ps. With it the two agree within 0.01 ps,
so the testbenches judge a first edge.

``out_n`` falls when fb was high at the ref edge.

Latch and retiming
------------------

Each of ``out_p`` and ``out_n`` drives a kit inverter (sg13g2_inv_1), and the
two inverters set and reset a latch of two kit nor2_1 gates, both on pin a so
that the loads are equal. The inverters keep the state of the latch off
``out_p`` and ``out_n``, so the sense amplifier's regeneration does not depend
on the previous decision. The latch (``hold`` is high after an early decision)
holds the decision through the precharge phase. A kit flip-flop (dfrbp_1)
clocked by ``clk_b`` retimes it on the falling edge of ref, which leaves the
sense amplifier 5 ns to resolve and comes 5 ns before the logic samples
``early``.

The cell holds 30 transistors of its own, eight kit cells (three inverters,
one nand2_1, one buf_4, two nor2_1, one dfrbp_1), 30 fF of wire load on
ref_matched and 20 fF (150 um) on ``early``.

Ports
-----

======== ========= ======================================================
Port     Direction Description
======== ========= ======================================================
vdd      supply    1.2 V
ref      in        100 MHz reference, from a kit buffer
fb       in        tspc_div fb
early    out       high when fb rose before ref_matched, valid 5.5 ns
                   after ref
======== ========= ======================================================

Testbenches
-----------

The three detector testbenches drive the DUT as the top does. ref comes from
a PULSE source with 50 ps edges through a kit buf_4 on the bench supply and
15 fF of wire. fb comes from the output stage of tspc_div: a PWL clock through
a kit buf_2 (the converter's output) and tspc_div's own clock inverters
(inv_2, inv_4, 8 fF and the clock gates of five flip-flops) into a TSPC output
stage of the divider's sizes, whose output f1 carries the gates that it drives
in the divider, then a kit nand2_1 on pin A, a kit buf_4 and 15 fF + 15 fF of
wire. ``early`` drives a kit dfrbp_1 clocked by ref, as in the logic. The DUT
has its own supply, for its power.

A shift of the fb clock source moves fb against ref. The threshold is always
the measured t(fb) − t(ref_matched) at vdd/2, so the delays of the drivers and
of the copy drop out. Decisions in a search are read at the latch (``hold``)
1.9 ns after the edge.

``benches/bbpd.sp`` measures the skew of the two chains on a first run. A
20 ns run then puts fb 20 ps late on the first edge and 20 ps early on the
second. It reads ``early`` after each falling edge of ref
(``early_when_fb_lags``, ``early_when_fb_leads``), the settling of ``early``
from the ref pin to 90 % of vdd (``early_settle_ns``), the cell's supply over
one cycle (``power_mw``) and the highest and lowest level of the sense
amplifier's nodes (``sense_node_max_v``, ``sense_node_min_v``). A bisection
over ±20 ps in eight runs (0.16 ps) finds ``offset_ps``. The mismatch samples
of signoff use the same deck.

``benches/bbpd_history.sp`` checks that a decision does not depend on the one
before. The edge at 1.5 ns sets the history with fb 20 ps early or 20 ps
late, and the edge at 11.5 ns is judged. ``history_errors`` counts wrong
decisions at ±2 ps after each history (four runs), and a bisection over
±10 ps in seven runs finds the threshold after each history.

``benches/bbpd_edge.sp`` holds three detectors, each with its own ref driver
and fb chain, against fb edges of 25, 35 and 45 ps (20 to 80 % at the fb
pin). One wire load on each fb, which stands for both of its 15 fF loads, is
set by a secant search on the edge in four runs. At slow the buf_4 gives no
less than 37.6 ps, so the 35 ps chain ends in a buf_8 and the 25 ps chain in
an inv_4 and an inv_8 (the buf_8 gives no less than 26.8 ps). A bisection over
±30 ps in nine runs then finds the three thresholds together.
``threshold_max_ps`` is the largest of them. It stays at 1000 ps when an edge
misses its target by more than 1.5 ps or a threshold reaches the end of the
search.

Results
-------

All figures come from the schematic. The runs are ``signoff sim
signoff/whetgear.toml BENCH --corner C``, with ``--samples 0`` for the
nominal bbpd run.

========================= ======= ======= ======= ========================
Figure                    typ     slow    fast    Testbench
========================= ======= ======= ======= ========================
offset_ps                 −0.39   −0.08   0.09    bbpd
early, fb leads 20 ps     1       1       1       bbpd
early, fb lags 20 ps      0       0       0       bbpd
early_settle_ns           5.74    6.04    5.52    bbpd
power_mw                  0.046   0.042   0.051   bbpd
sense_node_max_v          1.41    1.34    1.45    bbpd
sense_node_min_v          −0.19   −0.13   −0.23   bbpd
threshold after early     −0.39   −0.24   0.09    bbpd_history
threshold after late      −0.39   −0.09   0.10    bbpd_history
history_errors            0       0       0       bbpd_history
threshold, fb 25 ps       9.45    17.57   3.94    bbpd_edge
threshold, fb 35 ps       5.45    13.81   0.82    bbpd_edge
threshold, fb 45 ps       2.38    9.68    −1.66   bbpd_edge
threshold_max_ps          9.45    17.57   3.94    bbpd_edge
========================= ======= ======= ======= ========================

Offset from mismatch, 30 samples with the fixed seeds of signoff
(``signoff sim signoff/whetgear.toml bbpd --corner C --samples 30``):

================== ======= =======
Figure             typ     slow
================== ======= =======
mean (ps)          −0.19   −0.01
sigma (ps)         2.24    2.54
least (ps)         −5.89   −6.84
greatest (ps)      3.95    4.72
CPU time (s)       859     949
================== ======= =======

The specification's limit on the sigma is 6.6 ps and the architecture plan's
budget 3 ps. The row detector_offset_sigma holds the typical corner and the
row detector_offset_sigma_slow the slow corner. The runs above name the corner
on the command line. No whole signoff run has been made with the slow row, so
that it samples at its own corner is taken from the manual of signoff
(samples run at the typical corner or at the row's corners).

CPU time of one run on one thread (s):

================= ======= ======= =======
Testbench         typ     slow    fast
================= ======= ======= =======
bbpd              27      35      22
bbpd_history      142     146     109
bbpd_edge         81      85      91
================= ======= ======= =======

At the crossings of ``benches/crossings/cmos.toml`` (both at vdd 1.14 V, run
once outside CI with ``signoff sim -j 1 benches/crossings/cmos.toml bbpd
--corner slow_cold,fast_hot_low --samples 0``, 61 s of CPU for both) the
detector decides right both ways and ``offset_ps`` is 5.65 ps at ss, wcs
passives and −40 °C and −1.17 ps at ff, bcs passives and 125 °C. The tail
precharge lengthens the sampling delay, and at ss and −40 °C it no longer
tracks the delay of MSK. A tail held at vdd − Vt by an nMOS on clk_b tracked
better (3.8 ps there) but carried a history (see the design failures).

Sensitivity to the fb edge
--------------------------

With equal edges on fb and ref_matched, as in the top, the threshold stays
within 0.4 ps of zero. When the fb edge differs from ref_matched's, the
threshold moves by about 0.36 ps per ps at typ, 0.41 ps per ps at slow and
0.28 ps per ps at fast (fb from 25 to 45 ps). The project's row
detector_edge_threshold asks for ±1 ps over fb edges of 25 to 45 ps at every
corner. It is missed, with 17.6 ps at slow, where ref_matched has a 79 ps
edge, and stands in signoff/pending. The attempts to lower the sensitivity are listed
under bbpd in the design failures.

Open items
----------

Clock feedthrough and charge sharing push switching nodes past the rails at
fast. In the sense amplifier the highest level is 1.45 V and the lowest
−0.23 V at fast (bbpd, ``sense_node_max_v`` and ``sense_node_min_v``). After
a decision the low side of the latch (``x_n`` with ``out_p``) is cut off from
ground by the input pair and is coupled to about −0.1 V, where it stays for
4.2 ns, 1.36 V across its precharge pMOS (node levels of the 20 ns run of
bbpd.sp with fb 300 ps late and then 300 ps early, fast, read from a waveform
that was not kept). The architecture plan allows no more than 1.32 V across
any two terminals of an lv device in any code or state, so these transients
miss that limit. Static levels and power-up stay within 0 V and vdd, since
the cell has one supply.
