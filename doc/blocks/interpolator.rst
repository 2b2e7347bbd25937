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

Half-cell A and half-cell B each drive a two-inverter clock buffer (1 fin,
then 3 fins up and 2 down), which turns the detector's slow rise into a sharp
clock edge. Buffer A clocks the toggle flip-flop ``interpolator_toggle``,
whose complement is fed back to its input. Buffer B clocks a plain flip-flop
``interpolator_flop`` that copies the toggle's state. An XNOR of the two gives
out. After a fire of A the two flops agree in the sense that makes out high,
and after a fire of B they differ and out is low. Out therefore rises on A's
fire from any starting state, and a lost or extra fire of either half-cell
disturbs one edge but cannot invert out for good.

Both flip-flops are true single-phase clock (TSPC) stages of nine devices. The
output is the complement of the input at the clock's rise. A weak keeper
(two stacked 1-fin rvt PMOS) holds the dynamic node through a clock-high time
of up to 280 degrees at 2.0 GHz. The toggle adds a hold input: while hold is
high a 1-fin NMOS pulls the dynamic node low and a series PMOS cuts its
precharge, so the toggle's output is held high with no device in its timed
pull-down path.

The XNOR is an AOI22 of the two flop outputs and their complements, followed
by an inverter of 4 fins up and 3 down that drives the divider's clock pins.
Each rise of out is two stages after the toggle's clock in both directions
of the toggle: a rising toggle output (precharged node falls, output PMOS
rises) pulls the AOI low through the true pair, and a falling toggle output
(series NMOS, then a 1-fin-up inverter) pulls it low through the complement
pair. Both paths pass NMOS, PMOS, NMOS and PMOS in that order, so they track
over corners. The 1-fin PMOS of the complement inverter matches the two
delays; with 2 fins out's rising-edge spacings were 245.0 and 255.7 ps at
4.0 GHz, tt, and with 1 fin 248.4 and 252.3 ps.

rst_n enters through two kit inverters and a third TSPC flop clocked on the
rise of br (300 degrees after the rise of phase k). Its output is the hold
input of the toggle, high while rst_n is low. The release therefore lands
after B's fire (which comes at most 120 degrees after the rise of phase
k+3, 300 degrees in all) and before A's next fire, so after every release
the first fire is A's and out's first rise follows it. While rst_n is low the
toggle stays high, B's fires keep out low and out does not move.

The release flop holds its output low once rst_n is high, which is the state
in which a TSPC stage shows no output dip at its clock edge. While rst_n is
low its output dips for a few ps at each rise of br. The toggle's clock does
not rise then (A fires 60 degrees or more later), so the dip cannot toggle it.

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
   * - Clock buffer
     - 1 fin, then 3 fins up and 2 down
     - Light load on the detector, sharp edge into 8 fins of flop clock
   * - Flop evaluate pair
     - 3 fins lvt each
     - Beats the keeper; with 2 fins the toggle's rise took 25 ps
   * - Flop keeper
     - two 1-fin rvt PMOS in series
     - A third of the evaluate pair, holds the node through a long clock high
   * - Toggle output PMOS
     - 3 fins lvt
     - The timed rise into the XNOR and two flop inputs
   * - Toggle hold devices
     - 1 fin down, 2 fins in series with the precharge
     - Hold is not timed; the series PMOS keeps the precharge fast
   * - XNOR complement inverters
     - 1 fin up, 1 fin down
     - Matches the two directions of the toggle (see Output)
   * - AOI22
     - 2 fins each
     - Two-high stacks into the output inverter
   * - Output inverter
     - 4 fins up, 3 fins down
     - Drives the divider's five clock pins

The interpolator holds 100 transistors of its own and eight kit inverters on
its static inputs (trim and rst_n). The first version held 148 devices, 81
of them in three extracted kit flip-flops, with an extracted kit XNOR.

Results
-------

All figures are from the schematic. Benches: ``benches/interpolator_tb.sp``
(six ring phases from pulse sources with 15 ps edges through 300 Ohm, the
phase mux at phase 0, vstart from a source through 20 Ohm with 300 fF, out
loaded by the divider at a ratio of 16) and ``benches/interpolator_reset_tb.sp``
(phases k, k+2, k+3 and k+5 straight from pulse sources through 300 Ohm, out
loaded by 2 fF). The runs are made by ``run``, ``trim_fit`` and ``reset_case``
in ``python/pyrstep/blocks/interpolator.py``. The taps were the nominal 0.30
and 0.55 V scaled with the corner's supply, not the regulator's block run.
The phase mux in these runs was the version under redesign at the time, with
its own flip-flops.

Slope trim and code-0 delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run: ``trim_fit`` at 4.0 GHz, phase 0, codes 4 and 12, then tap 0 and tap 16
at the fitted code; schematic. The code-0 delay runs from the rise of p0 to
out's rise at the divider's input, tap 0, the fitted code, averaged over four
periods after the reset release.

.. list-table::
   :header-rows: 1

   * - Figure, 4.0 GHz
     - tt
     - ss
     - ff
   * - Slope code (exact)
     - 10 (9.58)
     - 8 (8.44)
     - 13 (12.91)
   * - Span per code near the fit
     - 3.07 ps
     - 2.52 ps
     - 2.47 ps
   * - Code-0 delay, p0 rise to out rise
     - 105.5 ps
     - 132.2 ps
     - 83.9 ps
   * - Alternation of that delay (peak to peak)
     - 2.0 ps
     - 1.8 ps
     - 2.0 ps
   * - Delay at tap 16, same code
     - 149.2 ps
     - 175.9 ps
     - 125.6 ps
   * - Span against the sextant of 41.7 ps
     - +2.1 ps
     - +2.1 ps
     - +0.1 ps
   * - Maximum time step
     - 5 ps
     - 5 ps
     - 3 ps
   * - CPU time, six runs
     - 158 s
     - 143 s
     - 307 s

In the same bench at tt, code 9 and tap 0, the first version's kit flip-flops
and kit XNOR gave 162.9 ps from p0 to out, and the new flip-flops 104.1 to
105.7 ps: the flops and gate save about 58 ps.

The first fit used codes 16 and 40. At 4.0 GHz the tap-16 crossing at those
codes comes after the rise of phase k+2, whose reset device then ends the
discharge, so the span grows by 1.0 ps a code instead of about 3 and the fit
gave code 4 at tt where the spans place 10. Codes 4 and 12 keep both runs
inside the discharge phase at every corner at 4.0 GHz.

Reset release
~~~~~~~~~~~~~

Run: ``reset_case``, rst_n released at the middle of each sextant after the
rise of a (six runs), tap 16 and code 9, where B's fire comes nearest the
release edge; schematic, maximum step 4 ps. Each run checks that out did not
rise in the two periods before the release, that out's first rise after it
follows a fire of A (the latest fire before it, within half a period), that
the toggle changes before the follower, and takes out's steady phase as the
mean delay from a to out over its last four rises.

.. list-table::
   :header-rows: 1

   * - Corner, frequency
     - A first, out held, all six
     - Steady phase from a
     - Spread over the six
     - A's fire to out
     - CPU time, six runs
   * - tt, 4.0 GHz
     - yes
     - 131.10 ps
     - 0.003 ps
     - 46.5 ps
     - 43 s
   * - ss, 4.0 GHz
     - yes
     - 161.12 ps
     - 0.024 ps
     - 61.9 ps
     - 36 s
   * - ff, 4.0 GHz
     - yes
     - 100.24 ps
     - 0.001 ps
     - 35.3 ps
     - 40 s
   * - tt, 2.0 GHz
     - yes
     - 133.70 ps
     - 0.003 ps
     - 46.8 ps
     - 61 s
   * - ss, 2.0 GHz
     - yes
     - 179.18 ps
     - 0.000 ps
     - 63.3 ps
     - 63 s
   * - ff, 2.0 GHz
     - yes
     - 100.98 ps
     - 0.000 ps
     - 35.8 ps
     - 51 s

A's fire is taken at the detector output's half-supply crossing, which
comes late on its slow rise; the clock buffer, flop and XNOR then take the
rest.

At tap 0 and code 0, the start-up setting, two releases (first and fourth
sextant) also passed at 6.0 GHz on ff (steady phase 60.9 ps, 7 s) and at
5.0 GHz on ss (103.9 ps, 9 s), so the flops follow the ring above its
highest band at both corners.

Simulation cost
~~~~~~~~~~~~~~~

Run: tt, 4.0 GHz, code 9, tap 0; schematic; the machine was loaded with
about 9 processes on 8 cores, so the times compare with each other only.

.. list-table::
   :header-rows: 1

   * - Deck and netlist
     - Maximum step
     - CPU time
     - CPU seconds a simulated ns
   * - interpolator bench, first version (kit flops)
     - 1 ps
     - 115.9 s
     - 52.7
   * - interpolator bench, first version (kit flops)
     - 2 ps
     - 77.9 s
     - 35.4
   * - interpolator bench, first version (kit flops)
     - 5 ps
     - 37.1 s
     - 16.9
   * - interpolator bench, own flops
     - 3 ps
     - 51.3 s
     - 23.3
   * - interpolator bench, own flops
     - 5 ps
     - 30.3 s
     - 13.8
   * - reset bench, own flops
     - 4 ps
     - 8.6 s
     - 3.2
   * - reset bench, own flops
     - 5 ps
     - 8.4 s
     - 3.1
   * - reset bench, first version (kit flops)
     - 1 ps and 5 ps
     - stopped after 140 and 152 s
     - reached 0.28 and 0.30 ns of 2.7 ns, over 500

The interpolator bench also carries the phase mux and the divider, which
set most of its cost once the kit flops are gone. At 5 ps the delay reads
about 1 ps longer than at 2 ps (103.7 against 102.6 ps at tt).

Limitations
-----------

The maximum time step that converges is 5 ps at tt and ss and 3 ps at ff.
At ff both decks abort with 'timestep too small' at 5 and 4 ps (the reset
bench runs at 4 ps), at the first rise of br after the supply ramp in the
interpolator bench and at the fire of B in the reset bench at 2.0 GHz; the
cause was not found. The interpolator bench's default step is therefore
3 ps.

Out's rising-edge spacing alternates by about 4 ps at 4.0 GHz (248.4 and
252.3 ps at tt; twice the code-0 delay's peak to peak above), against 4.6 ps
in the first version. The toggle's two directions reach out through matched
but not equal paths, and with an odd divide ratio fb alternates by about
2 ps.

The delay from p(k) to out is 84 to 132 ps over corners at code 0, and is a
common offset of every code that moves with corner and supply.

Precharge settling to 1 mV was not measured on the final netlist. An
incomplete precharge scales every tap by the same factor, so the slope trim
absorbs it, and only the switch's change of resistance across the window
reaches the INL. The trim at 2.0 GHz and INL over the 32 codes were not run
with the new flip-flops.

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

The kit flip-flops cost 56 to 64 ps of the delay and most of the simulation
time. They were replaced by the block's own TSPC flip-flops and an AOI22
XNOR.

The first own toggle had a 2-fin evaluate pair against a 1-fin rvt keeper;
its output rose 25 ps after the clock and fell in 8 ps, so out's period
alternated by 32 ps. The evaluate pair went to 3 fins, the keeper to two
devices in series, and the XNOR takes the toggle's complement through an
inverter, so both directions pass two stages.

A release flop whose output is high in normal running dips at every clock
edge, which would have pulsed the toggle's hold. The release flop's output
is therefore active high (hold), low in normal running.

The decks have no operating point with TSPC flops. They start from a supply
ramp with ``uic``.
