Design review
=============

The plan was reviewed before design by reading it against the specification,
working concrete cases through it by hand. No circuit was simulated in that
review. A second reading of the plan found six more cases, listed after the
first twelve, a review of the first loop found ten more, and a review after
the logic, model and corners work eight more. Each row gives
the failing case, its severity, the fix (or the reason there is none), the
test or run that covers it, and whether that coverage has been run. "Not yet
built" means the part or the run that would cover the case does not exist
yet; such cases stand in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
     - Status
   * - 1
     - A relock with exact codes and 5 ns of phase error winds the
       integrator up by about 280 fine steps before the first sign change,
       and tracking needs tens of microseconds to unwind it.
     - serious
     - The relock gear freezes the integrator and halves the proportional
       gain at each sign change, releasing a small integral gain at 8 steps
       or less. The cold-start gear exits only on a settled integrator.
     - logic testbench (relock gain and freeze); loop bench, relock from
       1 ns at typ; model relock at every ratio pair and corner
     - run (logic bench, loop at typ, model relock at every corner)
   * - 2
     - Free-running 256-cycle monitor windows straddle a ratio change and
       flag a locked loop.
     - serious
     - Windows restart after each ratio or band write, straddling windows
       are discarded, and the monitor can only drop lock.
     - logic bench: ratio changes in lock, 2 % error at every N
     - run (logic bench)
   * - 3
     - A fixed tracking gain gives 1.2 MHz of bandwidth with a noisy slow
       ring and over 5 MHz with a quiet one.
     - serious
     - The tracking gain is fractional through the delta-sigma and adapts
       from the sign-change rate at the loop delay.
     - logic testbench (loop gain held from 1.5 to 6 ps of jitter); model
       bandwidth rows
     - run (logic bench, model bandwidth rows)
   * - 4
     - At N = 16 a truncating search leaves more error than the fine range
       covers, and the loop hangs unlocked.
     - serious
     - 12-bit fine range of 12 %, band step of 4 %, a final neighbour
       comparison, the band move in every gear, a 20 us time-out.
     - osc bench overlap; model cold start at band edges; logic bench
       railing case
     - run (osc bench, logic bench, model cold start)
   * - 5
     - A beta multiplier's current moves 1.7 to 3.4 times over temperature,
       so a ring with a fixed swing drifts by several percent.
     - serious
     - Swing reference is the bias current through rppd and the tail is a
       multiple of the same current, so f goes as 1/(R C).
     - osc bench at every corner; drift at a fixed code; model relock 10 K
       after the store
     - run: the model bench reads -106, -147 and -83 ppm/K at typ, slow and
       fast at the N = 32 code, within 0.03 %/K, since the follower sinks
       are built from the tail unit's finger (+987 ppm/K at slow before);
       met
   * - 6
     - An 80-cycle transistor loop leaves no locked cycles, and three
       corners on one thread take 75 minutes.
     - serious
     - 100 cycles from preset codes and a 1 ns error, corners in parallel,
       a 20 ns slice timed first, the two-run form past 30 minutes.
     - loop bench CPU time (doc/loop.rst)
     - run
   * - 7
     - The top band reaches 4.0 GHz on the schematic, which extraction
       lowers below 3.2 GHz.
     - serious
     - Schematic band range 1.3 to 4.4 GHz, dividers rated to the ring's
       highest frequency.
     - osc bench f_high_ghz (end bands with their real loads) and
       divider_ok; extracted ring
     - run: 4.78, 3.94 and 5.90 GHz at typ, slow and fast on the
       extracted core (osc bench), dividers counting right at each
   * - 8
     - 11 fine bits at 5e-5 reach only 10 % and leave no margin for the
       spread of the fine gain.
     - serious
     - 12 bits with a step of 3e-5 to 7.5e-5, fine gain measured per band.
     - osc bench overlap_min_pct; fine carry bench
     - run
   * - 9
     - Inverting code drivers complement every bit, and the sense of the
       fine code was not stated.
     - minor
     - Non-inverting kit buffers; a higher band or fine code raises f.
     - osc bench dfdband_sign and dfdfine_sign; loop bench lock
     - run
   * - 10
     - A single-edge TSPC divider gives fb a 40/60 split at P = 5 or a
       terminal-count pulse at P = 8.
     - minor
     - fb duty of 40 to 60 % at every P.
     - tspc_div bench at every P and corner
     - run
   * - 11
     - A floating fine-DAC switch node follows the ring through its
       capacitor to over 1.32 V at power-up.
     - minor
     - A kit-resistor bleed on every switch node.
     - ring power-up bench in both supply orders at typ; crossings once
       outside CI
     - run
   * - 12
     - With vdd ahead of vcc a fixed start-up wait ends before the ring
       runs, the search ends at band 63 and cal_fail latches.
     - minor
     - bias_ok from the bias cell, a tap32 activity check and one retry.
     - logic bench: oscillator late
     - run (logic bench, sequencer cases)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
     - Status
   * - S1
     - At N = 16 with codes 0.78 % off the phase wraps every 128 cycles. A
       balance-only lock detector asserts lock on the slipping loop and
       never drops it.
     - serious
     - Every lock and loss-of-lock window must also hold a minimum number
       of sign changes.
     - logic testbench: lock refused on the slip over 2560 cycles, and
       dropped on it after lock; row false_lock_slip
     - run
   * - S2
     - Codes stored 60 K colder preload 1.8 % off. The relock gear halves
       its gain on each sign change and the integrator stays frozen, so it
       cannot pull in.
     - serious
     - To be built with the store: shift stored integrators by the drift
       seen at the active ratio, and keep an integral path through the
       halving gain.
     - model: relock with codes stored at the opposite temperature extreme
     - built (store with drift carry, logic bench); with the stall release
       of the relock gear the model relocks codes stored at the far
       temperature in 1450 ns at typ, 2290 ns at slow and 1420 ns at fast
       (clean-clone run), against 1000 ns, open
   * - S3
     - Follower-node and collector-node fine bits change relative weight
       with band, so the fine DAC can reverse at the carry between them.
     - serious
     - Every fine bit sits on a collector node, the least bits through a
       capacitive divider, so the weights scale together. The binary upper
       bits still reverse under the kit's cmim mismatch, so a segmented
       upper DAC is needed.
     - fine carry bench (summed collector capacitance at every carry, bands
       0, 32 and 63), rows fine_monotonic and fine_monotonic_mismatch
     - run: the unary upper segments of the split ring leave no reversed
       carry at any corner or in 10 mismatch samples; met
   * - S4
     - A band move in service re-centres the fine code from two coarse
       counts and lands about 2 % off, where the relock gear cannot lock.
     - serious
     - A band move restarts in the relock gear with its integrator released
       from the first cycle, which pulls in the re-centring error. A restart
       from the frequency gear, the first fix, captured the error but took
       1440 to 1580 ns because of the gear's 64-cycle window.
     - model: the ring drifting through a band move at N = 16,
       ``band_move_relock_ns`` against the relock limit of 1000 ns; logic
       bench case 10, lock within 100 cycles of the move without the
       frequency gear
     - run: 700 ns at typ, 750 ns at slow and 710 ns at fast in the model
       bench of the clean-clone run; the logic bench passes, met
   * - S5
     - The cold-start frequency gear always exits after 16 cycles with up
       to 2 % left, which the frozen-integrator relock cannot remove.
     - serious
     - To be built with the cold start: a proportional gain above the
       worst search residual, an integral gain that removes it in about 60
       cycles, and an exit on recurring sign changes.
     - model: cold start at N = 16 with the widest residual the search
       can leave, ``cold_start_residual_ns`` and one case of
       ``cold_start_ns``
     - run (logic bench cold start at every N passes); the widest residual
       starts within 6850, 6900 and 6910 ns at typ, slow and fast, and every
       case of ``cold_start_ns`` within 7460, 7310 and 7380 ns (clean-clone
       run), since a search that ends in band 0 or 63 presets the fine code
       from its count, met
   * - S6
     - No run crosses low resistors with slow pMOS. The tail current rises
       as 1/R, and slow pMOS loads can run out of range at the top bands.
     - serious
     - Each block's shortest bench is run once at ss with bcs passives and
       ff with wcs, outside CI, with the slow-cold and fast-hot crossings.
     - ``make crossings``; results in the block documents
     - run on the first ring: the ring, the dividers and the detector
       work at both; the slow and cold crossing missed 3.2 GHz at the top
       band, as slow did. Not rerun on the split ring

Review of the first loop
------------------------

The first transistor loop was read against its netlists and benches, with
short runs of single blocks. Findings 13 to 22 below came out of that
reading, and the plan was changed to follow them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
     - Status
   * - 13
     - The detector's threshold follows the difference between its input
       edges by about 0.37 ps per ps. At fast, fb from tspc_div's output
       stage is 10 ps slower than ref, and the lock run read a 3.5 ps
       offset.
     - serious
     - ref passes a copy of fb's last stage (inv_1, nand2_1, buf_4 and
       their wire loads) into the node ref_matched, and every detector
       bench and the settling run feed fb through the real stage.
     - bbpd_edge bench, row detector_edge_threshold (fb edges of 25 to
       45 ps against ref_matched, within 1 ps); lock run at fast
     - run: built, but the row detector_edge_threshold is missed (9.45, 17.57 and 3.94 ps largest threshold at typ, slow and fast, three attempts recorded, pending); the lock run at fast locks on the split ring (clean-clone run)
   * - 14
     - Band 63 at full fine reaches 3.08 GHz at slow on the schematic,
       against 3.2 GHz after extraction.
     - serious
     - The ring is split into ring_core and ring_dac. The loads are short rppd with pMOS whose gates are fed through resistors (active-inductor loads), the fine DAC is made of equal unary segments with minimum hv clamps, and the wire loads come from a floorplan of the core.
     - osc bench at every corner; the extracted core's row core_band_high
     - run: 3.93 GHz at slow on the extracted core (core and osc benches), rows core_band_high and band_top_margin (3.25 GHz) met
   * - 15
     - The lock run's deterministic jitter at fast was its own start step,
       not jitter.
     - serious
     - Deterministic jitter is taken from settled windows only, with the
       loop's mean phase trajectory removed.
     - pytest case on a signal with a known step and a known limit cycle
       (tests/test_measure.py)
     - run, passes
   * - 16
     - CI's osc bench ran its four long decks one after another and lost
       anchor runs to failed operating points, and the loop at fast took
       89 minutes.
     - serious
     - The osc bench runs its two anchor decks and two sweep decks side by side, one thread each, with an operating point that converges at the first option. The lock run continues its hold into the run and makes one fine correction, with the map scaled by the ring's own step from the reset code. The lock deck keeps trtol 7, and a run whose operating point falls back to a transient is stopped and retried with the next option set.
     - each bench's CPU time in doc/ci.rst; CI wall time in the closing
       note of every change
     - run: the last clean-clone run took 11.6 minutes of wall time and 78.4 CPU minutes; the loop bench 4.5, 4.3 and 5.3 CPU minutes at typ, slow and fast, the model bench 2.8 to 3.3 and osc 1.1 to 1.6, within the budgets of finding 27 (doc/ci.rst)
   * - 17
     - cml_div2.sp and outbuf.sp are driven from ideal sines through
       50 ohm, unlike the ring's followers.
     - minor
     - Not changed yet.
     - cml_div2 and outbuf benches
     - not built, pending (review_17_cml_bench_drive)
   * - 18
     - A resistor bleed on every unary segment of the fine DAC costs most
       of its tuning and about 20 % of the top band.
     - serious
     - The upper fine bits are 31 equal unary segments, each with its own switch and a minimum hv nMOS clamp (0.23 fF, against several fF for a bleed) that the vcc-domain hold line of ring_dac keeps on while vdd rises.
     - fine_carry bench; osc overlap; ring_powerup in both supply orders
     - run: no reversed carry at any corner or in 10 mismatch samples (fine_carry); the ring starts and hold releases in both supply orders; with the fine DAC's decoder in the synthesised logic, the largest lv voltage is 1.250, 1.193 and 1.307 V at typ, slow and fast in either supply order (clean-clone run), met
   * - 19
     - A preloaded relock with a frozen integrator stalls on any frequency
       offset above about 0.08 %, and a band move re-centred from a coarse
       count misses by 1 to 2 %.
     - serious
     - The integrator is released at the first sign change with a gain
       tied to the proportional gain, stored integrators carry the drift
       seen at the active ratio, and a band move restarts from the
       frequency gear.
     - model relock with codes stored at the opposite end of the
       temperature range; logic bench band move at N = 16
     - run: the logic bench passes its relock and band move cases; the model relocks codes stored at the far temperature within 1420 to 2290 ns (clean-clone run) with a release on a stall at a small gain rather than at the first sign change, which wound the integrator up on starts near half a period, pending
   * - 20
     - The cold-start frequency gear always exits after 16 cycles and would
       take about 14 us to pull in the worst search residual.
     - serious
     - A proportional step above the worst residual, an integral gain near
       8, and an exit on recurring sign changes.
     - model cold start at N = 16; logic bench cold start at every N
     - run: the logic bench passes cold start at every N, and the model cold start is 7.46, 7.31 and 7.38 us at typ, slow and fast (clean-clone run), met
   * - 21
     - At band 63 the band-move rule raises cal_fail in the fine code's
       top eighth.
     - serious
     - At band 0 and 63 no move is made, and cal_fail waits for the fine
       code's rail.
     - logic bench case at band 63; the loop at slow on the extracted core
     - run: the logic bench passes the band 63 case, and the loop at slow on the extracted core locks at N = 32 at band 53 (clean-clone run)
   * - 22
     - The detector's offset sigma was sampled at typ only.
     - minor
     - A project row of the detector's offset sigma at slow.
     - bbpd bench, 30 samples at slow, row detector_offset_sigma_slow
     - run: 2.54 ps at slow against 6.6 ps (schematic), met

Review after the logic, model and corners work
----------------------------------------------

The landed tree was run from a clean clone and read against its netlists,
benches, model and logic, with per-device .noise of the bias cell and model
runs on the plants of that run. Findings 23 to 25, 28 and 29 belong to later
work (the tracking bandwidth and the bias filter), and the rows that they
bear on (relock, bandwidth_high and the bias noise budget) stand in
signoff/pending until it is built. Finding 26 was taken with the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
     - Status
   * - 26
     - Extraction may take N = 32 away at slow: band 63 spans 3.30 to 3.74
       GHz over the fine code there, and about 14 fF a collector beyond the
       schematic's 5 fF of wire would bring its top to 3.2 GHz.
     - serious
     - One stage slice was drawn and extracted first. Its parasitics on the
       schematic's four stages gave 2.94 GHz, then 3.09 GHz with the rows'
       straps apart and the sinks' drains on Metal3, and the whole core
       3.108 and then 3.194 GHz. The follower sinks' own 27 fF on each output
       was the rest, and a cascode under each follower took it off the
       output (doc/failures.rst, Ring layout).
     - core bench at every corner, row core_band_high (signoff/ring_core.toml);
       the osc bench's band rows and band_top_margin on the extracted core
     - run: band 63 at fine 4095 reaches 3.93 GHz at slow on the extracted
       core (core bench), met
   * - 27
     - CI's time follows the host by up to five times: the same tree took
       52.6 minutes at landing and 82.5 minutes (549 CPU minutes) from a
       clean clone elsewhere, and 833 of the top's 1146 PSP instances never
       change state in the lock run.
     - serious
     - Each bench is budgeted by its CPU alone on an idle machine and by its
       time steps and Newton iterations. The fine DAC's decoder and the band
       decoders moved into the synthesised logic (1146 to 846 PSP instances),
       the lock run has one fine correction and ends at 170 ns in place of
       220, and the planted detector fault is judged by the short track bench.
     - each bench's CPU alone with its counts in doc/ci.rst; CI wall time in
       the closing note
     - run: on the schematic, longest bench alone the loop at fast, 4.3 CPU
       minutes against 12, and the whole clean-clone run 78.4 CPU minutes
       and 11.6 minutes of wall time, met; on the drawn core the clean-clone
       run took 220 CPU minutes and 37.3 minutes of wall time, with the
       extracted core's fingers folded, and the benches were not run alone,
       pending (budget_ci_cpu)
   * - 30
     - The crossings were not run on the split ring, and the Makefile ended
       the xschem and vlnggen commands with ``|| true``, so a failed netlist
       or library build went unnoticed until a later step.
     - minor
     - make netlists stops when xschem exits non-zero (it does on any pin
       mismatch between a cell's symbol and schematic, so the symbols of
       bias, ring_core and ring_dac were mended), and make verilator stops
       when vlnggen fails, reports a Verilator error or writes no library.
       The crossings stay open until the crossing run of the logic flow work.
     - make netlists and make verilator; make crossings
     - run: make netlists stopped on the pin mismatches of bias, ring_core
       and ring_dac before their symbols were mended, and make verilator on
       the Verilator error of a wrapper with a port over 64 bits; the
       crossings not run, pending (crossings_split_ring)
