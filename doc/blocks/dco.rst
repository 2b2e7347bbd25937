Digitally controlled oscillator (dco)
=====================================

Circuit
-------

The oscillator is a ring of three pseudo-differential stages. Each side is a three-inverter ring, the a side
p0, p4, p2 and the b side p3, p1, p5, and a cross-coupled inverter pair at every stage holds the two sides in
antiphase. The six rising edges follow one another by a sixth of the period. Because the b side is the a side
delayed by half a period, the spacing does not depend on the balance of rise and fall.

Every ring inverter has a series PMOS and NMOS starve device 1.5 times its own width, so the ring is starved only
lightly. All ring devices use a 40 nm channel, twice the minimum, against flicker noise. The frequency is set by
switched capacitors on the six phase nodes.

Each phase node carries a 6-bit binary band bank. A band unit is 7.5 fF in series with a 6-fin NMOS switch to
ground, and the higher bits scale both capacitor and switch, so every bit has the same RC. The fine bank has 32
thermometer units. A fine unit is a pair of 2.1 fF capacitors with 3-fin switches on a complementary pair of
nodes, and the units rotate over the three pairs (unit i on pair i mod 3). At any code the pairs differ by at most
one unit, and each pair stays symmetric. The fine bank spans about three band steps. A set bit turns its switch
off and removes its capacitance, so the frequency rises with the band code and with the number of fine ones.

The control bits and en enter through kit INVx1 cells, whose outputs drive the switch gates. While en is low the
starve devices of the first stage pair are off, p0 is held low and p3 high, and the ring rests with p0, p1 and p2
low and p3, p4 and p5 high, drawing only leakage. When en rises the ring starts differential from that state.

Ports
-----

=================== ===== ================================================================
Port                Dir   Description
=================== ===== ================================================================
band0 .. band5      in    band code, binary, LSB first, a set bit raises the frequency
fine0 .. fine31     in    fine thermometer code, each set bit raises the frequency
en                  in    high runs the ring, low stops it in the state above
p0 .. p5            out   six phases, p(k+1) rises a sixth of the period after p(k)
vdd                 in    supply
vss                 in    ground
=================== ===== ================================================================

Devices
-------

The subcircuit holds 218 transistors (80 of them in the 40 kit inverters) and 264 ideal capacitors of its own.

=================== ====================== ==================================================
Device              Size                   Reason
=================== ====================== ==================================================
ring NMOS           96 fins, 40 nm         sets the ring power, about 2 mW at 4 GHz
ring PMOS           126 fins, 40 nm        the PMOS is weaker at 40 nm
starve NMOS, PMOS   144, 192 fins, 40 nm   1.5 times the inverter, starves lightly
keeper NMOS, PMOS   36, 48 fins, 40 nm     a third of the stage
band bit b          7.5 fF x 2^b           per node, 66 band units span the range
band switch b       6 x 2^b fins           same RC in every bit
fine unit           2 x 2.1 fF, 2 x 3 fins 32 units over three pairs span three band steps
fixed load          30 fF per node         sets the top of the range
force devices       6 fins                 hold p0 low and p3 high while stopped
=================== ====================== ==================================================

Bench and functions
-------------------

benches/dco_tb.sp is a template that ``pyrstep.blocks.dco`` fills in with the code, the phase loads and a
transient sized from the expected frequency, 15.5 periods at 50 steps a period and at most 10 ps a step. The
supply and the set bits ramp up in 100 ps from an all-zero operating point, and en rises at 250 ps from 100 ohm
with a 20 ps edge. Frequency, supply power and phase spacing come from the last 8 periods of p0 at vdd/2. When
the ring runs slower than expected, or more than twice as fast, the run is repeated with a transient sized from
the measured frequency. The first run of a corner assumes a slow ring, and later runs scale the estimate by the
speed measured before.

Without given loads the bench places 2 fF of phase_mux input on every phase, 1 fF of divide-by-4 input on p0 and
1 fF of outbuf input on p0 and p3. A string of SPICE lines replaces that estimate.

``frequency(folder, header, netlist, band, fine_ones, loads=None)``
    The mean frequency of p0 in Hz.

``preset(folder, header, netlist, target_hz=4.0e9, loads=None)``
    The band from six binary-search decisions at 16 fine ones, then runs at 2 and 30 ones. It returns band,
    kdco_hz = (f_fine30 - f_fine2) / 28, fine (the interpolated number of ones that meets the target), f_fine2,
    f_fine30 and f_mid. A fine code outside 0 to 31 raises an error.

``range_table(folder, header, netlist)``
    fmin_hz (band 0, no ones), fmax_hz (band 63, all ones), near_band (the band whose f(b, 0) lies just below
    4 GHz), band_step_hz and fine_span_hz at that band, overlap_pct at bands 31/32, near_band and 62/63,
    overlap_min_pct and the number of runs, 8 to 11.

Overlap is the span that band b at 32 ones shares with band b + 1 at no ones, as a share of the band step
f(b + 1, 0) - f(b, 0). Every function raises ``spice.SimulationError`` on a failed run or a ring that does not run.

Results
-------

Figures are from the schematic, deck dco_tb.sp with the estimated loads. The range, step, span and overlap rows
come from ``range_table`` and the preset rows from ``preset`` with a 4.0 GHz target. Power and phase spacing come
from one run at the preset band with the fine code rounded (19, 20 and 23 ones at tt, ss and ff), including the
80 kit inverters. Phase spacing error is the largest distance of a
rising edge of p1 to p5 from k times 60 degrees after p0, with the heavier estimated load on p0 and p3.

================================================== ========== ========== ==========
Figure                                             tt         ss         ff
================================================== ========== ========== ==========
fmin, band 0 with no ones (GHz)                    1.009      0.608      1.679
fmax, band 63 with all ones (GHz)                  7.71       5.14       11.07
band with f(b, 0) just below 4 GHz                 55         62         44
band step there (MHz)                              208        278        125
fine span there (MHz)                              645        1030       386
fine span in band steps                            3.1        3.7        3.1
overlap at bands 31/32 (%)                         172        176        174
overlap near 4 GHz (%)                             210        n/a        209
overlap at bands 62/63 (%)                         263        270        253
preset band                                        54         61         42
preset fine ones                                   19.04      19.83      22.98
f at the preset band with 16 ones (GHz)            3.928      3.854      3.920
Kdco at the preset band (MHz a fine one)           18.2       28.2       10.6
frequency of the power run (GHz)                   3.969      3.967      3.996
supply power (mW)                                  2.15       1.29       3.60
phase spacing error, worst edge (degrees)          0.31       0.36       0.10
================================================== ========== ========== ==========

At ss the band near 4 GHz is 62, so the overlap near 4 GHz is the one at bands 62/63. The least overlap falls at
the carry from band 31 to 32 at every corner. At ff the top of the range is 11.1 GHz.

A frequency run takes 7 to 27 CPU seconds, the longer ones at low frequency or as the first run of a corner,
which is sized for a slow ring. ``preset`` takes 9 runs and 89 to 94 CPU seconds. ``range_table`` takes 8 to 11
runs and 117 to 146 CPU seconds.

Design failures
---------------

The operating point did not converge by gmin stepping at tt, because the bottom plates of the off switches and
the starve nodes of the stopped first stage float. Source stepping then converged at tt, after about 2,700
iterations. At ff gmin stepping converged for the oscillator alone, but with outbuf attached gmin and source
stepping both failed. The benches now start from an all-zero
operating point and ramp the supply and the set bits in 100 ps before en rises, which converges at every corner
and saves about 4 CPU seconds a run.

A first transient sized for the lowest frequency of any corner at a 2 ps step took 128 CPU seconds. The
transient is now sized from the expected frequency at 50 steps a period.

With the ramp, a first time step of 37 ps (50 steps a period at 1 GHz) failed at ff with a time step too small
at en during the supply ramp. The step is now at most 10 ps.

In a first calibration deck a keeper instance named K was read as a coupled inductor, and a parameter named ln
clashed with the natural logarithm. Instances are now X and the length parameter has another name.
