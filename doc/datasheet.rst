Whetgear datasheet
==================

Whetgear is a clock generator IP for IHP SG13G2. A bang-bang digital PLL
multiplies a 100 MHz reference by N = 16, 20, 24, 28 or 32 and drives a tile
clock tree with a differential CML output. The ring oscillator is a
four-stage ECL ring whose swing and tail current both follow one bias
current, so its frequency at a fixed code goes as 1/(R C). The control logic
presets the ratio, band, fine code and integrator from registers, so that a
change of operating point relocks from stored codes.

In this release the ring core (the four stages and the fine DAC's
capacitors and switches) is laid out, and every figure below comes from a
transistor-level simulation of its extracted netlist with the other cells'
schematics, or from the behavioural phase model where the table says so.

Pins
----

========================= ======= ===================================================
Pin                       Dir     Function
========================= ======= ===================================================
vcc                       supply  2.5 V, HBT cells
vdd                       supply  1.2 V, CMOS cells and code drivers
ref                       in      100 MHz reference, 1.2 V CMOS
en_in                     in      enable of the bias and ring, from the logic
ba_in3 … bt_in0           in      19 tail DAC lines, decoded from the band code by the logic
seg_in30 … seg_in0        in      fine DAC segment lines, from the logic
bitn_in6 … bitn_in0       in      fine DAC lower bit lines, complement of fine[6:0], from the logic
ratio_in2 … ratio_in0     in      P − 4, where N = 4 P
early                     out     detector decision, high when fb led ref
tap32                     out     f/32, to the monitor
bias_ok                   out     bias ready
clk_p, clk_n              out     CML clock to the tile tree (100 ohm, 200 fF)
========================= ======= ===================================================

The logic's ports and registers are given in the logic document.

Operating conditions
--------------------

================ ================================
Condition        Range
================ ================================
vcc              2.375 to 2.625 V
vdd              1.14 to 1.26 V
temperature      −40 to 125 C
ref              100 MHz
N                16, 20, 24, 28, 32
================ ================================

Characteristics
---------------

Loop figures come from the loop bench in its two-run form at N = 32 (see
the loop bench document), model figures from the model bench, and block
figures from each block's own bench. All transistor figures are runs on the
extracted ring core and the other cells' schematics, on the corners of the
Whetgear specification (typ: tt, 1.2 V, 27 C;
slow: ss, 1.14 V, 125 C, wcs passives and HBTs; fast: ff, 1.26 V, −40 C, bcs
passives and HBTs), from one clean-clone CI run of this release.

=================================== ========== ========= ========= ========= =============================
Parameter                           Limit      typ       slow      fast      Run
=================================== ========== ========= ========= ========= =============================
lock at N = 32                      locked     yes       yes       yes       loop bench, lock run
static phase error (ps)             20         0.67      1.61      0.83      loop, settling run
deterministic jitter, pk-pk (ps)    40         26.9      28.7      30.5      loop bench
power at 3.2 GHz (mW)               60 (typ)   24.7      26.4      24.4      loop, lock run
relock (ns)                         1000       870       870       1430      model bench (model)
relock after a band move (ns)       1000       870       790       760       model bench (model)
cold start (ns)                     8000       7460      7320      9720      model bench (model)
tracking bandwidth (MHz)            2 to 5     22 to 23  22 to 23  21 to 21  model bench (model)
random jitter, rms (ps)             8 (slow)   7.95      6.98      14.8      model bench (estimate)
lowest band, fine 0 (GHz)           1.6        1.12      0.98      1.29      osc bench
highest band, fine 4095 (GHz)       3.2        4.78      3.94      5.90      osc bench
least band overlap (%)              25         79.2      80.9      76.0      osc bench
largest band step (%)                          3.40      3.18      3.56      osc bench
least fine range (%)                           11.8      11.8      11.2      osc bench
ring power near 3.2 GHz (mW)                   6.0       7.8       5.5       osc bench
bias power near 3.2 GHz (mW)                   4.7       5.6       4.5       osc bench
detector offset sigma (ps)          6.6        2.24      2.54                bbpd bench, 30 samples
detector threshold, edges (ps)      1          9.45      17.57     3.94      bbpd_edge bench
least fb duty, P = 4 to 8 (%)       40 to 60   49.0                          tspc_div bench
fine DAC reversals at carries       0          2         0         3         fine_carry bench
=================================== ========== ========= ========= ========= =============================

The loop locks at every corner, and random jitter (at slow), relock at typ
and slow and the largest lv voltage through power-up in either supply order
(1.248, 1.188 and 1.304 V at typ, slow and fast, against 1.32 V) meet their
rows. With the cascodes under its followers the ring drifts -14.9, +4.6 and
+16.6 ppm/K at typ, slow and fast. At fast the model reads the ring's phase
noise at -72.5 dBc/Hz at 1 MHz from 3.2 GHz, 4.9 dB worse than at typ, and
relock (1430 ns) and cold start (9720 ns) miss their rows there. The fine
DAC's carry into bit 5 reverses at typ and fast on the drawn core. These,
the tracking bandwidth, the detector's edge threshold and the parts not
built yet (the logic's flow, the recorded sweeps) are open items of this
release, listed in signoff/pending.
