TDC
===

The TDC compares the rising edge of the divided feedback ``fb`` with the
rising edge of the reference ``ref`` once a reference cycle. A delay line of
16 stages carries ``fb`` and 16 true single-phase clock (TSPC) flip-flops,
clocked by the received reference, record how far the edge has travelled. The
number of ones in ``q[15:0]`` minus 8 is the timing error in TDC steps,
positive when ``fb`` is early. The block holds no kit cells.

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

The reference receiver is eight inverters. The first is a 1-fin inverter that
loads the pad lightly, and the last drives the 16 flip-flop clocks and the
arbiter as ``rz``. Four 1-fin inverters in the middle set the receiver's delay
so that the zero sits in the middle of the line, and ``fb`` and ``ref``
arriving together read 8 ones. ``ckr`` is taken from the receiver's second
stage through two more inverters. It rises before ``q`` moves, so ``q`` holds
until the next rise of ``ckr``.

Each delay stage is two skewed inverters, so every tap falls when ``fb``
rises. The edge that is timed has the wide devices, and the opposite edge only
resets the line before the next cycle. A dummy stage after tap 15 gives the
last tap the same load as the others.

The samplers are TSPC flip-flops of 10 transistors, built in the block. They
replace the kit flip-flop DFFHQNx1 for two reasons. The kit flip-flop brings
its extracted parasitic network, about 6,000 resistors and 6,000 capacitors
for the 16 samplers and 7,300 equations in all, and one reference cycle of the
TDC then cost about 24 CPU seconds, too much for the closed-loop runs. The kit
flip-flop also samples a falling input about 8 ps later than a rising one,
more than a TDC step. The TSPC flip-flop inverts, so with every tap falling its
output is the code bit directly. A weak keeper on the second stage, driven by
the output, closes a loop through the output stage, so a sample that lands in
the aperture regenerates to a full level instead of drifting. The output is
dynamic while the clock is low, which holds for the 2 ns of a 250 MHz
reference.

``fz`` is the internal node of stage 11. It rises with ``fb``. It is taken past
the middle tap because the arbiter evaluates early on the rising edge of
``rz``, while the flip-flops' aperture is set by the input pair of their first
stage.

.. list-table:: Devices
   :header-rows: 1

   * - Group
     - Devices
     - Sizes
   * - Receiver
     - 16
     - 1, 1, four of 1 (two RVT), 2 and 6 fins, LVT
   * - ``ckr`` buffer
     - 4
     - 1 and 3 fins, LVT
   * - ``fb`` input inverter
     - 2
     - NMOS 4 fins, PMOS 2 fins, SLVT
   * - Delay stages, 16 and one dummy
     - 68
     - first inverter PMOS 3 and NMOS 2 fins, second NMOS 4 and PMOS 2 fins, SLVT
   * - TSPC flip-flops, 16
     - 160
     - input PMOS pair 2 fins SLVT, evaluate pair 2 fins, keeper 1 fin RVT,
       others 1 fin, LVT
   * - Total
     - 250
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

The supply ramps up in 200 ps and the transient starts from ``uic``, because
the block has no DC operating point. The deck uses KLU and the trapezoidal
method. A dead PWL source puts a breakpoint every 5 ps around each edge, which
holds the step near 1 ps there and lets it grow between edges.

``characterise(folder, header, netlist)`` sweeps ``fb`` from 33 ps early to
33 ps late in 3 ps steps, 23 cycles in one transient after one warm-up cycle
that is dropped. It reads the code at the falling edge of ``ckr``, checks that
the code does not change between 1 ns after the rise of ``ckr`` and the next
rise, and returns the step, the zero, the codes and whether the transfer is
monotonic. The step is the slope of a straight line fitted to the codes
between 1 and 15. The zero is the ``fb`` minus ``ref`` arrival offset at the
riser between codes 8 and 9, resolved to the sweep step. The netlist must hold
``tdc`` and ``arbiter``.

Results
-------

The figures are from the schematic at tt, run by ``characterise`` with
``tdc_tb.sp``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Step, fit over codes 1 to 14
     - 5.05 ps
   * - Riser 8/9
     - -1.1 ps, between -2.6 ps and +0.4 ps
   * - Riser 7/8
     - between +0.4 ps and +3.4 ps
   * - Monotonic, no bubbles
     - yes, codes 14 to 1 over -33 ps to +33 ps
   * - Code stable from 1 ns after ``ckr`` to the next rise
     - yes, every cycle
   * - ``ckr`` after ``ref``
     - 41 ps
   * - ``rz`` after ``ref``
     - 54 ps
   * - Power of TDC and arbiter at 250 MHz
     - 8.0 uW
   * - Devices, TDC
     - 250
   * - CPU time
     - about 5.5 s a reference cycle, 126 s for ``characterise``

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
     - The arbiter's sense amplifier stalled with one side floating once
       its input device turned off (see the arbiter page).
     - A bridge device in the arbiter. The fine-step window now ends 150 ps
       after the later edge.
   * - The code read 4 at zero offset with the TSPC samplers.
     - The TSPC flip-flop's aperture lies before the clock edge, while the
       kit flip-flop sampled a falling tap about 17 ps after it.
     - Four more inverters in the receiver delay ``rz`` by 24 ps.
   * - A sample in the aperture could leave the second stage of a TSPC
       flip-flop at a partial level that drifts for nanoseconds.
     - The plain TSPC second stage has no positive feedback.
     - A keeper on the second stage, driven by the output, makes it
       regenerate.
