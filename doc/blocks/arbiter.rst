Arbiter
=======

The arbiter decides which came first at the TDC's zero, the received
reference or the feedback in the middle of the TDC's delay line. It breaks the
TDC's dead zone in code 8, and slope trim uses its sign.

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
     - 1 when ``fb`` rose before ``ref``. Held until the next rise of ``ref``.
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V.

Circuit
-------

A sense-amplifier flip-flop. A 1-fin inverter makes the complement of ``fb``,
and the sense amplifier compares ``fb`` with it when ``ref`` rises. The
amplifier's internal nodes are precharged while ``ref`` is low, so no decision
carries over to the next cycle. An always-on NMOS bridges the drains of the
two input devices. Without it, the side whose input device has turned off
floats, and the latch can stall at partial levels for hundreds of
picoseconds. With it, both sides of the latch keep a path to the tail and the
latch always regenerates. The tail device is RVT so that the amplifier
evaluates later on the edge of ``rz``. A set-reset latch of two NAND gates
holds the result while the amplifier precharges. The input devices are 1 fin
each, so the tap of the delay line carries little extra load.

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
   * - Set-reset latch
     - 8
     - NMOS 2 fins, PMOS 1 fin, RVT
   * - Total
     - 22
     -

Bench
-----

``benches/arbiter_tb.sp`` holds the TDC and the arbiter wired as in the IP,
with the TDC bench's sources, loads, supply ramp and time-step grid.
``offset(folder, header, netlist)`` runs a coarse sweep of ``fb`` in 3 ps
steps, then a fine sweep in 0.5 ps steps across the bracket the coarse sweep
found. Each sweep drops its first cycle after the supply ramp. It returns the
``fb`` minus ``ref`` arrival offset at which ``sign`` flips and the fine step
as the resolution. The netlist must hold ``tdc`` and ``arbiter``.

Results
-------

The figures are from the schematic at tt, run with ``arbiter_tb.sp``.
``offset`` does not complete yet, because the fine sweep does not reproduce
the coarse bracket (see below).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Threshold, coarse sweep from the early side
     - between -2.6 ps and +0.4 ps
   * - TDC riser 8/9 and 7/8 in the same deck
     - -2.6 to +0.4 ps and +0.4 to +3.4 ps
   * - Decision after ``rz`` at an offset of -1.6 ps
     - about 40 ps to full levels
   * - Fine sweep, -3.2 ps to +1.3 ps, entered from ``sign`` low
     - ``sign`` low in every cycle
   * - CPU time
     - about 75 s for both sweeps
   * - Devices
     - 22

The ss and ff corners have not been run.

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
   * - The fine sweep reads ``sign`` low at -3.2 ps, where the coarse sweep
       read it high at -2.6 ps.
     - The threshold appears to depend on the previous decision. Unequal
       loading of the sense amplifier's outputs by the set-reset latch in
       its two states is the suspected cause.
     - Open.
