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
last tap the same load as the others, and 1 fF (scaled by cfac) on the dummy's
output, the load of a stage and a sampler, keeps it from switching faster than
the taps.

The samplers are TSPC flip-flops of 14 transistors, built in the block. They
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

The first stage's node ``x`` holds the decision for the 2 ns the clock is
high, and two keepers make it static there. A 1-fin RVT NMOS, gated by the
second stage and in series with a 1-fin foot on a late clock ``rzk``, holds
``x`` low once the second stage has stayed high. A 1-fin RVT PMOS, gated by
the second stage, holds ``x`` high once it has fallen; it is off during
precharge. ``rzk`` is ``rz`` through four inverters, so the low keeper does
not bias the evaluation. The pull-down that resets ``x`` when a tap clears
runs through a 2-fin foot gated by ``z1``, the complement of ``rz`` one
inverter later, so a tap that clears after the clock has risen does not
reach ``x``.

The chain clears from three points when ``fb`` falls: from its input, and
from stages 6 and 12, whose first nodes a 4-fin NMOS each pulls low from
``clr``, ``fb`` through three inverters. The clear is off before the timed
edge reaches stage 6. The last taps then reset within 6 stages of ``fb``
falling instead of 16.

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
     - 224
     - input PMOS pair 2 fins SLVT, evaluate pair 2 fins, keepers 1 fin RVT,
       hold foot 2 fins, others 1 fin, LVT
   * - Late clocks ``z1`` and ``rzk``
     - 8
     - 3 fins, two of 1 fin RVT, 2 fins, LVT
   * - Chain clear
     - 6
     - inverters 1, then 2 and 3 fins, two pull-downs of 4 fins, SLVT
   * - Total
     - 328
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
method, damped (xmu 0.4). A dead PWL source puts a breakpoint every 2 ps around each edge, which
holds the step to 1 ps or less there and lets it grow between edges, up to 10 ps.
Around the falling edges the window runs 400 ps past the later edge, because
the chain's reset lasts about 200 ps at ss.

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

The figures are from the schematic, run by ``characterise`` with
``tdc_tb.sp`` and by ``range_check`` with ``tdc_range_tb.sp``, breakpoints
every 2 ps, in build/dev/tdcff/runs: char_<corner><temperature> and
range_<corner><temperature>. Each corner runs at its own temperature first
(tt 25 C, ss 125 C, ff -40 C), then at the other temperatures with the same
header and its ``.temp`` changed.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 25 C
     - ss, 125 C
     - ff, -40 C
   * - Step, fit over the unsaturated codes
     - 4.77 ps
     - 6.25 ps
     - 3.86 ps
   * - Riser 8/9
     - -4.08 ps, between -5.6 ps and -2.6 ps
     - -1.15 ps, between -2.6 ps and +0.4 ps
     - -3.99 ps, between -5.5 ps and -2.5 ps
   * - Monotonic, no bubbles, code sum within 0.05 of a whole number
     - yes, codes 15 to 1
     - yes, codes 13 to 3
     - yes, codes 16 to 0
   * - ``ckr`` after ``ref``
     - 41.2 ps
     - 56.8 ps
     - 30.5 ps
   * - Power of TDC and arbiter at 250 MHz
     - 10.5 uW
     - 11.0 uW
     - 12.9 uW
   * - CPU time for ``characterise``
     - 364 s
     - 474 s
     - 394 s
   * - Range: span with the right sign and code
     - -1.95 ns to +1.95 ns, all 53 readings
     - -1.95 ns to +1.95 ns, all 53 readings
     - -1.95 ns to +1.95 ns, all 53 readings
   * - Range: worst code bit from its rail at the fall of ``ckr``
     - 0.06%
     - 0.05%
     - 0.07%
   * - CPU time for ``range_check``
     - 1085 s
     - 1074 s
     - 1024 s

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, -40 C
     - ss, -40 C
     - ff, 125 C
     - tt, 125 C
   * - Step, fit over the unsaturated codes
     - 4.52 ps
     - 5.43 ps
     - 4.37 ps
     - 5.20 ps
   * - Riser 8/9
     - -4.08 ps, between -5.6 ps and -2.6 ps
     - -4.16 ps, between -5.7 ps and -2.7 ps
     - -4.02 ps, between -5.5 ps and -2.5 ps
     - -1.09 ps, between -2.6 ps and +0.4 ps
   * - Monotonic, no bubbles, code sum within 0.05 of a whole number
     - yes, codes 15 to 0
     - yes, codes 14 to 2
     - yes, codes 15 to 0
     - yes, codes 14 to 2
   * - ``ckr`` after ``ref``
     - 38.4 ps
     - 49.2 ps
     - 35.0 ps
     - 44.2 ps
   * - Power of TDC and arbiter at 250 MHz
     - 10.2 uW
     - 8.2 uW
     - 18.9 uW
     - 14.3 uW
   * - CPU time for ``characterise``
     - 361 s
     - 487 s
     - 481 s
     - 466 s
   * - Range: span with the right sign and code
     - -1.95 ns to +1.95 ns, all 53 readings
     - -1.95 ns to +1.95 ns, all 53 readings
     - not run
     - not run
   * - Range: worst code bit from its rail at the fall of ``ckr``
     - 0.06%
     - 0.06%
     - not run
     - not run
   * - CPU time for ``range_check``
     - 950 s
     - 1239 s
     - not run
     - not run

The block has 328 devices. At tt the riser 8/9 sits 3 ps earlier than
before the keepers (-1.07 ps), one sweep step; the keepers and the clear add
load to ``x`` and ``b``. The arbiter's sign still changes between 0 and
-10 ps.

With breakpoints every 5 ps (build/dev/tdcfix, k6_characterise_tt) the step
at tt read 4.90 ps and the riser 8/9 -4.08 ps. With 2 ps, four of the 23
codes read one more, at -32.6, -23.6, -8.6 and +15.4 ps, so the step reads
4.77 ps; the riser is unchanged. The finer time step moves the flip-flops'
decisions near their apertures; the circuit is the same. At ff (-40 C)
``characterise`` stopped with 5 ps breakpoints (see Design failures).

Range
~~~~~

At every corner each early reading from -60 ps to -1.95 ns reads 16 ones with
sign 1 and each late reading from +50 ps to +1.95 ns reads none with sign 0,
including +1.90 ns and +1.95 ns, where the ``fb`` pulse before the reading
falls 96 ps and 46 ps before ``ref``. Inside the chain at tt the code falls
by 2 or 3 every 10 ps, from 16 at -40 ps to 7 at 0 and 1 at +30 ps; at ss
from 14 at -40 ps to 8 at 0 and 2 at +40 ps; at ff from 16 at -40 ps to 7 at
0 and none from +30 ps. The sign is 1 at -10 ps at every corner, and at 0 it
is 0 at tt and ff and 1 at ss, where the arbiter's threshold lies at
+0.5 ps. With 5 ps breakpoints the first run at ff stopped at 3.04 ns and
the rerun (10 ps, xmu 0.4) completed; with 2 ps the first run completes at
every corner and temperature run.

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
   * - The range run at ff stopped with a time step too small at 3.04 ns,
       as ``ref`` fell and the first ``fb`` rose, also at a 10 ps longest
       step.
     - ASAP7 convergence at that edge pair under the trapezoidal method;
       a 2 ps longest step failed later, at 22.8 ns.
     - The rerun damps the trapezoidal method (xmu 0.4 instead of 0.5) at
       a 10 ps longest step.
   * - ``characterise`` at ss stopped with a time step too small 240 ps
       after ``ref`` fell, at 50 ps and at 10 ps longest steps.
     - The breakpoint window ended 200 ps after the later falling edge while
       the chain's reset was still running, about 12 ps a stage.
     - The window runs 400 ps past the later falling edge, and the longest
       step is 10 ps, with the trapezoidal method damped (xmu 0.4).
   * - ``characterise`` at ff (-40 C) stopped with a time step too small
       at 61.1 ns, 77 ps after ``ref``, with ``fb`` 9 ps late, "trouble with
       node ref". A 3-cycle copy with ``fb`` 9 ps late stopped at the same
       point, 77.6 ps after ``ref``, in its first cycle.
     - Not the circuit and not ``ref``: the named node is the first
       unconverged node in the deck's order, ``fb`` under Gear or sparse. The
       last chain stages and the late flip-flop were switching. The first
       step after a breakpoint that grew past 2 ps (2.4 ps) failed Newton,
       and every retry down to 1e-22 s failed too, some with singular
       pivots on model-internal nodes: ngspice's OSDI devices start each
       retry from the failed iterate, with no predictor, so one failed
       step ends the run.
       Gear, reltol 5e-4, a 1e12 ohm shunt and gmin 1e-9 stopped at the
       same point; xmu 0.5 or 0.3 passed the copy but not the full run.
     - Breakpoints every 2 ps instead of 5 ps around each edge, in all three
       decks; the copy and two longer copies run through.
   * - The whole IP's transistor run at ff (-40 C) stopped with a time step
       too small at 21.425 ns, 32 ps after ``ref`` rose, with a 2 ps longest
       step; the pre-run of the same deck, without the phase step, ran.
     - The dummy stage's output t16 carried only its wire load. It rose to
       0.768 V, above the 0.735 V supply, in the last step that converged,
       and the next step failed with the chain's end and the arbiter
       switching. The same cause as the output buffer's dummy stage.
     - 1 fF on t16, the load every tap carries.
   * - With ``fb`` 1.90 ns or 1.95 ns late, the code read ones in its top
       bits only (tt, ss, ff) and the sign read early (tt, ss).
     - The ``fb`` pulse before the reading fell 96 ps or 46 ps before
       ``ref``, and the chain's reset, about 9 ps a stage at tt and 12 to
       16 ps at ss, had not reached the last taps.
     - The chain also clears from stages 6 and 12. A first try without the
       hold foot read 15 ones at 1.95 ns early at ss: tap 12 cleared while
       its flip-flop evaluated, 40 ps after ``fb`` fell, and pulled ``x``
       low. The foot on ``z1`` closes that.
   * - At ss (125 C) the code bits whose tap fell just after ``rz`` rose sat
       up to 48% of the supply from their rail when ``ckr`` fell, in 9
       readings from -20 ps to +60 ps, and the sum read 11.3 ones at zero
       offset where the flip-flops had sampled 9.
     - Leakage, not metastability. Those flip-flops hold ``x`` low while
       the clock is high, floating. When the tap then falls, the input PMOS
       turns on and the off clocked PMOS above ``x``, SLVT with 2 fins,
       charges ``x`` to 0.4 V in 1.9 ns. The evaluate pair then pulls the
       second stage down against its 1-fin RVT keeper and ``q`` rises
       part way. The flip-flop sampled inside its aperture settled within
       100 ps.
     - Keepers on ``x`` (see Circuit). A low keeper on the clock itself
       won the race at tt and ff and read 0 everywhere, so its foot takes
       the late clock ``rzk``.
