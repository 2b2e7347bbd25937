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

The register block, lock and loss-of-lock flags and calibration status are not built yet.

Operation
---------

After reset the logic enables the oscillator and the start regulator on the first ckr edge after its
synchronised release, releases the interpolator's toggle reset on the second, and releases the divider's
restart on the third. The first fb edge comes N interpolator edges later, near the next reference edge. The
loop then closes at the wide gain (G = 0.39, Ki/Kp = 1/12) for 64 updates and narrows to G = 0.13,
Ki/Kp = 1/48. The filter's gains are preset for the typical corner from its block runs (Kdco 18.2 MHz per
fine LSB and a TDC step of 5.05 ps, generated into rtl/pyrstep_gains.svh by `make gains`). The band, the
fine preset and the slope trim are preset from block runs at the corner. The sequencer that finds them in
the IP itself (band search, Kdco, slope trim, loop gain) is not built yet.

Lock run
--------

The closed loop on every block as transistors would take far longer than 30 minutes a corner on one
core, so the lock run uses the specification's two-run method, and every figure below names its run.
Both runs are written and measured by python/pyrstep/lockrun.py, run by the bench loop of
signoff/pyrstep.toml (`make lock` at tt).

* The settling run (`settle.sp`) puts behavioural stand-ins for the oscillator and the dividers (the phase
  mux, interpolator and divider become one fb edge every N ring cycles) around the TDC and the arbiter on
  transistors and the logic in d_cosim. The stand-in's frequency against the fine code is fitted to the
  oscillator's block runs at the corner (fine codes 2 and 30 of the preset band), and it runs at the
  preset frequency until restart falls. fb starts behind the reference by the preset error. The run lasts
  72 reference cycles, enough to settle and then hold 32 cycles.
* The transistor run (`transistor.sp`) has every analog block on transistors through the top level
  spice/pyrstep.sp, the logic in d_cosim and the clock spine on clk_out. It starts from the preset codes
  with the regulator and the ring stopped, releases restart on the third ckr edge after the reset
  release, and runs 10 reference cycles after that. It shows the count of every fb period and a
  correction of the right sign.

loop.locked is 1 only when the settling run holds every TDC reading within one step of zero and the mean
frequency within 100 ppm of 4.0 GHz over 32 cycles after settling, and the transistor run counts N = 16
ring periods in every fb period and moves the fine word against the sign of its first TDC error.

.. list-table::
   :header-rows: 1
   :widths: 40 22 38

   * - Figure at tt, 4.0 GHz, N = 16, code 0
     - Value
     - Run
   * - loop.locked
     - 1
     - settling run and transistor run
   * - preset band, fine, slope trim
     - 54, 19.037, 6
     - block runs of the lock run (dco, interpolator)
   * - Kdco at the preset, TDC step, TDC zero
     - 18.23 MHz, 4.96 ps, -1.1 ps
     - block runs of the lock run (dco, tdc)
   * - start error at the first TDC sample, TDC-referred
     - 47 ps, fb late
     - settling run
   * - settling, loop closed to within one step for good
     - 200 ns
     - settling run
   * - worst TDC reading over the 32-cycle hold
     - 1.0 steps
     - settling run
   * - mean frequency over the hold
     - -20.8 ppm from 4.0 GHz
     - settling run (stand-in oscillator's phase)
   * - reference spur over the hold
     - -47.3 dBc
     - settling run (stand-in oscillator's phase, not transistors)
   * - ring periods in each fb period
     - 16 (9 periods)
     - transistor run
   * - first TDC reading and the fine word's next move
     - +7.0 steps, -0.76 LSB
     - transistor run
   * - ring frequency after restart
     - +13270 ppm from 4.0 GHz
     - transistor run
   * - supply power of every analog block
     - 2.77 mW
     - transistor run, last 8 reference cycles
   * - clk_out at the spine's receiver after ref
     - 107.7 ps (155.0 degrees)
     - transistor run

doc/lock_transient.png shows both runs' phase error against time. It is generated by
python/pyrstep/plots.py (`make plot`) from the tt lock run in CI.

The filter runs at the wide gain for its first 64 updates, so the settling run lasts 130 reference cycles to
hold 32 cycles at the narrow gain. With 72 cycles the loop was still at the wide gain throughout and
hunted by up to two TDC steps, so it did not hold within one step for 32 cycles (doc/loop_bringup.rst).

In the transistor run the ring runs faster than 4.0 GHz at the preset (see the figure above), because the
preset comes from the oscillator bench with estimated phase loads. The loop's first correction has the
right sign, but fb is one ring period wide, so once fb is early by more than about 150 ps the TDC reads it
as late and the loop runs away before the run ends. Both are on the pending list (transistor_start).

Simulation time
---------------

The CPU times below are from the tt lock run in CI (one thread for each ngspice run; the block runs run
four at once, and the settling and transistor runs run side by side).

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - CPU
   * - block runs (dco, start_reg, divider, tdc, interpolator)
     - 15 short runs
     - 688 s
   * - settling run
     - 130 reference cycles, 520 ns
     - 1971 s
   * - transistor run
     - 14 reference cycles, 57.5 ns
     - 2204 s

The transistor run took about 46 CPU seconds a nanosecond once the ring ran, so the whole loop on
transistors over a settling run of 400 ns would take about 5 CPU hours at tt, an estimate from that rate
and not a run. These were tried to make the full run faster, with the gain each gave:

.. list-table::
   :header-rows: 1

   * - Change
     - Effect
   * - KLU in place of the default sparse solver
     - about 4 times faster on the whole IP (95 to 24 CPU seconds a nanosecond before the step limit)
   * - start with uic from a supply ramp
     - no 500-second failed operating point
   * - own TSPC flip-flops in the TDC in place of 16 extracted kit flip-flops
     - 24 to 5.5 CPU seconds a reference cycle for the TDC alone
   * - own flip-flops in the phase mux and interpolator
     - tried and dropped: the rewrite converged slowly (about 0.5 s a step) and did not finish its bench
   * - a step limit of 5 ps outside the edges
     - aborts with 'timestep too small' next to the extracted kit cells, so the transistor run keeps 2 ps
   * - running the settling and transistor runs side by side
     - CI's lock run in about 40 minutes rather than 60

The full run is therefore over 30 minutes a corner, and the two-run method stands in its place.

Blocks at tt
------------

Figures from each block's own bench at tt (schematic, no mismatch), as reported on the block pages under
doc/blocks/, and from the block runs of the tt lock run where it says so. These runs are not the
specification's oscillator, buffer and interpolator benches, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 16 50 34

   * - Block
     - Figures at tt
     - Run
   * - dco
     - 1.009 to 7.71 GHz over the bands; band step 208 MHz near 4 GHz; fine span 3.1 band steps; least
       band overlap 172%; 4.0 GHz at band 54, fine 19.04 ones; Kdco 18.23 MHz per fine one; 2.15 mW
       near 4 GHz; 218 transistors
     - benches/dco_tb.sp (range table); band, fine and Kdco also from the lock run's preset runs
   * - outbuf
     - duty 49.92% at the receiver at 4.0 GHz; 0.37 mW; 28 transistors
     - benches/outbuf_tb.sp, no mismatch
   * - start_reg
     - tap 0 0.3045 V, tap 16 0.5476 V, 15.19 mV a tap; full-window step settles to 1 mV in 3.55 ns
       (down) and 2.67 ns (up); ripple 0.77 mV; 98 uW; 73 transistors
     - benches/start_reg_tb.sp
   * - phase_mux, interpolator
     - p0 to out 152.0 ps at tap 0 and 192.7 ps at tap 16 (trim 9); slope 6.1 V/ns; 104.5 uW;
       384 transistors; in the lock run the trim fit gives code 6 and 160.3 ps at tap 0
     - benches/interpolator_tb.sp; the lock run's trim runs
   * - divider
     - every N from 8 to 16 counts; in to fb 18.5 ps; p0 to ckd 32.2 ps; works to 13 GHz; 12.6 uW at
       4 GHz; 144 transistors
     - benches/divider_tb.sp
   * - tdc
     - step 4.96 ps, zero -1.1 ps, 14 codes monotonic with no bubble; ckr 41 ps after ref; 250
       transistors
     - benches/tdc_tb.sp through the lock run's characterisation
   * - arbiter
     - threshold between -2.6 and +0.4 ps of fb against ref, at the TDC's 8/9 boundary; 22 transistors;
       its offset run does not finish yet (pending)
     - benches/arbiter_tb.sp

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
