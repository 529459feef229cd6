Bias
====

The bias cell runs from vcc on hv devices, except for its enable logic, the
always-on switches of its unit stacks and its ready flag, which run from vdd.
It makes one bias current and copies it into the ring's tail units, the swing
reference of the ring loads and the CML cells. Because the tail unit and the
swing reference both scale with the bias current, f at a fixed code goes as
1/(R C), as long as the mirrors off vbn track the tail unit. At slow, where
the units run at 0.10 V of overdrive when cold, a mirror of wider fingers lost
a third of its ratio from 125 C to -40 C (the ring's follower sinks, see
Ring), and the swing reference, at a higher drain voltage than the tail
units, lost 11 %.

Core
----

A weak-inversion beta multiplier (sg13_hv_nmos w=10u l=1u, m=16 against
m=128, so K = 8) sets the bias current through four rppd of w=0.5u l=5.7u in
parallel (about 770 ohm). The current is about 120 uA at 27 C and follows
n Vt ln K over that resistor, so it is PTAT over R. The core runs at four times
the current that its outputs need because its relative thermal noise falls as
the current rises at a fixed drop across the resistor, and the core's noise
reaches the ring's frequency. A pMOS mirror of 10 uA units (hv, w=2u l=2u,
twelve units in the core) copies it into the vbn diode, the swing reference
and the CML outputs.

The vbn diode is 128 ring units on an hv switch held on from vcc. It carries
240 uA, so that vbn recovers within about 3 ns from the charge that the band
switches kick into the gates of the ring's units. Its switch is an hv nMOS (w=40u l=0.5u) with its gate at vcc, sized for
the same 12 mV as a DAC switch.

Start-up and enable
-------------------

A weak hv pMOS pull-up (w=0.3u l=5u, about 4 uA) lifts a node that turns on a
kick device (hv nMOS w=1u l=1u) from the mirror gate. A device on the core's
diode node pulls that node low once the core carries current. The core's two
branches and the kick return to ground through one hv nMOS switch
(w=10u l=0.5u, m=4) whose gate is en, so the core cannot run while en is low or
vdd is down. A weaker kick leaves the core at a few microamperes for about
100 ns before it runs away to its operating point (see doc/failures.rst).

en low also pulls the core diode, the start-up node, vbn and vload to ground
through hv nMOS switches driven from a kit inverter. Every current then stops
and bias_ok is low.

Swing replica
-------------

The replica is two ring collector loads in parallel (hv pMOS w=22u l=0.4u
ng=2 and rppd w=1u l=16.3u, each m=2) above an npn13G2 with Nx=2 and a copy
of two stages' tail DACs (88 fixed units and twice the band's units, switched
by the same band lines as ring_dac). Two stages rather than one halve the relative noise power of
the replica's DAC and load. The base of the npn sits one Vbe below vcc, as
the on side of a ring pair does, so the DAC sees the ring's tail voltage. The
reference node is vcc less 120 uA, four times the unit current of the
mirror, through four rppd of w=0.5u l=16.8u in parallel (about 2.5 kohm). The
drop is the same as 30 uA through 10 kohm, with half the thermal noise voltage.

A two-stage amplifier drives vload until the replica node equals the
reference. Its first stage is an hv nMOS pair (w=2u l=1u, m=4) on a 120 uA
tail with an hv pMOS mirror (w=10u l=1u, m=4). The pair is narrow so that its
vgs leaves room for the mirror. Its output stage is an hv pMOS
(w=10u l=1u, m=20) on a 300 uA sink, at the current density of the mirror, so
both outputs of the first stage sit at the same voltage and the systematic
offset stays below 1 mV. Two 0.6 pF cmim in parallel with 1 kohm of rppd in
series (two of 2 kohm in parallel) compensate the loop against the 1.5 pF of
load gates on vload. The amplifier runs at twice the current that its speed
needs, because that halves its thermal noise power referred to the replica
node.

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
ba[3:0]     in     1.2 V CMOS band line, band[3:0]
bb[3:0]     in     1.2 V CMOS band line, band[3:0] from band 16
bc[3:0]     in     1.2 V CMOS band line, band[3:0] from band 32
bd[3:0]     in     1.2 V CMOS band line, band[3:0] from band 48
bt[2:0]     in     1.2 V CMOS band line, the bases from bands 16, 32 and 48
vload       out    gate of the ring's hv pMOS loads
vbn         out    gate of the hv nMOS units (w=1u l=1u, 1.9 uA each at typ)
vbcml       out    gate and drain of an hv nMOS diode (w=2u l=1u) carrying 100 uA
ibp_c2c     inout  drain of an hv nMOS sink of 50 uA
bias_ok     out    1.2 V CMOS, high once the bias current is up
=========== ====== ============================================================

The band lines come decoded from the logic and also switch ring_dac (see
*Ring oscillator*, section Tail DAC). Each bus is one symbol pin, netlisted
from its top bit (ba[3] first).

Noise
-----

The bias cell reaches the ring's frequency through vload and vbn. The bias
noise bench (``benches/bias_noise.sp``) holds two copies of bias, ring_dac and
ring_core with the top's wire loads, at fine 2048 and band 45 (typ), 63 (slow)
or 25 (fast). Its sources hold the band, segment and bit lines at the levels
that whetgear/codes.py gives for those codes, which tests/test_bias_decks.py
checks. It first measures the ring's sensitivity to each net. In one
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
schematic (runs bias/fin_noise_typ, bias/fin_noise_slow and
bias/fin_noise_fast). The bands were chosen from the ring before it was split,
so the ring runs at 2.85 to 3.6 GHz in them.

==================================================== ========== ========== ==========
Figure                                               typ        slow       fast
==================================================== ========== ========== ==========
ring frequency in the run (GHz)                      3.406      3.600      2.845
sensitivity to vload (1/V)                           −1.79      −0.39      −4.12
sensitivity to vbn (1/V)                             −1.14      +0.79      −3.44
vload noise at 1 MHz (nV/√Hz)                        27.3       78.7       18.6
vload noise, 10 kHz to 50 MHz (µV rms)               127        289        92
vbn noise at 1 MHz (nV/√Hz)                          9.3        12.9       6.9
vbn noise, 10 kHz to 50 MHz (µV rms)                 35         44         28
L at 1 MHz from 3.2 GHz, bias cell (dBc/Hz)          −80.5      −81.6      −76.9
L at 1 MHz, cell with a 30 uA core (dBc/Hz)          −76.6      −77.7      −72.6
wall time of the whole signoff sim (s)               267        289        301
==================================================== ========== ========== ==========

The row for the cell with a 30 uA core, a 30 uA reference, one replica stage
and the amplifier at half its current is from the same bench (run
bias/base_noise_typ at typ, and earlier runs at slow and fast). The
sensitivity to vbn is the least repeatable figure of the bench. At typ it read
−1.37 per volt on the earlier cell, −1.43 on a form of this cell with a longer
amplifier pair (run bias/new_noise_typ) and −1.14 here. With −1.80 and −1.43
per volt, a scratch .noise of this cell gives −80.8 dBc/Hz at typ. The
sensitivities depend on how long after the step
they are read, most likely because the ring's HBTs heat or cool after it, and
the noise estimate's frozen sensitivities leave the heating out. This bench
does not measure the ring's own devices, so the total at 1 MHz is not given
here. The bias cell alone misses the plan's −90 dBc/Hz for the whole ring by
8 to 13 dB, about 4 dB less than the earlier cell at every corner.

The device columns of a scratch .noise of one copy at typ, with the bench's
sensitivities, grouped by hand, give each part's share at 1 MHz (dBc/Hz at
3.2 GHz):

========================================= ========== ==========
Group                                     30 uA core this cell
========================================= ========== ==========
beta multiplier (M1 to M8, R1)            −80.7      −85.6
reference (R2, M16, M17)                  −83.0      −88.7
replica amplifier (M34 to M40, R4)        −83.1      −85.9
replica tail DAC                          −86.8      −89.5
replica load and npn (M18, R3, Q1, Q2)    −88.4      −91.2
vbn diode (M13 to M15)                    −94.2      −93.2
========================================= ========== ==========

Each group is quieter in place, and none is filtered, so that the start-up
needs no bypass. The core's relative noise power falls with its current at a
fixed drop across its resistor, and so does the reference's at a fixed drop.
Two replica stages halve the relative noise power of the replica's DAC and
load, and the amplifier's thermal noise power halves with its current. The
cell draws about 0.86 mA more from vcc at typ (see Results). Filtering was
tried first, and a filter on the reference alone raised the noise, because
the core's noise reaches the ring through vbn and through the reference and
the two paths partly cancel (doc/failures.rst).

With the band and fine lines held from whetgear/codes.py in place of the
decoders, the bench reads at typ a ring of 3.404 GHz, sensitivities of −1.79
and −1.57 per volt to vload and vbn, the same vload and vbn noise and
−81.0 dBc/Hz for the bias cell (run bias_noise_typ, 23.6 CPU seconds).

Band-step settling
------------------

The band step bench (``benches/bias_step.sp``, read by
``whetgear/bias_settling.py``) runs bias, ring_dac and ring_core with kit
buffers on the band lines, as the top drives them. The ring starts from a current pulse, the band is
written at 25 ns and the run goes on to 85 ns. The settling time is the time
after the write from which f, averaged over two cycles, stays within 0.1 % of
its mean over the last 10 ns. The dip is how far f falls below that final
value, on the side of the old band, once it has first come within 0.1 % (a
dip within 0.1 % is no dip). The reverse move is how far f first goes past
the old f, away from the new one. A large step (band 8 to 56) and a one-band
step across the carry of bit 5 (band 31 to 32) run in turn, at fine 2048.

The figures are from ``signoff sim benches/bias.toml bias_step --corner C``
on the schematic (runs bias/fin_step_typ, bias/fin_step_slow and
bias/fin_step_fast). The overshoot and the kicks on vbn and vload are read
from the same waveforms by a short script and are not printed by the bench.

============================================= ============ ============ ============
Figure, step 8 to 56                          typ          slow         fast
============================================= ============ ============ ============
f before and after (GHz)                      1.652, 4.068 1.414, 3.355 1.952, 5.042
settling to 0.1 % of f (ns after the write)   23.3         36.2         11.9
dip after first reaching 0.1 % (% of f)       0.095        0.094        0.091
reverse move past the old f (% of old f)      37.5         40.2         35.6
overshoot past the final f (% of f)           0.01         0.01         0.22
============================================= ============ ============ ============

============================================= ============ ============ ============
Figure, step 31 to 32                         typ          slow         fast
============================================= ============ ============ ============
f before and after (GHz)                      2.615, 2.653 2.201, 2.232 3.160, 3.209
settling to 0.1 % of f (ns after the write)   9.5          8.4          7.5
dip after first reaching 0.1 % (% of f)       0.027        4.9          0.011
reverse move past the old f (% of old f)      3.2          3.6          2.6
overshoot past the final f (% of f)           0.13         0.07         0.26
============================================= ============ ============ ============

At typ the cell with a 30 uA core and one replica stage settled in 25.4 and
11.0 ns, with dips of 0.005 and 0.092 % and reverse moves of 36.8 and 2.4 %
(its own run of the same bench). Both steps settle well within the plan's
50 ns, and neither dips back past 0.1 % once it has settled. Right after the
write, however, f first moves the wrong way, for about 5 ns. In the large step
the band switches kick vbn down by 50 mV at typ, which takes current from
every tail unit and briefly lifts vload by 73 mV, and vload must then slew
0.58 V down to the new band's load resistance. The replica's DAC is two
stages, so its switches add to the kick on vbn, and the reverse move of the
one-band step grew from 2.4 to 3.2 % at typ.

With the band lines from the logic, at typ the large step settles in 24.8 ns
with a dip of 0.094 % and a reverse move of 37.8 %, and the one-band step in
7.9 ns with a dip of 0.031 % and a reverse move of 2.6 % (run bias_step_typ,
56 CPU seconds).

The dip of the one-band step at slow is not a dip back. There the two-cycle
average of f passes through the final f 1 ns after the write, as the band
switches start to move, and the bench counts the wrong-way move that follows
(4.9 % below the final f, 3.6 % past the old one) as a dip. f is within 0.1 %
from 8.4 ns after the write on.

Results
-------

The figures below come from scratch runs of one copy of bias, ring_dac and
ring_core at the noise bench's bands (45, 63 and 25), which are not
committed. The operating point is a .op. The start-up is a transient with
both supplies up and en stepped, in which the outputs of ring stages 1 and 2
are tied so that the ring stays at its balanced point. It uses gear
integration, because trap rang by ±0.15 % of f on vload and vbn in that deck.
The f error after en is estimated from vload and vbn with the bias noise
bench's sensitivities (−1.74 and −1.37 per volt at typ, −0.36 and +0.70 at
slow, −4.20 and −3.57 at fast).

================================================ =============== =============== ===============
Figure                                           typ             slow            fast
================================================ =============== =============== ===============
vload (V)                                        1.3493          0.5911          1.7477
vbn (V)                                          0.7800          0.8181          0.7338
vbcml (V)                                        1.0422          1.1461          0.9683
reference node (V)                               2.1916          2.0011          2.3453
replica node less reference (mV)                 +0.28           −0.21           +0.38
vcc current of the cell (mA)                     1.96            2.80            1.68
power from vcc (mW)                              4.90            6.65            4.42
bias_ok after en (ns)                            36.9            60.2            20.8
f within 0.1 % after en, estimated (ns)          101.7           202.2           86.2
================================================ =============== =============== ===============

vbn, vbcml and the reference node are those of the cell with a 30 uA core to
0.1 mV, and vload to 0.6 mV. That cell drew 1.10, 1.53 and 0.96 mA from
vcc (2.7, 3.6 and 2.5 mW), raised bias_ok 126, 197 and 69 ns after en, and
brought f within 0.1 % (estimated) 286, 417 and 195 ns after en. At fast both
start-up runs need gshunt=1e-12, rshunt=1e9 and noopiter for the operating
point with en low, which otherwise stops on a step too small in the replica
npn. The vcc current includes the 100 uA of vbcml and the 50 uA c2c sink. The
ring_powerup bench at typ (run bias/fin_powerup_typ) starts the ring and
releases the hold line in both supply orders, with the same 1.525 V peak on a
kit cell of the fine decoder as before. That decoder has since moved into the
logic (see *Ring oscillator*). The loop bench still holds en, the band lines
and ratio at their presets from the operating point on.
