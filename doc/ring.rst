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
(schematic, run not recorded).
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
slow (schematic, run not recorded). The osc bench scales its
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
band nearest 3.2 GHz        45       63       25
tap high level (V)          1.76     1.67     1.92
tap low level (V)           1.50     1.39     1.63
collector swing (V)         0.29     0.34     0.23
=========================== ======== ======== ========

Range, steps and power (osc bench, schematic, ``signoff sim
signoff/whetgear.toml osc --corner C``). The band sweep runs every band with
10 fF on each tap and is scaled to settled runs of bands 0 and 63 with the
real loads (cml_div2, cml_div2_c2c, outbuf and the tree). The budgets are
those of the architecture plan (sections Oscillator budgets and Power and
jitter budgets).

============================== ======= ======= ======= ==================
Figure                         typ     slow    fast    plan budget
============================== ======= ======= ======= ==================
f at band 0, fine 0 (GHz)      1.19    1.03    1.37    1.3 at most
f at band 63, fine 4095 (GHz)  3.61    3.08    4.39    4.4 at least
least overlap (%)              45.6    48.7    36.6    25 at least
largest band step (%)          7.4     7.4     8.0     4 at most
fine range, least (%)          5.7     6.2     5.2     12 at least
fine range, most (%)           13.6    14.4    12.6
ring power near 3.2 GHz (mW)   21.6    28.9    16.4    15 at most (typ)
bias power near 3.2 GHz (mW)   1.79    1.95    1.79    2 at most (typ)
============================== ======= ======= ======= ==================

The ring misses the specification's band coverage at slow. With its real
loads and settled, band 63 at fine 4095 reaches 3.08 GHz against 3.2 GHz, so
the top band needs about 4 % more speed at 125 C with wcs passives and HBTs,
before any margin for extraction. It misses five of the plan's budgets as
well. The lowest band reaches 1.37 GHz at fast against 1.3 GHz, the top band
3.61 GHz at typ against 4.4 GHz, the largest band step is 7.4 to 8.0 %
against 4 %, the least fine range 5.2 to 6.2 % against 12 %, and the ring
takes 21.6 mW at typ against 15 mW. The band overlap row (25 %) is met at
every corner.

The band step is largest at band 0 (12 fixed steps) and falls to 0.5 % at band
63. The fine range is largest at band 0 and falls as the tail current grows,
because the load and HBT delays, which the fine DAC does not touch, take a
growing share of the period.

Crossings (``make crossings``, osc_short, schematic): the end bands and their
neighbours. The runs at slow and cold and at ff with wcs passives used the
loaded anchors above; the two runs at 125 C came before that change and
scaled to anchors with 10 fF on each tap, which read 3 to 5 % high at band 63.

======================== ============ ============ ============ ============
Figure                   slow, cold   ff, wcs,     fast, hot,   ss, bcs,
                         (ss, −40 C)  −40 C        low supply   125 C
======================== ============ ============ ============ ============
f at band 0 (GHz)        0.97         1.01         1.44         1.40
f at band 63 (GHz)       3.11         3.31         4.29         4.12
least overlap (%)        55.3         51.9         38.4         35.8
divider chain            1            1            1            1
collector swing (V)      0.22         0.25         0.37         0.38
anchors                  loaded       loaded       10 fF        10 fF
======================== ============ ============ ============ ============

At slow and cold the top band misses 3.2 GHz as it does at slow. With ss
transistors and bcs passives the collector swing at band 31 grows to 0.38 V,
and the divider chain still divides right.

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
