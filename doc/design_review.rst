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
     - Built. The interpolator bench replays the logic's trim at every corner at -40 and 125 C and prints
       the code and its distance from either end of the bank (Interpolator bench in the datasheet). CI on
       9a5e902, nominal circuit at 4.0 GHz: codes 9, 11, 7, 8, 14 and 15 at tt, ss and ff, -40 and 125 C,
       7 to 15 codes from either end; development runs at 2.0 GHz gave 21, 16 and 31 at tt -40 C, ss 125 C
       and ff -40 C. The seeds and 2.0 GHz are `make interpolator-full`, not run (pending, inl_2g, inl_4g).
   * - R2
     - With the divider free-running through band search, the loop closes with fb anywhere within 2 ns
       of ref, the TDC saturates and acquisition takes 450 to 680 cycles, past the lock time.
     - high
     - The divider restarts on a reference edge when the loop closes, and the loop runs at three times
       the gain for its first 64 cycles.
     - Built. The divider restarts on a ckr edge and the logic closes at the wide gear for 64 updates. The
       Verilator logic bench's cold starts at every N at each corner's parameter set, and the model
       bench's cold starts at four start phases (lock_time, every_n_locks: 7.88 to 8.36 us at tt, ss and
       ff at -40 and 125 C in CI on e40064a; both rows met).
   * - R3
     - Counting fb at N = 8 and a TDC gain from two-step alternations give a gain error of 25 to 35%, and a
       bandwidth of 5.2 to 6.0 MHz.
     - high
     - Count ckd (DCO/4) and measure the loop gain in place from TDC ramps with the filter held.
     - Built. The logic counts ckd and measures the loop gain from TDC ramps with the filter held. The
       Verilator logic bench finds G within 4.2% of its target at every N and corner's set; the model
       bench gives the narrow gear 7.38 to 8.52 MHz after calibration at tt, ss and ff at -40 and 125 C
       in CI on e40064a (bandwidth rows met).
   * - R4
     - A 64-cycle count of fb resolves one band step at 2.0 GHz, so band search can land where the preset
       needs fine code 35 to 37 of 31 and the loop never locks, with no fail bit.
     - high
     - Count ckd, which doubles the resolution at N = 8, and search with the fine code at mid-scale.
     - Built. Band search counts ckd at mid-scale fine code; the Verilator logic bench checks the preset
       within 0.46 LSB of the model's true code at every N and fails a band search that ends at the
       bank's end with the fail bit set, the loop open and lock low (logic_cal_fail).
   * - R5
     - A select change landing between 307 and 358 degrees gives half-cell A a spurious edge, the XOR
       inverts and fb jumps 125 ps. After reset, whichever half-cell fires first owns the rising edges,
       so half of all resets lock 16 codes off.
     - high
     - Select changes land only between 240 and 300 degrees of phase k, and the toggle reset is released
       from the ring so half-cell A toggles first. The interpolator also derives half-cell B's flop from
       A's state and recombines with an XNOR, so out rises on A's edge from any start state.
     - Built. The phase mux lands every move 249 to 292 degrees after the earlier phase at every corner
       (phase_mux.window); the interpolator's reset case releases rst_n at six points and half-cell A acts
       first at every corner (interp_reset_ok in the lock bench); the transistor run checks the ring-to-fb
       delay against the block runs within 10 ps (delay_ok). The interpolator bench moves the select round
       the ring and back through every sextant crossing at 4.0 GHz, counts out's edges and checks that each
       move lands on the new phase, not half a period off (interpolator.monotonic_nominal): in CI on
       9a5e902 every move landed on its phase at every corner and temperature, and at ss, 125 C the move
       from phase 4 to 3 lost one rise of out (pending, select_move_edge).
   * - R6
     - One step every 4 cycles at 2.0 GHz makes the loop lag 4 to 8 TDC steps, so the sticky
       loss-of-lock flag sets on a legal phase write at N = 8.
     - high
     - One step every 8 cycles, each fed forward as a one-cycle fine-code kick worth T/32, and loss
       detection masked during a move and 64 cycles after.
     - Built in the logic. The Verilator logic bench moves 16 codes at N = 8 and 16 at each corner's set
       with loss_of_lock low (logic_bench).
   * - R7
     - The lock detector counts on ckr, so with the reference stopped lock stays asserted.
     - medium
     - A watchdog in the ckd domain drops lock and sets loss_of_lock after 64 ckd edges with no ckr edge.
     - Built in the logic. The Verilator logic bench stops the reference at each corner's set: lock falls
       and loss_of_lock sets after 67 ckd edges (logic_bench).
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
     - CI prints its elapsed time, and the lock and model benches print the CPU seconds of each part
       (doc/datasheet.rst, Simulation time).
   * - R10
     - The lock-time table left out settling after the phase ramp, 25 to 82 cycles at 2.0 GHz.
     - medium
     - Settling budgeted with lock detection (100 cycles), and the ramp fed forward.
     - Built. The model bench's and the logic bench's lock times count to the lock flag.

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
     - Built in the logic: after each bank change the loop re-centres on the TDC at the narrow gear for 16
       cycles, with the alternation running, before the arbiter's signs are summed. The Verilator logic
       bench ends slope trim within 1.95 codes of the ideal code at every N and corner's set.
   * - C2
     - Timing the select window from the old phase alone is wrong for downward moves. At 4.0 GHz, code 6
       to 5, the window lands in half-cell A's precharge for the new phase, which can miss a toggle and
       relock clk_out half a period off.
     - high
     - The window is timed from the earlier of the old and new phase: 240 to 300 degrees after the old
       phase moving up, after the new phase moving down.
     - Built. The phase mux times both bits of a move from the same ring edge after the earlier of the old
       and new phase, with its own flip-flops: every move lands 249 to 292 degrees after it at 2.0 and
       4.0 GHz at every corner (doc/blocks/phase_mux.rst). The interpolator bench steps every crossing's
       select move both ways through the mux's own retiming and counts out's edges (monotonic_nominal).

Review of the first loop
------------------------

The landed loop was read as a designer reads it at a review: every netlist, the lock run's decks and
waveforms at tt and CI's log. "Built" means the fix is in the design and the named test or run exists and
runs in CI unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - L1
     - The loop had not locked on transistors. The ring ran 1.33% fast against a preset from estimated
       phase loads, fb was one ring period wide, so once fb was more than about 150 ps early the TDC read
       it as late and the error grew from 180 to 590 ps while the lock decision accepted the first
       correction's sign.
     - high
     - fb stays high for about half the count. Band, fine preset and Kdco come from open-loop counts of
       the IP's own deck at fine codes 2 and 30, interpolated in period. The transistor run starts in lock:
       a pre-run of the same deck finds the first fb edge and a reference phase step puts fb 5.5 TDC steps
       early at the first sample. loop.locked needs the count, the sign, every reading inside the chain,
       a shrinking error and the ring-to-fb delay.
     - Built. The lock bench at tt, ss and ff (lock_typical, lock_corners); the TDC range case from
       plus to minus 2 ns beside the lock bench's block runs at every corner (tdc_range_ok,
       doc/blocks/tdc.rst).
   * - L2
     - The reference spur came from the settling run's stand-in oscillator, not from transistors.
     - high
     - The spur is taken from the phase of clk_out's edges at the spine's end over the transistor run's
       last 8 reference cycles (pyrstep.measure.edge_spur_dbc).
     - Built. The lock bench at every corner (ref_spur).
   * - L3
     - The lock bench at tt took 81 CPU minutes with a 2 ps step forced by the extracted kit flip-flops on
       ring-clocked paths, so three corners and the other benches would not fit CI.
     - high
     - The phase mux and the interpolator clock the ring with their own flip-flops; each part of the lock
       run prints its CPU seconds; the pre-run, the transistor run and the settling run go side by side.
     - Built. The lock bench prints cpu_blocks_s, cpu_counts_s, cpu_prerun_s, cpu_settle_s,
       cpu_transistor_s and cpu_model_s; CI prints its elapsed time (doc/datasheet.rst).
   * - L4
     - With 1 fF on ckr and ckd the logic left reset early and the sigma-delta kept its reset word.
     - medium
     - Cause confirmed: the bridges' band from 0.45 to 0.55 vdd reads as unknown, and 0 to x and x to 1
       are both rising edges, so a slow edge clocks the logic twice. With 50 ps edges and the old band the
       loop closed on the third ckr edge instead of the sixth and the fine code stayed at 16 ones. The
       bridges now have one threshold at vdd/2 and the 1 fF loads are back on ckr and ckd.
     - Built. python/tests/test_lockrun.py, test_slow_clock_edge_counts_once (50 ps edges through the lock
       decks' bridges: loop closed on the sixth edge, the preset 16.5 dithered between 16 and 17 ones).
   * - L5
     - The filter's gains were compile-time constants for tt at N = 16.
     - medium
     - Kp and Ki of both gears are registers, with a bit that skips the wide gear. The calibration in
       the start-up logic loads them; the lock bench loads them from the in-situ Kdco and TDC step at the
       corner.
     - Built. The Icarus loop bench (narrow-only case), the Verilator logic bench at each corner's
       parameter set (logic_bench), and the model bench in CI at tt, ss and ff at -40 and 125 C: the
       calibration loads the gains and the narrow gear lands at 7.38 to 8.52 MHz over N = 8 to 16
       (bandwidth_low, bandwidth_high, bandwidth_limit, peaking met).
   * - L6
     - The arbiter's threshold depended on its previous decision.
     - medium
     - Cause: the NAND latch loaded the sense amplifier's two outputs unequally by the state it held
       (0.154 against 0.056 fF). Each output now drives an identical inverter into a NOR latch, so both see
       0.089 fF whatever is stored.
     - Built. The arbiter memory case beside the lock bench's block runs at every corner (arbiter_memory_ps):
       -0.12, -0.00 and -0.03 ps at tt, ss and ff in its own runs with breakpoints every 2 ps
       (doc/blocks/arbiter.rst).
   * - L7
     - The kit flip-flops' 56 to 64 ps made an upward select move land 329 degrees after the new phase.
     - medium
     - The phase mux retimes with its own flip-flops from the earlier of the old and new phase.
     - Built. Upward moves land 262 to 292 degrees and downward moves 262 to 291 at 4.0 GHz at tt, ss and
       ff (phase_mux.window, doc/blocks/phase_mux.rst). The interpolator bench steps every crossing's select
       move both ways and counts out's edges at every corner and temperature (monotonic_nominal in CI).
   * - L8
     - At the narrow gain the settling run hunted by one TDC step, the lock threshold.
     - medium
     - Cause, found in the model: the arbiter sits on the TDC's 8/9 riser, so code 9 read +1.0 step and
       +0.5 could never occur, and every cycle with fb just early read the threshold. The decode now reads
       each code at the middle of its step (2 ones - 17 half steps), so a held loop reads plus or minus
       half a step; the arbiter's sign serves slope trim alone.
     - Built. The model's hold study (doc/model.rst); the settling run's worst hold reading at every
       corner (hold_worst_steps).

The revised plan, reviewed again
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - D1
     - Interpolating the fine preset in frequency lands 0.9 LSB off at 4.0 GHz, 3.3 TDC steps of drift a
       cycle.
     - high
     - Interpolation in period in the lock bench's presets, the Kdco calibration, the settling run's
       stand-in and the model; one more count at the preset's nearest whole code must leave under 0.1 LSB.
     - Built. python/tests/test_lockrun.py (period against frequency interpolation); the lock bench prints
       residual_lsb at every corner and loop.locked needs it; the Verilator logic bench checks the
       preset against the model's true code.
   * - D2
     - The lock bench's first budget could not close.
     - high
     - Budgets from measured parts, runs side by side, CPU printed by part.
     - Built, over budget. The lock bench prints each part's CPU seconds: 9470, 8960 and 10088 s at tt,
       ss and ff in CI on e40064a against about 4200, and CI took 6583 s against 55 to 60 minutes (pending,
       lock_budget and ci_time).
   * - D3
     - Starting the transistor run in lock hid a toggle parity flipped at reset.
     - high
     - The transistor run releases the interpolator's reset as the IP does and checks the ring-to-fb delay
       against the interpolator and divider block runs' code-0 delay within 10 ps; the interpolator's reset
       case releases rst_n at six points across a ring period.
     - Built. delay_ok in the lock bench at every corner; interp_reset_ok beside its block runs at every
       corner.
   * - D4
     - The first work order's parts depended on later ones.
     - medium
     - Gain registers first, then the lock repairs, then the start-up logic, then the model.
     - The order was followed.
   * - D5
     - The logic bench could run on stale model parameters.
     - medium
     - The model bench prints how far its fresh fit lies from the committed set of its corner; the sets
       are regenerated by a make target and say so in their first line.
     - Built. `make params` writes each corner's set from the model bench's fit at that corner's own
       temperature (tt 25 C, ss 125 C, ff -40 C; regenerated on d061df3). In CI on e40064a the bench's
       fit_distance_pct is 0 at ss, 125 C and ff, -40 C, and 10.5 to 62.7% at the other temperatures,
       where the TDC's zero and the ring's period move.
   * - D6
     - The first loop's wide gear reached 33 to 38 MHz with 6 to 15 dB of peaking.
     - medium
     - Wide gear G = 0.20 with Ki/Kp = 1/32; narrow target G by the latency at each N.
     - Built in the logic and pyrstep.cosim.loop_gains. The model bench in CI on a90e730, at tt, ss and
       ff at -40 and 125 C: narrow gear 7.38 to 8.52 MHz, wide gear at most 18.92 MHz, peaking at most
       1.67 dB over N = 8 to 16 (bandwidth_low, bandwidth_high, bandwidth_limit, peaking met).

Found while building
--------------------

Cases found after the second review, by runs of the build. Each changes a part of the plan (the architecture
document's section named in the row) and says why.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - B1
     - Slope trim by summed arbiter signs (Architecture, Start-up, step 5) read nothing when the quarter-gain
       sign loop let the centre drift off the arbiter's threshold: on the model bench's ss fit, after n_div
       moved from 12 to 16, fb drifted 8 ps late through a decision's 48 cycles, both positions read late in
       39 of them, and the trim ended at 7 against 9.24.
     - medium
     - The decision sums the TDC's multi-bit error at tap 16 minus that at tap 0 on phase k + 1, 12 readings
       each with the same mean time, so a drift cancels; a zero sum keeps the bit. The loop still runs on
       the arbiter's sign at a quarter of the bandwidth while the readings are taken.
     - Built. The logic bench's ndiv_change case on the ss set (trim 9 against 9.24); Icarus tests of the
       sequencer alone against a plant with an off-centre offset, a drift and a sawtooth
       (python/tests/test_sequencer_trim.py), where the earlier sum ends 2 to 3 codes off.
   * - B2
     - The IP's deck aborted at ff, -40 C, with a 2 ps step: the output buffer's and the TDC's dummy last
       stages drove only their wire loads and overshot the supply within a step.
     - high
     - Each dummy stage drives the load of the stage it copies: 120 fF on the buffer's, 1 fF on the TDC's.
     - Built. The lock bench at ff runs its counts, pre-run and transistor run at a 2 ps step and locks
       (CI on e40064a: spur -53.6 dBc, model within 16.4%); Design failures.
   * - B3
     - Lock from reset took 10.03 us at phase code 22 (tt fits, N = 8): the ramp from code 6 stepped every 8
       cycles.
     - medium
     - The ramp after calibration steps every 4 cycles.
     - Built. Model bench cold starts at codes 0 and 22 (lock_time, lock_time_far_code).
   * - B4
     - The datasheet gave no tracking range after calibration and did not say that loss_of_lock stays low when
       the fail bit opens the loop.
     - low
     - Both stated in the datasheet and the logic page.
     - Documents; ring laws of the model bench's fits at -40 and 125 C.

Review of the lock at three corners
-----------------------------------

The landing that locked the loop at tt, ss and ff was read as a designer reads it: every netlist, the
lock decks, the lock transient at the three corners, the pending list and the model's calibration from
reset. The IP's count deck was run at several time steps and the model's start-up with its oscillator
moved from the fitted set.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - N1
     - The sign-off cost twice what it needed with half the rows still to come. CI took 2991 s on a
       quiet machine and 6304 and 6583 s on the project's own; the lock bench stepped at 2 ps, simulated
       the first 22 ns twice (pre-run and transistor run) and counted 16 ns for a slow rise of the
       ring's period that was never traced.
     - high
     - The largest step at which each corner's decks run (4, 5 and 2.5 ps at tt, ss and ff), one
       closed-loop run in place of three runs, counts of 4 ns once the slow rise was traced to the
       count deck's start, the spare mux drivers loaded, and block runs that overlap the counts.
     - Partly built. Every ngspice run writes a profile (CPU seconds, simulated time, accepted and
       rejected points, largest step, devices and nodes; `python3 -m pyrstep.profile DIR` tabulates
       them), and the datasheet's Simulation time section gives the lock bench at tt before and after,
       side by side in one session. The loop bench now steps at 4, 5 and 2.5 ps, counts for 4 ns and
       runs one closed-loop run, but it costs about what the two-run bench cost (1.03 times at tt), because
       the run needs 60 to 80 reference cycles to settle from a 30 ps start at the narrow gain, and ff
       aborts above 2.5 ps for a numerical reason in the simulator (pending, lock_budget and ci_time).
   * - N2
     - The settling run stood in the phase mux and interpolator with one fitted delay (a B-source), which
       the specification does not allow between analog blocks.
     - high
     - One closed-loop run (P1) whose decks hold no behavioural, controlled, line, switch or XSPICE
       element other than the logic's bridges and d_cosim instance.
     - Built. The loop bench is the closed-loop run, and the settling deck with its B-sources is
       withdrawn. closedloop.checked_deck refuses a deck with such an element before it runs, and
       python/tests/test_lock_decks.py reads the lock decks and the IP's netlists and plants each kind of
       element to show it is caught.
   * - N3
     - Start-up fails when the oscillator differs slightly from its fit: at ss, N = 10, with the period
       0.8 ps longer than the committed set, calibration ends without a fail and lock never rises.
     - high
     - Find the step that loses the loop and fix it in the logic; a fine word that reaches the end of its
       bank after calibration sets the fail bit.
     - Built. The loop was lost in lock detection: near an integer word each slow step of the
       sigma-delta moves fb by 1.25 TDC steps at ss, so 64 clean readings never came. Lock detection now
       lets a 1.5-step reading pass for 8 cycles after a slow step, and an integral at either end of the
       bank sets the fail bit (Design failures). The logic bench's robust cases (period law times 0.99,
       0.997, 1.003 and 1.01, Kdco times 0.75 and 1.25, N = 8, 10, 12 and 16, each corner's set, and the
       review's case) end as they should in 81 of 81 (logic.robust_ok); a sweep of the period from -2 to
       +2 ps in 0.1 ps steps at N = 8 to 16 locked 1107 of 1107 starts, against 3 misses at ss before.
   * - N4
     - The model's agreement with the transistors was thin: 19.1% at ss against 20, and through the two
       end counts alone 47%.
     - medium
     - Find the term cycle by cycle and fix the model or its fit, aiming under 10% at every corner; add a
       comparison on a frequency step.
     - Partly built. The model runs at the transistor run's own gain codes (Design failures). Compared
       cycle by cycle at ss, two terms were traced to the simulator and mended in the lock decks: the TDC
       read up to a step low in the loop (undamped trapezoidal method at a 5 ps step), and the ring ran
       0.06 LSB fast of its count (the logic's bridges shorten the step). model_agreement at ss went from
       67.2% (CI on 079b663) to 31.4% in a development run of the loop bench at ss and 35.4% in CI on
       b262139 (14.8% at tt and 10.6% at ff), where a ring offset of about 0.05 ps a period is not traced and moves the sigma-delta's
       7.8 ps code steps by a cycle (doc/model.rst, Agreement with the closed-loop run; pending,
       model_agreement). The frequency-step comparison is built (make frequency-step) and not yet run
       (pending, frequency_step).
   * - N5
     - In one or two of twelve select moves both retimed bits change inside the window and both phases
       drive the mux trees for a ring period.
     - medium
     - Break before make in the select move, or show from the interpolator bench's edges that no output
       edge moves by more than 0.1% of the period.
     - Measured from the interpolator bench's edges, with the select moved round the ring and back at
       4.0 GHz: the farthest of any rise from both the old and the new phase's grid (interpolator.overlap_pct)
       is 6.4 to 8.0% of the period at every corner and temperature in CI on 9a5e902, against 0.1%. Every
       move lands on the new phase. Not mended (pending, mux_overlap): the
       measure does not tell the overlap from the half-cell's own transition, and the break-before-make
       move is not built.
   * - N6
     - Slope trim no longer decides by the arbiter's sign (B1), and the sequencer keeps an unread arbiter
       input.
     - low
     - Bring the arbiter's sign back with B1's drift case passing, or record the departure in the change
       note; remove the unread input.
     - Built as a departure in the change note. With the arbiter's signs summed in the TDC's place the
       ss cold start at N = 11 and the ss reset in mid-calibration end 2.22 and 2.24 codes from the
       ideal, past the logic bench's 2. The sequencer's arbiter input and its waiver are removed; the
       logic bench's ndiv_change case passes.
   * - N7
     - The lock decks were f-strings inside the lock run's Python, so they could not be opened and run
       as decks.
     - low
     - The lock decks move to benches/ with @FIELD@ slots.
     - Built: benches/lock_count.sp and benches/lock_loop.sp, filled by closedloop.fill, which refuses a
       slot left open or a field the deck lacks. The two-run method's decks are withdrawn with it.

The revised plan, reviewed once more
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - P1
     - A settling run with the mux, interpolator and regulator on transistors costs as much as the whole
       closed loop, so the two-run method would save nothing.
     - high
     - One closed-loop run of the whole IP on transistors from the in-situ presets, the fine word
       corrected by the residual count, a start error of at least 30 ps, run until settled within one
       TDC step and held for 16 cycles. It replaces the settling run, the pre-run and the ten-cycle
       transistor run.
     - Built (python/pyrstep/closedloop.py, the loop bench). In CI it locks at tt, ss and ff and gives
       the lock, spur, power and model rows; the model is missed at ss (N4), and the run costs more than
       its budget (N1).
   * - P2
     - The interpolator bench cannot measure 32 codes within its budget with the ring on transistors.
     - high
     - Each code from a settled point; the phases from the ring or from sources replaying a short ring
       run; a probe of one pair sets the bench's plan.
     - Built with replayed phases: each phase's crossings and edge times from a ring run in its real loads
       with the circuit's own draws (python/pyrstep/interpbench.py). The probe's cost is far over the
       budget (pending, interpolator_budget).
   * - P3
     - CI's time was set for the wrong machine, and the fault budget was short.
     - high
     - Budgets set so that CI lands on a machine twice as slow as a quiet one.
     - Partly built. CI prints its elapsed time and each bench its CPU seconds; the model bench runs one
       worker a corner and the tests run beside the sign-off, so the lock bench keeps more of the cores.
       The budgets are not met (pending, lock_budget and ci_time).
   * - P4
     - A fail bit at the bank's end would trip on the band search's one-sided result at N = 8.
     - medium
     - Band search also counts band b + 1 and keeps the nearer; the bank's end is judged on the integral
       path without the phase-move kick.
     - Built. Band search counts the neighbour across 16 N of its last band and keeps the nearer; the
       fail bit reads the integral path, which leaves out the phase move's kick. The logic bench's edge
       cases at N = 8 (fine step 1.0 and 0.75 of the set's, then 16 codes up) lock at every corner with
       presets 14.7 to 15.5, and its bank_end case ends failed with lock low. At ff with the fine step at
       0.75 a count at its worst phase can still leave the preset 15.1 codes from mid-scale, outside
       codes 4 to 28 (pending, preset_bound).
   * - P5
     - Placing the first fb from block runs could miss the TDC's window by 2 steps or more.
     - medium
     - No placement from block runs: the closed-loop run reads its own start error.
     - Built. The closed-loop run's control block measures fb's first rise after the restart and places
       ref's closing edge 34 ps after it, less the TDC's zero; the start error is read again from the
       run's edges and must be at least 30 ps (start_ok), +34.0 ps at every corner in CI.

Review of the closed-loop lock
------------------------------

Each finding of this review (S1 to S8) and of the plan's review that followed it (T1 to T5) stands below
with the test or run that covers it, and whether that exists yet. Figures marked CI come from `.ci/run` on
a clean clone of 27dec1b, whose lock figures the run of 962ab4d repeats (Simulation time in the datasheet).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - S2
     - The oscillator's quantum (one fine code held for one ckd period, as seen in fb) was as large as the
       TDC's step: 4.7, 7.5 to 7.8 and 2.8 ps at tt, ss and ff against steps of 4.77, 6.25 and 3.86 ps. A
       first-order modulator at a word near an integer turns it into a sawtooth whose tone lies inside the
       jitter band (about -34.6 dBc at tt, open loop).
     - high
     - ckd, the counter's and the modulator's clock, at DCO / 2 and a fine unit of two thirds of the first
       one (1.45 fF with 2-fin switches), chosen on the model (Oscillator quantum in the model's page).
     - Built. The model bench prints model.quantum_ratio and model.tone_dbc at every corner and
       temperature against the project's goal of 0.5 (goal spec.quantum). Lock detection's excuse for a
       reading of 1.5 steps after a slow step of the modulator is removed with the modulator's strobe
       (Phase ramp and lock, logic page).
   * - S4
     - The closed-loop run's length was a loop figure that nobody designed: from a 34 ps start the narrow
       loop returned through its 48-cycle zero and settled only 224 to 240 ns after the close at tt and ff.
     - medium
     - The narrow zero at Ki/Kp = 1/96 with the target G 9% higher (8.9 to 9.0 MHz and 0.52 to 0.62 dB in
       the discrete linear loop at the nominal G).
     - Built. The model bench prints model.settle_cycles at every corner and temperature against the goal
       of 20 cycles (goal spec.settling); the lock bench prints settle_ns.
   * - T1
     - Neither a fine unit of half the size nor the modulator at DCO / 2 alone brings the quantum under half a
       step at ss, and halving the unit pushes the preset out of codes 4 to 28 (22.6 codes at ff, N = 8).
     - high
     - Two rules, the quantum at most half a TDC step and half a band step plus one band-search count under
       12 fine codes; the last band decision and the extra count over 128 cycles; the sequencer's counts,
       windows, kick, first gains and loop-gain ramp offset reworked for the new ckd and unit.
     - Built. model.preset_codes at every corner and temperature (goal spec.preset_reach); the logic
       bench's band-edge cold starts at N = 8 with the target 0.55, 0.70 and 0.95 of a band step above
       mid-scale over 16 start delays of the ring, at each corner's set (band_edge_ok).
   * - T2
     - The first gains assumed a TDC step of 5.0 ps, so at ff, N = 8, the wide gear ran above 25 MHz before
       the loop gain was measured.
     - high
     - The first gains take the step as Tref / 1080 (3.7 ps), the smallest of any corner and temperature.
     - Built. model.first_gear_bw_mhz at every corner and temperature (goal spec.first_gear); the logic
       bench's case at ff, N = 8, with the count at fine code 30 one count short (first_gear_bw_mhz_ff).
   * - T4
     - A goal of 40 cycles for the settling left the closed-loop run at 224 to 240 ns at tt and ff.
     - medium
     - The zero of S4, and the goal of 20 cycles.
     - Built. model.settle_cycles (goal spec.settling); the lock bench's settle_ns and CPU seconds at tt,
       ss and ff.
   * - S1
     - model_agreement, once met, read 35.4% at ss from the closed-loop run and went back on the pending
       list; the ring ran about 0.05 ps a period fast of its counted law in the loop, not traced.
     - high
     - S2's smaller quantum; the loop's gain fitted from the run's own edges (T5). The drift, traced in
       the loop's own deck with the logic holding the word at ss (gains of zero): 0.009 to 0.020 ps a
       period fast of the counted law at words 12.0 to 13.0, 0.15 to 0.32 ps a reference cycle, where the
       earlier trace read 0.05 ps; the fine bank's switching, driven as the logic drives it, moves the
       ring by 0.006 ps a period and is not its cause. At whole codes the count deck reads 0.020 and 0.011
       ps slower than the loop's deck, not traced further (the model's page, Agreement with the
       closed-loop run).
     - Built. model_agreement met at every corner and off the pending list (lock bench, CI: 10.6, 16.3 and 3.5% at
       tt, ss and ff); the zero-gain runs are development runs, recorded in the model's page.
   * - S3
     - CI had no room for the benches still to come: 4496 s on a quiet 8-core machine and 6537 s on
       another; the closed-loop run at ff stepped at 2.5 ps.
     - high
     - The closed-loop run holds 16 cycles and no longer; the block cases, the model bench and the tests
       start niced so the lock bench's chain has the cores first. ff at 4 ps: a supply ramp with a
       corner every 1 ps, rshunt 1e10, 1e9 and 1e8 ohm, and a start from saved node voltages all still
       abort (Design failures).
     - Built in part. CI prints its elapsed time and CPU seconds (CI: 4854 s and 22,750 CPU s on 27dec1b, 4669 s and 22,817 CPU s on 962ab4d with the oscillator and buffer benches added); lock_budget and
       ci_time stay on the pending list with their figures and attempts. On four cores CI took 5070 s and
       ended SIGNOFF FAIL (T3; pending, ci_four_cores).
   * - S5
     - The frequency-step comparison was built and never run.
     - medium
     - Run at tt; the figure is in the model's page.
     - Run (make frequency-step, development run, schematic and model): step_model_error_pct 28.4% of the run's 12.1 ps swing at tt (build/dev/fstep_tt).
   * - S6
     - Slope trim and the preset lose accuracy as the oscillator's period moves away from the fit.
     - low
     - Cases further out in the logic bench.
     - Not built; it comes with a later change and stands here until then.
   * - S7
     - The lock decks kept every node of the whole IP in memory (6.5 GB at ff about 260 ns in).
     - medium
     - The lock decks and the counts save only the vectors they read (.save), and every ngspice run's
       profile carries its peak memory (rusage).
     - Built. loop.loop_peak_mb in the lock bench, and the simulation-time table (CI: 114, 101 and 141 MB at tt, ss
       and ff, with the fine bank's 32 bits saved for the gain fit).
   * - S8
     - make setup installed with pip into the system Python, which PEP 668 refuses.
     - medium
     - make setup makes a virtual environment under build/venv and installs into it; the Makefile and
       .ci/run put its bin first on the path.
     - Built. make setup and the measurement tests ran with PATH=/usr/local/bin:/usr/bin:/bin and an
       empty HOME (Python 3.13 of the system, a copy of the tree with this change).
   * - T3
     - The budget table did not add up and could not land on a slower machine.
     - high
     - The architecture's budgets: CI at most 350 CPU minutes and 55 minutes on a quiet 8-core machine,
       the closed-loop run at most 27 CPU minutes a corner; the README says CI needs 8 cores.
     - Built in part. .ci/run prints its elapsed time and CPU seconds; the budgets are not met yet
       (pending, lock_budget and ci_time). On four cores CI ended SIGNOFF FAIL, the model bench at tt and
       -40 C past its 60-minute limit, in 5070 s (datasheet, Simulation time; pending, ci_four_cores).
   * - T5
     - The comparison could not tell a wrong gain from the drift.
     - medium
     - The lock bench fits the loop's gain from the run's own edges and the code that the fine bank held
       over each fb interval, and holds it within 10% of the model's (goals spec.loop_gain_low and
       spec.loop_gain_high). The fit on the filter's word, printed beside it, carries the modulator's
       quantization, which set it about 10% apart (Design failures).
     - Built. python/tests/test_gaincase.py on the recorded ss table with the held codes finds the fitted
       model inside the goal (1.017) and the models with Kdco at 0.75 and 1.25 outside it, and on the
       recorded tt table does the same for the word's fit. CI: 0.931, 1.017 and 0.960 at tt, ss and ff (the word's fit
       0.939, 1.106 and 0.968).

Review of the block benches
---------------------------

Each finding of the review of the oscillator and buffer benches (U1 to U5) and of the plan's review that
followed it (V1 to V4) stands below with the test or run that covers it, and whether that exists yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - U1
     - CI's longest chain, the closed-loop run at ff, started 18.1 minutes in behind the oscillator's runs.
     - high
     - The locked limits list the closed-loop rows first; no change may take CI past 80 minutes on a quiet
       machine.
     - Built: the limits copied again. `.ci/run` prints the minute each closed-loop run starts and when
       the sign-off ends: in CI on 9a5e902 ff's closed-loop run started 4.1 minutes in and CI took 58.5
       minutes (Simulation time in the datasheet).
   * - U2
     - The faults still to come would run CI past the landing limit.
     - high
     - The model bench within 200 CPU seconds a pair, every fault aimed at a short bench.
     - Not built (pending, noise_budget and the faults).
   * - U3
     - The interpolator bench as planned costs up to twenty times its budget; the cold block deck rejected
       one point in six.
     - medium
     - Find the rejections' cause, probe one pair, each frequency and seed's codes in one ngspice process.
     - Built. The rejections came from the divider load's power-up at -40 C, not the interpolator (Design
       failures); the bench loads out with the divider's clock pins. The bench prints its CPU seconds by
       part and a code; the probe and CI put it far over 15 CPU minutes a pair (pending, interpolator_budget).
   * - U4
     - ckd was to be timed at 2 GHz, but its counter must count at 3.
     - medium
     - The flow times the ckd domain at 333 ps.
     - Not built (pending, flow).
   * - U5
     - The model is compared with the transistors at one operating point only.
     - medium
     - A make target runs the lock bench at ss at 3.0 GHz, N = 12 and at 2.0 GHz, N = 8.
     - Not built.
   * - V1
     - The noise budget alone can cost more than the model bench's 200 CPU seconds.
     - high
     - Probe the budget's parts at tt, -40 C before building it.
     - Not built (pending, noise_budget).
   * - V2
     - Code runs started from the regulator's unloaded DC point read every edge on a sagging vstart.
     - high
     - Every read waits until vstart's two-period mean moved less than 0.1 mV in the last period, else the
       circuit fails; code 0 read from a second start state must agree within 0.05% of the period.
     - Built (interpbench.settled_vstart, settle_time and holds_from, with tests). Every read prints vstart
       and its move; the holds come from settles measured in each frequency's first run. Code 0 read again
       at the end of the nominal circuit's run, from code 16's state, agrees within 0.005 to 0.038% of the
       period at every corner and temperature (interpolator.start_state_pct, CI on 9a5e902).
   * - V3
     - With the lock rows first, three lock chains contend for the cores.
     - high
     - The tt and ss chains and the tests yield the cores to ff's chain until its closed-loop run starts.
     - Built: the lock bench at tt and ss starts its block runs and counts niced and its closed-loop run
       at the bench's own niceness (closedloop.LONGEST_CHAIN, spice.in_foreground); the tests start niced.
       `.ci/run` prints the minute each closed-loop run starts: 4.1, 11.1 and 12.6 at ff, ss and tt in CI
       on 9a5e902.
   * - V4
     - Slope trim lands up to a whole bank step off, and the plan had no INL budget.
     - medium
     - The bench replays the logic's decisions; a last decision between the search's result and its
       neighbour closes the residual.
     - Built in the logic and the bench: the sequencer's last decision by the sign of the two sums' total
       (doc/blocks/logic.rst), the logic bench's trim_above case at 0.9 of a step and its trim_edge sweep,
       and the bench's search code, logic's code, nearest code, residual and distance from the bank's ends.
       The residual lies within half a step by construction, not a quarter: 0.00 to 0.44 steps in CI on
       9a5e902 (pending, trim_quarter_step).
