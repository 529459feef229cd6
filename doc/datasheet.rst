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

CHARACTERISTICS_PLACEHOLDER
