Control logic
=============

The control logic runs on the reference clock (100 MHz) and closes the loop
between the bang-bang detector and the ring's fine DAC. It calibrates the band
by counting tap32 edges, acquires frequency and phase through three gears of a
PI filter whose fine code is dithered by a delta-sigma modulator, keeps the
band and integrator of every ratio that has locked, moves the band when the
fine code nears either end, and watches the output frequency with a tap32
monitor. A register block gives the same controls by hand, which is how the
transistor loop bench starts a relock from preset codes.

The clock port is called ``ref_clk`` because ``ref`` is a SystemVerilog keyword.
``whetgear/control.py`` is a Python twin of ``whetgear_ctrl`` that equals the
RTL bit for bit at every rising edge of ``ref_clk``. The loop model runs on it.

Modules
-------

======================= ========================== =====================================================
Module                  File                       Function
======================= ========================== =====================================================
``whetgear_ctrl``       rtl/whetgear_ctrl.sv       top, parameters of every sequence, gear and limit
``whetgear_regs``       rtl/whetgear_regs.sv       register decode, ctrl bits and gain shift
``whetgear_sequencer``  rtl/whetgear_sequencer.sv  sequences, band and ratio registers, band step,
                                                   time-out, band moves and ``cal_fail``
``whetgear_search``     rtl/whetgear_search.sv     tap32 activity check and binary band search
``whetgear_store``      rtl/whetgear_store.sv      band and integrator of every ratio, carry weights
``whetgear_average``    rtl/whetgear_average.sv    running mean of the integrator, which the store takes
``whetgear_filter``     rtl/whetgear_filter.sv     PI filter and its gears
``whetgear_dsm``        rtl/whetgear_dsm.sv        first-order delta-sigma on the fine code
``whetgear_lock``       rtl/whetgear_lock.sv       lock detector
``whetgear_monitor``    rtl/whetgear_monitor.sv    tap32 frequency monitor
``whetgear_tap_count``  rtl/whetgear_tap_count.sv  tap32 Gray counter and its synchroniser
``whetgear_sync``       rtl/whetgear_sync.sv       two-flop synchroniser for ``bias_ok``
``whetgear_code_lines`` rtl/whetgear_code_lines.sv band and fine codes to the DAC switch lines
``whetgear_cosim``      rtl/whetgear_cosim.sv      vector wrapper for d_cosim
======================= ========================== =====================================================

Ports
-----

============== ========= ======================================================
Port           Direction Description
============== ========= ======================================================
``ref_clk``    in        reference clock, 100 MHz
``rst_n``      in        asynchronous reset, active low
``early``      in        detector sign, high when fb led ref; retimed by the
                         detector at the falling edge of ref
``tap32``      in        f/32 from the divider
``bias_ok``    in        bias ready, from the bias cell
``reg_we``     in        register write strobe, sampled at the rising edge
``reg_addr``   in [3:0]  register address
``reg_wdata``  in [15:0] register write data
``band``       out [5:0] ring band code
``fine``       out[11:0] ring fine code, a higher code raises f
``seg``        out[30:0] fine DAC segment lines, segment k on while
                         ``fine[11:7]`` ≤ k
``bitn``       out [6:0] fine DAC lower-bit lines, ``~fine[6:0]``
``ba``         out [3:0] tail DAC group a, ``band[3:0]``
``bb``         out [3:0] tail DAC group b, ``band[3:0]`` while t1
``bc``         out [3:0] tail DAC group c, ``band[3:0]`` while ``band[5]``
``bd``         out [3:0] tail DAC group d, ``band[3:0]`` while t3
``bt``         out [2:0] tail DAC thermometer switches {t3, ``band[5]``, t1}
``ratio``      out [2:0] divider ratio, P − 4 (N = 4P)
``en``         out       analog enable
``lock``       out       lock flag
``gear``       out [1:0] 0 hold, 1 relock, 2 tracking, 3 frequency
``cal_fail``   out       calibration failed
``flag``       out       monitor flag: the last 256-cycle count missed 8N by 2 or
                         more
============== ========= ======================================================

Here t1 is ``band[5] | band[4]`` and t3 is ``band[5] & band[4]``. Every output
is a register output or decodes one register, and every output is defined from
reset on.

Code lines
----------

``whetgear_code_lines`` decodes the band and fine registers into the switch
lines of the ring's DACs, which reach the analog pins through non-inverting
kit buffers. The fine code's upper five bits drive the 31 equal segments of
the fine DAC in ring_core as a thermometer code, and segments leave in index
order as the code rises. The lower seven bits drive the binary capacitors
through active-low lines. The tail DAC in ring_dac and its scaled copy in the
bias cell's replica each take ``band[3:0]`` in four groups of four binary
switches (a to d) and add three thermometer switches, and ``band[5:4]``
selects which groups count.

These decoders were kit cells inside the analog cells, 274 PSP instances for
the fine DAC and 84 each for the band in ring_dac and the bias cell. Their
outputs hardly move in a transistor run (the band lines never do in the lock
run), yet ngspice evaluates every one of their devices at every time step, so
they are placed in the synthesised logic, where they take 76 generic cells.
``whetgear/codes.py`` is their Python twin, which the analog benches use to
set their codes and the logic bench compares the RTL with.

The decode is combinational on the band and fine registers, so the lines
change at the same clock edge as the codes, one decoder delay later. A line
can pulse while several bits of its code change at one edge, as every bit of
the fine code does from 2047 to 2048. The flow has not yet looked at these
pulses or at the buffers' skew.

Co-simulation vectors
---------------------

Verilator's ``vlnggen`` reorders the ports of the top level, so ``whetgear_cosim``
packs every input into ``din``, the control outputs into ``dout`` and the code
lines into ``lines`` and ``seg_lines``. No port may be wider than 31 bits. The
ngspice shim that ``vlnggen`` compiles tests a port bit as ``name & (1 << i)``
with an int shift, which overflows from bit 31 on, and bits 32 and up come back
as lower bits. Bits 0 to 24 of ``dout`` are where they were in the first loop,
and ``cal_fail`` and ``flag`` are placed above them.

=============== =================== ================ =================
``din`` bits    Signal              ``dout`` bits    Signal
=============== =================== ================ =================
0               ``ref_clk``         5:0              ``band[5:0]``
1               ``rst_n``           17:6             ``fine[11:0]``
2               ``early``           20:18            ``ratio[2:0]``
3               ``tap32``           21               ``en``
4               ``bias_ok``         22               ``lock``
5               ``reg_we``          24:23            ``gear[1:0]``
9:6             ``reg_addr[3:0]``   25               ``cal_fail``
25:10           ``reg_wdata[15:0]`` 26               ``flag``
=============== =================== ================ =================

================ ============= ==================== =============
``lines`` bits   Signal        ``seg_lines`` bits   Signal
================ ============= ==================== =============
6:0              ``bitn[6:0]`` 30:0                 ``seg[30:0]``
10:7             ``ba[3:0]``
14:11            ``bb[3:0]``
18:15            ``bc[3:0]``
22:19            ``bd[3:0]``
25:23            ``bt[2:0]``
================ ============= ==================== =============

A d_cosim instance lists each vector from its top bit, so ``din[25]`` is the
first node of the input list and ``ref_clk`` the last. Verilator groups the
ports of the top by the width of their container (8, 16, 32 and 64 bits) and
keeps the source order within a group. The three outputs are all in the 32-bit
group, so the output list runs from ``dout[26]`` (``flag``) to ``dout[0]``, then
from ``lines[25]`` to ``lines[0]`` and then from ``seg_lines[30]`` to
``seg_lines[0]``. ``build/verilator/_obj_dir/outputs.h`` shows the order after
``make verilator``. An instance must list all 84 outputs.
ngspice only warns when the counts differ ("mismatched XSPICE/co-simulator
output counts"), and with the first loop's 25 nodes against 27 outputs every
output moved by two bits. Nodes are named without brackets,
because brackets delimit vectors on an XSPICE instance line.

``make verilator`` builds ``build/verilator/whetgear_cosim.so`` with ``ngspice
vlnggen`` and writes ``build/verilator/whetgear_cosim.inc``, which defines the
parameter ``whetgear_cosim_lib`` as the library's absolute path. A deck
includes that file and uses ``simulation={whetgear_cosim_lib}`` on its d_cosim
model.

Registers
---------

Writes take effect at the rising edge of ``ref_clk`` that samples ``reg_we``.
There is no read path.

======= ======== ========= ======= =====================================================
Address Name     Bits      Reset   Action of a write
======= ======== ========= ======= =====================================================
0       ctrl     0 en      0       sets ``en``
                 1 run     0       with auto clear, a rising ``run`` starts the relock
                                   from the preset codes; clearing it returns the
                                   filter to hold
                 2 resume  0       with a rising ``run``, starts in tracking at the
                                   tracking gain and skips the relock gear
                 3 auto    0       a rising ``auto`` starts the cold start; while set,
                                   the sequencer drives the filter and ``run`` and
                                   ``resume`` are ignored; clearing it returns to hold
1       ratio    2:0       0       sets ``ratio``; with auto set, a new ratio starts
                                   the ratio change
2       band     5:0       32      sets ``band``
3       fine     11:0      2048    loads the integrator with the code and a zero
                                   fraction, in any gear
4       gain     1:0       0       shifts every gain left, to match the ring's fine
                                   step to the 5e-5 of f that the gains assume
5       store    0         0       a 1 clears every entry of the code store
6       step     11:0      800     band step in fine codes for a band move; the band
                                   search also writes it
7       carry    15:13     0       selects the ratio whose carry weight is written
                 12        0       0 writes the out weight, 1 the in weight
                 11:0      see     sets the weight, out or in (Code store)
                           text
8 to 15 (free)
======= ======== ========= ======= =====================================================

Writing ctrl with ``run`` or ``auto`` set while it is already set does not
restart anything. A cold start is restarted by clearing ``auto`` and setting it
again, which is also the way out of ``cal_fail``. Software writes the gain
shift for a ratio before the ratio itself, because the shift is one register
for every ratio.

Sequences
---------

The sequencer's states are idle, bias, search, settle, acquire, locked and
failed. With ``auto`` clear it stays idle and the filter follows ``run`` as in
the first loop.

Cold start
    A rising ``auto`` puts the filter in hold and waits for ``bias_ok``, taken
    through a two-flop synchroniser, and then 16 cycles. The search then sets
    band 32 and loads the integrator with mid-scale (2048.0), checks that
    tap32 toggles, and searches the band (below). A search that ends in band
    0 or 63 loads the integrator again from its last count. After 5 cycles of
    band settling the frequency gear starts, then the relock gear and
    tracking.
    The store entry of the ratio is written when lock is first asserted there,
    and written again when the sequencer enters locked.

Ratio change
    With ``auto`` set, a write of a ratio other than the present one puts the
    filter in hold. If lock is asserted, the entry of the ratio being left is
    refreshed. Its drift is carried to the other entries only from the locked
    state, because a lock that no monitor window has confirmed still holds
    part of its preload's error. If the new ratio's entry is valid, band and
    integrator are loaded from it (with the carry, if one was made), and after
    5 cycles of band settling the relock gear starts. If it is not, the band
    search runs at the new ratio, without the activity check.

Time-out and retry
    A counter runs in the bias, search, settle and acquire states from the
    cold start, the ratio change or the loss of lock. At 2000 cycles (20 µs)
    the search runs again with its activity check, and at the second time-out
    the sequencer enters failed. A search whose best band leaves the target
    out of reach counts as a time-out at once.

Locked
    The sequencer enters locked when lock is asserted and a monitor window has
    passed since tracking began. Lock itself is asserted without waiting for
    the monitor. Entering locked stops the time-out and clears the retry and
    the move count, so a false lock on a slipping loop, which the monitor
    drops, neither ends the time-out nor hides moves. A monitor flag in
    tracking restarts the frequency gear, because a frequency error that the
    monitor sees is beyond what tracking pulls in.

Band move
    In the frequency gear and in tracking, an integrator within an eighth of
    the fine range of either end (below 512 or from 3584) moves the band one
    step toward that end, moves the integrator the other way by the band
    step, holds for 5 cycles and restarts the relock gear with its integral
    running from the first cycle (Loop filter). The integrator is tested,
    not the dithered code, so proportional steps move no band, and the
    relock gear is left out because its integral swings while the phase is
    pulled in. At band 0 or 63 no move is made, and failed is
    entered only when the integrator reaches the rail there (fine code 0 or
    4095) in tracking. The frequency gear can touch the rail while it pulls
    the phase in, and an acquisition that never ends is caught by the
    time-out. When three moves have been made since the acquisition began,
    the next one enters failed.

Failed
    ``cal_fail`` is high, the filter holds and lock is never asserted. Clearing
    and setting ``auto`` leaves the state.

Band search
-----------

The fine code sits at mid-scale throughout. Each step sets a band, lets it
settle and counts tap32 edges over a window against the expected count W N / 32.
The window starts 5 whole cycles after the band changed, as seen through the
synchroniser, and both ends are read through the same synchroniser, so the
window is exactly W cycles.

========== ======================== ============ ==========================================
Step       Band counted             Window       Decision
========== ======================== ============ ==========================================
activity   32                       16 cycles    at least 4 edges, else the window repeats
1 to 5     bits found | next bit    48 cycles    bit kept when the count is at most 6P
6          bits found | 1           96 cycles    bit kept when the count is at most 12P
7          the band on the other    96 cycles    the band whose count is nearer 12P
           side of the target
========== ======================== ============ ==========================================

Step 7 counts the upper neighbour when step 6 found its band at or below the
target, and the lower one otherwise, so the two bands about the target are
always compared. At band 63 found at or below the target there is no upper
neighbour and step 7 is skipped. The difference of the two counts, at least
one, times 1667/P fine codes per count (one count of 96 cycles is 1/(12P) of f,
at a fine step of 5e-5 of f), shifted by the gain shift, is written to the band
step register. The found band is within reach when its count is within
12P/16 + 2 counts of 12P (about 1/16 of f and the counting error); otherwise the
search counts as a time-out. The search takes 16 + 5·54 + 2·102 = 490 cycles.

In band 0 and 63 the target can lie further from mid-scale than the frequency
gear pulls in, because no band beyond them takes the rest. When the search
ends in band 0 with a count above 12P, or in band 63 with one below it, the
integrator is loaded with 2048 moved toward that end by 1667/P fine codes for
each count of the distance from 12P but one, and by 1536 codes at most (fine
code 512 or 3584). The count that is left out keeps the preset short of the
target, and a distance of one count, which the counting gives on its own,
moves nothing. The gain shift is not applied, because it is set from the fine
step at N = 32, the smallest, and would carry the code past the target at
N = 16.

On the model's fast plant of the split ring (schematic, model) the cold start
at N = 16 with the ring scaled so that the target sits at fine 256 of band 0
took 1119 cycles without the preset. The frequency gear's step of 1024 codes
did not hold the phase 1792 codes off, the slips gave its window the sign
changes it leaves on, and tracking began about 1080 codes off. Lock came
only after the monitor had flagged the error and restarted the frequency
gear. With the preset at 800 the same start took 690 cycles. A target placed anywhere in
band 0 from fine 200 up took 670 to 710 cycles at two seeds (up to 1180
without the preset). Near the rail the proportional step is cut to the
integrator's distance from it, and a target at fine 50 took 740 and 820
cycles (1530 and 1590 without). These runs are in the run folder cold
(``phases.py``, ``sweep.py`` and ``oldcase.py``, the former logic taken as the
preset limit set to 0, which gave the same figures as the logic before the
change).

Loop filter
-----------

The integrator holds the fine code with 8 fraction bits, and gains are counted
in 1/256 of a fine step. ``early`` lowers the code. The detector samples fb at
a rising edge of ref and retimes the sign at the falling edge, and the filter
takes it at the next rising edge and registers the new code in the same cycle.
``early`` reaches the code registers through the filter and the modulator in
half a cycle, which is the only half-cycle path of the design.

In every gear but hold, the integrator takes the integral step first and the
code is the new integrator plus or minus the proportional step. The step is
cut to the integrator's distance from the nearer rail, so that both codes stay
symmetric about it. A step clipped on one side would move the balance of the
signs, and with it the integrator, away from the centre code. In hold the code
is the integrator alone.

========== ====== ============================= ============================ ==========================================
Gear       Code   Proportional gain             Integral gain                Leaves
========== ====== ============================= ============================ ==========================================
hold       0      none                          none                         on a command
frequency  3      1024 steps                    8 steps a cycle              to relock at the end of a 64-cycle window
                                                                             with at least 8 sign changes
relock     1      512 steps, halved at each     after the frequency gear:    to tracking when the halved gain reaches
                  sign change                   gain/8 from the first sign   the tracking gain
                                                change; after a band move:
                                                gain/8 from the first
                                                cycle; from stored or
                                                written codes: gain/16
                                                after a stall
tracking   2      adaptive, 0.375 to 16 steps,  gain/16 in the first 64      on a command
                  10 on entry                   cycles, then gain/64
========== ====== ============================= ============================ ==========================================

Every gain is shifted left by the gain register. The frequency gear's step is
larger than the worst search residual, so the phase holds while the integral
slews, and the mean code over a window in which the phase holds is the centre
code. The window starts at the first sign change, so that the slew from the
starting phase does not bias it, and at its end the integrator is loaded with
that mean. The relock integral is an eighth of the gain, not the sixteenth of
the plan (Design failures, Logic). A relock from stored or written codes
keeps its integrator while the gain is large, because the integral's swings
at the large early gains cost more cycles than the codes' error.

A code that is off by more than the halved gain stalls the relock. The phase
then walks to one side, no sign change comes, and the gain stops halving. Five
equal signs in a row at a gain of 64 steps or less (shifted by the gain
register) release the integrator at gain/16, and it stays released until
tracking starts. A run at a larger gain is the pull-in from the starting phase
and releases nothing, because an integral released there winds up across the
slew. Codes stored at the far end of the temperature range need this. On the
sink ring's model plants the carry leaves them up to 0.17 % (typ), 0.51 %
(slow) and 0.25 % (fast) off, against 0.01 % for a two-step error at the
same temperature.

A band move lands as far from the new centre as the band step register is
wrong. The register holds the search's count difference, and one count of the
96-cycle window is 1/(12P) of f, 2.1 % at N = 16, against a band step of
about 1.8 % there. The count difference of one or two, scaled by the gain
register, gave 832 or 1664 codes in the loop model at N = 16, where a band
step is about 335 codes, so the move landed up to 1330 codes (7 % of f) low
(``band_move_figures`` on the model bench's split-ring plants, run
logic/base).
The relock gear then starts with its integral released, at an eighth of the
gain from the first cycle. Its 512-step proportional gain (1024 at gain
register 1) pulls the phase in while the integral slews across the landing
error at 64 to 128 codes a cycle, and the gain halves from the first sign
change as in any relock. The frequency gear, which followed a move before,
needed its 64-cycle window after the slew (Design failures, Logic).

Tracking starts at 10 steps with an integral of 1/16 of the gain for its first
adaptation window, which removes the relock's residual within that window.
Its upper bound of 16 steps (8 ps a cycle at a 5e-5 step) lets the
proportional path outrun the 4.9 ps rms a cycle of random walk that the
measured rings add. With the bound at 4 steps that noise kept the signs on
one side for 50 cycles at a time, and lock was dropped in locked runs. The
entry gain is a compromise. At 16 steps the bench's relocks were asserted
sooner, but the model bench's relock, which also waits for the 32-cycle mean
frequency to stay within 200 ppm, took 2880 ns on the split ring's typical
parameters, against 1020 ns at 10 steps and 1010 ns at 8 steps, where lock
came late in more of the bench's relocks (``relock_figures`` of
``whetgear/model.py`` with the codes stored at the typical temperature, run
by hand and not recorded).

The wider bound moves the tracking bandwidth. ``tracking_bandwidth`` of
``whetgear/model.py`` on the split ring's typical parameters, with the gain
register at 1 for every ratio as the model bench writes it, gave 22.5 MHz at
N = 32 and 22.4 MHz at N = 16, the gain settling at 23.5 and 16.1 codes. With
the former bounds of 4 steps it gave 4.2 and 13.3 MHz, the gain held at its
bound at both ratios. These runs were made by hand and are not recorded. The
spread across ratios is gone because the gain now settles on the change rate
rather than on its bound, but both figures are above the specification's
5 MHz, which the adaptation target would have to lower at the cost of the
lock detector's margin under this noise.

The tracking gain adapts in 64-cycle windows. Each window counts the cycles
whose sign differs from the sign two cycles before. More than 35 such changes
lowers the gain by 1/16 of itself, fewer raises it by 1/16, and the result is
held within the bounds. The lag of two cycles matches the loop delay: the
change rate at that lag falls steadily as the linearised loop gain rises.

Delta-sigma modulator
---------------------

A first-order modulator at the reference rate adds the 8 fraction bits to an
8-bit residue each cycle and adds the carry to the integer code. Over any 256
cycles at a constant code the sum of the outputs equals 256 times the code
exactly. At code 4095 the carry is dropped.

Code store
----------

The store holds valid, band and integrator for each of the eight ratio codes.
An entry is written when lock is first asserted at its ratio, written again
when the sequencer enters locked, and refreshed when the loop leaves the ratio
with lock asserted. Every write takes the running mean of the integrator from
``whetgear_average``, not the integrator, whose own noise in tracking on the
measured ring is 4 to 6 codes rms. The mean follows the integrator outside
tracking. In tracking the weight of each new value is 1/(k + 1) rounded down
to a power of two after k cycles, and at most 256 cycles are weighed.

A refresh from the locked state carries the drift seen since the entry was
last written, d = mean − stored integrator, to every other valid entry as
d·out[N]·in[M]/2\ :sup:`17`, where N is the ratio being left and M the
entry's. The weights hold the ratio of the fine steps as a share of f, out[N]
= 256 s\ :sub:`N`/s\ :sub:`32` and in[M] = 512 s\ :sub:`32`/s\ :sub:`M`, and
are written through register 7 from the calibration of the fine step at each
ratio. Their reset values, 2048/P\ :sup:`0.7` and 64·P\ :sup:`0.7` rounded
(P = ratio + 4), give d·(M/N)\ :sup:`0.7`.

===== ===== ===== ===== ===== ===== ===== ===== =====
P     4     5     6     7     8     9     10    11
===== ===== ===== ===== ===== ===== ===== ===== =====
out   776   664   584   525   478   440   409   382
in    169   197   224   250   274   298   321   343
===== ===== ===== ===== ===== ===== ===== ===== =====

d·M/N would be exact only where the fine step in Hz is the same in every
band. On the sink ring's model plants the step at the targets falls from
54.6 ppm of f at N = 16 to 35.3 ppm at N = 32 (typ), 47.2 to 32.5 ppm (slow)
and 51.2 to 41.8 ppm (fast), which is closer to (N/M)\ :sup:`0.3` to
(N/M)\ :sup:`0.6` than to N/M. For codes stored at the far end of the
temperature range and carried back, the worst preload error over every
pair of ratios was 2780, 2854 and 6135 ppm (typ, slow, fast) with the
exponent at 1, 2484, 9441 and 1548 ppm at 0.5, and 1687, 5147 and
2491 ppm at 0.7, which has the smallest worst case. No drift is carried when the band
at the ratio being left has moved since the entry was written, so a warming
that moves the band loses its carry.

Monitor
-------

tap32 is counted in its own domain by a 10-bit counter with a Gray-coded
register, which two ref flops synchronise and a comb decoder turns back to
binary. The release of ``rst_n`` into the tap32 domain passes two flops clocked
by tap32, so the counter starts at the third tap32 edge after the release.

The monitor runs in tracking only. It samples the count every 128 cycles, and
from the third sample on compares the count of the last 256 cycles with 8N
(32P). A count off by 2 or more raises ``flag`` until the next window ends
with a count within 1, and a window that passes marks the frequency as
confirmed. Any change of band or ratio, and leaving tracking, clears the flag
and restarts the samples, so no window straddles a change. A window wholly
inside a 2 % error misses 8N by at least 2.56 counts, so a step of 2 % is
flagged within 384 cycles, up to 128 until a window starts after it and 256
for that window.

Lock detector
-------------

The detector works in tracking and counts, over a window, the early signs and
the sign changes between consecutive cycles. The balance is the number of early
signs less the number of late signs. The acquire window slides, and lock is
asserted at the edge whose sign completes the first window of 32 tracking
cycles that passes on both counts. Lock is then checked over consecutive
128-cycle windows and dropped at the end of a window where either count fails.
Leaving tracking drops lock at once, and lock is neither taken nor held while
``flag`` is high.

========= ======= ============== ================
Window    Cycles  Balance passes Changes pass
========= ======= ============== ================
acquire   32      \|b\| ≤ 16     at least 6
hold      128     \|b\| ≤ 64     at least 16
========= ======= ============== ================

These thresholds are parameters, which the noisy model sets at each corner.

Clocks and crossings
--------------------

The logic has two clocks, ``ref_clk`` and ``tap32``. Three signals cross into
the ref domain: the tap32 count through its Gray register, ``bias_ok`` through
a two-flop synchroniser, and ``rst_n``. ``rst_n`` is asserted asynchronously and
must be released synchronously to ref, away from its rising edge, as the loop
benches release it half a cycle before an edge. A release synchroniser in the
ref domain would lose the register writes that the loop bench makes at the
first edges after reset.

Parameters
----------

======================= =========== ============================================================
Parameter               Default     Meaning
======================= =========== ============================================================
``BAND_RESET``          32          band after reset
``FINE_RESET``          2048        fine code and integrator after reset, and the search's code
``STEP_RESET``          800         band step register after reset, fine codes
``FREQ_GAIN``           1024·256    frequency gear's proportional gain
``FREQ_IGAIN``          8·256       frequency gear's integral step
``FREQ_BITS``           6           frequency gear's window of 2\ :sup:`6` cycles
``FREQ_CHANGES``        8           sign changes that end the frequency gear
``RELOCK_GAIN``         512·256     relock starting gain
``RELOCK_ISHIFT``       3           relock integral gain is the gain shifted right by 3
``RELOCK_STALL``        4           a preloaded relock stalls after 4 repeats of one sign
``RELOCK_STALL_GAIN``   64·256      … at this gain or less, and then releases its integral
``RELOCK_STALL_ISHIFT`` 4           at the gain shifted right by 4
``TRACK_GAIN``          2560        tracking entry gain (10 steps)
``TRACK_MIN``           96          lower bound of the tracking gain (0.375 step)
``TRACK_MAX``           4096        upper bound of the tracking gain (16 steps)
``TRACK_ISHIFT``        6           tracking integral gain is the gain shifted right by 6
``ENTRY_ISHIFT``        4           the same in the first adaptation window of tracking
``ADAPT_BITS``          6           adaptation window of 2\ :sup:`6` cycles
``ADAPT_TARGET``        35          lag-two changes a window at which the gain holds
``ADAPT_SHIFT``         4           adaptation step, 1/16 of the gain
``ACQUIRE_CYCLES``      32          acquire window
``ACQUIRE_BALANCE``     16          acquire balance limit
``ACQUIRE_CHANGES``     6           acquire change minimum
``HOLD_CYCLES``         128         hold window
``HOLD_BALANCE``        64          hold balance limit
``HOLD_CHANGES``        16          hold change minimum
``BIAS_CYCLES``         16          wait after ``bias_ok``
``SETTLE_CYCLES``       5           band settling before a count and before a gear starts
``TIMEOUT_CYCLES``      2000        lock time-out (20 µs)
``MOVES``               3           band moves before ``cal_fail``
``ACTIVITY_CYCLES``     16          activity window
``ACTIVITY_MIN``        4           tap32 edges that pass the activity check
``COARSE_CYCLES``       48          window of search steps 1 to 5
``FINE_CYCLES``         96          window of search steps 6 and 7
``STEP_SCALE``          1667        fine codes for one count of the long window at P = 1
``REACH_SHIFT``         4           reach limit is the expected count shifted right by 4 …
``REACH_MARGIN``        2           … plus 2 counts
``MONITOR_TOLERANCE``   2           monitor count error that raises ``flag``
``AVERAGE_SHIFT``       8           the store's mean weighs at most 2\ :sup:`8` cycles
======================= =========== ============================================================

Gains are in 1/256 of a fine step. The relock gains and the tracking bounds
scale with the inverse of the ring's fine step, which the gain register covers
in powers of two.

Verification
------------

``tests/test_rtl.py`` lints the sources with ``verilator --lint-only -Wall``,
once with ``whetgear_cosim`` and once with ``whetgear_ctrl`` as the top, and
runs ``tests/rtl/whetgear_tb.sv``, a self-checking Icarus testbench of 13
cases around a sampled phase model. Its slip case gives the project row
false_lock_slip through ``benches/rtl_cases.py``. The testbench counts unknown
bits of ``dout``, ``lines`` and ``seg_lines`` while reset is asserted and after
each of its two releases, and checks the code lines against its own decode
after reset and after a preset. ``benches/rtl_cases.py`` prints the count as
``rtl_unknown_outputs`` and exits with an error when it is not 0, because no
row judges it. ``tests/test_rtl.py`` also checks that the ports of
``whetgear_cosim`` are the four above and none is wider than 31 bits, and that
the testbench counts an unknown line in either code-line port.
``tests/test_control.py`` checks the twin on known answers.

``yosys -p "read_slang --top whetgear_ctrl rtl/…; synth -top whetgear_ctrl"``
(every file of ``rtl/`` but ``whetgear_cosim.sv``) maps the design with the
code-line decoder to 29815 generic cells with 849 flip-flops and no latch. The
decoder alone maps to 76 cells and no flip-flop, but ABC maps the flattened
design as a whole, so the total fell by 4 from the 29819 cells and 849
flip-flops before it (run s12). It was 29431 and
846 before the band-end preset, the relock gear's stall release and the
present reset carry weights, and 29349 and 844 before the band move's restart through the relock
gear. Before the carry weights it
was 9822 cells. Most of the growth is the store's eight 34 by 12 bit
multipliers, which form every carried entry in one cycle. The path from the
integrator through two multipliers to the preload has not been timed, and a
carry formed one entry a cycle is the way out if the flow finds it short.

``make logic`` runs ``benches/logic.py``, the cocotb bench in ``tests/logic/``.
It builds the RTL with ``tests/logic/whetgear_bench.sv``, a harness that drives
``whetgear_cosim`` from a 100 MHz reference, sets the detector sign,
``bias_ok`` and register writes at the falling edge and places tap32 edges
where the plant puts them within each period. The plant is the loop model's
analog side (``whetgear/plant.py``) at the typical parameters of
``tests/cases/plant_typ.json``, with its seeded detector and ring noise. Each
case runs the twin in step with the RTL and fails on any edge where an output,
the integrator or the sequencer state differs, and on any unknown output bit.
The code lines are compared at every edge with ``whetgear/codes.py`` applied
to the twin's band and fine code. The cases write the gain shift for each ratio and the carry weights of every
ratio, as software would, from the plant's fine step near each target. The
plant's parameters keep their own copy of the frequency map, so the harness
changes the map only by rebuilding them (``plants.remap``).

The bench prints ``failures``, ``cases``, ``unknown_outputs``,
``monitor_detect_cycles`` (the worst latency from a 2 % frequency step to the
flag over the onsets run; an onset that is never flagged counts as the 712
cycles waited) and ``monitor_false_flags`` (flags raised in the locked runs),
which the rows logic_bench, logic_cases, reset_known, monitor_detect and
monitor_false judge.

Three cases were moved to the measured ring without changing what they test.
The cold start judges the ring's mean frequency over the 32 cycles before
lock, as the specification measures a relock, because the integrator follows
the ring's own frequency noise. The drift part of the relock case runs with
the ring's noise turned off and from entries that a monitor window has
confirmed, because the ring's flicker moves the centre code at N = 24 by up to
7 codes within 6 µs on the first ring, which no store can foresee. Its 20 K of warming take
16000 cycles, so that the ramp, 100 times faster than a real one, leaves the
integrator behind by less than a code.

Two cases check the decoder on its own codes with the plant quiet and the
filter in hold. One writes every fine code from 0 to 4095 through register 3
(at band 32) and every band from 0 to 63 through register 2 (at fine 2048),
and compares each group of lines with ``whetgear/codes.py`` once the code
reaches the output. The other steps the fine code across every segment
boundary, from 128k − 1 to 128k and back, and checks that exactly one segment
line changes each way and that it is the one ``codes.segment_lines`` names.
The RTL's segments then leave in the order that the fine_carry bench walks. Both
fail on a decoder with two segment lines swapped, and the first also on
swapped tail-group or lower-bit lines.

Results
-------

The figures below come from ``signoff sim signoff/whetgear.toml logic --out
build/runs/NAME -j 1`` (typical, on the loop model) with the typical parameters
that the model bench measured on the schematic, first of the single ring
(run main2, made in a copy of the project with the first ring's parameters)
and then of the split ring (run split3), which ``tests/cases/plant_typ.json``
now holds. Run logic2 (``--samples 0 -j 1``) is the split ring with the
code-line decoder in the logic and the bench's 16 cases.

========================= =========== ========== ==========
Figure                    First ring  Split ring logic2
========================= =========== ========== ==========
``failures``              0           0          0
``cases``                 13          13         16
``unknown_outputs``       0           0          0
``monitor_detect_cycles`` 257         257        257
``monitor_false_flags``   0           0          0
CPU (s)                   46          38         24
========================= =========== ========== ==========

The cases gave these figures in run logic2.

== =========================================================== ====== ====================================================
#  Case                                                        Result Figures
== =========================================================== ====== ====================================================
1  every output known during and after reset, and after a      pass   0 unknown bits
   second reset in the middle of a cold start
2  preset through registers 0 to 4 and manual relock from a    pass   lock 91 cycles after the run write
   1 ns error at N = 32
3  cold start at every N                                       pass   lock 675 to 698 cycles (6.8 to 7.0 µs) after the
                                                                      start write, mean frequency -106 to +122 ppm
4  relock between visited ratios, and the drift carried from   pass   64 to 78 cycles from the ratio write to lock, no
   N = 16 to N = 24 after 20 K of warming                             search; the N = 24 preload 3.6 codes off
5  calibration that can't succeed: map at 0.6 of typical,      pass   failed 823 cycles after the start write, after the
   N = 32                                                             search and its retry, and no lock
6  calibration that can't succeed: the ring never runs         pass   failed after two time-outs (4000 cycles), no lock
7  start with the oscillator late (3 µs)                       pass   lock 936 cycles after the start write
8  monitor flags a 2 % frequency step at every N, at 20        pass   worst 257 cycles, least 73
   onsets over the window phase and both signs
9  locked runs with seeded noise raise no flag: 3000 cycles    pass   0 flags, lock held
   at every N and five ratio changes in lock
10 band move at N = 16 after a step of the centre into the     pass   band 6 to 7, fine code 3053 after the move, lock
   top eighth, relocked without the frequency gear within             77 cycles after the move
   100 cycles
11 lock at band 63 with the fine code in its top eighth        pass   band 63, fine code 3853, lock after 649 cycles,
                                                                      no ``cal_fail``
12 cold start at band 0 with the target at fine 256            pass   band 0, fine code 249, lock after 683 cycles,
                                                                      mean frequency -51 ppm
13 ``cal_fail`` after three band moves (target in a gap        pass   bands 27, 26, 27, 26, then failed
   between bands)
14 random register traffic, signs and tap32 edges over         pass   all seven sequencer states reached
   12000 cycles
15 code lines of every fine and every band code                pass   4160 codes, none with a wrong line
16 one segment line changes at each segment boundary           pass   segment k − 1 changes between 128k − 1 and 128k,
                                                                      for k = 1 to 31, both ways
== =========================================================== ====== ====================================================

The split ring's noise is that of the first ring (4.9 ps rms of random walk a
cycle), so a 32-cycle mean of its frequency has about 90 ppm rms of white FM
alone, and the cold start's mean at lock can come near the 200 ppm of the
check. On the first ring it reached 79 ppm (run main2), and with an entry gain
of 16 steps it had reached 182 ppm on the split ring.

On the first ring the relocks took 77 to 98 cycles (run main2), so the margin
to the case's 100 cycles is 2 cycles there.

Case 10 was tightened with the band move's restart through the relock gear.
It now also fails when the frequency gear runs after the move or lock comes
more than 100 cycles after it. Run bench1 (``signoff sim
signoff/whetgear.toml logic --samples 0 -j 1``, split ring) passed the 13
cases of the time, and case 10 locked 77 cycles after the move.
The same case on the former logic (commit c2f7b5d, in a copy of the project,
``python3 benches/logic.py``, run oldbench) failed: lock came 146 cycles after
the move, through the frequency gear.

The bench is run at fixed seeds. The twin alone, closed around the same
plants at seven other seed sets (runs by hand, not recorded), failed as
follows. On the first ring two sets failed: a relock of 115 cycles at N = 32,
and a preload 65 codes off where the N = 16 search chose band 3 and the
warming then moved it to band 4, which carries no drift. On the split ring two
sets failed: the band move left the fine code at 3475, above the case's 3384,
and the preload was 8.9 codes off. The band step register holds the search's
count difference, one count (416 codes at N = 16, where the bench writes the
gain register as 0) or two, against a band step of about 370 codes there, so
in this bench the move lands up to 460 codes from the new centre. The loop
model writes one gain register for every ratio (1 at typ), so one count is
832 codes there and the move lands up to 1330 codes low. Over 48 relocks between
visited ratios at four seeds the twin took 78 cycles on average on the first
ring and 74 on the split ring, and none took over 100.

The fault ``tests/faults/logic_monitor_shift.patch`` makes the monitor expect
4N edges in its window instead of 8N. On it, in a patched copy of the project
(``python3 benches/logic.py``), the bench gave ``monitor_false_flags`` 45 and
six failed cases on either ring (71 s of CPU on the first ring with an entry
gain of 16 steps, 53 s on the split ring), so the row monitor_false fails.
With the code-line decoder and 16 cases it gave the same 45 flags and six
failed cases, and ``monitor_detect_cycles`` 712 (28 s of CPU).
