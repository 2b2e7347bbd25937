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

An 8-fin NMOS diode fed through 106 kOhm sets a 5 uA bias, the unit of every NMOS source. The first stage of the
error amplifier is a 16-fin NMOS pair in weak inversion on a 10 uA tail, with 8-fin diode-connected PMOS loads.
The second stage is a 3:2 stage. The reference-side load is mirrored at 3:1 into a 12-fin NMOS diode (15 uA), and
an equal 12-fin NMOS device sinks that current from the gate node. The feedback-side load is mirrored at 2:1 into
the gate node (10 uA). Both NMOS devices stand on degeneration resistors, 5 kOhm under the diode (75 mV) and
6.0 kOhm under the sink, whose larger value offsets the sink's higher drain voltage. The 5 uA difference flows in
an 8-fin PMOS diode, which mirrors it into the 128-fin PMOS pass device at a ratio of 16, 80 uA. With the pair
fully unbalanced the gate current can rise to six times its quiescent value, against four times with a 2:1
stage, and this is the reserve that holds regulation under threshold mismatch (see Mismatch).

Every internal node is a diode node, so the output node with its 1 pF decoupling capacitor is the single dominant
pole and no compensation capacitor is needed. A 128-fin NMOS sink on the bias, 80 uA, lets a falling step slew at
about 80 mV/ns. By design the amplifier takes 45 uA (bias 5, tail 10, diode branch 15, gate node 15) and the pass
device carries the 80 uA of the sink plus the load. An operating point at tt, 25 C, tap 0 with an 8 uA DC load
(schematic, development deck build/dev/start_reg_install/op_tt25) gives 4.8, 9.3, 15.9 and 14.6 uA in those
branches, 91 uA in the pass device and 145 uA from the supply.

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
   * - bias diode
     - nmos_slvt, 8 fins, 106 kOhm, 5 uA
     - unit of every NMOS source, large enough to match its mirrors
   * - tail
     - nmos_slvt, 16 fins, 10 uA
     - twice the bias
   * - input pair
     - nmos_slvt, 16 fins each
     - weak inversion, 8.8 mV offset sigma
   * - first-stage loads
     - pmos_slvt, 8 fins each
     - their low drop keeps the input pair saturated at tap 16
   * - reference mirror
     - pmos_slvt, 24 fins, 15 uA
     - three times the load, the 3 of the 3:2 stage
   * - source mirror
     - pmos_slvt, 16 fins, 10 uA
     - twice the load, the 2 of the 3:2 stage
   * - fold diode and sink
     - nmos_slvt, 12 fins each, over 5 kOhm and 6.0 kOhm
     - 75 mV of degeneration cuts the threshold offset of the mirror. The larger resistor offsets the sink's
       higher drain voltage.
   * - gate diode
     - pmos_slvt, 8 fins, 5 uA
     - sets the pass current through the 16:1 mirror
   * - pass device
     - pmos_slvt, 128 fins, 80 uA
     - 16 times the gate diode. Weak inversion holds loop gain at 0.15 V dropout.
   * - bleed
     - nmos_slvt, 128 fins, 80 uA
     - 16 times the bias, slews a full-window falling step in about 3 ns
   * - enable switches
     - bias switch pmos_slvt 2 fins, bias pull-down nmos_slvt 1 fin, gate pull-up pmos_slvt 1 fin, output
       pull-down nmos_slvt 2 fins
     - small drop at 5 uA; hold the sources off, the pass device off and vstart low when en is low
   * - decoupling capacitor
     - 1 pF
     - a 1 fC precharge moves vstart by about 1 mV

The block holds 49 transistors, 12 kit inverters (24 transistors), 21 resistors and the decoupling capacitor, with
the wiring capacitance on each local net, the two degeneration nodes included.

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

Figures are from the schematic, deck benches/start_reg_tb.sp, one run a case, without mismatch, read with taps()
and settle() of the block reader (development runs build/dev/start_reg_install/runs/CASE). The settling times both
ways are the reader's ring-period-mean settling to 1 mV for each step; settle() returns the later, the fall at
every case. Tap INL is the largest deviation from the line through tap 0 and tap 16.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 0.7 V, 25 C
     - ss, 0.665 V, 125 C
     - ff, 0.735 V, -40 C
   * - tap 0
     - 0.3040 V
     - 0.2933 V
     - 0.3192 V
   * - tap 8
     - 0.4265 V
     - 0.4093 V
     - 0.4479 V
   * - tap 16
     - 0.5489 V
     - 0.5244 V
     - 0.5765 V
   * - code 31
     - 0.5489 V
     - 0.5244 V
     - 0.5765 V
   * - mean tap step
     - 15.31 mV
     - 14.44 mV
     - 16.08 mV
   * - tap steps, least and most
     - 15.21 and 15.33 mV
     - 14.21 and 14.50 mV
     - 16.03 and 16.10 mV
   * - tap INL
     - 0.17 mV
     - 0.54 mV
     - 0.11 mV
   * - settling, 16 to 0
     - 3.25 ns
     - 3.92 ns
     - 2.55 ns
   * - settling, 0 to 16
     - 1.27 ns
     - 1.87 ns
     - 0.90 ns
   * - ripple, peak to peak
     - 0.77 mV
     - 0.63 mV
     - 0.91 mV
   * - supply power
     - 115 uW
     - 94 uW
     - 150 uW
   * - run time, one thread
     - 59 s
     - 56 s
     - 57 s

Each corner was also run at -40, 25 and 125 C with its own supply, rfac and cfac (cwire 0.15 fF at every case):
schematic, deck benches/start_reg_tb.sp with the Sparse solver, one run a case, without mismatch. Settling is to
1 mV, ripple is peak to peak and power is the worse of settled tap 0 and tap 16.

.. list-table::
   :header-rows: 1

   * - Corner, supply, temperature
     - tap 0
     - tap 8
     - tap 16
     - code 31
     - mean tap step
     - tap steps, least and most
     - tap INL
     - settling, 16 to 0
     - settling, 0 to 16
     - ripple
     - supply power
     - run time, one thread
   * - tt, 0.70 V, -40 C
     - 0.3021 V
     - 0.4247 V
     - 0.5474 V
     - 0.5474 V
     - 15.33 mV
     - 15.29 and 15.35 mV
     - 0.10 mV
     - 3.35 ns
     - 1.25 ns
     - 0.80 mV
     - 111 uW
     - 57 s
   * - tt, 0.70 V, 25 C
     - 0.3040 V
     - 0.4265 V
     - 0.5489 V
     - 0.5489 V
     - 15.31 mV
     - 15.21 and 15.33 mV
     - 0.17 mV
     - 3.25 ns
     - 1.27 ns
     - 0.77 mV
     - 115 uW
     - 59 s
   * - tt, 0.70 V, 125 C
     - 0.3109 V
     - 0.4329 V
     - 0.5543 V
     - 0.5543 V
     - 15.21 mV
     - 15.02 and 15.27 mV
     - 0.44 mV
     - 2.96 ns
     - 1.34 ns
     - 0.74 mV
     - 126 uW
     - 55 s
   * - ss, 0.665 V, -40 C
     - 0.2852 V
     - 0.4017 V
     - 0.5183 V
     - 0.5183 V
     - 14.57 mV
     - 14.53 and 14.60 mV
     - 0.06 mV
     - 4.37 ns
     - 1.72 ns
     - 0.69 mV
     - 82 uW
     - 59 s
   * - ss, 0.665 V, 25 C
     - 0.2868 V
     - 0.4033 V
     - 0.5195 V
     - 0.5195 V
     - 14.54 mV
     - 14.44 and 14.57 mV
     - 0.19 mV
     - 4.17 ns
     - 1.76 ns
     - 0.66 mV
     - 86 uW
     - 58 s
   * - ss, 0.665 V, 125 C
     - 0.2933 V
     - 0.4093 V
     - 0.5244 V
     - 0.5244 V
     - 14.44 mV
     - 14.21 and 14.50 mV
     - 0.54 mV
     - 3.92 ns
     - 1.87 ns
     - 0.63 mV
     - 94 uW
     - 56 s
   * - ff, 0.735 V, -40 C
     - 0.3192 V
     - 0.4479 V
     - 0.5765 V
     - 0.5765 V
     - 16.08 mV
     - 16.03 and 16.10 mV
     - 0.11 mV
     - 2.55 ns
     - 0.90 ns
     - 0.91 mV
     - 150 uW
     - 57 s
   * - ff, 0.735 V, 25 C
     - 0.3214 V
     - 0.4500 V
     - 0.5784 V
     - 0.5784 V
     - 16.06 mV
     - 15.97 and 16.09 mV
     - 0.19 mV
     - 2.49 ns
     - 0.91 ns
     - 0.89 mV
     - 156 uW
     - 56 s
   * - ff, 0.735 V, 125 C
     - 0.3286 V
     - 0.4567 V
     - 0.5841 V
     - 0.5842 V
     - 15.97 mV
     - 15.81 and 16.02 mV
     - 0.37 mV
     - 2.22 ns
     - 0.95 ns
     - 0.86 mV
     - 169 uW
     - 62 s

Run times are CPU seconds of one ngspice thread on the machine of these runs. The previous design, rerun on the same
machine in the same session at tt, -40 C, took 56 s, so the run time did not change with the design.

All tap voltages at tt, in volts, tap 0 to tap 16: 0.30399, 0.31928, 0.33459, 0.34990, 0.36521, 0.38054, 0.39586,
0.41120, 0.42653, 0.44186, 0.45719, 0.47252, 0.48783, 0.50314, 0.51842, 0.53368, 0.54889.

The taps sit 4.0 mV above the ideal value at tap 0 and 1.1 mV below it at tap 16 at tt, a gain error of 2.0% that
the slope trim absorbs. The tap INL is at most 0.54 mV, at ss, 125 C.

Against the previous design (the same bench, recorded figures), taps 0, 8 and 16 move by -1.5 to +6.0 mV at the
three corners, most at tap 16 at ss, 125 C, and all taps at tt, 25 C by -0.8 to +1.3 mV. The supply power is 16 to
22% higher at the three corners (15 to 24% over the nine cases). Settling both ways is shorter at every case but the
fall at ff, -40 C (2.55 against 2.53 ns).

The step response at tt, vstart in volts against time after the code edge, is below. The approach is the output
pole alone, with the falling step limited first by the 80 uA sink.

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
     - 0.5485
     - 0.5053
     - 0.4575
     - 0.4110
     - 0.3657
     - 0.3219
     - 0.3018
     - 0.3038
     - 0.3038
   * - 0 to 16
     - 0.3038
     - 0.4756
     - 0.5458
     - 0.5485
     - 0.5485
     - 0.5485
     - 0.5485
     - 0.5485
     - 0.5485

These samples are single points of the raw waveform, so they differ from the windowed tap means by the ripple.

The rising step does not overshoot at any of the nine cases (at most 0.03 mV in the ring-period mean). The falling
step undershoots settled tap 0, in the ring-period mean, by 2.5 mV at tt, 25 C, 0.2 mV at ss, 125 C and 4.8 mV at
ff, -40 C, and by 0.2 to 4.8 mV over the nine cases, the most at -40 C. The lowest point comes 2.3 to 4.4 ns after
the edge and vstart is back within 1 mV of tap 0 within 0.31 ns of it; the settling times include it.

A separate run at tt, 25 C, with an 8 uA sink on vstart in place of the precharge load and tap 8 selected, checks
the enable (schematic, development deck build/dev/start_reg_install/enable_tb.sp, 5.5 s on one thread). With en
low, vstart sits 18.7 mV below vss, pulled by that ideal sink, and the block draws 10.7 uA, the 10 uA of the
string and leakage. After en rises, vstart comes within 3 mV of tap 8 (0.4264 V, settled at the end of the same
run) in 1.45 ns and stays there.

Mismatch
--------

The study runs the cell alone at tt and ss, -40 C, under the heaviest precharge load: two half-cells of 22 fF at
2 GHz, each pulled 0.5 V below vstart and recharged through 600 ohm, 11 fC twice a 500 ps period, 44 uA. The deck
holds tap 8 from 0 ns, tap 16 from 10 ns and tap 0 from 32 ns, and ramps an extra DC load from 0 to 240 uA over
12 ns at tap 16 and at tap 0 for the reserve. The draws are delvtrand with sigma_vt = 25 mV over sqrt(nfin) on
every device of the cell, the kit inverters' devices included, through the project's mismatch module: 20 seeds of
the cell alone (seeds 1 to 20), and the standard normal numbers that the interpolator bench drew for this cell's
devices in its seed 1 at tt, used at both corners. Schematic, development deck build/dev/start_reg/mm_tb.sp with
its driver run.py, logs build/dev/start_reg/logs/c2_tt-40 and c2_ss-40, 22 runs each (nominal, 20 seeds, bench's
seed 1), 348 and 295 CPU seconds. These runs were made on a development copy of the same circuit without the two
0.15 fF wiring capacitors on the degeneration nodes.

The offset is vstart minus the selected tap, each the mean of the last 2 ns of its hold, so it includes the
regulator's own error under this load (the nominal row). The reserve is the extra load at which vstart, averaged
over one ring period, has fallen 20 mV below its value before the ramp, the lower of tap 16 and tap 0; 240 uA means
no such fall within the ramp. The drift is the change of vstart between the last nanosecond of a hold and the
nanosecond that ends 2 ns before the hold does, the largest over the three taps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 0.70 V, -40 C
     - ss, 0.665 V, -40 C
   * - nominal, offset at taps 0, 8 and 16
     - -4.0, -5.9 and -8.5 mV
     - -9.0, -10.3 and -12.6 mV
   * - nominal, reserve
     - 120 uA
     - 93 uA
   * - 20 seeds, worst offset at tap 0
     - +20.3 mV (seed 16) and -13.6 mV (seed 6)
     - +14.0 mV (seed 17) and -23.6 mV (seed 6)
   * - 20 seeds, worst offset at tap 8
     - +17.7 mV (seed 16) and -15.5 mV (seed 6)
     - +12.7 mV (seed 17) and -24.3 mV (seed 6)
   * - 20 seeds, worst offset at tap 16
     - +14.0 mV (seed 16) and -18.7 mV (seed 6)
     - +10.0 mV (seed 17) and -27.2 mV (seed 6)
   * - 20 seeds, least reserve
     - 66 uA (seed 8, tap 16)
     - 52 uA (seed 8, tap 16)
   * - 20 seeds, largest drift
     - under 0.01 mV
     - under 0.01 mV
   * - bench's seed 1, vstart at taps 0, 8 and 16
     - 0.3013, 0.4247 and 0.5469 V
     - 0.2782, 0.3963 and 0.5124 V
   * - bench's seed 1, offset at taps 0, 8 and 16
     - +1.3, -0.3 and -3.1 mV
     - -6.8, -7.5 and -10.1 mV
   * - bench's seed 1, reserve and drift
     - 88 uA, under 0.01 mV
     - 66 uA, under 0.01 mV

Every seed regulates: the offset moves all taps by about the same amount (within 6.4 mV across the window), and
no read drifts. With the previous design the same bench's seed 1 draws gave 0.042 V at tap 0 at tt, -40 C. Not
run: mismatch at 25 and 125 C and at ff, more than 20 seeds, the interpolator bench's other seeds, and the
interpolator bench or any whole-IP bench with this design.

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
       temperature cases. With the present design it reports one singular matrix during dynamic gmin stepping at
       tt, -40 C (node precharge_a of the bench's load), from which gmin stepping recovers; the previous design
       gave none there.
   * - With threshold mismatch (sigma_vt 25 mV over the square root of nfin) vstart lost regulation: 0.08 V at
       tap 0 at tt, -40 C in seed 1 of the interpolator bench. The same draws on this block alone under the
       heaviest precharge load (see Mismatch) gave 0.042 V at tap 0. Of 20 own seeds one failed the same way and
       one still moved 14 mV at the tap 0 read.
     - The output current rested on weak-inversion mirrors of one and two fins, where 25 to 40 mV of offset moves a
       ratio 2 to 4 times, and the gate current could rise to only 4 times its quiescent value. Mended by the
       present design: every mirror 4 to 8 times larger, a 12-fin fold pair over 5 and 6.0 kOhm and a 3:2 second
       stage, which regulates all 20 seeds and the bench's seed 1 draws at tt and ss, -40 C (see Mismatch). Failed
       first: a fold pair of 2 fins over 7.5 kOhm (0.176 V at tap 0); that with the bleed
       halved too (0.228 V); and the larger mirrors with an 8-fin fold pair over 5 and 6.6 kOhm but a 2:1 second
       stage, which lost seed 6 at ss, -40 C (-149 mV at tap 0).

Open points
-----------

The block bench runs without mismatch; the mismatch study covers the cell alone at tt and ss, -40 C. The
interpolator bench has run this design on the nominal circuit alone (CI on c935f6a); its seeds have not. An input offset moves every tap by about the same amount,
so the slope trim and the loop calibration absorb it. The load is an estimate until the interpolator's half-cell
capacitor and precharge swing are final.
