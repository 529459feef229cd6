Bang-bang phase detector
========================

bbpd runs from vdd. Its buffers and sense amplifier are drawn in xschem with
their own transistors, and its latch, inverters and retiming flip-flop are kit
standard cells. ``early`` is high when fb rose before ref.

Input buffers
-------------

Both inputs pass through the same three-inverter buffer. On the ref path the
second stage drives the sense amplifier clock (``clk``) and the third the
retiming clock (``clk_b``). On the fb path the second stage gives ``fb_t`` and
the third ``fb_c``, and the pair drives the input transistors. The rising input
thus leads the falling one by one stage, so the pair crosses high and the sense
amplifier never sees both gates low at the decision. Dummy gates give each node
of one path the load of its twin on the other path.

The first and third buffer stages use L = 0.2 um. The mismatch model of the
kit gives every device a length spread of 2 nm, which is 1.5 % of the current
at minimum length whatever the width. The first stage, driven by the slowest
edge, was the largest contributor.

Sense amplifier
---------------

The sense amplifier is a StrongARM stage that evaluates while clk is high.

=================== ============ ==============================================
Devices             Size         Reason
=================== ============ ==============================================
tail (M0)           6u           twice the input pair, for a fast start
input pair (M1, M2) 3u           offset well under 1 ps at the slope of fb_t
latch nMOS (M3, M4) 2u           regeneration
latch pMOS (M5, M6) 1.5u
precharge (M7-M10)  0.5u         small, for less fight at the edge
fb_t skew (MSK)     19u, ng=4    delays fb_t by the sampling delay
=================== ============ ==============================================

The sense amplifier samples about 20 ps after its clock crosses mid-rail. MSK,
an nMOS capacitor on ``fb_t``, delays the data by the same amount. Both delays
scale as gate delays, and with MSK at 16 um the offset at the pins stayed
within 0.5 ps at typ, slow and fast (bbpd.sp, schematic). MSK moves the
threshold by about 0.8 ps per um of width, and its width is set for a zero
threshold at typ.

``out_n`` falls when fb was high at the ref edge.

Latch and retiming
------------------

Each of ``out_p`` and ``out_n`` drives a kit inverter (sg13g2_inv_1), and the
two inverters set and reset a latch of two kit nor2_1 gates, both on pin a so
that the loads are equal. The inverters keep the state of the latch off
``out_p`` and ``out_n``, so the sense amplifier's regeneration does not depend
on the previous decision. The latch holds the decision through the precharge
phase. A kit flip-flop (dfrbp_1) clocked by ``clk_b`` retimes it on the falling
edge of ref, which leaves the sense amplifier 5 ns to resolve and comes 5 ns
before the logic samples ``early``.

The cell holds 29 transistors of its own and five kit cells (two inv_1, two
nor2_1, one dfrbp_1), and a 20 fF wire load (150 um) on ``early``. The top
should drive ``ref`` with the same kit buffer as fb (buf_4) and an equal wire,
because the offset is defined at the pins and a slower ref edge moves the flip
point.

Ports
-----

======== ========= ===================================================
Port     Direction Description
======== ========= ===================================================
vdd      supply    1.2 V
ref      in        100 MHz reference, from a kit buffer
fb       in        tspc_div fb
early    out       high when fb rose before ref, valid 5.5 ns after ref
======== ========= ===================================================

Testbenches
-----------

``benches/bbpd.sp`` drives ref and fb from PULSE and PWL sources through kit
buf_4 cells and 15 fF wires. The first fb edge lags ref by 200 ps (early low),
the second by ``td``. ``early`` is read at 19.5 ns, after the second falling
edge of ref. Runs at ±20 ps give ``early_when_fb_leads`` and
``early_when_fb_lags``, and a bisection of ``td`` over ±50 ps in nine runs
(0.2 ps) finds the flip point. ``offset_ps`` is that point taken at the pins.
The delay difference of the drivers, measured at mid-rail, is added, so that
their mismatch stays out of the detector's figure. ``early_settle_ns`` runs
from the ref edge at the pin to early at 90 % of vdd, and ``power_mw`` is the
cell's supply over one reference cycle.

``benches/bbpd_history.sp`` checks that a decision does not depend on the one
before. A first edge at 2 ns sets the history with fb 20 ps early or 20 ps
late, and the edge at 12 ns is judged. ``history_errors`` counts wrong
decisions at ±2, ±3 and ±4 ps after each history (12 runs), and a bisection of
``td`` over ±15 ps in ten runs finds the threshold after each history.
``td`` is applied at the sources, behind equal kit buf_4 drivers and 15 fF
wires, with no correction for the drivers' delay difference.

Results
-------

History (schematic, typ). The first column is the detector with a NAND latch
straight on out_p and out_n and MSK at 16 um, measured with a bisection
testbench of the same form. The second is the present detector on
``benches/bbpd_history.sp``.

=============================== ==================== ====================
Figure                          NAND latch, MSK 16u  inverters and NOR
                                                     latch, MSK 19u
=============================== ==================== ====================
threshold after early (ps)      +3.59                +0.25
threshold after late (ps)       −0.42                +0.28
hysteresis (ps)                 4.0                  0.03
history_errors                                       0
=============================== ==================== ====================

With the inverters and MSK still at 16 um the hysteresis was 0.03 ps and the
threshold +2.5 ps, which set MSK to 19 um.

The present detector on ``benches/bbpd_history.sp`` at the other corners
(schematic): the threshold is +1.10 ps after early and +1.13 ps after late at
slow, and +0.22 ps after either at fast, with history_errors 0 at both.

With 30 mismatch samples at typ (``benches/bbpd.sp``, the fixed seeds of
signoff, run by ``make test``) the present detector's offset has a mean of
+0.17 ps and a sigma of 1.99 ps, against the specification's 6.6 ps.

In the whole transistor loop at fast, the lock run reads fb leading ref by 1.3
and 3.4 ps at half vdd as late, an offset of about 3.5 ps that this bench does
not show. fb from tspc_div has a 35.6 ps edge (20 to 80 %) against 26.5 ps for
ref. The cause is not found yet, and the lock row stays open at fast.

The figures below predate the latch change. They were taken with the NAND latch
and MSK at 16 um. The nominal runs of ``benches/bbpd.sp`` and its crossings
have not been repeated on the present detector outside ``make test``.

Schematic, ``signoff sim signoff/whetgear.toml bbpd --corner C --samples 0``,
NAND latch, MSK 16u:

================== ======= ======= =======
Figure             typ     slow    fast
================== ======= ======= =======
offset_ps          −0.22   0.50    −0.28
early, fb leads    1       1       1
early, fb lags     0       0       0
early_settle_ns    5.51    5.72    5.36
power_mw           0.032   0.027   0.035
CPU time (s)       44      41      35
================== ======= ======= =======

With 30 mismatch samples at typ (the fixed seeds of signoff), the offset had a
sigma of 1.93 ps (schematic, NAND latch, MSK 16u). The architecture plan's
budget is 3 ps and the specification's limit 6.6 ps.

Crossings, schematic, ``benches/crossings/cmos.toml``, both at vdd 1.14 V, NAND
latch, MSK 16u:

================== =========================== ===========================
Figure             ss, wcs passives, −40 C     ff, bcs passives, 125 C
================== =========================== ===========================
offset_ps          2.45                        1.30
CPU time (s)       45                          38
================== =========================== ===========================

The power at typ is within the architecture plan's budget of 0.2 mW.

Open items
----------

Clock feedthrough and charge sharing push floating nodes past the rails, and
they stay there while they float. In the sense amplifier ``x_p`` reaches
1.49 V at fast, and nodes that float after a decision hold more than 1.32 V for
up to 4.9 ns (bbpd.sp, schematic, NAND latch, MSK 16u). The architecture plan
allows no more than 1.32 V across any two terminals of an lv device in any code
or state, so these transients miss that limit. Static levels and power-up stay
within 0 V and vdd, since the cell has one supply. The item is open.
