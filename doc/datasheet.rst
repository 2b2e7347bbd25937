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

The closed loop on every block as transistors would take far longer than 30 minutes a corner, so the lock
bench (`loop` in signoff/pyrstep.toml, python/pyrstep/lockrun.py) uses the specification's two-run method at
tt, ss and ff, at 4.0 GHz, N = 16 and code 0. Every figure names its run.

* Block runs at the corner: the oscillator's band (ring with estimated loads), the regulator's taps, the
  divider, the TDC's step and zero, and slope trim from the interpolator's tap 0 and tap 16 delays at two
  bank codes. Three cases run beside them (lockrun.block_cases): the TDC range case (fb from 2 ns
  early to 2 ns late), the interpolator's reset case (rst_n released at six points of a ring period) and
  the arbiter's memory case (threshold after a 0 and after a 1).
* Presets from the IP's own deck: open-loop runs of spice/pyrstep.sp with every block and load count the
  ring at fine codes 2 and 30 from 12 to 16 ns after power-up (the period still rises before that), and
  the preset is interpolated in period. One more count at the preset's
  nearest whole code must lie within 0.1 LSB of that line (residual_lsb). The filter's gains come from this
  Kdco and the TDC's step at the corner.
* The settling run puts stand-ins for the oscillator (period-linear in the fine code, fitted to the IP
  deck's counts) and for the feedback chain (one fb edge every N ring cycles) around the TDC and arbiter on
  transistors and the logic in d_cosim. It starts 60 ps off, settles at the wide and then the narrow gear
  and must hold every reading within one step and the frequency within 100 ppm over 32 cycles.
* The transistor run has every analog block on transistors with the logic in d_cosim and the clock spine
  on clk_out. A pre-run of the same deck finds the first fb edge after restart; the transistor run then moves
  the reference from its closing edge on by a phase step that puts fb 5.5 TDC steps early at the first
  sample, and runs ten reference cycles at the narrow gear. It releases the interpolator's reset through the
  IP's own sequence.
* The model, fitted to the same block runs, runs the same phase step from the same fine word, and its
  fb-to-ref error of each cycle is compared with the transistor run's edges (model_error_pct).

loop.locked is 1 only when the settling run holds, the residual is under 0.1 LSB, and the transistor run
counts 16 ring periods in every fb period, moves the fine word against its first reading, keeps every reading
inside the chain, ends with a smaller error than it started with, and has a ring-to-fb delay within 10 ps of
the interpolator's and divider's block runs at code 0 (a toggle parity flipped at reset moves it by half a
period). The spur is taken from the phase of clk_out's edges at the spine's end over the transistor run's
last 8 reference cycles, and the power from its supply current over the same cycles.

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

Closed-loop run (development)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The specification's own method, one closed-loop run of the whole IP on transistors at each corner, is
built in python/pyrstep/closedloop.py with the decks benches/lock_count.sp and benches/lock_loop.sp
(`make lock-closed`, a development configuration in benches/closed_loop.toml). It is not yet the loop
bench's method: it locked at tt and ss, but its model comparison misses at ss, ff had not settled when its
run was stopped, and its cost would take CI past its limit (below, Design failures and Simulation time).

* Block runs as above, overlapped: the IP deck's counts start as soon as the oscillator's block run gives
  the band, and slope trim follows the regulator's taps.
* Counts of the IP's own deck at fine 2 and 30 from 2 to 6 ns, with the banks' bits rising with the
  supply, and one more at the preset's nearest code. The closed-loop run starts from the law through that
  count (counted_law).
* The closed-loop run: every analog block on transistors through the IP's top level, the logic in d_cosim
  at its narrow gain, the clock spine on clk_out. The deck's control block stops at fb's first rise after
  the restart, places ref's closing edge and every edge after it 34 ps after that rise less the TDC's
  zero, reads the TDC half a nanosecond before each ckr edge and ends the run once 18 readings in a row
  lie within one step, or after 90 readings.
* loop.locked needs the residual under 0.1 LSB, 16 ring periods in every fb period, a start error of at
  least 30 ps read from the edges with a first reading of its sign, a first move of the fine word against
  that reading, every reading inside the chain or saturated with the start's sign while the start is pulled
  in, the readings settled within one step and held for 16 cycles with the frequency within 100 ppm, and
  the ring-to-fb delay within 10 ps of the block runs' code-0 delay. Spur and power come from the last 8
  reference cycles.
* Each deck is refused before it runs if it holds a behavioural, controlled, line or switch element or an
  XSPICE element other than the logic's (closedloop.checked_deck).

The IP's deck runs at up to 4, 5 and 2.5 ps a step at tt, ss and ff (Design failures), and the counts and
the closed-loop run of a corner take the same step, because the step moves the ring's period:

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
     - 2.5 ps (3 ps aborts at 4.31 ns, 4 ps and more in the supply ramp)
     - 263.287 ps
     - +0.030, +0.033 ps (0.04, 0.05 LSB)

Development run of `signoff sim benches/closed_loop.toml loop` on d9ed687 (schematic, 4.0 GHz, N = 16,
code 0; build/signoff/pyrstep.sim.loop/spec/loop/<corner>), with three corners, the model bench and other
runs sharing the 8 cores:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - band; counts at fine 2 and 30, 2 to 6 ns
     - 54; 3.72095, 4.23983 GHz
     - 61; 3.54144, 4.35292 GHz
     - 42; 3.79731, 4.09789 GHz
   * - fitted preset; residual at the nearest code; start word
     - 17.961; -0.012 LSB; 17.973
     - 19.219; +0.091 LSB; 19.128
     - 21.344; -0.009 LSB; 21.352
   * - TDC readings from the closing edge, half steps
     - 11 11 11 11 9 7 7 5 5 5 3, then +1 and -1 for 13, -3 for 27, then -1 from the 51st
     - 7 7 9 9 7 7 7 5 5 5 5 5 5 5, then +3 for 13 cycles, then +1 and +3 until cycle 42, then +1
     - 13 13 15 13 11 9 7 7 5 5 3, then +1 and -1 for 8, -3 with some -1 until the 50th, then -1; stopped at the 55th
   * - loop.locked; settled after the close; hold
     - 1; 200 ns; 16 cycles, worst 0.5 step, -49.8 ppm
     - 1; 168 ns; 16 cycles, worst 0.5 step, -29.8 ppm
     - not decided (stopped at the 55th reading)
   * - start error from the edges; ring-to-fb delay against the block runs
     - +34.0 ps; +3.9 ps
     - +34.0 ps; +6.7 ps
     - not read (stopped before the record was written)
   * - reference spur; power, last 8 cycles
     - -72.7 dBc; 3.02 mW
     - -44.4 dBc; 2.10 mW
     - not reached
   * - model against the run over its settling (model_agreement reads the two-run method)
     - 19.5% over 51 cycles
     - 71.0%
     - not reached
   * - simulated; CPU of the closed-loop run
     - 293.0 ns; 3189 s (10.9 s a ns, 84181 accepted and 8624 rejected points)
     - 261.1 ns; 2350 s (9.0 s a ns, 60474 accepted and 6594 rejected points)
     - about 245 ns when stopped; 3760 s (about 15 s a ns)

At ss the readings stood at +1.5 steps for 13 cycles after the start was pulled in: the ring ran 0.27 ps
(0.14 LSB) fast of the counted law from 14 to 21 ns, so the proportional path held a steady error while
the integral path slowly took up the difference. The model, which starts on the law, missed that run by
71%. At tt and ff the readings reached +-0.5 step 12 cycles after the close, then fell to -1.5 steps, the
integral path's overshoot. At tt they stayed there for 27 readings and then held within the window, so
the run ended at its 68th reading, and the model followed it within 19.5%. ff was stopped at its 55th
reading, still at -1.5 steps, to leave the machine to CI. Design failures gives what was traced.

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
and the architecture's 55 to 60 (pending, ci_time). The cause given for the 2 ps step was wrong: the step
that the IP's deck needs is set by numerical aborts across 4 to 6 ps edges, not by the kit inverters
(Design failures).

Every ngspice run now leaves a profile beside its deck (pyrstep.profile): its CPU seconds, the simulated
time, ngspice's accepted and rejected time points, the largest accepted step, and the devices, nodes and
circuit equations of its netlist. The table below sums them by part for the lock and model benches at tt on
one machine in one session. Before is commit 7454953 with the profiles added, run alone as
`signoff sim signoff/pyrstep.toml loop --corner tt` from 19:38 to 20:29 UTC and then the model bench, with
other runs keeping the load at 7 to 8.6 on the 8 cores. After is the closed-loop run's development run on
d9ed687 (`signoff sim benches/closed_loop.toml loop`, three corners at once) and the model bench on
8b8f381, with the load at 4 to 24. CPU seconds of one deck varied by up to 1.5 times with the load in
this session, so only large differences count. Each run's row is in the tables that follow.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Part at tt
     - Before (two-run method)
     - After (closed-loop run, development)
     - Runs, simulated time after
   * - block runs and slope trim
     - 769 s
     - 555 s
     -
   * - TDC range, interpolator reset and arbiter memory cases
     - 1063 s
     - 771 s
     -
   * - IP-deck counts
     - 1189 s (three of 16 ns at 2 ps)
     - 197 s (three of 6 ns at 4 ps)
     -
   * - pre-run, settling run and transistor run
     - 559 s, 1416 s, 1573 s (22.5, 521.5, 61.8 ns)
     - one closed-loop run: 3189 s (293.0 ns)
     -
   * - lock bench in all (ngspice)
     - 6569 s
     - 4712 s
     -
   * - model bench, -40 C and 125 C
     - 688.9 s, 482.0 s of block runs (31 runs, 1171 s of ngspice)
     - 565.9 s, 339.9 s (31 runs)
     -

In `.ci/run` on a clean clone of 6d17147, with nothing else running, the lock bench took 3744, 3550 and
3941 CPU seconds at tt, ss and ff (`cpu_s`, which leaves out the block cases that end after the block
runs), the model bench 394 to 659 CPU seconds a corner and temperature, and CI took 2290 s. The same code
before its last refactor (44ca77a) gave the same figures, with 4043, 3800 and 4260 CPU seconds and 2460 s.

.. include:: simulation_time_runs.rst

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
