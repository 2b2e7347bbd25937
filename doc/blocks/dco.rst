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
thermometer units. A fine unit is a pair of 1.45 fF capacitors with 2-fin switches on a complementary pair of
nodes, and the units rotate over the three pairs (unit i on pair i mod 3). At any code the pairs differ by at most
one unit, and each pair stays symmetric. The fine bank spans about two band steps. A set bit turns its switch
off and removes its capacitance, so the frequency rises with the band code and with the number of fine ones.

The fine unit sets the oscillator's quantum, one fine code held for one ckd period as seen in fb, which must be at
most half the TDC's step. With ckd at DCO/2 the quantum is two fine steps of period. The first unit, 2.1 fF with
3-fin switches, gave 1.17 ps a code at tt (schematic, build/dev/circuit/runs/dco_old_fixed/tt_t25), a quantum of
4.7 ps at DCO/4 against the 4.77 ps TDC step of tests/cases/logic_tt.params. The unit now gives two thirds of that
step (Results). Its capacitor is 0.69 of the first one's, because the 0.15 fF of wire on the
bottom plate stays with the off unit, and its switch shrinks with the capacitor from 3 fins to 2, which keeps the
RC within 4% of the first unit's and the step per code within 0.5% at 2.0 and 4.0 GHz.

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
fine unit           1.45 fF pair, 2 fins   two thirds of the first unit's step, same RC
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

Without given loads the bench places 2 fF of phase_mux input on every phase, 1 fF of divide-by-2 input on p0 and
1 fF of outbuf input on p0 and p3. A string of SPICE lines replaces that estimate.

``frequency(folder, header, netlist, band, fine_ones, loads=None)``
    The mean frequency of p0 in Hz.

``preset(folder, header, netlist, target_hz=4.0e9, loads=None)``
    The band from six binary-search decisions at 16 fine ones, of which it keeps the result or the band above,
    whichever lies nearer the target at 16 ones, as the logic's band search does, then runs at 2 and 30 ones.
    It returns band,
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

Figures are from the schematic, deck dco_tb.sp with the estimated loads, with the fine unit of 1.45 fF and 2 fins.
The range, step, span and overlap rows come from ``range_table`` in the run folders
build/dev/circuit/runs/dco_table/tt_t25, ss_t125 and ff_t-40, and the preset rows from ``preset`` with a 4.0 GHz
target in build/dev/circuit/runs/dco_preset under the same names. Power and phase spacing come from one run there at
the preset band with the fine code rounded (13, 14 and 18 ones at tt, ss and ff), including the 80 kit inverters.
Phase spacing error is the largest distance of a rising edge of p1 to p5 from k times 60 degrees after p0, with the
heavier estimated load on p0 and p3.

================================================== ========== ========== ==========
Figure                                             tt         ss         ff
================================================== ========== ========== ==========
fmin, band 0 with no ones (GHz)                    1.022      0.616      1.700
fmax, band 63 with all ones (GHz)                  7.72       5.15       11.10
band with f(b, 0) just below 4 GHz                 54         61         43
band step there (MHz)                              196        293        131
fine span there (MHz)                              410        650        249
fine span in band steps                            2.1        2.2        1.9
overlap at bands 31/32 (%)                         78         81         80
overlap near 4 GHz (%)                             110        122        90
overlap at bands 62/63 (%)                         130        133        125
preset band                                        54         61         42
preset fine ones                                   12.89      14.30      18.26
f at the preset band with 16 ones (GHz)            4.032      4.016      3.981
Kdco at the preset band (MHz a fine one)           12.8       20.3       7.3
frequency of the power run (GHz)                   3.993      3.975      3.995
supply power (mW)                                  2.16       1.30       3.60
phase spacing error, worst edge (degrees)          0.17       0.36       0.16
================================================== ========== ========== ==========

The least overlap falls at the carry from band 31 to 32 at every corner, 78% at tt against 172% with the first fine
unit. At tt and ss the band search's result at 16 ones lies below 4.0 GHz and the band above lies nearer, so the
preset keeps the band above and its fine code falls below mid-scale.

The period step per fine code is measured at fine 2 and 30, and the band step at the next band with 2 fine ones,
each pair of runs with one time step (a 50th of the period at 16 ones, scaled by 1/0.9), in
build/dev/circuit/runs/dco_final, one folder a corner and temperature (subfolder dco_fixed). The span is 32 times
the step per code over the band step. The bands lie near 4.0 and 2.0 GHz at 16 ones, placed
from two probe runs by a straight-line law in period. The first unit's figures at tt, taken the same way, are in
build/dev/circuit/runs/dco_old_fixed/tt_t25 (bands 54 and 35) and dco_old_fixed_b34/tt_t25 (band 34), and the
second 2.0 GHz band at tt in dco_final_b35/tt_t25.

=========== ======= ====== ============== ========== ============= ============ ==========
corner      temp    band   f, 16 ones     step a     first unit    band step    span in
            (C)            (GHz)          code (ps)  (ps)          (ps)         band steps
=========== ======= ====== ============== ========== ============= ============ ==========
tt          25      54     4.032          0.784      1.173         12.54        2.00
tt          25      35     2.005          0.788      1.176         13.57        1.86
tt          25      34     1.954          0.788      1.176         13.04        1.93
ss          125     61     4.016          1.247                    19.39        2.06
ss          125     49     1.982          1.340                    22.09        1.94
ss          -40     58     3.995          1.080                    16.86        2.05
ss          -40     44     1.989          1.101                    17.96        1.96
ff          -40     42     3.979          0.460                    7.59         1.94
ff          -40     9      1.959          0.457                    7.87         1.86
ff          125     49     4.074          0.565                    9.44         1.91
ff          125     22     1.978          0.565                    9.46         1.91
=========== ======= ====== ============== ========== ============= ============ ==========

At tt the step per code is 0.669 of the first unit's at band 54, the band that 4.0 GHz needs, and 0.670 at bands 34
and 35 near 2.0 GHz. The fine bank spans 1.86 to 2.06 band steps over every corner and temperature, against at
least 1.2. With ckd at DCO/2 the quantum in fb is twice the step a code: 1.57 ps at tt, 2.49 ps at ss and 0.92 ps at
ff near 4.0 GHz, 0.33, 0.40 and 0.24 of the TDC steps of the committed fits (4.77, 6.25 and 3.86 ps in
tests/cases/logic_tt.params, logic_ss.params and logic_ff.params, from the model bench).

A frequency run takes 5 to 30 CPU seconds, the longer ones at low frequency or as the first run of a corner,
which is sized for a slow ring. ``preset`` takes 8 or 9 runs and 45 to 65 CPU seconds. ``range_table`` takes 10 to
12 runs and 72 to 117 CPU seconds.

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

A first comparison of fine units took each run's time step from the frequency of the run before it, as
``frequency`` does, so the runs at fine 2 and 30 of one band took steps of 5.8 and 9.3 ps. A unit of 1.4 fF with
2 fins then read 0.62 of the first unit's step per code at band 54 and 0.65 at band 35, at tt (run folder
build/dev/circuit/runs/dco_new_b54_b35/tt_t25). Runs that share one time step read the step per code within 0.5%
at both bands, so the figures above are taken that way.
