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

The figures below are schematic, 4.0 GHz, N = 16, code 0. The tt column is a development run of the lock
bench with the final commit's deck settings (build/signoff/lock_tt.sim.loop). The ss and ff columns are
from `.ci/run` on a clean clone of commit a90e730, where the lock bench ran past its 100-minute time-out at
every corner, so only the parts that had finished are shown; the ff cases are from a development run
(build/signoff/lock_ff.sim.loop).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - loop.locked
     - 1
     - not printed (time-out)
     - not run
   * - IP-deck counts at the band, 12 to 16 ns: fine 2, fine 30
     - 3.7237, 4.2437 GHz (band 54)
     - 3.5466, 4.3618 GHz (band 61)
     - 3.7979, 4.0986 GHz (band 42)
   * - fine preset (period interpolation), Kdco at the preset
     - 17.787, 18.80 MHz per LSB
     - 18.982, 30.11 MHz per LSB
     - 21.281, 11.04 MHz per LSB
   * - residual at the nearest whole code (under 0.1 LSB)
     - -0.014 LSB (code 18)
     - not printed
     - not printed (the bench stopped)
   * - slope trim, tap-0 delay; TDC step, zero
     - 10, 105.3 ps; 4.77 ps, -4.08 ps
     - 9, 134.0 ps; 6.25 ps, -1.15 ps
     - 13, 84.8 ps; 3.86 ps, -3.99 ps
   * - narrow gains Kp, Ki (codes, 2^-17 LSB a step)
     - 4153, 87
     - 3399, 71
     - 5729, 119
   * - TDC range case, reset case, arbiter memory
     - pass, pass, -0.12 ps
     - not run in that CI
     - pass, pass, -0.03 ps
   * - settling run: start error, settled after close, worst hold reading, hold frequency
     - -44.7 ps, 148 ns, 0.5 step, -17.4 ppm
     - not printed
     - ran, not read (the bench stopped)
   * - pre-run: first fb against ref; reference phase step
     - -83.2 ps; -52.9 ps
     - +42.7 ps; +78.2 ps
     - aborted at 21.42 ns at a 2 ps step
   * - transistor run: ring periods in each fb period
     - 16 in each of 10
     - not printed
     -
   * - transistor run: first and last reading; error from the edges
     - +4.5 to +1.5 steps; +5.50 to +0.54 steps
     - not printed
     -
   * - first move of the fine word; ring-to-fb delay against the block runs
     - -0.145 LSB; +2.9 ps
     - not printed
     -
   * - reference spur, clk_out at the spine's end
     - -45.3 dBc
     - not printed
     -
   * - supply power of every analog block, last 8 cycles
     - 2.77 mW
     - not printed
     -
   * - clk_out after ref at code 0
     - 156.7 ps (225.7 degrees)
     - not printed
     -
   * - model against the transistor run's step (at most 20%)
     - 9.1%
     - not printed
     -

At ss the CI run's transistor run finished before the time-out stopped the bench. Read again outside the
bench (a development reading of that record, with the presets rebuilt from the bench's printed figures):
16 ring periods in each of 10 fb periods, a first correction of the right sign, every reading inside the
chain, the error from +5.50 to +2.67 steps after it grew from 35.5 to 39.6 ps over the first two cycles,
ring-to-fb delay +5.8 ps from the block runs, spur -42.0 dBc, 1.85 mW; the residual count at code 19 lies
+0.091 LSB from the period line. The model from the same state misses that run by 47.3% of the step. The
ss run had reltol 1e-4 in its IP decks; the final commit's default was not run at ss.

The IP-deck counts now take the ring's period from 12 to 16 ns after power-up. Counted from 2 to 5 ns, as
before, they caught the period while it still rose (at tt, fine 18: 249.44 ps at 2 ns, 249.77 at 16 and
249.785 at 28), so the preset sat 0.17 LSB low, the transistor run started about 680 ppm slow, and its
error crossed zero to -3.07 steps while the model, from the same word, stayed early: a 77% miss. With the
later counts the tt preset is 17.787 and the model follows the transistor run within 9.1%. The cause
of the slow rise was not traced; the removed capacitors' floating plates settle within the first nanosecond.

At ff, -40 C, the lock bench's block runs and cases run (the TDC's and arbiter's decks with breakpoints
every 2 ps). The IP deck aborts with 'timestep too small' at a 2 ps step: in the counts at the default
reltol, and, with reltol 1e-4 (CI on a90e730 and a development run), in the pre-run at 21.42 ns as fb
reaches the TDC. A 1 ps step runs, but the ff bench would then take about 130 minutes (an estimate from the
tt parts' CPU), over CI's limit, so the bench stops there and ff prints no loop figures (pending,
lock_corners, ref_spur, model_agreement, ff_convergence). The decks keep the default reltol, which costs
the tt transistor run about 30% less.

doc/lock_transient.png shows both runs at each corner, TDC reading and fb-to-ref error in TDC steps
against time. It is generated by python/pyrstep/plots.py (`make plot RUNS=folder`) from the lock runs'
lock.npz files; the committed plot is from the tt development run named above, and its ss and ff panels
say that no lock record exists.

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
     - model bench in CI on a90e730, model fitted to schematic block runs at each corner and temperature
   * - wide gear bandwidth, most (bandwidth_limit reads the narrow gear; the wide gear is printed beside it)
     - tt 18.60, 18.92; ss 18.62, 18.59; ff 18.56, 18.01 MHz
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
     - 27 of 27, 8.59 us
     - logic bench at the committed sets

The committed sets are older than the circuit (the model bench's fresh fits lie 14.8 to 85.7% from them in
CI on a90e730, largest in the TDC's zero and the code-0 delay), so they are to be regenerated; that is on the
pending list (logic_params).

Simulation time
---------------

CPU seconds of each part (one thread for each ngspice run; the pre-run, residual count and settling run go
side by side, then the transistor run beside the settling run). The lock bench's parts at tt are from the
development run named above, with its block runs and the three block cases seven at once; the model and
logic benches are from `.ci/run` on a90e730, where the three lock benches and six model bench runs shared
the 8 cores and the block cases, then a bench of their own that no row reads, were not run by signoff. The
final commit runs the block cases beside the whole lock bench (a development run of them at tt,
build/dev/lead/cases_tt: all three pass, same figures as in the table above).

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss
     - ff
   * - lock bench: block runs and slope trim
     - 2864 s
     - not printed
     - not printed
   * - lock bench: IP-deck counts (three of 16 ns)
     - 1695 s
     - not printed
     -
   * - lock bench: pre-run (about 22 ns)
     - 688 s
     - not printed
     -
   * - lock bench: settling run (130 cycles)
     - 2127 s
     - not printed
     -
   * - lock bench: transistor run (about 62 ns)
     - 2131 s
     - not printed
     -
   * - lock bench in all
     - 9526 s
     - not printed
     - stopped in the pre-run
   * - block cases (range, reset, memory)
     - in the block runs above
     -
     -
   * - model bench, -40 C and 125 C
     - 1679 s, 1225 s
     - 1261 s, 1239 s
     - 1359 s, 1162 s
   * - logic bench (no corner)
     - 88 s
     -
     -
   * - .ci/run on 8 cores
     - 6095 s (a90e730, ended by the lock bench's time-out)
     -
     -

The lock bench at tt is over its budget of 70 CPU minutes: the IP's deck steps at 2 ps because of the kit
inverters on the oscillator's inputs, the counts run 16 ns each so that the ring's period has settled, and
the bench carries the range, reset and memory cases. In CI on a90e730 the lock bench ran past its
100-minute time-out at every corner (its transistor run at reltol 1e-4 cost about 30% more, its settling
run at 2 ps breakpoints more still, and development runs shared the cores for the first hour); the final
commit gives it 115 minutes within CI's 120.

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
     - duty 49.92% at the receiver at 4.0 GHz, tt; 0.37 mW; 28 transistors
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
     - step 4.90 and 6.34 ps, zero -4.08 and -1.15 ps at tt and ss (the characterisation aborts at ff);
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
     - 0.37
     - benches/outbuf_tb.sp
   * - every analog block together
     - 6.7
     - 2.77
     - transistor run of the lock run
   * - logic, from its flow
     - 0.6
     - not measured
     - the flow is not built yet

Margins with doubled wire load
------------------------------

The margins with cwire doubled are not yet reported. They come with the block benches of the oscillator,
buffer and interpolator, which are not built yet.
