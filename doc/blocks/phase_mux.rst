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
by less than a sextant (41.7 ps at 4.0 GHz). The old bit must clear before
the new one sets, so that the two phases never drive the trees together, and
the trees may float only inside the window.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices
     - Function
   * - Phase inputs
     - one inverter a phase (24 and 16 fins)
     - Drive the transmission gates. Every phase sees the same inverter, two
       retiming-clock gate inputs and one tap, whichever phase is selected.
       Their size holds the phases' offsets from threshold mismatch (see
       Mismatch).
   * - Select inputs
     - kit INVx1, then a 1-fin inverter
     - Give each sample flop the true select level.
   * - Sample flops
     - twelve ``phase_mux_flop``, two a bit (2-fin evaluate, 1-fin precharge)
     - Sample select bit j on the rise of p(j+3), and that sample into want
       bit j on the rise of p(j), each through the phase's tap and driver.
       The first flop has half a period to settle. Each of the six drivers
       carries two flop clocks and 1.6 fF.
   * - Next state
     - one NOR5 and one AOI22 a bit
     - Bit j, while on, stays on as long as no other bit is wanted; while
       off, it takes want bit j.
   * - Retiming clocks
     - one AOI21 and one NAND2 a bit
     - Clock bit j on the rise of p(j+3) while bit j+1 is neither on nor
       wanted, else on the rise of p(j+4). The AOI takes the ring phases
       directly, so the retiming edge is one gate after the ring edge.
   * - Hold flops
     - six ``phase_mux_flop`` (3-fin evaluate and precharge)
     - Take the next state and drive the gates of the bit's two transmission
       gates, on and off.
   * - Trees and outputs
     - two trees of six transmission gates, four output inverters
     - Pick the inverted phases k and k+2; a and ar restore them, b and br
       are a and ar inverted.

The retiming clock of bit j is NOT(p(j) OR (p(j+1) AND s)), with s high while
bit j+1 is on or wanted. With s low it rises with p(j+3), with s high with
p(j+4). In each move both changing bits are clocked by the same ring edge,
the rise of p(e+4):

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

s sets the clock only while p(j) is low and p(j+1) high, from 180 to 240
degrees after the rise of p(j). It changes with want bit j+1, sampled at 60
degrees, and with hold bit j+1, retimed at 240 or 300 degrees, each plus a
flop's delay, so it never changes inside that stretch: each retiming clock
rises once a period, and a change of choice neither cuts nor adds a capture.

The next state of bit j is on(j) AND NOT(want of any other bit), OR off(j)
AND want(j). In a move the old bit clears and the new bit sets because the
same want bit, the new one, is set, and both flops read it on the same
retiming edge. A bit sets from its own want and clears from the others', so
the old and the new bit never read two different samples of the request.

Select bit j is sampled at the rise of p(j+3), sampled again at the rise of
p(j), and read in a move by bits j-1, j and j+1 at the rises of p(j+2) to
p(j+5), 120 to 300 degrees after the second sample. A request on the first
sampling edge can only move its sample, and so the move, by one period; a
first flop that settles slowly has half a period before the second takes it.
The six bits are sampled on six edges, so for part of a period the want word
can read the old and the new bit, or neither. With both, the move goes ahead;
with neither, every bit keeps its state, because a bit that is on clears only
when another bit is wanted.

From power-up the flops may hold any state. Once the two sample flops of
each bit hold the select word, each bit that is on and not wanted clears at
its next retiming edge and the wanted bit sets, so the mux selects the
wanted phase within three periods of the ring's start, with no reset. In the
bench (tt, 4.0 GHz) bits 0, 1 and 2 came up on, and bit 0 alone was on 1.9
periods after the ring started.

``phase_mux_flop`` is the TDC's true single-phase clock flip-flop with a
static output: q takes the inverse of d at the rise of clk, an inverter gives
qb, and a weak rvt keeper at 40 nm feeds qb back to q, so the transmission
gates never sit on a floating gate through the clock's low phase. The
precharge of y has 3 fins in the hold flops so that a short low clock pulse
still precharges it. The second sample flops give want and its inverse;
the AOI22 gives the hold flop's d as the inverse of the next state, and a
hold flop's q is on.

Timing
------

Landing angles from the schematic, each in degrees after the rise of the
earlier phase at the mux input, over twelve moves: 0 to 1, 1 to 2, 2 to 3, 3
to 4, 4 to 5, 5 to 0, 0 to 5, 5 to 4, 4 to 3, 3 to 2, 2 to 1, 1 to 0, each
requested 150 degrees later in the ring's cycle than the one before, the first
0.07 of a period after a rise of p0 at the source. The window is 240 to 300
degrees. A period with two bits on is one in which the hold bits of the old
and the new phase are both above half the supply at any time; a period with
none is one in which no bit is on for more than a sextant. Runs:
``phase_mux.window`` on ``benches/phase_mux_tb.sp`` with the interpolator's
input gates as the load (``interpolator=False``), maximum step 4 ps (3 ps at
ff), one run for each row.

.. list-table::
   :header-rows: 1

   * - Corner, frequency, step
     - Up moves, old bit, new bit
     - Down moves, old bit, new bit
     - Periods with two bits on, with none
     - Longest float
     - Narrowest pulse on a, ar, b, br
     - Edges lost or added
     - CPU seconds
   * - tt, 4.0 GHz, 4 ps
     - 263.0, 281.4
     - 268.6, 276.1
     - 0, 0
     - 12.0 ps
     - 81.7 ps
     - none
     - 93
   * - ss, 4.0 GHz, 4 ps
     - 268.8, 292.3
     - 276.9, 285.2
     - 0, 0
     - 15.5 ps
     - 81.6 ps
     - none
     - 91
   * - ff, 4.0 GHz, 3 ps
     - 259.3, 273.6
     - 262.8, 269.9
     - 0, 0
     - 9.0 ps
     - 81.7 ps
     - none
     - 99
   * - tt, 2.0 GHz, 4 ps
     - 251.5, 260.9
     - 254.2, 258.2
     - 0, 0
     - 12.0 ps
     - 165.0 ps
     - none
     - 113
   * - ss, 2.0 GHz, 4 ps
     - 254.3, 266.5
     - 258.3, 262.8
     - 0, 0
     - 16.0 ps
     - 164.9 ps
     - none
     - 124
   * - ff, 2.0 GHz, 3 ps
     - 249.7, 256.9
     - 251.4, 255.0
     - 0, 0
     - 9.0 ps
     - 165.0 ps
     - none
     - 144

In every move the old bit clears first and the new bit sets 4 to 24 degrees
later, inside the window; the trees float for that time, holding the level
both phases share. Every spacing of rising edges on a, ar, b and br is one
period, or a sixth less (downward move) or more (upward move) across a move.
The narrowest pulse is the expected 120 degrees of a downward move.

Request sweep
-------------

The same bench with every request moved by k/12 of a period, k = 0 to 11
(``offset`` 0.07 to 0.9867 in steps of 1/12), gives each of the twelve moves
requests at twelve points of the ring's cycle, 30 degrees apart, 144 moves a
corner. The points include the rise of p0, the sampling edge of the design
before this one, and, for the move 3 to 4, the request times at which that
design's old bit lost its first retiming pulse. Further runs put requests on
the sampling edge itself. The probe runs below gave when each request crosses
half the supply at its first sample flop against that flop's clock: at offset
0.07 the request of the move 3 to 2 crosses 2.1 ps (tt) and 3.0 ps (ss) before
the clock, and the old bit's request of 1 to 0 1.5 and 2.5 ps before. Eleven
runs at each corner, from 0.078 to 0.102, found the last offset whose request
of 3 to 2 the first flop takes on that edge: 0.0918 at tt and 0.1016 at ss,
each 0.05 ps from the first offset taken a period later (0.0920 and 0.1018).
On either side of it the move lands once, one period apart. At tt and 0.0918
(a probe run) that flop settled 124 ps after its clock instead of 26, and the
second flop, half a period later, gave want bit 2 32 ps after the rise of p2,
as in every other move. Schematic, ``interpolator=False``, 4.0 GHz, 4 ps.

.. list-table::
   :header-rows: 1

   * - Corner, runs
     - Up moves, old bit, new bit
     - Down moves, old bit, new bit
     - Periods with two bits on, with none
     - Longest float
     - Narrowest pulse
     - Edges lost or added
     - CPU seconds a run
   * - tt, 12 runs, 144 moves
     - 263.0, 281.3 to 281.4
     - 268.5 to 268.6, 276.1
     - 0, 0
     - 12.0 ps
     - 81.7 ps
     - none
     - 82 to 121
   * - ss, 12 runs, 144 moves
     - 268.8, 292.3
     - 276.9, 285.2
     - 0, 0
     - 15.5 ps
     - 81.6 ps
     - none
     - 72 to 96
   * - tt, on the sampling edge, 11 runs, 132 moves
     - 263.0, 281.4
     - 268.5 to 268.6, 276.1
     - 0, 0
     - 12.0 ps
     - 81.7 ps
     - none
     - 80 to 103
   * - ss, on the sampling edge, 11 runs, 132 moves
     - 268.8, 292.3
     - 276.9, 285.2
     - 0, 0
     - 15.5 ps
     - 81.6 ps
     - none
     - 74 to 99

A probe run at tt and at ss (offset 0.07, the bench with the early, want,
clock and choice nodes written as well) gave: the first sample flop's delay,
from the rise of p(j+3) at the mux input to its output at half the supply,
26 ps at tt and 34 ps at ss; the second's, from the rise of p(j) to want bit
j, 31 to 32 ps and 39 to 41 ps; the setup of the new want bit to the
retiming edge that lands the move, 105 and 143 ps (up, down) at tt and 100
and 135 ps at ss; the NOR5 output's rise after the last other want bit
falls, 24 and 35 ps, against about 125 ps from that fall to the next edge
that reads it (after an upward move, ss, 4.0 GHz). No choice input s changed
closer than 47 degrees (tt) or 51 degrees (ss) to the stretch in which it
sets the clock.

With the interpolator itself behind the mux (``interpolator=True``, 4.0 GHz,
schematic, start voltage 0.30 V as at tap 0, trim code 16), one run at tt
(4 ps) and one at ff (3 ps) at offset 0.07, and six at ss, 125 C (4 ps) at
offsets 0.07, 0.1533, 0.32, 0.4867, 0.57 and 0.82, so that the move 4 to 3
is requested at 134, 164, 224, 284, 314 and 44 degrees after the rise of
p0: the landings are those of the Timing table, no period has two bits on
or none, and every move shifts the rising edges of out once, by a sixth of
a period to within 0.45% of the period (0.35% at ss), every other spacing
being one period to within 0.71%. out moves in one step, with no rise lost
or added. These runs took 108 to 135 CPU seconds.

The landing is the retiming edge, one gate and the flop's delay, so it is
fixed in picoseconds, 13 to 37 ps after the ring edge, and sits nearer 240
degrees at 2.0 GHz; it does not depend on when the request came. The six
sample drivers each carry two sample flops and 1.6 fF. The devices on each
ring phase are the same on every phase: the phase input (24 and 16 fins,
3 and 2 before, see Mismatch), two retiming-clock gate inputs and one tap.
The runs of this section were made with the phase inputs at 3 and 2 fins;
the larger inputs move no device of the select path.

Limitations
-----------

Only moves of one phase are timed, each request at least 2.5 periods after
the one before; a move lands 1.2 to 2.3 periods after its request at
4.0 GHz and 1.2 to 2.1 periods at 2.0 GHz. A jump of two or more phases
clears the old bit and sets the new one on different retiming edges, a
third of a period or more apart, and leaves no bit or two bits on between
them, outside the window.

A select word with no bit set keeps the phase. One with two bits set moves
the selection between them at the retiming edges that read them, and holds
neither.

The hold flop's q, on, dips to 0.51 V, under 0.63 V for 8 ps, at each
retiming edge while y discharges (tt, 4.0 GHz, bit 0 held); the retiming
edge of the selected bit falls with the fall of a, and the dip is the same
on every phase and at every code. It comes from the flop, which this change
left as it was.

The mux has been run as a schematic only, with wire capacitance on every
node.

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
by the voltage), tt, 4.0 GHz, 3 ps, 35 to 38 CPU seconds a seed, the old
select path. The offsets are the six phases' delays less k T/6, with their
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
request, while the kit input buffers switch.

With the select path of this revision every run of the Timing table, the
request sweep and the interpolator runs converged, at 4 ps (3 ps at ff): 72
to 144 CPU seconds a run with the input gates as the load (7.5 to 8.2 a
simulated ns at 4.0 GHz, 4.7 to 6.0 at 2.0 GHz, in the Timing table's runs)
and 108 to 135 with the interpolator, on one machine in one session, each
ngspice on one thread at niceness 10 beside other work. Two runs of the
sweep on the sampling edge (ss, offsets 0.1832 in the first design of this
select path and 0.1017 in this one) ran to their end but wrote two time
points equal to nine digits, where ngspice took steps under 0.1 fs about
20 ps after a select request, and the reader refused the record; offsets
0.1834 and 0.1016 and 0.1018 ran in their place. The aborts in the table
below, 4 ps at ff and 5 ps at tt, were not run again.

The table is from the design before the select change, with the select word
sampled on p0, on another machine. The coarsest maximum step that converged
at every corner was 3 ps: 4 ps converged at tt and ss and aborted at ff, and
5 ps aborted at tt. At 4 ps the bench cost 8.2 CPU seconds a simulated
nanosecond at tt and 4.0 GHz, a third of the 24.9 it cost with the old mux at
1 ps. Runs: ``phase_mux.window`` with ``interpolator=False``, one for each
row, schematic.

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

The sample flops took the whole select word on the rise of p0, and each
hold flop followed its own sample bit. A request on the sampling edge set
the new bit a period before the old one cleared (5 to 4 at every corner and
frequency), and in the move 3 to 4, whose retiming edge, the rise of p1,
follows the sampling edge by 60 degrees, the old bit's choice of clock
changed as its first clock pulse ended and that pulse captured nothing (tt
and ss, 4.0 GHz). Both phases drove the trees for a period and out moved in
two half steps; the interpolator bench, which moves the select with the ring
replayed, lost a rise of out in the move 4 to 3 at ss, 125 C, 4.0 GHz. Each
select bit is now sampled on the rise of p(j+3) and again on the rise of
p(j), 120 degrees or more before any retiming edge that reads it, and a bit
that is on clears only when another bit is wanted, so both bits of a move
read one sample on one edge.

In the first design of this select path each select bit was sampled once,
on the rise of p(j). A request within about 0.1 ps of that flop's capture
point (tt, 4.0 GHz, offset 0.1726) left the flop settling for 75 to 105 ps
instead of 30, and want bit 1 reached the choice of bit 0's clock 171
degrees after p0, 9 degrees before the stretch in which the choice sets the
clock; a request nearer the capture point would have moved the choice inside
it. Every move still landed once. Each bit now has a first sample flop on
the rise of p(j+3), half a period earlier, in front of the one on p(j).
