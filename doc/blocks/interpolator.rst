Interpolator
============

The interpolator is one constant-slope unit cell after the half-cell of the
first reference document (A 0.5GHz 0.35mW LDO-Powered Constant-Slope Phase
Interpolator with 0.22% INL, Section II). Its output rises once per ring
period, delayed from the rise of a by a time that grows linearly with the
start voltage. The subcircuit is ``interpolator`` in ``spice/interpolator.sp``
with the half-cell ``interpolator_half``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - a, ar
     - in
     - Phases k and k+2 from the phase mux, for half-cell A
   * - b, br
     - in
     - Phases k+3 and k+5 from the phase mux, for half-cell B
   * - vstart
     - in
     - Start voltage from the regulator, 0.30 to 0.55 V at 0.7 V
   * - trim0 to trim5
     - in
     - Binary slope code, a larger code adds capacitance and lowers the slope
   * - rst_n
     - in
     - Low holds the toggle flip-flop and out low
   * - out
     - out
     - Interpolated clock for the divider, one rising edge per ring period
   * - vdd, vss
     - supply
     - 0.7 V

Half-cell
---------

A NOR of the two phases gives the precharge signal, high while both are low,
and an inverter gives its complement. While precharge is high a transmission
gate of 12 fins on each side charges the ramp node to vstart. The NMOS side
carries the low taps and the PMOS side the high taps. When the first phase
rises the precharge ends and the same edge turns on the discharge switch,
which connects the ramp to a current source of 6 fins. The rise of the second
phase empties the ramp through a reset device.

The current source is mirrored from a 16 kOhm resistor into a diode of 2 fins,
which sets about 20 uA and gives about 60 uA in each half-cell. The bias node
carries 20 fF against drain kicks.

The slope capacitance is the ramp node's own capacitance plus a binary bank of
0.8 fF to 25.6 fF. Each bank capacitor is switched at its bottom plate by a
PMOS to vdd sized at 0.8 fF per fin, so the switch sees no signal swing and
its resistance is the same for every tap. An open switch leaves its
capacitor in series with the small plate node, so the least slope capacitance
is the ramp node's parasitics alone. The trim bits enter through kit
inverters, whose outputs drive the PMOS gates directly.

The threshold detector is an inverter with a weak PMOS and a strong NMOS,
tripping near 0.24 V, below the lowest tap. The precharge signal holds its
output low through a series PMOS and a parallel NMOS. Every precharge
therefore gives one full clock pulse, even at tap 0 where the ramp starts only
60 mV above the trip.

Output
------

Half-cell A clocks a kit toggle flip-flop with reset (DFFASRHQNx1). Half-cell
B clocks a plain kit flip-flop that copies A's state, and an XNOR of the two
gives out. After a fire of A the two flops differ in the sense that makes out
high, and after a fire of B they agree and out is low. Out therefore rises on
A's fire from any starting state, and a lost or extra fire of either half-cell
disturbs one edge but cannot invert out for good.

rst_n enters through a kit inverter and a kit flip-flop clocked on the rise of
br, which releases the toggle flip-flop's reset between the fires of B and A.
While rst_n is low out stays low.

Device sizes
------------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - Precharge gate, each side
     - 12 fins slvt
     - About 0.6 kOhm, settles the ramp within the 60-degree precharge
   * - Current source
     - 6 fins lvt
     - About 60 uA, mirror ratio 3
   * - Discharge switch
     - 4 fins lvt
     - 80 mV drop at 60 uA keeps the source in saturation
   * - Bank switches
     - 1 to 32 fins lvt
     - 0.8 fF per fin, 6 ps with the capacitor
   * - Detector
     - 1 fin rvt up, 2 fins slvt down
     - Trip near 0.24 V, 30 mV out at 0.30 V in

Results
-------

All figures are from the schematic, deck ``benches/interpolator_tb.sp`` run by
``run``, ``delay`` and ``trim_preset`` in
``python/pyrstep/blocks/interpolator.py``, with the phase mux in front at
phase 0. The deck drives six ring phases from pulse sources with 15 ps edges
through 300 Ohm. vstart comes from a source through 20 Ohm with 300 fF on the
node. out drives a kit INVx1 as the divider's input. Each delay is the mean of
four periods after the reset release, from the rise of p0 to the rise of out.

.. list-table::
   :header-rows: 1

   * - Figure, 4.0 GHz, tt
     - Value
   * - Slope code from ``trim_preset``
     - 9, that is 9 codes above the bottom and 54 below the top
   * - Delay at tap 0 (0.30 V), code 9
     - 152.0 ps
   * - Delay at tap 16 (0.55 V), code 9
     - 192.7 ps
   * - Span against the sextant of 41.7 ps
     - 40.7 ps, error -0.95 ps
   * - Slope
     - 6.1 V/ns
   * - Spacing of out's rising edges
     - 247.7 and 252.3 ps, alternating
   * - Power from vdd, mux and interpolator
     - 104.5 uW at tap 0, 104.8 uW at tap 16
   * - Current from vstart
     - 24.8 uA at tap 0, 42.5 uA at tap 16
   * - Devices, kit cells included
     - 148, of which 81 in three kit flops
   * - CPU time
     - about 95 s a run, 1113 s for the 12 runs of ``trim_preset``

The bank's ends were checked at the corners that bound it.

.. list-table::
   :header-rows: 1

   * - Run
     - Delay at tap 0
     - Delay at tap 16
     - Span
     - Needed
   * - ss, 4.0 GHz, code 0
     - 189.9 ps
     - 204.6 ps
     - 14.7 ps
     - at most 41.7 ps
   * - ff, 2.0 GHz, code 63
     - 157.6 ps
     - 285.6 ps
     - 128.0 ps
     - at least 83.3 ps

The taps in these runs were scaled with the corner's supply. The span grows
with the code by about 2.4 ps a code near code 9 at 4.0 GHz, so the least
slope capacitance, parasitics included, is about 8 units of 0.8 fF and the
bank spans about 8.9 to 1. The span bends over above about code 12 at
4.0 GHz, where the crossing at tap 16 comes near the end of the 83 ps
discharge phase. The search stays monotonic, and the trimmed code always places
tap 16 a sextant after tap 0, inside the 120-degree discharge.

At 2.0 GHz and the typical corner a single code was run rather than the
search. Code 27 gave 178.9 ps at tap 0 and 281.5 ps at tap 16, a span of
102.6 ps against a sextant of 83.3 ps and a slope of 2.4 V/ns, so the trimmed
code there lies near 20. Each run took about 160 s of CPU time.

Power was 90 uW (ss, 4.0 GHz), 73 uW (ff, 2.0 GHz) and 59 uW (tt, 2.0 GHz).

Limitations
-----------

Out's period alternates by 4.6 ps at 4.0 GHz. The toggle flip-flop's output
rises and falls on alternate fires, and the flop and the XNOR have different
delays for the two directions. With an odd divide ratio fb then alternates
between the two, a 2.3 ps error that the TDC sees at half the reference rate.

The delay from p(k) to out is 150 to 190 ps at 4.0 GHz, of which about 60 ps
is the kit flop. It is a common offset of every code and moves with corner and
supply.

The three kit flops hold 81 of the 148 devices. With the mux the two blocks
hold 384 devices, against a target of about 150.

Precharge settling to 1 mV was not measured on the final netlist. An
incomplete precharge scales every tap by the same factor, so the slope trim
absorbs it, and only the switch's change of resistance across the window
reaches the INL. The search at 2.0 GHz, the search at the ss and ff corners, and INL over the
32 codes were not run.

Design failures
---------------

A detector inverter with a strong PMOS tripped near 0.40 V, above the lowest
tap. The sizes were swapped to a weak rvt PMOS and a strong slvt NMOS.

At tap 0 the ramp rose only 55 mV above the trip during the short precharge,
and the detector output fell to 0.1 to 0.2 V for about 30 ps. Half-cell B's
kit flop missed those pulses and out ran at half rate. The precharge signal
now holds the detector output low through a series PMOS and a parallel NMOS.

With two toggle flip-flops and an XOR, out's polarity depended on which
half-cell fired first after reset. Half-cell B's flop now copies A's state and
the XOR became an XNOR, so out rises on A's fire from any state.

The first bank of 0.4 fF units spanned 3.65 to 1 at 4.0 GHz, tt, which would
not have reached 2.0 GHz at ff. The unit was doubled and the fixed capacitor
of 2 fF removed.

The deck had no operating point with the kit flops, as for the phase mux. The
deck starts from a supply ramp with ``uic``.
