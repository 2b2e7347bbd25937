Real-number model
=================

The model closes the real loop logic in rtl/ around real-number SystemVerilog models of the analog blocks
and runs in Verilator 5.046 (``--binary --timing``). Each block model in model/ is one file that states the
block's law with its fitted constants named. The top, ``pyrstep_model_top``, instantiates ``pyrstep_loop``
from rtl/ itself, never a copy, with the gain registers on its kp and ki ports and the presets on its preset
ports. Every fitted constant and every case setting reaches the model as a plusarg written by
``pyrstep.model``, so one build serves every corner and case. A missing or unreadable plusarg stops the run
with a fatal error that names it.

The jitter-transfer, phase-step and hold figures on this page are from the model fitted to the tt figures
below. No figure here is from the schematic or an extracted layout. The ss and ff parameter sets of the logic
bench (Model of the IP) come from the block pages' corner figures and estimates, not from a fit to fresh block
runs.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 44 38

   * - Model
     - Law
     - Fitted constants (plusargs)
   * - pyrstep_dco_model
     - T = T2(b) + (T30(b) - T2(b)) (ones - 2) / 28, with T2(b) = T2 + step d + bow d^2, d = b_fit - b, and
       T30(b) likewise. Six phases a sixth of the period apart; the period is read from the fine count at every
       sixth.
     - dco_period_fine2_ps, dco_period_fine30_ps, dco_band_fitted, dco_band_step_ps, dco_band_bow_ps (zero
       unless given), dco_start_ps
   * - pyrstep_phase_mux_model
     - Passes phases k, k + 2, k + 3 and k + 5. A select change is retimed from the rise of phase k + 4
       and lands one retiming delay later. A ring that stops, or stood still for a period, starts its window
       measurement afresh.
     - mux_retime_ps
   * - pyrstep_interpolator_model
     - Each half-cell fires the code-0 delay plus tap x T/96 plus INL(code) after its phase rises, so code c
       sits c T/32 after code 0. Toggles and an XOR rebuild the clock, half-cell A first after reset.
       With the slope bank given, the delay is fixed + min((discharge + tap) span(trim) / 16, window) + INL,
       with span(trim) = span0 + trim x span_code the time of 16 taps and window the time from the rise of
       phase k to the rise of k + 2, which resets the ramp.
     - interp_delay_code0_ps and interp_tap_step_ps, or interp_delay_fixed_ps, interp_span_trim0_ps,
       interp_span_code_ps and interp_discharge_taps; interp_inl0_ps to interp_inl31_ps (zero unless given)
   * - pyrstep_divider_model
     - fb rises a fitted delay after the N-th interpolator edge and falls N/2 edges later. Restart holds
       the count at zero and is released on a ckr edge. ckd is p0 divided by 2.
     - divider_delay_ps, divider_ckd_delay_ps
   * - pyrstep_tdc_model
     - ones = 9 + floor((zero - x) / step), clamped to 0 to 16, with x the time of fb's rise after ref's.
       fb high at ref reads early and fb still low once q settles reads late, so beyond the chain the
       code is full scale with the sign of the error. ckr is ref delayed.
     - tdc_step_ps, tdc_zero_ps, tdc_ckr_delay_ps, tdc_settle_ps
   * - pyrstep_arbiter_model
     - sign = 1 when x is below the threshold, with no memory of the last cycle.
     - arbiter_threshold_ps
   * - pyrstep_reference_model
     - Edge k at start + k Tref + deviation(k): a phase step from a given cycle on, and a train of
       sinusoidal phase modulation tones. The stop input holds the reference low; it resumes whole periods
       later.
     - ref_period_ps, ref_start_ps, ref_step_cycle, ref_step_ps, tone_*

Verilator runs each delayed edge as its own forked event, because the interpolator's delay is longer than
half a ring period. The configuration file model/pyrstep_model.vlt waives three style rules for the models
alone, and the build raises on any other warning.

Assertions
----------

.. list-table::
   :header-rows: 1

   * - Where
     - Assertion
   * - dco
     - The fine word is a thermometer code, and the period stays positive.
   * - top
     - The filter's word never sits at either end of the bank (0 or 8191) while the loop is closed.
   * - top
     - Every fb period after restart holds exactly the divider's modulus of p0 periods. The two fb periods
       after a phase move are exempt, because an edge already inside the interpolator when sel lands is
       counted in the next one.
   * - IP top
     - The same two, with pyrstep_logic's own word. The fb period is timed against the last ring period and
       must hold the modulus within half a ring period, because an fb edge next to a p0 rise counts one more
       or less with the ring's dither. The fb period in which the tap, the slope code or the ring phase
       changes and the two after it are exempt.
   * - phase_mux
     - sel is one-hot. A select change lands 240 to 300 degrees after the rise of the old phase k, and
       the old and new phases (k and k + 3) are at the same level when it lands, so no edge is made.
   * - interpolator
     - tap is 16 or less. Half-cell A fires only with the output low and B only with it high, so the
       toggle parity holds.
   * - divider
     - The modulus taken at each terminal count is 8 to 16.
   * - tdc
     - q settles after fb can have crossed the whole chain.
   * - reference
     - Every edge leaves a low phase, so a step or tone never folds two edges together.

Fit
---

``pyrstep.model.fit(figures, blocks=None)`` takes the fields of the lock run's presets (band, fine, kdco_hz,
f_fine2, f_fine30, trim, tdc_step_s, tdc_zero_s), from a mapping or an object, and returns the named
``Parameters``. The ring is fitted in period, T2 = 1/f(2) and T30 = 1/f(30) in the preset band, because the
fine bank adds capacitance. A missing, non-numeric or non-finite figure, a Kdco that disagrees with
(f30 - f2)/28 by more than 1%, or a preset band that cannot reach 4.0 GHz inside the bank raises
``ModelError``. ``operating_point(parameters, n)`` finds the band for N x 250 MHz as the logic does (a binary
search at 16 fine ones), the fine preset interpolated in period, the two-count Kdco that the Kdco calibration
measures (the secant between fine 2 and 30), and the local slope at the target that the loop sees.

The tt fit uses the lock run's block figures in the datasheet (Lock run, Blocks at tt): band 54, Kdco
18.227 MHz per LSB and a preset of 19.037, which was interpolated in frequency, so f(2) = 3.6895 GHz and
f(30) = 4.1998 GHz. The block figures that the presets do not carry take their tt values.

.. list-table::
   :header-rows: 1

   * - Constant
     - tt value
     - Source
   * - T2, T30 at band 54
     - 271.04 ps, 238.11 ps (-1.176 ps a fine LSB)
     - lock run presets
   * - band step
     - 13.3 ps
     - dco range table (band step 208 MHz near 4 GHz, fmin at band 0)
   * - interpolator code-0 delay
     - 160.3 ps, p0 to out at trim 6
     - lock run trim fit
   * - divider delay, p0 to ckd
     - 18.5 ps, 32.2 ps
     - divider bench
   * - TDC step, zero, ckr delay
     - 4.96 ps, -1.1 ps, 41 ps
     - tdc characterisation of the lock run
   * - arbiter threshold
     - at the TDC zero
     - arbiter bench (threshold in the same bracket as the 8/9 riser)
   * - select retiming, q settling, ring start
     - 20 ps, 300 ps, 20 ps
     - assumed, no block figure yet
   * - INL table
     - zero at every code
     - not fitted

Interpolated in period, the preset for 4.0 GHz is 19.888 ones, 0.85 LSB above the frequency-interpolated
19.037. At 19.037 the model's ring runs 16 MHz slow, 16 ps of drift a reference cycle. The secant Kdco is
4.58 MHz per LSB at N = 8 (band 35) and 18.23 MHz at N = 16 (band 54). The local slope is 3 to 6% higher
(18.82 MHz at 4.0 GHz), so gains built from the secant give a loop gain G 3 to 6% above its target.

Jitter transfer
---------------

``pyrstep.model.transfer(binary, parameters, n, gear, folder)`` measures the closed-loop transfer from the
reference's phase to fb's phase. The gains are ``cosim.loop_gains``' targets built from the secant Kdco and
the TDC step. The narrow gear runs with the wide gear skipped, and the wide gear runs with its gains on both
gain ports. A short run first finds the first fb edge, and the reference is stepped from the closing cycle on
so that fb lands on the TDC's zero. After 300 cycles the reference carries 16 tones in turn at 0.1 to 2 times
the linear bandwidth, 3 TDC steps in amplitude, each for 512 settling and 1024 recorded cycles. The lock-in
ratio of fb's edge deviations to the reference's over the record gives H at each tone. The bandwidth is the
first fall through half power, interpolated in log frequency, and the peaking is the largest |H|.

The linear prediction is the discrete loop y[k+1] = y[k] + G((1 - f) u[k-m] + f u[k-m-1]), with
u[k] = e[k] + (Ki/Kp) sum(e[j], j < k) and e = x - y. That is e[k+1] = e[k] - (Tref^2/N) Kdco c[k-d] with the
latency d = m + f. G uses the ring's local slope at the target. The latency is measured in each run as the
time from a TDC sample to the ckd edge on which the sigma-delta loads the new word, plus the ckr delay and
half a ring sixth.

.. list-table:: Model jitter transfer at tt, run ``build/dev/model/table`` (pyrstep.model.transfer_table)
   :header-rows: 1

   * - N
     - Band, fine
     - Gear
     - G
     - Latency (cycles)
     - Bandwidth (MHz)
     - Peaking (dB)
     - Linear (MHz, dB)
     - CPU (s)
   * - 8
     - 35, 22.18
     - narrow / wide
     - 0.119 / 0.206
     - 2.10
     - 8.29 / 18.98
     - 0.92 / 1.42
     - 8.34, 1.22 / 18.99, 1.50
     - 3.9 / 3.8
   * - 9
     - 39, 24.19
     - narrow / wide
     - 0.122 / 0.208
     - 2.14
     - 9.04 / 19.51
     - 0.90 / 1.66
     - 8.69, 1.20 / 19.32, 1.55
     - 3.5 / 3.6
   * - 10
     - 43, 16.74
     - narrow / wide
     - 0.119 / 0.201
     - 1.97
     - 8.09 / 18.08
     - 0.88 / 1.32
     - 8.08, 1.21 / 18.20, 1.40
     - 4.2 / 5.0
   * - 11
     - 45, 25.04
     - narrow / wide
     - 0.126 / 0.211
     - 1.93
     - 8.80 / 19.56
     - 1.03 / 1.22
     - 8.72, 1.15 / 19.32, 1.38
     - 4.9 / 4.5
   * - 12
     - 48, 16.88
     - narrow / wide
     - 0.121 / 0.201
     - 1.72
     - 7.90 / 17.20
     - 0.79 / 1.20
     - 7.86, 1.16 / 16.87, 1.29
     - 5.3 / 6.0
   * - 13
     - 50, 16.07
     - narrow / wide
     - 0.121 / 0.200
     - 1.78
     - 7.97 / 17.35
     - 0.93 / 1.28
     - 7.98, 1.16 / 17.02, 1.31
     - 5.7 / 6.3
   * - 14
     - 51, 23.45
     - narrow / wide
     - 0.130 / 0.212
     - 1.76
     - 8.77 / 18.51
     - 0.84 / 1.19
     - 8.72, 1.11 / 18.43, 1.28
     - 6.0 / 5.3
   * - 15
     - 53, 17.03
     - narrow / wide
     - 0.125 / 0.201
     - 1.67
     - 8.10 / 17.15
     - 0.99 / 1.16
     - 8.08, 1.13 / 16.64, 1.26
     - 6.4 / 6.1
   * - 16
     - 54, 19.89
     - narrow / wide
     - 0.129 / 0.207
     - 1.59
     - 8.46 / 16.76
     - 0.85 / 1.05
     - 8.33, 1.09 / 16.92, 1.23
     - 7.0 / 7.1

Each measurement runs 24,883 reference cycles. The CPU seconds are Verilator's alone, four runs side by side
on a shared machine, 95 s for all 18; the build takes 27 CPU seconds. The narrow gear stays inside 7.9 to
9.1 MHz and the wide gear inside 16.8 to 19.6 MHz, with at most 1.66 dB of peaking. The model's bandwidth
lies within 4% of the linear prediction at every N. Its peaking is 0.1 to 0.4 dB lower in the narrow gear,
because near the peak the error is under a TDC step and the quantiser's gain differs from a step's. The
measured latency is 2.10 cycles at N = 8 and 1.59 at N = 16, against the 2.25 and 1.75 that the narrow
targets assume.

Phase step
----------

``pyrstep.model.phase_step(parameters, start_error_s, cycles, binary, folder, n=16, fine_word=None,
gear="narrow", gains=None, word_step=None)`` starts from a stated state: the fine word (the period-interpolated preset
unless given), the filter in one gear from its first update, or with the gain codes given, and the first
fb edge start_error_s later than the TDC's zero at the first sample. It returns, for every reference cycle
from that sample, error_s = t_ref - t_fb (positive when fb is early, as ``measure.phase_error`` gives it),
the TDC reading in steps and the word, so the lock bench can compare it with the closed-loop run's edges.
The lock bench gives the run's own gain codes, those of the law's Kdco at the preset. gear_gains takes
the chord Kdco of the two counts, as the logic's first Kdco calibration does, and its Kp stands 3.3 to
3.6% above the run's at 4.0 GHz.

Agreement with the closed-loop run
----------------------------------

The lock bench runs the model from the closed-loop run's state and compares the per-cycle error of fb
against the run's edges (model_agreement). Compared cycle by cycle at ss, three terms set the difference,
and the model itself was not changed for any of them.

.. list-table:: Terms between the model and the closed-loop run at ss
   :header-rows: 1

   * - Term
     - In the run
     - Cause and mend
   * - TDC zero
     - risers 7.4 ps below the block runs' (CI on 079b663), 1.6 ps after the mend
     - The undamped trapezoidal method at a 5 ps step; the loop deck now restarts the step small every
       4 ps round each ref edge (Design failures).
   * - Ring at the preset word
     - 0.06 LSB fast of the counted law, about 0.05 ps a period after the mend; in the loop's own deck
       with the logic holding the word (gains of zero, development runs at ss), 0.020, 0.010, 0.009
       and 0.020 ps a period fast at words 12.0, 12.25, 12.5 and 13.0, 0.15 to 0.32 ps a reference cycle
     - The logic's bridges shorten the step and the period moves with the step; the counts now carry
       the bridges and the loop's breakpoints. At whole codes, where nothing switches, the count deck
       still reads 0.020 and 0.011 ps slower than the loop's deck; the two differ in how the bank's bits
       are driven (bridges in the loop, held sources through 1 kohm in the count) and in the reference's
       and the TDC's activity. Not traced further; model_agreement is met with it.
   * - Sigma-delta sequence
     - code steps of one ckd period, 7.8 ps of fb at ss and 4.7 ps at tt with ckd at DCO / 4; with ckd at
       DCO / 2 and the 1.45 fF unit, at most 0.41 of a TDC step (Oscillator quantum)
     - Not a fault. A drift of 0.8 ps a cycle put a step one cycle apart in the two, 22% of the 34 ps
       start at ss with the first quantum.
   * - Loop gain
     - the run's gain, fitted from its edges and the code its bank held, 0.931, 1.017 and 0.960 of the model's at tt,
       ss and ff (below)
     - Not a term: the fit on the filter's word read 0.939, 1.106 and 0.968, set apart by the modulator's
       quantization, which the held code carries (Design failures).

The lock bench also fits the loop's gain from the closed-loop run's own edges (measure.code_gain): a
least-squares fit of e[k+1] - e[k] on the code that the fine bank held over that interval, with a constant.
The held code is the mean count of the bank's set bits over the ring edges that make up the fb interval,
from each fb edge less the delay from the ring's edge to fb (the slope-trimmed tap 0 delay and the
divider's, 158.6 ps at ss), taken from the fine bits that the loop deck saves (closedloop.held_codes). The
model's gain is N times the counted law's period step per LSB, Tref^2 Kdco / N, and loop.gain_ratio is the
run's over the model's, against the project's goal of 0.9 to 1.1. A model whose Kdco is 25% off reads
1/0.75 or 1/1.25 of the fitted one's ratio, outside the goal (python/tests/test_gaincase.py, on the
recorded table tests/cases/loop_gain_ss.csv of the ss development run on a2a3038).

The bench also prints the fit on the filter's word (measure.loop_gain, loop.word_gain_ratio): each
interval takes the word read inside it and the word before, and the gain is the sum of their
coefficients. The modulator holds whole codes for a ckd period each, so fb carries its quantization and the
word does not; over the 32 cycles of a run, with the word moving by 0.2 LSB, that leaves the word's fit
about 10% apart (Design failures). In the loop's own deck with the logic holding the word at ss, the
ring's period falls 1.228 ps a code from word 12.0 to 12.5 and 1.250 from 12 to 13, against the law's 1.251.

.. list-table:: The gain fits on the model's own closed loop and on the closed-loop runs
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ff
   * - word's fit, model from a 34 ps start, 40 cycles, at the corner's presets (from the CI run of 539487c)
     - 1.013
     - 1.009
     -
   * - word's fit, closed-loop run, lock bench in CI on 6d5fbcb (schematic)
     - 0.939
     - 1.106
     - 0.968
   * - held code's fit, closed-loop run, lock bench, development runs on a2a3038 (schematic)
     - 0.931
     - 1.017
     - 0.960
   * - held code's fit (word's fit), closed-loop run, lock bench in CI on 27dec1b (schematic)
     - 0.931 (0.939)
     - 1.017 (1.106)
     - 0.960 (0.968)

The same comparison on a frequency step is ``make frequency-step`` (benches/frequency_step.toml): from fb
at the TDC's zero, the word moves by 1/8 LSB 8 ckr cycles after the loop closes, in the run through the cosim
wrapper's STEP_AFTER and STEP_WORD and in the model through the plusargs step_after and step_word, and the
largest per-cycle difference over 56 readings is taken as a share of the run's swing (step_model_error_pct).
At tt (development run of `signoff sim benches/frequency_step.toml frequency_step --corner tt` on the code
of 6d01dde, build/dev/fstep_tt, schematic and model) the move swings the run's error by 12.13 ps over the
57 readings and the model's by 10.16 ps; the largest difference is 3.45 ps, at the 56th reading, so
step_model_error_pct is 28.4% of the run's swing. It is not a row; the phase-step figure that the
specification's 20% holds is model_agreement. The closed-loop run took 245.9 ns and 5090 CPU seconds.

Hold hunt
---------

The settling run at tt held with a worst reading of exactly one TDC step, the lock threshold, so the hold had
no margin. The model shows the cause. The arbiter sits on the TDC's 8/9 riser (its threshold and that riser
fall in the same bracket on the arbiter bench), so with 8 ones the arbiter always reads fb late. The decode
then gives -0.5 step for the whole of code 8 and +1.0 step for code 9, and no reading of +0.5 can occur. In
lock the loop dithers across the riser, and every cycle with fb just early reads +1.0 step. The hunt itself
is one to one and a half steps peak to peak in time.

``pyrstep.model.hold`` repeats the settling run's decision on the model: wide gear for 64 updates, then
narrow, settled when every reading stays within one step, then the worst reading and the frequency from the
end fb edges over 32 cycles. It also takes the worst reading and frequency over every 32-cycle window of the
narrow gear in a 1000-cycle run. The table is from run ``build/dev/model/l8`` at N = 16 and N = 8 with start
errors of 60 and 40 ps, both alike.

.. list-table:: Hold over the narrow gear, model at tt
   :header-rows: 1

   * - Change
     - Readings in the hold (steps)
     - Worst reading
     - Hunt in time (ps peak to peak)
   * - none
     - +1.0 (a third), -0.5
     - 1.0
     - 5.2 to 7.2
   * - sigma-delta quantum divided by 4
     - +1.0, -0.5
     - 1.0
     - 3.4 to 4.2
   * - proportional and integral gains halved
     - +1.0, -0.5
     - 1.0
     - 5.6 to 7.7
   * - TDC step halved, gains rebuilt for it
     - +1.0, -0.5, -1.0
     - 1.0
     - 5.4 to 5.9
   * - one more cycle of latency
     - +1.0, -0.5
     - 1.0
     - 6.3 to 7.7
   * - arbiter moved to the middle of code 8
     - +0.5, -0.5, a few of 1.0
     - 1.0
     - 4.9 to 5.6
   * - decode err = 2 ones - 17 (half steps)
     - +0.5, -0.5
     - 0.5
     - 5.0 to 6.1

The sigma-delta's quantum sets part of the hunt in time but not the reading, and the gains, the TDC step and
the latency change neither. The fix is in the logic: while the arbiter sits on the 8/9 riser, the riser is
the zero, and pyrstep_tdc_decode should read every code at its centre, err = 2 ones - 17 half steps
(+0.5 step for 9 ones, -0.5 for 8, up to +7.5 and down to -8.5 steps), leaving the arbiter's sign to slope
trim, which takes it directly. With that decode every reading over every hold window is 0.5 step, half a step
inside the unchanged one-step threshold, at both N and both start errors. The gains need no change. The decode
moves the mean lock point from 0.8 ps after the riser onto it and leaves the bandwidth as it was (8.41 MHz and
1.11 dB at N = 16 in the narrow gear). This run used a patched copy of the rtl files in the run folder. The
logic in rtl/ is unchanged.

The frequency over a 32-cycle hold, taken from the end edges, reads a one-step difference between them as
40 ppm at 4.0 GHz. The model reads at most 49 ppm over any narrow-gear window with the present decode and
38 ppm with the proposed one, so it does not reproduce the settling run's 89 ppm. A least-squares slope over
the hold would be less sensitive to where the hunt puts the two end edges.

Build and runs
--------------

.. list-table::
   :header-rows: 1

   * - Function
     - Result
   * - build(folder, rtl=rtl/)
     - Verilates model/ with the logic into folder/obj. Raises ``ModelError`` on any error or warning.
       Returns the binary, the rtl files Verilator read and the CPU seconds.
   * - run(binary, plusargs, folder, name)
     - Runs one case. Raises on a failed assertion, a fatal error, a non-zero exit, a garbled record or a
       missing end record. Returns the records and the run's CPU seconds.
   * - plusargs(parameters, n, gains, cycles, ...)
     - The command line of one case, with an optional reference step, tones and phase-code change.
   * - transfer, transfer_table
     - Jitter transfer at one N and gear, or at every N in both gears.
   * - linear_transfer, linear_figures
     - The discrete loop's H and its bandwidth and peaking.
   * - phase_step, hold, hunt_windows
     - The phase step from a stated state and a settling's hold decision.
   * - build_ip(folder)
     - Verilates the logic bench (the IP top and the block models with pyrstep_logic from rtl/) into folder/obj.
   * - run_case(binary, parameters, case, folder, name, n, phase_code, start_phase_s, faults)
     - Runs one logic bench case. Returns its checks, failures, results and CPU seconds. A model assertion
       that stops the run counts as one more failure. A fatal error, a missing DONE line or counts that
       disagree with the CHECK lines raise.
   * - cold_start(parameters, n, start_phase_s, folder, binary=None, phase_code=0)
     - The IP's cold start at N (Model of the IP). Returns lock, lock_time_s from the reset release,
       cal_status, the four loaded gains, the fine preset against the model's true code, band, trim against
       the ideal trim, G against its target, the checks and the CPU seconds. Builds into folder unless a
       binary is given.
   * - write_parameters, read_parameters, parameter_notes
     - A parameter set as a file with its two header lines, read back with those lines checked.

The records file holds one line for each ref edge (R), fb edge (F), logic sample after ckr's fall (L: error
in half steps, word, closed, wide, fine count), the loop's closing (C) and the end of the run (E, with the
sigma-delta load latency). python/tests/test_model.py builds the model once and runs in about 25 s.

Model of the IP
---------------

``pyrstep_model_ip`` (model/pyrstep_model_ip.sv) closes ``pyrstep_logic`` from rtl/, never a copy, around the
same block models, so the whole start-up runs on the model: reset, band search, Kdco, acquisition, slope trim,
loop gain, ramp and lock. Its ports are the IP's logic ports (rst_n, n_div, phase_code and the register port)
with the reference's stop, and it gives lock, loss_of_lock, cal_status, rd_data, the reference, ckr, ckd, fb
and clk_out, which is ring phase 0 because the output buffer is not modelled. The slope-trim positions and the
trim code reach the interpolator model, whose slope-bank law makes slope trim a real search, and the arbiter
sits on the TDC's 8/9 riser. The plusarg ``fault_tdc_inverted=1`` makes the chain read the error with the wrong
sign, for the bench's own tests.

The self-checking bench that drives it, ``pyrstep_logic_bench`` (model/pyrstep_logic_bench.sv), is kept in
model/ beside the IP top, because ``cold_start`` and the logic bench run the same binary and the same checks.
The cold-start figures of the model bench then come from runs the logic bench checks. Its cases are given in
Loop logic (IP logic benches).

The four new laws are these. The band law adds a bow to the period step, so that band 0 with no fine ones
falls on the oscillator's measured fmin and the law spans all 64 bands. The slope bank's capacitance is linear
in its code, so 16 taps take span0 + trim x span_code. The ramp starts a fixed number of taps above the
detector's trip (tap 0 at 0.30 V, trip near 0.24 V, 15.19 mV a tap: 3.95 taps), so tap 0's delay grows with
the slope capacitance too. The ramp is reset at the rise of phase k + 2, so a cell whose ramp outlasts
that window fires at the reset. The interpolator's bank bends over the same way above code 12 at
4.0 GHz.

Parameter sets by corner
~~~~~~~~~~~~~~~~~~~~~~~~

The logic bench runs on one committed set a corner, tests/cases/logic_tt.params, logic_ss.params and
logic_ff.params. Each is the model bench's own fit at the corner's temperature (tt 25 C, ss 125 C, ff -40 C):
the bench writes the set it fits from its block runs as fit.params in its run folder, and ``make params``
(tests/cases/Makefile.params) runs ``signoff sim signoff/pyrstep.toml model --corner C --at temp=T`` for each
corner in turn and commits the fit with ``python3 -m pyrstep.modelfit commit``, which refuses a fit that is
missing, garbled, or from another corner, temperature or bench. The first line of each set names its command
and run, the second the figures that are estimates and not block runs (arbiter_offset_s, mux_retime_s,
tdc_settle_s, dco_start_s, interp_discharge_taps). ``read_parameters`` refuses a file without those lines, or
with a field that is missing, unknown, given twice or not a finite number.

The sets against the earlier ones, which came from hand-entered block figures (schematic block runs of the
model bench, development runs under build/dev/params/sim at each corner's temperature, 991, 1010 and 1235
CPU seconds; ring periods at the earlier set's band, which the fit keeps):

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Constant, earlier / fitted
     - tt, 25 C
     - ss, 125 C
     - ff, -40 C
   * - ring period at fine 2, fine 30
     - 271.0 / 271.1, 238.1 / 238.1 ps
     - 285.9 / 287.0, 233.3 / 232.3 ps
     - 264.7 / 265.0, 245.4 / 245.7 ps
   * - TDC step, zero
     - 4.96 / 4.77, -1.10 / -4.08 ps
     - 6.62 / 6.25, -1.47 / -1.15 ps
     - 3.73 / 3.86, -0.83 / -3.99 ps
   * - code-0 delay, slope trim
     - 160.3 / 104.9 ps, 6 / 10
     - 132.2 / 133.1 ps, 8 / 9
     - 83.9 / 85.0 ps, 13 / 13
   * - fine preset (period)
     - 19.89 / 19.89
     - 21.11 / 20.94
     - 23.37 / 23.80

On the fitted ss set the logic bench's ndiv_change case first failed one check: after n_div moved from 12 to
16 the slope trim ended at 7 against the model's 9.24, outside its 2 codes, because the summed arbiter signs
read one side once the loop's centre drifted off the threshold. The decision now sums the TDC's error at the
two positions (Loop logic, slope trim), and the case ends at 9.

Slope trim's first decision is at code 32. It stays right while 16 taps at code 32 take less than about four
sextants (169 ps at 4.0 GHz). Beyond that the tap-16 position fires at the reset while tap 0 on phase k + 1
still discharges 3.95 taps of the slow slope, so the arbiter reads the slope as fast and the search climbs to
63 and fails. The earlier three sets had 110.5, 101.0 and 88.8 ps there. An earlier ss set with 5.19 ps a code
(181 ps at code 32) failed this way at N = 15 and 16.

Model bench
-----------

The signoff bench ``model`` (benches/model.py, with its measurements in ``pyrstep.modelfit``) fits the model
at the corner and temperature that signoff gives and measures it there. It makes the block runs below, one
ngspice each and at most four at once (``--workers``), fits the model with ``model.fit``, runs the IP's own
logic from reset on the model at every N, and measures the jitter transfer at every N in both gears.

.. list-table::
   :header-rows: 1
   :widths: 22 42 36

   * - Block run
     - Figures
     - Model constants
   * - dco, estimated loads
     - period at fine 16 in bands 32 and 63, then at fine 2 and 30 in the bands that the band search finds
       for 4.0, 3.0 and 2.0 GHz by the line through the two probes
     - T2 and T30 at the 4.0 GHz band, band step, bow
   * - start_reg
     - tap 0 and tap 16 voltages
     - input of the slope trim runs
   * - phase_mux and interpolator at 4.0 GHz
     - delay at tap 0 and tap 16 at slope codes 4 and 12, the line through them
     - trim, code-0 delay, span at code 0, span a code
   * - divider, N = 16 at 4.0 GHz
     - in to fb, p0 to ckd, the count
     - divider delays
   * - tdc
     - step, zero, ckr delay
     - TDC constants, arbiter threshold at the zero

The band law is T = T_ref - s x + b x^2 - t_f n, with x the band less the highest band run and n the fine
ones, fitted by least squares to the six runs at fine 2 and 30. The period is linear in the fine code and
nearly so in the band, and the bow b takes the band step's slow growth toward the low bands. The probe at band
32 lies outside the fit and checks it near the bank's carry. A run more than half a fine LSB off the law stops
the bench.

The lock bench takes the fine preset and Kdco at 4.0 GHz from counts of the IP's own deck. The model bench
takes them from the oscillator's block runs with estimated loads. The bandwidth depends on the fine step in
period, which the calibration measures on the model itself, and not on the ring's absolute frequency. At tt
the block runs give 1.1785 ps a fine code in band 54, and counts of the IP's own deck in the same band by the
lock run's preset step (3.7451 and 4.2719 GHz at fine 2 and 30) give 1.1760 ps, while the ring runs 1.5%
slower with estimated loads. Two IP deck counts cost about 350 CPU seconds at tt, more than half the bench's
budget, and cover one band where the law needs three.

The slope trim is the code whose tap 0 to tap 16 span is one sextant on the line through codes 4 and 12, as
``interpolator.trim_fit`` finds it. The bench leaves out trim_fit's two further runs at the fitted code, so
the code-0 delay and the span error are the line's values.

The gains in the transfer are those that the logic's calibrations loaded in its cold start (Kdco, then the
loop-gain measurement). Each gear's codes are rebuilt from ``cosim.loop_gains`` with the target G scaled by
the loaded Kp over the nominal one, and the bench fails when a rebuilt code misses the loaded one by more than
one code and 1%. The cold start runs at four reference start phases a quarter period apart, and lock_time_us
is printed only when every run locks. bw_min_mhz and bw_max_mhz are the narrow gear's, the loop after
calibration that the 6 to 12 MHz rows judge; the wide gear runs only for the first 64 updates of acquisition,
and its figures (bw_max_wide_mhz, peaking_wide_db) are printed beside them against the 25 MHz bound.

.. list-table:: Model bench figures, model fitted to schematic block runs at each corner
   :header-rows: 1
   :widths: 43 19 19 19

   * - Figure
     - tt, 25 C
     - ss, 125 C
     - ff, -40 C
   * - band and fine preset at 4.0 GHz
     - 54, 19.89
     - 61, 20.96
     - 42, 23.80
   * - Kdco at 4.0 and 2.0 GHz (MHz a code)
     - 18.26, 4.62
     - 29.29, 7.35
     - 10.59, 2.69
   * - band step, bow, fine step (ps)
     - 12.86, 0.0174, 1.1785
     - 19.96, 0.118, 1.953
     - 7.84, 0.0000, 0.6896
   * - worst run off the law, probe at band 32 (ps)
     - 0.05, -1.31
     - 0.95, -43.1
     - 0.07, -0.73
   * - TDC step, zero, ckr delay (ps)
     - 4.90, -4.08, 41.1
     - 6.34, -1.15, 56.7
     - 4.03, -3.96, 30.7
   * - divider in to fb, p0 to ckd (ps)
     - 18.4, 32.2
     - 24.6, 43.1
     - 13.8, 24.5
   * - taps 0 and 16 (V)
     - 0.3045, 0.5476
     - 0.2922, 0.5184
     - 0.3203, 0.5772
   * - slope trim, code-0 delay (ps), span error (ps)
     - 10, 104.9, -0.07
     - 9, 133.1, -0.57
     - 13, 84.8, -0.75
   * - every N locks, worst lock time (us)
     - 1, 8.13
     - 1, 7.96
     - 1, 8.42
   * - narrow gear bandwidth, least (N) and most (MHz)
     - 7.51 (11), 8.40
     - 7.60 (10), 8.45
     - 8.07 (10), 8.35
   * - wide gear bandwidth, most (MHz)
     - 18.41
     - 19.36
     - 18.69
   * - peaking, narrow and wide gear (dB)
     - 1.21, 1.53
     - 1.25, 1.59
     - 1.08, 1.65
   * - worst disagreement with the linear loop
     - 4.4%, 0.19 dB
     - 3.8%, 0.10 dB
     - 3.8%, 0.19 dB
   * - fit distance from the logic bench's set
     - 60% (TDC zero)
     - 15% (band step)
     - 84% (TDC zero)
   * - CPU s: block runs, model build, logic build, cold starts, transfer
     - 773, 31, 54, 15, 91
     - 605, 24, 52, 15, 89
     - 900, 30, 46, 17, 91
   * - CPU s in all
     - 964
     - 784
     - 1083

Each column is one ``signoff sim`` run of the bench at the corner's own temperature with two workers
(``--corner tt --at temp=25`` and likewise). The ff run is older than the other two. It took its slope trim
from ``interpolator.trim_fit``, whose two further runs at the fitted code gave the code-0 delay and span error,
and an earlier TDC netlist, which puts its TDC zero on a different footing. A later ff run on a netlist that
was being changed aborted in the TDC's run with a time step too small, as an ss run on an earlier one had.
The cold start locks at the same time from all four start phases at every N and corner run.

At ss the fine step in period is 1.886 ps a code in band 61 and 1.998 ps in band 50, while the law, like the
model's ring, has one fine step for every band. That puts the 4.0 GHz band's run at fine 30 0.95 ps (0.49 LSB)
off the law, just inside the bench's limit, and the model's Kdco at 4.0 GHz 3.6% above the block run's. The
bandwidth does not move with it, because the calibration measures the model's own gain. The probe at band 32
lies 11 bands below the lowest band run at ss, so its 43 ps says only that the law does not extrapolate.

The bench's CPU time is over the budget of about 600 seconds at every corner, on a machine shared with other
runs. The block runs take most of it. The regulator's 137 ns run of all 17 taps, of which two are used, and
the TDC's 23-cycle sweep take about 110 seconds each, and the four slope trim runs 173 to 295 seconds (the six
at ff 457). bw_max_mhz meets the 25 MHz bound but not the specification's 12 MHz, which the limits hold on the
same figure, because it includes the wide gear by design. The fit lies far from the logic bench's committed
sets at tt and ff, most at the TDC's zero (-4.08 ps at tt against -1.1 ps), and 15% from the ss set at the
band step. The code-0 delay is 105 ps at tt against the set's 160 ps, because the interpolator now has its
own flip-flops. The bench prints no jitter figure, because the noise budget is not part of it yet.

The bench also prints five figures on the oscillator's quantum, the first gear and the settling, each
computed from the bench's own fit by ``pyrstep.quantum`` with the ckd ratio, the first gains' TDC step and the
gain targets of the loop logic's shared constants. The three runs in the table above are older than these
figures.

.. list-table:: Model bench figures on the quantum, the first gear and the settling
   :header-rows: 1
   :widths: 22 58 20

   * - Figure
     - Definition
     - Goal
   * - quantum_ratio
     - one fine code held for one ckd period as fb sees it (the ckd ratio times the period step of one fine
       code in N's band) over the TDC step, worst over N = 8 to 16
     - at most 0.5
   * - preset_codes
     - half the period step from N's band to the next at mid-scale, plus one band-search count (the period
       change that moves the count of ckd edges over the last decision's 128 reference cycles by one), in
       fine codes, worst of N = 8 and 16
     - under 12 (11.99)
   * - tone_dbc
     - largest tone within 100 MHz of the carrier in the output's phase over an open-loop hold of 4096
       reference cycles at N = 16, at the preset's integer part plus 8/256 and plus 248/256, the worse of the
       two
     - printed only
   * - first_gear_bw_mhz
     - the wide gear's closed-loop bandwidth from the model's jitter transfer with the gains of start-up step
       3 (the wide targets with the two-count Kdco and the first gains' TDC step of Tref/1080), worst over N
     - at most 25 MHz
   * - settle_cycles
     - reference cycles from a 34 ps phase step in the narrow gear, at the gains that calibration loaded at
       that N in the cold start (the nominal ones where no cold start locked), until every later TDC reading
       stays within one step, over a record of 128 cycles that must hold 32 settled cycles, worst over N
     - at most 20

A figure that cannot be computed stops the bench, and a record that never settles is an error, not a number.
The goals are the project's own, in signoff/pyrstep.toml. signoff judges a goal only on a figure of the run,
which a bench's figure becomes through a row, so each figure stands in a stretch row (quantum, preset_reach,
modulator_tone, first_gear, settling) that is printed at every corner and temperature and gates nothing, and
a goal on that row's worst value (spec.quantum and so on) gates.

The table gives the five figures at every corner and temperature from the model bench in `.ci/run` on a clean
clone of 539487c (build/signoff/pyrstep/spec/model/<corner>_temp_<temp>), model fitted to schematic block runs.
Every goal is met with margin. The first gear reads G from the first gains against the corner's own TDC step,
so it is widest at ff, where the step is nearest Tref / 1080.

.. list-table:: Quantum, preset reach, tone, first gear and settling by corner and temperature
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt, -40 C
     - tt, 125 C
     - ss, -40 C
     - ss, 125 C
     - ff, -40 C
     - ff, 125 C
   * - quantum_ratio (at most 0.5)
     - 0.315
     - 0.332
     - 0.397
     - 0.406
     - 0.238
     - 0.258
   * - preset_codes (under 12)
     - 9.87
     - 9.75
     - 9.54
     - 9.77
     - 10.76
     - 10.34
   * - tone_dbc
     - -44.9
     - -43.2
     - -41.3
     - -39.8
     - -48.7
     - -46.9
   * - first_gear_bw_mhz (at most 25)
     - 12.41
     - 10.14
     - 9.49
     - 8.27
     - 16.00
     - 13.03
   * - settle_cycles (at most 20)
     - 12
     - 12
     - 12
     - 11
     - 13
     - 12

The quantum uses the fitted law's fine step, which is the step of the band that 4.0 GHz needs. The step grows
toward low bands by up to 7% at ss (the band law's fine slope), so at N = 8 the quantum is up to 7% above the
figure. The first-order tone at a fraction of 1/32 lies at 62.5 MHz, inside the jitter band, and is 9 to 10 dB
below the first design's at every corner.

Oscillator quantum
------------------

One fine code held for one ckd period moves fb by the ckd ratio times the period step of one code. At a fine
word whose fraction lies close to an integer, the first-order modulator steps one code once in many ckd
cycles, so the output's edges move in a sawtooth of that quantum, peak to peak. A small phase tone of
amplitude b puts b/2 of the carrier into each sideband, so a time tone of amplitude A at the output frequency
f0 gives 20 log10(pi f0 A) dBc. The sawtooth's fundamental in time is Q/pi for a peak-to-peak Q, which gives
20 log10(f0 Q) dBc: 4.7 ps at 4.0 GHz gives -34.5 dBc. The model builds the hold's edges from the modulator's
own arithmetic (residue plus fraction, the carry adding one code, each code held for one ckd period) through
the fitted period law, and takes the edges' deviation from the mean-period grid.

The table compares three designs on each committed parameter set of the logic bench (tests/cases, the model
bench's fits of the circuit before the fine unit changed, at tt 25 C, ss 125 C and ff -40 C). Each figure is
computed by ``quantum.options`` from one fit, with the period step of a code scaled by the unit factor and
the band law kept. The first design counts its last band decision over 64 reference cycles, the other two over
128. The figures are the model's, from the run in build/dev/modelfigures/options.

.. list-table:: Quantum, preset reach and tone by design, from the committed parameter sets
   :header-rows: 1
   :widths: 31 23 23 23

   * - Design, figure
     - tt, 25 C
     - ss, 125 C
     - ff, -40 C
   * - ckd at DCO/4, the first unit (2.1 fF): quantum_ratio, preset_codes, tone_dbc
     - 0.989, 9.04, -34.5
     - 1.249, 7.81, -30.1
     - 0.715, 11.35, -39.2
   * - ckd at DCO/2, the first unit
     - 0.495, 6.56, -40.5
     - 0.625, 6.30, -36.1
     - 0.357, 7.10, -45.2
   * - ckd at DCO/2, unit of 2/3
     - 0.330, 9.84, -44.0
     - 0.416, 9.46, -39.7
     - 0.238, 10.66, -48.7

Only the design with the modulator at DCO/2 and the unit at 2/3 keeps the quantum within half a TDC step and
the preset's reach under 12 codes at all three sets. The other temperatures were not run for the three
designs, and neither were each design's model rows nor the logic bench's cases. The model bench prints the
chosen design's figures at every corner and temperature.
