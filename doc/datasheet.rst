Whetgear datasheet
==================

Whetgear is a clock generator IP for IHP SG13G2. A bang-bang digital PLL
multiplies a 100 MHz reference by N = 16, 20, 24, 28 or 32 and drives a tile
clock tree with a differential CML output. The ring oscillator is a
four-stage ECL ring whose swing and tail current both follow one bias
current, so its frequency at a fixed code goes as 1/(R C). The control logic
presets the ratio, band, fine code and integrator from registers, so that a
change of operating point relocks from stored codes.

This release is a first cut on schematics. No cell is laid out, and every
figure below comes from a transistor-level schematic simulation or from the
behavioural phase model where the table says so.

Pins
----

========================= ======= ===================================================
Pin                       Dir     Function
========================= ======= ===================================================
vcc                       supply  2.5 V, HBT cells
vdd                       supply  1.2 V, CMOS cells and code drivers
ref                       in      100 MHz reference, 1.2 V CMOS
en_in                     in      enable of the bias and ring, from the logic
band_in5 … band_in0       in      band code, from the logic
fine_in11 … fine_in0      in      fine code, from the logic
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
the loop bench document). Block figures come from each block's own bench.
All are schematic runs, on the corners of the Whetgear specification (typ:
tt, 1.2 V, 27 C; slow: ss, 1.14 V, 125 C, wcs passives and HBTs; fast: ff,
1.26 V, −40 C, bcs passives and HBTs).

=================================== ========== ======= ======= ======= =============================
Parameter                           Limit      typ     slow    fast    Run
=================================== ========== ======= ======= ======= =============================
lock at N = 32                      locked     yes     no      no      loop bench
settling from 1 ns (ns)                        708             728     loop, settling run
static phase error (ps)             20         0.25            0.52    loop, settling run
deterministic jitter, pk-pk (ps)    40         5.4             18.4    loop, lock run
power at 3.2 GHz (mW)               60 (typ)   37.3            32.2    loop, lock run
lowest band, fine 0 (GHz)           1.6        1.19    1.03    1.37    osc bench
highest band, fine 4095 (GHz)       3.2        3.61    3.08    4.39    osc bench
least band overlap (%)              25         45.6    48.7    36.6    osc bench
ring power near 3.2 GHz (mW)                   21.6    28.9    16.4    osc bench
detector threshold (ps)                        0.25    1.10    0.22    bbpd_history bench
detector hysteresis (ps)                       0.03    0.03    0.00    bbpd_history bench
least fb duty, P = 4 to 8 (%)       40 to 60   49.3    49.0    49.5    tspc_div bench
cml_div2 power at 3.2 GHz (mW)                 2.88    2.66    3.08    cml_div2 bench
cml_div2_c2c power at 3.2 GHz (mW)             1.62    1.49    1.78    cml_div2_c2c bench
output swing at 3.2 GHz (mV pp)                590     618     553     outbuf bench, tree load
fine DAC reversals at carries       0          0       0       4       fine_carry bench
=================================== ========== ======= ======= ======= =============================

The loop does not lock at slow, because the top band reaches only 3.08 GHz,
and at fast its lock run shows a detector offset of about 3.5 ps in the whole
transistor loop. The fine DAC reverses at its upper carries under mismatch.
These are open items of this release. Random jitter, relock and cold start
from the model, the monitor, the band search and the stored codes are not
built yet.
