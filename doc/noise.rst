Noise estimate
==============

The random jitter of Whetgear comes from the ring's own devices, from the bias
cell's noise on the ring's gate nets (vbn and vload), from the detector at its
decision, and from the quantisation of the fine code. ngspice has no periodic
noise analysis and its devices are silent in transient, so every source below
is an estimate from simulated sensitivities and device noise, made by
``whetgear/noise.py``. The jitter of a noiseless run is never taken as random
jitter. Every figure in this document comes from the schematic with its wire
loads. No cell is laid out.

``measure(environment, folder, band, fine)`` runs the whole estimate at the
corner that signoff's header sets and returns ``NoiseSources``. The model bench
calls it at its N = 32 target and writes ``noise_sources.json`` into its run
folder, and the figures of the split ring below come from those runs. The
command ``python3 -m whetgear.noise --band B --fine F`` runs the same
estimate alone, with the options of the method checks, from a command bench
that is not part of the committed configuration.

Ring phase noise
----------------

Impulse sensitivity
~~~~~~~~~~~~~~~~~~~

One transient holds four copies of the top: an unkicked twin and three kicked
copies. Each copy keeps the bias cell, the ring with its tail DAC, cml_div2 and
outbuf with the 100 ohm and 200 fF tree. The CMOS divider, the detector, the
tap buffer and cml_div2_c2c are left out, because they load nothing on the
ring's taps, and the code drivers are replaced by sources on the code nets,
because the codes are static. cml_div2 is then loaded by its wire alone. The
copies start together from one short current pulse into a collector.

Each kicked copy takes 12 triangular current pulses 4 ps wide into one kind
of node: the collectors of stage 1, the follower outputs of stage 1 and the
tail of stage 1, 1 fC each. The first comes at 0.45 ns, when the
rings have reached their full swing, and the pulses come 1 5/12 periods apart
and alternate between the two sides of the pair, so the 12 kicks fall on 12
phases spread evenly over the cycle. Their sign alternates in pairs. The delay
of every zero crossing of the four stages' collector differences behind the
twin's settles within one period of a kick, and the step in the mean delay
across each kick, over its charge, is the ISF at that phase (s/C, positive
when a positive charge delays the ring). A Fourier series of four harmonics is
fitted to each kind of node. A kick that lands just after a crossing can
pull the collector back across zero for a picosecond or two. Such a pair of
crossings, closer than a tenth of a period, is no transition and is dropped
before the crossings of the kicked copy and the twin are paired. The ISF of any other node of a kind is that of
the kicked node, delayed by the lag of the node's waveform behind the kicked
node's in the twin (from their cross-correlation).

Device noise
~~~~~~~~~~~~

The ring's devices are found in the ring core and the ring DAC (the top's
``xring_core`` and ``xring_dac``) by their topology: the pairs
share a tail, the followers sit on the collectors, the loads join a collector
to vcc, the sinks sit on the taps and the tail DAC's units on the tails. The
devices of one stage stand for all: both loads of one collector, the pair
device and follower on it, the follower's sink and every tail DAC unit on the
tail. Each is copied at 16 phases of one cycle of the twin (the cycle in the
middle of the kicks) with every terminal held at its voltage there. An HBT is
copied as the kit's five-terminal npn13G2_5t with its thermal node held at the
temperature rise of the run, because at a frozen bias point its self-heating
would settle to the instantaneous power rather than to the run's temperature.
The terminal currents pass zero-volt sources, and CCVS chains sum them
weighted by the ISF of each terminal's node.

Each follower's sink sits under a cascode, whose drain is the tap. The
sink's channel noise reaches the tap through the cascode, so the sink is
copied with the tap's ISF on its drain, and the cascode's own noise, small
behind the sink's output resistance, is left out. The extracted core lists a
transistor finger by finger and either way round. One finger on each set of
nets then stands for the others, and the count of devices of the same kind
and size is taken over fingers (544 sink fingers in the ring).
One .noise analysis then gives each copy's ISF-weighted noise, which is the
fractional frequency noise it adds.

White noise is taken at 1 GHz and averaged in power over the 16 phases.
Flicker is taken at 100 kHz as a signed amplitude, averaged over the phases
and then squared, because the same flicker generator is modulated through the
cycle. A MOS or resistor flicker generator acts on one ring node, so its sign
is that of the node's ISF. An HBT's acts on up to three, and the signs of its
terminal currents come from one .noise run for each terminal with unit weight
and the condition that the currents sum to zero. Both averages are multiplied
by the number of devices of the same kind and size in the ring (8 of each
pair device and follower, 4 of each tail unit, and the load and sink
fingers). The single-sideband
phase noise is L(f) = f0² Sy(f) / (2 f²), where Sy is the one-sided density
of the fractional frequency noise.

Bias cell
~~~~~~~~~

The ring's sensitivity to each gate net is the cycle average of the ISF times
the transadmittance of each device whose gate is on that net, from an .ac run
of the same frozen copies. One copy of the top then runs .noise at its
operating point with the output E sources summing each gate net's voltage
times the ring's sensitivity to it, so the correlation between vbn and vload
that the replica loop sets is kept. Only the bias cell's devices are counted.
The density is fitted from 10 kHz to 100 MHz by (a + b/f) / (1 + (f/p)²).

Where a load's gate is fed from a bias net through a resistor (an active
inductor), the gate is not kicked, because a charge on it leaks into the bias
net and the replica takes nanoseconds to restore it. Its copies hold each
gate at its level through a source shared by all of them, whose ac run gives
the ring's sensitivity to the gates, and that sensitivity is added to the
feeding net's. The resistor's own noise is taken from a copy open at the gate,
whose noise voltage there is the gate's below the resistor's pole with the
gate, and each resistor adds its load's share of the sensitivity times that
voltage.

Checks of the method
~~~~~~~~~~~~~~~~~~~~

Each check below is the noise command at slow (band 63, fine 4095) with one
setting changed, run through ``signoff sim signoff/whetgear.toml noise --corner
slow``. The first line is the measurement as it stands. The ring's devices and
the bias cell are given as L at 1 MHz (dBc/Hz), rj through the linearised loop
(ps), and the gate sensitivities in 1/V.

=========================== ============ ========= ====== ===============
Run (option)                ring devices bias      rj     vbn / vload
=========================== ============ ========= ====== ===============
as it stands                −86.38       −74.61    10.17  −0.993 / 0.520
``--steps-per-period 200``  −86.39       −74.61    10.17  −1.001 / 0.519
``--charge-scale 0.5``      −86.51       −74.66    10.11  −0.958 / 0.519
``--phases 32``             −86.39       −74.61    10.17  −0.993 / 0.520
``--kicks 8``               −86.81       −74.59    10.16  −0.945 / 0.524
``--kick-start-ns 0.6``     −86.74       −75.03    9.70   −0.879 / 0.500
``--kick-start-ns 0.75``    −86.54       −74.55    10.22  −0.982 / 0.524
=========================== ============ ========= ====== ===============

The time step (T/100 against T/200), the kick charge and the number of bias
points move the figures by 0.15 dB at most. Kicks at other phases (fewer
kicks, or the first kick later) move the ring's devices and the bias by up to
0.45 dB and rj by up to 0.5 ps. That is the spread of the 12-point fits, and
it is largest in the gate sensitivities, which rest on the ISF's mean.
``--check-sensitivity`` checks those against a direct transient. A twin and
one copy for each gate net run together, and each copy draws a 2 uA step out
of its net. The fractional frequency change that the copy shows against the
twin is compared with the sensitivities times the moves of both nets in that
copy.

============================= ================= ================
Step of 2 uA out of           measured (ppm)    predicted (ppm)
============================= ================= ================
vload                         1228              1302
vbn                           −808              −816
============================= ================= ================

Detector
--------

The detector's noise is taken at its threshold. Both pins are driven through
a kit buf_4 and 15 fF, as in the top. A first run with both edges together
finds how far the crossing of the pair's inputs misses the clock's mid-rail
crossing, and a second run moves fb's edge by that much. The input pair
integrates its drain noise current against its gm from the clock's mid-rail
crossing until its drains have fallen to mid-rail. The input-referred voltage
is the noise charge over the integrated gm, from .noise and a 1 mV finite
difference on copies of the pair frozen at eight instants of that window, and
the slope of the pair's differential input where it crosses zero turns it into
time. Each logic stage from the fb and ref pins to the pair and its clock (the
copy of fb's last stage on ref included) adds the noise current of the
devices that drive its output, integrated over its 20 to 80 % transition, over
the current that slews its output. The detector's rms timing noise is the root
sum of squares, white at one sample a reference cycle. The sense amplifier's
own delay from its clock to its sampling instant, its flicker noise, the kit
buf_4 drivers and the divider chain's jitter are not included.

Fine step and delta-sigma
-------------------------

Both are analytic, from the fine step Δ (fractional frequency per code) and
the reference period T. The measurement takes Δ from a short start run, which
also gives the period for the kicks. Its fine code moves by 1024 codes (bit
10) after 1.1 ns, and the period after the move is compared with a line
through the periods before it, which takes out the HBTs' early heating.

================= ======================================= ==================
Source            Model                                   L(f)
================= ======================================= ==================
fine step         the code's quantisation to one step,    (2π fc Δ T)² T / 12
                  shaped by the first-order delta-sigma:
                  white timing noise ΔT/√12 a cycle
delta-sigma       the delta-sigma's input word, 8         fc² (Δ/256)² /
                  fraction bits below a step: white       (12 fref f²)
                  frequency noise, not shaped
================= ======================================= ==================

Output phase noise
------------------

``output_noise(sources, offsets, carrier, transfer)`` passes the sources
through a loop transfer, which returns the transfers to the output from the
oscillator and from the detector's input. Until the loop model replaces it,
the transfer is the linearised bang-bang loop (``LinearisedLoop``): the
detector is the gain sqrt(2/π)/σ, the tracking gain adapts so that the loop
gain holds the bandwidth at 3 MHz, the integral path is 1/64 of the
proportional one and the delay is two reference cycles. The linearised sign
adds its own quantisation, (π/2 − 1) σ² of white timing noise at the
detector's input, and σ, the rms timing error at the detector, is solved for
with it. The ring's noise is scaled to 3.2 GHz as fc², which keeps its timing
jitter.

Results
-------

The bias cell was reworked after the runs of the tables below, with its
core, reference, amplifier and replica at higher current (doc/bias.rst), and
the ring's follower sinks were rebuilt from the tail unit's finger
(doc/ring.rst). The model bench of the latest clean-clone ``.ci/run``
(schematic) gives a total of −77.6 dBc/Hz at typ, −78.3 at slow and −75.6 at
fast at 1 MHz, and random jitter of 7.58, 7.13 and 9.42 ps in the bench's own
noisy loop. Through the linearised 3 MHz loop at slow (``doc/phase_noise.py``
on that run's noise_sources.json, which drew doc/phase_noise.png) the sources
give the bias cell 5.42 ps, ring thermal 3.58 ps, detector quantisation
1.57 ps, ring flicker 0.66 ps and 6.71 ps together (5.24 ps for a 5 MHz
loop). The tables keep the earlier cell's
runs, because they show how the figures were found.

Each column comes from one run of the model bench,
``signoff sim signoff/whetgear.toml model --corner C`` (schematic, split ring),
which measures the sources at its N = 32 target. L(f) is at the ring's
frequency in the run, and the last rows pass the sources through the
linearised loop at 3.2 GHz. The CPU times vary by about a third with the load
of the machine.

========================================== ============ ============ ============
Figure                                     slow         typ          fast
========================================== ============ ============ ============
band, fine                                 54, 2030     44, 897      31, 2235
ring frequency in the run (GHz)            3.208        3.210        3.200
ISF rms, collector / tap / tail (s/C)      830 / 853 /  1364 / 930 / 2574 / 644 /
                                           197          378          691
L at 1 MHz, ring devices (dBc/Hz)          −83.5        −81.8        −80.8
L at 1 MHz, bias cell (dBc/Hz)             −74.5        −75.3        −74.9
L at 1 MHz, total (dBc/Hz)                 −74.0        −74.4        −73.9
detector rms timing noise (ps)             0.290        0.167        0.099
fine step (ppm of f per code)              26.2         30.9         86.9
rj, 10 kHz to 50 MHz, 3 MHz loop (ps)      10.72        10.51        11.20
rms timing error at the detector (ps)      10.76        10.58        11.43
CPU of the noise runs (s)                  426          330          403
========================================== ============ ============ ============

L at 1 MHz by group of devices, at the ring's frequency in each run
(dBc/Hz). White and flicker are summed, and the count is the number of devices
of the group's kind and size in the ring:

============================ ======= ======= ======= =========
Group                        slow    typ     fast    devices
============================ ======= ======= ======= =========
bias cell (vbn and vload)    −74.5   −75.3   −74.9
load pMOS                    −89.6   −87.5   −84.8   8
pair HBTs                    −89.7   −87.8   −87.7   8
followers                    −90.1   −88.0   −89.7   8
sinks                        −90.1   −90.3   −94.2   8
load rppd                    −98.8   −95.2   −90.4   8
load gate rppd               −100.7  −95.4   −92.0   8
tail DAC units               −101.9  −98.5   −95.3   4 each
============================ ======= ======= ======= =========

The bias cell sets the ring's phase noise at every corner, 6 to 9 dB above
the ring's own devices together. Its noise reaches the ring mostly
through vload: at typ 7.8e-8 of fractional frequency per root hertz at
1 MHz through vload, 2.1e-8 through vbn and 9.5e-8 together. The ring's
sensitivity to vload (1.67 per volt at typ, 0.74 at slow) includes the load
gates that the active inductors feed from it. The split ring's collectors
carry less capacitance than the first ring's, so a unit of charge there
moves the ring's timing about six times as much (ISF rms 1364 s/C at typ
against 222 s/C), and its own devices give 4 dB more noise than the first
ring's at typ (−81.8 against −86.0 dBc/Hz).

At slow, through the linearised loop at 3 MHz and 3.2 GHz (``doc/phase_noise.py``
on ``tests/cases/noise_slow.json``), the sources give, each alone:

================================ ===========
Source                           rj (ps)
================================ ===========
bias cell                        9.73
ring thermal                     3.65
detector quantisation            2.49
ring flicker                     0.87
detector                         0.09
fine step                        0.08
delta-sigma                      below 0.01
total                            10.72
================================ ===========

The bias cell alone takes the random jitter past the specification's 8 ps at
slow, and the ring misses the architecture plan's −90 dBc/Hz at 1 MHz by
16 dB. Its own devices alone give −83.5 dBc/Hz, 6.5 dB short of that budget,
and 3.7 ps of random jitter through the loop against the plan's 2 ps. With
more bandwidth the loop removes more of the oscillator's noise. The same
sources give 22.1, 13.6, 10.7, 8.2 and 6.7 ps at 1, 2, 3, 5 and 8 MHz
(``doc/phase_noise.py``, slow). The model bench's own random jitter, with the
loop's real gears and bandwidth, is given in *Loop model*.

The ngspice runs at slow took 34.0 s for the start run, 347.3 s for the ISF
transient, 12.9 s for the frozen devices, 20.3 s for the bias cell, 10.8 s for
the detector's two transients and 0.4 s for its frozen devices.

.. image:: phase_noise.png

The plot is drawn by ``doc/phase_noise.py`` from ``tests/cases/noise_slow.json``,
which the slow run of the first table wrote.

Left out
--------

The estimate leaves out the fine DAC's switches, bleeds and LSB cells behind
their capacitors, the base currents of cml_div2 and outbuf on the taps, the
switches under the tail DAC (held by sources), supply and reference noise, and
the dividers' jitter. Stage 1 stands for all four stages, although it alone
drives cml_div2 and the fine DAC's segments are not spread evenly over the
stages. The kicks fall in the ring's first 6 ns, while its HBTs are still
heating, so f is about 0.5 % above its settled value.

Interface
---------

``NoiseSources`` (``to_json``, ``from_json``) holds, for one corner and code:

==================== ==========================================================
Field                Contents
==================== ==========================================================
carrier_hz           the ring's frequency in the run
ring                 per group of devices, and ``bias``: ``white`` (Hz) and
                     ``flicker`` (Hz²) of L(f) = white/f² + flicker/f³ at
                     carrier_hz, and for ``bias`` a ``pole_hz`` that divides
                     both by 1 + (f/pole)²
detector_rms_s       the detector's rms timing noise at its input, one sample
                     a reference cycle
fine_step            fractional frequency per fine code
isf                  rms and mean of each kind of node's ISF (s/C)
detail               the kicks, the ISF series, the gate sensitivities, the bias
                     density, the detector's parts and the command that made it
cpu_s                CPU seconds of each ngspice run
==================== ==========================================================

``sources()`` maps ring thermal, ring flicker, bias, detector, fine step and
delta-sigma to their L(offset, carrier) in linear units and to where each
enters the loop. ``phase_noise_dbc(name, offset, carrier)`` gives dBc/Hz. White
frequency noise of white/f² at fc is a random walk of the timing error whose
variance grows by white × τ / fc² over a time τ.

A sampled loop model that quantises the fine code, runs the delta-sigma and
takes the detector's sign needs only the ring groups and the detector's noise
from these sources. The fine step, the delta-sigma and the detector's
quantisation are already in such a model, and are given here for the
linearised estimate alone.
