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

LOCK_RUN_TEXT

Blocks at tt
------------

BLOCK_TABLE

Budgets
-------

BUDGET_TABLE

Margins with doubled wire load
------------------------------

The margins with cwire doubled are not yet reported. They come with the block benches of the oscillator,
buffer and interpolator, which are not built yet.
