Design failures
===============

Each entry gives what broke, its cause, the fix and the run or bench that
showed it. Where the run was not recorded, the entry says so.
Circuit figures come from transistor runs of the schematic. The logic and
behavioural entries name the model or testbench they come from.

Ring
----

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Shown by
   * - Top band at slow read 3.21 GHz, but the ring in the loop's top reached
       3.09 GHz
     - The osc bench scaled its band sweep, which loads each tap with 10 fF,
       to settled end bands with the same light load. cml_div2,
       cml_div2_c2c and outbuf slow the ring by 3 to 5 % at band 63.
     - The end bands are run with their real loads. band_high was then
       missed at slow with 3.08 GHz. It was met after the changes of the
       next entry.
     - loop bench characterisation at slow (a 100 ns run at band 63, fine
       4095), osc bench, schematic
   * - Top band 3.08 GHz at slow, against 3.2 GHz and the plan's 3.45 GHz
     - The collector held about 184 fF, 61 % of it the hv pMOS load, 19 %
       the fine DAC's off state with a resistor bleed on every switch node,
       and 12 % a 16-finger rppd.
     - Loads of two 11 um fingers on one drain with a 10 kohm rppd in the
       gate (an active-inductor load), one short rppd in parallel, a minimum
       hv nMOS hold clamp in place of each bleed, and unary segments of the
       smallest cmim. Band 63 at fine 4095 reached 3.74 GHz at slow.
     - osc bench at slow, schematic (run osc_slow9)
   * - osc decks at the lowest bands stopped on a step too small in an npn
       of the bias cell or a follower, 0.16 to 17 ns into the run, with
       every option set tried
     - The decks' steps were sized from the ring's period alone. Steps of
       15 ps and more (the band 0 anchor at typ, sized from fine 0, and the
       band 1 sweep at slow with 40 steps a cycle) stall the VBIC models,
       while every run at 12 ps or less went through.
     - The anchors' step follows the faster end of the fine range, and no
       deck steps longer than 12 ps. A deck also retries with the next
       option set on a stuck transient, and the bench prints any attempt
       past the first.
     - osc bench, schematic (osc_typ3 and osc_typ4 at typ, a first
       osc_slow10 at slow)
   * - 1.55 V across the lv switch of a fine unit during power-up, in both
       supply orders
     - The hold line was pulled up by a weak pMOS alone and trailed a 100 ns
       vcc ramp by about 100 ns. The collectors rose with vcc and lifted the
       open switch nodes through their unit capacitors before the clamps
       turned on.
     - A 0.95 pF cmim from vcc to hold, so hold follows the ramp, and a
       64-unit pull-down that clears it within about 20 ns once the bias
       runs. With 16 units the release took 110 ns at typ and did not end
       within 170 ns of the last supply at slow.
     - ring_powerup bench, schematic (pu_typ1 at typ, and with 16 units
       pu_typ2 at typ and pu_slow1 at slow, vdd first)
   * - ring_powerup stopped on a step too small in an npn of a follower at
       typ, and of the bias cell at slow
     - A maximum step of 80 ps is about a tenth of the ring's period at band
       0, and 50 ps about a sixth at band 63, where the first form of the
       code toggle took the ring. The same VBIC stall as in the osc decks
       followed.
     - The bench keeps a 50 ps maximum step and toggles the fine code alone,
       at band 0.
     - ring_powerup bench, schematic (a development run at typ, and the
       first pu_slow3 at slow)
   * - 1.37 to 1.53 V across a kit nand2 or nor2 of the fine decoder when
       the fine code toggles after power-up, every corner (open at fast)
     - The series node of the cell's stack floats while both series devices
       are off. When the rail-side input then turns its device off, that
       device's gate coupling leaves the node beyond the rail, and nothing
       restores it for nanoseconds. At typ the upper input of nand2 x10[2]
       (fine[9]) fell first, and the fall of its lower input c2[2], a
       decoder node, then took the stack node to -0.30 V, where it was
       still -0.16 V 14 ns later. 1.525 V stood across the upper nMOS. In a
       lone nand2_1 with its upper input low, a 100 ps fall of the lower input takes the
       node to -0.19 V and it is still at -0.16 V 8 ns later, and a 3 ns
       fall still takes it to -0.12 V. The drive of the fine code
       (about 130 ps kit buffer edges) and the switch-gate load are
       therefore not the cause, and x10[2] drives no switch gate. Gear
       integration gave 1.459 V at typ, so it is not trapezoidal ringing.
     - The decoder's nand2 and nor2 became the kit cells with one more
       0.5 um device that drives the stack node as the inverse of the
       rail-side input. The largest lv voltage was then 1.312 V typ and
       1.264 V slow in both orders, between an input and the output of a
       decoder gate. At fast it was still 1.403 V (1.402 V with gear
       integration). There vdd is 1.26 V, and the driven decoder nodes were
       kicked beyond the rails by their inputs' gate coupling as they
       switched (c2[2] to -0.14 V in the gear copy, l3[6] to 0.10 V above vdd
       in the probe). The kit cells gave bumps of the same size at typ. The
       decoder then moved into the logic, and the bench reads 1.250 V at
       typ, 1.193 V at slow and 1.307 V at fast, on the fine switches.
     - ring_powerup bench, schematic (pu_typ3, pu_slow3, pu_fast3 and
       pu_gear_typ before, fix_typ, fix_slow, fix_fast with the decoder's
       own gates, powerup_typ, powerup_slow and powerup_fast with the
       decoder in the logic), with probe copies of its deck at typ and fast, a gear copy at
       fast and single-cell decks at typ (not committed)
   * - The ring drifted +987 ppm/K at slow (+322 typ, +293 fast) against the
       plan's 300, and at slow the loop could not lock at N = 32 at −40 °C
     - The follower sinks (w=40u l=0.5u, four fingers) mirror vbn with
       fingers ten times the tail unit's width. At slow their current fell
       59 % from 125 °C to −40 °C while the tail fell 39 %, from 66.8 to 44.8
       tail units, so the taps' pull-down weakened against the swing and the
       ring at the N = 32 code ran 3.18 GHz hot and 2.66 GHz cold. Headroom,
       the amplifier, the rppd's temperature coefficient and self-heating
       were ruled out on the same runs.
     - Sinks of 68 fingers of the tail unit's size (w=68u l=1u, ng=68),
       which carry 68.0 units at both ends: -105, -147 and -83 ppm/K at typ,
       slow and fast, at about 0.2 mA more from vcc.
     - operating points of the characterisation's ring deck at slow (125 and
       −40 °C) and typ (27 and 125 °C), scratch bench, runs drift/base_slow,
       drift/base_typ, drift/e3_slow; model bench at typ, slow and fast on
       the change (runs s12/sink_model_typ, _slow, _fast)
   * - Operating point of the osc decks failed at some corners and codes
     - The self-heating node of the bias HBT xq1 went to NaN in the first
       Newton pass, and a raised gmin (1e-11) stopped gmin stepping at typ.
     - The divider and anchor decks keep the default gmin, and every deck
       that holds the bias cell retries its operating point with other shunt
       options in a fixed order (whetgear/convergence.py).
     - osc bench at typ and fast, crossings at slow and cold and at ff with
       wcs passives, schematic
   * - Fine DAC reversed at its upper carries with mismatch
     - The kit draws cmim mismatch once per instance, and a binary upper
       bit swapped up to 64 units for 63. The nominal margins of 35 to 240 aF
       were below the spread (637 aF at 2047 to 2048 over 10 samples).
     - The upper five bits became 31 equal segments of two units each, so a
       segment boundary swaps two units for the lower bits, and the lower
       bits were set below binary weight. See the fine_carry entries of
       *Fine DAC monotonicity*, section Results.
     - fine_carry bench, schematic, typ with 10 mismatch samples, and fast
   * - Fine code sign reversed, f fell as the code rose
     - A set bit closed its switch and added capacitance.
     - Each fine line passes a kit inverter inside the ring, so a set bit
       opens its switch.
     - run not recorded
   * - Collector swing collapsed to 200 mV at band 0
     - With the hv pMOS alone as the load, the band 0 current left it near
       saturation, and the collector did not settle within a half period.
     - An rppd in parallel with each load carries most of the band 0 current
       and keeps the load resistive.
     - run not recorded
   * - Top band too slow, 3.0 GHz at band 63 at typ with the first cut (25
       fixed steps of 8 units, 1.25u cmim fine units)
     - The capacitance of the hv pMOS load grows with the current it
       carries, so more tail current bought little.
     - Fewer, larger fine units (bits 5 to 11 as units, a better on to off
       ratio), 12 fixed band steps of 16 units, and tap lines of 4 fF in place
       of 8 fF.
     - run not recorded
   * - Bus ports left open, vload read 0 V inside the ring
     - xschem writes a top-level bus pin as a comma-joined list on the
       commented .subckt line. ngspice leaves the ports after two such lists
       open without an error.
     - The bus ports are drawn as one pin per bit.
     - bench not recorded

Ring layout
-----------

Figures here come from the extracted core (capacitance only) unless the
entry says otherwise. The top band at slow is the binding figure, and the
attempts on it are the last two entries.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Shown by
   * - MIM.f on every fine unit and bit series capacitor
     - The kit's least MIM area is 1.30 um2, and the 1.14 um square units
       came to 1.2996 um2.
     - Units and series capacitors of 1.15 um square (2.2 fF, 1.8 % more).
     - signoff drc on a first unit
   * - TM1.a on every unit's top plate
     - The kit's MIM cell draws its TopMetal1 plate 0.11 um wider than the
       capacitor, under the 1.64 um least width of TopMetal1.
     - Each row's collector runs on one TopMetal1 strap, 1.64 um wide, over
       all its top plates.
     - signoff drc on a first unit
   * - LVS left the ground of ring_stage and ring_unit unmatched
     - xschem writes the kit's GND inside a subcircuit as a local net. ngspice
       takes gnd as ground anywhere, netgen does not.
     - ring_stage and ring_unit take their ground as a port, vss, which
       ring_core ties to GND.
     - signoff lvs on the first slice
   * - Each follower output carried 19.9 fF of wiring on the first stage,
       6.4 fF of it to the other output
     - The sink rows' drains were gathered on a Metal2 bus over the gates and
       sources of every row, and the rows of the two sinks alternated.
     - Rows in pairs around a shared drain line, each sink's pairs together,
       the drain line on Metal3. The stage's outputs then carried 11.4 and
       10.8 fF, 7 fF of it the sink's own fingers.
     - extraction of the first stage (signoff pex, not committed)
   * - Stage slice at slow: band 63 at fine 4095 fell from 3.78 to 2.94 GHz
       once the slice's parasitics were put on the schematic's four stages
       (review finding 26)
     - Each collector took 9.8 fF of wiring against the schematic's 5 fF
       with 1.9 fF to its partner, mostly the two rows' TopMetal1 straps
       2 um apart, and each output 13.5 fF against 3 fF.
     - The p row moved 2 um further from the n row (1.1 fF between the
       collectors), and the sink's drains onto Metal3. The slice's figures
       on the schematic then gave 3.09 GHz.
     - osc bench's band 63 deck at slow with the slice's capacitances added
       (scratch decks, not committed)
   * - Attempt 1. The extracted core reached 3.108 GHz at band 63, fine
       4095, at slow against the specification's 3.2 GHz
     - Outputs of 13 to 19 fF and collectors of 10.5 to 12.5 fF of wiring.
       The taps' dummies on stages 3 and 4 were sized for the load of a tap
       with no feed, and their two feeds ran side by side on Metal4 (3.5 fF
       between o3p and o3n).
     - Dummies refitted to the tap they stand for less their drawn feed, the
       feeds parted, and the tracks of the links between stages spaced
       1.2 um apart.
     - core bench at slow, extracted (run core_slow, not committed)
   * - Attempt 2. 3.194 GHz at slow after the dummies and links, 3.848 GHz at
       typ and 4.772 GHz at fast
     - The follower sinks. Each 68-finger sink puts about 27 fF of its own
       drain junction and gate overlap on its output, and 7 fF of fingers
       and drain line, so the layout can't take the rest off.
     - A cascode (hv nMOS w=8u l=0.45u, two fingers on one drain) between
       each output and its sink, its gate one pMOS gate-source drop below
       vcc from a generator in each stage (an hv pMOS diode w=10u l=1u fed
       by four tail units at vbn). A larger sink (102 or 136 fingers) was
       studied and gained less for more current (about 3.35 and 3.50 GHz at
       slow with the slice's parasitics, against 3.66 GHz with the cascode).
       Band 63 at fine 4095 then reached 3.929 GHz at slow and 5.885 GHz at
       fast.
     - core bench, extracted (runs core_slow2, core_typ2, core_fast2, then
       core_slow3 and core_fast3); the study on the schematic with the
       slice's parasitics (scratch decks, not committed)
   * - The fine DAC reversed at 10 carries on the extracted core at slow,
       the carry into bit 5 by 6.3 LSB and segment boundaries by up to 2 LSB
     - Each unit's switch node took about 1.5 fF of drawn plate and wiring,
       which took about a third off a unit's switched step, while the
       binary bits, whose switch nodes carry their dividers, lost little.
       The lower bits then weighed more than binary against the segments.
     - The dividers of bits 4, 3 and 2 grew from 2.35, 3.73 and 6.03 um to
       2.96, 4.31 and 7.335 um. At slow no carry reverses, the least fall is
       3.6 aF and the least segment margin 5.0 LSB.
     - fine_carry bench at slow, extracted (runs chk_fine_carry2, then
       chk_fc3_slow)
   * - The fine_carry bench stopped on the extracted core: "the last code of
       a segment count differs from the sum of the weights by 340 aF"
     - The bench read the lower bits' carries from each bit's weight alone,
       and checked that cells add up. A drawn unit's switch node couples to
       its neighbours', so they do not.
     - Every carry is read from its own two codes (six more codes a band),
       and the departure from additivity is reported, not checked.
     - fine_carry bench at slow, extracted (run chk_fine_carry)
   * - The model bench stopped on the extracted core, first on the ring's
       roles and then with "a device with flicker on two ring nodes"
     - The noise run took the device on each tap as the sink, which is now
       the cascode, and an extracted netlist lists a transistor finger by
       finger and with source and drain either way round, so a cascode
       finger listed the other way came in as a sink with both ends on
       ring nodes.
     - whetgear/noise.py follows a cascode to the sink below it, copies the
       sink with the tap's ISF on its drain, takes a channel's two ends in
       either order, and lets one finger on each set of nets stand for the
       others with the count taken over fingers.
     - model bench at typ, extracted (runs model_typ and model_typ2)
   * - The whole run on the extracted core took 31 to 37 CPU minutes a corner
       for the loop bench and 7 to 9 for osc, on a shared machine
     - The extracted core lists 742 MOS instances (544 of them sink fingers)
       against 152 in the schematic, and each is evaluated at every step.
     - The benches fold instances of one model on the same nets with the
       same parameters into one instance with m set to their number
       (whetgear/netlist.py), 218 instances in all. The core bench at slow
       read 3.940 GHz folded in 0.95 CPU minutes, where the unfolded run of
       the tree before, whose tap dummies were 1 % larger, read 3.929 GHz in
       1.69.
     - make test on the first extracted tree (stopped), core bench at slow
       (runs core_slow3 and core_slow_fold)

Bias
----

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Shown by
   * - Bias current 50 % high (46 uA)
     - The first core resistor (w=0.5u l=4.2u) was sized from n Vt ln K with
       n = 1.3, but the core runs near moderate inversion at 30 uA.
     - The resistor is l=5.7u.
     - run not recorded
   * - Replica amplifier offset of 73 mV
     - With a wide nMOS pair and a narrow pMOS mirror, the drains of the pair
       sat 0.2 V above its tail. A narrow pair and a wide mirror still left
       16 mV at typ and 34 mV at slow, which set the swing 5 to 10 % low.
     - The output stage runs at the current density of the mirror. The offset
       is below 1 mV at every corner.
     - run not recorded
   * - vbn floated to about 2 V with vcc first, and an lv switch source under
       the vbn units saw 1.76 V
     - The always-on switch of the vbn diode was an lv nMOS with its gate at
       vdd, and the enable switches ran from vdd. With vcc up 1.5 us before
       vdd the core started from its own start-up circuit and the mirror
       pushed 120 uA into a diode with no path to ground.
     - The core returns through an en-gated switch. The switch of the vbn
       diode is an hv nMOS (w=20u l=0.5u) with its gate at vcc, sized for the
       same 12 mV as a DAC switch.
     - a power-up run with vcc 1.5 us ahead of vdd, bench not named
   * - Replica loop rang, vload moved 30 mV without settling
     - A 3.5 fF Miller capacitor against 1.5 pF on vload made the output of
       the first stage and vload two poles of the same order.
     - A 0.6 pF Miller capacitor with a 2 kohm nulling resistor. vload settles
       within 30 ns of a band step.
     - run not recorded
   * - Band step settled in 100 ns, f 0.65 % off 50 ns after a one-band step
     - The band switches kick charge into vbn through the gates of the units
       they switch, and a 30 uA vbn diode faced 20 pF of gates.
     - The vbn diode carries 120 uA. f is then 0.07 % off after 50 ns.
     - run not recorded
   * - The bias cell puts the split ring at -76.5 dBc/Hz at 1 MHz from 3.2 GHz
       at typ, against the plan's -90 dBc/Hz for the whole ring
     - The beta multiplier's relative noise reaches the reference through its
       30 uA copy and the replica through its tail DAC. The two should cancel,
       but the replica's path is about twice the reference's, which fits a
       replica load whose incremental resistance is twice its ratio V/I. The
       rest reaches the ring through vload (about −1.7 of fractional
       frequency per volt at typ). The reference resistor, the amplifier and
       the replica's devices add about as much again.
     - Partly fixed. The core runs at 120 uA, the reference at 120 uA through
       2.5 kohm, the amplifier at twice its current, and the replica is two
       stages. The DC operating point is unchanged and the
       cell gives −80.5 dBc/Hz at typ (see doc/bias.rst, Noise), still short
       of the plan. An RC filter on a separate vbn for the bias's own gates
       and one on the reference, with a larger amplifier pair, gave -82 dBc/Hz
       in scratch .noise runs, but needs the start-up bypass below.
     - bias_noise bench, typ, schematic (build/runs/noise2_typ), and
       ``signoff sim benches/bias.toml bias_noise --corner typ`` after the fix
   * - A filtered reference and vbn settled in microseconds after en
     - A bypass pulse timed from en ended 50 to 90 ns after en, before the
       core had started at about 100 ns. Timed from the vbn ready signal, it
       held until 360 ns, but the 20 pF cap on the filtered reference charges
       through the 10 kohm reference resistor and was still 0.18 V off when
       the bypass opened. vload then followed the reference's 2.4 us filter
       and came within 0.1 % of f (estimated from vload) only after 1.5 us.
     - Open. A 5 pF cap with a 480 kohm resistor was tried next. That
       start-up transient stopped at 694 ns (time step too small in the
       replica npn) and was not pursued in the time available. The schematic
       keeps the unfiltered cell.
     - scratch copies of the bias noise deck with en stepped at 10 ns and the
       ring not started, typ (not committed)
   * - Ideal filters on the reference and on the core's mirror gate left the
       bias cell at −79.9 dBc/Hz, and a filter on the reference alone raised
       its noise to −72.6 dBc/Hz
     - The core's noise reaches the ring through vbn and through the
       reference, and the two paths partly cancel. Without the reference's
       share, the core's share grows. The amplifier, the replica DAC and the
       replica load each gave −83 to −88 dBc/Hz, which no filter on the
       reference or on the core removes.
     - Every group was made quieter in place (the fix of the entry above)
       rather than filtered, which needs no bypass at start-up.
     - scratch .noise of one copy of bias, ring_dac and ring_core at typ, with
       the bench's sensitivities and noiseless 1 Mohm and 1 uF filters (not
       committed)
   * - With the core at 120 uA, bias_ok came 265 ns after en, against 126 ns
       before, and f settled to 0.1 % (estimated) only after about 400 ns
     - The 1 uA pull-up and the w=0.3u l=4u kick faced four times the gate
       capacitance of the core. The core sat at a few microamperes for about
       100 ns before it ran away to its operating point.
     - The pull-up is l=5u (about 4 uA) and the kick w=1u l=1u. bias_ok comes
       37 ns after en at typ, 60 ns at slow and 21 ns at fast. f is within
       0.1 % (estimated) by 102, 202 and 86 ns. The old cell took 286, 417
       and 195 ns.
     - scratch transient of one copy of bias, ring_dac and ring_core, en
       stepped with both supplies up, stage 1 and 2 outputs tied so that the
       ring stays at its balanced point, gear integration, f error estimated
       from vload and vbn with the bias noise bench's sensitivities (not
       committed)
   * - With a longer amplifier pair (w=6u l=3u, m=4), f settled 31.9 ns after a
       one-band step (31 to 32) against 11.0 ns before, and dipped 0.67 %
       after first reaching 0.1 %
     - The pair's gate capacitance on the replica and reference nodes cut
       the replica loop's phase margin, and vload rang for about 30 ns.
     - The pair is w=2u l=1u, m=4, and the Miller cmim is doubled with the
       amplifier's current. The pair's flicker noise costs 0.4 dB at typ.
     - bias_step bench, typ, schematic (run bias/new_step_typ), and scratch band
       steps with the ring held at its balanced point (not committed)

CML dividers and output buffer
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Shown by
   * - DC-coupled converter lost the duty, d4 duty 40 to 58 % with the corner
     - The first converter took the followers through a 0.3 resistive divider
       to a pMOS pair with a mirror load from ibp_c2c. The 90 mV of swing left
       the pair in its linear range and the output was a slow triangle, so the
       duty was set by where the inverter's trip point fell on it. Two such
       amplifiers with cross-coupled inverters did not help.
     - AC coupling onto self-biased inverters, which gave 49.5 to 51.1 % over
       every corner and crossing.
     - cml_div2_c2c.sp over the corners
   * - A fast vcc ramp overstressed the lv gates, a first-inverter gate at
       1.46 V at typ
     - The 40 kohm bias resistor (6 ns) let a 20 ns vcc ramp in the vdd-first
       order couple onto the gates. lv nMOS clamps from the gate to vm did not
       help, because their threshold with body effect is above 0.6 V.
     - A 10.4 kohm resistor, with the keepers holding d4 between edges.
     - cml_div2_c2c.sp power-up case, vdd first, typ
   * - d4 duty 57 % at 5 GHz at ss, −40 C and 1.14 V
     - The first inverters idle near threshold there, and their rising and
       falling delays differ. The weak keepers (a third of the second stage)
       did not pull the two chains together.
     - The first stage and its replica were doubled and the keepers raised to
       0.6 of the second stage, which gave 51.1 %.
     - cml_div2_c2c.sp at the slow and cold crossing
   * - Extra edges on slow sine crossings, at 0.1 GHz at typ and 0.5 GHz at
       the hot crossings
     - With a symmetric clock pair the loop ran free at about 10 GHz while a
       slow sine crossed, which left little margin below the ring's lowest
       frequency.
     - The clock transistor on the holding side is Nx=2, so both latches hold
       while the clock crosses.
     - cml_div2.sp at typ and at the crossings ff with low supply and ss with
       bcs passives
   * - Testbench convergence, "timestep too small"
     - The npn13G2 model failed after steps longer than about 10 ps, at a next
       stage left at its metastable operating point, and at the testbench
       followers with ideal current sinks at 125 C. A forced full latched
       state gave no operating point at 125 C.
     - Steps held to 5 ps, every latch started a few mV off balance, resistor
       pull-downs on the followers, and a 1 Tohm shunt on every node.
     - the three CML testbenches
   * - Testbench settling, d4 period 0.6 % long and a false failure above
       3.2 GHz
     - The c2c testbench read d4 after 8 input cycles, about one coupling
       time constant at 5 GHz.
     - The testbench settles for at least 6 ns.
     - cml_div2_c2c.sp at the slow and cold crossing
   * - tspc_div as the d4 load, no operating point and each case four times
       slower
     - The dynamic nodes of tspc_div under a mid-rail clock.
     - One sg13g2_inv_2, the clock input of tspc_div, stands in for it.
     - cml_div2_c2c.sp

tspc_div
--------

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Shown by
   * - Bus port lost in ngspice, tap32 unconnected inside the cell and at
       mid-rail in the bench
     - xschem writes the top .subckt line as a comment with the bus joined by
       commas (ratio[2],ratio[1],ratio[0]), and signoff uncomments it. ngspice
       then drops as many trailing ports as the bus has commas less one. Every
       cell with a bus port of three or more bits meets the same loss.
     - xschem writes the ports apart with ``set top_is_subckt 1``, which
       design/xschemrc now sets. Earlier runs replaced the commas in that
       line of the tspc_div netlist with spaces after each make.
     - tspc_div.sp
   * - Slow fb edge, 20 to 80 % rise of 108 ps
     - A nand2_1 drove the fb wire.
     - A kit buf_4 drives fb.
     - a run of the CMOS configuration, bench not named
   * - Deck state lost in the bisection loops
     - In an ngspice control block, vectors made after an analysis belong to
       that plot and are gone after ``reset`` and the next ``tran``, and ``>``
       in a ``let`` line is a redirection.
     - The loop state is made before the first run, in the const plot, and
       comparisons use ``gt`` and ``lt``.
     - tspc_div.sp and bbpd.sp

bbpd
----

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Shown by
   * - History-dependent threshold, +3.59 ps after an early decision and
       −0.42 ps after a late one (4.0 ps of hysteresis)
     - The NAND SR latch on out_p and out_n loaded those nodes by its own
       state, so the regeneration of the sense amplifier was biased toward
       the previous decision.
     - A kit inverter (sg13g2_inv_1) on each of out_p and out_n, feeding a NOR
       latch, gave 0.03 ps of hysteresis. The inverters moved the threshold to
       +2.5 ps, so MSK went from w=16u to 19u (about 0.8 ps per um).
       bbpd_history.sp then gave +0.25 ps after early, +0.28 ps after late
       and history_errors 0.
     - a bisection testbench (fb ±20 ps on a first edge, threshold of the
       second edge by bisection), then bbpd_history.sp, both schematic, typ
   * - Too few sign changes for the lock flag in the loop
     - The hysteresis above kept the phase in a wider limit cycle, so a
       32-cycle window held too few sign changes.
     - The latch change above.
     - loop bench
   * - Complement one stage early, flip point beyond +100 ps
     - The first detector took fb_c from the first buffer stage and fb_t from
       the second. The falling gate led, both input gates were low at the
       decision and the sense amplifier stalled.
     - The complement comes one stage after fb_t.
     - bbpd.sp
   * - Slow evaluation with a reference input
     - A version with fb_t against a resistive mid-rail reference had 0.6 V of
       gate drive on the reference side and evaluated slowly when fb was low.
     - Dropped in favour of the fb_t and fb_c pair.
     - bbpd.sp
   * - Sampling delay, flip point at +20 ps (typ), +29 ps (slow) and +18 ps
       (fast)
     - With matched paths the sense amplifier samples about 20 ps after its
       clock crosses mid-rail.
     - The skew capacitor MSK on fb_t, which brought the flip point within
       0.5 ps.
     - bbpd.sp at typ, slow and fast
   * - Driver mismatch, offset sigma of 3.1 ps from the drivers alone
     - Kit buf_1 drivers, with the offset taken at the sources.
     - The offset is taken at the pins. Minimum-length first stages then gave
       2.44 ps, and L = 0.2 um on the first and third stages gives 1.93 ps.
       Longer devices (0.26 um) or a wider second stage gave no further gain.
     - bbpd.sp, 30 mismatch samples at typ
   * - In the transistor loop at fast the detector read fb leading ref by 1.3
       and 3.4 ps as late, an offset of about −3.5 ps that bbpd.sp did not
       show
     - fb came from tspc_div's nand2_1 and buf_4 with a 35.6 ps edge, ref
       from a buf_4 with 26.5 ps. The delay of the input buffers follows the
       input edge by about 0.37 ps per ps, and the testbenches drove both
       inputs through a buf_4 from ideal edges, so they hid it.
     - ref passes a copy of fb's last stage (``ref_matched``), the threshold
       is taken between fb and ref_matched, and every detector testbench
       drives fb through tspc_div's output stage. ref_matched and fb then
       have edges within 0.5 ps of each other at typ, slow and fast.
     - loop bench, lock run at fast; bbpd.sp with the real stages, typ, slow
       and fast
   * - The threshold of a first edge after power-up (+2.74 ps) differed from
       that of an edge after a full reference cycle (+0.02 ps)
     - The sense amplifier's tail floated through the precharge phase at the
       level that the last evaluation left (about 0.8 V, against 1.0 V from
       the operating point).
     - M11 precharges the tail with the other nodes. Both edges then gave
       7.08 ps, and MSK went from 19 to 27.5 um.
     - bbpd.sp, bisection on the first and on the second edge, typ
   * - With the tail precharged to vdd the threshold at ss, wcs passives
       and −40 °C is 5.65 ps, against −0.39 ps at typ
     - The tail has to fall from vdd before the input pair conducts, a
       delay that MSK's delay does not follow over temperature.
     - Not fixed. An nMOS from vdd on clk_b, which holds the tail near
       vdd − Vt, gave 3.82 ps there with MSK at 19 um, but it charges the
       tail in weak inversion and never settles, so the threshold of an edge
       after a full cycle (−2.94 ps) differed from that of a first edge
       (−0.08 ps) and history_errors was 2 at typ and slow. The pMOS stays.
     - bbpd.sp at the crossings of benches/crossings/cmos.toml, and
       bbpd_history.sp at typ, slow and fast with the nMOS
   * - Threshold follows the difference between the fb edge and
       ref_matched's (open): 12.4, 7.4 and 2.7 ps at typ for fb edges of
       24.6, 35.0 and 45.3 ps against 51.9 ps, about 0.47 ps per ps, with
       the balanced first stage (2.25/1.5 um at L = 0.2 um)
     - The first input stage works in its fast-input regime (its delay of 10
       to 30 ps is shorter than the edges), where the delay from mid-rail to
       mid-rail grows with the input's transition time. The later stages
       pass on part of the slower edge.
     - Not fixed. The three attempts below lower the sensitivity to about
       0.36 ps per ps at typ. The row detector_edge_threshold stands in
       signoff/pending with 17.6 ps at slow.
     - bbpd_edge.sp, typ
   * - First attempt: a skewed, short first stage
     - A strong nMOS and a weak pMOS give a low trip point for the rising
       edge, so that a slower edge trips the stage earlier.
     - Kept at 4/0.75 um, L = 0.13 um: 9.45, 5.45 and 2.38 ps at typ
       (0.36 ps per ps), 17.57, 13.81 and 9.68 ps at slow, 3.94, 0.82 and
       −1.66 ps at fast. 5/0.5 um gave 0.28 ps per ps at typ but slowed fb
       and ref_matched from 55 to 58 ps, 3/0.5 um gave 0.42, and a weak
       second stage (2/1 um) 0.30, because it passes on a slower edge.
     - bbpd_edge.sp at typ, slow and fast; the other sizes in a copy of it
       with fixed loads, typ, not kept
   * - Second attempt: the sense amplifier's input pair on the fb pin and on
       ref_matched, with no buffers, clocked from the copy's nand2 output
     - With equal edges the difference of the two inputs stays constant
       through the edge. With unequal edges the StrongARM integrates a
       convex current over a window after its clock, which favours the
       steeper edge.
     - Dropped: 8.3 ps at typ for fb at 25.6 ps against 52.3 ps (0.31 ps per
       ps). Moving the clock from 100 ps before to 80 ps after ref_matched's
       mid-rail crossing gave 7.3, 7.3, 15.8 and −4.2 ps, with no flat
       setting. With an ideal linear ramp of 25 ps on fb the same circuit
       gave 0.24 ps, so the shape of the real edge matters as much as its 20
       to 80 % time.
     - a bisection testbench with the bbpd_edge drivers, typ, not kept
   * - Third attempt: a track-and-hold of transmission gates on fb and
       ref_matched in front of the sense amplifier
     - A sampled pair compares the two levels at one instant, so with equal
       edges the threshold is zero. With unequal edges the error is the
       offset of the sampling instant from ref_matched's mid-rail crossing
       times (1 − S_fb/S_ref).
     - Dropped: 5.4 ps at typ for fb at 24 ps against 51.5 ps with the
       sampling edge 5 ps after that crossing. An earlier sampling instant
       leaves the held levels below 0.5 V, where the sense amplifier did not
       resolve, and the instant would have to track a gate delay within
       1.5 ps over the corners.
     - a bisection testbench with the bbpd_edge drivers and an external
       sampling clock, typ, not kept

Logic
-----

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Shown by
   * - Tracking gain driven to its lower bound, or raised on a limit cycle
     - The first adaptation rule counted sign changes between consecutive
       cycles. A slewing loop shows few changes, which the rule read as too
       much gain. A clean limit cycle of period four shows a change every
       other cycle, which it read as too little gain.
     - The rule counts changes against the sign two cycles earlier, the loop
       delay. That rate falls steadily with the loop gain.
     - a sampled model of the loop (one cycle of delay, 0.5 ps per fine step
       and cycle)
   * - No lock within 100 cycles
     - With an acquire balance of 8 in 32 cycles and a hold balance of 32 in
       128, the integrator was 0.5 to 0.7 fine step off after the relock.
       With a tracking gain of one step the proportional path made up for it
       with 70 to 80 % of the signs on one side, a balance of 14 to 20, and
       the integral gain of 1/64 of a step needs more than 40 cycles to remove
       the offset.
     - Balance limits of 16 and 64, half the window in both, because raising
       the acquire limit alone would have dropped lock at the first 128-cycle
       window. Tracking starts at a gain of 2 steps. A loop with its phase
       held and its integrator off by less than the proportional gain then
       counts as locked, and the change count still refuses a slipping loop.
       A relock integral gain of 1/32 in place of 1/16 did not help.
     - loop.sp, behavioural model, both signs of the phase error
   * - The noisy lock case passed with the sign of the filter inverted
     - The sampled phase model wraps every 10 ns, and a loop of the wrong sign
       settles on the wrap, where the detector output also changes sign.
     - The case also requires the phase to stay within 30 ps while locked.
     - mutations of the RTL run against the logic testbench
   * - The slip-after-lock case passed with the change minimum removed
     - The slip began at the start of an early half, so the first 128-cycle
       window was out of balance.
     - The slip starts 32 signs into the early half, which keeps every window
       within the balance limit, so only the change count can drop lock.
     - mutations of the RTL run against the logic testbench
   * - Relock from a 1 ns step took 120 to 160 cycles, and up to 310 at a
       fine step of 3e-5 of f
     - The relock integrator, released at the first sign change at 1/16 of
       the gain, wound up in the first stages and relaxed at 1/16 a cycle,
       slower than the gain halves, so tracking began 3 to 4 steps off with
       a proportional step of 2.
     - Relock integral gain 1/8 of the gain, tracking entered at 4 steps:
       88 cycles median and 94 worst at 5e-5.
     - the twin closed around a stand-in phase model in Python, before the
       loop model's plant existed; runs not recorded
   * - The frequency gear left the integrator 100 to 210 steps off
     - Its first window held the slew from the starting phase, during which
       the code sat on one side.
     - The window starts at the first sign change: 30 steps or less.
     - the twin on the same stand-in model, cold starts at N = 16 and 32;
       runs not recorded
   * - Icarus stopped advancing time at the first band search
     - The sequencer's block reads the search's outputs and writes its start,
       and both blocks set defaults before overriding them, so each woke the
       other without end.
     - The search forms its outputs in locals, assigns them once, and makes
       them independent of start and abort.
     - cocotb run of random register traffic against the twin
   * - A target 9 % above the ring's top (20 % above band 63 at mid-scale)
       gave a false lock, and no ``cal_fail``
     - The phase slipped by about a fifth of a period a cycle, the sampled signs
       aliased and the frequency gear's integrator wandered. The relock
       halved its gain to tracking on the slip's sign changes, the 32-cycle
       window passed on them, and every lock restarted the 20 µs time-out
       before the monitor dropped it.
     - The search counts a band that leaves the target beyond 1/16 of f from
       mid-scale as a time-out, and only a lock that a monitor window has
       confirmed stops the time-out.
     - logic bench case of a calibration that can't succeed, on the
       stand-in plant
   * - ``cal_fail`` at band 63 for a target at fine code 3850
     - The frequency gear's step of 4096 codes was clipped at the rails on
       one side, so the signs balanced with the integrator away from the
       centre, which ran to 4095.
     - The proportional step is cut to the integrator's distance from the
       nearer rail.
     - ``make logic``, case lock at band 63, model's typical plant
   * - Every relock between visited ratios searched
     - The store took an entry only at a lock that the monitor had
       confirmed, 256 cycles later, and the ratio changed before that.
     - The entry is written when lock is first asserted; only the time-out
       and the move count wait for the monitor.
     - ``make logic``, case relock between visited ratios
   * - The N = 24 preload was 52 codes off after 20 K of warming at N = 16
     - The preload read the entry in the same cycle as the refresh that
       carries the drift to it, and the carry was in codes, equal at every
       ratio, while a code at N = 24 is two thirds of a code at N = 16 in f.
     - The preload reads the entry as the refresh leaves it, and the carry is
       scaled by M/N: 2.5 codes.
     - ``make logic``, case relock between visited ratios
   * - A relock between visited ratios took 101 cycles against 100
     - Lock was taken one edge after the window that passed.
     - Lock is taken at the edge whose sign completes the window. The
       relocks now take 80 to 91 cycles, so the margin stays thin.
     - ``make logic``, case relock between visited ratios
   * - On the measured typical plant the map-changing cases tested nothing:
       the 2 % step never came, the 0.6 map locked at band 46 and the band 63
       target was never placed
     - The plant's parameters now keep their own copy of the map, taken when
       they are made, and the harness wrote ``map_hz`` after that.
     - The harness rebuilds the parameters with the new map
       (``plants.remap``).
     - ``signoff sim signoff/whetgear.toml logic``, run main0: 8 of 13 failed
   * - ``cal_fail`` at band 63 for a target at fine code 3850
     - The search residual there is 2 % of f, the proportional step is cut
       to the 245 codes left to the rail, and the frequency gear's integral
       reached 4095 while the phase was still 2.5 ns late.
     - Only tracking fails at the rail. The time-out catches an acquisition
       that never ends.
     - the twin on the measured plant, case lock at band 63; runs not
       recorded
   * - The N = 24 preload was 17 codes off after 20 K of warming
     - The carry d·M/N assumes the same fine step in Hz in every band. The
       measured map has 38.9 kHz at N = 16 and 45.5 kHz at N = 24.
     - Carry weights per ratio, written from the calibrated fine step
       (register 7): 1.8 codes.
     - the twin on the measured plant with its noise at the first estimate;
       runs not recorded
   * - Cold start at N = 28 took 796 to 810 cycles against 800
     - The search chose band 30 for a target at code 742, and relock's
       integral pushed the integrator below 512, which moved the band and
       restarted the frequency gear.
     - No band move in the relock gear: 703 cycles.
     - the twin on the measured plant, case cold start at every N; runs not
       recorded
   * - No lock within 800 cycles at N = 28, lock dropped in 8 locked runs and
       relocks over 130 cycles
     - The measured ring adds 4.9 ps rms of random walk a cycle, and the
       tracking gain, at most 4 steps (2 ps a cycle), could not hold it. The
       signs ran to one side for 50 cycles at a time.
     - Tracking's upper bound is 16 steps, and it enters at 10.
     - ``signoff sim signoff/whetgear.toml logic``, run main0
   * - Relocks between visited ratios took up to 115 cycles on the quiet
       plant, and on the measured one 41 of 48 took over 100
     - The relock integral at the large early gains swung the preloaded
       integrator by up to 250 codes, and each halving waited for the phase
       to come back. Tracking's integral, at gain/64, then took out the rest
       with a time constant of 64 cycles.
     - A relock from stored or written codes keeps its integrator, and
       tracking runs its first 64 cycles at gain/16: 74 and 78 cycles on
       average over 48 relocks on the two rings, none over 100.
     - the twin on both plants, 48 relocks at four seeds; runs not recorded
   * - Store entries up to 27 codes off on the measured plant
     - Each entry was a snapshot of an integrator with 4 to 6 codes rms of
       noise, and every ratio change carried that noise to all the other
       entries.
     - The store takes the running mean of the integrator, carries drift only
       from the locked state, and rewrites the entry when lock is confirmed.
     - the twin on the measured plant, case relock between visited ratios;
       runs not recorded
   * - A band move in service at N = 16 relocked 1440 ns (typ), 1550 ns
       (slow) and 1430 ns (fast) after the move, against 1000 ns
     - The band step register is the search's count difference scaled by
       the gain register, 1664 codes at typ and slow against a band step of
       about 335, so the move landed up to 1330 codes (7 % of f) low. The
       frequency gear then slewed that out and still needed its 64-cycle
       window, so lock came 144 cycles after the move, and 136 cycles even
       with the register written to the exact step.
     - The move restarts the relock gear with its integral at gain/8 from
       the first cycle: 840, 850 and 720 ns with the noise (830, 770 and 740
       ns without), the landing unchanged.
     - model, ``band_move_figures`` alone on the model bench's plants of the
       split ring, runs logic/base and logic/after1; logic bench case 10 (146
       cycles on the former logic, run oldbench; 77 now, run bench1)
   * - The relock with codes stored at the far temperature never came at typ,
       even with the noise at zero (16 to 20 from +3 ns)
     - The carry leaves the preloads 0.03 to 1.0 % off at typ, because the
       reset weights give d·M/N, while the measured fine step falls from 59
       ppm at N = 16 to 40 ppm at N = 32, not by half. A relock from stored codes keeps
       its integrator, so once the halved gain is below the preload's error
       the phase walks without a sign change and the gain stops halving. At
       N = 20 the preload was 108 codes above the centre, and the loop
       slipped cycles in tracking for over 1300 cycles.
     - Open. Releasing the integrator at the first sign change (gain/16)
       relocked in 1550 ns, but lengthened the relocks from codes stored at
       typ from 790 to 900 ns without noise; a release only after a run of
       six equal signs kept those at 790 ns and relocked the far case in
       1570 ns, but took the noisy ones from 1120 to 4420 ns. Reset weights
       of d·(M/N)\ :sup:`0.7` with a release at a sign change that ends a
       run of fewer than 5 equal signs gave 930 ns (1170 ns with the noise),
       but 890 ns (1170 ns) for codes stored at typ and 8170 ns for the far
       case at fast. None was kept.
     - model, ``relock_figures`` at typ with the noise at zero, run
       logic/base; trials of the twin, run logic/try1 and others listed in
       the run folder's notes
   * - The far-temperature relock, fourth trial (open)
     - As above, and at slow the ring runs 16 % slower at −40 °C than at
       125 °C (+987 ppm/K), so the loop can't lock at N = 32 while it stores
       the codes there.
     - Not kept. The preloaded relock released at the first sign change
       with its integral at gain/16, as the plan has it, and the carry
       weights written from the fine step at each target: 940 ns at typ
       without noise (the far case met), but 2160 ns at typ with the noise
       (two steps low, N = 32 to 24, +6 ns) and 1370 ns at fast. The
       integral at gain/32 gave 1390 ns and at gain/8 8290 ns at typ with
       the noise. At slow the store could not be filled at −40 °C.
     - model, ``relock_figures`` with the trial twin and written weights on
       the clean-clone run's plants (run s12, relock.py)
   * - On the sink ring the relock from codes stored at the far temperature
       never came at any corner (15000 ns), and from codes stored at the
       corner it took up to 1720 ns (typ), 820 ns (slow) and 1370 ns (fast)
     - A preloaded relock froze its integrator until tracking. The carry
       (d·M/N) left far-temperature preloads up to 0.28 % (typ) and 0.61 %
       (fast) off, so once the halved gain was below that error the phase
       walked and the gain stopped halving. A start near half a period of fb
       also makes the signs alternate at full gain, each alternation halves
       the gain, and the pull-in then ran at 128 steps (N = 20 to 32, +3 ns,
       172 cycles).
     - Open, partly fixed. Five equal signs at a gain of 64 steps or less
       release the integral at gain/16, and the reset carry weights give
       d·(M/N)\ :sup:`0.7`. Relock 1360, 1810 and 1400 ns (worst: typ N = 20
       to 32 two steps low at 0 ns, slow 16 to 32 far at −3 ns, fast 24 to
       20 two steps low at −3 ns), 1360, 850 and 1400 ns with the codes
       stored at the corner. 13, 17 and 51 of the 400 cases take 1000 ns
       or more. Band move 700, 710 and 730 ns and cold start 7620, 7360 and
       7460 ns are unchanged.
     - model, ``relock_figures`` with the noise on run s12's sink plants
       (run relock, figures.py and fig_*.json; cases.py times every case)
   * - The far-temperature relock on the sink ring, fifth trial
     - As above.
     - Not kept, worst relock with the noise at typ unless given: carry
       weights of 1 (d in codes) on the former gear, 15000 ns; release on
       five equal signs at any gain, 15000 ns (the integral wound up in the
       pull-in); a stall that moves the integrator by the whole gain, 15000
       ns (runs made by the noise moved it); the gain doubled on four or
       five equal signs, 15000 and 2740 ns; the gain back to 512 steps on
       seven equal signs above 64 steps, 9600 ns; changes of the first four
       cycles ignored, 5680 ns. With the release kept, six equal signs gave
       1270, 1850 and 1450 ns (typ, slow, fast), and an integral of gain/8
       1090, 1910 and 1570 ns. A start near half a period of fb, where the
       signs alternate at full gain, escapes when an alternation at more
       than 64 steps neither halves the gain nor turns the proportional
       step. That took the fast case N = 24 to 20 from 140 to 86 cycles, but
       the worst relock moved only at fast (1320 ns), so it was not kept.
       The remaining tail is in tracking. In the worst case at typ the
       relock gear ended at cycle 49, and the ring's noise then kept the
       signs on one side for up to 12 cycles at the entry gain of 10 steps,
       so the 32-cycle lock window found its balance only at cycle 136.
     - model, trial twin in run relock (exp/, WG\_ variables), cases.py,
       trials t1 to t24
   * - Cold start at N = 16 took 11190 ns at fast, against 8000 ns
     - The ring was scaled so that the target sat at fine 256 of band 0,
       1792 codes (11 % of f) below mid-scale, where the search can only end
       in band 0. The frequency gear's step of 1024 codes did not hold the
       phase, the sign changes of the slips ended its window after 69
       cycles, and tracking began about 1080 codes off. Tracking slipped
       until the monitor flagged the error and restarted the frequency gear,
       and lock held from cycle 1119.
     - A search that ends in band 0 or 63 with the target beyond its count
       presets the fine code from that count (Band search): 690 cycles, and
       7440 ns as the worst case at fast (ring 1 µs late, N = 24).
     - model, ``cold_start_figures`` alone on the model bench's plants of
       the split ring, run cold; logic bench case cold start at band 0
       (no lock within 800 cycles on the former logic, run cold/bench_old;
       683 cycles now, run cold/bench_final)
   * - Cold starts with the ring 1 µs late took 7400 to 7440 ns at every
       corner, 7 % under the limit
     - The late ring costs three 16-cycle activity windows, and the
       frequency gear then waits for a whole 64-cycle window from its first
       sign change.
     - Trial, not kept: a window of 32 cycles with 4 sign changes gave 7020,
       7150 and 7210 ns at typ, slow and fast. The window's mean is the code
       that the relock gear starts from, and a window of half the length
       averages half as much of the ring's noise. The logic bench was not
       run on it.
     - model, ``cold_start_figures`` with ``freq_bits`` 5 and
       ``freq_changes`` 4, run cold

Behavioural loop
----------------

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Shown by
   * - Co-simulation library misnamed, and a failed build passed silently
     - vlnggen names its library after the first ``*.v`` argument, finds none
       among the ``.sv`` sources and writes ``.so`` in ``_obj_dir``. It also
       exits 0 when Verilator fails.
     - The make rule checks for the file and renames it.
     - make verilator
   * - Library path not found
     - A string parameter works as a model value, but it cannot be joined to a
       file name, ngspice offers no environment variable, and ``$inputdir``
       is relative when the deck is given by a relative path.
     - The make rule writes the absolute path into an include file beside
       the library, which the deck includes relative to its own folder.
       ngspice finds the d_source file through the deck's folder.
     - loop.sp
   * - Initial error 1.2 ns away from the intended place
     - The first ``ton`` came from a count of fb edges since time zero.
     - ``ton`` places the fb edges 3 ns after each 10 ns mark, as measured at
       the start cycle, and the deck prints the initial error.
     - loop.sp
   * - Static phase error of 26 to 31 ps
     - ref was taken at the start of its 50 ps ramp and fb at its half-vdd
       crossing.
     - Both are taken at half vdd.
     - loop.sp
   * - fb error on a few fixed values
     - With steps of 5 ps each adc_bridge in the chain sees a crossing only at
       the next time point.
     - Steps of at most 1.5 ps (200 a ring cycle).
     - loop.sp
   * - No lock within 100 cycles
     - Lock thresholds and tracking entry gain, as in the logic section above.
     - Changed in the logic.
     - loop.sp
   * - Control language errors
     - ``{param}`` is not expanded in a control block. A ``>`` in a ``let``
       is an output redirection and wrote a file named ``0.6``. ``rusage
       totaltime`` printed nothing in this deck.
     - ``tstop`` and ``tref`` are passed with ``.csparam``, comparisons use
       ``gt``, and the deck prints ``rusage trantime``.
     - loop.sp
   * - XSPICE model errors
     - The delays of d_genlut are vectors and need brackets, and its table
       must be one token on one line, since a continuation line adds a space
       that reads as an unknown output.
     - Delays in brackets and the table on one line.
     - the behavioural tspc_div

Transistor loop
---------------

The behavioural loop was closed first, with the same logic. The transistor
cells then came in two steps, which are the two runs of the loop bench. The
settling run put the bias, the detector, the output buffer and the code
drivers on transistors around the fitted phase model of the ring and the
dividers. The lock run then put the ring and the three dividers on
transistors as well. The detector's hysteresis and the small fine step broke
the first step, and the ring's heating and the operating point broke the
second. The ring and the three dividers were not swapped one at a time. They
went onto transistors together, in the lock run.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Shown by
   * - Preloaded relock settled in phase (477 ns), but tracking made too few
       sign changes for the lock flag
     - The fine step near 3.2 GHz (band 44) is 15.7 ppm per code, about a
       third of the 50 ppm that the logic's gears assume, so the tracking
       gains were too small.
     - Register 4 (gain, the filter's gain_shift) shifts every gain left by 0
       to 3. The loop bench sets it from the measured step.
     - loop bench, schematic, typ
   * - Lock run drifted 72 ps per reference cycle
     - The self-heating of the HBTs (on in the kit's VBIC model) pulls f down
       by about 0.7 % over the first 60 ns after the ring starts.
     - The lock run holds its codes for 100 ns before ref is stepped, and the
       characterisation ends with a 100 ns run at the found code.
     - loop bench lock run, schematic
   * - No DC operating point for the full transistor top
     - The latches of the free-running dividers float.
     - ``.options gshunt=1e-12`` (1 Tohm on every node) in the loop and
       oscillator decks. A ``.ic`` on the top broke the operating point and is
       not used.
     - loop bench
   * - Bias not ready in time
     - The start-up of the bias cell from en takes longer than 55 ns on
       transistors.
     - The loop bench holds en, band and ratio at their presets from the
       operating point on, and checks the logic's own copies against them.
     - loop bench
   * - Bus pins refused by the bridges
     - XSPICE bridges cannot take bracketed bus names.
     - The top has one pin per bit (band_in5 … band_in0).
     - loop bench
   * - Settling run could not pull in, lock run drifted 56 ps per cycle
     - The preset fine code was corrected for the ring's heating with a
       slope taken from the three nearest 16 ns points, which read 46.6 ppm
       per code instead of about 15.7 ppm. The correction was a third of the
       0.7 % needed, so the preset was 0.48 % low, and the relock gear, whose
       integrator is frozen, cannot remove a frequency error.
     - A quadratic through every point of the band gives the slope, and a
       second 100 ns settled run checks the corrected code.
     - loop bench, schematic, typ
   * - Detector offset of about 3.5 ps in the whole transistor loop at fast
       (open)
     - Not found yet. In the lock run at fast the detector reads fb leading
       ref by 1.3 and 3.4 ps at half vdd as late, while its own bench (both
       inputs from sg13g2_buf_4) puts the threshold at +0.22 ps. The fb edge
       from tspc_div is slower than ref (35.6 ps against 26.5 ps, 20 to
       80 %).
     - Not fixed. The row lock stands in signoff/pending for fast.
     - loop bench lock run, schematic, fast
   * - No operating point for the settling top
     - The first Newton pass drove the self-heating node of the bias cell's
       HBT (xq1) to NaN, after which gmin stepping failed as well.
     - ``.options noopiter`` in the loop decks, so that gmin stepping starts
       at once. The slice, characterisation and lock decks converge the same
       way.
     - loop bench settling hold run, schematic, typ
   * - The bias cell's operating point failed in the loop decks with
       behavioural sources for ref and the register lines
     - The first Newton pass drives a self-heating node of the bias cell to
       NaN, and the behavioural sources, even at 0 V, led every option set
       there. Node sets from an operating point without them did not help the
       settling top.
     - ref comes from an XSPICE digital oscillator through a dac_bridge and a
       kit buf_4, and the register lines from a d_source and XSPICE gates, so
       the decks hold no behavioural source outside the phase model.
     - loop bench settling and lock decks, schematic, typ, development runs
       not recorded
   * - A PWL or PULSE source altered at a stop kept its old waveform
     - ngspice keeps the tables of these sources when they are altered during
       a paused transient; a DC value takes effect.
     - The stop sets the digital oscillator's control (a DC value) for one
       cycle, and a second stop, set from the first, restores it. The window
       set and the fine correction's data are DC values too.
     - small test decks of ngspice 45, not recorded
   * - No operating point for the settling top with the CML dividers on the
       phase model's still taps
     - The dividers' latches sit balanced on equal taps, and the bias cell's
       operating point then fails at every option set.
     - The taps are held 50 mV apart and the dividers are left out of the
       settling top; they load vbcml with base currents only. The output
       buffer stays on the taps.
     - settling deck, schematic, typ, development runs not recorded
   * - The raw file of a deck with its own control section was missing
     - ``ngspice -b -r`` removes the file that the control section's
       ``write`` made under the same name.
     - Decks with a control section are run without ``-r``.
     - operating point deck of the loop bench, not recorded
   * - The lock run started 114 ps late against the 15 ps aimed at
     - The stop took the fine correction to act from the edge that writes it,
       but the logic's fine output takes a loaded code one edge later, so the
       ring ran a cycle at the hold's rate, 0.9 % slow.
     - The correction is taken to act from the run edge, 0.3 ns after it.
     - lock run at typ, schematic, with the settled map of the first
       characterisation, development run
   * - The fine correction left the ring 690 ppm fast in the lock run
     - An exponential fitted to the hold's drift predicted more drift than
       came; the ring had settled by 80 ns. The gain per code at the preset
       was also 4 % off.
     - The correction uses the ring's rate over the last 5 ns of the hold.
       The tracking gear takes up what the gain leaves.
     - lock run at typ, schematic, development run
   * - A ring reading stopped with a time step too small
     - At band 3 the first option set (gshunt, noopiter) lost the emitter
       follower of stage 1 at 2.6 ns.
     - A transient that stops on a time step too small is run again with the
       next option set, as a failed operating point is.
     - model bench characterisation at typ, schematic, development run
   * - The lock run at fast ran away by 37 ps a cycle and failed its checks
     - The N = 32 target fell on band 24, which the characterisation had not
       read (it read 25), so its gain per code came from the fitted map. The
       fine correction of 814 codes for the ring's 1.1 % of warming then left
       the ring 0.37 % fast.
     - A target takes a band read at both ends of its fine code wherever that
       band holds N f_ref in the middle three quarters of its range.
     - ``signoff sim signoff/whetgear.toml loop --corner fast``, schematic
   * - The lock run at fast still ran away, by 18 ps a cycle (third attempt)
     - On band 25, read at both ends, the fine correction of 1060 codes for
       the ring's 1.6 % of warming left it 0.18 % fast: the gain per code at
       the preset is an average over the band's line, and a tenth of it over
       a correction this large is beyond what ten tracking cycles take up.
       The start error was −1.9 ps, so the code fell, as it should, and the
       check for a rising code failed too. The settling run of the same
       bench started 208 ps off its 1 ns, because the stop read the phase
       model's rate from fb edges that included the cycles before the preset
       reached the fine pins.
     - The settling run's stop now takes the phase model's rate from the
       preset. The lock run now corrects in two steps, the second with the
       gain measured between the two. It has not been run at fast on the
       split ring, so lock at fast stays pending. Attempts: the first loop bench (detector offset,
       two wrong signs), band 24 (37 ps a cycle), band 25 (18 ps a cycle).
     - ``signoff sim signoff/whetgear.toml loop --corner fast``, schematic
   * - The lock run's second correction aimed 1.6 % low at typ (split ring)
     - The logic's fine output takes a loaded code an edge after its write, so
       the first correction, written at edge 6, acted at edge 7 (75 ns),
       inside the 15 ns that the second stop read. The step of 20 MHz read as
       a drift of +1.76 MHz/ns, whose straight line put the ring 52 MHz fast
       at the run edge, and the second code was set 470 codes low. The hold
       itself showed no heating drift on the split ring at typ (3.1795 GHz
       within 0.01 % from 27 to 74 ns).
     - The second stop reads the ring only from 0.5 ns after edge 7. On the
       same hold this gives 112.8 kHz per code against the map's 111.3 kHz
       and a second code of 1080.
     - ``signoff sim signoff/whetgear.toml loop --corner typ``, schematic,
       stopped after its second stop
   * - ``locked`` 0 at typ on the split ring with every sign right
     - The lock run required the mean fine code over its ten cycles to lie
       above the code at the run edge. The tracking gear raised the code by 8
       after the 13 ps late start, the error crossed zero at cycle 3, and the
       code fell by 17, so the mean ended 1.5 codes below the start although
       the error fell from 13.0 to −6.3 ps.
     - The check asks for the code's first move to have the sign that the
       start error calls for. Not rerun since.
     - ``signoff sim signoff/whetgear.toml loop --corner typ``, schematic
   * - The lock run's within-cycle error rose from 1.5 to 4.4 ps at typ
       when the lock run went to one fine correction
     - The correction of 164 codes reaches the ring just after the run edge,
       about 0.5 ns into the first fb cycle, so the ring's rate steps by
       0.6 % within that cycle and its output edges sat 2.2 ps later on
       average than in the other cycles. The earlier schedule's correction
       at the run edge was 3 to 11 codes.
     - The within-cycle error is read from the run's second cycle on, which
       gives 1.91 ps at typ.
     - ``signoff sim signoff/whetgear.toml loop --corner typ``, schematic
       (run folder build/lockrun/new_typ)
   * - The lock run at slow did not lock after the follower sinks changed
       (error 58 to 204 ps over the ten cycles)
     - The second stop reads the ring from 0.5 ns after the edge at which the
       first correction reaches the fine pins. At slow the ring settles on
       the new code about 0.9 ns after that edge, and the first bin, half
       settled, made the fitted drift 2.1e14 Hz/s. The code was set 69 codes
       low.
     - The second stop reads from 1 ns after that edge (FINE_SETTLE, test in
       tests/test_loop_bench.py). Replaying the stops' decisions on the held
       waves gives fine 2005 at slow (1936 before), 1080 at typ (1078) and
       2397 at fast (2387).
     - ``signoff sim signoff/whetgear.toml loop --corner slow``, schematic
       (run s12/loop_slow); the decisions replayed on the held waves of
       s12/loop_typ, loop_slow and loop_fast
   * - The first lock run on the logic's code lines read the ring at
       3.241 GHz at the preset, against the map's 3.200 GHz, and a gain of
       196 kHz a code against the map's 113. The logic's band lines did not
       match band 44.
     - d_cosim reads a Verilator output port wider than 32 bits wrongly:
       bits 32 and up come back as the bits 32 places below. Bits 32 to 56
       of the 57-bit lines vector (the band lines and seg[30:25]) carried
       bits 0 to 24, so segments 25 to 30 followed the bit lines. A one-hot
       probe module shows it, and reads ports of 26 and 31 bits whole, in
       the order declared.
     - The wrapper gives the lines as lines[25:0] ({bt, bd, bc, bb, ba,
       bitn}) and seg_lines[30:0] (seg), and tests/test_rtl.py checks that no
       port is over 31 bits. The bench lists the logic's outputs from the
       wrapper's ports and refuses a port over 32 bits. The loop then locks
       at every corner.
     - ``signoff sim signoff/whetgear.toml loop --corner typ``, schematic
       (runs loop_typ, and loop_typ_split on a copy with the split wrapper);
       probe decks (not committed)

Loop model
----------

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Shown by
   * - Relock with codes stored at 125 °C never came at typ (N = 20 to 24)
     - The split ring drifts by +323 ppm/K at typ, 3.2 % over the range. The
       model first moved the temperature at the ratio write, so the store's
       drift carry never saw the drift. With the temperature brought back in
       0.05 ms while the loop held the source ratio, the tracking gear could
       not follow 6 ppm a cycle, the loop dropped lock and searched again,
       and a band move left the other stored codes without the carry.
     - The temperature returns over 0.5 ms (0.6 ppm a cycle), which the
       tracking gear follows with lock held throughout. Without the ring's
       noise the worst relock is then 1070 ns, and 1000 ns with the codes
       stored at typ itself.
     - ``signoff sim signoff/whetgear.toml model --corner typ``, schematic
       (15000 ns, relock failed), and runs of the model alone on that run's
       parameters
   * - Relock from codes stored at −40 °C counted as never coming at slow
       (open)
     - At slow the split ring's N = 32 band is 16 % slower at −40 °C than at
       125 °C (+975 ppm/K), and the loop does not lock at N = 32 there while
       it visits the ratios, so no codes can be stored at the far
       temperature.
     - Not fixed here: the ring's frequency at a fixed code must hold over
       temperature, as the ratiometric bias intends.
     - ``signoff sim signoff/whetgear.toml model --corner slow``, schematic
   * - Relock and cold start miss their rows at typ with the ring's noise
       (open)
     - The ring's phase noise (−74.4 dBc/Hz at 1 MHz from 3.2 GHz, the bias
       cell's share −75.3 dBc/Hz) leaves the locked loop 9 to 12 ps rms of
       phase error, and its 32-cycle windows then hold up to 32 signs of one
       side, so lock is asserted and dropped again. The same cases without
       noise relock within 1070 ns and start within 7420 ns.
     - Not fixed here: the bias cell's noise is being reduced, and the lock
       detector's thresholds are the logic's.
     - ``signoff sim signoff/whetgear.toml model --corner typ``, schematic
   * - The lock run at fast did not lock after the band-step reading moved
     - The stop before the run edge fits the ring's drift as a straight line
       through 1 ns bins of its rate up to the stop, 0.2 ns after a
       reference edge. The last bin held the periods around that edge, which
       its switching shortens, and read 456 ppm high. The fitted drift was
       4.5 times the real one, the fine code was set 17 codes low, and the
       error grew from 35.7 to 85.7 ps over the ten cycles.
     - The stops read the ring only up to 0.5 ns before their reference
       edge. On the held waves of the runs at typ, slow and fast this moves
       the read rate by at most 0.3 MHz and the drift at fast from
       9.7e13 to 2.0e13 Hz/s.
     - ``signoff sim signoff/whetgear.toml loop --corner fast``, schematic
       (run loop_fast); the held waves of loop_typ, loop_slow and loop_fast
       read again with the new window
   * - The model and loop benches stopped at slow on the final split ring
     - The band-step run read its first band (band 8) over 1.5 to 4 ns,
       where the final ring at slow gives only three cycles, and the
       reading needs four.
     - The band step moved to 6 ns, with band 8 read over the 3.5 ns
       before it. Moving it alone shifted the later readings, and a band 5
       reading at typ then took a maximum step of 13.8 ps, where npn13G2
       stalls on "timestep too small" under every option. Every ring
       reading now steps at most 12 ps, as the osc bench's decks do, and
       both benches run through at every corner.
     - clean-clone ``.ci/run`` (both benches at slow stopped with "3 ring
       edges from 1.50 to 4.00 ns, 4 needed"); with the fix, ``signoff sim
       signoff/whetgear.toml model`` at typ, slow and fast and ``loop`` at
       typ, slow and fast, schematic (runs model_typ, model_slow,
       model_fast, loop_typ, loop_slow, loop_fast)
   * - A clean-clone run with the planted detector fault in the
       configuration had passed 60 minutes before the faults began
     - The fault's row, bandwidth_low, is judged only by the whole model
       bench, so the faults check would rerun it at three corners (14 to 18
       CPU minutes each) after the benches, past CI's 75 minutes.
     - The fault's entry fails the row tracking_bandwidth_n32 of the track
       bench, which measures only the detector, the N = 32 band and its
       noise and runs the model's tracking bandwidth there, in 2.1 to 2.2
       CPU minutes a corner. It gives 0.30 MHz at typ on a patched copy.
     - the stopped clean-clone run of this change, run s12/fault_model_typ,
       and ``signoff sim signoff/whetgear.toml track --corner typ`` on a
       patched copy (run track/fault_typ, schematic)

Noise
-----

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Shown by
   * - Ring phase noise of −74.1 dBc/Hz at 1 MHz from 3.2 GHz at slow
       against the architecture plan's −90 dBc/Hz, and a linearised random
       jitter of 10.2 ps against the specification's 8 ps (open)
     - The bias cell's noise reaches the ring through vload and vbn. The
       replica copies the relative noise of its reference (the bias current
       times 10 kohm of rppd) onto the loads' drop, so it becomes a relative
       change of the ring's frequency. The ring's own devices give
       −86.1 dBc/Hz, mostly the HBTs' base resistance and shot noise.
     - Not fixed here. vload and vbn need filtering well below the loop's
       bandwidth, or a quieter reference, and the ring's own devices need
       about 4 dB less noise for the plan's budget. See *Noise estimate*,
       section Results.
     - ``python3 -m whetgear.noise --band 63 --fine 4095`` through
       ``signoff sim`` at slow, schematic
   * - No operating point for the deck of four copies of the top
     - The first option set of the retry order (gshunt and noopiter) ran into
       the NaN of the bias HBT's thermal node.
     - The noise decks start from gshunt=1e-12, rshunt=1e9 and noopiter and
       then try the others in order.
     - development runs of the ISF deck at slow, not recorded
   * - Operating point of the twin deck took 9 s of CPU
     - An .ic on the taps of every copy made ngspice step gmin through about
       1800 iterations.
     - A 1 mA, 40 ps current pulse into one collector of each copy starts the
       rings together, and the operating point takes about 500 iterations.
     - start run at slow, development run not recorded
   * - Frozen devices' .noise stopped with too many iterations
     - Every terminal is held by a source, but the plain Newton pass did not
       converge on the devices' internal nodes. With the iteration limit
       raised to 1000 it converged by gmin stepping after the limit, at each
       of the seven analyses.
     - noopiter, so that gmin stepping starts at once. The frozen run fell
       from 17.7 s to 3.7 s of CPU.
     - frozen device run at slow, development run not recorded
   * - The ISF fit of the split ring failed at typ: collector kicks 7 to 10
       did not settle
     - A 2 fC kick that landed 6 ps after a rising crossing of stage 1 pulled
       its collectors back across zero for 1.5 ps. The extra pair of
       crossings put that stage one period out of step with the twin from
       there on. The split ring's collector takes about six times the old
       ring's delay per unit charge (ISF rms 1364 s/C against 222 s/C), so
       2 fC is no longer a small kick.
     - Collector kicks of 1 fC, as the taps and tails take, and pairs of
       crossings closer than a tenth of a period are dropped before the
       kicked copy is paired with the twin.
     - ``signoff sim signoff/whetgear.toml model --corner typ``, schematic,
       first run on the split ring
   * - The noise measurement stopped at fast with a fine step of −7.4e-6
       at band 32, fine 1927 ("a higher fine code must raise f")
     - The start run read the step of fine bit 10 against a line through
       the three periods before the move, and the first of them still
       carried the ring's start (3.31 GHz against 3.22 GHz a cycle later).
       Extrapolated 0.4 ns on, that line took up the whole 4.5 % step. The
       move also takes about 0.7 ns to settle at slow, longer than the run
       read after it, so the step came out 19 % low at typ and 27 % low at
       slow, where the run went through.
     - The start run holds a twin of the ring beside the moved copy and
       reads the step as the ratio of their rates from 0.8 to 1.7 ns after
       the move. The period before the move, and with it the ISF run and
       every noise source, is unchanged. The steps are 3.77e-5, 3.21e-5 and
       4.02e-5 at typ, slow and fast, and the run takes about 10 s of CPU
       against 5.
     - ``signoff sim signoff/whetgear.toml track --corner fast``, schematic
       (run track/track_fast), and the start run alone at each corner
       (track/start_check)

Tracking bandwidth
------------------

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Shown by
   * - Tracking bandwidth of 21.1 to 22.7 MHz against at most 5 MHz (open,
       three attempts)
     - The gain adaptation holds 35 sign changes in 64 cycles, so the loop
       runs at a linearised gain near 1.1, where successive errors tend to
       alternate. The ring's white FM
       (1.5e-15 s at typ) walks the phase by 3.9 ps rms a reference cycle. At
       5 MHz (a linearised gain of 0.31) with 8 to 9 ps of locked error, the
       proportional step comes to about 3.5 ps, which is under the walk, so
       the loop slews for whole windows.
     - Not fixed. Attempt 1: 14 changes in 64 gave 0.79 to 1.24 MHz at typ
       and 14.2 ps of random jitter. Attempt 2: 20 changes gave 2.43 to
       4.09 MHz and 9.42 ps at typ, and with the integral step at gain/32
       3.24 to 4.25 MHz and 8.88 ps at slow and 3.20 to 4.43 MHz and 10.24
       ps at fast. Both held runs of 32 equal signs in lock, so the lock
       detector's windows can't tell lock from a slew. Attempt 3: 22 changes
       with gain/32 gave 4.09 to 5.67 MHz at slow (8.11 ps) and up to
       5.69 MHz at fast, and 24 changes gave 5.27 to 7.33 MHz at typ. The
       adaptation is kept at 35. A bandwidth inside 2 to 5 MHz needs the
       ring's noise about 6 dB lower, with random jitter under 8 ps at slow.
     - model, ``noise_figures`` with the adaptation overridden, on the
       clean-clone run's plants at typ, slow and fast (run s12, bw.py)

Build
-----

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Shown by
   * - make netlists stopped on bias, ring_core and ring_dac once it took
       xschem's exit status (10), though their netlists had been written
     - The symbols of those three cells did not match their schematics:
       bias.sym gave its pins the directions iopin, ipin and opin, where a
       symbol takes inout, in and out, and ring_core.sym and ring_dac.sym
       listed each bit of a bus as a pin of its own where the schematic has
       one bus pin. The earlier ``|| true`` hid the status.
     - The three symbols were written again from their schematics' pins,
       with one pin for each bus. xschem then exits 0 on every cell, and the
       netlists are unchanged.
     - ``make netlists``, and xschem with ``-l`` on each cell (not committed)
