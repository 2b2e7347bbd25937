Design review
=============

The plan was reviewed before any design work by working concrete cases through it: headroom, range,
stability and start-up at the worst corner, the logic's sequences, the budgets and the CPU time of the
longest run. Each fault found is listed below with the fix taken into the plan and the test or run that
covers it. A case marked "not built" has its rule in the block's description and its part on the pending
list (signoff/pending). No requirement was eased.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - The slope bank was sized between the wrong corners. The capacitance needed is largest at 2.0 GHz
       on ff and smallest at 4.0 GHz on ss, so a bank spanning the other pair falls 10 to 35% short at
       4.0 GHz on ss, codes 5 and 6 swap and trim ends at the bank's end with the loop open.
     - high
     - 6-bit bank from 4.0 GHz at ss (least) to 2.0 GHz at ff (most), at least 3.3:1 with the fixed
       parasitics inside the minimum.
     - Partly built. The interpolator's block runs give 14.7 ps of span at ss, 4.0 GHz, code 0 (a sextant
       is 41.7 ps) and 128 ps at ff, 2.0 GHz, code 63 (83.3 ps needed), so the bank covers both ends
       (doc/blocks/interpolator.rst). The lock run prints the trim code with its distance from either
       end. The interpolator bench over corners and temperatures (inl_2g, inl_4g, monotonic) is not
       built yet.
   * - R2
     - With the divider free-running through band search, the loop closes with fb anywhere within 2 ns
       of ref, the TDC saturates and acquisition takes 450 to 680 cycles, past the lock time.
     - high
     - The divider restarts on a reference edge when the loop closes, and the loop runs at three times
       the gain for its first 64 cycles.
     - Built in the divider and the logic. The transistor lock run starts through the restart and
       checks the count of every fb period. The model's cold start over start phases (lock_time,
       every_n_locks) is not built yet.
   * - R3
     - Counting fb at N = 8 and a TDC gain from two-step alternations give a gain error of 25 to 35%, and a
       bandwidth of 5.2 to 6.0 MHz.
     - high
     - Count ckd (DCO/4) and measure the loop gain in place from TDC ramps with the filter held.
     - Not built (calibrations). The model bench rows bandwidth_low, bandwidth_high and peaking are
       pending.
   * - R4
     - A 64-cycle count of fb resolves one band step at 2.0 GHz, so band search can land where the preset
       needs fine code 35 to 37 of 31 and the loop never locks, with no fail bit.
     - high
     - Count ckd, which doubles the resolution at N = 8, and search with the fine code at mid-scale.
     - The lock run's block runs search the band at mid-scale fine code and fail if the preset falls
       outside the fine bank. The model's cold start at N = 8 and 9 (every_n_locks) is not built yet.
   * - R5
     - A select change landing between 307 and 358 degrees gives half-cell A a spurious edge, the XOR
       inverts and fb jumps 125 ps. After reset, whichever half-cell fires first owns the rising edges,
       so half of all resets lock 16 codes off.
     - high
     - Select changes land only between 240 and 300 degrees of phase k, and the toggle reset is released
       from the ring so half-cell A toggles first. The interpolator also derives half-cell B's flop from
       A's state and recombines with an XNOR, so out rises on A's edge from any start state.
     - The lock run prints clk_out's phase at code 0 from the transistors (107.7 ps, 155 degrees after
       ref at tt in CI's lock run); the model's figure to compare it with is not built yet. The select-move run of the
       phase mux (doc/blocks/phase_mux.rst) lost no edge, but the retiming misses the window for upward
       moves (see C2). The interpolator bench that steps every code both ways is not built yet.
   * - R6
     - One step every 4 cycles at 2.0 GHz makes the loop lag 4 to 8 TDC steps, so the sticky
       loss-of-lock flag sets on a legal phase write at N = 8.
     - high
     - One step every 8 cycles, each fed forward as a one-cycle fine-code kick worth T/32, and loss
       detection masked during a move and 64 cycles after.
     - Not built (sequencer). The logic bench case that moves 16 codes is pending.
   * - R7
     - The lock detector counts on ckr, so with the reference stopped lock stays asserted.
     - medium
     - A watchdog in the ckd domain drops lock and sets loss_of_lock after 64 ckd edges with no ckr edge.
     - Not built (sequencer). The logic bench case that stops the reference is pending.
   * - R8
     - A first-order sigma-delta at 250 MHz leaves 2 to 4 ps of jitter, not 0.8 ps.
     - medium
     - The sigma-delta runs at DCO/4 (ckd).
     - Built in the logic, with its mean checked within 1/256 of the word by the Icarus testbench
       (tests/rtl). The noise budget (jitter) is not built yet.
   * - R9
     - At the plan's own simulation rate the interpolator bench and all benches together need 98 to 145
       minutes on 8 cores, past the CI limit.
     - high
     - A CPU budget for every bench, each interpolator code a short run from the regulator's settled
       point, 3 seeds in CI with longer sweeps as make targets, and the lock run's CPU time measured.
     - CI prints its elapsed time. The lock run prints the CPU seconds of its block runs, its settling
       run and its transistor run (doc/datasheet.rst).
   * - R10
     - The lock-time table left out settling after the phase ramp, 25 to 82 cycles at 2.0 GHz.
     - medium
     - Settling budgeted with lock detection (100 cycles), and the ramp fed forward.
     - Not built (model bench, lock_time counts to the lock flag).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - C1
     - Slope trim cannot re-centre the loop between bank trials. At 2.0 GHz a bank change delays both
       compared positions by about 30 ps while they differ by only 12 ps, and at a quarter of the loop's
       bandwidth the loop moves only 3 to 5 ps in 64 cycles, so both positions read late, the
       alternating sum is zero and the slope ends wrong while the loop still locks.
     - high
     - After each bank change the loop re-centres on the TDC at normal gain (about 40 cycles) before the
       arbiter's signs are summed, which still fits the 10 us lock time.
     - Not built (calibrations, on the pending list). The trimmed slope is to be checked in the model.
   * - C2
     - Timing the select window from the old phase alone is wrong for downward moves. At 4.0 GHz, code 6
       to 5, the window lands in half-cell A's precharge for the new phase, which can miss a toggle and
       relock clk_out half a period off.
     - high
     - The window is timed from the earlier of the old and new phase: 240 to 300 degrees after the old
       phase moving up, after the new phase moving down.
     - Still open. The phase mux times each retiming flop from its own phase in that way, and a
       transistor run at tt, 4.0 GHz moved the select both ways with no lost or extra edge, landing
       downward moves at 274 degrees. The kit flip-flops' 56 to 64 ps clock-to-output delay is longer
       than a sextant, so upward moves land at 329 degrees and the window is not held over frequency and
       corner. Listed as select_window on the pending list.
