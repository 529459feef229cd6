Control logic
=============

The control logic runs on the reference clock (100 MHz) and closes the loop
between the bang-bang detector and the ring's fine DAC. This first version holds
the register block, the gear-shifted PI filter with its adaptive tracking gain,
a first-order delta-sigma modulator on the fine code and the lock detector. The
band search, the code store, the frequency monitor and the full sequencer are
still to come. Register addresses 5 to 15 and gear code 3 are left free for them,
and the ``tap32`` and ``bias_ok`` inputs are already on the top.

The clock port is called ``ref_clk`` because ``ref`` is a SystemVerilog keyword.

Modules
-------

=================== ======================= ==============================================
Module              File                    Function
=================== ======================= ==============================================
``whetgear_ctrl``   rtl/whetgear_ctrl.sv    top, parameters of every gear and threshold
``whetgear_regs``   rtl/whetgear_regs.sv    register block
``whetgear_filter`` rtl/whetgear_filter.sv  PI filter, gears, tracking gain adaptation
``whetgear_dsm``    rtl/whetgear_dsm.sv     first-order delta-sigma on the fine code
``whetgear_lock``   rtl/whetgear_lock.sv    lock detector
``whetgear_cosim``  rtl/whetgear_cosim.sv   single-vector wrapper for d_cosim
=================== ======================= ==============================================

Ports
-----

============== ========= ======================================================
Port           Direction Description
============== ========= ======================================================
``ref_clk``    in        reference clock, 100 MHz
``rst_n``      in        asynchronous reset, active low
``early``      in        detector sign, high when fb led ref; retimed by the
                         detector at the falling edge of ref
``tap32``      in        f/32 from the divider, for the monitor (not used yet)
``bias_ok``    in        bias ready (not used yet)
``reg_we``     in        register write strobe, sampled at the rising edge
``reg_addr``   in [3:0]  register address
``reg_wdata``  in [15:0] register write data
``band``       out [5:0] ring band code
``fine``       out[11:0] ring fine code, a higher code raises f
``ratio``      out [2:0] divider ratio, P − 4
``en``         out       analog enable
``lock``       out       lock flag
``gear``       out [1:0] 0 hold, 1 relock, 2 tracking
============== ========= ======================================================

Every output is a register output and is defined from reset on.

Co-simulation vectors
---------------------

Verilator's ``vlnggen`` reorders the ports of the top level, so ``whetgear_cosim``
packs every input into ``din`` and every output into ``dout``.

=============== =================== ================ =================
``din`` bits    Signal              ``dout`` bits    Signal
=============== =================== ================ =================
0               ``ref_clk``         5:0              ``band[5:0]``
1               ``rst_n``           17:6             ``fine[11:0]``
2               ``early``           20:18            ``ratio[2:0]``
3               ``tap32``           21               ``en``
4               ``bias_ok``         22               ``lock``
5               ``reg_we``          24:23            ``gear[1:0]``
9:6             ``reg_addr[3:0]``
25:10           ``reg_wdata[15:0]``
=============== =================== ================ =================

A d_cosim instance lists each vector from its top bit, so ``din[25]`` is the
first node of the input list and ``ref_clk`` the last. Nodes are named without
brackets, because brackets delimit vectors on an XSPICE instance line.

``make verilator`` builds ``build/verilator/whetgear_cosim.so`` with ``ngspice
vlnggen`` in about 12 s, and writes ``build/verilator/whetgear_cosim.inc``, which
defines the parameter ``whetgear_cosim_lib`` as the library's absolute path. A
deck includes that file and uses ``simulation={whetgear_cosim_lib}`` on its
d_cosim model.

Registers
---------

Writes take effect at the rising edge of ``ref_clk`` that samples ``reg_we``.
There is no read path.

======= ======== ======== ======= =====================================================
Address Name     Bits     Reset   Action of a write
======= ======== ======== ======= =====================================================
0       ctrl     0 en     0       sets ``en``
                 1 run    0       a rising ``run`` starts the relock from the preset
                                  codes; clearing it returns the filter to hold
                 2 resume 0       with a rising ``run``, starts in tracking at the
                                  tracking gain and skips the relock gear
1       ratio    2:0      0       sets ``ratio``
2       band     5:0      32      sets ``band``
3       fine     11:0     2048    loads the integrator with the code and a zero
                                  fraction, in any gear
4       gain     1:0      0       shifts every relock and tracking gain left, to
                                  match the ring's measured fine step
5 to 15 (free)
======= ======== ======== ======= =====================================================

Writing ctrl with ``run`` set while ``run`` is already set does not restart the
relock. A relock is restarted by clearing ``run`` and setting it again.

Loop filter
-----------

The integrator holds the fine code with 8 fraction bits, and gains are counted in
1/256 of a fine step. ``early`` lowers the code. The detector samples fb at a
rising edge of ref and retimes the sign at the falling edge, and the filter takes
it at the next rising edge and registers the new code in the same cycle. The loop
delay is therefore one reference cycle from sampling to the new code. ``early``
reaches the code registers through the filter and the modulator in half a cycle,
which is the only half-cycle path of the design.

In every gear but hold, the integrator takes the integral step first and the code
is the new integrator value plus or minus the proportional gain, clamped to
0 to 4095 + 255/256. The modulator passes the integer part and dithers the least
bit with the fraction. In hold the code is the integrator alone.

===== ======== =========================== =============================== ======================================
Gear  Name     Proportional gain           Integral gain                   Leaves
===== ======== =========================== =============================== ======================================
0     hold     none                        none                            to relock when ``run`` rises, or to
                                                                               tracking with ``resume``
1     relock   512 steps, halved at each   frozen above 8 steps, then      to tracking when the halved gain
               sign change                 gain/16                         reaches the tracking gain (2 steps)
2     tracking adaptive, 0.375 to 4 steps  gain/64                         to hold when ``run`` is cleared
===== ======== =========================== =============================== ======================================

The tracking gain starts at 2 steps and adapts in 64-cycle windows. Each window
counts the cycles whose sign differs from the sign two cycles before. More than 35
such changes lowers the gain by 1/16 of itself, fewer raises it by 1/16, and the
result is held within the bounds. The lag of two cycles matches the loop delay:
the change rate at that lag falls steadily as the linearised loop gain rises, and
a slewing loop and a clean limit cycle both move the gain the right way, which is
not true at a lag of one cycle. The gain wanders about its target because each
window is a short estimate, so the bandwidth moves by roughly a third either way
over a few thousand cycles.

The gains are parameters of ``whetgear_ctrl``, because the phase moved by one fine
step depends on the measured fine step of the ring. With a fine step of 5e-5 of f,
one step held for a cycle moves the phase 0.5 ps. The relock gains and the
tracking bounds scale with the inverse of the measured fine step.

Delta-sigma modulator
---------------------

A first-order modulator at the reference rate adds the 8 fraction bits to an
8-bit residue each cycle and adds the carry to the integer code. Over any 256
cycles at a constant code the sum of the outputs equals 256 times the code
exactly. At code 4095 the carry is dropped.

Lock detector
-------------

The detector works in tracking only and counts, over a window, the early signs
and the sign changes between consecutive cycles. The balance is the number of
early signs less the number of late signs. The acquire window slides: once 32
tracking cycles have passed, lock is asserted at the first cycle whose last 32
signs pass on both counts. Lock is then checked over consecutive 128-cycle
windows, the first starting when lock is asserted, and dropped at the end of a
window where either count fails. Leaving tracking drops lock at once.

The change count answers a slipping loop. At N = 16 with codes 0.78 % off the
phase wraps every 128 cycles, so a 32-cycle window centred on a wrap holds 16
early and 16 late signs and every 128-cycle window 64 of each. The balance alone
would assert lock on that loop and never drop it, while each such window holds
one or two sign changes.

========= ======= ============== ================
Window    Cycles  Balance passes Changes pass
========= ======= ============== ================
acquire   32      \|b\| ≤ 16     at least 6
hold      128     \|b\| ≤ 64     at least 16
========= ======= ============== ================

These thresholds are first values. The noisy model sets them at each corner.

Parameters
----------

=================== =========== ==================================================
Parameter           Default     Meaning
=================== =========== ==================================================
``BAND_RESET``      32          band after reset
``FINE_RESET``      2048        fine code and integrator after reset
``RELOCK_GAIN``     512·256     relock starting gain (512 steps)
``RELEASE_GAIN``    8·256       gain at which the relock integral is released
``RELOCK_ISHIFT``   4           relock integral gain is the gain shifted right by 4
``TRACK_GAIN``      512         tracking entry gain (2 steps)
``TRACK_MIN``       96          lower bound of the tracking gain (0.375 step)
``TRACK_MAX``       1024        upper bound of the tracking gain (4 steps)
``TRACK_ISHIFT``    6           tracking integral gain is the gain shifted right by 6
``ADAPT_BITS``      6           adaptation window of 2\ :sup:`6` cycles
``ADAPT_TARGET``    35          lag-two changes a window at which the gain holds
``ADAPT_SHIFT``     4           adaptation step, 1/16 of the gain
``ACQUIRE_CYCLES``  32          acquire window
``ACQUIRE_BALANCE`` 16          acquire balance limit
``ACQUIRE_CHANGES`` 6           acquire change minimum
``HOLD_CYCLES``     128         hold window
``HOLD_BALANCE``    64          hold balance limit
``HOLD_CHANGES``    16          hold change minimum
=================== =========== ==================================================

Gains are in 1/256 of a fine step.

Testbench
---------

``tests/rtl/whetgear_tb.sv`` is a self-checking testbench for Icarus Verilog
(``iverilog -g2012``). It drives ``whetgear_cosim``, so the vector packing is
tested too, and it closes the noisy cases around a sampled phase model: the code
moves the phase 0.5 ps per step and cycle, the detector adds seeded Gaussian
jitter, and its sign reaches the logic one rising edge after it is sampled.
``tests/test_rtl.py`` builds and runs it, fails on any failed case, on a build
failure or on a missing simulator, and lints the sources with Verilator.

Case 12 averages the gain over 4000 cycles, after 3000 cycles of settling, and
requires the linearised bandwidth, √(2/π) · 0.5 ps · gain / σ · f\ :sub:`ref` / 2π,
to lie within 2 to 5 MHz. Cases 10 and 11 start the slip so that only the change
count can act: in case 11 every wrap falls in the middle of a 32-cycle window, and
in case 10 every 128-cycle window stays within a balance of 32.

The results below come from that testbench on Icarus Verilog 13.0, seed 7919.

== ============================================================== ====== =============================================
#  Case                                                           Result Figures
== ============================================================== ====== =============================================
1  every output known after reset                                 pass   0 unknown bits
2  register preset reaches the outputs                            pass
3  relock gain starts at 512 and halves at each sign change,      pass   fine = preset ∓ gain each cycle
   integrator frozen
4  tracking reached at the tracking gain                          pass
5  delta-sigma mean equals the fraction over 256 cycles           pass   fractions 1, 77, 128, 200, 255
6  code clamped at both ends                                      pass
7  run with resume starts in tracking at the tracking gain        pass
8  gain shift scales the relock and tracking gains                pass   2048 and 8 steps at a shift of 2
9  lock asserted on a seeded noisy loop and held                  pass   lock after 66 cycles, held 4000, peak
                                                                         phase 5.6 ps (2 ps jitter, 0.3 ps wander)
10 lock dropped on a 0.78 % slip at N = 16 after lock             pass   dropped after 223 cycles
11 lock refused on a 0.78 % slip at N = 16 over 2560 cycles       pass
12 tracking gain holds the loop gain from 1.5 to 6 ps of jitter   pass   4.64 MHz at 1.5 ps, 2.41 MHz at 6 ps
13 every output known after a second reset                        pass
== ============================================================== ====== =============================================
