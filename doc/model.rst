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
                    70 ns and its tail fitted           move and every ratio change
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

The runs go in two waves on three cores. The first holds band 8 at fine 2048
for 4 ns, steps to band 56, watches it for 70 ns, and reads band 56 at fine 0
and 4095; at the same time the detector is measured. A first map, with the
design's 12 fixed tail units, places each target N f_ref (N = 16 to 32) in a
band, and the second wave reads every such band at fine 0 and 4095, and the
N = 32 band again at the far end of the temperature range (125 °C from typ
and slow, −40 °C from fast). The map is then fitted to

    1 / f = t0 + (k − m · fine) / (u + band)

the ring's fixed delay and a collector time constant that goes as its
capacitance over the tail current. A band read at both ends of the fine code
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
    far end of the temperature range and the ring at the corner's temperature
    from the write on.

Bandwidth
    A loop started in tracking with the plant's noise runs 3000 cycles, then
    2^17 cycles with fourteen tones from 0.3 to 45 MHz on ref's phase, each a
    whole number of cycles of the record and together 0.4 of the loop's own
    rms error, which adds 16 % to its variance. The jitter transfer from ref
    to the output at each tone comes from correlating both with it, and the
    bandwidth is where |H|, averaged over each tone and its neighbours, falls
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

Figures from ``signoff sim signoff/whetgear.toml model --corner C`` (schematic,
model), with the noise sources of the same corner. The slow corner was not run,
because the ring does not reach 3.2 GHz there on the schematic as merged.

=================================== ============ ======== ======== ======================
Figure                              Limit        typ      fast     Worst case
=================================== ============ ======== ======== ======================
relock_ns                           at most 1000 5830     15000    codes stored at the
                                                                   far temperature
relock_stored_here_ns                            not      2660     codes exact or two
                                                 printed           steps off
cold_start_ns                       at most 8000 8620     25000    typ: N = 32 mid band;
                                                                   fast: N = 16 at fine
                                                                   256, never locked
bw_min_mhz                          at least 2   2.11     1.96     N = 32
bw_max_mhz                          at most 5    11.1     6.78     N = 16
rj_ps                               at most 8    15.0     18.4     N = 32; the row is
                                    (slow)                         judged at slow
ring at 1 MHz from 3.2 GHz (dBc/Hz)              −74.2    −72.8    noise sources
=================================== ============ ======== ======== ======================

At typ the worst relock was a case with every code stored at the far end of
the temperature range. The ring drifts by −114 ppm/K at the N = 32 band, so
codes stored at 125 °C are 1.1 % off at 27 °C, beyond what the preloaded
relock pulls in within 1 µs. The typical run came before the bench printed
the worst of the other cases apart (``relock_stored_here_ns``). At fast the drift is −167 ppm/K,
and at 125 °C the loop does not lock at N = 16 at all: the search ends at band
1, the fine code runs to its rail, and after three band moves between bands 1
and 2 the sequencer raises cal_fail, so no codes can be stored there and the
relock is counted as never coming. With codes stored at −40 °C the worst
relock at fast took 2660 ns.

The noise sources give the ring −74.2 dBc/Hz at 1 MHz from 3.2 GHz at typ and
−72.8 dBc/Hz at fast, most of it from the bias group, against −90 dBc/Hz in
the architecture's budget. With that noise the locked loop's rms phase error
is 9 to 13 ps, the tracking gain sits at its upper bound at N = 32, and the
bandwidth falls from 11.1 MHz (6.8 MHz at fast) at N = 16 to about 2 MHz at
N = 32. The same noise keeps the lock detector from holding lock: in the
locked runs some 32-cycle windows held 32 signs of one side and no sign
change, so no thresholds can be proposed from these runs
(``acquire_balance_seen`` 32 and ``acquire_changes_seen`` 0 at both corners,
``hold_balance_seen`` 122 typ and 128 fast). The cold start misses its row
for the same reason at typ, since lock comes and goes after acquisition.

The noise sources could not read the detector as merged (its copy of fb's
last stage is not a chain of inverters), so the detector's own noise is left
out of these runs and ``noise_detector_read`` is 0.

Characterisation (same runs):

=================================== =========== =========== =====================
Figure                              typ         fast        Note
=================================== =========== =========== =====================
band 8 before the step (GHz)        1.907       2.258
band 56 after the step (GHz)        3.400       4.155       final of the fitted
                                                            tail
lowest f in the step (GHz)          1.167       1.409       1 to 3 ns after the
                                                            step
highest f in the step (GHz)         3.540       4.529       about 23 ns after
                                                            the step
band step settled to 0.1 % (ns)     103.7       117.6       architecture budget:
                                                            50 ns
map worst error (%)                 1.39        0.98        short readings
                                                            against the fit
drift at the N = 32 band (ppm/K)    −114        −167        to the far end
detector offset at ref_matched (ps) 0.31        −0.16       bracket 0.37, 0.41
cml_div2, cml_div2_c2c (ps)         187, 226    177, 163
N = 32 target (band, fine)          44, 2233    24, 1959
N = 16 target (band, fine)          4, 1457     1, 2327
fine step, N = 16 and 32 (ppm)      25.9, 12.9  24.1, 17.2
=================================== =========== =========== =====================

CPU time
--------

=================================== =========== =========== =====================
Part                                typ (s)     fast (s)    Note
=================================== =========== =========== =====================
characterisation (ngspice)          252         253         band step run, six
                                                            band runs, detector
noise sources (ngspice)             110         91
model (Python)                      107         66          fast stops at the
                                                            first relock that
                                                            never comes
whole bench                         476         416         7.9 and 6.9 minutes
=================================== =========== =========== =====================

The bench stays within the 10 minutes that the architecture gives it but not
within the 5 minutes aimed at. The band step run alone takes about 2.5
minutes, because the band takes over 100 ns to settle.

Planted fault
-------------

``tests/faults/bbpd_input_pair_crossed.patch`` wires the detector's
sense-amplifier input pair crossed, a slip in the detector's schematic. The
characterisation reads the detector as it is, with its sign inverted
(``detector_polarity`` −1, offset −0.34 ps at typ in a run of the detector
ladders on the patched netlist), and the model's loop then tracks nothing:
|H| stays below 0.06 at every tone, so the least bandwidth is given as the
lowest tone, 0.3 MHz, and the row bandwidth_low fails. The fault reruns the
model bench, so it takes its 7 to 8 CPU minutes a corner.
