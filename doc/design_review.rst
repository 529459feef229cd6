Design review
=============

The plan was reviewed before design by reading it against the specification,
working concrete cases through it by hand. No circuit was simulated in that
review. A second reading of the plan found six more cases, listed after the
first twelve. Each row gives the failing case, its severity, the fix (or the
reason there is none), the test or run that covers it, and whether that
coverage has been run. "Not yet built" means the part or the run that would
cover the case does not exist yet; such cases stand in signoff/pending.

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
     - run (logic, loop at typ); model not yet built
   * - 2
     - Free-running 256-cycle monitor windows straddle a ratio change and
       flag a locked loop.
     - serious
     - Windows restart after each ratio or band write, straddling windows
       are discarded, and the monitor can only drop lock.
     - logic bench: ratio changes in lock, 2 % error at every N
     - not yet built
   * - 3
     - A fixed tracking gain gives 1.2 MHz of bandwidth with a noisy slow
       ring and over 5 MHz with a quiet one.
     - serious
     - The tracking gain is fractional through the delta-sigma and adapts
       from the sign-change rate at the loop delay.
     - logic testbench (loop gain held from 1.5 to 6 ps of jitter); model
       bandwidth rows
     - run (logic); model not yet built
   * - 4
     - At N = 16 a truncating search leaves more error than the fine range
       covers, and the loop hangs unlocked.
     - serious
     - 12-bit fine range of 12 %, band step of 4 %, a final neighbour
       comparison, the band move in every gear, a 20 us time-out.
     - osc bench overlap; model cold start at band edges; logic bench
       railing case
     - run (osc bench); search and model not yet built
   * - 5
     - A beta multiplier's current moves 1.7 to 3.4 times over temperature,
       so a ring with a fixed swing drifts by several percent.
     - serious
     - Swing reference is the bias current through rppd and the tail is a
       multiple of the same current, so f goes as 1/(R C).
     - osc bench at every corner; drift at a fixed code; model relock 10 K
       after the store
     - run (osc bench, drift at typ); model not yet built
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
     - run: 3.61 GHz at typ, missed at slow with 3.08 GHz (open);
       extraction not yet built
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
     - bias_ok built; sequencer not yet built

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
     - not yet built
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
     - run; met at typ and slow, missed at fast (four carries at band 0,
       about 0.1 of an LSB cell) and in every mismatch sample; open
   * - S4
     - A band move in service re-centres the fine code from two coarse
       counts and lands about 2 % off, where the relock gear cannot lock.
     - serious
     - To be built with the band move: restart from a frequency gear that
       captures the worst re-centring error.
     - model: drift through a band move at N = 16
     - not yet built
   * - S5
     - The cold-start frequency gear always exits after 16 cycles with up
       to 2 % left, which the frozen-integrator relock cannot remove.
     - serious
     - To be built with the cold start: a proportional gain above the
       worst search residual, an integral gain that removes it in about 60
       cycles, and an exit on recurring sign changes.
     - model: worst search residual at N = 16
     - not yet built
   * - S6
     - No run crosses low resistors with slow pMOS. The tail current rises
       as 1/R, and slow pMOS loads can run out of range at the top bands.
     - serious
     - Each block's shortest bench is run once at ss with bcs passives and
       ff with wcs, outside CI, with the slow-cold and fast-hot crossings.
     - ``make crossings``; results in the block documents
     - run: the ring, the dividers and the detector work at both; the
       slow and cold crossing misses 3.2 GHz at the top band, as slow does
