Ring oscillator
===============

The ring has four differential ECL stages. Each stage is an npn13G2 pair
(Nx=1) with its tail on the band DAC, two collector loads and two npn13G2
emitter followers with fixed sinks. A collector load is an sg13_hv_pmos in
triode (w=6u l=0.4u, m=16) with its gate at vload, in parallel with an rppd
(w=0.5u l=28u, m=16). The pMOS carries most of the band 63 current, and the
rppd carries most of the band 0 current, which keeps the load resistive at the
lowest band. The replica in the bias cell holds one finger of each, so a fully
switched side drops the bias current times one rppd finger.

Stage 1 drives cml_div2 (t1p, t1n) and stage 2 drives outbuf (t2p, t2n).
Stages 3 and 4 carry a dummy of those loads, made of 4 fF of tap line and a
1.5u cmim (about 3.6 fF) on each side.

Tail and follower currents
--------------------------

vbn is the gate of an sg13_hv_nmos unit (w=1u l=1u) whose source sits on a
grounded lv switch. The diode stack of 64 units in the bias cell carries four
times the bias current (120 uA at 27 C), so one unit carries 1.9 uA, PTAT over
an rppd. A stage tail is 192 fixed units plus 16 units for each band step, which
is (12 + band) times 30 uA at typ. Each follower sinks 80 units (0.15 mA).

vload holds the replica drop at the bias current times 10 kohm of rppd (0.3 V
at 27 C). It falls as the band rises, from about 1.8 V at band 0 to about
0.95 V at band 63 at typ, and to about 0.5 V at band 63 at the slow corner
(schematic, run not named in the design notes).
With en low the bias cell pulls vload and vbn to ground, so the loads are fully
on, the tails are off and the collectors sit at vcc.

The taps sit one Vbe and half a swing below vcc.

Fine DAC
--------

Every fine bit is a switched capacitor on a collector node, so every bit sees
the same node and the same sensitivity. A unit is a cap_cmim (w=l=1.55u,
3.8 fF) from the collector to a switch node, an sg13_lv_nmos switch (w=1u) to
ground, and an rppd bleed (w=0.5u l=100u, 52 kohm) from the switch node to
ground. The bleed's capacitance holds the off state at about 2.3 fF, so a unit
moves 1.5 fF. A shorter bleed makes the weight of a unit depend on f, and a
longer one adds off-state capacitance.

=========== ============================================================
Bits        Arrangement
=========== ============================================================
11, 10, 9   64, 32 and 16 units, spread over all eight collector nodes
8, 7, 6, 5  8, 4, 2 and 1 units on stage 4
4 to 0      one unit cap into a cmim divider on the switch node, stage 4
=========== ============================================================

Bits 0 to 4 use a wider switch (6u or 12u), so that its on resistance adds no
droop with f. They weigh 1/32 to 1/2 of a unit less 3 %, which keeps the carry
into bit 5 positive. Each fine line passes a kit inverter inside the ring, so a
set bit opens its switch and a higher code raises f.

Self-heating
------------

The HBTs heat by tens of kelvin (the VBIC model of the kit has self-heating
on), so f at a fixed code settles for about 30 ns after the ring starts or
after the tail current changes. The first cycles after start-up run about 2 %
slow (schematic, run not named in the design notes). The osc bench scales its
start-up readings to settled readings taken at bands 0 and 63.

Ports
-----

=========== ====== ==========================================================
Port        Dir    Description
=========== ====== ==========================================================
vcc         supply 2.5 V, pairs, loads and followers
vdd         supply 1.2 V, fine-code inverters, gate of the always-on DAC switch
band[5:0]   in     1.2 V CMOS band code, a set bit adds tail current
fine[11:0]  in     1.2 V CMOS fine code, a set bit removes capacitance
vload       in     gate of the hv pMOS loads, from the bias replica loop
vbn         in     gate of the hv nMOS unit current sources
t1p, t1n    out    stage 1 follower outputs, to cml_div2 cip and cin
t2p, t2n    out    stage 2 follower outputs, to outbuf inp and inn
=========== ====== ==========================================================

The bus ports are drawn as one pin per bit (band[5] first). xschem writes a
top-level bus pin as a comma-joined list on the commented .subckt line, and
ngspice misreads a .subckt line that carries two such lists by leaving the
ports after them open without an error. One pin per bit gives the same names
in the same order.

Results
-------

Every figure in this section comes from the schematic with wire loads. The
taps are loaded as described in the osc bench.

Tap levels at the band nearest 3.2 GHz (osc bench, schematic):

=========================== ======== ======== ========
Quantity                    typ      slow     fast
=========================== ======== ======== ========
band nearest 3.2 GHz        41       63       24
tap high level (V)          1.76     1.67     1.92
tap low level (V)           1.50     1.39     1.63
single-ended tap swing (V)  0.26     0.28     0.29
collector swing (V)         0.29     0.34     0.23
=========================== ======== ======== ========

Range, steps and power (osc bench, schematic). The budgets are those of the
architecture plan (sections Oscillator budgets and Power and jitter budgets).

============================== ======= ======= ======= ==================
Figure                         typ     slow    fast    plan budget
============================== ======= ======= ======= ==================
f at band 0, fine 0 (GHz)      1.20    1.05    1.39    1.3 at most
f at band 63, fine 4095 (GHz)  3.75    3.21    4.53    4.4 at least
least overlap (%)              46      49      37      25 at least
largest band step (%)          7.5     7.5     8.0     4 at most
fine range, least (%)          5.9     6.3     5.3     12 at least
fine range, most (%)           13.9    14.7    12.7
ring power near 3.2 GHz (mW)   20.3    28.9    16.1    15 at most (typ)
bias power near 3.2 GHz (mW)   1.77    1.95    1.79    2 at most (typ)
============================== ======= ======= ======= ==================

The ring misses five of these budgets. The lowest band reaches 1.39 GHz at fast
against 1.3 GHz. The top band reaches 3.75 GHz at typ and 3.21 GHz at slow
against 4.4 GHz. The largest band step is 7.5 to 8.0 % against 4 %. The least
fine range is 5.3 to 6.3 % against 12 %. The ring takes 20.3 mW at typ against
15 mW. The specification's rows for band coverage (1.6 to 3.2 GHz) and overlap
(25 %) are met on the schematic, with 0.01 GHz to spare at the top band at the
slow corner. The specification judges band coverage on an extracted layout,
which is not yet built (the design review, first review, row 7).

The band step is largest at band 0 (12 fixed steps) and falls to 0.5 % at band
63. The fine range is largest at band 0 and falls as the tail current grows,
because the load and HBT delays, which the fine DAC does not touch, take a
growing share of the period.

Further figures:

=============================================== ============ =================================
Figure                                          Value        Run
=============================================== ============ =================================
drift of f at band 32, fine 2048, 27 C to 125 C −0.0066 %/K  osc bench, schematic, typ
largest voltage on an lv device, vdd first      1.21 V       power-up bench, schematic, typ
largest voltage on an lv device, vcc first      1.20 V       power-up bench, schematic, typ
fine step near 3.2 GHz (band 44)                15.7 ppm     loop bench characterisation,
                                                per code     schematic, typ
=============================================== ============ =================================

The drift is within the architecture plan's 0.03 %/K, and the power-up figures
are within its 1.32 V limit for lv devices. The fine step of 15.7 ppm per code
lies below the plan's fine step budget of 3e-5 to 7.5e-5 of f, and is about a
third of the 50 ppm that the logic's gears assume. The loop bench scales the
gains with the gain register to match (see *Control logic*, section Registers).
