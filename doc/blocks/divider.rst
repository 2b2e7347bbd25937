divider
=======

The divider gives fb, one rising edge every N rising edges of in for N = 8 to 16, and ckd, the ring phase p0
divided by 4. Both are built from true single-phase clock (TSPC) flip-flops.

Circuit
-------

The ratio counter is a synchronous 4-bit up counter clocked by in. Every flip-flop is the nine-transistor TSPC
flip-flop, whose output is the complement of the sampled input, so each counter flip-flop holds the complement of
its bit and an inverter gives the true bit. The sum of each bit is formed by a pair of pass gates steered by the
carry into it. A second pair of pass gates on each bit selects between that sum and the load value.

The load value is the complement of n[3:0], taken straight from the kit inverters on the ratio inputs, so the count
starts at 15 - n and the terminal count is 14 for every ratio. N = 16 loads 15, because n[3:0] is zero. A NAND
gate decodes count 13 one cycle ahead, and the output flip-flop registers it, so fb is high for the one in cycle in
which the count is 14. At the next in edge the counter loads again. The load select is the OR of fb and the
synchronised restart, so while restart is high the counter loads on every in edge and fb stays low.

fb is the output flip-flop itself. A TSPC output that stays high dips at each clock edge, but fb is low between its
pulses, so no dip reaches it. Its rising edge follows the in edge that completes the count by one clock-to-output
delay.

restart enters through a kit inverter and is sampled by a TSPC flip-flop on in. When restart falls, the first fb
rising edge comes at the N-th rising edge of in after the fall, counting the first edge after the fall as edge 1.
When restart falls inside that flip-flop's setup window before an in edge, the first fb edge comes one in edge
later, at edge N + 1. A single flip-flop is the synchroniser, so a restart edge that lands in its aperture can leave
it metastable for part of a cycle. Restart is used once for each loop closure, which keeps that risk small.

The divide-by-4 is two TSPC toggle flip-flops in ripple. The first is clocked by p0 and the second by the first,
whose output ckd is the second toggle's output.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - in
     - clock to divide, the interpolator output. It clocks six flip-flops and loads its driver with 1.7 fF.
   * - p0
     - in
     - ring phase 0. It clocks one flip-flop and loads the ring with 0.3 fF.
   * - n0 .. n4
     - in
     - ratio N = 8 to 16, LSB first. Each of n0 to n3 enters through a kit INVx1. n4 has no connection inside,
       because N = 16 is the only valid ratio with n[3:0] = 0.
   * - restart
     - in
     - high holds the counter loaded with fb low. It enters through a kit INVx1.
   * - fb
     - out
     - divided clock, high for one in period in every N.
   * - ckd
     - out
     - p0 divided by 4.
   * - vdd, vss
     - supply
     - 0.7 V nominal.

Devices
-------

The block holds 144 transistors, the 10 in its five kit inverters included.

.. list-table::
   :header-rows: 1

   * - Group
     - Transistors
     - Sizes and reason
   * - TSPC flip-flops (8)
     - 72
     - lvt, 1 or 2 fins. Two-fin input stage so it rises within half a 6 GHz cycle, two-fin evaluate stack so the
       output dip stays short.
   * - pass gates (14 pairs)
     - 28
     - lvt, 1 fin each. Each drives only a flip-flop input or another pass gate.
   * - carry and decode gates, inverters
     - 34
     - lvt, 1 or 2 fins. Series stacks have 2 fins so rise and fall are similar.
   * - kit INVx1 (5)
     - 10
     - input cells for n0 to n3 and restart.

Results
-------

All figures are from the schematic, deck benches/divider_tb.sp, run by pyrstep.blocks.divider.check. in and p0 come
from pulse sources through 100 ohm with edges of 12% of the period (at most 25 ps), fb and ckd each drive 1 fF,
restart falls 0.37 of a period after an in edge, and the time step is at most 1.5 ps. The transient starts every
node at 0 V with the supply on. Power is the supply's average over two fb periods and excludes the charge that the
in and p0 drivers put into the clock inputs.

.. list-table:: Typical corner, each ratio at N x 250 MHz
   :header-rows: 1

   * - N
     - in (GHz)
     - count
     - first fb edge (in edges)
     - in to fb (ps)
     - p0 to ckd (ps)
     - ckd ratio
     - power (uW)
   * - 8
     - 2
     - N
     - 8
     - 18.6
     - 32.4
     - 4
     - 6.3
   * - 9
     - 2.25
     - N
     - 9
     - 18.6
     - 32.4
     - 4
     - 6.8
   * - 10
     - 2.5
     - N
     - 10
     - 18.6
     - 32.3
     - 4
     - 7.7
   * - 11
     - 2.75
     - N
     - 11
     - 18.6
     - 32.3
     - 4
     - 8.3
   * - 12
     - 3
     - N
     - 12
     - 18.5
     - 32.3
     - 4
     - 9.5
   * - 13
     - 3.25
     - N
     - 13
     - 18.5
     - 32.3
     - 4
     - 10.1
   * - 14
     - 3.5
     - N
     - 14
     - 18.5
     - 32.2
     - 4
     - 11.1
   * - 15
     - 3.75
     - N
     - 15
     - 18.5
     - 32.2
     - 4
     - 11.8
   * - 16
     - 4
     - N
     - 16
     - 18.5
     - 32.2
     - 4
     - 12.6

.. list-table:: Frequency limits and corners
   :header-rows: 1

   * - corner
     - N
     - in and p0 (GHz)
     - count
     - first fb edge (in edges)
     - in to fb (ps)
     - p0 to ckd (ps)
     - power (uW)
   * - tt
     - 16
     - 6
     - N
     - 16
     - 18.0
     - 31.6
     - 18.8
   * - tt
     - 15
     - 13
     - N
     - 15
     - 16.7
     - 30.2
     - 40.9
   * - tt
     - 15
     - 14
     - fails, no fb edge
     - -
     - -
     - -
     - -
   * - ss
     - 16
     - 4
     - N
     - 16
     - 24.7
     - 43.1
     - 11.4
   * - ss
     - 16
     - 5
     - N
     - 16
     - 24.6
     - 42.9
     - 14.2
   * - ss
     - 15
     - 8
     - N
     - 15
     - 23.5
     - 41.7
     - 22.6
   * - ss
     - 15
     - 9
     - N
     - 15
     - 23.2
     - 41.4
     - 25.3
   * - ss
     - 15
     - 10
     - fails, no fb edge
     - -
     - -
     - -
     - -
   * - ff
     - 8
     - 2
     - N
     - 8
     - 14.0
     - 24.6
     - 7.3
   * - ff
     - 16
     - 4
     - N
     - 16
     - 13.9
     - 24.5
     - 14.5
   * - ff
     - 15
     - 6
     - N
     - 15
     - 13.6
     - 24.2
     - 21.9
   * - ff
     - 15
     - 8
     - N
     - 15
     - 13.2
     - 23.7
     - 29.4

At tt the divider counts correctly up to 13 GHz and fails at 14 GHz, where fb never rises. At ss it counts up to
9 GHz and fails at 10 GHz. At ff it was run up to 8 GHz and not searched further. The two failing runs
stop at the missing fb edge, so they give no figure for the divide-by-4.

At tt and 4 GHz, N = 16, the 20% to 80% rise of fb into 1 fF takes 12.8 ps, and fb stays below 11 mV between its
pulses. ckd is high for 49% of its period at 4 and 6 GHz. The clock inputs load their drivers with 1.7 fF on in and
0.31 fF on p0 at tt, 1.55 and 0.28 fF at ss, and 2.0 and 0.36 fF at ff, read from the average magnitude of each
source's current.

A sweep of restart's fall against in, at tt, 6 GHz and N = 8, gave the first fb edge at edge 8 when restart fell
5.2 ps or more before an in edge, and at edge 9 when it fell 1.9 ps before one.

Each run takes 30 to 70 CPU seconds of ngspice on one thread.

Design failures
---------------

A 4-bit shift-register counter with one feedback gate would have needed fewer gates than a binary counter. An
exhaustive search over feedback functions, bit orders and load polarities found no shift register whose load value
is n[3:0] itself for every ratio from 8 to 16, because consecutive binary values are not shifts of each other. The
counter is therefore binary, and the load value is the complement of n, which needs no adder.

The first bench started in and p0 low, and the operating point failed, because a TSPC output floats while its
clock is low. Starting both clocks high let the operating point converge at tt and ss but not at ff. The bench now
skips the operating point and starts every node at 0 V with the supply on. A deck of the whole IP needs the same
care, or initial conditions on the divider's nodes.

One run at 2.5 GHz with a 2 ps step stopped with a time step too small at 18 ns. The same deck ran with 1.5 ps and
with 1 ps steps. The bench now uses 1.5 ps at most and reruns once at 1 ps when ngspice reports that error.

The clock input load was first read as the average power that the in source delivers. That reads almost nothing,
because a source with slow edges takes back on its falling edge the energy it gave on its rising edge. The bench
now reads the average magnitude of the source current, which is twice the load's charge per cycle.
