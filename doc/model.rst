Loop model
==========

The loop model steps the whole PLL one reference cycle at a time. Its digital
side is ``whetgear/control.py``, the logic's bit-exact twin of the RTL, and its
analog side is the plant of ``whetgear/plant.py``. Every parameter of the
plant is measured on the schematic at the corner the model runs at, by the
block simulations of ``whetgear/characterise.py``, and the model bench shares
no result with any other bench. ``make model CORNER=typ`` runs it
(``signoff sim signoff/whetgear.toml model --corner typ``).

Plant
-----

The ring's phase is counted in ring cycles. Over one reference period with its
codes held, the ring runs at

    f(t) = f_map(band, fine) · (1 + d · (T − T_map)) · exp(x · g(t − t_band))

where f_map is the settled tuning map measured at the corner's temperature
T_map, d the measured drift per kelvin and g the measured response of a band
step, normalised to 1 at the step and 0 once settled. At each band change x is
set to ln(f_before / f_after), so a step starts where f was and follows the
measured shape, scaled in log f. The fine code acts at once, since it only
switches capacitance.

fb rises a divider delay after the ring's count passes a multiple of N, and is
high for the share ``duty`` of its period (0.5, as tspc_div is designed). A
ratio change keeps the divider's count, wrapped into the new length, and the
model bench places fb where it wants it with ``Plant.align``.

The detector reads fb's level at each ref edge moved by its offset and by a
seeded Gaussian noise. Its sign reaches the logic at the next edge, as the
retiming flip-flop delivers it. A detector measured with its sign inverted is
modelled inverted (``detector_polarity``), so that a wrong detector makes the
model fail rather than stop the characterisation.

The ring's own noise is white FM, a random walk of its timing with variance
c·τ over an interval τ, and flicker FM, a fractional frequency with the
one-sided spectrum h/f made by nine first-order processes at two poles a
decade from 1 kHz to 10 MHz. Both are drawn from the plant's seed. The free
ring then has

    L(Δf) = f0² · (c / Δf² + h / (2 Δf³))

tap32 counts ring cycles by 32. A cold plant waits for ``en``, raises
``bias_ok`` after ``bias_ok_delay_s`` and starts the ring after
``ring_start_delay_s``, or at ``ring_start_s`` if that is later.

Parameters
----------

=================== =================================== =======================================
Parameter           Measured by                         Use
=================== =================================== =======================================
map_hz              band step run and a short run at    f at fine 0, 1024, 2048, 3072, 4095
                    every target band                   for each band
drift_per_k         the N = 32 band at the far end of   stored codes at the other temperature
                    the temperature range
band_response       band 8 to band 56, watched for      band changes of the search, the band
                    40 ns and its tail fitted           move and every ratio change
divider_delay_s     ring to d4 through both CML         fb's place against the ring's count
                    dividers
detector_offset_s   ladders of ref against fb through   the sign's threshold
                    fb's real output stage
detector_polarity   the same ladders                    the sign's direction
noise               the noise sources at the N = 32     bandwidth, random jitter, lock windows
                    band (whetgear/noise.py), the same
                    fractional-frequency noise at every
                    ratio
duty                tspc_div's design (50 %)            fb's level far from its edge
bias_ok_delay_s,    the architecture's budget (300 ns,  cold start only
ring_start_delay_s  250 ns); not simulated
=================== =================================== =======================================

Characterisation
----------------

The ring runs in the SPICE top with its bias, both CML dividers, the output
buffer and the clock tree in place. The kit code drivers, the TSPC divider and
the detector are taken out of these runs, because they are static or unloaded
there and cost most of the time; the codes are held on the ring's pins and the
TSPC divider's first gate stays on d4 as the load of cml_div2_c2c. A reading
is the mean frequency of the last five ring cycles of a segment, at 35 time
steps a cycle (25 in the band step run).

The runs go in two waves on two cores. The first holds band 8 at fine 2048
for 4 ns, steps to band 56, watches it for 40 ns, and reads band 56 at fine 0
and 4095. At the same time the detector is measured. A first map, with the
DAC's 44 fixed tail units, places each target N f_ref (N = 16 to 32) in a
band, and the second wave reads every such band at fine 0 and 4095, and the
N = 32 band again at the far end of the temperature range (125 °C from typ
and fast, −40 °C from slow). The map is then fitted to

    1 / f = t0 + (k − m · fine) / (u + w(band))

the ring's fixed delay and a collector time constant that goes as its
capacitance over the tail current. w(band) is the number of tail units that
the band code adds to the fixed ones in the segmented tail DAC of the ring
DAC: band[5:4] selects a segment whose unit step is 1, 2, 4 or 8 units and
band[3:0] counts steps within it, so w = 2^band[5:4] · (16 + band[3:0]) − 16
(0 at band 0, 232 at band 63). u is fitted, and the first map starts from the
DAC's 44 fixed units. A band read at both ends of the fine code
keeps its own line of period against code; the fit fills the rest. Each
target's codes are then taken on the plant's own map.

The detector is read on its own cell. fb passes the divider's output stage
(the flip-flop's inverter, nand2_1 with its other input high, buf_4, 15 fF in
the cell and 15 fF of wire) and ref a kit buf_4 and 15 fF of wire, both from
50 ps source edges; the detector's own copy of fb's last stage then carries
ref to ``ref_matched``. One cycle finds where the two matched edges meet, a
ladder of nine offsets over ±12 ps brackets the flip, and a second ladder of
nine over ±1.5 ps about it sets the offset within its bracket. The offset is
t(fb) − t(ref_matched) at vdd/2 where ``early`` changes.

Sequences
---------

The model drives the registers as software does. Gains assume a fine step of
50 ppm, so the gain register is set to round(log2(50 ppm / step)) from the
step at the N = 32 target.

Cold start
    Reset with the ring off, the ratio write, then ``en`` with automatic mode
    (register 0, bits 0 and 3). Timed from that write until lock is asserted
    and the 32-cycle average of fb is within 200 ppm of f_ref, both held for
    64 cycles. Cases: every N, with the ring scaled so that N f_ref sits in
    the middle of its band and at fine 256 and 3840 of it, and at mid band
    with the ring starting 1 µs after power-up.

Relock
    The loop first starts cold at N = 16 and visits every ratio, so the store
    holds all five, then relocks into the source ratio and stays there 100
    cycles. It then writes the target ratio with fb moved to −6, −3, 0, 3 or
    6 ns from the edge that takes the write, and is timed as a cold start is.
    Cases: every ordered pair of ratios, with the stored codes exact, with the
    ring two fine steps either way off them, and with every code stored at the
    far end of the temperature range. In the last case the loop visits the
    ratios at the far temperature, relocks into the source ratio there, and
    stays locked while the temperature returns to the corner's in a straight
    line over 50 000 reference cycles (0.5 ms). The ratio write then moves
    every stored integrator by the drift that the source ratio saw, as the
    store of the logic does. A faster ramp (0.05 ms) drops the loop out of
    lock at typ, whose ring drifts by +323 ppm/K.

Bandwidth
    A loop started in tracking with the plant's noise runs 3000 cycles, then
    2^17 cycles with fourteen tones from 0.3 to 45 MHz on ref's phase, each a
    whole number of cycles of the record and together 0.4 of the loop's own
    rms error, which adds 16 % to its variance. The jitter transfer from ref
    to the output at each tone comes from correlating both with it, and the
    bandwidth is where \|H\|, averaged over each tone and its neighbours, falls
    through 1/√2, interpolated in log f. Where it never falls, the highest
    tone is given as the figure and ``bw_nN_bound`` is set. The noise sources
    are measured at the N = 32 band only, because a measurement takes about
    two CPU minutes, and the other ratios take the same fractional-frequency
    noise.

Random jitter
    A locked loop at N = 32 with the plant's noise runs 2^17 cycles. The
    output's time error against the ideal grid at each ref edge gives a
    Hann-windowed Welch spectrum, integrated from 10 kHz to 50 MHz. This is
    an estimate from .noise and the ring's impulse sensitivity, as the noise
    sources are, and not the jitter of a noiseless run.

Lock windows
    From the same locked runs, the largest balance of early signs and the
    fewest sign changes seen in any 32 and 128 cycle window, with a quarter
    more room, are given as the lock detector's thresholds at the corner.

Figures
-------

Figures from the model bench of one clean-clone ``.ci/run`` (schematic of
the split ring with the reworked bias cell and tail-unit follower sinks,
model), with the noise sources of the same corner.

=================================== ============ ======== ======== ======== ======================
Figure                              Limit        typ      slow     fast     Worst case
=================================== ============ ======== ======== ======== ======================
relock_ns                           at most 1000 1450     2290     1420     N = 20 to 32 (typ,
                                                                            slow), 16 to 32
                                                                            (fast)
relock_stored_here_ns                            1450     830      1420     codes exact or two
                                                                            steps off
band_move_relock_ns                 at most 1000 700      750      710      N = 16
cold_start_ns                       at most 8000 7460     7310     7380     ring 1 µs late
cold_start_residual_ns                           6850     6900     6910     N = 16
bw_min_mhz                          at least 2   21.5     21.7     20.9
bw_max_mhz                          at most 5    22.5     22.6     22.5
rj_ps                               at most 8    7.58     7.13     9.42     N = 32; the row is
                                    (slow)                                  judged at slow
ring at 1 MHz (dBc/Hz)                           −77.6    −78.3    −75.6    noise sources
locked rms phase error (ps)                      7.1 to   6.6 to   8.7 to   over the ratios
                                                 8.0      7.8      10.2
=================================== ============ ======== ======== ======== ======================

The ring's phase noise limits most rows of the model. The ring gives −77.6
dBc/Hz at 1 MHz from 3.2 GHz at typ, most of it from the bias cell (see *Noise
estimate*), so the locked loop's phase error is 6.6 to 10.2 ps rms over the
corners. With that error some 32-cycle windows hold 24 to 28 signs of one
side and two or three sign changes (``acquire_balance_seen``,
``acquire_changes_seen``), which is near the lock detector's thresholds, so
the relock's last 30 to 60 cycles go to tracking and the lock window. The
relock gear itself ends within about 50 cycles in the worst cases. Codes
stored at the far temperature now relock at every corner: a preloaded relock
releases its integral on a stall at a small gain, and the ring drifts only
−106, −147 and −83 ppm/K at typ, slow and fast, so the carry leaves the far
preloads at most about 0.5 % off (slow). The worst relock at slow (2290 ns,
N = 20 to 32 from −3 ns) is such a far case.

The ring drifted +323, +975 and +295 ppm/K with the former follower sinks,
whose wide fingers did not track the tail units over temperature (Design
failures, Ring). At slow the loop could not lock at N = 32 at −40 °C then, so
no codes could be stored at the far temperature.

The tracking gain adapts to one rate of sign changes at every ratio, and at
that rate the loop's linearised gain is near one, so the bandwidth is about
22 MHz at every ratio and corner. Attempts at an adaptation that holds 2 to
5 MHz are in Design failures, Tracking bandwidth.

Characterisation (same runs):

=================================== =========== =========== =========== =====================
Figure                              typ         slow        fast        Note
=================================== =========== =========== =========== =====================
band 8 before the step (GHz)        1.644       1.406       1.950  
band 56 after the step (GHz)        4.024       3.297       5.068       final of the fitted
                                                                        tail
lowest f in the step (GHz)          1.041       0.855       1.277       1 to 3 ns after the
                                                                        step
highest f in the step (GHz)         4.024       3.297       5.069  
band step settled to 0.1 % (ns)     23.6        35.6        17.9        architecture budget:
                                                                        50 ns
map worst error (%)                 2.14        2.01        2.31        short readings
                                                                        against the fit
fixed tail units of the fit         29.0        30.8        27.8        44 in the DAC
drift at the N = 32 band (ppm/K)    −106        −147        −83         to the far end
detector offset at ref_matched (ps) −0.33       0.71        −0.66       bracket 0.37, 0.51,
                                                                        0.39
cml_div2, cml_div2_c2c (ps)         182, 226    194, 122    168, 164
N = 32 target (band, fine)          44, 912     54, 1822    31, 2270
N = 16 target (band, fine)          6, 2334     17, 1372    0, 1988 
fine step, N = 16 and 32 (ppm)      58.8, 41.1  53.3, 35.9  60.5, 44.1     mean over the band
=================================== =========== =========== =========== =====================

CPU time
--------

=================================== =========== =========== =========== =====================
Part                                typ (s)     slow (s)    fast (s)    Note
=================================== =========== =========== =========== =====================
characterisation (ngspice)          485         476         686         band step run, six
                                                                        band runs, detector
noise sources (ngspice)             277         321         316         ISF transient 280
                                                                        and 347
model and script (Python)           101         96          102    
whole bench                         863         893         1104        14.4, 14.9 and 18.4 min
=================================== =========== =========== =========== =====================

The bench takes 14 to 18 CPU minutes against the 10 that the architecture
gives it. The split ring costs about three times the first ring's CPU a
simulated nanosecond, and the band step run alone takes 5 to 6 minutes.

Track bench
-----------

The track bench (``python3 benches/loop.py track``, bench track) measures at
its corner only what the tracking bandwidth at N = 32 needs and runs the
model's ``tracking_bandwidth`` there, as the model bench does at that ratio
(same gain register rule, seed 33). It judges the row
tracking_bandwidth_n32 (``track.bw_n32_mhz``, at least 2 MHz, the
specification's lower limit, at every corner), which the planted detector
fault fails. The model bench keeps bandwidth_low and bandwidth_high over
every ratio.

The bench runs in four steps:

1. The detector's three ladders, and ring readings of bands 8 and 56 (the
   bands of the model bench's band step) at fine 0 and 4095, on two cores.
   Each is held long enough for five cycles at a rate below its fine 0 at
   every corner (1 GHz for band 8, 2.4 GHz for band 56).
2. A first map from these four readings, with the DAC's 44 fixed tail units,
   places N f_ref in a band, and that band is read at both ends of the fine
   code with the dividers saved, as the model bench reads it. The map is
   refitted, with its units free once three bands are read, and a band is
   read again until the plant's N = 32 target lies on a band read at both
   ends. The bench fails after three such readings.
3. The noise sources at the target codes, by ``whetgear/noise.py`` as in
   the model bench, run alone so that their CPU time is their own.
4. The model's tracking run at N = 32 on that plant.

The plant takes these parameters:

=================== ==========================================================
Parameter           In the track bench
=================== ==========================================================
map_hz              the N = 32 band's own line from its two readings, and
                    the fit elsewhere, which the run never uses
detector_offset_s,  the detector's ladders
detector_polarity
divider_delay_s     the N = 32 band's reading
noise,              the noise sources at the N = 32 target
detector_noise_s
drift_per_k         0, because the run holds the corner's temperature, where
                    the drift term vanishes
band_response       a step that settles at once, because the run must hold
                    its band and the bench fails if it leaves it
duty                0.5, as tspc_div is designed
bias_ok_delay_s,    300 and 250 ns as in the model bench, which a warm start
ring_start_delay_s  never uses
=================== ==========================================================

It prints the model bench's names for what it shares with it
(``detector_*``, ``band_n32``, ``fine_n32``, ``fine_step_ppm_n32``,
``cml_delay_ps``, ``c2c_delay_ps``, ``noise_*``, ``gain_shift``,
``bw_n32_mhz``, ``locked_rms_error_n32_ps``) and these of its own:

=========================== ==================================================
Figure                      Meaning
=========================== ==================================================
bw_n32_bound                1 where \|H\| never crossed 1/√2 and the figure is
                            the tone at the end
first_band_n32              the band that the first map gave
ring_readings               bands read at both ends of the fine code
fine_gain_khz_n32           f per fine code over ±64 codes about the target
steps_DECK, rejected_DECK,  accepted and rejected time steps and Newton
iterations_DECK             iterations of each transient deck, and their
                            sums (``_total``). The .noise decks print none.
cpu_DECK_s                  CPU time of each deck
cpu_characterise_s,         ngspice of the detector and ring decks, of the
cpu_noise_s, cpu_model_s,   noise sources, the model's run, and all Python
cpu_python_s, cpu_total_min including the model; the whole in minutes
=========================== ==================================================

Ring noise
~~~~~~~~~~

The tracking gain adapts until 35 of 64 cycles change sign, so the
bandwidth follows what sets the rate of sign changes. With the ring's noise
that is the ring's random walk, and without it the loop's own limit cycle,
so the plant's noise decides the figure even though the row's limit is far
below it. The N = 32 run on the plant of the model bench at typ (run
track/model_typ), with the noise taken out in turn:

======================== =============== ============== ============= ==========
Plant noise              bw_n32 (MHz),   bw_n32 (MHz),  locked rms    tracking
                         seed 33         seeds 1 to 5   error (ps)    gain
======================== =============== ============== ============= ==========
none                     16.57           16.46 to 17.00 1.25          171 to 241
detector only (0.17 ps)  13.40           12.79 to 14.17 0.40 to 0.69  102 to 134
measured (−77.6 dBc/Hz)  21.54           21.25 to 21.88 7.4 to 8.2    2973 to
                                                                      4096
======================== =============== ============== ============= ==========

Without the ring's noise the gain settles 12 to 40 times lower and the
bandwidth 20 to 40 % lower than with it. With the detector inverted every
case gives the lowest tone, 0.30 MHz. The bench measures the noise, because
only the measured noise gives the bandwidth that the model bench judges, and
the noise sources take 1.1 to 1.3 of the bench's 2.1 to 2.2 CPU minutes.

Results
~~~~~~~

``signoff sim signoff/whetgear.toml track --corner C --samples 0``, schematic,
run folders track/track_typ, track/track_slow and track/track_fast, on a
machine that ran other benches beside it (load 2 to 4 on 8 cores):

=============================== ========== ========== ==========
Figure                          typ        slow       fast
=============================== ========== ========== ==========
bw_n32_mhz                      20.87      22.05      21.69
locked rms error (ps)           8.43       7.58       8.76
N = 32 target (band, fine)      44, 912    54, 1822   32, 1927
first map's band                44         54         34
fine step (ppm), gain (kHz)     41.1, 113  35.9, 104  45.9, 129
gain register                   0          1          0
detector offset (ps)            −0.33      0.71       −0.66
ring at 1 MHz (dBc/Hz)          −77.6      −78.3      −76.9
time steps (rejected)           22008      21588      23471
                                (2554)     (2480)     (2574)
Newton iterations               77697      76241      92489
ngspice, detector and ring (s)  39         45         51
ngspice, noise sources (s)      75         77         66
Python with the model (s)       10         10         9
cpu_total_min                   2.08       2.20       2.09
=============================== ========== ========== ==========

The model bench at typ gave 21.47 MHz at N = 32 (run track/model_typ,
``signoff sim signoff/whetgear.toml model --corner typ --samples 0``, 3.6 CPU
minutes). Its plant reads band 44 in a deck whose step follows its own first
map, and the noisy run moves by some tenths of a megahertz for such small
changes of the plant (the seeds above span 0.6 MHz). At fast the track bench
reads band 32 where the model bench, which reads a band for every ratio,
settles on band 31, so its noise sources differ too.

Planted fault
-------------

``tests/faults/bbpd_input_pair_crossed.patch`` wires the detector's
sense-amplifier input pair crossed, a slip in the detector's schematic. The
detector's ladders read it as it is, with its sign inverted
(``detector_polarity`` −1, offset −0.34 ps at typ), and the model's loop then
follows no tone on ref, so the bandwidth is given as the lowest tone. The
entry in signoff/whetgear.toml remakes the netlists after the patch and
must fail tracking_bandwidth_n32. On a patched copy the track bench at typ
gave 0.30 MHz (``bw_n32_bound`` 1) in 1.8 CPU minutes (run
track/fault_typ, schematic). The model bench fails bandwidth_low on the same
patch (0.30 MHz at typ, run s12/fault_model_typ).
