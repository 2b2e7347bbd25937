oscillator bench: the ring and the output buffer into the spine, band and fine codes stepped in one transient
.include header.spice
.include cells.spice
.options method=trap klu

* supply and set bits ramp up from all nodes at 0 V; enable rises after the supply, from 100 ohm
Vdd vdd 0 pwl(0 0 @RAMP@ {vdd})
Vss vss 0 0
Ven en_source 0 pwl(0 0 @START@ 0 @START_END@ {vdd})
Ren en_source en 100
Cw_en en 0 {cwire}

* band and fine bits, each from 1 kohm as from a logic cell
@BITS@

Xdco band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ en p0 p1 p2 p3 p4 p5 vdd vss dco
Xout p0 p3 clk_out vdd vss outbuf

* clock spine and its receiver
Cspine_near clk_out 0 {50f*cfac}
Rspine clk_out receiver {40*rfac}
Cspine_far receiver 0 {50f*cfac}
Creceiver receiver 0 {20f*cfac}

* the ring's other loads
@LOADS@

.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(receiver) v(vdd)
.tran @STEP@ @STOP@ 0 @STEP@ uic

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata @DATA@ v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(receiver)
meas tran supply avg v(vdd) from=@START@
echo "ring.vdd = $&supply"
rusage all
.endc
.end
