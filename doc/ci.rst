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
this change, on 8 cores: 72.9 minutes of wall time and 410 CPU minutes (user).
Two more runs of the loop and model benches at slow shared the cores for the
last 50 minutes, because that run's slow loop and model benches stopped on
the band-step reading (open, see the Loop model section of
doc/failures.rst). The slow figures below come from those two runs
(``signoff sim signoff/whetgear.toml model --corner slow`` and the same for
loop, with the band-step reading moved, a change that is not landed).

Bench time
----------

CPU minutes where the bench prints its own (``cpu_min``, ``cpu_total_min`` or
the logic bench's ``# cpu``); elsewhere the wall minutes of the run, which
overstate its CPU a little because the machine had more runs than cores.
Mismatch samples are summed over their runs.

======================== ======= ======= ======= ==========================
Bench                    typ     slow    fast    Kind
======================== ======= ======= ======= ==========================
osc                      9.7     9.8     13.2    CPU, 3 threads
loop                     48.0    45.5    67.5    CPU
model                    19.4    18.4    22.7    CPU
fine_carry               6.6     17.1    6.4     wall
fine_carry, 10 samples   66.8                    wall, summed
ring_powerup             10.6    9.4     13.7    wall
bbpd, 30 + 30 samples    46.1                    wall, typ and slow summed
tspc_div                 14.1    12.8    16.2    wall
cml_div2                 6.0     8.9     8.2     wall
cml_div2_c2c             5.9     5.7     5.3     wall
bbpd_history             2.0     2.1     2.0     wall
bbpd_edge                1.9     1.9     1.7     wall
logic                    0.7                     CPU
rtl_cases                0.1                     wall
fault (logic)            0.9                     wall
======================== ======= ======= ======= ==========================

The loop bench is over its budget at every corner: its lock run of ten
reference cycles on transistors alone takes 27 to 45 CPU minutes on the split
ring, about three times the first ring's CPU per simulated nanosecond. The
model bench spends most of its time in the ring's characterisation (11 to 15
CPU minutes) and the noise estimate (6 to 7). Both stand in signoff/pending
(ci_cpu_budget) until they fit.
