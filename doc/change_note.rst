Change note
===========

Pyrstep's interpolator departs from the 65 nm design of "A 0.5GHz 0.35mW LDO-Powered Constant-Slope
Phase Interpolator with 0.22% INL" (Elnaqib, Okuhara, Jang, Rossi, Benini), Section II. The table lists
each departure, its reason and where it is built.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Departure
     - Reason
     - Where
   * - One muxed unit cell
     - The reference design places one constant-slope cell on each ring phase. Pyrstep selects phases
       k, k+2, k+3 and k+5 through a phase mux into a single cell, so every code shares one slope, one
       threshold and one current source, and the ring's phases see equal load.
     - spice/phase_mux.sp, spice/interpolator.sp
   * - Start-voltage window under 0.7 V
     - At 0.7 V the window runs from 0.30 to 0.55 V (tap 0 to tap 16, 15.6 mV a tap) and scales with the
       supply, because the regulator's reference is a resistor divider of vdd. The detector trips below
       the window, and slope trim absorbs the supply's share.
     - spice/start_reg.sp
   * - Slope bank
     - A 6-bit binary output-capacitor bank sets the slope, so that tap 16 lands exactly one sextant
       after tap 0 from 4.0 GHz at ss to 2.0 GHz at ff. The reference design has a fixed capacitor.
     - spice/interpolator.sp
   * - Divide-by-2 of a ring phase
     - A TSPC divide-by-2 of p0 gives ckd, which clocks the frequency counter and the sigma-delta, so
       counts resolve four times as finely at N = 8 as counts of fb, and a code step of the sigma-delta
       lasts one ckd period, which with the fine unit of 1.45 fF moves fb by at most half a TDC step
       (a divide-by-4 with a 2.1 fF unit moved it by 4.7 ps at tt and 7.8 ps at ss).
     - spice/divider.sp, rtl/pyrstep_sigma_delta.sv
   * - Divider restart
     - The divider is held by restart and released on a reference edge when the loop closes, so
       acquisition starts with fb near the reference edge rather than anywhere within 2 ns of it.
     - spice/divider.sp, rtl/pyrstep_restart.sv
   * - Released toggle reset, fixed polarity
     - The toggle flip-flops' reset is released by a flop clocked from the ring so half-cell A toggles
       first. In addition, half-cell B's flop takes A's state rather than toggling on its own and the two
       recombine in an XNOR, so the output rises on half-cell A's edge whatever the start state.
     - spice/interpolator.sp
   * - Slope trim decides by the TDC
     - The specification's calibration steps the slope bank until the arbiter's sign flips between a
       sextant's last code and the next ring phase. The sequencer instead sums the TDC's error at the two
       positions over 12 readings. With the arbiter's signs summed in its place on the same readings, the
       logic bench's n_div change at ss ended at trim 9 against 9.24, but the ss cold start at N = 11
       ended at 15 against 17.22 and the ss reset in mid-calibration at 7 against 9.24, both past the
       bench's 2 codes. Over a bench run the 54 trims lay 2.24 below to 1.64 above the ideal code with the
       arbiter's sum, and 1.02 below to 0.34 above with the TDC's. The sequencer has no arbiter input.
     - rtl/pyrstep_sequencer.sv
