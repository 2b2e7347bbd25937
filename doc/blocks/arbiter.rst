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
carries over to the next cycle. A set-reset latch of two NAND gates holds the
result while the amplifier precharges. The input devices are 1 fin each, so
the middle tap of the delay line carries little extra load.

.. list-table:: Devices
   :header-rows: 1

   * - Group
     - Devices
     - Sizes
   * - Complement inverter
     - 2
     - 1 fin, SLVT
   * - Sense amplifier
     - 11
     - tail 4 fins, inputs 1 fin, latch NMOS 2 fins, PMOS 1 fin, LVT
   * - Set-reset latch
     - 8
     - NMOS 2 fins, PMOS 1 fin, RVT
   * - Total
     - 21
     -

Bench
-----

``benches/arbiter_tb.sp`` holds the TDC and the arbiter wired as in the IP,
with the TDC bench's sources and loads. ``offset(folder, header, netlist)``
runs a coarse sweep of ``fb`` in 3 ps steps, then a fine sweep in 0.25 ps
steps across the bracket the coarse sweep found. It returns the ``fb`` minus
``ref`` arrival offset at which ``sign`` flips and the fine step as the
resolution. The netlist must hold the kit cells, ``tdc`` and ``arbiter``.

Results
-------

The figures are from the schematic at tt. ``offset`` has not completed at the
present sizes, because the transient aborts in the cycle where ``fb`` meets the
threshold (see below). The table gives what single runs produced.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - ``sign`` at an offset of +0.4 ps and +3.4 ps
     - 1 and 0
     - ``tdc_tb.sp`` with a fixed offset, tt
   * - Threshold
     - between +0.4 ps and +3.4 ps, at the TDC's 7/8 riser
     - as above
   * - Threshold relative to the TDC's 8/9 riser
     - about 5 to 8 ps later, so at the late edge of code 8
     - with the TDC's estimated 8/9 riser
   * - Decision after ``rz`` at an offset of +0.4 ps
     - 39 ps
     - as above
   * - Devices
     - 21
     -

The ss and ff corners have not been run.

Design failures
---------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The arbiter flipped at the 9/10 boundary of the TDC, outside code 8.
     - The sense amplifier decides almost at the edge of ``rz``, while the
       kit flip-flops sample a falling tap about 17 ps later.
     - ``fz`` is taken two stages earlier than the middle tap, at stage 6.
       The threshold now sits at the 7/8 riser and still needs about 3 ps
       toward the centre of code 8.
   * - The offset sweep aborts in the cycle at the threshold.
     - Near the threshold the decision takes longer than the 400 ps of fine
       time steps after the reference edge, and the solver fails on a long
       step.
     - Open.
