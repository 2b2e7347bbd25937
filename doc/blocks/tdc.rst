TDC
===

The TDC compares the rising edge of the divided feedback ``fb`` with the
rising edge of the reference ``ref`` once a reference cycle. A delay line of
16 stages carries ``fb`` and 16 kit flip-flops, clocked by the received
reference, record how far the edge has travelled. The number of ones in
``q[15:0]`` minus 8 is the timing error in TDC steps, positive when ``fb`` is
early.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``ref``
     - in
     - Reference from the pad, 250 MHz, driven from 100 ohm with 30 ps edges.
   * - ``fb``
     - in
     - Divided feedback from the divider.
   * - ``q0`` to ``q15``
     - out
     - Thermometer code. ``q[i]`` is 1 when the ``fb`` edge had passed tap
       ``i`` when ``ref`` rose. Stable from 1 ns after the rise of ``ckr``
       until its next rise.
   * - ``ckr``
     - out
     - Buffered received reference, the clock of the logic. The logic
       captures ``q`` and the arbiter's ``sign`` on its falling edge.
   * - ``rz``
     - out
     - Received reference that clocks the flip-flops. It also clocks the
       arbiter.
   * - ``fz``
     - out
     - ``fb`` inside the delay line near its middle, for the arbiter.
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V.

Circuit
-------

The reference receiver is four inverters. The first is a 1-fin inverter that
loads the pad lightly, and the last drives the 16 flip-flop clocks and the
arbiter as ``rz``. Its delay places the zero in the middle of the line, so
``fb`` and ``ref`` arriving together read 8 ones. ``ckr`` is taken from the
receiver's second stage through two more inverters. It rises before ``q``
moves, so ``q`` holds until the next rise of ``ckr``.

Each delay stage is two inverters, so every tap falls when ``fb`` rises. The
kit flip-flop samples a falling input about 8 ps later than a rising one,
which is more than a TDC step. With one polarity at every tap all flip-flops
share the same aperture, and the inverted output ``QN`` is already the code
bit. The stages are skewed. The edge that is timed, rising inside the stage
and falling at the tap, has the wide devices, and the opposite edge only
resets the line before the next cycle. A dummy stage after tap 15 gives the
last tap the same load as the others.

``fz`` is the internal node of stage 6. It rises with ``fb``. It is taken
ahead of the middle tap because the arbiter decides almost at the edge of
``rz``, while the flip-flops sample a falling tap about 17 ps after it.

.. list-table:: Devices
   :header-rows: 1

   * - Group
     - Devices
     - Sizes
   * - Receiver
     - 8
     - 1, 1, 2 and 6 fins, LVT
   * - ``ckr`` buffer
     - 4
     - 1 and 3 fins, LVT
   * - ``fb`` input inverter
     - 2
     - NMOS 4 fins, PMOS 2 fins, SLVT
   * - Delay stages, 16 and one dummy
     - 68
     - first inverter PMOS 3 and NMOS 2 fins, second NMOS 4 and PMOS 2 fins, SLVT
   * - Flip-flops, DFFHQNx1
     - 384
     - 16 kit cells of 24 transistors
   * - Total
     - 466
     -

Bench
-----

``benches/tdc_tb.sp`` is a template that ``pyrstep.blocks.tdc`` fills in. It
drives ``ref`` from 100 ohm with 30 ps edges at 250 MHz, and ``fb`` from
1 kohm with 15 ps edges, an estimate of the divider's output stage. The
period of ``fb`` is longer than the reference period by the sweep step, so the
arrival of ``fb`` moves by one step each cycle. The arbiter is connected to
``rz`` and ``fz`` as in the IP. Each ``q`` carries 1 fF and ``ckr`` 5 fF, an
estimate of the logic's inputs and clock root.

``characterise(folder, header, netlist)`` sweeps ``fb`` from 52 ps early to
52 ps late in 2 ps steps, 53 cycles in one transient. It reads the code at the
falling edge of ``ckr``, checks that the code does not change between 1 ns
after the rise of ``ckr`` and the next rise, and returns the step, the zero,
the codes and whether the transfer is monotonic. The step is the slope of a
straight line fitted to the codes between 1 and 15. The zero is the ``fb``
minus ``ref`` arrival offset at the riser between codes 8 and 9. The netlist
must hold the kit cells, ``tdc`` and ``arbiter``.

Results
-------

The figures are from the schematic at tt. The full 53-cycle sweep of
``characterise`` has not completed at the present sizes, so the table gives
the figures that single runs of the same deck produced. Each row names its
run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Step, mean of 15 stages
     - 5.93 ps
     - ``tdc_tb.sp`` with a fixed offset, tap crossings, tt
   * - Step of stage 6, loaded by the arbiter
     - 6.4 ps
     - as above
   * - Code risers 16/15 to 10/9
     - 6.0 ps apart, monotonic, no bubbles
     - ``tdc_tb.sp`` sweep in 2 ps steps, tt, earlier sizing (``rz`` driver
       5 fins, ``fz`` at stage 7)
   * - Code at an offset of +0.4 ps and +3.4 ps
     - 8 and 7
     - ``tdc_tb.sp`` with a fixed offset, tt
   * - Riser 8/9, estimated from the 7/8 riser and the step
     - about -4.5 ps
     - derived from the two rows above
   * - ``ckr`` after ``ref``
     - 43 ps
     - ``tdc_tb.sp``, tt
   * - Code stable from 1 ns after ``ckr`` to the next rise
     - yes, every cycle
     - ``tdc_tb.sp`` sweep, tt
   * - Power of TDC and arbiter at 250 MHz
     - 14 uW
     - ``tdc_tb.sp`` sweep, tt, earlier sizing
   * - Devices, TDC
     - 466, of which 384 in kit flip-flops
     -
   * - CPU time
     - about 24 s a reference cycle, about 21 min for the 53-cycle sweep
     -

The ss and ff corners have not been run.

Design failures
---------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The operating point did not converge with 16 flip-flops.
     - The extracted kit flip-flops hold latches with very small resistors.
     - The bench skips the operating point (``uic``) and lets the circuit
       settle for 1 ns. The deck sets ``.option klu``.
   * - Transients aborted with "timestep too small" at 10 ps steps, and ran
       for over an hour at 1 ps steps.
     - The ASAP7 models fail to converge when an edge falls inside a step of
       more than about 2 ps.
     - A dead PWL source in the bench puts a breakpoint every 5 ps around each
       edge, which holds the step near 1 ps there and lets it grow between
       edges.
   * - A line of single inverters gave bubbles and missing codes.
     - Alternate taps fell and rose, and the kit flip-flop samples a falling
       input about 8 ps later than a rising one.
     - Two inverters a stage, so every tap falls.
   * - The step was 8.2 ps with balanced two-inverter stages.
     - Each stage carries two full inverter delays into a 6-fin flip-flop
       input.
     - Skewed stages with the wide device on the timed edge only, 6.0 ps.
   * - The code changed between 1 ns after ``ckr`` and the next ``ckr``.
     - ``ckr`` came from the end of the receiver and rose after ``q`` moved.
       A binary-weighted analog sum also flagged millivolt coupling on the
       high bits as a change.
     - ``ckr`` leaves the receiver two stages earlier, and the bench compares
       the bits after a threshold.
   * - The run aborted in the cycle where ``fb`` met the arbiter's threshold.
     - The arbiter resolved late, outside the fine-step window.
     - The fine-step window reaches 400 ps after the reference edge.
