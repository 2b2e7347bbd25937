lock count: the IP's own deck with every block and load, the ring open loop at one code
.include header.spice
.include cells.spice
.include pyrstep.sp

* supplies, the run starts from a ramp
Vdd vdd 0 pwl(0 0 @RAMP@ {vdd})
Vss vss 0 0

* two reference edges from 100 ohm, then ref rests low
@REF@

* dead sources with a corner every 4 ps round each ref edge, as in the closed-loop run, whose ring
* runs with the step they set (Design failures)
@GRID@

Xip ref clk_out band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29
+ fine30 fine31 en sel0 sel1 sel2 sel3 sel4 sel5 trim0 trim1 trim2 trim3 trim4 trim5 irst_n
+ tap0 tap1 tap2 tap3 tap4 n0 n1 n2 n3 n4 restart q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ sign ckr ckd vdd vss pyrstep

* clock spine
Cspine_near clk_out 0 {50f*cfac}
Rspine clk_out spine_end {40*rfac}
Cspine_far spine_end 0 {50f*cfac}
Creceiver spine_end 0 {20f*cfac}

* logic outputs held through 1 kohm, rising once the supply is up
@HELD@

* logic input loads and bridges, as the loop's logic presents them
@LOADS@

* only the phase that the count reads
.save v(xip.p0)
.options method=trap klu
.tran 1p @STOP@ 0 @MAX_STEP@ uic

.control
run
set wr_singlescale
set numdgt=12
set wr_vecnames
wrdata count.txt v(xip.p0)
rusage all
.endc
.end
