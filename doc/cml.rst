CML dividers and output buffer
==============================

Three cells take the ring's taps. cml_div2 halves tap 1, cml_div2_c2c halves it
again and converts it to a 1.2 V CMOS clock (d4) for tspc_div, and outbuf
drives the tile clock tree from tap 2. Every stage is an npn13G2 current-mode
stage from vcc with rppd loads. Every tail and follower sink is a copy of the
bias cell's diode (sg13_hv_nmos w=2u l=1u, 100 uA at 27 C) given as m=, so all
currents and swings follow the bias current over temperature.

cml_div2
--------

Two CML latches form a loop with one inversion. The master is open while cip is
high and the slave while cin is high, and the master takes the inverted output
of the slave. There are no reset devices. A static two-latch loop has a single
operating mode once the clock runs, and a metastable start resolves within a
few input cycles.

A latch is a tracking pair and a cross-coupled holding pair on top of a clock
pair, npn13G2 Nx=1, with a tail of m=4 (0.37 mA) and two rppd loads of 820 ohm
(w=1u l=2.9u), so the collectors swing about 0.3 V. The clock transistor on the
holding side is Nx=2. At a balanced clock it takes two thirds of the tail, so
both latches hold while a slow clock edge crosses, and the loop cannot run free
and add toggles. The data inputs are taken straight from the collectors of the
other latch, and the clock pair sits one Vbe lower, at the level of the ring's
followers. Two followers (Nx=1, m=2 sinks, 0.2 mA) take the slave's outputs
down to the same follower level, which is the clock level of the next divider.

Nx=1 at 0.37 mA is far below the current of peak fT (about 2 mA for one
emitter). The tail was set for margin at the slow corner rather than for speed.

cml_div2_c2c
------------

The divider is the same circuit at half the current, with a tail of m=2
(0.19 mA) and 1.58 kohm loads (w=0.5u l=2.8u), since its clock is at most
2.5 GHz. Two followers (m=1 sinks, 0.1 mA) buffer the slave's outputs.

The level shift is AC coupling. Each follower drives a 152 fF cap_cmim
(w=l=10u) into the gate of a first inverter, and a 10.4 kohm rppd
(w=0.5u l=20u) ties that gate to vm. vm is the output of a shorted replica of
the first inverter, so each gate idles at its own trip point and the 0.3 V
follower swing is split evenly about it. The duty of d4 then does not depend on
the absolute levels of either supply or on Vbe.

The two complementary chains (first stage p 2u / n 1u, second stage
p 1u / n 0.5u, all l=0.13u) are tied at their second-stage outputs by keepers of
0.6 of the second stage's width, and the output driver (p 2u / n 1u) gives d4.
The first stage is twice its load so that its edges stay sharp at ss, −40 C and
1.14 V, where it idles near threshold. The keepers pull the edges of the two
chains together, which cancels the delay asymmetry that is left. A dummy driver
loads the other chain equally.

The coupling time constant is 1.6 ns. Between edges at the lowest frequencies
the first-stage inputs relax back to vm, and the keepers hold the state until
the next edge, so the converter works down to any frequency that the dividers
reach. The short time constant also bounds what a fast vcc ramp couples onto
the lv gates (see Power-up).

ibp_c2c is held by a diode-connected sg13_lv_pmos (w=8u l=0.5u, two fingers)
from vdd, which sits between 0.47 and 0.67 V over the corners at 50 uA
(schematic, run not recorded). The
converter needs no pMOS current, so the pin is only held.

outbuf
------

A predriver isolates the ring tap. It is an Nx=1 pair with a tail of m=6
(0.55 mA) and 716 ohm loads (w=1u l=2.5u), the same tap load as the clock pair
of the divider. A shared 294 ohm rppd (w=2u l=2u) above both loads drops
0.16 V, so the bases of the output pair stay below the low level of its
collectors and the pair never saturates. The output pair is Nx=2 (1.5 mA per
emitter, near peak fT) with a tail of m=30 (2.9 mA) and 107 ohm loads
(w=6u l=2.2u, 6 um wide for the current). A 152 fF cap_cmim holds vbcml against
the drain of the tail, which moves at twice the clock rate.

The testbench models the tree root as a plain 100 ohm resistor in series with
a plain 200 fF capacitor to ground on each side. Its time constant with the load
resistor is about 40 ps, so at 4.4 GHz the output is close to a sine and the 20
to 80 % times are those of the sine.

Ports
-----

============ ========== ====== ======================================
Cell         Port       Dir    Description
============ ========== ====== ======================================
cml_div2     vcc        supply 2.5 V
cml_div2     vbcml      in     bias diode gate from the bias cell
cml_div2     cip, cin   in     ring tap 1, follower levels
cml_div2     qp, qn     out    f/2, follower levels, to cml_div2_c2c
cml_div2_c2c vcc        supply 2.5 V, divider and followers
cml_div2_c2c vdd        supply 1.2 V, converter
cml_div2_c2c vbcml      in     bias diode gate
cml_div2_c2c ibp_c2c    inout  50 uA sunk by the bias cell, held here
cml_div2_c2c cip, cin   in     f/2 from cml_div2
cml_div2_c2c d4         out    f/4, 1.2 V CMOS, to the tspc_div clock
outbuf       vcc        supply 2.5 V
outbuf       vbcml      in     bias diode gate
outbuf       inp, inn   in     ring tap 2, follower levels
outbuf       outp, outn out    to the clock tree root
============ ========== ====== ======================================

The ports are in this order on each .subckt line.

Input levels
------------

The clock inputs were designed for a common mode from 1.25 to 1.7 V and a
single-ended swing from 0.2 to 0.4 V. The clock pair's common emitter sits two
Vbe below vcc, so at −40 C and 2.375 V the tail copies work below saturation
and the latch current falls. The dividers were run there (see Crossings).

The ring's taps at the band nearest 3.2 GHz (osc bench, schematic) swing 0.26
to 0.29 V single-ended, inside the window. Their levels run from 1.50 to 1.76 V
at typ, 1.39 to 1.67 V at slow and 1.63 to 1.92 V at fast (see *Ring
oscillator*, section Results). The midpoint at fast, 1.78 V, lies above the
designed common mode and above the 1.75 V that window_ok reaches at fast. No
divider run at that common mode is recorded, and the case is open.

Each clock input loads its tap with 21 to 26 fF on cml_div2 and 17 to 19 fF on
outbuf, at 3.2 GHz near a balanced clock and including the 10 fF line (AC
analysis of the schematic at typ, slow and fast).

Wire loads
----------

=========================== ========= ==============================
Net                         cap_cpara Line
=========================== ========= ==============================
cml_div2 cip, cin           10 fF     100 um from ring tap 1
cml_div2 qp, qn             20 fF     200 um to cml_div2_c2c
cml_div2 mp, mn, sp, sn     3 fF      crossovers between the latches
cml_div2_c2c d4             10 fF     100 um to the tspc_div clock
cml_div2_c2c mp, mn, sp, sn 3 fF      crossovers between the latches
outbuf inp, inn             10 fF     100 um from ring tap 2
outbuf outp, outn           20 fF     to the clock tree root
vbcml in each cell          20 fF     bias line from the bias cell
=========================== ========= ==============================

The inputs of cml_div2_c2c carry no wire load of their own, since the 20 fF on
the outputs of cml_div2 is that line.

Testbenches
-----------

Each testbench makes vbcml with a 100 uA source into a diode-connected
sg13_hv_nmos w=2u l=1u, as the bias cell does, and the c2c testbench sinks
50 uA from ibp_c2c. The ring tap is stood in for by a sine through 50 ohm into
an npn13G2 follower pair, with 6 kohm pull-downs carrying the ring's 0.25 mA.
Each cell has its own supply source, so the power is its own.

================== =================================================== ===================
Testbench          Drive and load                                      Figures
================== =================================================== ===================
cml_div2.sp        stand-in into cml_div2, loaded by cml_div2_c2c      ratio_F, division_ok,
                                                                       f_hi_ghz, f_lo_ghz,
                                                                       f_self_ghz,
                                                                       swing_min_mv,
                                                                       startup_ok,
                                                                       window_ok, power_mw
cml_div2_c2c.sp    stand-in into cml_div2 into the cell, d4 into one   ratio_F, duty_F,
                   sg13g2_inv_2 (the tspc_div clock input) with 10 fF  division_ok,
                                                                       duty_min_pct,
                                                                       duty_max_pct,
                                                                       startup_ok,
                                                                       powerup_ok,
                                                                       lv_max_v, power_mw
outbuf.sp          stand-in into outbuf, 100 ohm and 200 fF each side  swing_mv_F,
                                                                       trise_ps_F,
                                                                       tfall_ps_F,
                                                                       duty_pct_F, power_mw
================== =================================================== ===================

F is the ring (input) frequency in MHz. A frequency divides right when the
average output period over 12 output cycles is 2 (or 4) input periods within
0.5 % and the output swing is full. division_ok is 1 when every tested
frequency from 1.0 to 5.0 GHz divides right. f_hi_ghz and f_lo_ghz are the
highest and lowest tested frequencies reached from 1.0 GHz without a failure in
between. The frequencies tested are 0.1, 0.25, 0.5, 1.0, 1.3, 2.0, 3.2, 4.4,
5.0, 6 and 8 GHz and up in steps to 32 GHz for cml_div2, and 0.5 to 16 GHz for
the chain. f_self_ghz is the output frequency with a balanced clock, and 0
means that the divider holds.

startup_ok covers a metastable start (0.5 mV off balance) and a clock that
starts 5 ns late. In cml_div2 it also covers supply ramps over 20 ns with the
clock running, inverted and 25 ns late. window_ok covers the four corners of
the input window at 1 and 5 GHz. powerup_ok and lv_max_v come from 20 ns ramps
of vcc then vdd and of vdd then vcc. lv_max_v is the largest voltage across the
AC-coupled gates (to ground and to vdd) and vdd itself over every run.

Steps are held to 5 ps, because the npn13G2 model fails to converge after
longer ones. Both dividers start a few mV off their metastable point, since a
forced latched state leaves the operating point unsolvable at 125 C.

Results
-------

Every figure below comes from the schematic (netlists with wire loads), one run
of each testbench with ``signoff sim signoff/whetgear.toml BENCH --corner X``.

cml_div2 (cml_div2.sp, schematic):

================================== ========= ========= =========
Figure                             typ       slow      fast
================================== ========= ========= =========
division_ok (1.0 to 5.0 GHz)       1         1         1
divides from, GHz (lowest tested)  0.1       0.1       0.1
divides up to, GHz                 28        20        32 (top tested)
free-running output, GHz           3.39      3.44      holds
qp-qn swing at 3.2 GHz, mV pp      655       670       617
least qp-qn swing 1 to 5 GHz, mV   610       634       596
startup_ok                         1         1         1
window_ok                          1         1         1
input common mode tested, V        1.29-1.68 1.25-1.63 1.36-1.75
input swing tested, mV             190-390   187-387   194-392
power at 3.2 GHz, mW               2.88      2.66      3.08
CPU time of the run, s             181       188       172
================================== ========= ========= =========

cml_div2_c2c (cml_div2_c2c.sp, schematic). Frequencies are those of the ring,
and d4 is a quarter of them.

================================== ========= ========= =========
Figure                             typ       slow      fast
================================== ========= ========= =========
division_ok (1.0 to 5.0 GHz)       1         1         1
divides from, GHz (lowest tested)  0.5       0.5       0.5
divides up to, GHz                 14        10        16 (top tested)
d4 duty, 1.0 to 5.0 GHz, %         50.0      49.5-50.0 49.5-50.0
least d4 swing, V                  1.25      1.19      1.31
startup_ok                         1         1         1
powerup_ok                         1         1         1
lv_max_v, V                        1.20      1.14      1.26
power at 3.2 GHz, mW (vcc + vdd)   1.62      1.49      1.78
vcc part, mW                       1.45      1.34      1.55
vdd part, mW                       0.17      0.14      0.23
CPU time of the run, s             107       110       104
================================== ========= ========= =========

lv_max_v equals vdd at every corner, so no lv device sees more than the supply.

outbuf (outbuf.sp, schematic, at the 200 fF load, differential):

================================== ========= ========= =========
Figure                             typ       slow      fast
================================== ========= ========= =========
swing at 3.2 GHz, mV pp            590       618       553
swing at 4.4 GHz, mV pp            531       547       505
least swing over the input window  522       533       498
at 4.4 GHz, mV pp
rise / fall at 3.2 GHz, ps         52 / 52   53 / 53   50 / 50
rise / fall at 4.4 GHz, ps         45 / 45   45 / 45   45 / 45
duty at 3.2 and 4.4 GHz, %         50.0      50.0      50.0
output common mode, V              2.34      2.20      2.48
vbcml ripple, mV pp                13.3      14.1      12.7
power, mW                          8.86      8.23      9.44
CPU time of the run, s             7.4       9.1       7.9
================================== ========= ========= =========

The usable swing for the tree is taken as 400 mV differential peak to peak
(200 mV on each side) at 4.4 GHz. Every corner and crossing exceeds it.

At typ the three cells take 2.88, 1.62 and 8.86 mW, within the architecture
plan's power budgets of 5, 4 and 12 mW (section Power and jitter budgets).

Power-up
--------

A vcc ramp couples the rise of the followers through the coupling capacitors
onto the gates of the first inverters. With the 1.6 ns coupling time constant a
20 ns ramp of vcc (0.12 V/ns) lifts them no higher than vdd, in either supply
order (powerup_ok and lv_max_v above). Copies of the c2c testbench, run once
with ngspice outside signoff in the vdd-first order, gave these peaks on a
first-inverter gate (schematic):

======================= ========= ========= =========
vcc ramp, 0 to vcc      typ       slow      fast
======================= ========= ========= =========
5 ns                    1.28 V    1.24 V    1.27 V
2 ns                              1.49 V    1.48 V
======================= ========= ========= =========

vcc must therefore rise slower than about 0.5 V/ns, which is far faster than
any on-chip supply ramp.

Crossings
---------

The crossings were run once, outside CI, with ``signoff sim
benches/crossings/cml.toml BENCH --corner X`` (schematic). Their corners are:

* ss cold: ss, wcs resistors, capacitors and HBT, vdd 1.14 V, vcc 2.375 V,
  −40 C
* ff hot: ff, bcs, vdd 1.14 V, vcc 2.375 V, 125 C
* ss, bcs: ss MOS and wcs HBT with bcs passives, vdd 1.14 V, vcc 2.375 V,
  125 C
* ff, wcs: ff MOS and bcs HBT with wcs passives, vdd 1.26 V, vcc 2.625 V,
  −40 C

======================================= ========= ========= ========= =========
Figure                                  ss cold   ff hot    ss, bcs   ff, wcs
======================================= ========= ========= ========= =========
cml_div2 division_ok                    1         1         1         1
cml_div2 divides from, GHz              0.1       0.1       0.1       0.1
cml_div2 divides up to, GHz             24        28        20        32
cml_div2 free-running output, GHz       holds     5.31      4.47      holds
cml_div2 startup_ok, window_ok          1, 1      1, 1      1, 1      1, 1
cml_div2 qp-qn swing at 3.2 GHz, mV pp  674       599       577       724
cml_div2 power, mW                      2.65      2.71      2.66      3.08
cml_div2 CPU time, s                    188       173       168       189
c2c division_ok                         1         1         1         1
c2c divides from, GHz                   0.5       0.5       0.5       0.5
c2c divides up to, GHz                  8         16        10        16
c2c d4 duty, 1.0 to 5.0 GHz, %          50.0-51.1 49.5-50.0 49.5-50.0 50.0-50.5
c2c startup_ok, powerup_ok              1, 1      1, 1      1, 1      1, 1
c2c lv_max_v, V                         1.14      1.14      1.14      1.26
c2c power, mW                           1.47      1.59      1.49      1.77
c2c CPU time, s                         118       138       127       139
outbuf swing at 3.2 / 4.4 GHz, mV pp    632 / 564 541 / 490 530 / 478 645 / 577
outbuf rise at 3.2 / 4.4 GHz, ps        53 / 47   50 / 44   52 / 44   55 / 47
outbuf power, mW                        8.30      8.36      8.25      9.43
outbuf CPU time, s                      5.7       6.8       7.3       7.9
======================================= ========= ========= ========= =========

Fall times equal rise times within 1 ps and duty is 50.0 % in every outbuf run.

The testbenches fix vbcml at 100 uA, while the bias cell gives about 80 uA at
−40 C and 130 uA at 125 C. Copies of the testbenches with that current, run once
with ngspice outside signoff, gave these figures (schematic):

=================================================== ============ ============
Figure                                              ss cold,     ff hot,
                                                    80 uA        130 uA
=================================================== ============ ============
chain (cml_div2 into c2c) divides at 1, 3.2, 5 GHz  yes          yes
d4 duty at 1, 3.2 and 5 GHz, %                      50.0-50.9    49.5-50.0
outbuf swing at 3.2 / 4.4 GHz, mV pp                509 / 455    693 / 628
outbuf least swing over the input window, 4.4 GHz   447          616
outbuf power, mW                                    6.70         10.66
=================================================== ============ ============
