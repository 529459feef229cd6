CI time
=======

CI runs ``.ci/run`` on a clean clone: it installs what the build uses, builds
the netlists and the logic's d_cosim library, runs the pytest cases and then
``signoff run signoff/whetgear.toml``, whose scheduler runs every bench at
every corner of its rows with one ngspice thread a run. The budget is 12 CPU
minutes a corner for osc, 30 for loop and 10 for model, under 5 for each
fault's bench, and 360 CPU minutes and 75 minutes of wall time for the whole
run on 8 cores.

Last whole run
--------------

``HOME=$(mktemp -d) bash .ci/run`` on a clean clone of the branch that became
this change, on 8 cores with nothing else running: 52.9 minutes of wall time
and 357 CPU minutes (user and system), within both budgets of the whole run.
The loop and model benches still miss their own budgets (below).

Bench time
----------

CPU minutes where the bench prints its own (``cpu_min``, ``cpu_total_min`` or
the logic bench's ``# cpu``); elsewhere the wall minutes of the run, which
overstate its CPU a little because the machine had more runs than cores.
Mismatch samples are summed over their runs.

======================== ======= ======= ======= ==========================
Bench                    typ     slow    fast    Kind
======================== ======= ======= ======= ==========================
osc                      8.2     8.2     11.0    CPU, 3 threads
loop                     36.5    35.4    44.4    CPU
model                    14.4    14.9    18.4    CPU
fine_carry               5.2     10.5    6.1     wall
fine_carry, 10 samples   45                      wall, summed
ring_powerup             9.2     8.3     12.0    wall
bbpd, 30 + 30 samples    34                      wall, typ and slow summed
tspc_div                 9.2     8.5     9.0     wall
cml_div2                 4.0     3.6     3.4     wall
cml_div2_c2c             2.2     2.5     2.4     wall
bbpd_history             1.4     1.3     1.4     wall
bbpd_edge                1.1     1.1     0.9     wall
logic                    0.5                     CPU
fault (logic)            0.7                     wall
======================== ======= ======= ======= ==========================

The loop bench is over its budget at every corner: its lock run of ten
reference cycles on transistors alone takes 22 to 28 CPU minutes on the split
ring, about three times the first ring's CPU per simulated nanosecond. The
model bench spends most of its time in the ring's characterisation (8 to 11
CPU minutes) and the noise estimate (4 to 5). Both stand in signoff/pending
(ci_cpu_budget) until they fit.

The planted detector fault is judged by the track bench (doc/model.rst,
Track bench), which the faults check reruns at three corners on the patched
copy. It took 2.1 to 2.2 CPU minutes a corner in ``signoff sim`` runs made
beside other benches, and has not yet run in a whole CI run.

Loop bench time
---------------

Every transistor run of the top is bound by device evaluation. A 40 ns run of
the lock deck at fast with ``rusage all`` (schematic, run folder
``loopcpu/t_lock``) took five Newton
iterations a time step and spent 85 % of its CPU loading the PSP103, VBIC and
r3_cmc instances, against 12 % in the matrix factor and solve. The ring
readings of the characterisation behave alike (5.3 iterations a step, 85 %
load). KLU halves the factor and solve time of these decks, but in the same
comparison the load took about as much longer, and it moves the ring's start from its operating point by
0.3 ns, so the decks keep Sparse 1.3.

The lock run's steps sit at its 8 ps maximum nearly everywhere. Because the
deck holds XSPICE devices, ngspice lowers trtol from 7 to 1, which adds short
steps around the edges and rejects about a tenth of all steps. The lock deck
sets ``xtrtol=7``, the truncation error that the ring readings and the osc
bench run with. The first 40 ns of the lock deck of the run before (below),
cut off before its first stop, at both values:

=============================== ============ ============
Figure                          trtol 1      trtol 7
=============================== ============ ============
time steps (rejected)           5910 (599)   5044 (0)
Newton iterations               29830        26688
ring rate, last 15 ns (GHz)     3.185956     3.185813
fb edge at 36 ns                             +1.8 ps
matched ref edge                             +0.4 ps
within-cycle jitter, 2 cycles   5.21 ps      5.23 ps
=============================== ============ ============

The rate moves by 45 ppm, about one fine code, which the bench's own reading
of the rate in the hold takes up.

At fast the lock deck's first option set fails its operating point. Gmin
stepping and source stepping fail within about 80 s, and ngspice then falls
back to a transient operating point, which failed after another 164 s. No
deck of the loop or model bench has yet converged that way on this machine. The
simulator therefore stops a run as soon as its log announces the transient
operating point and goes on to the next option set, and leaves the last set
to run it.

Both changes leave the characterisation and the settling run as they were:
the same decks give the same plant file and the same figures. The loop bench
at fast before and after them (``signoff sim signoff/whetgear.toml loop
--corner fast --samples 0 -j 1``, schematic, run folders
``loopcpu/base_fast`` and ``loopcpu/final_fast``):

=============================== ============ ============
Figure                          before       after
=============================== ============ ============
locked                          0            1
static_phase_error_ps           0.735        0.735
dj_pp_ps                        18.99        20.13
model_error_pct                 1.2e-6       1.2e-6
power_mw                        22.02        22.03
lock run start error (ps)       35.7         19.5
lock run end error (ps)         85.7         1.1
first option set, wall time     195 s        89 s
lock run, accepted steps        29206        27685
cpu_characterise_s              541          651
cpu_settle_s                    239          332
cpu_locked_s                    1892         1791
cpu_total_min                   44.5         46.3
=============================== ============ ============

The machine was shared with other runs, and the after run had the busier
share: its characterisation and settling run, whose decks were unchanged,
took 20 % and 39 % more CPU than before. CPU time is therefore compared on
counts and on runs made side by side. Run together, the 40 ns pieces of the
lock deck took 365 s at trtol 1 and 323 s at trtol 7, 11.5 % less, as the
iteration count says. Scaled to the before run's load, the lock run takes
about 1580 s and the bench about 39 CPU minutes at fast, still over the
budget of 30.

The lock run's figures move between the two runs by more than the change of
trtol does over 40 ns. The stop at edge 8 reads the ring's drift as a straight
line through ten one-nanosecond bins of the ring's rate, which scatter by 50
to 140 ppm about it. In the run before, one bin of +456 ppm at the stop gave a
drift four and a half times the run after's and a predicted rise of 900 ppm
up to the run edge. The fine code was lowered for it, fb fell behind by about
5 ps a cycle, and the run did not lock. That bin holds the periods next to
the stop's reference edge, whose switching shortens them, so the stops now
read the ring only up to 0.5 ns before that edge (see doc/failures.rst). The
deterministic jitter moves with the lock run's within-cycle jitter, which
follows the fine code's moves in the ten cycles.
