TSPC feedback divider
=====================

tspc_div runs from vdd. Its dynamic stages are drawn in xschem with their own
transistors, and its plain gates are kit standard cells.

Divider
-------

The feedback divider is a Johnson register of four TSPC flip-flops whose length
k is 2, 3 or 4 stages, chosen by ``ratio``. With q1 the newest bit, the first
stage loads

    d1 = !(q[k] | q[k-1] & (odd | !q1))

An even P = 2k gives the plain twisted ring (k high, k low). An odd P = 2k − 1
skips one state and gives (k − 1) high in 2k − 1. The term in !q1 breaks the
illegal loops of the even rings (010/101 for k = 3, a period-3 loop for k = 4),
so every one of the 16 register states enters the main cycle within five clocks
at every ratio. This includes the undefined codes 101 to 111, which divide by 7,
8 and 7. The divider has no reset and needs none, and a ratio write at any
phase of ck costs at most five clocks of wrong count.

The flip-flop (``tspc_div_dff``) is the nine-transistor rising-edge TSPC type
with an inverted output (qb = !d), so the register alternates polarity
(f1 = !q1, f2 = q2, f3 = !q3, f4 = q4). The feedback is three kit gates deep
(a22oi, o21ai, nor2b) behind a static decode of ``ratio``.

For odd P, q1 is retimed on the falling edge of ck by a fifth flip-flop on the
inverted clock and ORed into fb. This stretches the high time by half a ck
period to exactly half of P. At even P the stretch is gated off by
``ratio[0]``. The rising edge of fb always comes from f1 through the same nand,
so the fb delay does not depend on P. A kit buf_4 drives fb to the detector.

The monitor tap is a ripple divide-by-8 of three TSPC toggle stages with a kit
inverter between stages, so that each stage is clocked by a static edge.

A TSPC output that stays high across a clock edge dips while the precharged
node discharges. The evaluate pair (m5, m6, 1 um) is made strong and the output
pull-down (m8, m9, 0.6 um) weak, and every flip-flop output goes into a static
gate. Outside its edges fb stays within 3 mV of the rails at typ, slow and fast
(tspc_div.sp, schematic).

The dynamic nodes hold their state for half a ck period. At ck = 0.3 GHz, below
the lowest band (1.3 GHz ring), the divider still counts right at every P at
ff, 125 C and 1.14 V, the corner of highest leakage (schematic, run not
recorded).

The cell holds 150 transistors (81 in nine flip-flops, 69 in kit cells) and
three wire loads: 8 fF on the internal clock line, 15 fF on fb and 30 fF on
tap32.

Ports
-----

======== ========= ===================================================
Port     Direction Description
======== ========= ===================================================
vdd      supply    1.2 V
ck       in        d4 from cml_div2_c2c, f_ring / 4, up to 1.1 GHz
ratio    in [2:0]  P − 4, from kit buffers, changes at reference edges
fb       out       f_ck / P, duty 50 %, to the bbpd fb input
tap32    out       f_ck / 8 (f_ring / 32), to a kit buffer of the logic
======== ========= ===================================================

``ratio`` is a bus pin. The project's xschemrc sets ``top_is_subckt 1``, so
that xschem writes the bus bits as separate ports (see *Design failures*,
section tspc_div).

Testbench
---------

``benches/tspc_div.sp`` drives ck from a PULSE through a kit buf_2 (the c2c
output is a 2/1 um inverter) and ``ratio`` from PWL sources through kit buf_1.
fb is loaded by the bbpd and tap32 by a kit buf_1. The supply ramps up with
``uic``, so the register starts from whatever state the ramp leaves.

One run at 0.8 GHz steps ``ratio`` from 000 to 100. Each window has 6 ck
periods of settling, one period to find an fb edge and two periods measured.
The run prints the count (fb period over ck period, mean of two periods), the
duty, the tap32 count and the cell's supply power in the P = 8 window. A
bisection from 0.8 to 8 GHz in seven runs then finds ``max_ck_ghz``, the
highest ck at which every P and tap32 count right (resolution 56 MHz).

Results
-------

Schematic, ``signoff sim signoff/whetgear.toml tspc_div --corner C --samples 0``:

================== ======= ======= =======
Figure             typ     slow    fast
================== ======= ======= =======
p4 count           4       4       4
p5 count           5       5       5
p6 count           6       6       6
p7 count           7       7       7
p8 count           8       8       8
p4 duty (%)        50.1    50.1    50.1
p5 duty (%)        49.3    49.0    49.5
p6 duty (%)        50.1    50.1    50.1
p7 duty (%)        49.5    49.3    49.6
p8 duty (%)        50.1    50.1    50.1
tap32 count        8.000   8.000   8.000
max_ck_ghz         2.66    1.93    3.73
power, P = 8 (mW)  0.143   0.126   0.161
CPU time (s)       393     336     318
================== ======= ======= =======

Crossings, schematic, ``benches/crossings/cmos.toml``, both at vdd 1.14 V:

================== =========================== ===========================
Figure             ss, wcs passives, −40 C     ff, bcs passives, 125 C
================== =========================== ===========================
counts, P = 4 to 8 4, 5, 6, 7, 8               4, 5, 6, 7, 8
duty (%)           49.1 to 50.2                49.2 to 50.0
tap32 count        8.000                       8.000
max_ck_ghz         1.98                        2.94
power, P = 8 (mW)  0.125                       0.134
CPU time (s)       362                         392
================== =========================== ===========================

The power at typ is within the architecture plan's budget of 1 mW.

Open items
----------

Clock feedthrough and charge sharing push floating nodes past the rails, and
they stay there while they float. In the flip-flop the series node ``a``
reaches 1.42 V at typ and 1.51 V at fast while ck is high and d is high, with
``x`` at 0 V, and ``qb`` reaches 1.37 V (typ) and 1.44 V (fast) while ck is
low. More than 1.32 V then stands across some devices for up to half a ck
period (2.4 ns at P = 8 and 0.8 GHz). Kit cells do the same. The stack node of
the nand2_1 ``x31`` falls to −0.24 V with its output high, which puts 1.44 V
across its lower nMOS for 3.7 ns at typ. These figures come from the tspc_div
testbench on the schematic.

The architecture plan allows no more than 1.32 V across any two terminals of an
lv device in any code or state, so these transients miss that limit. Static
levels and power-up stay within 0 V and vdd, since the cell has one supply.
Keepers on the flip-flop outputs would bound the hold phase but not the series
node. The item is open.
