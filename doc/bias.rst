Bias
====

The bias cell runs from vcc on hv devices, except for its enable logic, the
always-on switches of its unit stacks and its ready flag, which run from vdd.
It makes one bias current and copies it into the ring's tail units, the swing
reference of the ring loads and the CML cells. Because the tail unit and the
swing reference both scale with the bias current, f at a fixed code goes as
1/(R C).

Core
----

A weak-inversion beta multiplier (sg13_hv_nmos w=10u l=1u, m=4 against m=32,
so K = 8) sets the bias current through an rppd of w=0.5u l=5.7u (about
3.1 kohm). The current is about 30 uA at 27 C and follows n Vt ln K over that
resistor, so it is PTAT over R. A pMOS mirror of 10 uA units (hv, w=2u l=2u)
copies it into the vbn diode, the swing reference and the CML outputs.

The vbn diode is 128 ring units on an hv switch held on from vcc. It carries
240 uA, eight times the bias current, so that vbn recovers within about 3 ns
from the charge that the band switches kick into the gates of the ring's
units. Its switch is an hv nMOS (w=40u l=0.5u) with its gate at vcc, sized for
the same 12 mV as a DAC switch.

Start-up and enable
-------------------

A weak hv pMOS pull-up (w=0.3u l=20u, about 1 uA) lifts a node that turns on a
kick device from the mirror gate. A device on the core's diode node pulls that
node low once the core carries current. The core's two branches and the kick
return to ground through one hv nMOS switch (w=10u l=0.5u) whose gate is en, so
the core cannot run while en is low or vdd is down.

en low also pulls the core diode, the start-up node, vbn and vload to ground
through hv nMOS switches driven from a kit inverter. Every current then stops
and bias_ok is low.

Swing replica
-------------

The replica is a copy of one ring collector load (hv pMOS w=22u l=0.4u ng=2
and rppd w=1u l=16.3u) above an npn13G2 and a copy of one stage's tail DAC
(44 fixed units and the band's units, decoded as in ring_dac). The base of the
npn sits one Vbe below vcc, as the on side of a ring pair does, so the DAC sees
the ring's tail voltage. The
reference node is vcc less the bias current through 10 kohm of rppd
(w=0.5u l=16.8u).

A two-stage amplifier drives vload until the replica node equals the
reference. Its first stage is an hv nMOS pair (w=2u l=1u) on a 60 uA tail with
an hv pMOS mirror (w=10u l=1u). Its output stage is an hv pMOS
(w=10u l=1u, m=10) on a 150 uA sink, at the current density of the mirror, so
both outputs of the first stage sit at the same voltage and the systematic
offset stays below 1 mV. A 0.6 pF cmim with a 2 kohm rppd in series
compensates the loop against the 1.5 pF of load gates on vload.

Ready flag
----------

bias_ok comes from an hv nMOS copy of vbn (15 uA) against a weak lv pMOS
pull-up from vdd (w=0.15u l=8u), combined with en in a kit nor2. The flag node
never leaves the vdd domain, so no level shifter is needed.

Ports
-----

=========== ====== ============================================================
Port        Dir    Description
=========== ====== ============================================================
vcc         supply 2.5 V
vdd         supply 1.2 V, enable logic, unit switches, bias_ok
en          in     1.2 V CMOS, low turns every current off
band[5:0]   in     1.2 V CMOS, the same code as the ring's tail DAC
vload       out    gate of the ring's hv pMOS loads
vbn         out    gate of the hv nMOS units (w=1u l=1u, 1.9 uA each at typ)
vbcml       out    gate and drain of an hv nMOS diode (w=2u l=1u) carrying 100 uA
ibp_c2c     inout  drain of an hv nMOS sink of 50 uA
bias_ok     out    1.2 V CMOS, high once the bias current is up
=========== ====== ============================================================

As in the ring, band is drawn as one pin per bit (band[5] first).

Noise
-----

The bias cell reaches the ring's frequency through vload and vbn. The bias
noise bench (``benches/bias_noise.sp``) holds two copies of bias, ring_dac and
ring_core with the top's wire loads, at fine 2048 and band 45 (typ), 63 (slow)
or 25 (fast). It first measures the ring's sensitivity to each net. In one
copy a series source raises the ring's vload by 5 mV at 8 ns and its vbn by
5 mV at 12 ns, and the ring's period over nine cycles after each step, against
the twin's, gives the fractional frequency change per volt. The gate nets carry
no DC current, so the series sources leave the replica loop as it is. A .noise
analysis of the twin at its operating point then gives the noise of vload, of
vbn and of their sum weighted by the two sensitivities, which keeps the
correlation that the replica loop sets between them. L at 1 MHz is that
fractional frequency noise at 3.2 GHz. Only the bias cell is counted, and the
ring's own devices are not in it.

Each column is ``signoff sim benches/bias.toml bias_noise --corner C``, where
benches/bias.toml includes signoff/whetgear.toml and adds the bench, on the
schematic. The bands were chosen from the ring before it was split, so the
ring runs above 3.2 GHz in them.

==================================================== ========== ========== ==========
Figure                                               typ        slow       fast
==================================================== ========== ========== ==========
ring frequency in the run (GHz)                      3.405      3.600      2.846
sensitivity to vload (1/V)                           −1.74      −0.36      −4.20
sensitivity to vbn (1/V)                             −1.31      +0.70      −3.57
vload noise at 1 MHz (nV/√Hz)                        47.4       130        31.6
vload noise, 10 kHz to 50 MHz (µV rms)               202        464        144
vbn noise at 1 MHz (nV/√Hz)                          17.4       24.2       12.9
vbn noise, 10 kHz to 50 MHz (µV rms)                 54         70         43
L at 1 MHz from 3.2 GHz, bias cell (dBc/Hz)          −76.5      −77.7      −72.6
CPU of the whole signoff sim (s)                     370        360        351
==================================================== ========== ========== ==========

The typ and slow runs ran to 16 ns. At fast the ring runs at 2.85 GHz in band
25, too slow for nine cycles after the vbn step to fit in 16 ns, so the bench
now runs to 18 ns, which leaves the typ and slow figures as they were. The
fast column is from the longer run (390 s of CPU for the failed one).

The sensitivities depend on how long after the step they are read, most
likely because the ring's HBTs heat or cool after it. At typ an earlier form of the same
bench with three copies, which read 2 to 10 ns after each step, gave −1.88 and
−0.18 per volt and −74.2 dBc/Hz (727 s of CPU). The noise estimate's frozen
sensitivities leave the heating out. This bench does not measure the ring's
own devices, so the total at 1 MHz is not given here. The bias cell alone
misses the plan's −90 dBc/Hz for the whole ring by 12 to 17 dB.

The device columns of the summed .noise, grouped by hand, give each part's
share at 1 MHz (dBc/Hz at 3.2 GHz):

========================================= ========== ========== ==========
Group                                     typ        slow       fast
========================================= ========== ========== ==========
beta multiplier (M1 to M8, R1)            −80.7      −80.7      −79.0
reference (R2, M16, M17)                  −83.0      −84.8      −78.2
replica amplifier (M34 to M40, R4)        −83.1      −83.8      −79.5
replica tail DAC                          −86.8      −94.8      −79.6
replica load and npn (M18, R3, Q1, Q2)    −88.4      −94.1      −83.2
vbn diode (M13 to M15)                    −94.2      −94.6      −92.1
========================================= ========== ========== ==========

The beta multiplier's relative noise reaches the reference through M16 and
the replica through its tail DAC, and in the ratiometric design the two
cancel. At 1 MHz they do not. Scratch .noise runs at typ with the gates of
M16, of the replica DAC or of both held on a noiseless source showed the DAC's
path about twice as large as M16's and of opposite sign. That fits a replica
load whose incremental resistance at its 0.3 V drop is about twice its ratio
V/I, so that the replica node moves twice as far as the reference and the
difference passes to vload.

Band-step settling
------------------

The band step bench (``benches/bias_step.sp``, read by
``whetgear/bias_settling.py``) runs bias, ring_dac and ring_core with the top's
kit buffers on the codes. The ring starts from a current pulse, the band is
written at 25 ns and the run goes on to 85 ns. The settling time is the time
after the write from which f, averaged over two cycles, stays within 0.1 % of
its mean over the last 10 ns. The dip is how far f falls below that final
value, on the side of the old band, once it has first come within 0.1 % (a
dip within 0.1 % is no dip). The reverse move is how far f first goes past
the old f, away from the new one. A large step (band 8 to 56) and a one-band
step across the carry of bit 5 (band 31 to 32) run in turn, at fine 2048.

The figures are from ``signoff sim benches/bias.toml bias_step --corner typ``
on the schematic, which took 961 s of CPU. The bench was not run at slow or
fast.

============================================= ============ ============
Figure (typ)                                  8 to 56      31 to 32
============================================= ============ ============
f before and after (GHz)                      1.652, 4.069 2.615, 2.653
settling to 0.1 % of f (ns after the write)   25.4         11.0
dip after first reaching 0.1 % (% of f)       0.005        0.092
reverse move past the old f (% of old f)      36.8         2.4
largest overshoot (% of f)                    2.1          0.4
============================================= ============ ============

Both steps settle well within the plan's 50 ns at typ, and neither dips back
once it has settled. Right after the write, however, f first moves the wrong
way, for about 5 ns. In the large step the band switches kick vbn down by
48 mV, which takes current from every tail unit and briefly lifts vload by
43 mV, and vload must then slew 0.58 V down to the new band's load
resistance. f then overshoots by 2.1 % and settles. The overshoot and the
waveforms of vload and vbn are read from the same runs by hand and are not
printed by the bench.

Results
-------

The rows below predate the split ring and the benches above. They come from
transistor runs of the schematic whose bench was not recorded, except where a
bench is named.

================================================ ========================== ================================
Figure                                           Value                      Run
================================================ ========================== ================================
bias current at 27 C                             about 30 uA                schematic, bench not named
replica amplifier offset                         below 1 mV, every corner   schematic, bench not named
vload settling after a band step                 within 30 ns               schematic, bench not named
f error 50 ns after a one-band step              0.07 %                     schematic, bench not named
bias power near 3.2 GHz, typ / slow / fast       1.77 / 1.95 / 1.79 mW      osc bench, schematic
================================================ ========================== ================================

The osc bench was not run on the split ring with this cell, so the ring and
bias power and the osc figures of the split ring are not given here. The bias
start-up from en takes longer than 55 ns on transistors in the loop bench, so
that bench holds en, band and ratio at their presets from the operating point
on.
