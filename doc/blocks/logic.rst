Loop logic
==========

The loop logic is synthesisable SystemVerilog in rtl/. Its top, ``pyrstep_loop``, decodes the TDC, runs the
type-II loop filter in the ckr domain and turns the filter's fine word into the DCO's thermometer code with a
first-order sigma-delta in the ckd domain. It also releases the divider, closes the loop, and passes the band,
trim, divide ratio and phase code to the analog blocks. In this issue the band, fine preset, trim, phase code and
divide ratio are inputs that the lock bench drives as constants from the block runs. The start-up sequencer, the
calibrations, the register block and lock detection come later and take the place of these preset inputs and of
``pyrstep_restart``.

Modules
-------

.. list-table::
   :header-rows: 1

   * - Module
     - Domain
     - Function
   * - pyrstep_loop
     - both
     - Top of the logic. Reset synchronisers, the falling-edge capture of q and sign, and the blocks below.
   * - pyrstep_reset_sync
     - either
     - Two-flop reset synchroniser. Asserts at once and releases on the second clock edge.
   * - pyrstep_tdc_decode
     - none
     - Counts the ones in q and gives the signed error in half TDC steps.
   * - pyrstep_restart
     - ckr
     - Drives en, interp_rst_n and restart after reset and raises closed.
   * - pyrstep_filter
     - ckr
     - Blanking, the type-II filter with wide and narrow gains, and the ping-pong hand-over buffers.
   * - pyrstep_sigma_delta
     - ckd
     - Toggle synchroniser, word load and the first-order modulator with its thermometer output.
   * - pyrstep_settings
     - ckr
     - Registers band, trim and n, and decodes the phase code into sel and tap.
   * - pyrstep_phase_decode
     - none
     - Phase code to one-hot ring phase and start-voltage tap.
   * - pyrstep_cosim
     - both
     - d_cosim wrapper of pyrstep_loop with input and output ports of at most 32 bits.

Ports of pyrstep_loop
---------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Width
     - Description
   * - ckr
     - in
     - 1
     - Received reference from the TDC, 250 MHz.
   * - ckd
     - in
     - 1
     - DCO divided by 4 from the divider. It runs only while en is high.
   * - rst_n
     - in
     - 1
     - Asynchronous reset, low active. Each domain releases it through its own synchroniser.
   * - q
     - in
     - 16
     - TDC thermometer, stable from 1 ns after the rise of ckr. Captured on the falling edge of ckr.
   * - sign
     - in
     - 1
     - Arbiter decision, 1 when fb came first. Captured with q.
   * - crossing
     - in
     - 1
     - Sextant-crossing strobe, sampled on the rise of ckr. Tied low in the lock bench for now.
   * - band_preset
     - in
     - 6
     - Band code from the block runs.
   * - fine_preset
     - in
     - 13
     - Starting fine word, 5 integer and 8 fractional bits.
   * - trim_preset
     - in
     - 6
     - Interpolator slope trim from the block runs.
   * - phase_code
     - in
     - 5
     - Output phase in 11.25 degree steps, static in this issue.
   * - n_div
     - in
     - 5
     - Divide ratio. Values outside 8 to 16 are refused and the last valid one is kept.
   * - fine
     - out
     - 32
     - DCO fine bank, thermometer, ckd domain.
   * - band, trim
     - out
     - 6, 6
     - Registered presets.
   * - tap
     - out
     - 5
     - Start-voltage tap.
   * - sel
     - out
     - 6
     - One-hot ring phase k.
   * - n
     - out
     - 5
     - Divide ratio to the divider.
   * - restart
     - out
     - 1
     - Divider hold, high from reset, falls on a ckr rising edge.
   * - interp_rst_n
     - out
     - 1
     - Interpolator toggle reset, low active.
   * - en
     - out
     - 1
     - DCO and regulator enable.
   * - err
     - out
     - 6
     - Monitor. Decoded TDC error in half steps, two's complement.
   * - word
     - out
     - 13
     - Monitor. The filter's fine word, 5 integer and 8 fractional bits.
   * - closed
     - out
     - 1
     - Monitor. High once the filter takes the TDC error.
   * - wide
     - out
     - 1
     - Monitor. High while the wide gains are in use.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - INTERP_RELEASE
     - 2
     - ckr edge, counted from the synchronised reset release, on which interp_rst_n rises.
   * - RESTART_RELEASE
     - 3
     - ckr edge on which restart falls.
   * - CLOSE_CYCLES
     - 2
     - ckr cycles from the fall of restart to the first filter update that takes the TDC error.
   * - WIDE_CYCLES
     - 64
     - Number of filter updates at the wide gains.
   * - BLANK_CYCLES
     - 3
     - Number of filter updates that take a zero error after a crossing strobe.

The gains are parameters of pyrstep_filter whose defaults come from rtl/pyrstep_gains.svh.

TDC decoding
------------

The logic captures q and sign on the falling edge of ckr, 1 ns after q has settled. The error counts half TDC
steps so that the arbiter's half step is exact. With ones(q) the number of ones, err = 2 (ones(q) - 8), positive
when fb is early. When ones(q) is 8 the arbiter decides, and err is +1 when sign is 1 and -1 when it is 0. The
range is -16 to +16, which is the saturation at 8 steps either way.

Loop filter
-----------

Each rising edge of ckr updates the filter with the error captured on the falling edge before it.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Update
   * - word
     - integral - Kp err, clamped to 0 to 32 - 2^-18, truncated to 8 fractional bits
   * - integral
     - integral - Ki err, clamped to the same range

The word falls for a positive error because a set fine bit raises the DCO frequency. While the loop is open the
integral and the word follow fine_preset. The clamp on the integral keeps it from winding up at either end of
the bank. The integral holds 18 fractional bits. The gain codes are the gains in fine LSB per TDC step times 2^17,
and their product with the half-step error is then in units of 2^-18 LSB.

The filter runs at the wide gains for the first 64 updates after the loop closes and at the narrow gains after
that. The proportional term steps once at the change by (Kp wide - Kp narrow) err, which is small in lock
because err is then near zero.

A crossing strobe seen on a ckr rising edge sets the error the filter takes to zero for the next three updates.
The err monitor still shows the decoded error.

Gains
-----

``pyrstep.cosim.gains(kdco_hz, step_s, n, g, ratio)`` computes Kp = G N step / (Kdco Tref^2) and Ki = ratio Kp
and rounds both to codes. ``pyrstep.cosim.write_gains(path, ...)`` writes rtl/pyrstep_gains.svh. It refuses a
code outside 20 bits and an integral gain more than 2% off its value. The committed include is preset for the
typical corner: it was written from Kdco = 18.227 MHz per fine LSB (the lock run's dco preset at tt, band 54)
and a TDC step of 5.05 ps (the tdc block's characterisation at tt), with N = 16 and Tref = 4 ns. `make gains`
rewrites it from the figures loop.kdco_mhz and loop.tdc_step_ps of the last tt lock run.

.. list-table::
   :header-rows: 1

   * - Set
     - G
     - Ki/Kp
     - Kp (LSB/step)
     - Kp code
     - Ki (LSB/step)
     - Ki code
     - Ki error
   * - narrow
     - 0.13
     - 1/48
     - 0.0360
     - 4721
     - 0.000750
     - 98
     - -0.36%
   * - wide
     - 0.39
     - 1/12
     - 0.1081
     - 14163
     - 0.00900
     - 1180
     - -0.02%

Start-up timing
---------------

Edges are rising edges of ckr counted from the synchronised reset release, which comes on the second ckr edge
after rst_n rises.

.. list-table::
   :header-rows: 1

   * - Edge
     - Event
   * - 1
     - en rises, so the ring, ckd and the start regulator start.
   * - 2
     - interp_rst_n rises.
   * - 3
     - restart falls, 8 ns after the regulator was enabled, so vstart has settled. The first fb edge
       follows N edges of the interpolator output later, near the next reference edge.
   * - 4
     - closed and wide rise. q read after this edge holds the first sample that sees fb.
   * - 5
     - First filter update with the TDC error.
   * - 5 to 68
     - Wide gains.

Hand-over and sigma-delta
-------------------------

Every ckr rising edge writes the new word into one of two buffers and flips a toggle. The ckd domain
synchronises the toggle through two flops and loads the buffer the toggle points at when the synchronised
toggle changes. Each buffer holds still for two ckr cycles, so the load is safe while three ckd periods stay
under 8 ns, that is with the DCO above 1.5 GHz. The loaded word reaches the modulator on the third ckd edge
after the toggle, 2 to 3 ns at 4 GHz.

The modulator adds the word's 8 fractional bits to an 8-bit residue each ckd cycle. The count is the integer
part plus the carry, and fine has that many low bits set. The word never exceeds 32 - 1/256, so the count stays
within 0 to 32. During reset fine holds 16 ones.

Phase code
----------

.. list-table::
   :header-rows: 1

   * - Codes
     - Ring phase k
     - Taps
   * - 0 to 5
     - 0
     - 0, 3, 6, 9, 12, 15
   * - 6 to 10
     - 1
     - 2, 5, 8, 11, 14
   * - 11 to 15
     - 2
     - 1, 4, 7, 10, 13
   * - 16 to 31
     - k + 3
     - as codes 0 to 15

sel and tap follow phase_code one ckr cycle later. Reset gives phase 0 and tap 0.

Cosimulation in ngspice
-----------------------

``pyrstep.cosim.build(out_dir, parameters=None, name="pyrstep_logic")`` compiles rtl/pyrstep_cosim.sv and the logic with Icarus into
out_dir/pyrstep_cosim.vvp and returns the model file and its card::

    .model pyrstep_logic d_cosim simulation="ivlng" sim_args=["<out_dir>/pyrstep_cosim.vvp"] delay=1e-12

The command it runs is::

    iverilog -g2012 -Wall -Wno-timescale -I rtl -s pyrstep_cosim -o <out_dir>/pyrstep_cosim.vvp \
        rtl/pyrstep_cosim.sv rtl/pyrstep_reset_sync.sv rtl/pyrstep_tdc_decode.sv \
        rtl/pyrstep_phase_decode.sv rtl/pyrstep_settings.sv rtl/pyrstep_restart.sv \
        rtl/pyrstep_filter.sv rtl/pyrstep_sigma_delta.sv rtl/pyrstep_loop.sv

A parameters argument overrides the wrapper's parameters with ``-P``. The d_cosim delay must be set, because its
default of 1 ns delays every output.

The wrapper has two input ports of 32 and 24 bits and three output ports of 32, 32 and 20 bits, each declared
ascending. Node k of the instance's input list is input bit k of the map below, and likewise for the outputs.
``pyrstep.cosim.INPUTS`` and ``pyrstep.cosim.OUTPUTS`` hold the maps as (name, width) fields in node order, each
bus least significant bit first, and ``INPUT_BITS``, ``OUTPUT_BITS``, ``INPUT_POSITION`` and ``OUTPUT_POSITION``
give the single bits. ``pyrstep.cosim.instance`` writes the instance line from a map of bit names to nodes. In
the map the preset inputs band and trim are the ports band_preset and trim_preset of pyrstep_loop.

.. list-table:: Input bits
   :header-rows: 1

   * - Position
     - Bits
   * - 0
     - ckr
   * - 1
     - ckd
   * - 2
     - rst_n
   * - 3
     - crossing
   * - 4 to 19
     - q0 to q15
   * - 20
     - sign
   * - 21 to 26
     - band0 to band5 (preset)
   * - 27 to 31
     - phase_code0 to phase_code4
   * - 32 to 44
     - fine_preset0 to fine_preset12
   * - 45 to 50
     - trim0 to trim5 (preset)
   * - 51 to 55
     - n_div0 to n_div4

.. list-table:: Output bits
   :header-rows: 1

   * - Position
     - Bits
   * - 0 to 31
     - fine0 to fine31
   * - 32 to 37
     - band0 to band5
   * - 38 to 43
     - trim0 to trim5
   * - 44 to 48
     - tap0 to tap4
   * - 49 to 54
     - sel0 to sel5
   * - 55 to 59
     - n0 to n4
   * - 60
     - restart
   * - 61
     - interp_rst_n
   * - 62
     - en
   * - 63 to 68
     - err0 to err5
   * - 69 to 81
     - word0 to word12
   * - 82
     - closed
   * - 83
     - wide

Verification
------------

tests/rtl/pyrstep_loop_tb.sv is a self-checking Icarus bench of pyrstep_loop. A reference model of the filter runs
beside it, with its own count of edges, and every cycle the bench compares word, err, en, interp_rst_n, restart,
closed and wide against it. ``pyrstep.cosim.check_logic(folder)`` compiles and runs the bench and raises unless it
ends with PASS. python/tests/test_rtl.py runs it and also runs it with ``+garble``, which inverts the arbiter's
sign on its way in and must fail.

.. list-table::
   :header-rows: 1

   * - Check
     - Stimulus
     - Result
   * - Restart timing and asynchronous reset
     - every reset in the bench
     - pass
   * - Step response, bit-exact against the model, falling in every wide update
     - 10 ones, then 6 ones, ckd 1.07 GHz and 502 MHz
     - pass
   * - Blanking
     - one crossing strobe
     - pass
   * - Arbiter half step
     - 8 ones with sign 1, then 0
     - pass
   * - Hand-over, every ckd load takes the word sent with its toggle
     - 5425 loads
     - pass
   * - Sigma-delta mean over 4096 ckd cycles within 1/256 of the word
     - words 1, 3423, 4224 (at 502 MHz) and 8191
     - pass
   * - Clamp at 0 and at the top, no wind-up
     - 16 ones and 0 ones
     - pass
   * - Phase code table, n_div refusal
     - codes 0 to 31, ratios 12, 20, 7, 8
     - pass

The bench takes 5.2 CPU seconds including its compile.

benches/cosim_smoke.sp runs the cosim model in ngspice 45 with analog clocks through adc_bridge (2 ps delay),
outputs through dac_bridge (5 ps edges) and constant inputs from d_pullup and d_pulldown. q holds 10 ones until
119 ns and 6 ones after. ``pyrstep.cosim.run_smoke(folder)`` builds the model into the folder and runs the deck
there. It takes about 2 CPU seconds. The figures below are from that deck, which has no devices and no corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cosim.closed_at
     - 34.02 ns, the fourth ckr edge after the synchronised release
   * - cosim.falling_cycles
     - 20 of 20 updates at 10 ones. The word steps from 4096 to 3976 on closing, then falls by 10 each cycle to 3786.
   * - cosim.rising_cycles
     - 20 of 20 updates at 6 ones, from 4006 to 4195
   * - cosim.tap, cosim.sel
     - 5 and 2 (k = 1) for phase code 7
   * - cosim.fine_mean, cosim.word_mean
     - 16.175 and 16.191 from 160 to 200 ns, the modulator trailing the rising word by its hand-over latency

Design failures
---------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - d_cosim outputs did not appear in a 300 ps run.
     - d_cosim delays every output by its delay parameter, 1 ns by default.
     - The card sets delay=1e-12.
   * - A 40-bit port read back garbled in ngspice.
     - ivlng packs each port into one 32-bit VPI word.
     - The wrapper has five ports of at most 32 bits in place of one vector each way.
   * - A 32-bit port came in reversed.
     - ivlng hands a port over most significant bit first.
     - The ports are declared [0:31], so node k is bit k.
   * - The bench saw n take a refused ratio.
     - The bench changed n_div on the clock edge, a race with the validity check.
     - Bench inputs change 1 ns after the edge.
   * - Reading the stale ping-pong buffer passed the first bench.
     - The check accepted either of the last two words.
     - Each load is checked against the word sent with the toggle it sees.
