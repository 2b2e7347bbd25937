start_reg
=========

The start-voltage regulator supplies vstart, the voltage to which the interpolator's half-cells precharge their
output capacitors. It follows the low-dropout regulator of the reference document on the constant-slope
interpolator (Section II), with the tap selection moved from the feedback divider to the reference.

Circuit
-------

A resistor string across the supply carries 10 uA and gives 17 taps. Tap 0 sits at 0.30/0.70 of vdd and tap 16 at
0.55/0.70 of vdd, so the window scales with the supply and the slope trim absorbs the change. A four-level tree of
single-fin PMOS switches selects taps 0 to 15 from tap[3:0]. A last pair of switches selects tap 16 whenever tap4
is set, so codes 16 to 31 all give tap 16. The selected tap is the reference of a unity-gain loop that holds vstart
at the tap voltage.

The first stage of the error amplifier is an NMOS pair in weak inversion with diode-connected PMOS loads. The
second stage mirrors both load currents into the gate node, where a two-fin PMOS diode mirrors the net current
into the 32-fin PMOS pass device at a ratio of 16. Every internal node is a diode node, so the output node with its
1 pF decoupling capacitor is the single dominant pole and no compensation capacitor is needed. An 80 uA NMOS sink
on vstart lets a falling step slew at 80 mV/ns. The amplifier and the sink together take 30 uA plus the 80 uA
that the pass device carries.

When en is low the bias current is switched off, the gate node is pulled to vdd and vstart is pulled to vss. The
resistor string still draws 10 uA.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - tap0 .. tap4
     - in
     - tap code, LSB first. Codes 0 to 16 select that tap and codes 17 to 31 select tap 16.
   * - en
     - in
     - high to run. Low turns the regulator off with vstart low.
   * - vstart
     - out
     - start voltage for the interpolator's precharge paths.
   * - vdd, vss
     - supply
     - 0.7 V nominal.

Every control input enters through a kit inverter, and a second inverter gives the true polarity.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - string
     - 30 k, 16 x 1.5625 k, 15 k
     - 10 uA, 15.6 mV a tap at 0.7 V
   * - tree switches (32)
     - pmos_slvt, 1 fin
     - they drive only a gate. PMOS conducts better than NMOS over 0.30 to 0.55 V.
   * - input pair
     - nmos_slvt, 8 fins each, 10 uA tail
     - weak inversion keeps the tail near 0.1 V at tap 0
   * - first-stage loads
     - pmos_slvt, 4 fins each
     - their low drop keeps the input pair saturated at tap 16
   * - gate diode
     - pmos_slvt, 2 fins, 5 uA
     - sets the pass current through the 16:1 mirror
   * - pass device
     - pmos_slvt, 32 fins, 80 uA
     - weak inversion holds loop gain at 0.15 V dropout
   * - sink
     - nmos_slvt, 16 fins, 80 uA
     - slews a full-window falling step in about 3 ns
   * - decoupling capacitor
     - 1 pF
     - a 1 fC precharge moves vstart by about 1 mV

The block holds 49 transistors, 12 kit inverters (24 transistors), 19 resistors and the decoupling capacitor, with
the wiring capacitance on each local net.

Bench
-----

benches/start_reg_tb.sp runs one transient. It steps the tap code through 0 to 16 for 6 ns each, then makes a
full-window step to tap 0 at 102 ns and back to tap 16 at 117 ns, and ends on code 31. The code inputs are driven
through 200 ohm with 20 ps edges. The load is an estimate of the interpolator's two precharge paths at 4 GHz. Each
half-cell is 5 fF, pulled 0.2 V below vstart between precharges and recharged through a 4-fin PMOS switch while a
and ar are both low, and the two half-cells run half a ring period apart. The final capacitor value is the
interpolator's.

The deck uses ngspice's Sparse 1.3 solver rather than KLU, because KLU finds no operating point at ss and -40 C
(see Design failures). The run time is the same with either solver.

python/pyrstep/blocks/start_reg.py reads the deck's results. taps() returns the 17 settled tap voltages, each the
mean of vstart over 2.5 ns at the end of its step. settle() returns the later of the two full-window settling times
to 1 mV, judged on vstart averaged over one ring period so that the precharge ripple is not counted, together with
the peak-to-peak ripple and the supply power at settled tap 0 and tap 16, the worse of each. The power includes the
charge delivered to the load. A record in which the supply power is not positive in one of the two windows, as a reversed
current sign would give, is refused with an error.

Results
-------

Figures are from the schematic, deck benches/start_reg_tb.sp, without mismatch. Tap INL is the largest deviation
from the line through tap 0 and tap 16.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 0.7 V, 25 C
     - ss, 0.665 V, 125 C
     - ff, 0.735 V, -40 C
   * - tap 0
     - 0.3045 V
     - 0.2922 V
     - 0.3203 V
   * - tap 8
     - 0.4272 V
     - 0.4078 V
     - 0.4494 V
   * - tap 16
     - 0.5476 V
     - 0.5184 V
     - 0.5772 V
   * - code 31
     - 0.5476 V
     - 0.5184 V
     - 0.5772 V
   * - mean tap step
     - 15.19 mV
     - 14.14 mV
     - 16.06 mV
   * - tap steps, least and most
     - 14.66 and 15.45 mV
     - 13.03 and 14.61 mV
     - 15.78 and 16.19 mV
   * - tap INL
     - 1.2 mV
     - 2.7 mV
     - 0.7 mV
   * - settling, 16 to 0
     - 3.55 ns
     - 5.03 ns
     - 2.53 ns
   * - settling, 0 to 16
     - 2.67 ns
     - 4.29 ns
     - 1.72 ns
   * - ripple, peak to peak
     - 0.77 mV
     - 0.63 mV
     - 0.91 mV
   * - supply power
     - 98 uW
     - 77 uW
     - 129 uW
   * - run time, one thread
     - 111 s
     - 107 s
     - 117 s

Each corner was also run at -40, 25 and 125 C with its own supply, rfac and cfac: schematic, deck
benches/start_reg_tb.sp with the Sparse solver, one run a case, without mismatch. Settling is to 1 mV, ripple is
peak to peak and power is the worse of settled tap 0 and tap 16.

.. list-table::
   :header-rows: 1

   * - Corner, supply, temperature
     - tap 0
     - tap 16
     - settling, 16 to 0
     - settling, 0 to 16
     - ripple
     - supply power
     - run time, one thread
   * - tt, 0.70 V, -40 C
     - 0.3024 V
     - 0.5470 V
     - 3.46 ns
     - 2.43 ns
     - 0.80 mV
     - 96 uW
     - 121 s
   * - tt, 0.70 V, 25 C
     - 0.3045 V
     - 0.5476 V
     - 3.55 ns
     - 2.67 ns
     - 0.77 mV
     - 98 uW
     - 115 s
   * - tt, 0.70 V, 125 C
     - 0.3108 V
     - 0.5501 V
     - 3.72 ns
     - 3.06 ns
     - 0.75 mV
     - 102 uW
     - 95 s
   * - ss, 0.665 V, -40 C
     - 0.2843 V
     - 0.5169 V
     - 4.71 ns
     - 3.41 ns
     - 0.69 mV
     - 72 uW
     - 113 s
   * - ss, 0.665 V, 25 C
     - 0.2862 V
     - 0.5169 V
     - 4.83 ns
     - 3.76 ns
     - 0.67 mV
     - 74 uW
     - 122 s
   * - ss, 0.665 V, 125 C
     - 0.2922 V
     - 0.5184 V
     - 5.03 ns
     - 4.29 ns
     - 0.63 mV
     - 77 uW
     - 100 s
   * - ff, 0.735 V, -40 C
     - 0.3203 V
     - 0.5772 V
     - 2.53 ns
     - 1.72 ns
     - 0.91 mV
     - 129 uW
     - 103 s
   * - ff, 0.735 V, 25 C
     - 0.3227 V
     - 0.5783 V
     - 2.61 ns
     - 1.89 ns
     - 0.89 mV
     - 131 uW
     - 110 s
   * - ff, 0.735 V, 125 C
     - 0.3293 V
     - 0.5816 V
     - 2.74 ns
     - 2.17 ns
     - 0.87 mV
     - 136 uW
     - 108 s

All tap voltages at tt, in volts, tap 0 to tap 16: 0.30449, 0.31994, 0.33533, 0.35068, 0.36601, 0.38133, 0.39663,
0.41191, 0.42719, 0.44244, 0.45766, 0.47286, 0.48800, 0.50308, 0.51808, 0.53294, 0.54760.

The taps sit 4.5 mV above the ideal value at tap 0 and 2.4 mV below it at tap 16 at tt, a gain error of 2.8% that
the slope trim absorbs. The remaining bow comes from the pass device nearing dropout at the top taps, and it is
largest at ss.

The step response at tt, vstart in volts against time after the code edge, is below. Neither step overshoots at any
of the three corners. The approach is the output pole alone, with the falling step limited first by the 80 uA sink.

.. list-table::
   :header-rows: 1

   * - Time
     - 0 ns
     - 0.5 ns
     - 1.0 ns
     - 1.5 ns
     - 2.0 ns
     - 2.5 ns
     - 3.0 ns
     - 4.0 ns
     - 6.0 ns
   * - 16 to 0
     - 0.5472
     - 0.5063
     - 0.4613
     - 0.4170
     - 0.3737
     - 0.3315
     - 0.3087
     - 0.3044
     - 0.3043
   * - 0 to 16
     - 0.3043
     - 0.4022
     - 0.4886
     - 0.5304
     - 0.5429
     - 0.5461
     - 0.5470
     - 0.5472
     - 0.5472

These samples are single points of the raw waveform, so they differ from the windowed tap means by the ripple.

A separate run at tt, with an 8 uA sink on vstart in place of the precharge load, checks the enable. With en low,
vstart sits 19 mV below vss, pulled by that ideal sink, and the block draws the 10 uA of the string. After en rises,
vstart comes within 3 mV of tap 8 in 2.7 ns.

Design failures
---------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause and fix
   * - The reference sat at 0.17 V and the code inverters could not reach the rails.
     - The tree switches were written with gate and source exchanged. The pin order is now drain, gate, source, bulk.
   * - vstart was 30 mV low at tap 16.
     - The feedback-side input device was in triode, because its drain sat only 0.09 V above the tail. The loads
       went to 4 fins and the input pair to 8 fins, which raises the drains and lowers the tail drop.
   * - vstart was 16 mV low at tap 16 with an 8-fin pass device.
     - At 10 uA a fin the pass device was in moderate inversion and lost its output resistance at 0.15 V dropout,
       so the loop gain fell to 14 dB. The pass device went to 32 fins with a 2-fin mirror diode.
   * - A stacked pair of pass devices made the error at tap 16 worse, 25 mV.
     - The stack needs more gate drive for the same current. A single device is kept.
   * - The bench found no operating point at ss and -40 C.
     - ngspice's KLU solver reported a singular matrix from the first iteration, and gmin stepping, source
       stepping and the transient start that follow it ended in NaN node voltages. It also reported a singular
       matrix at tt and -40 C, where gmin stepping recovered. The circuit has one state: the
       operating point moves smoothly from 25 C to -40 C, and start-ups from 0 V and from vstart at vdd settle to
       it within 1 uV. The bench now uses the Sparse 1.3 solver, which finds the point at all nine corner and
       temperature cases with no singular matrix and in the same run time.

Open points
-----------

The bench runs without mismatch. An input offset moves every tap by the same amount, so the slope trim and the
loop calibration absorb it. The load is an estimate until the interpolator's half-cell capacitor and precharge
swing are final.
