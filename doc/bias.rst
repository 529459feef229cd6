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

The vbn diode is 64 ring units on an hv switch held on from vcc. It carries
120 uA, four times the bias current, so that vbn recovers within 6 ns from the
charge that the band switches kick into the 20 pF of unit gates. Its switch is
an hv nMOS (w=20u l=0.5u) with its gate at vcc, sized for the same 12 mV as a
DAC switch.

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

The replica is one finger of a ring collector load (hv pMOS w=6u l=0.4u and
rppd w=0.5u l=28u) above an npn13G2 and a tail DAC with one unit for each band
step, 1/16 of a ring stage. The base of the npn sits one Vbe below vcc, as the
on side of a ring pair does, so the DAC sees the ring's tail voltage. The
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

Results
-------

The figures below come from transistor runs of the schematic. The bench that
made them was not recorded, except where a bench is named.

================================================ ========================== ================================
Figure                                           Value                      Run
================================================ ========================== ================================
bias current at 27 C                             about 30 uA                schematic, bench not named
replica amplifier offset                         below 1 mV, every corner   schematic, bench not named
vload settling after a band step                 within 30 ns               schematic, bench not named
f error 50 ns after a one-band step              0.07 %                     schematic, bench not named
bias power near 3.2 GHz, typ / slow / fast       1.77 / 1.95 / 1.79 mW      osc bench, schematic
================================================ ========================== ================================

The bias power is within the architecture plan's budget of 2 mW at typ, and
the band-step figure is within its band-step settling budget of 0.1 % of f
within 50 ns. The bias start-up from en takes longer than
55 ns on transistors in the loop bench, so that bench holds en, band and ratio
at their presets from the operating point on.
