divider
=======

The divider gives fb, one rising edge every N rising edges of in for N = 8 to 16, high for N/2 periods of in, and
ckd, the ring phase p0 divided by 2. Both are built from true single-phase clock (TSPC) flip-flops.

Circuit
-------

The ratio counter is a synchronous 4-bit up counter clocked by in. Every flip-flop is the nine-transistor TSPC
flip-flop, whose output is the complement of the sampled input, so each counter flip-flop holds the complement of
its bit and an inverter gives the true bit. The sum of each bit is formed by a pair of pass gates steered by the
carry into it. A second pair of pass gates on each bit selects between that sum and the load value.

The counter counts each half of the fb period. A NAND gate decodes count 13 one cycle ahead, the terminal flip-flop
registers it, and the counter loads at the next in edge, so the terminal count is 14 for every load value. Two pass
gates on each bit choose the load value: the complement of n[3:0] while the synchronised restart is high, and the
complement of n[4:1] after it. The first count after restart therefore runs N edges (N = 16 loads 15, because
n[3:0] is zero), and every later count runs floor(N/2) edges. For an odd ratio the high half gets one more count:
a flip-flop registers the terminal pulse while fb is high and n0 is 1, and holds the load select for one more edge.
The load select is the NOR of that flip-flop, the terminal pulse and the synchronised restart.

A state flip-flop toggles at each terminal count. Its input comes from two pass gates steered by the decode: they
pass the state's complement to hold it, or the state to toggle it, each through a NAND with the synchronised
restart's complement, so while restart is high the state and fb stay low. fb is a second flip-flop on the same
input, so it rises one clock-to-output delay after the in edge that completes the count, the same timing as the
state, and it carries only the TDC, an inverter and a keeper. fb floats while in is low, so the 1-fin keeper,
driven by the inverter, holds it high. A TSPC output that stays high also dips at each rising clock edge, because
its pull-down turns on before the second stage has discharged; the dip is listed in the results. While fb is low,
no dip reaches it.

For an odd ratio fb would be high for one more in period than it is low. A two-transistor stack, gated by the
inverted in and by the decode of count 13 in the high half of an odd ratio, pulls fb low at the falling edge of in
half a period before the flip-flop would. fb floats there, held only by the keeper, so the stack wins, and at the
next in edge the flip-flop drives the same low level. fb is then high for N/2 periods of in at every ratio. When the
decode reaches the stack after in has fallen, fb falls as it arrives, still before the next in edge; the high share
of N = 15 stays between 50.4% and 50.9% in every frequency run, from 5.2 GHz at ss to 16 GHz at ff.

restart enters through a kit inverter and is sampled by a TSPC flip-flop on in. When restart falls, the first fb
rising edge comes at the N-th rising edge of in after the fall, counting the first edge after the fall as edge 1.
When restart falls inside that flip-flop's setup window before an in edge, the first fb edge comes one in edge
later, at edge N + 1. A single flip-flop is the synchroniser, so a restart edge that lands in its aperture can leave
it metastable for part of a cycle. Restart is used once for each loop closure, which keeps that risk small.

ckd is one TSPC toggle flip-flop clocked by p0, whose complementary output feeds its own input. It is the same
flip-flop as the counter's, and its 2-fin output stage drives the logic's 1 fF input with 20% to 80% edges of
12.4 ps rising and 15.4 ps falling at tt and 4 GHz (schematic, run folder
build/dev/circuit/runs/divider_final/tt_t25/divider_4g_n16), well inside half a period at the ring's highest
frequency. ckd has no reset, so which p0 edges it rises on is set at power-up.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - in
     - clock to divide, the interpolator output. It clocks nine flip-flops and one inverter and loads its driver
       with 2.7 fF.
   * - p0
     - in
     - ring phase 0. It clocks one flip-flop and loads the ring with 0.3 fF.
   * - n0 .. n4
     - in
     - ratio N = 8 to 16, LSB first. Each enters through a kit INVx1. n[3:0] sets the first count after restart,
       n[4:1] the half counts, n0 the odd ratio's extra count.
   * - restart
     - in
     - high holds the counter loaded with fb low. It enters through a kit INVx1.
   * - fb
     - out
     - divided clock, rising every N in edges and high for N/2 of them.
   * - ckd
     - out
     - p0 divided by 2.
   * - vdd, vss
     - supply
     - 0.7 V nominal.

Devices
-------

The block holds 221 transistors, the 12 in its six kit inverters included.

.. list-table::
   :header-rows: 1

   * - Group
     - Transistors
     - Sizes and reason
   * - TSPC flip-flops (10)
     - 90
     - lvt, 1 or 2 fins. Two-fin input stage so it rises within half a 6 GHz cycle, two-fin evaluate stack so the
       output dip stays short.
   * - pass gates (24 pairs)
     - 48
     - lvt, 1 fin each. Each drives only a flip-flop input or another pass gate.
   * - carry, decode and select gates, inverters
     - 68
     - lvt, 1 or 2 fins. Series stacks have 2 fins so rise and fall are similar.
   * - fb keeper and odd-ratio pull-down
     - 3
     - lvt. Keeper 1 fin, so the flip-flop's 2-fin stack still pulls fb low; pull-down stack 2 fins, so it beats
       the keeper.
   * - kit INVx1 (6)
     - 12
     - input cells for n0 to n4 and restart.

Results
-------

All figures are from the schematic, deck benches/divider_tb.sp, run by pyrstep.blocks.divider.check. The ratio
table comes from the run folder build/dev/divider/runs, made before ckd became p0 divided by 2, on the same counter
with a two-flip-flop divide-by-4 on p0; its power includes that divide-by-4. The ckd and highest-frequency tables
come from build/dev/circuit/runs/divider_final, one folder a corner and temperature, on the divider as it is now.
in and p0 come from pulse sources through 100 ohm with edges of 12% of the period (at most
25 ps), fb and ckd each drive 1 fF, restart falls 0.37 of a period after an in edge, and the time step is at most
1.5 ps. The time step is at most 1.75 ps in the runs of build/dev/circuit. The transient starts every node at 0 V with the supply on and runs three fb periods after the first. Power
is the supply's average over two fb periods and excludes the charge that the in and p0 drivers put into the clock
inputs. The high share is the time from each fb rise to its fall over the fb period, at half the supply. The dip is
the lowest fb level while it is high and the bump the highest while it is low, both away from its edges.

.. list-table:: Each ratio at N x 250 MHz
   :header-rows: 1

   * - corner
     - N
     - in (GHz)
     - count
     - first fb edge (in edges)
     - in to fb (ps)
     - high share (%)
     - power (uW)
     - fb while high, lowest (mV)
     - CPU (s)
   * - tt
     - 8
     - 2
     - N
     - 8
     - 18.5
     - 50.1
     - 8.5
     - 605
     - 102
   * - tt
     - 9
     - 2.25
     - N
     - 9
     - 18.5
     - 50.3
     - 9.6
     - 605
     - 98
   * - tt
     - 10
     - 2.5
     - N
     - 10
     - 18.4
     - 50.1
     - 9.9
     - 605
     - 100
   * - tt
     - 11
     - 2.75
     - N
     - 11
     - 18.4
     - 50.3
     - 11.1
     - 605
     - 86
   * - tt
     - 12
     - 3
     - N
     - 12
     - 18.4
     - 50.1
     - 11.9
     - 605
     - 83
   * - tt
     - 13
     - 3.25
     - N
     - 13
     - 18.4
     - 50.3
     - 13.1
     - 606
     - 89
   * - tt
     - 14
     - 3.5
     - N
     - 14
     - 18.4
     - 50.1
     - 13.4
     - 606
     - 88
   * - tt
     - 15
     - 3.75
     - N
     - 15
     - 18.4
     - 50.3
     - 14.8
     - 606
     - 67
   * - tt
     - 16
     - 4
     - N
     - 16
     - 18.4
     - 50.1
     - 15.9
     - 606
     - 107
   * - ss
     - 8
     - 2
     - N
     - 8
     - 24.7
     - 50.1
     - 7.9
     - 565
     - 81
   * - ss
     - 9
     - 2.25
     - N
     - 9
     - 24.7
     - 50.3
     - 8.8
     - 565
     - 98
   * - ss
     - 10
     - 2.5
     - N
     - 10
     - 24.7
     - 50.1
     - 9.1
     - 565
     - 90
   * - ss
     - 11
     - 2.75
     - N
     - 11
     - 24.7
     - 50.3
     - 10.2
     - 566
     - 88
   * - ss
     - 12
     - 3
     - N
     - 12
     - 24.7
     - 50.1
     - 10.9
     - 566
     - 103
   * - ss
     - 13
     - 3.25
     - N
     - 13
     - 24.6
     - 50.3
     - 12.0
     - 566
     - 102
   * - ss
     - 14
     - 3.5
     - N
     - 14
     - 24.6
     - 50.1
     - 12.3
     - 566
     - 83
   * - ss
     - 15
     - 3.75
     - N
     - 15
     - 24.6
     - 50.3
     - 13.5
     - 566
     - 68
   * - ss
     - 16
     - 4
     - N
     - 16
     - 24.6
     - 50.1
     - 14.5
     - 567
     - 69
   * - ff
     - 8
     - 2
     - N
     - 8
     - 13.9
     - 50.1
     - 9.8
     - 643
     - 74
   * - ff
     - 9
     - 2.25
     - N
     - 9
     - 13.9
     - 50.2
     - 11.1
     - 643
     - 71
   * - ff
     - 10
     - 2.5
     - N
     - 10
     - 13.9
     - 50.1
     - 11.4
     - 643
     - 78
   * - ff
     - 11
     - 2.75
     - N
     - 11
     - 13.8
     - 50.2
     - 12.9
     - 644
     - 82
   * - ff
     - 12
     - 3
     - N
     - 12
     - 13.8
     - 50.1
     - 13.8
     - 644
     - 82
   * - ff
     - 13
     - 3.25
     - N
     - 13
     - 13.8
     - 50.2
     - 15.2
     - 644
     - 67
   * - ff
     - 14
     - 3.5
     - N
     - 14
     - 13.8
     - 50.1
     - 15.6
     - 643
     - 71
   * - ff
     - 15
     - 3.75
     - N
     - 15
     - 13.8
     - 50.2
     - 17.2
     - 644
     - 77
   * - ff
     - 16
     - 4
     - N
     - 16
     - 13.8
     - 50.1
     - 18.5
     - 644
     - 87

Every run counts N in each of its three fb periods and gives the first fb edge at the N-th in edge after restart.
fb is high for floor(N/2) rising edges of in at every ratio and corner; at an odd ratio it falls on
the falling edge of in that follows, 30 ps after it at tt and N = 9. The high share is 50.1% at even ratios and
50.2 to 50.3% at odd ones, the fall's clock-to-output delay being a little longer than the rise's. The delay from
in to fb's rise is 18.4 ps at tt, 24.6 ps at ss and 13.9 ps at ff, within 0.1 ps over the ratios.

.. list-table:: ckd, p0 divided by 2, at N = 16 and 4 GHz and at the ring's highest frequency
   :header-rows: 1

   * - corner
     - temperature (C)
     - ckd ratio
     - p0 to ckd at 4 GHz (ps)
     - p0 to ckd at the ring's highest (ps)
     - in to fb at 4 GHz (ps)
     - power at 4 GHz (uW)
     - p0 load (fF)
     - run folder under build/dev/circuit/runs/divider_final
   * - tt
     - 25
     - 2
     - 18.5
     - 17.5
     - 18.4
     - 15.3
     - 0.32
     - tt_t25
   * - ss
     - 125
     - 2
     - 24.7
     - 24.4
     - 24.6
     - 14.0
     - 0.29
     - ss_t125
   * - ss
     - -40
     - 2
     - 22.2
     - 21.2
     - 22.1
     - 12.4
     - 0.28
     - ss_t-40
   * - ff
     - -40
     - 2
     - 13.9
     - 12.8
     - 13.8
     - 17.8
     - 0.36
     - ff_t-40
   * - ff
     - 125
     - 2
     - 15.4
     - 14.7
     - 15.3
     - 20.6
     - 0.37
     - ff_t125

ckd rises one clock-to-output delay after p0, 18.5 ps at tt and 4 GHz, where the divide-by-4 gave 32.2 ps
through two flip-flops. Every run divides p0 by exactly 2 and counts N = 16 in each fb period. Power at 4 GHz and
N = 16 is 15.3 uW at tt, against 15.9 uW with the divide-by-4: one flip-flop fewer, and the one left toggles at
p0's rate. The p0 load is unchanged at 0.3 fF, since p0 still clocks one flip-flop.

.. list-table:: Highest input frequency, N = 15 at 1.0, 1.3 and 1.6 times the ring's highest, and N = 16 at the ring's highest
   :header-rows: 1

   * - corner
     - temperature (C)
     - ring's highest (GHz)
     - N = 15 works up to (GHz)
     - first failing (GHz) and how
     - N = 16 at the ring's highest
     - CPU (s)
   * - tt
     - 25
     - 7.72
     - 12.36, the last step
     - none
     - works, in to fb 17.4 ps, high 50.1%
     - 189
   * - ss
     - 125
     - 5.15
     - 8.24, the last step
     - none
     - works, in to fb 24.4 ps, high 50.1%
     - 330
   * - ss
     - -40
     - 6.44
     - 10.30, the last step
     - none
     - works, in to fb 21.1 ps, high 50.2%
     - 286
   * - ff
     - -40
     - 11.10
     - 14.42
     - 17.75: only 0 fb rising edges after restart
     - works, in to fb 12.7 ps, high 50.2%
     - 194
   * - ff
     - 125
     - 8.80
     - 14.08, the last step
     - none
     - works, in to fb 14.6 ps, high 50.1%
     - 327

The ring's highest frequency is band 63 with all fine ones, from the dco page's runs of the same folder name under
build/dev/circuit/runs/dco_final, with the fine unit as it is now. The highest working frequency is the last one at
which every count, the high time, the first edge after restart and the ckd ratio are right. Each corner works up to
1.6 times the ring's highest, except ff at -40 C, which works at 1.3 times (14.4 GHz) and fails at 1.6 times
(17.8 GHz), where fb never rises, as the counter did at tt and 14 GHz before this change. ckd divides by 2 in every
working run, so the toggle on p0 is not the limit.

At tt and 4 GHz, N = 16, the 20% to 80% rise of fb into 1 fF takes 12.2 ps and the fall 26.7 ps, and fb is high for
2.004 ns (build/dev/divider/runs). While high, fb dips at each rising in edge to 607 mV at tt, 566 mV at ss and
643 mV at ff, about 95 mV below the supply and at least 0.23 V above half of it; while low it stays below 14 mV at
every corner (build/dev/circuit/runs/divider_final, 4 GHz). The clock inputs load their drivers with 2.7 fF on in
and 0.32 fF on p0 at tt, 2.4 and 0.29 fF at ss, and 3.1 and 0.36 fF at ff, read from the average magnitude of each
source's current (the same folder, at 125 C for ss and -40 C for ff).

A sweep of restart's fall against in, at tt, 6 GHz and N = 8, gave the first fb edge at edge 8 when restart fell
5.2 ps or more before an in edge, and at edge 9 when it fell 1.9 ps before one. That sweep was made on the divider
before this change, whose restart synchroniser is unchanged; it has not been repeated.

Each run takes 40 to 107 CPU seconds of ngspice on one thread; the 27 ratio runs took 2290 CPU seconds in all.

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

The first version of the half count gave an odd ratio's extra count to the high half, so fb was high for (N + 1)/2
periods of in, 55.6% of the period at N = 9 (run at tt, 2.25 GHz). At N = 9 and 4 ns, that leaves 1.78 ns low, so a
late fb would have wrapped 0.2 ns sooner than at even ratios. The pull-down on the fall of in now takes half a
period off the high half, and fb is high for N/2 periods at every ratio.

That pull-down first had the inverted in on the transistor next to fb. Its gate-to-drain charge lifted the
floating fb by 93 mV after each falling edge at tt, 4 GHz. The stack now has the static decode next to fb and the
inverted in next to ground, and fb stays below 11 mV while low.
