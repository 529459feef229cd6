Loop bench
==========

The loop bench (``benches/loop.py``) closes the whole loop at one corner and
ratio, N = 32 unless ``WHETGEAR_N`` says otherwise. One script serves two
benches. ``python3 benches/loop.py model`` is the model bench: it
characterises the blocks at its corner and runs the loop model (see *Loop
model*). ``python3 benches/loop.py loop`` is the loop bench: it does the same
and then runs the corner's transistor decks and compares them with the model.
``make model CORNER=typ`` and ``make loop CORNER=typ N=32`` run them by hand.

A single transistor run of the relock (its hold and 100 reference cycles) is
far over 30 CPU minutes a corner, so the loop bench uses the two-run form of
the Whetgear specification. Both runs co-simulate the logic through d_cosim
and Verilator and take their presets from the model's characterisation at the
same corner, so the bench makes no search of its own.

Reference and register writes
------------------------------

ref comes from an XSPICE digital oscillator through a dac_bridge with 50 ps
edges and a kit buf_4 on the bench's own supply, with the top's 15 fF of
wire. The register writes come from a d_source, each held from half a
reference period before its edge to half a period after. The preset writes
(fine code, ratio, band, gain register) take edges 1 to 4, and en, band and
ratio are also held on the code pins from the operating point on, because the
logic's outputs are only known after its first event; the logic's own copies
are checked against them at the end.

Each run holds its codes until a stop just after a reference edge. There the
bench reads fb and the ring from the run so far, and sets the oscillator's
control for one cycle so that this cycle lasts T + s, with s from −4 to 6 ns,
and fb meets the run write with the chosen error. The stop also selects one
of two sets of windows for the writes that follow (centred on the grid's
edges, or half a period later, for s above 4 ns) and sets the data of the fine
correction. The hold therefore runs once and continues into the run.

The phase error is t(fb) − t(ref_matched) at vdd/2, where ``ref_matched`` is
the detector's copy of ref after a copy of fb's last stage, the node that
matches the fb pin.

Settling run
------------

The ring and the dividers are replaced by the phase model
``osc_divider`` (see *Behavioural cells and loop*), fitted to the
characterisation at the N = 32 target band: f against the fine code through
the plant's five points of that band. The bias, the detector, the output
buffer and the code drivers stay on transistors, and fb reaches the detector
through the divider's real output stage (nand2_1, buf_4, 15 fF in the cell
and 15 fF of wire). The output buffer sits on the model's still taps, so that
nothing runs at the ring's rate. The run holds the preset for four reference
cycles, moves ref so that fb is 1 ns late at edge 7, writes run there and
runs 100 reference cycles of the preloaded relock.

Lock run
--------

All seven cells are on transistors. The preset is held for six reference
cycles while the ring settles from its operating point. At the stop the
bench fits the ring's drift over the hold, predicts its mean frequency over
the run, and writes the corrected fine code at edge 9. ref is moved so that
fb is 15 ps late at edge 10, which writes run with resume, and the logic runs
ten reference cycles in the tracking gear. The run must show exactly N ring
cycles in every fb cycle, a detector decision of the right sign wherever the
phase error is larger than 2 ps, a rising fine code and a smaller error at
the end than at the start.

The two runs go side by side after the model has run.

Figures
-------

``locked`` is 1 when the settling run asserts lock and holds it to the end
with the 32-cycle average frequency of fb within 200 ppm of f_ref, and the
lock run passes its checks.

======================== ============== ==============================================
Figure                   Run            Definition
======================== ============== ==============================================
settle_ns                settling       from the run write until lock is asserted and
                                        the 32-cycle average is within 200 ppm, the
                                        later of the two
static_phase_error_ps    settling       mean phase error over the cycles after
                                        settle_ns, absolute value
dj_pp_ps                 both           the limit cycle, peak to peak of the phase
                                        error over the same cycles less a straight
                                        line, plus the lock run's within-cycle error
                                        of the output, peak to peak
power_mw                 lock           mean power from vcc and vdd over the ten
                                        cycles, logic excluded
model_error_pct          settling and   the model's time for the phase error to stay
                         model          within 20 ps after the same step, against the
                                        settling run's
======================== ============== ==============================================

Deterministic jitter is taken only from windows after the injected step. The
within-cycle error places the output's edges between the fb edges around
them, so that the loop's own phase trajectory at the reference rate (its step
response and limit cycle) is removed, and leaves what moves edges within a
reference cycle (code switching, supply and kickback). The limit cycle is
added from the settled part of the settling run.

Results
-------

``signoff sim signoff/whetgear.toml loop --corner typ`` (N = 32, schematic of
all seven cells; the settling run has the phase model for the ring and the
dividers). This run came before three later changes of the bench: the lock
run's stop carries the ring's last drift up to the run edge, a target prefers
a band read at both ends of its fine code, and the settling run's stop takes
the phase model's rate from the preset. The typical corner has not been run
again since.

============================== ============= ================= ==================
Figure                         typ           Run               Limit
============================== ============= ================= ==================
locked                         1             both              1
settle_ns                      770           settling
settle_phase_ns                350           settling
static_phase_error_ps          1.22          settling          at most 20
limit_cycle_pp_ps              8.04          settling, 23
                                             settled cycles
locked_within_cycle_pp_ps      4.53          lock
dj_pp_ps                       12.57         both              at most 40
power_mw                       37.31         lock              at most 60
model_error_pct                0.0           settling, model   at most 20
model_trajectory_error_pct     0.54          settling, model
preset (band, fine)            44, 2233      characterisation
start error of the settling    978 ps        settling
run
hold rate, corrected fine      3.1869 GHz,   lock
                               2556
ring cycles per fb cycle       32 in each    lock
signs right                    11 of 11      lock
error, start to end            30.2 to       lock
                               −7.9 ps
============================== ============= ================= ==================

At fast (``signoff sim signoff/whetgear.toml loop --corner fast``, the same
bench before the settling run's stop took the phase model's rate from the
preset) the N = 32 preset was band 25 and fine 831:

============================== ============= ================= ==================
Figure                         fast          Run               Limit
============================== ============= ================= ==================
locked                         0             both              1
settle_ns                      740           settling
static_phase_error_ps          0.14          settling          at most 20
limit_cycle_pp_ps              9.26          settling, 26
                                             settled cycles
locked_within_cycle_pp_ps      1.06          lock
dj_pp_ps                       10.31         both              at most 40
power_mw                       32.52         lock              at most 60
model_error_pct                21.9          settling, model   at most 20
model_trajectory_error_pct     5.41          settling, model
start error of the settling    1208 ps       settling
run
hold rate, corrected fine      3.1481 GHz,   lock
                               1891
signs right                    10 of 10      lock
error, start to end            −1.9 to       lock
                               −177.4 ps
============================== ============= ================= ==================

The lock run at fast counts 32 ring cycles in every fb cycle and every clear
sign is right, but its fine correction of 1060 codes, for the 1.6 % that the
ring slowed while warming in the hold, left it 0.18 % fast, so its error grows
by 18 ps a cycle and ``locked`` is 0 (see *Design failures*, section
Transistor loop). An earlier run of the bench at fast, with the preset on band
24 whose gain came from the fitted map, ran away by 37 ps a cycle; its
settling run agreed with the model to 0.0 % (0.57 % of the step cycle by
cycle), against 21.9 % here, where the settling run started 208 ps off its
1 ns and the relock's first proportional step ran the fine code into its
rail.

The model settles in 35 cycles like the settling run, so model_error_pct is
0 at the resolution of one reference cycle; cycle by cycle the two phase
errors differ by 0.54 % of the step in rms. Lock is asserted 77 cycles after
the run write in both.

The lock run started 30 ps late rather than 15 ps, because the ring was still
slowing by about 0.15 MHz a nanosecond at the end of the 55 ns hold. Its ten
cycles beside the model's, from the same start and the corrected code:

===== ========================== ==========================
Cycle Lock run, transistors (ps) Model (ps)
===== ========================== ==========================
0     30.2                       30.2
1     31.8                       30.2
2     23.3                       28.3
3     14.4                       26.2
4     5.3                        24.1
5     −3.4                       22.0
6     −12.2                      19.8
7     −12.5                      17.6
8     −10.9                      15.3
9     −9.4                       13.1
10    −7.9                       10.8
===== ========================== ==========================

Both correct in the right direction from the first decision on. The
transistor loop moves about four times faster over the first six cycles,
because its ring, still cooling from its operating point, runs faster than the
rate measured at the stop, which the model takes as fixed; once the tracking
gear has turned (cycle 6) both move about 2 ps a cycle.

CPU time
--------

Each part of the bench prints its CPU time (``cpu_*_s``), counted from the
ngspice processes and the script itself. ``cpu_full_estimate_min`` scales the
lock run's CPU per simulated nanosecond to a single transistor run of the
settling run's length.

============================================ ================
Part (``loop --corner typ``)                 CPU time
============================================ ================
characterisation                             255 s
settling run, 1080 ns                        310 s
lock run, 200 ns                             774 s
model beside the runs                        under 1 s
whole bench                                  22.3 min
single transistor run, estimated             69.7 min
============================================ ================

At fast the bench took 28.0 CPU minutes (characterisation 265 s, settling run
293 s, lock run 1119 s), and a single transistor run would take about 101
minutes.

The two runs go side by side, so the bench takes about 17 minutes of wall
time on three cores.
