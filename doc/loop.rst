Loop bench
==========

The loop bench (``benches/loop.py``) closes the whole loop at one corner and
ratio. It includes the SPICE top (``spice/whetgear.spice``) through the
netlists that signoff supplies, runs the logic through d_cosim and the
Verilator library, and feeds ref from a kit buffer (sg13g2_buf_4) with 50 ps
edges. The output drives the tile clock tree model of 100 ohm and 200 fF on
each side. ``make loop CORNER=typ N=32`` runs it by hand.

Run time and the two-run form
-----------------------------

Every run of the bench first times a 20 ns slice of the whole transistor loop
(all seven cells, code drivers and logic) from its operating point, and prints
it as ``cpu_slice_s``. A single transistor run of the relock (its hold before
the phase step and 100 reference cycles after the run write) is 1070 ns, so
the bench prints the slice scaled to that length as ``cpu_full_estimate_min``.
That estimate is well over 30 minutes a corner, so the bench uses the two-run
form of the Whetgear specification (CPU times in the results below).

Characterisation
    The oscillator core (the top without the TSPC divider and the detector,
    whose loads stay in place) runs with codes from DC sources for 16 ns a
    point. Bands 32 and 16 or 48 give a line of f against band, the
    neighbouring bands pick the one that centres N times f_ref, and secant
    steps on the fine code find the preset. A 100 ns run at the found code
    then measures the settled frequency, because the HBTs' self-heating
    pulls f down by most of a percent over the first 60 ns, and the preset
    fine code is corrected by it. The fine step sets the gain register
    (gain_shift = round(log2(50 ppm / step)), from 0 to 3).

Settling run
    The ring and the dividers are replaced by a phase model
    (``benches/behavioural/osc_divider.sp``) fitted to the characterisation
    at this corner: f against the fine code through five measured points, and
    the tap levels. The bias, detector, output buffer and code drivers stay on
    transistors (``benches/behavioural/whetgear_settle.spice``). The run
    holds the preset codes for five reference cycles, steps ref so that fb
    starts 1 ns late, writes run two cycles later, and runs 100 reference
    cycles of the preloaded relock.

Lock run
    All seven cells are on transistors. The codes are held for 100 ns, ref is
    stepped so that fb starts 15 ps late, and the logic is started in the
    tracking gear (run and resume) for ten reference cycles. The run must
    show exactly N ring cycles in every fb cycle, a detector decision of the
    right sign wherever the phase error is larger than 2 ps, a rising fine
    code and a smaller error at the end than at the start.

The lock run and the settling run are independent and run in parallel.

Figures
-------

``locked`` is 1 when the settling run asserts lock and holds it to the end
with the 32-cycle average frequency of fb within 200 ppm of f_ref, and the
lock run passes its checks. The other figures name their run.

======================== ============== ==============================================
Figure                   Run            Definition
======================== ============== ==============================================
settle_ns                settling       from the run write until lock is asserted and
                                        the 32-cycle average is within 200 ppm, the
                                        later of the two
static_phase_error_ps    settling       mean of t(fb) - t(ref) at half vdd over the
                                        cycles after settling, absolute value
dj_pp_ps                 both           the larger peak-to-peak time interval error of
                                        the output (clk_p - clk_n) against N f_ref,
                                        settled part of the settling run and the lock
                                        run
power_mw                 lock           mean power from vcc and vdd over the ten
                                        cycles, logic excluded
======================== ============== ==============================================

Results
-------

One run of ``make loop CORNER=typ N=32`` on the schematic netlists of all
seven cells (signoff sim, typical corner, one ngspice thread a run). The
settling run uses the phase model for the ring and the dividers, as described
above.

============================== ============= ================= ==================
Figure                         Value         Run               Limit
============================== ============= ================= ==================
locked                         1             both              1 (lock_typical)
settle_ns                      708           settling
static_phase_error_ps          0.25          settling          at most 20
dj_pp_ps                       5.36          lock              at most 40
settle_dj_pp_ps                5.12          settling
power_mw                       37.3          lock              at most 60
band, fine preset              44, 2488      characterisation
fine step (ppm per code)       15.7          characterisation
gain_shift                     2             characterisation
drift from 16 ns to 100 ns     −0.72 %       characterisation
settled error of the preset    +73 ppm       characterisation
ring cycles per fb cycle       32 in each    lock
error, start to end (ps)       16.1 to 11.6  lock
signs right                    11 of 11      lock
============================== ============= ================= ==================

In the settling run the relock brings the 1 ns error inside 20 ps within
about 260 ns of the run write. The tracking gear then holds a limit cycle of
about 5 ps peak to peak in fb against ref, and lock is asserted 708 ns after
the run write.

Slow and fast corners
---------------------

At fast (``signoff sim signoff/whetgear.toml loop --corner fast``, the same
bench) the preset is band 24 and fine 2540, with a fine step of 17.5 ppm and
gain_shift 2. The settling run locks 728 ns after the run write with a static
phase error of 0.52 ps and 5.9 ps of output jitter. The lock run counts 32
ring cycles in every fb cycle and raises the code, and its error falls from
13.0 to −5.4 ps, but two of the nine decisions outside ±2 ps are wrong: fb
leading ref by 1.3 and 3.4 ps at half vdd is read as late. The detector's own
bench puts its threshold at +0.22 ps at fast, so the loop adds an offset of
about 3.5 ps that is not explained yet (fb from tspc_div has a 35.6 ps edge
against 26.5 ps for ref). locked is 0 at fast, and the output jitter of the
lock run is 18.4 ps peak to peak. Power is 32.2 mW.

At slow the characterisation stops because no preset reaches 3.2 GHz. Band
63 at fine 4095 gives 3.10 GHz in the first 16 ns and settles at 3.09 GHz in a
100 ns run of the top.

CPU time
--------

================================================== ===============
Part of the run                                    CPU time
================================================== ===============
20 ns slice of the whole transistor loop           66 s
single transistor run of 1070 ns, estimated        58.9 min
characterisation (9 short and 2 settled runs)      12.2 min
settling run, hold and run                         15.6 min
lock run, hold and run                             17.2 min
two-run form, total                                44.9 min
================================================== ===============

The lock run and the settling run go in parallel, so the bench takes about
30 minutes of wall time on three cores. The slice ran while the other two
branches were running. At fast the slice took 95 s, the estimate for a
single run is 85 min and the two-run form took 61.0 CPU minutes.
