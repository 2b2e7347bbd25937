Design failures
===============

Each failure met while the loop was built, with its cause and fix. Failures inside one block are on
that block's page under doc/blocks/.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - No DC operating point for decks with kit flip-flops, TSPC stages or a stopped ring
     - Dynamic nodes of the TSPC flip-flops, the off-switch plates of the stopped oscillator and the
       extracted kit flip-flops have no defined DC state, so gmin and source stepping fail (after about
       500 CPU seconds for the whole IP).
     - Every transient deck starts with `uic` from all nodes at 0 V and ramps its supply, and the
       oscillator stays stopped by en until the logic releases it.
   * - Transients abort with 'timestep too small' around edges
     - With the extracted kit cells on ASAP7 a step of more than about 2 ps across an edge aborts the
       run. A fixed 2 ps step over the whole settling run costs ten times as long.
     - The lock decks hold the step near each reference edge with the corners of a dead PWL source, and
       the transistor run uses a 2 ps maximum step.
   * - The whole IP ran at about 95 CPU seconds a nanosecond
     - ngspice's default sparse solver on the roughly 22,000 extracted resistors and capacitors of the
       kit cells.
     - The KLU solver (`.options klu`) runs the same deck four times as fast. KLU is not used for .noise.
   * - d_cosim read ports wider than 32 bits garbled
     - ivlng packs each port into one 32-bit VPI word.
     - The wrapper splits its input and output vectors into ports of at most 32 bits, in one fixed bit
       order (doc/blocks/logic.rst).
   * - Kit flip-flops too slow for the phase-select window and too costly to simulate
     - DFFHQNx1 takes 56 ps from clock to output at tt, more than a sextant at 4.0 GHz (41.7 ps), and
       each kit flip-flop brings about 400 extracted resistors and capacitors.
     - The TDC, the divider, the interpolator and the phase mux clock the ring with their own
       flip-flops (doc/blocks/). The kit's buffer and inverter cells stay on the static logic inputs.
   * - The TDC showed bubbles and missing codes with a plain inverter chain
     - The kit flip-flop samples a falling D about 8 ps later than a rising one, so alternate taps were
       skewed by more than a step.
     - Two inverters a stage, so every tap carries the same edge (doc/blocks/tdc.rst).
   * - A TDC output floated and the settling run stopped on a singular matrix
     - The TDC's q outputs drove only the d_cosim bridges, which load nothing, so a stored q had no
       path while its flip-flop held it.
     - Every logic input from the TDC carries 1 fF, the logic's input load.
   * - With 1 fF also on ckr and ckd the logic left reset early and the sigma-delta kept its reset word
     - The clock bridges read 0.45 to 0.55 vdd as unknown, and in Verilog both 0 to x and x to 1 are
       rising edges, so an edge that spends more than one time step in that band clocks the logic twice.
       A deck with 50 ps clock edges showed it: the loop closed on the third ckr edge after the reset
       release instead of the sixth, and the fine code stayed at its reset value of 16 ones.
     - Every bridge into the logic has one threshold at vdd/2, and ckr and ckd carry the logic's 1 fF
       again. python/tests/test_lockrun.py keeps the 50 ps case.
   * - The transistor run walked out of the TDC's range
     - The preset came from the oscillator bench with estimated phase loads (the ring ran 1.33% fast in
       the IP), and fb one ring period wide let the TDC read an early fb as late.
     - The preset comes from open-loop counts of the IP's own deck, interpolated in period, with a residual
       under 0.1 LSB; fb stays high for about half the count; the transistor run starts with fb 5.5 steps
       early through a reference phase step found by a pre-run.
   * - The narrow gear hunted by a full TDC step in the hold
     - The arbiter's threshold lies on the TDC's 8/9 riser, so the decode's half step in code 8 was never
       used from the early side and code 9 read +1.0 step, the lock threshold.
     - The decode reads 2 ones - 17 half steps, the middle of each code, and leaves the arbiter to slope
       trim (doc/model.rst).
   * - The stand-in oscillator drifted 195 ps before the loop closed
     - It followed the fine code from time zero, while the sigma-delta still gave its reset word.
     - The stand-in runs at the preset frequency until restart falls.
   * - The loop hunted by two TDC steps and never held within one step
     - The settling run ended inside the 64 wide-gain updates.
     - The settling run lasts 130 reference cycles, so the hold falls at the narrow gain.
   * - The transistor run overshot: fb went from 5.50 steps early to 3.07 steps late in ten cycles, and the
       model missed it by 77% of the step
     - The IP-deck counts took the ring's period from 2 to 5 ns after power-up, while it still rises:
       at tt, fine 18, 249.44 ps at 2 ns, 249.69 at 5, 249.77 at 16 and 249.785 at 28 (the off plates of
       the removed capacitors settle within the first nanosecond; the slow part was not traced). The
       preset was 0.17 LSB low, so the ring started about 680 ppm slow (tt lock bench of 929e1b6).
     - The counts run from 12 to 16 ns, within 0.02 LSB of the period at 28 ns at tt; the residual count
       at the nearest code uses the same window.
   * - The IP's deck aborted at ff, -40 C, with a 2 ps step; the log named a node inside the kit
       inverter that takes the oscillator's en (and, in other runs, ref)
     - The output buffer's dummy last stage (comp4, 110 and 96 fins) drove only its wire load, so it
       switched within a fraction of a step at ff, -40 C. The step that overshot it (0.77 V, then 12 V
       in the failed iterate) could not converge at any size. The node in the log is only the first
       in the node list whose 1 uV tolerance fails. Sparse instead of KLU, gear, xmu, abstol, itl4,
       reltol 1e-4, a cap on enable and merging the kit cells' sub-ohm resistors did not help; a 1 ps
       step did.
     - The dummy stage drives the spine's 120 fF, the load of the stage it copies, so comp3 sees
       true3's Miller load. The ff count deck then runs its 5 ns at 2 ps with the default reltol, as
       do the same deck with 5 or 20 fF; the ring's period is unchanged (263.243 ps at band 42, fine 2).
   * - With the output buffer loaded, the IP's counts and pre-run ran at ff, -40 C, but the transistor
       run stopped at 21.425 ns, 32 ps after ref rose
     - The same cause in the TDC: its dummy last stage (t16) carried only its wire load and rose to
       0.768 V, above the supply, in the last step that converged, with the chain's end and the
       arbiter switching.
     - 1 fF on t16, the load of a stage and a sampler that every tap carries. The same deck then runs
       past 23 ns, and the TDC's step and zero at ff are unchanged (3.860 ps, -3.99 ps). The whole lock
       bench at ff then ran at 2 ps and locked (CI on e40064a).
   * - The IP's count deck aborted at tt with a 5 ps step, 1.05 ns after power-up; the log named the
       drain of the kit inverter that drives the oscillator's enable_b (enable_b itself with plain
       inverters)
     - The phase mux's five spare tap drivers (6 and 4 fins), which give phases 1 to 5 the tap load of
       the sample driver, drove only their wire load, so each switched within a fraction of a step. In
       the last step that converged spare4 rang by 10 mV a step about the supply and spare5 rose 0.53
       V. enable_b moves by only 10 mV, and 5 fF on it or a 20-fin driver beside the kit inverter did
       not help. The node in the log is only the first in the node list whose 1 uV tolerance fails. With
       the oscillator last in the IP's netlist the same step named the output buffer's first node.
     - Each spare output carries 1.6 fF, the gate load of the six sample flop clocks (36 fins), so its
       edges (6.3 ps rising, 7.2 ps falling, 20 to 80%) match the sample clock's (6.7 ps). The ring's
       period at tt, band 54, fine 2, 2 ps step, 6 to 10 ns, is unchanged (268.519 ps, 268.520 with the
       load). The tt deck at 5 ps then runs to 1.37 ns (next row).
   * - With the spare drivers loaded, the IP's count deck still aborted at tt at 5 ps (1.367 ns), 6 ps
       (1.099 ns) and 8 ps (0.137 ns), at ff at 3 ps (4.307 ns) and at 4 to 8 ps (0.15 to 0.19 ns, in
       the supply ramp), and at ss at 8 ps (5.27 ns). At ss and 4 ps it twice stopped within 5 fs of a
       10 ns stop time.
     - The step's first failure is a Newton divergence at a series node of a dynamic flop, about 0.2 fF of
       wire and overlap that goes from floating to driven inside the step. It came at the phase mux's hold
       flop 0 (node c, whose third iterate reached 2.7 V) at ff, 4 ps, 1.004 ns, at the divider's early2
       at ff, 3 ps, 4.094 ns, and at TDC sampler 12 in the supply ramp. The OSDI BSIM-CMG model has no voltage limiting,
       so the iterate runs to about 1e6 V and KLU reports a singular matrix, and ngspice then retries from
       that failed iterate rather than from the last accepted point, so every retry fails within two or
       three iterations whatever its step. The node named in the log is left from an earlier iteration,
       and ngspice 45 raises any itl4 below 100 to 100. The earlier passes with 1 fF on a, ar, b and br
       and with a 1 aF cshunt were chance.
     - Not fixed, and 2.5 ps is kept at ff. 0.1 fF on all 76 series nodes of the flops and logic moved the
       period by 0.002 ps and ff at 4 ps still aborted (at 2.69, 4.10 and 4.53 ns), so no single node is
       the cause. At ff, fine 21, these also abort at 3 and 4 ps: cshunt 1 and 5 aF, rshunt 1e12, chgtol
       1e-16 and 1e-12, gear with maxord 2, xmu 0.1 and 0.45, bypass 0 and 1, a first step of 0.5 ps
       or equal to the largest, noopiter, itl4 3 and 100, trtol 50 and the sparse solver; cshunt 100 aF
       runs but moves the period by 1.3 ps, a change of the circuit. A library preloaded into ngspice that
       stops a Newton attempt once a terminal leaves 2 V and restarts the retry from the last accepted
       point ran ff at 3, 4 and 5 ps and tt at 5 ps, with periods identical wherever the deck runs
       without it, and saved about 17% of the CPU seconds a nanosecond at ff, 4 ps. It patches the
       simulator against one version of the model interface, so it is not used. The count deck runs its
       10 ns at up to 4 ps at tt, 6 ps at ss and 2.5 ps at ff, and the lock decks step at 4, 5 and 2.5 ps.
       A stop time that is a whole number of maximum steps can leave a last step of a few fs, so the
       decks' stop times are off the step grid.
   * - A lock run stopped on 'time does not increase' in its own waveform
     - After a breakpoint ngspice takes steps of about 1e-21 s, which even twelve printed digits repeat.
     - pyrstep.waveform keeps a repeated time stamp once when its values agree within 1 uV and still
       refuses one whose values differ.
   * - The ring's period in the IP's count deck rose for tens of nanoseconds after power-up, so each count
       ran 16 ns
     - The count deck raised the band and fine bits 300 ps after the supply, when the stopped ring already
       held p3, p4 and p5 high. A capacitor switched off then kept its off plate at 0 V with its node at
       the supply, so the plate swung below ground each cycle, to -0.31 V at first. Only the off switch's
       conduction below ground restores the plate, and that current falls exponentially as the plate
       rises, so the plate recovered about 20 mV a decade of time and still reached -0.12 V at 28 ns
       (-0.005 V for a plate switched off with its node low). The ring ran fast while its plates sat
       low: at tt, band 54, fine 18, 249.33 ps at 2 ns, 249.76 at 16 and 249.78 at 28.5. The start
       regulator settles by 4 ns and moves the period by less than 0.01 ps.
     - The closed-loop run's count deck (benches/lock_count.sp) raises the bank's bits with the supply, so
       no switch opens after the ring's nodes have moved. The period is then within 0.01 ps of its 10 ns
       value from 1.5 ns on at tt, ss and ff (249.80 ps at tt, fine 18), and its counts run from 2 to 6
       ns. Presets and residuals move by less than 0.001 LSB from those of a 2 to 10 ns count. The loop
       bench's two-run method keeps its 12 to 16 ns counts until the closed-loop run replaces it.
   * - In the closed-loop run of the whole IP at ss the model missed the transistors by 71%, and the
       readings at ss (+1.5 steps) and at tt and ff (-1.5 steps) stood outside the window for 13 to over
       27 cycles
     - Two causes were found, and one part is not traced. The logic holds the band at 32 through reset
       and loads the preset on the first ckr edge, with the ring stopped and p3 to p5 high, so every band
       unit that opens keeps its off plate below ground (the count deck's slow rise, above). In a count
       deck that switches bits 1, 2 and 4 that way at 1.5 ns (tt, band 54, fine 18, 4 ps) the period is
       249.886 ps at 3 to 6 ns, 249.957 at 10 to 20 and 249.966 at 30 to 40, against 249.972 when the
       bits rise with the supply. The model also ran at gain codes 3.3% above the run's (next row but
       one). With both mended the ring at ss still runs fast of its counted law in the loop. Its periods
       at 19 ones average 250.180 ps from 11 to 24 ns, against 250.238 ps in the count at the same code and
       trim, and the loop's word settles 0.06 LSB below its start, so the ring gains about 0.06 LSB over
       the first 100 ns. The count deck at ss, fine 19, moves by 0.02 ps from 2 to 40 ns, and by the same
       with the ring started at 9.5 ns as the logic starts it, with the reference running (the TDC and
       arbiter active), with fine bits 16 to 18 set at 10 ns with the ring running, or with fine bits 0 to
       18 high from time 0 or at half the supply for 15 ps, as the logic's bridges drive them. With fine
       bit 19 toggled for one nanosecond in every 7.8, the sigma-delta's duty at ss, the periods at 19
       ones stay at 250.227 to 250.239 ps. None of these is the cause. At tt the word settles 0.02 to 0.04
       LSB above its start. The TDC also reads differently in the loop at ss. Over the last 16 cycles of the run in CI on 079b663 the edges, taken from the TDC's zero and step
       in its block runs, put fb 1.62 steps early while the readings average +0.50, a difference of 1.12
       steps (7.0 ps), against 0.49 and 0.46 steps at tt and ff, where the mid-riser decode alone gives
       half a step. So at ss the loop settles about 4 ps from where the model, which takes the block
       runs' zero, settles.
     - The band is held at its preset from power-up in the closed-loop run, as in the counts, and the
       logic's band output is watched. The ss drift and the TDC's offset are traced in the next two rows.
   * - The closed-loop run at the narrow gain needs 60 to 80 reference cycles, not the 30 to 40 that its
       budget assumed
     - A type-II loop returns the area of its approach. From a 34 ps start (7 to 9 steps) the integral
       path gathers about E / G, 60 step-cycles, and gives it back over Kp / Ki = 48 cycles, so the
       error overshoots to about one step and lingers there, where the mid-riser readings alternate
       between 0.5 and 1.5 steps. The model shows it at every corner (settled after 27 to 76 readings from
       30.5 to 34 ps, either sign).
     - None in the loop, whose gains set the bandwidth rows. The run's cost follows from the settling it
       needs: about 260 to 380 ns a corner (pending, lock_budget).

   * - The closed-loop run at tt held 18 readings within one step and still read as not settled
     - The control block ends the run at its 18th reading in the window, half a nanosecond before the
       ckr edge that the analysis takes each reading from, so the record held 17 readings, and their 16
       reference periods measured 63.999 ns against a hold of 64.
     - The run goes on one nanosecond past its last reading, and the hold is judged on readings a
       reference period apart as at least 15.5 periods, which 16 periods pass with any edge jitter and 15
       do not (python/tests/test_closedloop.py).
   * - In the closed-loop run the ring ran 0.06 LSB fast of its counted law at ss
     - The ring's period moves with the time step (ss, fine 19, undamped: 250.23 ps at a 5 ps step and
       249.88 ps at 1 ps), and the logic's input bridges shorten the step near the edges they read: the
       mean step is 4.39 ps in a count deck with the bridges and 4.94 to 5.00 ps in the count deck
       without them. The same count deck with the bridges added and no logic behind them gives 250.181
       ps, and the IP's deck with the whole logic held at fine 19 250.182 ps, against the loop's 250.180.
     - The count deck carries the logic's input loads and bridges as the loop does
       (lockrun.logic_inputs), and the dead sources that the loop deck puts round each ref edge (next
       row), which move its period at ss, fine 19, from 250.190 to 250.175 ps; a test reads both decks
       for them. In the closed-loop run at ss with the bridges in the counts and those sources in the
       loop alone (run build/signoff/pyrstep.sim.loop, 154 ns) the ring still ran about 0.05 ps a period
       fast of the counted law at fine 19, so part of the offset is not traced.
   * - In the closed-loop run the TDC read up to a step below its block runs
     - The lock decks ran the trapezoidal method undamped at a 4 or 5 ps step, while the TDC's block
       run damps it (xmu 0.4) and puts a breakpoint every 2 ps round each edge. At ss the TDC bench
       gives a zero of -1.15 ps with the breakpoints, damped or not, or at a 1 ps step, and -7.1 ps
       undamped at a 5 ps step without them. An open-loop IP deck at ss whose ref edges sweep across fb
       put the 8/9 riser at -9.4 ps, and in the closed-loop run of CI on 079b663 the risers lay 7.4 ps
       (ss), 3.7 ps (tt) and 2.6 ps (ff) below the block runs'.
     - The loop deck's dead pulse sources put a corner every 4 ps from 30 ps before each ref edge of the
       tail to 154 ps after it, where ngspice restarts its step small; undamped at 5 ps with these corners
       alone the TDC bench at ss reads a zero of -1.150 ps. Damping the lock decks instead (xmu 0.4) also
       put the TDC right, but the ring's period then moved three times as much with the step (ss, fine
       19: 248.44 ps at 5 ps and 249.53 ps at 1 ps), so the loop ran 0.065 LSB off its count again and
       the model missed the ss run by 31.5%.
   * - The model comparison ran the model at other gain codes than the transistor run
     - The model took its codes from the chord of the two counts, (f30 - f2) / 28, as the logic's first
       Kdco calibration does, while the lock runs load the codes of the law's Kdco at the preset, f squared
       times the period slope, which the loop-gain calibration measures. The model's Kp stood 3.3 to 3.6%
       above the run's (ss 3511 and 73 against 3399 and 71, tt 4205 and 88 against 4153 and 87, ff 5889
       and 123 against 5729 and 119), so it settled faster than a like model of the run would.
     - lockrun.model_over runs the model at the run's own codes. Rerun from the records of CI on 6d17147,
       the two-run method's figures are 12.1% at tt and 8.3% at ff as before and 29.5% at ss against
       19.5%, so model_agreement at ss had been met only through the difference (pending,
       model_agreement).
   * - The closed-loop run at ff settled and held but read as unlocked (range_ok 0)
     - The range check let a saturated reading stand only before the first reading inside the chain. At
       ff the 34 ps start is 8.8 steps of 3.86 ps, past the chain's +7.5, and the readings went +6.5,
       +6.5, +7.5 while the edges put fb 8.8, 8.45 and 8.83 steps early, so the third reading, saturated
       with the error's sign during the pull-in, read as a late one.
     - A saturated reading stands where the run's edges put fb past that end of the chain, within one
       step for the TDC's step and zero from its block runs, with the reading's sign. A saturated reading
       with the edges inside the chain by more than a step, or of the other sign, still fails
       (python/tests/test_closedloop.py, with the ff readings as a case).
   * - On the model at ss, N = 10, with the ring's period 0.8 ps longer than the committed set,
       calibration ended with no fail and lock never rose in 4000 cycles
     - Lock detection, not calibration: band, preset (19.05 against 18.99), trim and G (0.117 against
       0.118) were right. The word's fraction lay within 1/16 of an integer, where the sigma-delta leaves
       the nearest code only every 16 or more ckd cycles, and each such cycle moves fb by four ring
       periods of one code, 7.8 ps at ss (1.25 TDC steps). The loop follows the drift between these slow
       steps and each lands on the readings whole, so 119 of 2170 readings stood at 1.5 steps and 64
       clean ones never came.
     - The modulator toggles slow_step on each, and lock detection judges readings two cycles old and,
       for 8 cycles after a slow step, lets a reading of 1.5 steps neither count nor restart the count
       (doc/blocks/logic.rst). The logic bench's robust cases lock 81 of 81, the review's case among them.
       Since ckd runs at DCO / 2 with the smaller fine unit the step is under half a TDC step, and the
       excuse and the strobe are removed.
   * - At N = 8 with the fine bank at 0.75 of its fit the model stopped on its assertion at the bank's end
     - Band search kept the highest band whose mid-scale count lay below 16 N, so the preset lay up to a
       band step and a count above mid-scale, 30 to 31.4 codes, and a phase move's kick took the word past
       the bank.
     - Band search counts the neighbour across 16 N of its last band and keeps the nearer count, and an
       integral path below 1 or above 31 LSB after the loop closes sets the fail bit and drops lock
       (logic bench: robust edge cases and bank_end).
   * - The lock decks at ff still abort above a 2.5 ps step (attempts on the decks of 539487c)
     - The count deck at ff, band 42, fine 2 (the CI run of 539487c's deck) at a 4 ps step stopped on
       'timestep too small' at 0.187 ns, inside the supply ramp. With the ramp given a corner every 1 ps
       (and every 0.5 ps) the run passed the ramp and stopped at 1.017 ns, where the phase mux's hold
       flop failed before. rshunt 1e9 ohm stopped at 0.191 ns in the ramp; with the 1 ps corners,
       rshunt 1e10 stopped at 1.017 ns and 1e8 at 3.068 ns. A shunt of 1e8 ohm leaks 7 nA from a
       dynamic node of 0.2 fF, 35 mV a picosecond, so it would be a change of the circuit had it run. A
       start at 4 ps from the node voltages that wrnodev wrote at 2.0 ns of the same deck at 2.5 ps, with
       every source moved on by 2 ns, stopped 0.08 ns in. With KLU ngspice stops on any .ic line before
       the first step ('out of memory', even for one line), so that run used the sparse solver.
     - Not fixed: the lock decks step at 2.5 ps at ff and none of these aids is used (pending,
       lock_budget). Each attempt ran from the deck of that CI run.
   * - The closed-loop run's gain, fitted from its own edges and the filter's word, read 0.939, 1.106 and
       0.968 of the model's at tt, ss and ff (lock bench in CI on 6d5fbcb), against the project's goal of
       0.9 to 1.1
     - Not the ring. The first trace switched one fine unit (ss, band 61, code 12 to 13) in patterns not
       synchronous with the ring and read 5.4% more gain. Switched on every edge of the IP's own ckd
       through a flip-flop and a bridge, as the logic switches it (the same count deck, 10 ns at 5 ps),
       the ring runs 0.006 ps a period slower than the mean of the two static codes, and the same bridge
       switching a dead node moves it by 0.001 ps. In the loop's own deck with the logic holding the word
       (gains of zero, 58 ns a run, development runs at ss), the period falls 1.228 ps a code from word
       12.0 to 12.5 and 1.250 ps from 12 to 13, against the counted law's 1.251, so the loop's gain lies
       within 2% of the model's. The fit was wrong: the modulator holds whole codes for one ckd period,
       so the fb edges carry its quantization (up to one quantum, about 2.5 ps at ss) and the word does
       not, and over 32 cycles in which the word moves by 0.2 LSB that leaves the fit about 10% apart.
       Three recorded attempts on the same records: three lags of the word read 1.059 at ss and 0.890
       at tt; a fit of the error itself on the running sum of words read 1.151 at ss, 0.914 at tt.
     - The fit reads the code that the bank held over each fb interval: the mean count of its set bits
       over the ring edges that make up the interval, from the fine bits, which the loop deck now saves
       (measure.code_gain, closedloop.held_codes). The quantization is then in the code and leaves the
       fit: 1.017 at ss with a residual of 0.41 ps against 0.75 on the word (development run on a2a3038,
       build/dev/gain_ss; 1.004 to 1.044 with the interval's start moved 40 ps either way). The word's
       fit stays printed as loop.word_gain_ratio.
   * - CI on 539487c did not finish within the landing limit of 7200 s
     - The closed-loop runs held 24 cycles (182 ns at tt, 3688 CPU s), against 16 in the architecture, and
       every run of CI ran at one priority, so with 20 to 30 runs on the 8 cores the closed-loop runs
       started 20 minutes in; the count deck at tt took 397 CPU s there against 118 s alone on the same
       machine. On this machine that CI would have taken about 6600 s.
     - The closed-loop run holds 16 cycles and no longer (150 ns at tt); the block cases, the model bench
       and the tests start niced (spice.in_background, benches/model.py, .ci/run), so the closed-loop
       runs start 9.5 to 11.3 minutes in; the lock decks save only what they read. CI on 6d5fbcb took
       4559 s (pending, ci_time).
   * - CI on four cores (taskset -c 0-3, 30433e9) ended SIGNOFF FAIL in 5070 s
     - signoff ran four bench commands at once there: the model bench at tt and -40 C started beside the
       three lock benches, niced behind their block runs, counts and closed-loop runs, and passed the
       bench's 60-minute limit with its block runs unfinished. Every figure that CI printed equals the
       eight-core run's.
     - Not mended: CI needs 8 cores (README; pending, ci_four_cores).
   * - The oscillator bench's deck aborted with 'timestep too small' within 2 ns at every step tried
       (tt, band 31, 4 to 8 ps), naming the node en
     - With the interpolator left out, the phase mux's outputs a, ar, b and br carried no capacitance at
       all, and Newton failed at those nodes; en is only the node that ngspice names.
     - The bench's deck gives each of them cwire, as the IP's deck does (benches/ring_sweep.sp through
       ringbench.MUX_LOADS). The interpolator behind the mux leaves the ring's period unchanged: 245.484 ps
       with and without it (tt, 25 C, band 54, fine 16, 4 ps, development decks of the ring in these loads).
   * - The oscillator bench at tt and -40 C aborted at 4 ps after 21 and 29 ns of its two runs
     - As in the lock decks, Newton diverges at nodes that float inside a step; the same deck ran 6 ns at
       25 C. At ff it aborts at 4 ps within 1 ns; adding 0.1 fF on every node (cshunt) lets it run, but
       moves the ring's period by far more than 0.01 ps, so it is not used.
     - Steps of 3 ps at tt, 4 ps at ss and 2.5 ps at ff (ringbench.STEP_CAP), with 0.75 and 0.5 of that
       tried in turn on an abort. The aborted runs cost about 500 CPU seconds. In the 64-band sweep on this
       code (`make dco-sweep`) three of the twelve runs at ss and one at tt, 125 C still aborted 33 to 44 ns
       in, and ran through at 0.75 of the step.
   * - The 64-band sweep at tt, 125 C and at ss printed every figure and was still judged failed
     - The bench's line on an abort quoted ngspice's message, which holds the word Error, and signoff
       reads such a line from a bench as its failure.
     - The bench says only that ngspice stopped and at which step; the message stays in the run's log and
       profile.
   * - The interpolator's block deck rejected up to one point in six at tt and -40 C (343 of 2064 at
       trim 12 in the model bench, 88 of 1388 when run again here at tap 0 = 0.302 V)
     - Not the interpolator: the divider behind out powers up from 0 V with the phases still at rest, and
       at -40 C two of its flops' internal nodes rose slowly through the switching region 90 to 100 ps
       after the supply; 224 steps under 0.3 ps fell in the 6 ps before the phases started.
     - The interpolator bench loads out with the divider's clock pins alone (the nine flops' clock devices and
       its input inverter), so the counter's own switching is left out of the run; the same deck ran 3 ns in
       16.7 CPU s against 37.2 with the whole divider, with no rejected point. The model bench's and lock
       bench's interpolator runs still carry the whole divider.
   * - The interpolator bench's six replayed phases cost a quarter of its points
     - A pulse source sets a breakpoint at each of its corners, 24 a period for six phases, and ngspice
       shortens the step after each one.
     - Each phase is a tanh of time with the ring's own 20 to 80% edge times (interpbench.replay_sources),
       smooth, so it sets no breakpoint: 1188 points and 19.7 CPU s against 2464 and 26.6 for 3.5 ns of the
       same deck at tt and -40 C. A 4 ps step read the edges 0.7 to 1.4 ps late of a 2 ps run with a spread
       of 0.7 ps, against 0.48 to 0.55 ps at 3 ps, so the bench keeps 3 ps (2.5 ps at ff, which aborts at 3).
   * - The start-voltage regulator did not regulate with mismatch seed 1 at tt and -40 C: vstart stayed
       at 0.08 V for tap 0 and drifted near 0.2 V for tap 16
     - The loop saturates with all its tail current on the reference side, and the pass device cannot reach
       the load. Its largest current is the fold diode's current mirrored through the 1-fin Nfold and Nsink
       and the 2-fin Ngate into the 32-fin Npass, all in weak inversion, so each threshold offset scales it
       exponentially. With the seed's draws on start_reg alone removed vstart regulates (0.295 V), and with
       those on Nfold, Nsink and Nmirror_ref alone removed it regulates too (0.325 V, 30 mV high from the
       input pair's offset).
     - Mended by the third design. Two attempts in development decks of that seed: Nfold and Nsink
       of 2 fins over 7.5 kohm each, which lifted vstart to 0.176 V; and Nbleed halved to 8 fins besides,
       0.228 V. The third, on 9df15ce, made every mirror of the amplifier's drive 8 to 24 fins (the fold pair 12
       fins over 5 and 6 kohm, a 3:2 diode branch, a 128-fin pass device behind an 8-fin gate diode): over 20
       seeds of the cell alone and that seed's own draws, at tt and ss, -40 C, under the heaviest precharge load,
       every tap regulated (offsets -27 to +20 mV, a reserve of at least 52 uA), the nominal taps moved -1.5 to
       +6.0 mV and the cell's power rose 15 to 24%. It went into CI together with the phase mux's changes
       below, CI failed, and both were taken out again (the row on CI on 9df15ce); it came back with the phase
       inputs alone (the row on the combination, below). The bench marks a circuit that cannot be judged and
       leaves the INL rows without a figure.
   * - Code reads after a select change missed the new phase
     - A select change is sampled on phase 0, retimed into its window and passed through the ramp before out
       follows it, up to two and a half periods; a read one period after the change took an old rise.
     - Every select change holds three periods before its two reads (interpbench.LAND_PERIODS).
   * - Fixed settles for vstart failed at one corner or another: 4.5 ns from power-up was enough at tt and
       -40 C and not at ss and 125 C, and a trim change of eight codes at 2.0 GHz needed more than 3 ns
     - The regulator's settling under the switched load moves with the corner, the frequency and the step.
     - The first line of each frequency runs with long holds and one tap step down and up and a full window
       step down besides, and measures every settle (interpbench.settle_time); the trim and code runs hold
       1.3 times those (interpbench.holds_from). Every read of those runs must still pass the 0.1 mV check.
   * - Code reads after a select change at taps above 0 failed the 0.1 mV check with the line's select
       settle (1.0 ns at tt and -40 C)
     - A select change of half a period moves the precharge kicks' timing; at tap 0, where the line
       measures it, vstart moved less than 1 mV, and at the higher taps of the code run up to 1.4 mV,
       settling over about 1.5 ns.
     - Every code read after a select change holds the tap's settle and the select's together.
   * - At ss and 125 C the select move from phase 4 to phase 3 lost one rise of out (interpolator bench,
       CI on 9a5e902)
     - Not traced. The move is downward, retimed from the new phase; the other eleven moves there and all
       twelve at every other corner and temperature counted right.
     - Not mended (pending, select_move_edge).
   * - Eight of the 20 seeds of the interpolator bench's sweep could not be judged, vstart still moving 0.11
       to 6.5 mV at a trim read (tt, 25 C, 4.0 GHz, on 8785472)
     - Two of them were the regulator's failure above. The others settle more slowly than the nominal circuit,
       whose line run sets every circuit's holds.
     - A read that finds vstart moving runs the circuit's list again with that read's settle twice as long,
       at most twice (interpbench.run_segments, stretched), and only a third miss leaves the circuit not
       judged.
   * - A trim read at seed 2 (tt, 25 C, 4.0 GHz, development run) found one rise of out in the last two periods
       and stopped the circuit
     - The read took the rises inside exactly two periods before its end; with out's delay drifting by a
       fraction of a picosecond a period after a trim change, two rises spanned a little more than two
       periods and one fell outside.
     - The read takes the last two rises before its end, and requires the last within a period of the end
       and each a period after the one before, both to a tenth of a period (interpbench.read_delay), so a
       lost or extra edge still fails it.
   * - With mismatch the interpolator's peak INL at 4.0 GHz read up to 2.47% of the period (seed 3) and 1.68%
       (seed 13), against 0.44% for the nominal circuit (tt, 25 C, 20-seed sweep on 8785472)
     - Each phase reaches the interpolator through its own input inverter in the phase mux (3 and 2 fins),
       whose draws move its switching threshold, and the ring's edges take 37 ps from 20 to 80%, so a
       threshold moved by 30 mV moves that phase's rise by about 2.5 ps. Seed 3 drew 3.3 sigma (59 mV) on
       the nmos of phase 4's inverter: its codes came 4.5 ps early. The slope trim reads the boundary of
       phases 0 and 1 alone, so the difference of those two phases' offsets also scales every sextant's span.
       With ideal phases and vstart (development deck build/dev/muxmm, the mux's draws of the bench's seeds,
       tt, 25 C, 4.0 GHz, 35 to 38 CPU s a seed) the offsets of the six phases reproduced seed 3's codes
       within 0.2% and read 0.56% of the period at one sigma over 13 seeds; transmission gates of 4 fins in
       place of 2 changed nothing (0.239 against 0.241% with 12- and 8-fin inverters).
     - Not mended (pending, interpolator_seeds). Phase inputs of 24 and 16 fins, eight times the area, were tried
       on 9df15ce. In the same deck over seeds 1 to 16 (1 to 13 at one times, where seed 14's run stopped at the
       0.1 mV check) the offsets' sigma reads 0.56, 0.36, 0.24, 0.20 and 0.17% of the period at one, two, four,
       six and eight times, their peak over the six phases at most 1.81, 1.17, 0.74, 0.59 and 0.51%, and the peak
       INL computed from those offsets with the trim's boundary folded into the spans at most 2.50, 1.60, 1.07,
       0.84 and 0.73%; at four times and -40 C the sigma reads 0.25%. With them, the regulator's third attempt
       and the mux's break-before-make select path, the 20-seed sweep (`make interpolator-seeds` on 9df15ce's
       circuits) judged all 21 circuits at 0.26 to 1.01% (seed 19 the worst) and 0.47% nominal, every code in
       order and every move counted right. They were taken out with the rest (the next row).
   * - CI on a clean clone of 9df15ce ended SIGNOFF FAIL in 3116 s: the tt closed-loop run did not settle
       within one step (locked 0, reference spur -55.4 dBc against -62.2), and at ff the interpolator's block
       deck (interpolator_tb.sp, lock and model benches) stopped at 0.21 ns with 'timestep too small' at node p0
     - Not traced. 9df15ce changed three circuits at once: the phase mux's select path (each bit sampled on
       p(j+3) and again on p(j), a bit that is on clearing only when another bit is wanted), its phase inputs
       (24 and 16 fins in place of 3 and 2, 35 more fins of gate on each ring phase and on each replayed or
       pulsed phase source) and the start-voltage regulator. The ff abort is at a phase input, where the larger
       inverters load the deck's phase source.
     - The three circuits and their block pages went back to their state before (the commit after 9df15ce); the
       bench's changes (read_delay, the reruns of an unsettled read, the seed table) stay. The designs are in
       9df15ce for the next attempt, which must change one circuit at a time and run the lock benches first.
   * - Traced: with the phase inputs of 24 and 16 fins and the regulator's third design alone, the lock bench
       locked at tt and ff (spur -53.6 and -60.5 dBc, model error 6.9% at tt, gain ratio 1.020); with the
       break-before-make select path and the regulator, of 3 and 2 fins, it locked at tt and ff too (-60.4 and
       -67.3 dBc; ff's run 237.8 ns long, 19.9 CPU s a ns); all three together did not settle at tt again
       (locked 0, -55.4 dBc, as in CI). The ff block deck stopped at p0 (3 ps step) with the select path beside
       inputs of 24 and 16 or 12 and 8 fins, not with either alone, and ran at a 2 ps step.
       Development runs: `signoff sim signoff/pyrstep.toml loop --corner tt` and `--corner ff` on copies of the
       tree, and the six interpolator decks of CI's ff lock bench with the mux swapped (build/dev/split)
     - Why the combination does not settle at tt is not traced. At ss, 125 C the select path and the
       regulator (inputs of 3 and 2 fins) read every move right in the interpolator bench (monotonic 1,
       farthest rise from both grids 0.22%, peak INL 0.58%, 1699 CPU s).
     - The phase inputs and the regulator are in the design; the select path is not (pending, mux_overlap
       and select_move_edge).
   * - The first lock bench runs of those copies stopped with 'fb was high when the restart was done': the ring
       never ran, because ngspice lower-cases the deck, the co-simulation model's path in sim_args too, and the
       copies' run folders had capitals, so the logic did not load and held en low
     - ngspice lower-cases every line of the deck; only the log's 'Unable to open input file' told
     - The co-simulation build refuses a folder with capitals, with a test.
   * - Lock from reset took over 10 us at phase codes 21 to 23: the model bench's own fits at tt read
       10.031 us at -40 C and 10.023 us at 125 C at code 22, N = 8, against 9.727 and 9.683 at code 0
       (`signoff sim signoff/pyrstep.toml model --corner tt` on a copy of c0cab24 with the cold starts at codes
       0 and 22); the logic bench's robust case at ff with the period 1% short, N = 8, code 24, locked in
       10.195 us
     - The ramp starts at code 6 and stepped every 8 cycles, so code 22, 16 steps away, took 128 cycles against
       48 at code 0, after a start-up of up to about 9.2 us. The model bench's cold starts ran at code 0 alone,
       and the logic bench's at 7N mod 32, whose farthest code (24) is 14 steps from 6
     - The ramp after calibration steps every 4 cycles until it first reaches phase_code, and later moves
       every 8. The model bench's cold starts run at codes 0 and 22 (lock_time is the worst of both, the
       project's row lock_time_far_code holds code 22); on the tt fits code 22 reads 9.791 us at worst, the
       worst of all 32 codes at N = 8, -40 C (9.535 to 9.791 us), and the robust case at ff 9.975 us
       (development runs on the fits of that run, build/dev/fast4_fits and build/dev/allcodes)
