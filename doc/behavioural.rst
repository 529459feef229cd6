Behavioural cells and loop
==========================

The behavioural cells in ``benches/behavioural`` stand in for the ring (ring_dac
and ring_core, split as the transistor ring is) and the dividers where a
transistor run would be too long. The settling run of the loop bench's two-run
form closes the loop on ``whetgear_settle``, which replaces the ring and the
feedback divider by the phase model ``osc_divider``, fitted to the loop model's
characterisation at the target band, and keeps the bias cell, the detector, the
output buffer and the code drivers on transistors. The lock run of that form
puts all seven cells on transistors (see *Loop bench*). The other behavioural
cells close the stand-alone loop deck ``benches/behavioural/loop.sp``.

Cells
-----

Every cell reads its 1.2 V inputs through XSPICE adc_bridge models, counts or
samples with XSPICE flip-flops and drives its outputs through dac_bridge ramps.
Gate and bridge delays are set in picoseconds.

The ring (``ring_model.sp``) integrates its frequency,
f = (fzero + fstep · band) · (1 + kfine · (fine − 2048)), into a phase in
cycles on a 1 nF capacitor and shapes its taps from that phase, tap 2 an eighth
of a cycle after tap 1. The codes are read back from the logic's lines, as the
transistor ring receives them. ring_dac takes band[3:0] from ba, band[5] from
bt[1] and band[4] from bt[0] below band 32 and bt[2] above it. ring_core takes
fine as 128 times the segment lines that are low plus the lower bits, whose
lines are their complements. A line reads 0 below 0.375 vdd and 1 above
0.625 vdd, linearly between. The ring runs while vbn is above ``vbn_on`` and
holds its phase while vbn is low. vload and vbn are only loaded.

cml_div2 and cml_div2_c2c sense cip − cin, toggle a flip-flop, and give qp and
qn about vcc − vdrop (cml_div2) or d4 at vdd (cml_div2_c2c). tspc_div takes its
next count and fb from a d_genlut table over ratio and count, with fb high for
the first floor(P/2) counts, and divides by 8 for a ratio above 4. Its tap32 is
a d_fdiv by 8. The detector samples fb at the rising edge of ref and retimes
the sign at the falling edge.

``osc_divider`` models the ring and the feedback divider as one phase. f is a
piecewise-linear function of the fine code, read back from the segment and
bit lines as in ring_core, through five points that the loop
bench takes from the model's map at one band, and f1 and tap32 are read from
the same phase, so their edges carry no time-step error. f1 stands for the
divider's first flip-flop output and falls ``delay`` ring cycles after every
count-th cycle. ``whetgear_settle`` places this model in the IP behind the real
divider's output stage (a kit nand2_1 with its other input high, as at even P,
a kit buf_4 and the cell's 15 fF), so that the detector sees the same fb edge
as on transistors. The model's taps stand still, 50 mV apart about
``tapmid``, and carry the output buffer, so nothing runs at the ring's rate.
The CML dividers are left out of this top: with their latches balanced on still
taps the bias cell's operating point does not converge, and they load vbcml
with base currents only.

Ports and parameters
--------------------

================ ============================================================ ==========================================
Cell             Ports                                                        Parameters (default)
================ ============================================================ ==========================================
ring_dac         vcc vdd ba3 … ba0 bb3 … bb0 bc3 … bc0 bd3 … bd0 bt2 … bt0    none: tail1 … tail4 carry band / 64 (V)
                 vbn tail1 … tail4 hold
ring_core        vcc vload vbn tail1 … tail4 hold seg30 … seg0 bitn6 … bitn0  fzero 1.3 GHz, fstep 49.2 MHz,
                 t1p t1n t2p t2n                                              kfine 5e-5, swing 0.3 V, vdrop 1.0 V,
                                                                              sharp 2.5, phase0 −0.25, vbn_on 0.5 V,
                                                                              isupply 6 mA
cml_div2         vcc vbcml cip cin qp qn                                      swing 0.3 V, vdrop 1.0 V, tclk 15 ps,
                                                                              tedge 30 ps, isupply 2 mA
cml_div2_c2c     vcc vdd vbcml ibp_c2c cip cin d4                             tclk 25 ps, tedge 40 ps, isupply 1.6 mA
tspc_div         vdd ck ratio2 ratio1 ratio0 fb tap32                         tclk 30 ps, tedge 40 ps
bbpd             vdd ref fb early                                             tclk 20 ps, tedge 40 ps
osc_divider      vdd seg30 … seg0 bitn6 … bitn0 ratio2 ratio1 ratio0 f1       code1 … code5, freq1 … freq5,
                 tap32 tapp tapn                                              delay 0.5 cycle, edge 70,
                                                                              tapmid 1.6 V
whetgear_settle  the pins of the transistor top whetgear: vcc vdd ref         code1 … code5, freq1 … freq5,
                 en_in ba_in3 … bt_in0 seg_in30 … seg_in0 bitn_in6 …          delay, tapmid
                 bitn_in0 ratio_in2 … ratio_in0 early tap32 bias_ok clk_p
                 clk_n
================ ============================================================ ==========================================

The pins carry one bit each, as on the transistor top, because XSPICE bridges
cannot take bracketed bus names.

Loop deck
---------

``benches/behavioural/loop.sp`` closes the control logic, through d_cosim and
Verilator, around the behavioural ring, the three dividers and the detector.
The deck presets N = 32, band 39 and fine 1931 (3.19997 GHz with
fzero = 1.3 GHz, fstep = 49.2 MHz and kfine = 5e-5), sets run, and runs 100
reference cycles from a phase error of +1 ns and then of −1 ns.

The logic drives the behavioural ring through its band, segment and bit
lines. The d_cosim instance lists the wrapper's outputs as dout, lines
({bt, bd, bc, bb, ba, bitn}) and seg_lines, each from its top bit, because
d_cosim reads only the low 32 bits of a port (see *Design failures*,
Transistor loop).

The register writes and the codes are synchronous to ref, so the ring is
started by its tail bias vbn at ``ton``, a deck parameter, and not by the
logic's enable, and ref is placed against the fb edges that follow. ``ton``
places the fb edges 3 ns after each 10 ns mark, as measured at the start cycle,
and the deck prints the initial error, so that a change of the divider delays
shows. Every register write falls 4 to 6 ns from a rising edge of ref for
either sign of the error.

Times are counted from the rising edge of ref that takes run. The output
jitter is the peak-to-peak time interval error of the ring's phase against
3.2 GHz over the cycles after lock. The static phase error and the fb figure
are taken at the half-vdd crossings of fb and ref over the same cycles. The
deck uses steps of at most 1.5 ps (200 a ring cycle), because each adc_bridge
in the chain sees a crossing only at the next time point.

Results
-------

One run of ``ngspice -b benches/behavioural/loop.sp`` (ngspice 45, one thread,
trap, steps of at most 1.5 ps) on the split behavioural ring. These figures
come from the behavioural model, not from transistors, and the jitter is that
of a noiseless run.

=================================== ========= =========
Figure                              +1 ns     −1 ns
=================================== ========= =========
settled within 20 ps (ns)           270       220
lock asserted after (ns)            690       650
locked at the end                   1         1
static phase error (ps)             1.33      1.20
output jitter, peak to peak (ps)    8.04      7.92
CPU time of the run (s)             171       171
=================================== ========= =========

The deck was run again with the logic's code lines, on a wrapper split into
dout, lines and seg_lines that was built outside rtl/ (run behavioural_loop),
beside the deck and logic of the code pins as they stand on the main branch
(run behavioural_loop_main). The +1 ns case gives the same figures on both to
the last digit: settled within 20 ps after 240 ns, lock after 600 ns, a static
phase error of 0.79 ps and 21.05 ps of output jitter. The −1 ns case follows a
``reset``. On the split wrapper seg29, seg30 and bitn6 then stayed low while
the logic held fine 1931, the ring read fine 3947, and the case did not settle.
Run first, the −1 ns case settles (250 ns, 2.54 ps). The main branch's deck,
whose logic has one output port, gives 250 ns and 2.45 ps after the reset.

Band move and search residual in the loop model
-----------------------------------------------

Two cases of the second design review run in the loop model (*Loop model*)
at N = 16, and the model bench prints their figures with its own.

Band move in service (S4)
    A cold start at N = 16 reaches the locked state, and the ring then
    slows by 2 ppm every reference cycle (200 ppm/µs), a third of the rate
    at which a temperature ramp dropped lock at typ. When the integrator
    reaches the top eighth of the fine range, the band moves up and the
    loop restarts in the relock gear with its integrator running. The
    drift goes on through the
    relock, which is timed from the cycle of the move until lock is
    asserted and the 32-cycle mean frequency is within 200 ppm, both held
    for 64 cycles. The limit is that of the relock, 1000 ns.

Search residual (S5)
    A coarse step of the band search keeps its band when it counts at most
    6P tap32 edges in 48 cycles. A band almost one count fast (1/24 of f
    at N = 16) is still kept when its window opens just after a tap32
    edge. Step 6 then finds the odd band above too fast and step 7 keeps
    the even band, so the target is left about 4 % below that band's
    mid-scale. The case scales the ring so that an even band runs one ring
    cycle short of 6P + 1 counts in the window, and places tap32's phase
    half a ring cycle past the window's opening. Of the even bands it takes
    the one whose scale is nearest 1 and whose earlier coarse steps decide
    alike at any tap32 phase. N = 16 is taken because its coarse count is
    the coarsest, and it leaves the widest residual in fine codes. The case
    is one of the cold starts of ``cold_start_ns``.

Figures
~~~~~~~

The model bench's runs ``model_typ``, ``model_slow`` and ``model_fast``
(schematic of the split ring) wrote the plant parameters, with the ring's
noise. The two cases and ``cold_start_figures`` were then run alone on them,
once with that noise and once with it set to zero, with the targets and the
gain register found as the bench finds them. These figures come from the
model. The band move's figures are those of the logic that restarts a move in
the relock gear (commit 1f89b24), and the last column of the band move rows
gives the earlier logic's, which restarted it from the frequency gear.

=============================== ============ ============= ============= ============= ===================
Figure (noise / none)           Limit        typ           slow          fast          earlier logic
=============================== ============ ============= ============= ============= ===================
``band_move_relock_ns``         at most 1000 840 / 830     850 / 770     720 / 740     1440 to 1580
``band_move_from_band``                      6             16            0
``band_move_step_codes``                     1664          1664          832
``band_move_landing_codes``                  −1328 / −1328 −1253 / −1253 −355 / −354
``band_move_unlocked_cycles``                0 / 0         0 / 0         0 / 0
``cold_start_residual_ns``      at most 8000 6900 / 6930   6770 / 6720   6810 / 6790
``cold_start_residual_fine``                 769           815           761
``cold_start_residual_band``                 8             18            2
``cold_start_ns``, all 21 cases at most 8000 7470 / 7460   9660 / 7460   11270 / 11700
=============================== ============ ============= ============= ============= ===================

The band step register is the search's count difference times 416 codes,
shifted by the gain register. At N = 16 with the gain register at 1 one
count writes 832 codes, while a band step there is about 335 codes. The
searches at typ and slow read two counts, so the move lands about 1300
codes (7 %) low.

With the earlier logic the move restarted from the frequency gear, and at
typ the loop spent 5 cycles in settle, 75 in the frequency gear, 32 in the
relock gear and 32 in tracking before lock was asserted, 144 cycles after
the move. With the band step register written near the true step before the
drift, the relock still took 136 and 134 cycles at typ and slow, so the
landing error did not set the time. The relock gear with its integrator
released from the first cycle pulls in the same landing error, and the move
now meets its limit at every corner.

The worst residual of the search is 4.0 % of f at every corner, 761 to 815
fine codes. The existing cold start cases leave at most 408 codes (2.2 %) at
typ and 482 codes (2.5 %) at slow at N = 16, both with the ring scaled to
fine 256 of the target band. At fast the same scaling puts the target at
fine 256 of band 0, and the search leaves band 0 with 1792 codes (9.6 %).
That case lies at the end of the band range rather than in the search's
error, and it sets ``cold_start_ns`` at fast.

The band move adds 1.9 to 3.0 s of CPU to the model bench at typ with the
noise (two runs on a shared machine), most of it in the 38 800 cycles of
drift before the move. The worst residual adds 0.07 to 0.12 s.
