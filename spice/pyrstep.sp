.subckt pyrstep ref clk_out band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5
+ fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19
+ fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 en sel0 sel1
+ sel2 sel3 sel4 sel5 trim0 trim1 trim2 trim3 trim4 trim5 irst_n tap0 tap1 tap2 tap3 tap4 n0 n1 n2 n3
+ n4 restart q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sign ckr ckd vdd vss

* ring and output
Xdco band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ en p0 p1 p2 p3 p4 p5 vdd vss dco
Xout p0 p3 clk_out vdd vss outbuf

* feedback path
Xmux p0 p1 p2 p3 p4 p5 sel0 sel1 sel2 sel3 sel4 sel5 a ar b br vdd vss phase_mux
Xreg tap0 tap1 tap2 tap3 tap4 en vstart vdd vss start_reg
Xint a ar b br vstart trim0 trim1 trim2 trim3 trim4 trim5 irst_n int_out vdd vss interpolator
Xdiv int_out p0 n0 n1 n2 n3 n4 restart fb ckd vdd vss divider

* detector
Xtdc ref fb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ckr rz fz vdd vss tdc
Xarb rz fz sign vdd vss arbiter

Cw_p0 p0 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_p4 p4 vss {cwire}
Cw_p5 p5 vss {cwire}
Cw_a a vss {cwire}
Cw_ar ar vss {cwire}
Cw_b b vss {cwire}
Cw_br br vss {cwire}
Cw_vstart vstart vss {cwire}
Cw_int int_out vss {cwire}
Cw_fb fb vss {cwire}
Cw_rz rz vss {cwire}
Cw_fz fz vss {cwire}
.ends pyrstep
