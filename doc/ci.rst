CI time
=======

CI runs ``.ci/run`` on a clean clone: it installs what the build uses, builds
the netlists, the logic's d_cosim library and the ring core's GDS, runs the
pytest cases and then ``signoff run signoff/whetgear.toml``, whose scheduler
runs every bench at every corner of its rows with one ngspice thread a run,
and then each planted fault on a patched copy, and last
``signoff run signoff/ring_core.toml`` (DRC, LVS, extraction, the core bench
and the layout fault).

CPU time of the same deck follows the host by up to five times, because a
busy host slows sustained load. The budget is therefore set on each bench's
CPU time alone on an otherwise idle machine, with its time steps and Newton
iterations as the count that does not move with the host: no bench over 12
CPU minutes a corner, each fault's bench under 3, and the whole run at most
90 CPU minutes, so that the ring core's layout, the logic's flow and two more
faults fit in 130. The whole run must stay under 75 minutes of wall time on 8
cores.

Last whole run
--------------

``HOME=$(mktemp -d) bash .ci/run`` on a clean clone of the drawn core's
change, on 8 cores with nothing else running: 37.3 minutes of wall time and
220 CPU minutes (user and system of the whole run). signoff/whetgear.toml
took 30.5 minutes of it for its rows (the loop bench 17.3, 17.1 and 20.7 CPU
minutes at typ, slow and fast, the model bench 6.8 to 7.8, osc 3.8 to 5.2,
track 3.6 to 4.3, fine_carry's 11 runs at typ and one a corner elsewhere)
and 4.1 for its two faults, and signoff/ring_core.toml 2.2 minutes (the core
bench 1.0 to 2.0 CPU minutes a corner). The run before the layout took 11.6
minutes and 78.4 CPU minutes.

The extracted core lists 742 MOS instances against the schematic's 152, 544
of them sink fingers. The benches fold instances of one model on the same
nets with the same parameters into one instance with m (whetgear/netlist.py,
218 instances), which nearly halved the core bench's CPU at slow (0.95
against 1.69 minutes). The run inside CI is still three to four times the
schematic's, which the plan's budget of 130 CPU minutes alone does not
cover. The benches were not run alone on this tree, so the table below is
that of the tree before the layout, and the budget stands open in
signoff/pending (budget_ci_cpu).

Bench time
----------

Each bench was run alone with ``signoff sim signoff/whetgear.toml BENCH
--corner C --samples 0 -j 1`` (mismatch benches with ``--samples 2``, the
fewest that signoff takes; fine_carry's also runs its nominal case), one after
another with nothing else running, on the tree of the last whole run. CPU is
the user and system time of that command. Time steps and Newton iterations
come from running every deck of that run folder again with ngspice's
``rusage`` after each analysis (or the ``acct`` option on a batch deck); they
are the accepted and rejected transient steps and the transient Newton
iterations, summed over the decks. The model and track benches' .noise decks
and the fine_carry bench's small-signal sweeps have no transient steps, and
the fine_carry row gives its total Newton iterations. The CI column is the
bench's CPU inside the last whole run (``cpu_total_min`` where the bench
prints it, its decks' CPU for osc, else the run's wall minutes, which for one
ngspice thread is its CPU).

===================== ====== ========= ================ ========== =================
Bench                 Corner CPU alone Steps (rejected) Iterations CI, typ/slow/fast
===================== ====== ========= ================ ========== =================
loop                  fast   4.28      78114 (7939)     338498     4.46/4.34/5.27
model                 fast   2.76      30091 (2575)     133848     2.80/2.99/3.29
osc, 3 decks at once  fast   1.25      11918 (0)        61350      1.15/1.12/1.60
track                 fast   1.25      23471 (2574)     93415      1.06/1.21/1.33
fine_carry            slow   2.09      none             82935      1.78/2.16/2.15
fine_carry, 2 samples typ    4.91      none             103163     1.1 to 1.7 each
ring_powerup          fast   1.08      19670 (7)        93220      0.98/0.86/1.23
bbpd, 2 samples       typ    0.22      10326 (0)        19130      0.10 to 0.24 each
tspc_div              typ    0.94      37547 (32)       83900      1.58/1.71/1.33
cml_div2              typ    0.88      130779 (0)       329406     1.05/1.08/1.08
cml_div2_c2c          typ    0.64      63485 (0)        174766     0.65/0.71/0.75
outbuf                typ    0.08      36048 (0)        65209      not run, no row
bbpd_history          typ    0.29      22770 (0)        31399      0.29/0.29/0.27
bbpd_edge             typ    0.33      4322 (0)         7305       0.32/0.33/0.29
logic                 none   0.41      Icarus                      0.73
rtl_cases             none   0.05      Icarus                      0.06
===================== ====== ========= ================ ========== =================

The run folders are build/alone/BENCH_CORNER_sSAMPLES of the tree that was
measured; they are not committed. The longest bench is the loop at fast, 4.3
CPU minutes alone, against 12. The planted detector fault reruns the track
bench at every corner (1.1 to 1.3 CPU minutes a corner, against 3) after
``make netlists``, and the planted logic fault the logic bench (0.4). The
whole run's 78.4 CPU minutes are within the 90.

Where the time went
-------------------

Every transistor run of the top is bound by device evaluation: a lock deck
at fast with ``rusage all`` spent 85 % of its CPU loading the PSP103, VBIC
and r3_cmc instances and 12 % in the matrix factor and solve. Three changes
cut it.

- The fine DAC's binary-to-unary decoder and the band decoders of ring_dac
  and the bias cell moved into the synthesised logic, whose code lines reach
  the cells through kit buffers (see the ring and logic documents). The top
  went from 1146 PSP instances to 846 (VBIC 50 and r3_cmc 35 unchanged,
  counted once each whatever their multiplier). A ring reading deck at band
  44 took 8.76 s of CPU before and 4.59 s after, run side by side, with the
  same 1216 time steps.
- The lock run has one stop and one fine correction and ends at 170 ns in
  place of 220 (see the loop bench document). Its accepted time steps fell
  from 27685 to 21403; at fast it took 138.5 s of CPU alone on the final
  tree (114683 Newton iterations).
- The planted detector fault is judged by the track bench, which measures
  only what the tracking bandwidth at N = 32 needs, in place of the whole
  model bench at every corner.

The lock deck keeps trtol 7 (``set xtrtol=7``): with XSPICE devices in a deck
ngspice lowers it to 1, which adds short steps around the edges and rejects
about a tenth of all steps while the ring's rate moves by 45 ppm, about one
fine code. KLU halves the factor and solve time of these decks, but the load
took about as much longer and it moved the ring's start from its operating
point by 0.3 ns, so the decks keep Sparse 1.3.

A transistor top's first option set can fail its operating point, after which
gmin and source stepping fail within about 80 s and ngspice falls back to a
transient operating point. No deck of the loop or model bench has converged
that way on this machine, so the simulator stops a run as soon as its log
announces the transient operating point and goes on to the next option set,
and leaves the last set to run it.
