outbuf bench: the dco at one code drives outbuf into the clock spine
.include header.spice
.include cells.spice
.options method=trap klu

* supplies and set bits ramp up from an all-zero operating point, which converges at every
* corner; the stopped ring's floating nodes defeat gmin and source stepping at ff

Vdd vdd 0 pwl(0 0 @RAMP@ {vdd})
Vbuffer vdd_buffer 0 pwl(0 0 @RAMP@ {vdd})
Vss vss 0 0

* control bits
@BITS@

* enable rises after the supply ramp, from 100 ohm with a 20 ps edge
Ven en_source 0 pwl(0 0 @START@ 0 @START_END@ {vdd})
Ren en_source en 100

Xdco band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ en p0 p1 p2 p3 p4 p5 vdd vss dco

Xoutbuf p0 p3 clk_out vdd_buffer vss outbuf

* the other phase loads
@LOADS@

* clock spine and its receiver
Cspine_near clk_out 0 {50f*cfac}
Rspine clk_out receiver {40*rfac}
Cspine_far receiver 0 {50f*cfac}
Creceiver receiver 0 20f

.tran @STEP@ @STOP@ @SAVE_FROM@ @STEP@

.control
set wr_singlescale
set wr_vecnames
run
wrdata @DATA@ v(receiver) i(Vbuffer) v(p0)
meas tran supply avg v(vdd) from=@SAVE_FROM@
meas tran receiver_high max v(receiver) from=@SAVE_FROM@
meas tran receiver_low min v(receiver) from=@SAVE_FROM@
echo "outbuf.vdd = $&supply"
echo "outbuf.receiver_high = $&receiver_high"
echo "outbuf.receiver_low = $&receiver_low"
rusage all
.endc
.end
