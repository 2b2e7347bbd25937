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
1 kohm with the divider's edges at tt, 4 GHz and N = 16: a 20.3 ps rising
ramp and a 44.5 ps falling ramp, which give the divider's 12.2 ps and 26.7 ps
between 20% and 80%, and 2.004 ns high between the 50% points. The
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

``benches/tdc_range_tb.sp`` is the range case. ``fb`` has the same edges and
high time, from a PWL source, with one offset from ``ref`` in each cycle.
``range_check(folder, header, netlist)`` sweeps the offset from 1.95 ns late
to 1.95 ns early, every 100 ps outside the chain and every 10 ps from
-60 ps to +60 ps, 53 readings. The first reading and every reading 1.5 ns or
more late follow a warm-up cycle at the same offset, so the ``fb`` pulse
before each reading falls where it does in steady state; the other readings
follow a cycle 100 ps or 10 ps later, whose pulse fell at least 0.5 ns before
``ref``. Each reading is the code and the arbiter's ``sign`` at the falling
edge of ``ckr``. ``classify`` passes a reading when the code is a thermometer
code at logic levels, the ones do not increase as ``fb`` moves later, the sign
is 1 more than 15 ps early and 0 more than 15 ps late, and beyond 100 ps the
code is full scale, 16 ones early and none late. A missing, garbled or
misplaced reading raises. It returns the pass flag, each failure, the
readings, and the earliest and latest offsets reached from zero through
passing readings only.

Results
-------

The figures are from the schematic at tt, run by ``characterise`` with
``tdc_tb.sp``: an earlier run with 15 ps ``fb`` edges, and the present run
with the divider's edges.

.. list-table::
   :header-rows: 1

   * - Figure
     - earlier run, 15 ps ``fb`` edges
     - divider's ``fb`` edges
   * - Step, fit over the unsaturated codes
     - 5.05 ps (codes 1 to 14)
     - 4.96 ps (codes 1 to 15)
   * - Riser 8/9
     - -1.1 ps, between -2.6 ps and +0.4 ps
     - -1.07 ps, between -2.57 ps and +0.43 ps
   * - Riser 7/8
     - between +0.4 ps and +3.4 ps
     - between +0.43 ps and +3.44 ps
   * - Monotonic, no bubbles
     - yes, codes 14 to 1 over -33 ps to +33 ps
     - yes, codes 15 to 1 over -33 ps to +33 ps
   * - Code stable from 1 ns after ``ckr`` to the next rise
     - yes, every cycle
     - yes, every cycle
   * - ``ckr`` after ``ref``
     - 41 ps
     - 41.3 ps
   * - ``rz`` after ``ref``
     - 54 ps
     - not measured
   * - Power of TDC and arbiter at 250 MHz
     - 8.0 uW
     - 7.8 uW
   * - CPU time for ``characterise``
     - 126 s
     - 91 s, 3.8 s a reference cycle

The block has 250 devices. The present run is in
build/dev/divider/runs/chr2_tt. The two runs differ by 0.03 ps in the zero and
0.09 ps in the step, less than the sweep's 3 ps resolution. ss and ff have not
been run with ``characterise``.


Range
~~~~~

The range figures are from the schematic, run by ``range_check`` with
``tdc_range_tb.sp`` in build/dev/divider/runs/rng3_tt, rng3_ss and rng3_ff.
The span is the set of offsets reached from zero through readings with the
right sign, saturation and a thermometer code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Span with the right sign and code
     - Readings outside it
     - Code bits within 10% of a rail
     - CPU time
   * - tt
     - -1.95 ns to +1.90 ns
     - +1.95 ns: word 0xf000, sign 1
     - every reading, worst 0.2%
     - 561 s
   * - ss
     - -1.95 ns to +1.80 ns
     - +1.90 ns: 0xe000, sign 0; +1.95 ns: 0xf800, sign 1
     - not in 9 of the 13 readings from -20 ps to +60 ps, worst 48%
     - about 620 s
   * - ff
     - -1.95 ns to +1.90 ns
     - +1.95 ns: 0xe000, sign 0
     - every reading, worst 0.3%
     - 407 s

At every corner each early reading from -100 ps to -1.95 ns reads 16 ones
with sign 1, and each late reading from +100 ps to the end of the span reads
none with sign 0. Inside the chain at tt the code falls by 2 every 10 ps, from 16 at
-40 ps to 8 at 0 and 0 at +40 ps, and the sign changes between 0 and -10 ps.
At ss the codes sit about 15 ps later: 8 at +20 ps, 16 from -30 ps and 2 at
+60 ps. At ff they sit about 5 ps earlier: 7 at 0, 16 from -40 ps and 0 from
+30 ps. At every corner the sign is 0 at 0 and 1 at -10 ps.

At the late end the ``fb`` pulse before the reading falls less than 0.15 ns
before ``ref``: at +1.95 ns it falls 46 ps before, at +1.90 ns 96 ps before.
The chain resets at about 9 ps a stage at tt, slower at ss, so when ``rz``
samples, the last taps still hold the old pulse. The code then has ones in
its top 3 to 5 bits only, never a thermometer code, and at tt and ss ``fz`` is
still high at +1.95 ns, so the sign says early. ``fb`` high for 2.004 ns puts
this band at the late end; a shorter high time would move it to the early
end, where a reading fails once ``fb`` falls before ``rz`` samples.

At ss and 125 C, in 9 of the 13 readings from -20 ps to +60 ps, a code bit is
still between levels when ``ckr`` falls, 2 ns after the sample; the coarse
readings, whose taps did not move near ``rz``, stay within 10% of a rail. The
bit is most likely the one sampled in the aperture. A likely cause, not yet
traced on a waveform: with ``fb`` high through the clock's high phase each tap
stays low, and the off input PMOS of the flip-flop's first stage, SLVT with
2 fins, leaks into the floating node that holds the decision. With the
one-period ``fb`` of the first loop the taps rose again 250 ps after the edge
and held that node low. The thresholded word is a thermometer code in every
reading, so the code is right, but a logic input can sit near half the
supply.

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
   * - The range run at ss stopped with a time step too small at a time
       with no edge near it, 155 ps before the falling edge of ``fb``.
     - The dead PWL source leaves the step free to reach 50 ps between its
       windows.
     - The range run reruns once with a 10 ps longest step when ngspice
       reports that error.
   * - With ``fb`` 1.95 ns late, the code read ones in its top bits only and
       the sign read early (tt, ss).
     - The ``fb`` pulse before the reading fell 46 ps before ``ref``, and the
       chain's reset, about 9 ps a stage, had not reached the last taps.
     - Open. Faster reset devices in the stages, or logic that reads a word
       with q0 low and q15 high as late full scale, would close it; the
       sign would still need the same care.
   * - At ss a code bit near the chain's edge position sat up to 48% of the
       supply from its rail when ``ckr`` fell, in 9 readings from -20 ps to
       +60 ps.
     - Not yet traced. Likely the input PMOS leaking into the first stage
       while the tap stays low under the 2 ns ``fb``.
     - Open. The thresholded words are thermometer codes.
