Ring oscillator
===============

The oscillator is a four-stage differential ECL ring. It is drawn as two leaf
cells. ring_core holds the four stages and the fine DAC's capacitors,
switches and hold clamps, and is the block that is laid out. ring_dac holds
the tail DAC and the hold line. The control logic decodes the band and fine
codes into the lines that switch both DACs (see *Decoders in the logic*).
The SPICE top (``whetgear``) buffers those lines and connects the two cells
to the bias cell, which sets vload and vbn.

Stage 1 drives cml_div2 (t1p, t1n) and stage 2 drives outbuf (t2p, t2n).
Stage 4 feeds stage 1 crossed, which closes the ring with an odd number of
inversions. Stages 3 and 4 carry dummies of the tap loads, so that all four
stages see the same load.

Stage
-----

Each stage (ring_stage) is an npn13G2 pair on its tail line, two collector
loads and two npn13G2 emitter followers on cascoded hv nMOS sinks at vbn.

=================== ======================================= ==========================================
Device              Size                                    Reason
=================== ======================================= ==========================================
pair                npn13G2, Nx=1                           below 1 mA at band 63, under the peak of fT
load                sg13_hv_pmos w=22u l=0.4u, ng=2         triode load, two 11 um fingers on one drain
load gate resistor  rppd w=0.5u l=19u (about 10 kohm)       active-inductor load, see below
parallel load       rppd w=1u l=16.3u (4.3 kohm)            carries most of the band 0 current
follower            npn13G2, Nx=1
follower sink       sg13_hv_nmos w=68u l=1u, ng=68          about 0.17 mA, 68 fingers of the tail unit
sink cascode        sg13_hv_nmos w=8u l=0.45u, ng=2         keeps the sink's capacitance off the output
cascode gate        sg13_hv_pmos w=10u l=1u, ng=2, diode    one gate-source drop below vcc
gate feed           sg13_hv_nmos w=4u l=1u, ng=4            four tail units at vbn, about 11 uA
=================== ======================================= ==========================================

The pMOS load has its gate at vload, which the swing replica of the bias
cell sets, and works in triode at the upper bands. Its gate reaches vload
through a resistor. At the ring's rate the gate then rides on the drain,
which removes about half of the channel's gate capacitance from the
collector (16 % more f at band 63 and slow, schematic, run not recorded).
The parallel rppd is one short, wide strip (about 2 fF), because a long
narrow resistor of the same conductance carries about twenty times the
capacitance.

The follower sink is drawn from fingers of the tail unit's size (1 um by
1 um), so that its current stays a fixed multiple of the tail's over
temperature. A sink of four 10 um fingers at l=0.5u carried 36.6 tail units
at -40 C and 57.6 at 125 C at slow, and the ring at the N = 32 code then
ran 16 % slower cold than hot (+987 ppm/K). The followers' pull-down
weakened against the swing as the die cooled. The fingers share drains, and
the kit works out their diffusions.

Those 68 fingers put about 27 fF of drain junction and gate overlap on a
follower output, and their drawn drains about 7 fF more. A cascode between
the output and the sink leaves about 4 fF of its own there, which took the
extracted core's top band at slow from 3.19 to 3.93 GHz (see the failures
document, section Ring layout). Each stage makes its own cascode gate line,
vcas, from a pMOS diode at vcc fed by four tail units, so vcas sits one
gate-source drop below vcc and follows the outputs' levels as vcc moves:
1.49, 1.62 and 1.76 V at slow, typ and fast (schematic with the slice's
parasitics, scratch decks). The sink then keeps 80 mV over its saturation
voltage at slow, and its current falls about 10 % with its lower drain
voltage.

Tail DAC
--------

A tail unit is an sg13_hv_nmos (w=1u l=1u) at vbn over a grounded lv nMOS
switch, and carries a sixteenth of the bias current. Each stage draws 44
fixed units, whose switch has its gate at vdd, so no tail current flows
before vdd is up. The band code's two top bits pick one of four segments of
16 bands, in which a band step adds 1, 2, 4 or 8 units. Each step then
stays near 5 % of the tail current or below over a 6.3 to 1 range of
current, which one fixed step size could not give with 64 bands.

=========== ============= =================
Band        Units a stage Step (units)
=========== ============= =================
0 to 15     44 to 59      1
16 to 31    60 to 90      2
32 to 47    92 to 152     4
48 to 63    156 to 276    8
=========== ============= =================

Each switch carries the units of all four stages in its group, 1 um of width
for every four units, so every group drops the same 9 mV.

The switches take 19 band lines, which the logic decodes from the band code
with t1 = band[5] or band[4] and t3 = band[5] and band[4]. The bias cell's
replica DAC takes the same lines.

=========== ===================== ================================
Line        Units a stage         Decoded as
=========== ===================== ================================
ba[3:0]     8, 4, 2, 1            band[3:0]
bb[3:0]     8, 4, 2, 1            band[3:0] and t1 (from band 16)
bc[3:0]     16, 8, 4, 2           band[3:0] and band[5]
bd[3:0]     32, 16, 8, 4          band[3:0] and t3 (from band 48)
bt[0]       16                    t1
bt[1]       32                    band[5]
bt[2]       64                    t3
=========== ===================== ================================

Fine DAC
--------

The fine DAC removes capacitance from the eight collector nodes as the code
rises, so a higher fine code raises f. A unit (ring_unit) is the smallest
cap_cmim that the kit draws (w=l=1.15u, 1.32 um2, about 2.2 fF) from a
collector to a switch node, an sg13_lv_nmos switch (w=0.5u) to ground and a
minimum sg13_hv_nmos hold clamp (w=0.3u l=0.45u) to ground.

The upper five bits (fine[11:7]) drive 31 equal unary segments. Each segment
is a pair of units on the two collectors of one stage, and segment j sits on
stage (j mod 4) + 1, so the segments spread evenly over the ring. Every
segment has the same units, switch and clamp, and on and off capacitance
scale together.

The lower seven bits are binary. Bit 6 is one unit (half a segment). Bits 5
to 0 each hang a cmim divider to ground on the switch node of a unit, and
each switch is widened with its divider so that its on resistance times the
node capacitance stays near that of a unit, and the weights hold from 1 to
6 GHz. The dividers of bits 4, 3 and 2 were grown for the drawn core, whose
units switch about a third less than the schematic's (see the failures
document, section Ring layout). The weights are set below binary so that every carry lowers the
capacitance with margin under mismatch (see *Fine DAC monotonicity*).

=========== ======== =========================== ==============
Bit         Node     Divider (cmim, square side)  Switch width
=========== ======== =========================== ==============
6           c4p      none (one unit)              0.5u
5           c4n      1.34u                        1u
4           c1p      2.96u                        2u
3           c1n      4.31u                        4u
2           c2p      7.335u                       8u
1           c2n      9.97u                        16u
0           c3p      16.64u                       16u
=========== ======== =========================== ==============

The segment and bit lines come from the logic, each through a kit buf_1 in
the top. A segment line seg[j] is high, and segment j connected, while
fine[11:7] is at most j. The bit lines bitn[6:0] carry the complement of
fine[6:0], so a set bit opens its switch.

Decoders in the logic
---------------------

The fine DAC's decoder and the band decoders of ring_dac and the bias cell
are part of the synthesised logic (``whetgear_code_lines`` in whetgear_ctrl),
which drives the 19 band lines, the 31 segment lines and the 7 bit lines from
its band and fine registers. In the analog netlist they were 288 and 2 x 84
PSP instances, most of which hold a static level through a run. Every transistor run
of the loop and the ring is bound by device evaluation, and a static device
costs as much per time step as a switching one, so the decoders were paid
for at every step. The top buffers each line with a kit buf_1, as it did each
code bit before. whetgear/codes.py holds the same decoding for the benches,
and every bench that sets a static code takes its lines from there.

The instance count of the whole top, from a flattening of spice/whetgear.spice
with the cell netlists and the kit's std-cell netlists (each instance counted
once whatever its m):

======================== ============ ============
Instances                Decoders in  Decoders in
                         the cells    the logic
======================== ============ ============
PSP (lv and hv MOS)      1146         846
of which code buffers    88           244
of which bias            161          77
of which ring_dac        474          102
VBIC (npn13G2)           50           50
r3_cmc (rppd)            35           35
======================== ============ ============

The ring reading at band 44 of the loop bench's characterisation (fine 0,
then fine 4095 from 5.45 ns, 8.5 ns in all, typ) was run on both forms side by
side from the same deck text, with the top and cells of each. It took
8.8 CPU seconds with the decoders in the cells and 4.6 s with them in the
logic, over the same 1216 time steps (5082 and 5100 Newton iterations). The
matrix load, which is the device evaluation, fell from 6.5 to 3.3 s (runs
ring_cpu/before and ring_cpu/after, schematic, ``.options acct``).

Power-on hold
-------------

While vcc rises, an open switch node would follow its collector through the
unit capacitor to well above the 1.32 V that an lv device may see. Every
switch node therefore carries a minimum hv nMOS clamp on the hold line. A
cap_cmim of 25 um by 25 um (about 0.95 pF, several times the clamp gates) from
vcc makes hold follow a vcc ramp of any speed, and a weak hv pMOS
(w=0.3u l=10u) keeps it at vcc afterwards. 64 tail units at vbn (120 uA)
pull hold down once the bias runs and clear the capacitor in about 20 ns.
vbn needs both en (vdd) and vcc, so the clamps hold through either supply
order. A clamp adds 0.23 fF to a switch node, where a resistor bleed would
have added several femtofarads.

Layout
------

ring_core is the one drawn block (layout/ring_core.py, ``make gds``; picture
in doc/ring_core.png). The script places the kit's PCells (hv nMOS and pMOS,
lv nMOS, rppd, cmim, taps) and the kit's npn13G2 cell from sg13g2_pr.gds,
and draws the wires between them. The core is 88 um by 129 um, four slices
in two rows: stages 1 and 2 above, stages 4 and 3 below. Each slice is one
cell drawn once and flipped, so that the four npn blocks meet in the middle
and every link between stages runs between neighbouring blocks.

A slice holds, from the middle outwards:

- the npn block, 13.4 um square: the pair above the row boundary and its
  followers above the pair, Q1 under Q4 and Q2 under Q3, so that a stage's
  two outputs reach the next pair over equal lengths;
- the triode loads on one n-well above the followers, the parallel load
  resistors beside them and the gate resistors outside those;
- beside the npn block, the sinks (two 17-finger rows a pair, the drains of
  a pair joined between its rows and gathered on Metal3), the cascodes in
  the channel between sinks and npn block, and the cascode gate generator
  above them;
- the fine rows above the loads, one row of up to nine units for each
  collector, the collector on a TopMetal1 strap over the row's top plates,
  and the two rows' straps 4 um apart;
- the lower bits' switches, clamps and dividers in a bay beyond the rows.

The links run on Metal3 between stages 1 and 2 and between stages 3 and 4,
and on Metal4 from stage 2 to 3 and from stage 4 to 1 (the ring's
inversion, straight across the row boundary). The collectors rise to their
rows on Metal4. vcc joins the slices on Metal5, vload on Metal3 and Metal4,
hold and ground on Metal3, and vbn on Metal2 along the row boundary.

The dummy loads on stages 3 and 4 are cap_cmim capacitors fed from the
outputs at the cascodes. They stand for the taps' next stages as measured at
typ (cml_div2 21.6 fF with its line, outbuf 14.4 fF), with the top's 5 fF of
line, less the capacitance of the feed drawn to them: 3.87 um (23.1 fF) on
stage 3 and 3.325 um (17.1 fF) on stage 4.

The cells that are not drawn keep their estimated wire loads, at 0.1 fF for
every um of minimum-width Metal2 or Metal3.

=========================== ================ ============ ====================
Net                         Length (um)      Load (fF)    Placed in
=========================== ================ ============ ====================
tail line, DAC to edge      60               6            ring_dac
band lines to the switches  40               4            ring_dac
segment and bit lines       80               8            top
taps t1p, t1n, t2p, t2n     50               5            top
vload, vbn between cells    200              20           top
=========================== ================ ============ ====================

Ports
-----

The ports of both cells are fixed by the top. Bus ports are drawn as one pin
for each bit, because xschem writes a top-level bus pin as a comma-joined
list and ngspice then leaves the ports after it open without an error.

ring_core:

=============== ====== ========================================================
Port            Dir    Description
=============== ====== ========================================================
vcc             supply 2.5 V
vload           in     gate of the pMOS loads, from the bias replica
vbn             in     gate of the follower sinks
tail1 to tail4  inout  stage tails, to ring_dac
hold            in     gate of every hold clamp, high until the bias runs
seg[30:0]       in     segment lines, high connects the segment
bit[6:0]        in     lower bit lines (bitn in the top), high connects the bit
t1p, t1n        out    stage 1 followers, to cml_div2
t2p, t2n        out    stage 2 followers, to outbuf
=============== ====== ========================================================

ring_dac:

=============== ====== ========================================================
Port            Dir    Description
=============== ====== ========================================================
vcc             supply 2.5 V, hold pull-up
vdd             supply 1.2 V, gate of the fixed tail switch
ba[3:0]         in     band lines, 1.2 V CMOS, high switches a group on
bb[3:0]         in     (see Tail DAC)
bc[3:0]         in
bd[3:0]         in
bt[2:0]         in
vbn             in     gate of the tail units
tail1 to tail4  inout  stage tails
hold            out    hold line
=============== ====== ========================================================

Self-heating
------------

The HBTs heat by tens of kelvin (the kit's VBIC model has self-heating on),
so f at a fixed code settles for some 30 ns after the ring starts or the tail
current changes, and vbn recovers from the ring's start for some 15 ns. The
first cycles run 0.9 to 1.4 % faster than the ring after 12 ns (start drift
in the results). The osc bench therefore holds each end band for at least
12 ns before it reads f, and scales its short band sweep to those readings.

Results
-------

Extracted core
~~~~~~~~~~~~~~

The osc bench simulates the core's extracted netlist (capacitance only,
signoff's extraction of build/layout/ring_core.gds) with the other cells'
schematics, and the core bench (``benches/core.py``, signoff/ring_core.toml)
band 63 at fine 4095 alone on the core's own bias, tail DAC and real loads.
The extracted figures come from the osc bench of the clean-clone run of this
change (build/signoff/whetgear/spec/osc), and the schematic's from
``signoff sim signoff/whetgear.toml osc --corner C --schematic`` on the same
tree (runs osc_sch_typ, osc_sch_slow and osc_sch_fast), where the core's
schematic carries no wire load. Both have the follower cascodes.

=============================== ======= ======= ======= ======= ======= =======
f (GHz)                         typ             slow            fast
------------------------------- --------------- --------------- ---------------
band, fine code                 extr.   schem.  extr.   schem.  extr.   schem.
=============================== ======= ======= ======= ======= ======= =======
band 0, fine 0                  1.116   1.416   0.978   1.222   1.286   1.657
band 0, fine 4095               1.341   1.917   1.184   1.654   1.527   2.224
band 32, fine 0                 2.323   2.877   1.975   2.417   2.777   3.481
band 32, fine 4095              2.675   3.615   2.285   3.033   3.161   4.340
band 63, fine 0                 4.272   5.240   3.520   4.252   5.295   6.599
band 63, fine 4095              4.781   6.231   3.939   5.030   5.899   7.841
=============================== ======= ======= ======= ======= ======= =======

The extracted core runs at 0.78 to 0.83 of the schematic at fine 0 and 0.69
to 0.78 at fine 4095 (band 0, 32 and 63: 0.79, 0.81 and 0.82 at typ and
fine 0; 0.70, 0.74 and 0.77 at fine 4095), so the fine range shrinks from
about 25 % to 12 to 21 %. The units' switch nodes carry about 1.5 fF of
drawn plate and wiring, which takes about a third off each unit's switched
step. The core bench reads band 63 at fine 4095 at 3.94 GHz at slow, the
binding corner, against the specification's 3.2 GHz and the plan's 3.25.

=================================== =========== =========== ===========
Figure (extracted core)             typ         slow        fast
=================================== =========== =========== ===========
least overlap (%)                   79.2        80.9        76.0
largest band step (%)               3.40        3.18        3.56
least fine range (%)                11.8        11.8        11.2
largest fine range (%)              20.2        21.1        18.8
least mean fine step (ppm)          27.2        27.2        26.0
largest mean fine step (ppm)        44.9        46.8        42.1
band nearest 3.2 GHz                43.3        53.0        34.5
ring power at 3.2 GHz (mW)          6.03        7.79        5.51
bias power at 3.2 GHz (mW)          4.72        5.64        4.55
collector swing at 3.2 GHz (V)      0.292       0.377       0.254
tap high level at 3.2 GHz (V)       1.697       1.652       1.767
tap low level at 3.2 GHz (V)        1.421       1.312       1.523
divider_ok                          1           1           1
osc bench CPU in that run (min)     3.99        3.85        5.23
=================================== =========== =========== ===========

Schematic with floorplan wire loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rest of this section comes from the schematic before the layout, with
the floorplan's estimated wire loads and without the follower cascodes, one
ngspice thread a deck.

The osc bench (``signoff sim signoff/whetgear.toml osc --corner C --out
build/runs/NAME``, runs osc_typ6, osc_slow10 and osc_fast5) holds bands 0
and 63 for at least 12 ns with the top's real loads (cml_div2, cml_div2_c2c,
tspc_div, bbpd, outbuf and the 100 ohm and 200 fF tree), reads f at both
ends of the fine range, and counts the ring cycles in one fb period at ratio
code 0, which must be 16. Bands 1, 16, 17, 32, 33, 48, 49 and 62 run in two
sweep decks with the same loads less the CMOS divider and the detector, and
are scaled to the settled ends. The sweep covers the first step of each
tail DAC segment, where the step in units doubles. The operating point of
every deck converged with the first option set, and no deck was run again.

================================== =========== =========== ===========
Figure                             typ         slow        fast
================================== =========== =========== ===========
f at band 0, fine 0 (GHz)          1.229       1.055       1.450
f at band 63, fine 4095 (GHz)      4.614       3.739       5.829
least overlap (%)                  85.0        85.5        83.6
divider_ok                         1           1           1
largest band step (%)              3.12        3.00        3.29
least fine range (%)               13.4        13.0        13.4
largest fine range (%)             25.2        25.2        24.8
least mean fine step (ppm)         30.6        29.8        30.8
largest mean fine step (ppm)       54.9        54.9        54.1
band nearest 3.2 GHz               41.7        54.6        31.1
ring power at 3.2 GHz (mW)         5.77        8.00        5.07
bias power at 3.2 GHz (mW)         2.54        3.12        2.43
collector swing at 3.2 GHz (V)     0.285       0.375       0.250
tap high level at 3.2 GHz (V)      1.696       1.650       1.766
tap low level at 3.2 GHz (V)       1.436       1.336       1.527
vload at band 0 (V)                1.769       1.641       1.926
vload at band 63 (V)               0.966       0.589       1.237
replica vds / vdss, band 0 (V)     0.308/0.159 0.373/0.203 0.279/0.131
replica vds / vdss, band 63 (V)    0.309/0.613 0.375/0.781 0.280/0.533
replica in triode from band        48          48          48
start drift, band 63 (%)           1.00        0.92        1.04
CPU time (min)                     9.2         9.2         12.5
================================== =========== =========== ===========

The CPU time is that of the bench's four decks, which run side by side. At
fast it exceeds the 12 minutes that the plan gives the osc bench, because
the band 63 anchor at 5.8 GHz takes 290 s alone.

With the decoders in the logic the bench reads, at typ and slow, f at band 0
and fine 0 of 1.223 and 1.050 GHz, f at band 63 and fine 4095 of 4.651 and
3.785 GHz, a least overlap of 84.9 and 85.5 % and a least fine range of 13.6
and 13.3 %, the last clean-clone run's figures in the README to their last
digit (runs osc_typ and osc_slow, schematic). The bench took 1.10 and 0.85
CPU minutes on a shared machine. Its band 63 anchor at typ, run side by side
on both forms from the same deck text, took 22.6 CPU seconds with the
decoders in the cells and 18.8 s with them in the logic, over the same 3376
time steps (12824 and 13077 Newton iterations, runs osc_cpu/before and
osc_cpu/after). Unlike the ring readings, the anchor keeps the code buffers,
now 244 PSP instances against 88.

The bands cover 1.05 to 3.74 GHz at slow and 1.45 to 5.83 GHz at fast. The
top band at slow is 8 % above the plan's schematic budget of 3.45 GHz, which
leaves room for the extraction loss that the plan expects of a compact core
(under 8 %). That loss is not yet measured. The lowest band at fast
(1.45 GHz) is above the plan's schematic budget of 1.3 GHz, though below the
specification's 1.6 GHz. Neighbouring bands overlap by at least 83 % of the
fine range, the largest band step is 3.3 % and f rises with both codes at
every corner. The least fine range, 13.0 % at slow and band 63, gives a mean
fine step of 29.8 ppm, just under the plan's 3e-5. The ring takes 5.8 mW at
3.2 GHz at typ, against the plan's 15 mW.

At the band nearest 3.2 GHz the taps swing 0.24 to 0.31 V single-ended
about a common level of 1.49 to 1.65 V, inside the input window of the CML
dividers (0.2 to 0.4 V, 1.25 to 1.7 V, see *CML dividers and output
buffer*, section Input levels).

f and vload
-----------

vload falls as the band rises, because the replica must pass more current
through the same drop. The tables give f at both ends of the fine range,
vload and the replica pMOS's drain voltage (vds) and PSP saturation voltage
(vdss), held at fine 0 except at band 63. The replica's pMOS is in triode
where vds is below vdss.

Slow corner (osc_slow10):

===== ========= ========= ======= ======= =======
Band  f, fine 0 f, 4095   vload   vds     vdss
===== ========= ========= ======= ======= =======
0     1.055     1.321     1.641   0.373   0.203
1     1.083     1.339     1.626   0.377   0.209
16    1.460     1.769     1.507   0.377   0.263
17    1.504     1.818     1.494   0.377   0.269
32    2.020     2.393     1.336   0.378   0.350
33    2.074     2.453     1.318   0.378   0.360
48    2.672     3.097     1.074   0.381   0.496
49    2.731     3.158     1.043   0.382   0.513
62    3.272     3.697     0.620   0.384   0.762
63    3.301     3.739     0.589   0.375   0.781
===== ========= ========= ======= ======= =======

Fast corner (osc_fast5):

===== ========= ========= ======= ======= =======
Band  f, fine 0 f, 4095   vload   vds     vdss
===== ========= ========= ======= ======= =======
0     1.450     1.810     1.926   0.279   0.131
1     1.492     1.826     1.913   0.284   0.137
16    2.065     2.486     1.820   0.284   0.185
17    2.133     2.563     1.810   0.284   0.190
32    2.956     3.493     1.694   0.284   0.255
33    3.044     3.593     1.681   0.284   0.263
48    4.043     4.690     1.515   0.287   0.362
49    4.143     4.798     1.495   0.287   0.374
62    5.079     5.761     1.249   0.290   0.526
63    5.132     5.829     1.237   0.280   0.533
===== ========= ========= ======= ======= =======

vload stays between 0.59 V (slow, band 63) and 1.93 V (fast, band 0). The
replica's pMOS is in triode from band 48 up at every corner. At band 33
and below it is in saturation, with vds 0.02 to 0.17 V above vdss, while
the parallel rppd carries most of the current, so the load stays resistive
and the replica still holds the swing. Bands 34 to 47 were not read.

The replica amplifier's output stage in the bias cell (an hv pMOS over a
sink of 80 tail units) drives vload. At band 63 and slow, vload (0.59 V)
sits 0.35 V above the sink's PSP saturation voltage (0.24 V), and the pMOS
is in saturation, so vload is within the stage's reach with margin
(operating point of bias, ring_dac and ring_core at band 63 and fine 4095,
schematic, development run).

Power-up
--------

The ring_powerup bench (``signoff sim signoff/whetgear.toml ring_powerup
--corner C``) ramps one supply in 100 ns, waits 50 ns and ramps the other,
with bias, ring_dac and ring_core as in the top, band 0 and fine 4095 (every
fine switch open). 200 ns after the second ramp it reads the last 30 ns, where
the ring must run (at least 20 cycles of 0.2 V differential) and hold must
be below 0.1 V. The fine code then swings to 0 and back. The largest
voltage across any two terminals of any lv device is taken over the whole
run.

=================================== ============ ============ ============
Figure                              typ          slow         fast
=================================== ============ ============ ============
ring runs, vdd first / vcc first    yes / yes    yes / yes    yes / yes
largest lv voltage (V), vdd first   1.250        1.191        1.307
largest lv voltage (V), vcc first   1.249        1.193        1.306
where                               seg0, seg1   seg10, bitn6 bitn6
CPU time (s)                        52           46           73
=================================== ============ ============ ============

These come from the runs powerup_typ, powerup_slow and powerup_fast
(schematic, the decoders in the logic, the bench's two decks one after the
other). The largest voltage now stands on a fine switch, between its line and
its switch node, or at fast between the bit 6 line and ground, where the line
overshoots the 1.26 V of vdd as the fine code toggles. The ramps set no peak.

With the decoder in ring_dac the peak was 1.312, 1.264 and 1.403 V at typ,
slow and fast, across the decoder's own nand2 and nor2, whose lightly loaded
nodes the inputs' gate coupling kicked beyond the rails (see *Design
failures*). The bench holds bias, ring_dac and ring_core only, so those gates
now belong to the synthesised logic and are checked by no bench of the ring.
The open fine switch nodes, which reached 1.55 V before the hold line
followed vcc through its capacitor, do not set the peak either.

Fine DAC
--------

The fine_carry bench checks every segment boundary and lower-bit carry at
bands 0 and 63 (see *Fine DAC monotonicity*). No carry reverses at typ,
slow or fast, nor in 10 mismatch samples at typ, and the smallest fall is
8 aF, at bit 0. With the decoders in the logic the bench gives the same
figures at typ, and no reversal in two mismatch samples (runs fc_typ and
fc_mc2).

Not run
-------

The crossings (``make crossings``) were not run on the split ring. No
layout exists, so nothing here is extracted.
