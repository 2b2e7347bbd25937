Phase mux
=========

The phase mux passes four of the ring's six phases to the interpolator. With
select bit k set it gives a = p(k), ar = p(k+2), b = p(k+3) and br = p(k+5).
The subcircuit is ``phase_mux`` in ``spice/phase_mux.sp``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - p0 to p5
     - in
     - Ring phases, p(j+1) rising a sixth of a period after p(j)
   * - sel0 to sel5
     - in
     - One-hot phase select from the logic, asynchronous to the ring
   * - a, ar, b, br
     - out
     - Phases k, k+2, k+3 and k+5 for the interpolator's two half-cells
   * - vdd, vss
     - supply
     - 0.7 V

Circuit
-------

Every phase drives one inverter of the same size, and the transmission gates
and retiming clocks hang on the inverter outputs. The ring therefore sees the
same load on every phase whichever phase is selected.

Two transmission-gate trees of six gates each pick the inverted phases k and
k+2, and an inverter behind each tree restores a and ar. The outputs b and br
are a and ar inverted once more. The half-cell on b and br only has to fire
between the fires of the half-cell on a, so the extra inverter delay on b and
br does not reach the rising edge of out.

Each select bit enters through a kit inverter and is retimed by a kit
flip-flop (DFFHQNx1) whose output drives the gates of its two transmission
gates. The flop's clock is chosen by its own state. While bit j is set the
flop is clocked on the rise of p(j+2), so a clearing bit changes there. While
it is clear the flop is clocked on the rise of p(j+3), so a setting bit
changes there. The clock switches only while both candidate clocks are high or
as the chosen one falls, so the flop never sees a spurious rising edge. The
clocks come from the ring itself, so the retiming starts whatever state the
flops power up in.

In a downward move both bits are clocked by the same edge and change
together. In an upward move the old bit is clocked two sextants before the new
one, so the old phases are released first when the request arrives in the
right two thirds of the period. The transmission-gate nodes float
in between and hold a low, ar high, b high and br low, which are the values of
the old and the new phases over that interval.

Timing
------

The kit flop takes 56 ps from clock to output at the typical corner with a
1 fF load, more than a sextant at 4.0 GHz. The clocks were chosen so that a
downward move lands inside the window of 240 to 300 degrees after the new
phase at 4.0 GHz and the typical corner.

.. list-table::
   :header-rows: 1

   * - Move, 4.0 GHz, tt
     - Old bit changes
     - New bit changes
   * - Down, 1 to 0 and 0 to 5
     - 274 degrees after the new phase
     - 274 degrees after the new phase
   * - Up, 0 to 1 and 5 to 0
     - 213 degrees after the old phase
     - 329 degrees after the old phase

When the old bit clears first, an upward move holds the outputs from
213 degrees and connects the new phases at 329 degrees, 29 degrees after the
window of the interface. In the run below both upward requests fell in the
other third of the period, so the new bit changed at 329 degrees and the old
one at 213 degrees of the following period (see Limitations). The landing
angle follows the flop delay measured in degrees of the period, so it moves
with frequency and corner. At 2.0 GHz a downward move is expected about
50 degrees after the clock, about 10 degrees before the window. This was not simulated.

Limitations
-----------

This is a first cut of the direction-aware retiming and does not hold the
window of the interface across 2.0 to 4.0 GHz and the corners. A flop fast
against a sixth of the period (41.7 ps at 4.0 GHz) would be needed for that.

An upward move requested between the rise of p(k+2) and the rise of p(k+4),
about a third of all request phases, sets the new bit before the old one
clears. Both phases then drive the trees for up to two thirds of a period. The
run below had that case: the trees averaged the two phases, out moved in two
steps of 30 and 12 ps, and no edge was lost or added, but the two inverters
fight through the gates for that time.

Only moves of one phase were checked. A jump of two or more phases can connect
two phases at once for part of a period.

The interpolator tolerates a landing outside the window better than the
original design, because its detector gives one clock per precharge and its
output cannot invert (see the interpolator page). A misplaced landing costs
the delay of one period, which the loop ignores for 3 cycles after a sextant
crossing.

Results
-------

From the schematic, deck ``benches/phase_mux_tb.sp`` run by
``select_moves`` in ``python/pyrstep/blocks/interpolator.py``, corner tt,
4.0 GHz, interpolator at trim 9 and vstart 0.30 V, request 0.37 of a period
after the rise of p0.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Narrowest pulse on a, ar, b and br across the four moves
     - 81.5 ps, the expected 120-degree pulse of a move
   * - Spacing of out's rising edges away from a move
     - 247.7 and 252.3 ps, alternating
   * - Spacing across an upward move
     - 279.9 then 261.8 ps, a sextant later over two periods
   * - Spacing across a downward move
     - 210.6 ps, a sextant earlier
   * - Edges of out lost or added
     - none
   * - Devices, kit cells included
     - 236, of which 144 in the six kit flops
   * - CPU time of the run
     - 310 s

Design failures
---------------

The deck had no operating point. A kit flip-flop with its clock low holds its
state in a loop that Newton cannot settle, and ngspice ended with NaN on every
node. The benches now start from a supply ramp with ``uic``.

The first clocks were the rise of p(k+3) and p(k+4), chosen for a flop of
about 20 ps. The kit flop's 56 ps would have landed a downward move about
40 degrees after the window at 4.0 GHz. Both clocks moved one sextant earlier.

A single clock for all six flops, the rise of ar, was tried to make every
move simultaneous. It deadlocked at start-up. The flops came up with every bit
set, the trees shorted all six phases, ar never rose and the flops were never
clocked again. The per-bit ring clocks were restored.
