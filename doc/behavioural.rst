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
of a cycle after tap 1. A code bit reads 0 below 0.375 vdd and 1 above
0.625 vdd, linearly between. The ring runs while vbn is above ``vbn_on`` and
holds its phase while vbn is low. vload and vbn are only loaded.

cml_div2 and cml_div2_c2c sense cip − cin, toggle a flip-flop, and give qp and
qn about vcc − vdrop (cml_div2) or d4 at vdd (cml_div2_c2c). tspc_div takes its
next count and fb from a d_genlut table over ratio and count, with fb high for
the first floor(P/2) counts, and divides by 8 for a ratio above 4. Its tap32 is
a d_fdiv by 8. The detector samples fb at the rising edge of ref and retimes
the sign at the falling edge.

``osc_divider`` models the ring and the feedback divider as one phase. f is a
piecewise-linear function of the fine code through five points that the loop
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
ring_dac         vcc vdd band5 … band0 fine11 … fine0 vbn tail1 … tail4 hold  none: tail1 … tail4 carry band / 64 (V),
                 seg30 … seg0 bit6 … bit0                                     seg30 … seg0 the thermometer of fine[11:7]
ring_core        vcc vload vbn tail1 … tail4 hold seg30 … seg0 bit6 … bit0    fzero 1.3 GHz, fstep 49.2 MHz,
                 t1p t1n t2p t2n                                              kfine 5e-5, swing 0.3 V, vdrop 1.0 V,
                                                                              sharp 2.5, phase0 −0.25, vbn_on 0.5 V,
                                                                              isupply 6 mA
cml_div2         vcc vbcml cip cin qp qn                                      swing 0.3 V, vdrop 1.0 V, tclk 15 ps,
                                                                              tedge 30 ps, isupply 2 mA
cml_div2_c2c     vcc vdd vbcml ibp_c2c cip cin d4                             tclk 25 ps, tedge 40 ps, isupply 1.6 mA
tspc_div         vdd ck ratio2 ratio1 ratio0 fb tap32                         tclk 30 ps, tedge 40 ps
bbpd             vdd ref fb early                                             tclk 20 ps, tedge 40 ps
osc_divider      vdd fine11 … fine0 ratio2 ratio1 ratio0 f1 tap32 tapp tapn   code1 … code5, freq1 … freq5,
                                                                              delay 0.5 cycle, edge 70,
                                                                              tapmid 1.6 V
whetgear_settle  vcc vdd ref en_in band_in5 … band_in0 fine_in11 … fine_in0   code1 … code5, freq1 … freq5,
                 ratio_in2 ratio_in1 ratio_in0 early tap32 bias_ok clk_p      delay, tapmid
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
