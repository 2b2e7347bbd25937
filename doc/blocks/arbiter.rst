Arbiter
=======

The arbiter decides which came first at the TDC's zero, the received
reference or the feedback in the middle of the TDC's delay line. It breaks the
TDC's dead zone at the 8/9 boundary, and slope trim sums its sign. Its
decision carries no memory of the previous one.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``ref``
     - in
     - Clock, connected to the TDC's ``rz``.
   * - ``fb``
     - in
     - Feedback, connected to the TDC's ``fz``.
   * - ``sign``
     - out
     - 1 when ``fb`` rose before ``ref``. Switches within 0.18 ns of the
       rise of the TDC's ``ref`` and holds until the next rise, through the
       falling edge of ``ckr``.
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V.

Circuit
-------

A sense-amplifier flip-flop in three parts.

- Sense amplifier. A 1-fin inverter makes the complement of ``fb``, and the
  amplifier compares ``fb`` with it when ``ref`` rises. While ``ref`` is low,
  both outputs ``setn`` and ``resetn`` and both input drains ``x1`` and
  ``x2`` are precharged to ``vdd``. An always-on NMOS bridges the two input
  drains, so that the side whose input device has turned off does not float
  and the latch always regenerates. The tail device is RVT so that the
  amplifier evaluates later on the edge of ``rz``, which puts the threshold at
  the TDC's zero.
- Buffers. One inverter on each output, the same on both sides. Both see a
  high input and give a low output at every decision, so the load on the
  amplifier's outputs is the same whatever the latch holds. The PMOS is RVT
  and the NMOS LVT, so the switching point sits low and the losing side's dip
  during regeneration does not pass.
- Set-reset latch. Two NOR gates. Its inputs are the buffer outputs, which
  are low while ``ref`` is low, so it holds ``sign`` through the precharge.

.. list-table:: Devices
   :header-rows: 1

   * - Group
     - Devices
     - Sizes
   * - Complement inverter
     - 2
     - 1 fin, SLVT
   * - Sense amplifier
     - 12
     - tail 4 fins RVT, inputs and bridge 1 fin, latch NMOS 2 fins, PMOS
       1 fin, LVT
   * - Buffers
     - 4
     - NMOS 1 fin LVT, PMOS 1 fin RVT
   * - Set-reset latch
     - 8
     - NMOS 1 fin, PMOS 2 fins in series, RVT
   * - Total
     - 26
     -

Memory of the previous decision
-------------------------------

The first circuit drove a NAND set-reset latch directly from ``setn`` and
``resetn``. The load of a NAND input depends on the latch state. On the side
whose output is low, the input NMOS sits on a conducting series device, so its
channel is inverted and it shows its full gate capacitance. On the other side
the series device is off, the shared node floats near ``vdd`` less a
threshold, and the input NMOS is off. An AC analysis of that latch alone
(schematic, tt, 1 GHz), with both inputs at ``vdd`` and ``sign`` at 1, gives
0.056 fF on ``setn`` and 0.154 fF on ``resetn``. The side that lost the last decision carries 0.1 fF
more, falls later, and the last winner wins again: the threshold moved 1.23 ps
toward repeating the last decision. The internal nodes of the sense amplifier
were already precharged every cycle and were not the cause.

The buffers take the latch off the amplifier. The same AC analysis of the
buffered latch gives 0.0893 fF on both inputs with ``sign`` at 1, equal to
six digits.

Bench
-----

``benches/arbiter_tb.sp`` holds the TDC and the arbiter wired as in the IP,
with the TDC bench's sources, loads and supply ramp. ``fb`` is a piecewise
linear source placed cycle by cycle against ``ref``, and a dead source with a
breakpoint every 2 ps holds the time step to 1 ps or less around each edge. The step is held to 10 ps or less
elsewhere too, because a TDC flip-flop sampled in its aperture can resolve
late (see the failures below). For each cycle the bench prints the ``fb``
minus ``ref`` offset, ``fz`` minus ``rz``, ``sign`` 300 ps after ``ref``, at
the falling edge of ``ckr`` and 1 ps before the next ``ref``, its lowest and
highest value from 300 ps to the next ``ref``, the time it takes to switch
(the time integral of its distance from the held value over the supply), and
the TDC's ones at the falling edge of ``ckr``.

``memory(folder, header, netlist)`` finds the threshold after a 0 and after a
1 by bisection. Its first run reads both forcing offsets, 8 ps either side,
after each previous decision, so both brackets are measured. Each later run
has four cycles: a forcing cycle at -8 ps, a test at the middle of the
bracket after a 1, a forcing cycle at +8 ps and a test after a 0. It stops
when both brackets are 0.15 ps or narrower, and fails after 8 runs. It returns
the two thresholds, their difference (after a 1 less after a 0), the same
thresholds at the arbiter's own inputs (``fz`` minus ``rz``), the wider
bracket, the codes read in the test cycles, the longest switching time, and
whether the difference is under 0.5 ps. It raises ``SimulationError`` when a
figure is missing, ``sign`` leaves a logic level or changes between 300 ps
after ``ref`` and the next ``ref``, a forcing cycle decides the other way, a
decision contradicts an earlier one in the same bracket, the measured offsets
stray from the placed ones, or the brackets are still open after 8 runs. The
netlist must hold ``tdc`` and ``arbiter``.

Results
-------

The figures are from the schematic, run by ``memory`` with ``arbiter_tb.sp``
at each corner. Offsets are ``fb`` minus ``ref`` at the TDC's pins.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Threshold after a 0
     - -2.66 ps
     - +0.03 ps
     - -4.08 ps
   * - Threshold after a 1
     - -2.67 ps
     - -0.10 ps
     - -4.32 ps
   * - Difference, after a 1 less after a 0
     - -0.01 ps
     - -0.13 ps
     - -0.25 ps
   * - Bracket, wider of the two
     - 0.13 ps
     - 0.12 ps
     - 0.13 ps
   * - Difference at the arbiter's inputs (``fz`` minus ``rz``)
     - +0.05 ps
     - -0.04 ps
     - +0.16 ps
   * - TDC riser 8/9 after a low code (6), test cycles of the same runs
     - -3.59 to -3.09 ps
     - none, 11.25 to 11.84 ones read
     - -4.01 to -3.51 ps
   * - TDC riser 8/9 after a high code (9)
     - -2.60 to -1.61 ps
     - none, 11.25 to 11.84 ones read
     - -3.51 to +0.50 ps
   * - Longest time for ``sign`` to switch after ``ref``
     - 123 ps
     - 171 ps
     - 90 ps
   * - ``sign`` held from 300 ps after ``ref`` to the next ``ref``
     - yes, every cycle
     - yes, every cycle
     - yes, every cycle
   * - Runs
     - 8
     - 8
     - 8
   * - CPU time
     - 252 s
     - 263 s
     - 260 s

The table above was run with breakpoints every 5 ps. The next two
repeat it with breakpoints every 2 ps (see the failures below), in
build/dev/tdcff/runs, memory_<corner><temperature>: each corner at its own
temperature, then with the header's ``.temp`` changed. On the same netlist
at tt, 5 ps breakpoints read -2.55 ps after either decision, so the finer
step alone moved the thresholds by 1.3 to 1.4 ps, less than a TDC step.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 25 C
     - ss, 125 C
     - ff, -40 C
   * - Threshold after a 0
     - -1.18 ps
     - +0.52 ps
     - -3.06 ps
   * - Threshold after a 1
     - -1.30 ps
     - +0.52 ps
     - -3.09 ps
   * - Difference, after a 1 less after a 0
     - -0.12 ps
     - -0.00 ps
     - -0.03 ps
   * - Bracket, wider of the two
     - 0.13 ps
     - 0.12 ps
     - 0.13 ps
   * - Difference at the arbiter's inputs (``fz`` minus ``rz``)
     - -0.11 ps
     - +0.01 ps
     - -0.02 ps
   * - Longest time for ``sign`` to switch after ``ref``
     - 134 ps
     - 173 ps
     - 93 ps
   * - Runs
     - 8
     - 8
     - 8
   * - CPU time
     - 600 s
     - 592 s
     - 563 s

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, -40 C
     - ss, -40 C
     - ff, 125 C
     - tt, 125 C
   * - Threshold after a 0
     - -0.78 ps
     - +2.38 ps
     - -4.23 ps
     - -2.30 ps
   * - Threshold after a 1
     - -0.80 ps
     - +2.39 ps
     - -4.23 ps
     - -2.42 ps
   * - Difference, after a 1 less after a 0
     - -0.02 ps
     - +0.01 ps
     - -0.00 ps
     - -0.13 ps
   * - Bracket, wider of the two
     - 0.13 ps
     - 0.12 ps
     - 0.13 ps
     - 0.13 ps
   * - Difference at the arbiter's inputs (``fz`` minus ``rz``)
     - -0.05 ps
     - -0.01 ps
     - +0.07 ps
     - -0.12 ps
   * - Longest time for ``sign`` to switch after ``ref``
     - 116 ps
     - 149 ps
     - 107 ps
     - 140 ps
   * - Runs
     - 8
     - 8
     - 8
     - 8
   * - CPU time
     - 500 s
     - 470 s
     - 510 s
     - 537 s

The first circuit, run the same way at tt, read -3.03 ps after a 0 and
-1.80 ps after a 1, a difference of +1.23 ps (239 CPU seconds). It was not
run at ss or ff.

Part of the remaining difference comes from the TDC. Between ``fb`` and
``fz`` and between ``ref`` and ``rz`` its delays differ after a high code and
after a low one: by 0.06 ps at tt, 0.09 ps at ss and 0.41 ps at ff, in the
direction that moves the threshold earlier after a 1. At the arbiter's own
inputs the difference is 0.16 ps or less at every corner.

Against the TDC's zero
----------------------

At tt the threshold moved from -3.03 ps (after a 0) and -1.80 ps (after a 1)
to -2.66 ps after either. The TDC's own riser 8/9 moves with its previous
code: the test cycles of the same runs place it between -3.59 ps and -3.09 ps
after a cycle that read 6 and between -2.60 ps and -1.61 ps after one that
read 9. The threshold lies between the two, within about 1 ps of the riser in
either case. At ff the threshold lies 0.1 to 0.6 ps before the riser after a
low code, and at least 0.8 ps before it after a high code, inside code 9. At
ss the TDC read between 11.25 and 11.84 ones at the falling edge of ``ckr`` in
every test cycle from -3.7 ps to +0.3 ps, 10.0 to 10.1 at +8.3 ps and 12.3 at
-7.7 ps, so no zero could be read there.

Design failures
---------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The arbiter flipped at the 9/10 boundary of the TDC, outside code 8,
       with the kit flip-flops.
     - The sense amplifier decides almost at the edge of ``rz``, while the
       kit flip-flops sampled a falling tap about 17 ps later.
     - Replaced by the TSPC samplers, whose aperture moved the TDC's zero.
       ``fz`` is now stage 11.
   * - The offset sweep aborted with "timestep too small" about 180 ps after
       the reference edge in the cycle at the threshold.
     - The sense amplifier stalled with one output at 0.32 V and the other at
       0.57 V. Once ``fb`` had risen, the input device of the losing side was
       off and that side floated, so nothing regenerated. The time step grew
       past the fine-step window and the solver failed when the latch finally
       moved.
     - An always-on bridge between the input drains. The same cycle now
       resolves to full levels in about 40 ps.
   * - The threshold after a 1 lay 1.23 ps later than after a 0 at tt, and
       the offset sweep did not finish.
     - The NAND latch on the sense amplifier's outputs loaded the side that
       lost the last decision with 0.1 fF more (0.154 fF against 0.056 fF).
     - An inverter on each output, the same on both sides, into a NOR latch.
       The bench now forces the previous decision and bisects, bounded by
       runs. The difference is 0.25 ps or less at every corner.
   * - At ss the first run aborted with "timestep too small" 0.9 ns after
       ``ref``, in no edge window.
     - A TDC flip-flop sampled in its aperture resolved 0.95 ns after
       ``ref`` at 125 C, inside a 50 ps step.
     - The bench holds the step to 10 ps or less.
   * - At ff (-40 C) the sixth run stopped with a time step too small
       66 ps after ``ref``, "trouble with node ref", with ``fb`` 5.5 ps
       early, as the latch resolved and ``rzk`` rose.
     - The step after a breakpoint grew past 2 ps and failed Newton; every
       retry started from the failed iterate and failed down to 1e-22 s.
       The named node is only the first unconverged node in the deck's
       order (``fb`` under Gear). The same cause stopped the TDC bench (see the TDC page).
     - Breakpoints every 2 ps instead of 5 ps around each edge.
