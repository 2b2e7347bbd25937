Phase mux
=========

The phase mux passes four of the ring's six phases to the interpolator. With
select bit k set it gives a = p(k), ar = p(k+2), b = p(k+3) and br = p(k+5).
The subcircuit is ``phase_mux`` in ``spice/phase_mux.sp``, with its own
flip-flop ``phase_mux_flop`` in the same file. The only kit cells are the six
INVx1 input buffers on the select lines.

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
     - One-hot phase select from the logic, asynchronous to the ring, one step at a time
   * - a, ar, b, br
     - out
     - Phases k, k+2, k+3 and k+5 for the interpolator's two half-cells
   * - vdd, vss
     - supply
     - 0.7 V

Select window
-------------

A select change is glitch-free for both half-cells in both directions only
between 240 and 300 degrees after the rise of the earlier of the old and the
new phase (Pyrstep architecture, Interpolator coding). Over that stretch the
old and the new phase agree on every output: a and br low, ar and b high.
For bit j the window opens 240 degrees after p(j) when it clears on an upward
move or sets on a downward one, and 180 degrees after p(j) in the other two
cases. In both
cases the change must follow the rise of p(e+4), where e is the earlier phase,
by less than a sextant (41.7 ps at 4.0 GHz).

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices
     - Function
   * - Phase inputs
     - one inverter a phase (24 and 16 fins, see Mismatch)
     - Drive the transmission gates. Every phase sees the same inverter, two
       retiming-clock gate inputs and one tap, whichever phase is selected.
   * - Select inputs
     - kit INVx1, then a 1-fin inverter
     - Give each sample flop the true select level.
   * - Sample flops
     - six ``phase_mux_flop`` (2-fin evaluate, 1-fin precharge)
     - Sample the whole select word at once, on the rise of p0 through a tap
       and a driver. Each phase carries an identical tap and driver; only the
       one on p0 drives the flops.
   * - Retiming clocks
     - one AOI21 and one NAND2 a bit
     - Clock bit j on the rise of p(j+3) while bit j+1 is neither on nor
       wanted, else on the rise of p(j+4). The AOI takes the ring phases
       directly, so the retiming edge is one gate after the ring edge.
   * - Hold flops
     - six ``phase_mux_flop`` (3-fin evaluate and precharge)
     - Drive the gates of the bit's two transmission gates, on and off.
   * - Trees and outputs
     - two trees of six transmission gates, four output inverters
     - Pick the inverted phases k and k+2; a and ar restore them, b and br
       are a and ar inverted.

The retiming clock of bit j is NOT(p(j) OR (p(j+1) AND s)), with s high while
bit j+1 is on or wanted. With s low it rises with p(j+3), with s high with
p(j+4). A change of s can only end a high clock pulse early, never start one,
so the choice adds no capture. In each move both changing bits are clocked by
the same ring edge, the rise of p(e+4):

.. list-table::
   :header-rows: 1

   * - Move
     - Old bit k, clock
     - New bit, clock
   * - Up, k to k+1
     - s high (k+1 wanted): rise of p(k+4)
     - s low: rise of p(k+1+3) = p(k+4)
   * - Down, k to k-1
     - s low: rise of p(k+3)
     - s high (k still on): rise of p(k-1+4) = p(k+3)

``phase_mux_flop`` is the TDC's true single-phase clock flip-flop with a
static output: q takes the inverse of d at the rise of clk, an inverter gives
qb, and a weak rvt keeper at 40 nm feeds qb back to q, so the transmission
gates never sit on a floating gate through the clock's low phase. The
precharge of y has 3 fins in the hold flops so that a clock low pulse of about
10 ps, left when s changes late in a pulse, still precharges it. The sample
flops drive the hold flops' d with the inverse select, and a hold flop's q is
on.

A select request is sampled into all six bits by one edge. A clearing bit's
input falls and sets up through two 1-fin pmos in series, later than a
setting bit's input, which rises and sets up through one 1-fin nmos. A
request on the sampling edge can therefore give two bits for one period,
never none. The
retiming clocks come from the ring alone, so the mux starts whatever state
its flops power up in, with every select bit set or clear.

Timing
------

Landing angles from the schematic, each in degrees after the rise of the
earlier phase at the mux input, over twelve moves: 0 to 1, 1 to 2, 2 to 3, 3
to 4, 4 to 5, 5 to 0, 0 to 5, 5 to 4, 4 to 3, 3 to 2, 2 to 1, 1 to 0, each
requested 150 degrees later in the ring's cycle than the one before. The
window is 240 to 300 degrees. Runs: ``phase_mux.window`` on
``benches/phase_mux_tb.sp`` with the interpolator's input gates as the load
(``interpolator=False``), maximum step 4 ps (3 ps at ff), one run for each
row.

.. list-table::
   :header-rows: 1

   * - Corner, frequency, step
     - Up moves, old bit, new bit
     - Down moves, old bit, new bit
     - Two bits on for a period
     - Narrowest pulse on a, ar, b, br
     - Edges lost or added
   * - tt, 4.0 GHz, 4 ps
     - 262 to 263, 280 to 281
     - 268, 274 to 276
     - 3 to 4, 5 to 4
     - 81.7 ps
     - none
   * - ss, 4.0 GHz, 4 ps
     - 268, 291 to 292
     - 276 to 277, 284 to 291
     - 3 to 4, 5 to 4
     - 81.6 ps
     - none
   * - ff, 4.0 GHz, 3 ps
     - 258 to 259, 273
     - 262 to 263, 269 to 270
     - 5 to 4
     - 81.7 ps
     - none
   * - tt, 2.0 GHz, 4 ps
     - 251, 260 to 261
     - 254, 258
     - 5 to 4
     - 165.0 ps
     - none
   * - ss, 2.0 GHz, 4 ps
     - 254, 266
     - 258, 262 to 263
     - 5 to 4
     - 164.9 ps
     - none
   * - ff, 2.0 GHz, 3 ps
     - 249, 257
     - 251, 255
     - 5 to 4
     - 165.0 ps
     - none

Every spacing of rising edges on a, ar, b and br is one period, or a sixth
less (downward move) or more (upward move) across a move. The narrowest pulse
is the expected 120 degrees of a downward move.

With the interpolator itself behind the mux (``interpolator=True``, 4.0 GHz,
schematic, one run at each of tt and ss at 4 ps and ff at 3 ps) the landings
span 262 to 281, 268 to 292 and 258 to 273 degrees, within 0.1 degree of the
runs above, and the rising edges of out are spaced 0.83 to 1.17 periods
apart: none lost or added. These runs took 168, 163 and 203 CPU seconds.

The landing is the retiming edge, one gate and the flop's delay, so it is
fixed in picoseconds, 13 to 36 ps after the ring edge, and sits nearer 240
degrees at 2.0 GHz. An upward move clears the old bit 10 to 17 ps before it
sets the new one; the trees float for that time, inside the window, holding
the level both phases share. Each ring phase sees 0.9 fF at tt (0.3 fF with
the kit flip-flops), the same on every phase whichever is selected.

Limitations
-----------

In one of the twelve moves (two at tt and ss, 4.0 GHz) the old bit clears
one period after the new bit sets, still inside the window, so both phases drive the trees for
one period and out moves in two half steps. No edge is lost or added. One
case is a request on the sampling edge (5 to 4 above). The other is an upward
move whose retiming edge, the rise of p(k+4), follows the sampling edge by
about 60 degrees (3 to 4 above): the old bit's choice of clock changes as its
first clock pulse ends and the pulse gives no capture. A choice retimed by
its own flop would remove the second case.

Only moves of one phase are timed. A jump of two or more phases clocks the
two bits on different edges and can leave no bit on for part of a period.

Mismatch
--------

Each phase reaches a (and, through the other tree, ar) through its own
input inverter and transmission gate, so a threshold offset on that
inverter moves that phase's switching point on the ring's slow edges, 37 ps
from 20 to 80% at 4.0 GHz, tt, and gives every code on that phase the same
offset. The study ran the mux with its draws (delvtrand with sigma_vt =
25 mV over sqrt(nfin), the project's mismatch module, the same draws as the
interpolator bench's seeds give the mux), six ideal phases with those edge
times through 300 ohm, vstart held at 0.3045 V, the interpolator behind it
at trim 10 and the divider's clock pins as the load, and read out's rise
with each phase selected at tap 0: schematic, development deck
build/dev/muxmm (the interpolator bench's deck with the regulator replaced
by the voltage), tt, 4.0 GHz, 3 ps, 35 to 38 CPU seconds a seed. The offsets are the six phases' delays less k T/6, with their
mean removed, as a share of the period. The last column folds the offset
difference of phases 0 and 1, which the slope trim reads, into every
sextant's span, computed from the offsets.

.. list-table::
   :header-rows: 1

   * - Phase input, fins (p and n)
     - Seeds, temperature
     - Offset, one sigma
     - Peak over six phases, mean and largest
     - Peak INL with the trim's fold, largest
   * - 3 and 2
     - 1 to 13, 25 C
     - 0.56%
     - 0.96, 1.81% (seed 3)
     - 2.50% (seed 13)
   * - 6 and 4
     - 1 to 16, 25 C
     - 0.36%
     - 0.59, 1.17%
     - 1.60%
   * - 12 and 8
     - 1 to 16, 25 C
     - 0.24%
     - 0.39, 0.74%
     - 1.07%
   * - 12 and 8, transmission gates of 4 fins
     - 1 to 16, 25 C
     - 0.24%
     - 0.40, 0.77%
     - 1.07%
   * - 12 and 8
     - 1 to 16, -40 C
     - 0.25%
     - 0.41, 0.83%
     - 1.08%
   * - 18 and 12
     - 1 to 16, 25 C
     - 0.20%
     - 0.32, 0.59%
     - 0.84%
   * - 24 and 16 (the design)
     - 1 to 16, 25 C
     - 0.17%
     - 0.28, 0.51%
     - 0.73%

Seed 3's offsets at 3 and 2 fins, +1.59, +0.23, -0.16, -0.12, -1.81 and
+0.27% for phases 0 to 5, match its codes in the interpolator bench's
20-seed sweep within 0.2%: it drew 3.3 sigma (59 mV) on the nmos of phase
4's inverter. Seed 14's run at 3 and 2 fins stopped at the 0.1 mV check and
is left out. Larger transmission gates change nothing, so the inverter's
threshold is the term. The 24- and 16-fin inputs put 35 more fins of gate
on each ring phase.


Convergence and cost
--------------------

ngspice runs the bench with the trap method and the default sparse solver.
A dead PWL source puts a breakpoint every 1 ps for 60 ps after each select
request, while the kit input buffers switch. The coarsest maximum step that
converges at every corner is 3 ps: 4 ps converges at tt and ss and aborts at
ff, and 5 ps aborts at tt. At 4 ps the bench costs 8.2 CPU seconds a
simulated nanosecond at tt and 4.0 GHz, a third of the 24.9 it costs with the
old mux at 1 ps. Runs: ``phase_mux.window`` with ``interpolator=False``, one
for each row, schematic.

.. list-table::
   :header-rows: 1

   * - Deck, corner
     - Maximum step
     - Result
     - CPU seconds a simulated ns
   * - This bench, new mux, tt 4.0 GHz
     - 4 ps
     - converges
     - 8.2 (99.9 s for 12.1 ns)
   * - This bench, new mux, ss 4.0 GHz
     - 4 ps
     - converges
     - 8.4 (101.8 s)
   * - This bench, new mux, ff 4.0 GHz
     - 4 ps
     - aborts at 2.76 ns, 'timestep too small'
     - none
   * - This bench, new mux, ff 4.0 GHz
     - 3 ps
     - converges
     - 7.9 (96.0 s)
   * - This bench, new mux, tt 2.0 GHz
     - 4 ps
     - converges
     - 3.8 (91.9 s for 24.0 ns)
   * - This bench, new mux, ss 2.0 GHz
     - 4 ps
     - converges
     - 4.1 (98.9 s)
   * - This bench, new mux, ff 2.0 GHz
     - 4 ps
     - aborts at 5.30 ns, 'timestep too small'
     - none
   * - This bench, new mux, ff 2.0 GHz
     - 3 ps
     - converges
     - 4.4 (106.0 s)
   * - This bench, new mux, tt 4.0 GHz
     - 5 ps
     - aborts at 0.47 ns, 'timestep too small'
     - none
   * - This bench with the interpolator, new mux, tt 4.0 GHz
     - 4 ps
     - converges
     - 13.9 (168.0 s)
   * - This bench, old mux with kit flip-flops, tt 4.0 GHz
     - 1 ps
     - converges; up moves land at 213 and 329 degrees, down moves at 274 to 288
     - 24.9 (301.6 s for 12.1 ns)
   * - Previous bench, old mux with the interpolator behind it, tt 4.0 GHz
     - 1 ps
     - converges
     - 24.7 (168.0 s for 6.8 ns)

Design failures
---------------

The deck had no operating point. A flip-flop with its clock low holds its
state in a loop that Newton cannot settle. The bench starts from a supply
ramp with ``uic``.

The kit flip-flop took 56 to 64 ps from clock to output, so an upward move
landed 329 degrees after the earlier phase at tt and 4.0 GHz, and its
extracted netlist held the step to 2 ps. The mux now uses its own flip-flop
and clocks each bit from a retiming edge that depends on the direction.

In the first design with its own flip-flops the sample flops took the
inverted select level, so a clearing bit set up faster than a setting one. A
request near the sampling edge (0 to 5 at tt, 4.0 GHz) cleared the old bit one
period before the new one set, no bit was on for a period, and a, ar, b and br
lost an edge. The sample flops now take the true select level.

The output nodes a, ar, b and br carried no linear capacitance in the bench,
and every transient aborted with 'timestep too small' above a 2 ps step. The
bench gives them and the phases the top level's wire capacitance.

With the KLU solver and the default absolute tolerance the steps fell to
about 10 fs while the circuit sat still after the supply ramp, and the run
stalled. With abstol 1e-10 it ran, at about 2.8 times the CPU time of the default
solver, which the bench now uses.

With the select flops sampled 30 ps after the ring edge, the request reached
the hold flops of the pair 3 and 4 too close to their clock at ss, and both
3-to-4 and 4-to-3 left no bit on for a period. A 1-fin-precharge, 2-fin
sample flop and a stronger driver moved the sampling 10 ps earlier.
