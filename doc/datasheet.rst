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
     - lock after 64 cycles within one TDC step; loss_of_lock is sticky until cleared by a register write
   * - cal_status[3:0]
     - out
     - busy, band done, trim done, fail

The register map is in doc/blocks/logic.rst (Register map). The four filter gains, the bit that skips the
wide gear and the bit that keeps calibration from loading the gains are registers.

Operation
---------

After reset the start-up sequencer enables the oscillator and the regulator, searches the band with six
binary decisions counting ckd over 64 reference cycles at mid-scale fine code, counts at fine codes 2 and 30
over 256 cycles each and presets the fine code interpolated in period, restarts the divider on a reference
edge and closes the loop at the wide gear (G = 0.20, Ki/Kp = 1/32) for 64 updates, trims the slope bank on
the arbiter's sign, measures the loop gain from TDC ramps with the filter held, loads Kp and Ki for the
narrow target (G = 0.116 at N = 8 to 0.125 at N = 16, Ki/Kp = 1/48), ramps to phase_code one step every 8
cycles and asserts lock. The TDC's code reads the middle of each step (2 ones - 17 half steps), so a held
loop reads plus or minus half a step against the one-step lock threshold. doc/blocks/logic.rst gives each
step, its cycle count and its checks.

Lock run
--------

The lock bench (`loop` in signoff/pyrstep.toml, python/pyrstep/lockrun.py) closes the loop on every
analog block as transistors at tt, ss and ff, at 4.0 GHz, N = 16 and code 0, in one run a corner. Its decks
are benches/lock_count.sp and benches/lock_loop.sp, whose @FIELD@ slots the bench fills.

* Block runs at the corner: the oscillator's band (ring with estimated loads), the regulator's taps, slope
  trim from the interpolator's tap 0 and tap 16 delays, the divider and the TDC's step and zero. Three
  cases run beside them (lockrun.block_cases): the TDC range case (fb from 2 ns early to 2 ns late), the
  interpolator's reset case (rst_n released at six points of a ring period) and the arbiter's memory case
  (threshold after a 0 and after a 1).
* Presets from the IP's own deck: open-loop runs of spice/pyrstep.sp with every block and load count the
  ring at fine codes 2 and 30 from 2 to 6 ns after power-up, as soon as the band is known, and the preset
  is interpolated in period. One more count at the preset's nearest whole code must lie within 0.1 LSB of
  that line (residual_lsb), and the closed-loop run starts from the law through it (counted_law). The
  filter's narrow gains come from this Kdco and the TDC's step at the corner.
* The closed-loop run has every analog block on transistors through the IP's top level, the logic in
  d_cosim at its narrow gain and the clock spine on clk_out. The logic releases the interpolator's reset
  and the divider's restart as the IP does. The deck's control block stops at fb's first rise after the
  restart, places ref's closing edge and every edge after it 34 ps after that rise less the TDC's zero,
  then reads the TDC half a nanosecond before each ckr edge and ends the run once 18 readings in a row lie
  within one step (or after 90 readings, unlocked).
* The model, fitted to the same block runs with the law through the residual count, runs the same start
  from the same fine word, and its fb-to-ref error of each cycle up to the settled instant is compared
  with the run's edges (model_error_pct).

loop.locked is 1 only when the residual is under 0.1 LSB and the closed-loop run counts 16 ring periods in
every fb period, starts at least 30 ps from the TDC's zero with a first reading of the same sign, moves the
fine word against that reading, keeps every reading inside the chain or saturated with the start's sign
while the start is pulled in, settles within one TDC step and holds there for 16 reference cycles with
the frequency within 100 ppm, and has a ring-to-fb delay within 10 ps of the interpolator's and divider's
block runs at code 0 (a toggle parity flipped at reset moves it by half a period). The spur is taken from
the phase of clk_out's edges at the spine's end over the run's last 8 reference cycles, and the power from
its supply current over the same cycles.

The decks step at 4, 5 and 2.5 ps at most at tt, ss and ff, the largest steps at which the IP's deck runs
at each corner (Design failures); the counts and the closed-loop run take the same step, because the step
moves the ring's period (at tt, fine 2: +0.157 ps from 2 to 4 ps).

The figures below are schematic, 4.0 GHz, N = 16, code 0, from the lock bench in `.ci/run` on a clean
clone of commit e40064a (build/signoff/pyrstep/spec/loop/<corner>).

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
   * - IP-deck counts at the band, 12 to 16 ns: fine 2, fine 30
     - 3.7237, 4.2437 GHz (band 54)
     - 3.5466, 4.3618 GHz (band 61)
     - 3.7980, 4.0987 GHz (band 42)
   * - fine preset (period interpolation), Kdco at the preset
     - 17.785, 18.80 MHz per LSB
     - 18.982, 30.11 MHz per LSB
     - 21.275, 11.04 MHz per LSB
   * - residual at the nearest whole code (under 0.1 LSB)
     - -0.014 LSB
     - +0.091 LSB
     - -0.009 LSB
   * - slope trim; TDC step, zero
     - 10; 4.77 ps, -4.08 ps
     - 9; 6.25 ps, -1.15 ps
     - 13; 3.86 ps, -3.99 ps
   * - narrow gains Kp, Ki (codes, 2^-17 LSB a step)
     - 4153, 87
     - 3399, 71
     - 5729, 119
   * - TDC range case, reset case, arbiter memory
     - pass, pass, -0.12 ps
     - pass, pass, -0.00 ps
     - pass, pass, -0.03 ps
   * - settling run: start error, settled after close, worst hold reading, hold frequency
     - -44.7 ps, 148 ns, 0.5 step, -17.4 ppm
     - -44.7 ps, 292 ns, 0.5 step, +15.2 ppm
     - -46.0 ps, 136 ns, 0.5 step, -7.9 ppm
   * - reference phase step that puts fb 5.5 TDC steps early
     - -53.1 ps
     - +78.3 ps
     - -136.9 ps
   * - transistor run: ring periods in each fb period
     - 16 in each of 10
     - 16 in each of 10
     - 16 in each of 10
   * - transistor run: first and last reading; error from the edges
     - +4.5 to +1.5 steps; +5.50 to +0.49 steps
     - +4.5 to +2.5 steps; +5.50 to +2.66 steps
     - +4.5 to +0.5 steps; +5.50 to +0.81 steps
   * - first move of the fine word; ring-to-fb delay against the block runs
     - -0.145 LSB; +2.9 ps
     - -0.117 LSB; +5.9 ps
     - -0.199 LSB; +1.7 ps
   * - ring's mean frequency after restart, from 4.0 GHz
     - -611 ppm
     - -349 ppm
     - -421 ppm
   * - reference spur, clk_out at the spine's end
     - -45.3 dBc
     - -42.1 dBc
     - -53.6 dBc
   * - supply power of every analog block, last 8 cycles
     - 3.01 mW
     - 2.08 mW
     - 4.54 mW
   * - clk_out after ref at code 0
     - 156.8 ps (225.8 degrees)
     - 119.8 ps (172.6 degrees)
     - 175.9 ps (253.2 degrees)
   * - model against the transistor run's step (at most 20%)
     - 12.3%
     - 19.1%
     - 16.4%

The transistor run is ten reference cycles, so at the narrow gear (about 8 MHz) the error falls by a half
to nine tenths over it; at ss it rose over the first two cycles before it fell. The ring's mean frequency
over the run is the loop's correction of the step: at tt, 5.0 steps of 4.77 ps taken back over 40 ns is
about 600 ppm. The model's ring law keeps the slope between the counts at fine 2 and 30 and passes through
the residual count at the preset's nearest code (lockrun.counted_law); through the two end counts alone it
missed the ss run by 47% (a development reading of the ss
record from CI on a90e730).

The IP-deck counts now take the ring's period from 12 to 16 ns after power-up. Counted from 2 to 5 ns, as
before, they caught the period while it still rose (at tt, fine 18: 249.44 ps at 2 ns, 249.77 at 16 and
249.785 at 28), so the preset sat 0.17 LSB low, the transistor run started about 680 ppm slow, and its
error crossed zero to -3.07 steps while the model, from the same word, stayed early: a 77% miss. With the
later counts the tt preset is 17.787 and the model follows the transistor run within 9.1%. The cause
of the slow rise was not traced; the removed capacitors' floating plates settle within the first nanosecond.

At ff, -40 C, the IP's deck once aborted with 'timestep too small' at a 2 ps step. The cause was two
dummy last stages that drove only their wire loads: the output buffer's (110 and 96 fins) rose to 0.77 V
within a step, and, once that was loaded, the TDC's last dummy stage at 21.4 ns, as fb reached the TDC.
Each now drives the load of the stage it copies (120 fF and 1 fF; Design failures), and the whole
ff bench runs at 2 ps with the default reltol (development run on d061df3: 9053 CPU seconds, 71 minutes).

doc/lock_transient.png shows both runs at each corner, TDC reading and fb-to-ref error in TDC steps
against time. It is generated by python/pyrstep/plots.py (`make plot RUNS=folder`) from the lock runs'
lock.npz files; the committed plot is from the lock bench in CI on e40064a at tt, ss and ff.

Model and logic bench
---------------------

The model (doc/model.rst) is real-number SystemVerilog of every analog block around the real logic, run in
Verilator with assertions. The model bench fits it at the corner and temperature from block runs and prints
the bandwidth and peaking after calibration at every N in both gears, and the lock time from reset at every
N. The logic bench runs the Verilator bench around the model at each corner's committed parameter set and
the Icarus reset test.

.. list-table::
   :header-rows: 1
   :widths: 46 18 36

   * - Figure
     - Value
     - Run
   * - narrow gear bandwidth over N = 8 to 16, at -40 C and 125 C (bandwidth_low, bandwidth_high)
     - tt 7.85 to 8.32, 7.38 to 8.50; ss 7.66 to 8.52, 7.52 to 8.42; ff 7.91 to 8.33, 7.72 to 8.13 MHz
     - model bench in CI on e40064a, model fitted to schematic block runs at each corner and temperature
   * - wide gear bandwidth, most (bandwidth_limit reads the narrow gear; the wide gear is printed beside it)
     - tt 18.60, 18.92; ss 18.12, 18.59; ff 18.56, 18.01 MHz
     - model bench, as above
   * - peaking, both gears (peaking)
     - tt 1.54, 1.58; ss 1.56, 1.67; ff 1.57, 1.56 dB
     - model bench, as above
   * - lock time from reset, worst N and start phase, with band search and slope trim (lock_time)
     - tt 8.11, 8.06; ss 8.02, 7.88; ff 8.36, 8.30 us
     - model bench, as above
   * - every N from 8 to 16 locks from reset (every_n_locks)
     - 1 at all six
     - model bench, as above
   * - failed checks over every case at tt, ss and ff (logic_bench)
     - 0
     - logic bench (Verilator around the model at the committed sets)
   * - failing calibration flagged with the loop open and lock low (logic_cal_fail)
     - 1
     - logic bench
   * - outputs unknown after reset (logic_reset)
     - 0
     - logic bench, Icarus reset test
   * - cold starts locked, worst lock time
     - 27 of 27, 8.63 us
     - logic bench at the committed sets

The committed sets (tests/cases/logic_tt.params, logic_ss.params, logic_ff.params) are the model bench's
fits on d061df3 at tt, 25 C; ss, 125 C; and ff, -40 C, written by `make params`. In CI on e40064a the
model bench's fresh fit lies 0% from the committed set at ss, 125 C and ff, -40 C (the same fit), and 10.5
and 62.7% (tt at -40 and 125 C), 48.2% (ss, -40 C) and 24.1% (ff, 125 C) at the other temperature: largest in the
TDC's zero (tt at 125 C, ss at -40 C, as a share of the committed step) and in the ring's period at fine 30
in the committed set's band (tt at -40 C, ff at 125 C).

Simulation time
---------------

CPU seconds of each part, from `.ci/run` on a clean clone of e40064a (one thread for each ngspice run; the
three block cases run beside the whole bench; the block runs go side by side, then the pre-run, residual count and settling run,
then the transistor run beside the settling run). The three lock benches, six model bench runs and the
logic bench shared the 8 cores, so wall times are longer than the CPU figures alone suggest.

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss
     - ff
   * - lock bench: block runs and slope trim (each block case is counted in the part in which it ends)
     - 2067 s
     - 1907 s
     - 2090 s
   * - lock bench: IP-deck counts (three of 16 ns)
     - 1772 s
     - 1713 s
     - 1893 s
   * - lock bench: pre-run (about 22 ns)
     - 803 s
     - 754 s
     - 864 s
   * - lock bench: settling run (130 cycles)
     - 2362 s
     - 2363 s
     - 2593 s
   * - lock bench: transistor run (about 62 ns)
     - 2436 s
     - 2192 s
     - 2619 s
   * - lock bench: model phase step
     - 30 s
     - 31 s
     - 28 s
   * - lock bench in all
     - 9470 s
     - 8960 s
     - 10088 s
   * - model bench, -40 C and 125 C
     - 1756 s, 1254 s
     - 1309 s, 1266 s
     - 1416 s, 1252 s
   * - logic bench (no corner)
     - 101 s
     -
     -
   * - .ci/run on 8 cores
     - 6583 s
     -
     -

The lock bench is over its budget of 70 CPU minutes at every corner (pending, lock_budget): the IP's deck
steps at 2 ps because of the kit inverters on the oscillator's inputs, the counts run 16 ns each so that the
ring's period has settled, and the bench carries the range, reset and memory cases. In CI it ended 108
minutes into its 115-minute time-out, and it sets CI's 6583 s against the specification's aim of 30 minutes
and the architecture's 55 to 60 (pending, ci_time).

Blocks
------

Figures from each block's own runs (schematic, no mismatch), as reported on the block pages under
doc/blocks/. These runs are not the specification's oscillator, buffer and interpolator benches, which are
not built yet.

.. list-table::
   :header-rows: 1
   :widths: 16 50 34

   * - Block
     - Figures
     - Run
   * - dco
     - 1.009 to 7.71 GHz over the bands at tt; band step 208 MHz near 4 GHz; 2.15 mW near 4 GHz. In the
       IP's own deck at band 54, tt: 3.726 GHz at fine 2 and 4.247 GHz at fine 30
     - benches/dco_tb.sp (range table, estimated loads); the tt lock run's IP-deck counts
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
   * - divider and divide-by-4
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
     - 3.01
     - transistor run of the lock bench, CI on e40064a
   * - logic, from its flow
     - 0.6
     - not measured
     - the flow is not built yet

Margins with doubled wire load
------------------------------

The margins with cwire doubled are not yet reported. They come with the block benches of the oscillator,
buffer and interpolator, which are not built yet.
