* start_reg bench
.include header.spice
.include cells.spice

.param ring=250p
.param cell=5f
.param dip=0.2

* supply and controls
Vdd vdd 0 {vdd}
Ven en_source 0 {vdd}
Ren en_source en 200
* taps 0 to 16 for 6 ns each, then tap 0 at 102 ns, tap 16 at 117 ns and code 31 at 132 ns
* python/pyrstep/blocks/start_reg.py holds these step times, so change both together
Vtap0 tap0_source 0 PWL(0 {0} 6.000n {0} 6.020n {vdd} 12.000n {vdd} 12.020n {0} 18.000n {0} 18.020n {vdd} 24.000n {vdd} 24.020n {0} 30.000n {0} 30.020n {vdd} 36.000n {vdd} 36.020n {0} 42.000n {0} 42.020n {vdd} 48.000n {vdd} 48.020n {0} 54.000n {0} 54.020n {vdd} 60.000n {vdd} 60.020n {0} 66.000n {0} 66.020n {vdd} 72.000n {vdd} 72.020n {0} 78.000n {0} 78.020n {vdd} 84.000n {vdd} 84.020n {0} 90.000n {0} 90.020n {vdd} 96.000n {vdd} 96.020n {0} 132.000n {0} 132.020n {vdd})
Rtap0 tap0_source tap0 200
Vtap1 tap1_source 0 PWL(0 {0} 12.000n {0} 12.020n {vdd} 24.000n {vdd} 24.020n {0} 36.000n {0} 36.020n {vdd} 48.000n {vdd} 48.020n {0} 60.000n {0} 60.020n {vdd} 72.000n {vdd} 72.020n {0} 84.000n {0} 84.020n {vdd} 96.000n {vdd} 96.020n {0} 132.000n {0} 132.020n {vdd})
Rtap1 tap1_source tap1 200
Vtap2 tap2_source 0 PWL(0 {0} 24.000n {0} 24.020n {vdd} 48.000n {vdd} 48.020n {0} 72.000n {0} 72.020n {vdd} 96.000n {vdd} 96.020n {0} 132.000n {0} 132.020n {vdd})
Rtap2 tap2_source tap2 200
Vtap3 tap3_source 0 PWL(0 {0} 48.000n {0} 48.020n {vdd} 96.000n {vdd} 96.020n {0} 132.000n {0} 132.020n {vdd})
Rtap3 tap3_source tap3 200
Vtap4 tap4_source 0 PWL(0 {0} 96.000n {0} 96.020n {vdd} 102.000n {vdd} 102.020n {0} 117.000n {0} 117.020n {vdd})
Rtap4 tap4_source tap4 200

X1 tap0 tap1 tap2 tap3 tap4 en vstart vdd 0 start_reg

* precharge load
* two half-cells at 4 ghz, each pulled 0.2 v below vstart and recharged while a and ar are low
Edrop drop_top 0 vstart 0 1
Vdrop drop_top drop {dip}
.model discharge sw vt={vdd/2} vh=0.01 ron=1k roff=1e12
Vprecharge_a precharge_a_source 0 PULSE({vdd} 0 {5*ring/6} 10p 10p {ring/6 - 10p} {ring})
Rprecharge_a precharge_a_source precharge_a 100
Nprecharge_a cell_a precharge_a vstart vdd pmos_slvt l=20n nfin=4
Vdischarge_a discharge_a 0 PULSE(0 {vdd} {ring/12} 10p 10p {ring/2} {ring})
Sdischarge_a cell_a drop discharge_a 0 discharge
Ccell_a cell_a 0 {cell*cfac}
Vprecharge_b precharge_b_source 0 PULSE({vdd} 0 {5*ring/6 + ring/2} 10p 10p {ring/6 - 10p} {ring})
Rprecharge_b precharge_b_source precharge_b 100
Nprecharge_b cell_b precharge_b vstart vdd pmos_slvt l=20n nfin=4
Vdischarge_b discharge_b 0 PULSE(0 {vdd} {ring/12 + ring/2} 10p 10p {ring/2} {ring})
Sdischarge_b cell_b drop discharge_b 0 discharge
Ccell_b cell_b 0 {cell*cfac}

* sparse solver: klu finds the cold ss start singular
.options sparse
.tran 5p 137n

.control
run

* settled taps
meas tran tap0 avg v(vstart) from=3.0n to=5.5n
echo "start_reg.tap0_v = $&tap0"
meas tran tap1 avg v(vstart) from=9.0n to=11.5n
echo "start_reg.tap1_v = $&tap1"
meas tran tap2 avg v(vstart) from=15.0n to=17.5n
echo "start_reg.tap2_v = $&tap2"
meas tran tap3 avg v(vstart) from=21.0n to=23.5n
echo "start_reg.tap3_v = $&tap3"
meas tran tap4 avg v(vstart) from=27.0n to=29.5n
echo "start_reg.tap4_v = $&tap4"
meas tran tap5 avg v(vstart) from=33.0n to=35.5n
echo "start_reg.tap5_v = $&tap5"
meas tran tap6 avg v(vstart) from=39.0n to=41.5n
echo "start_reg.tap6_v = $&tap6"
meas tran tap7 avg v(vstart) from=45.0n to=47.5n
echo "start_reg.tap7_v = $&tap7"
meas tran tap8 avg v(vstart) from=51.0n to=53.5n
echo "start_reg.tap8_v = $&tap8"
meas tran tap9 avg v(vstart) from=57.0n to=59.5n
echo "start_reg.tap9_v = $&tap9"
meas tran tap10 avg v(vstart) from=63.0n to=65.5n
echo "start_reg.tap10_v = $&tap10"
meas tran tap11 avg v(vstart) from=69.0n to=71.5n
echo "start_reg.tap11_v = $&tap11"
meas tran tap12 avg v(vstart) from=75.0n to=77.5n
echo "start_reg.tap12_v = $&tap12"
meas tran tap13 avg v(vstart) from=81.0n to=83.5n
echo "start_reg.tap13_v = $&tap13"
meas tran tap14 avg v(vstart) from=87.0n to=89.5n
echo "start_reg.tap14_v = $&tap14"
meas tran tap15 avg v(vstart) from=93.0n to=95.5n
echo "start_reg.tap15_v = $&tap15"
meas tran tap16 avg v(vstart) from=99.0n to=101.5n
echo "start_reg.tap16_v = $&tap16"
meas tran tap31 avg v(vstart) from=134n to=136.5n
echo "start_reg.tap31_v = $&tap31"

* waveforms for the step, ripple and power
wrdata vstart.txt v(vstart) i(vdd) v(vdd)
let stop = time[length(time)-1]
echo "start_reg.stop_s = $&stop"
rusage all
.endc
.end
