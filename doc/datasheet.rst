Pyrstep datasheet
=================

Pyrstep is an integer-N all-digital PLL that multiplies a 250 MHz reference by N = 8 to 16 into a 2.0 to
4.0 GHz clock. A constant-slope phase interpolator in the feedback path places the clock against the
reference in 32 steps per output cycle (7.8 ps at 4.0 GHz). The design is pre-layout on the ASAP7
predictive models at 0.7 V. Every figure here is from the schematic, with ideal resistors and capacitors
scaled by the corner's rfac and cfac and 0.15 fF of estimated wire load on every local net, unless it
says otherwise. No layout is drawn, so no figure is from an extracted layout.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Description
   * - vdd, vss
     - supply
     - 0.7 V, 5% either way
   * - ref
     - in
     - 250 MHz reference, from 100 ohm with 30 ps edges
   * - rst_n
     - in
     - asynchronous reset, released synchronously to ckr
   * - n_div[4:0]
     - in
     - divide ratio 8 to 16; another value is refused and the last valid one kept
   * - phase_code[4:0]
     - in
     - output phase in 11.25 degree steps
   * - clk_out
     - out
     - N x 250 MHz into the clock spine (50 fF, 40 ohm, 50 fF, 20 fF receiver)
   * - wr_en, wr_addr[3:0], wr_data[7:0]
     - in
     - register writes, synchronous to ref
   * - rd_data[7:0]
     - out
     - the register at wr_addr
   * - lock, loss_of_lock
     - out
     - lock after 64 cycles within one TDC step; loss_of_lock is sticky until cleared by a register write.
       loss_of_lock is not raised when the fail bit opens the loop; cal_status bit 0 reports that.
   * - cal_status[3:0]
     - out
     - busy, band done, trim done, fail

The register map is in doc/blocks/logic.rst (Register map). The four filter gains, the bit that skips the
wide gear and the bit that keeps calibration from loading the gains are registers.

Operation
---------

After reset the start-up sequencer enables the oscillator and the regulator, searches the band with six
binary decisions counting ckd (DCO / 2) at mid-scale fine code, over 64 reference cycles and 128 for the
last, keeps the nearer of its result and the band above after one more 128-cycle count, counts at fine codes
2 and 30 over 256 cycles each and presets the fine code interpolated in period, restarts the divider on a reference
edge and closes the loop at the wide gear (G = 0.20, Ki/Kp = 1/32) for 64 updates, trims the slope bank on
the arbiter's sign, measures the loop gain from TDC ramps with the filter held, loads Kp and Ki for the
narrow target (G = 0.126 at N = 8 to 0.136 at N = 16, Ki/Kp = 1/96), ramps to phase_code one step every 4
cycles (a later phase_code one step every 8) and asserts lock. The band and slope trim are held from
calibration, and only the fine bank follows a later change, over about 30 to 40 C from the calibration's
temperature at tt (45 to 60 C at ss, 20 to 30 C at ff) with the preset at mid-scale; past the bank's end the fail
bit sets, lock falls and the loop opens until a recal write or reset. The preset can lie up to about 11 codes from
mid-scale (the preset's reach, model.preset_codes), which leaves as little as a quarter of that range towards
the nearer end. The range is 15 fine codes over the ring's drift at the bands that 4.0 GHz selects, from the ring
laws of the model bench's fits at -40 and 125 C (schematic; development runs at ss and ff on 3e6da63 and at tt on
c0cab24, whose circuits are the same). How
far the supply may move is not given, because no run of the project moves the supply alone (pending,
tracking_supply). The TDC's code reads the middle of each step (2 ones - 17 half steps), so a held
loop reads plus or minus half a step against the one-step lock threshold. doc/blocks/logic.rst gives each
step, its cycle count and its checks.

Lock run
--------

The lock bench (`loop` in signoff/pyrstep.toml, python/pyrstep/closedloop.py) runs the specification's
method at tt, ss and ff, one closed-loop run of the whole IP on transistors from the in-situ presets, at
4.0 GHz, N = 16 and code 0. Every figure names its run.

* Block runs at the corner give the oscillator's band (ring with estimated loads), the regulator's taps,
  the divider, the TDC's step and zero, and slope trim from the interpolator's tap 0 and tap 16 delays.
  The IP deck's counts start as soon as the band is known, and slope trim follows the regulator's taps.
  Three cases run beside them (lockrun.block_cases): the TDC range case (fb from 2 ns early to 2 ns
  late), the interpolator's reset case (rst_n released at six points of a ring period) and the arbiter's
  memory case (threshold after a 0 and after a 1).
* Presets come from the IP's own deck (benches/lock_count.sp). Open-loop runs of spice/pyrstep.sp with
  every block and load count the ring at fine codes 2 and 30 from 2 to 6 ns after power-up, with the
  banks' bits rising with the supply, the logic's input loads and bridges, and the closed-loop run's dead
  sources round the reference edge, since the ring's period moves with the time step that those set
  (Design failures); the preset is interpolated in period. One more count at the
  preset's nearest whole code, at the trim the run takes, must lie within 0.1 LSB of that line
  (residual_lsb), and the run starts from the law moved through it (lockrun.counted_law). The filter's
  narrow gains come from that law's Kdco at the preset and the TDC's step at the corner.
* The closed-loop run (benches/lock_loop.sp) has every analog block on transistors through the IP's top
  level, the logic in d_cosim at its narrow gain and the clock spine on clk_out. The band is held at its
  preset from power-up, as in the counts, and the logic's band output is watched and must equal the
  preset once the loop closes. The control block stops at fb's first rise after the restart, places
  ref's closing edge and every edge after it 34 ps after that rise less the TDC's zero, moves dead pulse
  sources to put a corner every 4 ps from 30 ps before each of those edges to 154 ps after it, so that
  the TDC reads as in its block runs (Design failures), reads the TDC half
  a nanosecond before each ckr edge, and ends the run one nanosecond after the 18th reading in a row
  within one step, or after 90 readings.
* A deck is refused before it runs if it holds a behavioural, controlled, line or switch element or an
  XSPICE element other than the logic's (closedloop.checked_deck); python/tests/test_lock_decks.py plants
  each kind.
* The model, fitted to the same block runs and the same counted law, runs the same start from the same
  fine word with the run's own gain codes. Its fb-to-ref error of each cycle from the closing edge to the
  settled instant is compared with the run's edges (model_error_pct).
* The loop's gain is fitted from the closed-loop run's own edges and the code that its fine bank held,
  the step of e[k+1] - e[k] per LSB of the code held over each fb interval (measure.code_gain, from the
  saved fine bits), and printed over the model's Tref^2 Kdco / N as loop.gain_ratio against the
  project's goal of 0.9 to 1.1; the fit on the filter's word is printed beside it as loop.word_gain_ratio
  (doc/model.rst, Agreement with the closed-loop run).
* The lock decks save only the vectors that they read (.save), the fine bank's 32 bits among them, and
  every run's profile carries its peak memory (loop.loop_peak_mb for the closed-loop run).

loop.locked is 1 only when the residual is under 0.1 LSB and the run counts 16 ring periods in every fb
period, starts at least 30 ps from the TDC's zero by its own edges with a first reading of that sign,
moves the fine word against that reading, reads inside the chain wherever the edges put fb inside it (a
saturated reading stands only where they put fb past that end, within a step, with its sign), settles
within one step and holds there for 16 reference cycles with the frequency within 100 ppm, and has a
ring-to-fb delay within 10 ps of the interpolator's and divider's block runs at code 0 (a toggle parity
flipped at reset moves it by half a period). The spur is taken from the phase of clk_out's edges at the
spine's end over the run's last 8 reference cycles, and the power from the supply current over the same
cycles.

The IP's deck runs at up to 4, 5 and 2.5 ps a step at tt, ss and ff (Design failures), and the counts and
the closed-loop run of a corner take the same step, because the step moves the ring's period.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step that runs 10 ns
     - Fine 2 period at 2 ps
     - Shift at the step used (fine 2, fine 30)
   * - tt
     - 4 ps (5 ps aborts at 1.37 ns)
     - 268.520 ps
     - +0.157, +0.181 ps (0.13, 0.15 LSB)
   * - ss
     - 6 ps (8 ps aborts at 5.27 ns); 5 ps used
     - 281.880 ps
     - +0.272 ps at fine 2 at 5 ps (0.14 LSB)
   * - ff
     - 2.5 ps (3 ps aborts at 4.09 ns, 4 ps at 1.00 ns)
     - 263.287 ps
     - +0.030, +0.033 ps (0.04, 0.05 LSB)

The figures below are schematic, 4.0 GHz, N = 16, code 0, from the lock bench in `.ci/run` on a clean
clone of commit 27dec1b (build/signoff/pyrstep/spec/loop/<corner>), with ckd at DCO / 2, the 1.45 fF fine
unit and the narrow zero at Ki/Kp = 1/96.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - loop.locked
     - 1
     - 1
     - 1
   * - band; IP-deck counts at fine 2 and 30, 2 to 6 ns
     - 54; 3.89450, 4.25949 GHz
     - 61; 3.80272, 4.38692 GHz
     - 42; 3.90232, 4.10914 GHz
   * - residual at the nearest code (under 0.1 LSB); start word
     - -0.004 LSB; 10.622
     - +0.070 LSB; 12.300
     - -0.004 LSB; 15.589
   * - Kdco at the start word; slope trim; TDC step, zero
     - 12.57 MHz per LSB; 10; 4.77 ps, -4.08 ps
     - 20.00 MHz per LSB; 9; 6.25 ps, -1.15 ps
     - 7.37 MHz per LSB; 13; 3.86 ps, -3.99 ps
   * - narrow gains Kp, Ki (codes, 2^-17 LSB a step)
     - 6770, 71
     - 5579, 58
     - 9354, 97
   * - TDC range case, reset case, arbiter memory
     - pass, pass, -0.12 ps
     - pass, pass, -0.00 ps
     - pass, pass, -0.03 ps
   * - start error from the edges; first reading; first move of the fine word
     - +34.0 ps; +5.5 steps; -0.285 LSB
     - +34.0 ps; +3.5 steps; -0.152 LSB
     - +34.0 ps; +6.5 steps; -0.465 LSB
   * - TDC readings from the closing edge, half steps
     - 11 13 13 11 9 7 7 5 5 5 3 3 3 3 1 1 1 1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1
     - 7 9 9 9 7 7 5 5 3 3 3 3 3 3 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
     - 13 15 15 13 11 9 9 7 5 5 3 3 1 1 1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1
   * - settled after the close; hold: cycles, worst reading, frequency
     - 56 ns; 17, +0.5 step, -54.1 ppm
     - 56 ns; 17, +0.5 step, -31.8 ppm
     - 48 ns; 17, +0.5 step, -83.5 ppm
   * - ring periods in each fb period; ring-to-fb delay against the block runs
     - 16 in every one; +3.3 ps
     - 16 in every one; +5.8 ps
     - 16 in every one; +1.7 ps
   * - reference spur, clk_out at the spine's end, last 8 cycles
     - -62.2 dBc
     - -72.9 dBc
     - -70.1 dBc
   * - supply power of every analog block, last 8 cycles
     - 3.02 mW
     - 2.10 mW
     - 4.56 mW
   * - clk_out after ref at code 0
     - 164.2 ps (236.4 degrees)
     - 140.9 ps (202.9 degrees)
     - 183.8 ps (264.7 degrees)
   * - model against the run over its settling (at most 20%)
     - 10.6% over 15 cycles
     - 16.3% over 15 cycles
     - 3.5% over 13 cycles
   * - loop's gain from the run's edges and the bank's held code: run, model, ratio (goal 0.9 to 1.1);
       ratio of the fit on the filter's word
     - 11.70, 12.57 ps a cycle per LSB, 0.931; 0.939
     - 20.36, 20.01 ps a cycle per LSB, 1.017; 1.106
     - 7.08, 7.37 ps a cycle per LSB, 0.960; 0.968
   * - simulated; CPU of the closed-loop run; peak memory
     - 149.9 ns; 3132 s (20.9 s a ns); 114 MB
     - 150.0 ns; 2407 s (16.0 s a ns); 101 MB
     - 141.8 ns; 4041 s (28.5 s a ns); 141 MB

From a 34 ps start at the narrow gain the run settles 56, 56 and 48 ns after the close at tt, ss and ff,
against 224, 60 and 240 ns with the first design (CI on b262139), and the runs stop once 18 readings in a
row lie within one step. At ff the start is 8.8 steps of 3.86 ps, past the chain's end at +7.5, so a
reading saturates with the error's sign during the pull-in. The hold's frequency over 16 cycles reads the
lower zero's slow tail of a few ps after the error is within one step (-54 ppm at tt; the run of 539487c,
which held 24 cycles, read -27 ppm), inside the 100 ppm that lock asks. Fitted on the filter's word, the run's gain read 0.939, 1.106 and
0.968 of the model's in CI on 6d5fbcb; the modulator's quantization, which fb carries and the word does
not, set those apart, and the fit on the bank's held code removes it (Design failures). The model runs at
the run's own gain codes. On a frequency step at tt (the word
moved by 1/8 LSB, `make frequency-step`, development run build/dev/fstep_tt) the model misses the run by
28.4% of its 12.1 ps swing (doc/model.rst); that comparison is not a row.

doc/lock_transient.png shows the run at each corner: the fb-to-ref error from the edges and the TDC's
readings in TDC steps against time, with the model's error over the compared cycles. It is generated by
python/pyrstep/plots.py (`make plot RUNS=folder`) from the lock runs' lock.npz files; the committed plot is
from the lock bench in CI on 6d5fbcb, whose runs are the same as 27dec1b's.

The two-run method that the lock bench used before (a settling run with the oscillator and the feedback
chain stood in by B-sources, a pre-run and ten reference cycles on transistors) is withdrawn; its last
figures are in CI on 6d17147.

Model and logic bench
---------------------

The model (doc/model.rst) is real-number SystemVerilog of every analog block around the real logic, run in
Verilator with assertions. The model bench fits it at the corner and temperature from block runs and prints
the bandwidth and peaking after calibration at every N in both gears, and the lock time from reset at every
N, at four reference start phases and at phase codes 0 and 22 (the longest ramp, 16 steps from code 6). The logic bench runs the Verilator bench around the model at each corner's committed parameter set and
the Icarus reset test.

.. list-table::
   :header-rows: 1
   :widths: 46 18 36

   * - Figure
     - Value
     - Run
   * - narrow gear bandwidth over N = 8 to 16, at -40 C and 125 C (bandwidth_low, bandwidth_high)
     - tt 7.81 to 8.44, 7.81 to 8.36; ss 7.53 to 8.48, 7.51 to 8.50; ff 7.83 to 8.38, 7.80 to 8.33 MHz
     - model bench in CI on 9a5e902, model fitted to schematic block runs at each corner and temperature, with the slope trim's last decision
   * - wide gear bandwidth after calibration, most (bandwidth_limit reads the narrow gear)
     - tt 16.62, 16.97; ss 16.66, 16.76; ff 16.56, 16.72 MHz
     - model bench, as above
   * - wide gear with the first gains of calibration (goal, at most 25 MHz)
     - tt 12.41, 10.14; ss 9.49, 8.27; ff 16.00, 13.03 MHz
     - model bench, as above
   * - peaking, both gears (peaking)
     - tt 1.25, 1.17; ss 1.26, 1.17; ff 1.19, 1.18 dB
     - model bench, as above
   * - quantum over the TDC step; preset reach, fine codes (goals, at most 0.5 and under 12)
     - tt 0.315, 0.332; 9.87, 9.75. ss 0.397, 0.406; 9.54, 9.77. ff 0.238, 0.258; 10.76, 10.34
     - model bench, as above
   * - modulator tone at a word 1/32 from an integer, open loop
     - tt -44.9, -43.2; ss -41.3, -39.8; ff -48.7, -46.9 dBc
     - model bench, as above
   * - cycles to settle within one step from a 34 ps step (goal, at most 20)
     - tt 12, 12; ss 12, 11; ff 13, 13
     - model bench, as above
   * - lock time from reset, worst N, start phase and phase codes 0 and 22, with band search and slope trim
       (lock_time; lock_time_far_code holds code 22 alone, and code 22 is the slowest at every pair)
     - tt 9.79, 9.78; ss 9.32, 9.44; ff 9.36, 9.64 us; at code 0 tt 9.64, 9.60; ss 9.18, 9.30; ff 9.18, 9.50 us
     - model bench in CI on fc4066c (the other rows of this table: CI on 9a5e902)
   * - every N from 8 to 16 locks from reset (every_n_locks)
     - 1 at all six
     - model bench, as above
   * - failed checks over every case at tt, ss and ff (logic_bench)
     - 0
     - logic bench in CI on 9a5e902 (Verilator around the model at the committed sets)
   * - failing calibration flagged with the loop open and lock low (logic_cal_fail)
     - 1
     - logic bench
   * - outputs unknown after reset (logic_reset)
     - 0
     - logic bench, Icarus reset test
   * - cold starts locked, worst lock time (phase code 7N mod 32)
     - 27 of 27, 9.73 us
     - logic bench in CI on fc4066c, at the committed sets
   * - start-up with the oscillator moved from the committed set (logic.robust_ok, not a row)
     - 81 of 81; the slowest, ff with the period 1% short at N = 8 (code 24), locks in 9.975 us (10.195 us
       while the ramp after calibration stepped every 8 cycles)
     - logic bench: period law times 0.99, 0.997, 1.003 and 1.01 and Kdco times 0.75 and 1.25 at N = 8,
       10, 12 and 16, the band-edge cases and the review's case, at each corner's set
   * - band-edge cold starts, N = 8, target 0.55, 0.70 and 0.95 of a band step above mid-scale, 16 ring
       start delays, preset inside codes 4 to 28 (not a row)
     - 144 of 144
     - logic bench at each corner's set
   * - wide gear with the first gains at ff, N = 8, the fine-30 count one short (not a row)
     - 18.59 MHz
     - logic bench
   * - slope trim with the model's crossing 0.9 of a step above a code (case trim_above, counted in failures);
       crossings 0.1 and 0.9 above a code at every N within half a step (trim_edge, not a row)
     - on the code above at every corner's set; 50 of 54
     - logic bench

The committed sets (tests/cases/logic_tt.params, logic_ss.params, logic_ff.params) are the model bench's
fits of the present circuit at tt, 25 C; ss, 125 C; and ff, -40 C, written by `make params`
(build/dev/lead/params). In CI on 539487c the fresh fit lies 0% from the committed set at ss, 125 C and ff,
-40 C, and 10.5, 62.7, 48.2 and 24.0% at tt, -40 C; tt, 125 C; ss, -40 C and ff, 125 C, largest in the TDC's
zero as a share of the step and in the ring's period at fine 30, as before.

Oscillator and buffer benches
-----------------------------

**Oscillator bench** (bench dco: benches/dco.py, python/pyrstep/ringbench.py, deck benches/ring_sweep.sp).
The ring runs in its loads as in the IP's deck: the phase mux at code 0, the divider (its counter
standing, its p0 stage running) and the output buffer into the clock spine (50 fF, 40 ohm, 50 fF and a
20 fF receiver). The interpolator behind the mux is left out and the mux's outputs carry cwire: with it the
ring's period is the same (Design failures). Band and fine bits come from 1 kohm, as from a logic cell. At
each corner, at -40 and 125 C, the bench:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Step
     - What runs
   * - anchors
     - one transient over band 63 at fine 32, band 63 at fine 0 and band 0 at fine 0: the range's two ends,
       and a law of the period linear in the removed band and fine units
   * - window
     - both fine ends of every band from one below the band search's decision for 2.0 GHz to one above its
       decision for 4.0 GHz by that law, in two transients side by side; the bands in a snake, so that each
       change moves band or fine bits alone
   * - hold
     - after a change, 1.5 predicted periods (2.0 after band bit 4 moves, 2.5 after bit 5), then the period
       from the rising edges of whichever of the six phases has two in the next 1.25 periods; every period
       within 12% of the law's
   * - band search
     - the largest band whose mid-code frequency (the period linear in the fine code between the ends) is
       under the target, or the band above where that is nearer; a decision at the window's edge widens it
       by two bands a side and runs again
   * - figures
     - fmin_ghz (band 0, fine 0), fmax_ghz (band 63, fine 32), overlap_min_pct, the least of
       (f(b, 32) - f(b + 1, 0)) / (f(b + 1, 0) - f(b, 0)) over adjacent selectable bands, with
       overlap_min_band (b), band_2g and band_4g (the selectable bands' ends) and cpu_s
   * - step
     - 3 ps at tt, 4 ps at ss, 2.5 ps at ff (the deck aborts above them), 0.75 and 0.5 of it on an abort

.. list-table:: Oscillator bench in CI on 962ab4d (schematic)
   :header-rows: 1

   * - Corner
     - Lowest, band 0 at fine 0 (range_low, at most 2.0 GHz)
     - Highest, band 63 at fine 32 (range_high, at least 4.0 GHz)
     - Selectable bands
     - Least overlap (band_overlap, at least 20%)
     - Bands run
     - CPU (s)
   * - tt, -40 C
     - 1.138 GHz
     - 8.777 GHz
     - 31 to 51
     - 74.8% (31 and 32)
     - 25
     - 548
   * - tt, 125 C
     - 0.924 GHz
     - 6.971 GHz
     - 38 to 56
     - 83.6% (47 and 48)
     - 21
     - 468
   * - ss, -40 C
     - 0.753 GHz
     - 6.569 GHz
     - 44 to 58
     - 89.0% (47 and 48)
     - 18
     - 369
   * - ss, 125 C
     - 0.617 GHz
     - 5.255 GHz
     - 49 to 61
     - 98.4% (55 and 56)
     - 16
     - 308
   * - ff, -40 C
     - 1.705 GHz
     - 11.231 GHz
     - 10 to 42
     - 73.7% (31 and 32)
     - 36
     - 858
   * - ff, 125 C
     - 1.378 GHz
     - 8.913 GHz
     - 22 to 48
     - 72.5% (31 and 32)
     - 31
     - 729

Every row holds with margin: the least overlap is 72.5% against 20%, always at a carry of the binary
bank: 31 to 32 (into bit 5), 47 to 48 (bit 4) or 55 to 56 (bit 3). The bench took 3280 CPU seconds in all, 308 to
858 a corner and temperature, against a budget of 5 CPU minutes each (pending, dco_budget): the ring in its
loads costs about 9 CPU seconds a simulated nanosecond at 3 ps, and ff selects 27 to 33 bands. The least
overlap of bands 31 and 32 at tt, -40 C read 76.9% with 2.5 periods of settle after a fine change and 3.5
after a band change (development run), 74.8% with the bench's 1.5 and 2.5, and 78.5% in the 64-band sweep,
whose runs hold the pair in another order: about 2% of a band step is the reading's spread, against 52
points of margin.

**Buffer bench** (bench buffer: benches/buffer.py, the same deck). The ring and the output buffer into the
spine, as the architecture's verification table sets it (DCO and outbuf); the phase mux and divider are
not in this deck. In development decks of the ring in its loads at tt, 25 C, band 54, fine 16, 4 ps, the duty
at clk_out read 49.93% with and without them. The bench finds 4.0 GHz itself: anchors at band 63
(fine 32 and 0) and band 40 (fine 0), both ends of the four bands around the decision, band search as
above and the fine code by the period linear in the code. It then runs that code for the nominal circuit
and seeds 1, 2 and 3, side by side, at 100 steps a period, and reads the duty at the spine's receiver at
half the supply over 8 whole periods from 1 ns after the ring starts. Mismatch (python/pyrstep/mismatch.py)
gives every device of dco and outbuf, the kit's inverters inside them included, delvtrand =
Z sigma_vt / sqrt(nfin), with Z drawn by numpy's generator from the seed and one copy of each cell an
instance; each seed's draws are kept in its run folder (delvtrand.csv). duty_min_pct and duty_max_pct are
over the nominal circuit and the seeds; a run off 4.0 GHz by more than 3% fails the bench.

.. list-table:: Buffer bench in CI on 962ab4d (schematic, duty at the spine's receiver)
   :header-rows: 1

   * - Corner
     - Code
     - Nominal
     - Seed 1
     - Seed 2
     - Seed 3
     - duty_low, duty_high (47 to 53%)
     - Frequency (GHz)
     - CPU (s)
   * - tt, 25 C
     - band 53, fine 24
     - 49.93%
     - 49.62%
     - 49.70%
     - 50.38%
     - 49.62 to 50.38%
     - 3.994 to 4.004
     - 87
   * - ss, 125 C
     - band 61, fine 10
     - 49.43%
     - 49.09%
     - 49.16%
     - 50.03%
     - 49.09 to 50.03%
     - 4.002 to 4.012
     - 88
   * - ff, -40 C
     - band 42, fine 11
     - 50.12%
     - 49.85%
     - 49.92%
     - 50.49%
     - 49.85 to 50.49%
     - 3.986 to 3.996
     - 79

The 20-seed sweep at tt (`make buffer-seeds`, on 962ab4d) reads 49.25 to 50.79% over seeds 1 to 20, with
no run outside 47 to 53% (table below), in 331 CPU seconds.

**Longer sweeps** (make targets, results recorded). `make dco-sweep` runs the oscillator bench over all 64
bands at every corner, -40 and 125 C (benches/dco_sweep.toml) and writes the tuning curves
(doc/dco_tuning.png) and the table below; `make buffer-seeds` runs the buffer bench over seeds 1 to 20 at tt
(benches/buffer_seeds.toml). Both tables are written by python/pyrstep/sweeps.py.

.. image:: dco_tuning.png

.. include:: dco_sweep_runs.rst

.. include:: buffer_seeds_runs.rst

Interpolator bench
------------------

The interpolator bench (bench interpolator: benches/interpolator.py, python/pyrstep/interpbench.py, deck
benches/interpolator_codes.sp; cells dco, phase_mux, interpolator, start_reg, divider and outbuf) holds
inl_2g, inl_4g and monotonic at every corner at -40 and 125 C, for the nominal circuit and mismatch seeds 1
and 2.

**Phases.** The bench finds 2.0 and 4.0 GHz on the ring in its real loads as the buffer bench finds 4.0 GHz
(anchors, the bands around each decision, band search and the fine code by the period), then runs the ring at
both points once for each circuit with that circuit's draws. Six periodic sources replay each phase's rise and
fall crossings and 20 to 80% edge times from that run, each through 300 ohm, into the phase mux; the
interpolator, the regulator and the mux run on transistors with the same draws, and out drives the divider's
clock pins (the nine flops' clock devices and its input inverter). Replayed phases cost the codes nothing of
the ring's own 9 CPU seconds a nanosecond, and carry the ring's spacing, its complementary phases' skew and its
edge rates with the seed's offsets. Mismatch is python/pyrstep/mismatch.py over every cell in one order, so the
ring's run and the interpolator's runs give each device the same draw.

**Settled reads.** Every run starts from all nodes at 0 V and steps its select, tap and trim words from 1 kohm,
with rst_n released as the IP releases it. A code is read as the mean delay from phase 0's replayed rise to
out's last two rises of its hold (an even count, since the toggle's two directions differ by about 1 ps), and
only where vstart's mean over the two periods before the first of them has moved less than 0.1 mV in the last
period, and vstart and its move are printed at every read. The holds are measured, not set: the first run at
each frequency (the line, nominal circuit) holds every state long and steps one tap down and up and the full
window down besides, and the trim and code runs hold 1.3 times the settles it measured. A circuit that settles
more slowly than the nominal one runs its list again with each unsettled read's settle doubled, twice at most,
and a third miss fails the circuit (Design failures). A read takes the last two rises before its end, each a
period after the one before to a tenth of a period.

**Slope trim.** The line measures tap 16 on phase 0 against tap 0 on phase 1 at trim codes 4 and 12 at
4.0 GHz, and at 2.0 GHz at four codes either side of the crossing that the 4.0 GHz line predicts there. For
each circuit and frequency three consecutive codes around the predicted crossing are then measured, and the
sequencer's decisions are replayed on those differences: the successive approximation (a bit stays while tap
16 comes no later) and its last decision between the result and the code above it, by the sign of the two
differences' sum (doc/blocks/logic.rst, Slope trim). A trial within a step of the crossing must be measured,
else three more codes run around the crossing that the measured ones give. The bench prints the search's code,
the logic's code, the nearest code, the residual in bank steps and the distance from the bank's ends, and the
INL is judged at the logic's code.

**Codes.** One run for each circuit and frequency reads all 32 codes at the logic's trim, taps rising from 0 to
15 with the two codes of each tap (phase k and k + 3) read in turn; a read after a tap step or a select change
holds the tap's and the select's settles together, since a select change at the higher taps moves vstart by
up to 1.4 mV (Design failures). On the nominal circuit code 0 is read again at the end, from code 16's state,
and must agree with its first read within 0.05% of the period (interpolator.start_state_pct). At 4.0 GHz the
select moves round the ring and back at tap 0 right after code 0 (0 to 1 to 2 ... to 0, then 0 to 5 ... to 0),
through the mux's own retiming, and every move must count its edges (every spacing one period, or one period
and the move's sextant) and land on the new phase; the farthest of any rise from both the old and the new
state's grid (same toggle parity) is the select overlap (interpolator.overlap_pct). INL is each code's delay against the ideal step of
T/32 with only the mean offset removed, as a share of the period, peak over the 32 codes and worst over the
circuits; monotonic is 1 when every code lies later than the one before over all 32 and back to code 0 at both
frequencies and every move counted right. A circuit that cannot be judged (vstart unsettled, an aborted run)
leaves inl_2g, inl_4g and monotonic without a figure at that corner, so they fail.

**In CI** the bench runs the nominal circuit at 4.0 GHz alone (`--seeds 0 --target 4e9`) and prints
inl_4g_nominal_pct and monotonic_nominal; the rows, over seeds at both frequencies, get no figure there
(pending). `make interpolator-full` runs the bench as the rows ask it, and `make interpolator-seeds` 20 seeds at
tt and 4.0 GHz; neither has been run. The bench's cost is the regulator's settling: with every read held until
vstart stops moving, 32 codes take 100 to 200 simulated ns a circuit and frequency at about 4.5 CPU seconds a
nanosecond (pending, interpolator_budget).

.. list-table:: Interpolator bench in CI on c935f6a, nominal circuit at 4.0 GHz (schematic; phase inputs of 24 and 16 fins, the regulator's third design)
   :header-rows: 1

   * - Corner
     - Ring point
     - Trim: search, logic's, residual (steps)
     - Peak INL (inl_4g_nominal_pct)
     - Codes in order; moves counted (monotonic_nominal)
     - Code 0 from the second start
     - Farthest rise from both grids in a move
     - CPU (s): ring, trim, codes
   * - tt, -40 C
     - band 52, fine 12
     - 9, 9, +0.30
     - 0.192%
     - 1; right (1)
     - 0.007%
     - 5.24%
     - 85, 242, 487
   * - tt, 125 C
     - band 56, fine 16
     - 10, 11, +0.44
     - 0.551%
     - 1; right (1)
     - 0.042%
     - 5.25%
     - 78, 239, 551
   * - ss, -40 C
     - band 58, fine 17
     - 6, 7, +0.11
     - 0.322%
     - 1; right (1)
     - 0.044%
     - 7.31%
     - 75, 266, 567
   * - ss, 125 C
     - band 61, fine 16
     - 7, 8, +0.10
     - 0.637%
     - 1; a lost edge in a move (0)
     - 0.033%
     - 7.97%
     - 66, 265, 598
   * - ff, -40 C
     - band 42, fine 22
     - 13, 14, +0.29
     - 0.331%
     - 1; right (1)
     - 0.096%
     - 3.99%
     - 99, 270, 561
   * - ff, 125 C
     - band 49, fine 12
     - 14, 15, +0.35
     - 0.260%
     - 1; right (1)
     - 0.057%
     - 7.95%
     - 98, 330, 765

On c935f6a the nominal circuit's peak INL at 4.0 GHz is 0.19 to 0.64% of the period, under the stretch row's
0.75%; at ss, 125 C a select move again lost an edge (pending, select_move_edge), and a rise in a move lies 4.0
to 8.0% from both grids (pending, mux_overlap). The run's table below is the one before, on 9a5e902.

.. list-table:: Interpolator bench in CI on 9a5e902, nominal circuit at 4.0 GHz (schematic)
   :header-rows: 1

   * - Corner
     - Ring point
     - Trim: search, logic's, residual (steps)
     - Peak INL (inl_4g_nominal_pct)
     - Codes in order; moves counted (monotonic_nominal)
     - Code 0 from the second start
     - Farthest rise from both grids in a move
     - CPU (s): ring, trim, codes
   * - tt, -40 C
     - band 51, fine 23
     - 9, 9, -0.44
     - 0.296%
     - 1; right (1)
     - 0.027%
     - 7.95%
     - 131, 384, 574
   * - tt, 125 C
     - band 56, fine 10
     - 11, 11, -0.28
     - 0.397%
     - 1; right (1)
     - 0.029%
     - 7.14%
     - 116, 384, 753
   * - ss, -40 C
     - band 58, fine 13
     - 7, 7, -0.01
     - 0.390%
     - 1; right (1)
     - 0.015%
     - 7.18%
     - 110, 467, 792
   * - ss, 125 C
     - band 61, fine 12
     - 8, 8, -0.43
     - 0.459%
     - 1; one lost edge in the move from phase 4 to 3 (0)
     - 0.038%
     - 6.38%
     - 104, 480, 980
   * - ff, -40 C
     - band 42, fine 15
     - 14, 14, 0.00
     - 0.258%
     - 1; right (1)
     - 0.005%
     - 7.79%
     - 112, 325, 627
   * - ff, 125 C
     - band 48, fine 21
     - 15, 15, -0.44
     - 0.307%
     - 1; right (1)
     - 0.033%
     - 8.01%
     - 95, 335, 649

On the nominal circuit the peak INL at 4.0 GHz is 0.26 to 0.46% of the period at every corner and temperature,
under the stretch row's 0.75%, and the trim lies 7 to 15 codes from either end of the bank. The INL repeats by
sextant (doc/interpolator_inl.png, generated by python/pyrstep/inlplot.py from this run's folders; its 2.0 GHz
panel is empty because CI runs 4.0 GHz alone): the last tap of each sextant lies low, as a residual slope error
of up to 0.44 of a bank step makes it. Code 0 read from a second start state agrees with its first read within
0.038% of the period. Two figures miss. At ss, 125 C the select move from phase 4 to phase 3 lost one rise of
out, a spacing of 457 ps where 208 were due (pending, select_move_edge); every other move at every corner
counted its edges and landed on the new phase. And in every move a rise lies 6.4 to 8.0% of the period from both
the old and the new phase's grid, against 0.1% (pending, mux_overlap). Every read's vstart moved at most
0.037 mV in its last period. The ring at seed 1 and 2 and the 2.0 GHz runs ran in development decks only: at
tt, -40 C the nominal circuit's trim at 2.0 GHz was 21 (residual -0.43), seed 2's 14 at 4.0 GHz and 29 at
2.0 GHz, 4 and 8 codes from the nominal's, and seed 1 could not be judged: the regulator of that run lost regulation with its draws, which the third design, now in the circuit, holds (Design failures).

The 20-seed sweep at tt, 25 C, 4.0 GHz (`make interpolator-seeds` on 8785472) was stopped before it ended and
wrote no table. Its nominal circuit read a peak INL of 0.44% (trim 10, residual +0.10 step). Eight of the 20
seeds could not be judged, vstart still moving at a trim read (seeds 1 and 7 by 5.9 and 6.5 mV, out of
regulation; the others by 0.11 to 3.3 mV, over holds measured on the nominal circuit). Of the seven seeds whose
codes had run, the peak INL read 0.94 to 2.47% (seeds 10, 9, 12, 6, 2, 13 and 3: 0.94, 1.05, 1.11, 1.20, 1.46,
1.68 and 2.47%), every move counting right. So with mismatch inl_4g misses at tt (pending, interpolator_seeds).
The misses come from the phase mux's input inverters (Design failures). With larger phase inputs, a
break-before-make select path and a third regulator design (9df15ce) the sweep judged all 21 circuits at 0.26
to 1.01% and the nominal at 0.47%, but CI on 9df15ce failed at tt and ff and those circuits were taken out
again; the figures here are of the circuits in the tree.

.. image:: interpolator_inl.png

Simulation time
---------------

Every ngspice run leaves a profile beside its deck (pyrstep.profile): its CPU seconds, the simulated time,
ngspice's accepted and rejected time points, the largest accepted step, and the devices, nodes and circuit
equations of its netlist. The first table sums them by part for the lock bench at tt, before and after,
side by side on one machine in one session. Before is the two-run bench of commit 7454953 with the
profiles added (`signoff sim signoff/pyrstep.toml loop --corner tt` in a worktree of that commit), after is
the closed-loop bench's development run of this code at tt, ss and ff, both started at 00:37 and 00:38 UTC
with the helper runs of that session sharing the 8 cores (load 5 to 25). CPU seconds of one deck varied
by up to 1.5 times with the load in the sessions that measured them, so only large differences count.
Each run's row is in the tables that follow.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part at tt
     - Before (two-run method)
     - After (closed-loop run)
   * - block runs and slope trim
     - 534 s
     - 549 s
   * - TDC range, interpolator reset and arbiter memory cases
     - 728 s
     - 610 s
   * - IP-deck counts
     - 701 s (three of 16 ns at 2 ps)
     - 189 s (three of 6 ns at 4 ps)
   * - pre-run, settling run and transistor run
     - 302 s, 734 s, 893 s (22.5, 521.5 and 61.8 ns)
     - one closed-loop run: 2671 s (276.9 ns)
   * - lock bench in all (ngspice)
     - 3892 s
     - 4019 s

The closed-loop bench costs 1.03 times the two-run bench it replaces, against the half that its budget
asks (35 CPU minutes a corner, and 25 for the run itself): the shorter counts and steps saved 510 CPU
seconds, and the closed-loop run on transistors spends 2671 where the two-run method spent 1929 on its
three runs, most of them on a B-source stand-in. From a start of at least 30 ps at the narrow gain the run
needs 60 to 80 reference cycles to settle and hold (Design failures), at 8 to 15 CPU seconds a nanosecond
(pending, lock_budget).

In `.ci/run` on a clean clone of fc4066c, with an empty HOME and nothing else on the 8 cores, CI took 6276 s
(104.6 minutes) and 42,928 CPU seconds and ended SIGNOFF OPEN, 19 of 26 rows, the project's lock_time_far_code
and every goal met. The machine of that run took about twice the CPU seconds of c935f6a's for the same decks:
the closed-loop runs took 3342, 2789 and 4511 CPU seconds at tt, ss and ff for the same 137.9, 146.0 and
145.9 ns (24.2, 19.1 and 30.9 CPU seconds a ns against 12.2, 9.6 and 16.5), and started 20.8, 21.2 and 8.7
minutes in; the lock benches took 5909, 5363 and 7215 CPU seconds, the model bench 1039 to 1194 a corner and
temperature (its 72 cold starts 27 to 44) and the interpolator bench 1886 to 2157. Every figure of the lock,
oscillator, buffer and interpolator benches equals c935f6a's. The sign-off ended 104.6 minutes in, 87% of the
landing limit of 7200 s (pending, ci_time).

In `.ci/run` on a clean clone of c935f6a, with an empty HOME and nothing else on the 8 cores, CI took 3007 s
(50.1 minutes) and 20,060 CPU seconds and ended SIGNOFF OPEN, 19 of 26 rows and every goal met. The closed-loop
runs started 3.6, 8.8 and 8.8 minutes in at ff, ss and tt and took 2403, 1396 and 1680 CPU seconds for 145.9,
146.0 and 137.9 ns; the lock benches took 2769, 2477 and 3524 CPU seconds at tt, ss and ff, the interpolator
bench 814 to 1192 a corner and temperature. With the 24- and 16-fin phase inputs on the ring the reference spur
reads -53.6, -54.0 and -60.5 dBc at tt, ss and ff (-62.2, -72.9 and -70.1 on 9a5e902), the model error 6.9, 15.7
and 7.7%, the gain ratio 1.020, 1.020 and 1.024, and power 3.07 mW at tt (schematic, lock bench).

In `.ci/run` on a clean clone of 9a5e902, with an empty HOME and nothing else on the 8 cores, CI took 3513 s
(58.5 minutes) and 25,212 CPU seconds, the interpolator bench (1065 to 1564 CPU seconds a corner and
temperature, 7418 in all) included. The lock bench at tt and ss starts its block runs and counts niced, so ff's
chain had the cores: the closed-loop runs started 4.1, 11.1 and 12.6 minutes in at ff, ss and tt (18.1, 8.7 and
6.6 on 962ab4d), and the sign-off ended 58.5 minutes in. The lock benches took 3708, 3254 and 4140 CPU seconds
at tt, ss and ff (closed-loop runs 2215, 1832 and 2735), the model bench 551 to 876 a corner and temperature.
Every lock figure equals 962ab4d's; the model's bandwidths and lock times moved with the slope trim's last
decision (lock time 9.24 to 9.73 us against 9.00 to 9.49).

In `.ci/run` on a clean clone of 962ab4d, with nothing else on the 8 cores, CI took 4669 s (78 minutes) and
22,817 CPU seconds with the oscillator and buffer benches added (3280 and 255 CPU seconds, niced, started at
once beside the lock benches). Every lock, model and logic figure is 27dec1b's. The lock benches took 4461, 3964
and 5575 CPU seconds at tt, ss and ff (block runs 648, 667 and 757; cases 845, 871 and 890; counts 304, 256 and
414; closed-loop runs 2647, 2152 and 3497 for the same accepted and rejected points), and the model bench 666
to 1074 a corner and temperature: the machine's CPU second moved again. The closed-loop runs started 6.6, 8.7
and 18.1 minutes in at tt, ss and ff; the ff run, which sets CI's time, started about 6 minutes later than on
27dec1b, with the oscillator bench's runs beside its chain.

In `.ci/run` on a clean clone of 27dec1b, with nothing else on the 8 cores, CI took 4854 s (81 minutes) and
22,750 CPU seconds (379 CPU minutes, from the shell's own accounting of all it ran); on 6d5fbcb it took 4559 s
and 21,833 CPU seconds, with the same points in every closed-loop run. The lock bench's chain of block runs and
counts runs at normal priority and everything else niced (the block cases, the model bench and the tests), so
the three closed-loop runs started 10.3, 11.2 and 11.8 minutes in at ss, tt and ff (9.5, 10.2 and 11.3 on
6d5fbcb, 20 minutes on 539487c). The closed-loop runs of 27dec1b save the fine bank's 32 bits as well. The
parts took these CPU seconds, 6d5fbcb's in brackets:

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss
     - ff
   * - block runs and slope trim
     - 954 s (896)
     - 952 s (861)
     - 973 s (937)
   * - block cases (niced)
     - 922 s (986)
     - 939 s (1015)
     - 931 s (996)
   * - IP-deck counts
     - 392 s (382)
     - 309 s (301)
     - 514 s (506)
   * - closed-loop run (step; simulated; peak memory)
     - 3132 s (2868) (4 ps; 149.9 ns; 114 MB, 78 before the bits)
     - 2407 s (2365) (5 ps; 150.0 ns; 101 MB, 71)
     - 4041 s (3770) (2.5 ps; 141.8 ns; 141 MB, 92)
   * - model comparison
     - 20 s (25)
     - 20 s (20)
     - 23 s (17)
   * - lock bench in all
     - 5421 s (5157)
     - 4627 s (4562)
     - 6481 s (6226)

The model bench took 859 to 1248 CPU seconds a corner and temperature (782 to 1173 on 6d5fbcb), the logic
bench 156, and the tests 670 s of wall time beside the sign-off. The closed-loop runs take the same accepted
and rejected points as before; their CPU seconds moved with the machine (the tt run of the same deck took 2581
to 3299 CPU s in this session's runs). Against the architecture's budgets (45 CPU minutes a lock bench, 27
for its closed-loop run, 350 CPU minutes and 55 minutes for CI) the lock benches and CI stand over (pending,
lock_budget and ci_time). The run of 539487c, which held 24 cycles and ran everything at one priority, did
not finish within the landing limit of 7200 s; on this machine its closed-loop run at tt took 3688 CPU s for
181.9 ns. The CPU second itself differs between machines and with load: the same count deck at tt (band 54,
fine 2, 6 ns, 4 ps) took 118 CPU s alone on this machine and 397 s in that CI run beside the other benches,
and b262139's counts took 63 s each on the machine of its run.

On four cores (`taskset -c 0-3 .ci/run` on a clean clone of 30433e9 with an empty HOME), CI took 5070 s and
18,691 CPU seconds and ended SIGNOFF FAIL: the model bench at tt and -40 C, which signoff started at once
beside the three lock benches, ran niced behind them and passed the bench's 60-minute limit, so the model
rows and goals had no value at that pair. Every figure that it did print is the eight-core run's. Cores 4 to
7 ran this session's development simulations for most of the run (up to four ngspice runs at a time), which
share the memory but not the cores. CI needs 8 cores (pending, ci_four_cores).

.. list-table:: CI on four cores against eight
   :header-rows: 1

   * - Figure
     - eight cores (6d5fbcb)
     - four cores (30433e9)
   * - elapsed; CPU seconds of all CI ran
     - 4559 s; 21,833 s (27dec1b: 4854 s; 22,750 s)
     - 5070 s, SIGNOFF FAIL; 18,691 s
   * - closed-loop runs start (ss, tt, ff)
     - 9.5, 10.2, 11.3 minutes in
     - 14.4, 15.0, 15.6 minutes in
   * - lock bench at tt, ss, ff
     - 5157, 4562, 6226 CPU s
     - 4518, 4001, 5435 CPU s
   * - closed-loop run at tt, ss, ff
     - 2868, 2365, 3770 CPU s
     - 2581, 2126, 3369 CPU s
   * - model bench, a corner and temperature
     - 782 to 1173 CPU s
     - 663 to 839 CPU s at five pairs; tt at -40 C stopped at 60 minutes
   * - tests, wall time beside the sign-off
     - 636 s
     - 1131 s

The closed-loop runs used to keep every node at every time point (6.5 GB at ff about 260 ns in); with .save
they hold 71 to 92 MB.

In `.ci/run` on a clean clone of b262139, with nothing else running, the parts took these CPU seconds
(`cpu_s` counts the block cases, which run beside the bench):

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss
     - ff
   * - block runs and slope trim
     - 420 s
     - 374 s
     - 427 s
   * - block cases
     - 453 s
     - 459 s
     - 450 s
   * - IP-deck counts
     - 191 s
     - 159 s
     - 252 s
   * - closed-loop run (step; simulated)
     - 2769 s (4 ps; 317.9 ns)
     - 1087 s (5 ps; 154.0 ns)
     - 3927 s (2.5 ps; 333.9 ns)
   * - model comparison
     - 11 s
     - 10 s
     - 10 s
   * - lock bench in all
     - 3844 s
     - 2089 s
     - 5066 s

The model bench took 364 to 560 CPU seconds a corner and temperature.
CI took 4496 s (74 minutes), against 2290 s on 6d17147 with the two-run method. The lock bench
at ff sets it: its closed-loop run, 3927 CPU seconds at 2.5 ps a step, starts once the block runs and
counts are done (pending, ci_time).

.. include:: simulation_time_runs.rst

Blocks
------

Figures from each block's own runs (schematic, no mismatch), as reported on the block pages under
doc/blocks/. These runs are not the specification's oscillator, buffer and interpolator benches (Oscillator
and buffer benches, Interpolator bench).

.. list-table::
   :header-rows: 1
   :widths: 16 50 34

   * - Block
     - Figures
     - Run
   * - dco
     - 1.009 to 7.71 GHz over the bands at tt; band step 208 MHz near 4 GHz; 2.15 mW near 4 GHz. In the
       IP's own deck at band 54, tt: 3.895 GHz at fine 2 and 4.259 GHz at fine 30 (2 to 6 ns, 4 ps)
     - benches/dco_tb.sp (range table, estimated loads); the tt lock bench's IP-deck counts in CI on 6d5fbcb
   * - outbuf
     - duty 49.92% at the receiver at 4.0 GHz, tt; 0.60 mW with the dummy last stage loaded like the
       stage it copies; 28 transistors
     - benches/outbuf_tb.sp, no mismatch
   * - start_reg
     - tap 0 0.3045 V, tap 16 0.5476 V at tt; full-window step settles to 1 mV in 3.55 ns; 98 uW
     - benches/start_reg_tb.sp
   * - phase_mux
     - own flip-flops; every select move lands 262 to 281 degrees (tt), 267.5 to 292 (ss), 258 to 273 (ff)
       after the earlier phase at 4.0 GHz, 249 to 266 at 2.0 GHz; no lost or extra edge; 0.9 fF on every
       phase; 8.2 CPU s a ns at a 4 ps step against 24.7 before
     - phase_mux.window (doc/blocks/phase_mux.rst)
   * - interpolator
     - own flip-flops and gates; trim 10, 8, 13 and code-0 delay 105.5, 132.2, 83.9 ps at tt, ss, ff,
       4.0 GHz; half-cell A first at all six reset releases at every corner, 4.0 and 2.0 GHz
     - interpolator.trim_fit and reset_case (doc/blocks/interpolator.rst)
   * - divider
     - every N from 8 to 16 counts at every corner; fb high 50.1 to 50.3% of its period; in to fb 18.4,
       24.6, 13.9 ps at tt, ss, ff; works to 13, 9 and 16 GHz at N = 15; 15.9 uW at 4 GHz, tt
     - divider.check (doc/blocks/divider.rst)
   * - tdc
     - step 4.90 and 6.34 ps, zero -4.08 and -1.15 ps at tt and ss; at ff 3.86 ps and -3.99 ps in the
       lock bench's block runs on d061df3;
       every reading from 1.95 ns early to 1.95 ns late saturated with its sign at tt, ss and ff; every
       bit within 0.06% of a rail at the logic's sample
     - tdc.characterise and range_check (doc/blocks/tdc.rst)
   * - arbiter
     - threshold after a 0 and after a 1: -2.66 and -2.67 ps (tt), +0.03 and -0.10 ps (ss), -4.08 and
       -4.32 ps (ff); 26 transistors
     - arbiter.memory (doc/blocks/arbiter.rst)

Budgets
-------

.. list-table::
   :header-rows: 1

   * - Power at 4.0 GHz, tt
     - Budget (mW)
     - Figure (mW)
     - Run
   * - dco
     - 3.0
     - 2.15
     - benches/dco_tb.sp near 4 GHz
   * - phase_mux and interpolator
     - 1.0
     - 0.10
     - benches/interpolator_tb.sp
   * - start_reg
     - 0.2
     - 0.10
     - benches/start_reg_tb.sp
   * - divider and divide-by-2
     - 0.5
     - 0.013
     - benches/divider_tb.sp (supply only)
   * - tdc and arbiter
     - 0.5
     - 0.008
     - benches/tdc_tb.sp
   * - outbuf into the spine
     - 1.5
     - 0.60
     - benches/outbuf_tb.sp
   * - every analog block together
     - 6.7
     - 3.02
     - closed-loop run of the lock bench, last 8 cycles, CI on 6d5fbcb
   * - logic, from its flow
     - 0.6
     - not measured
     - the flow is not built yet

Margins with doubled wire load
------------------------------

The margins with cwire doubled are not yet reported (pending, cwire_doubled).
