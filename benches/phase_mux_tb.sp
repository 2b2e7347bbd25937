phase mux bench, select stepped up and down through every adjacent pair with the interpolator behind it
.include header.spice
.include cells.spice

.param freq=4e9 tmax=4p full_load=1 tap_voltage=0.30 trim0=0 trim1=0 trim2=0 trim3=0 trim4=1 trim5=0
.param period={1/freq} edge=15p sel_edge=20p start=200p settle=6 spacing=3.4167 offset=0.07
.param m1={start+(settle+offset)*period} m2={m1+spacing*period} m3={m2+spacing*period}
.param m4={m3+spacing*period} m5={m4+spacing*period} m6={m5+spacing*period}
.param m7={m6+spacing*period} m8={m7+spacing*period} m9={m8+spacing*period}
.param m10={m9+spacing*period} m11={m10+spacing*period} m12={m11+spacing*period}
.param stop={m12+4*period}

* supplies, the blocks alone on vdd
* the tspc flops give no operating point, so the run starts from a supply ramp
Vsupply vdd_src 0 pwl(0 0 100p {vdd})
Vblocks vdd_src vdd 0
Vss vss 0 0

* ring phases, 300 ohm like a ring stage output
Vring0 ring0 0 pulse(0 {vdd} {start+period*0/6} {edge} {edge} {period/2-edge} {period})
Vring1 ring1 0 pulse(0 {vdd} {start+period*1/6} {edge} {edge} {period/2-edge} {period})
Vring2 ring2 0 pulse(0 {vdd} {start+period*2/6} {edge} {edge} {period/2-edge} {period})
Vring3 ring3 0 pulse(0 {vdd} {start+period*3/6} {edge} {edge} {period/2-edge} {period})
Vring4 ring4 0 pulse(0 {vdd} {start+period*4/6} {edge} {edge} {period/2-edge} {period})
Vring5 ring5 0 pulse(0 {vdd} {start+period*5/6} {edge} {edge} {period/2-edge} {period})
Rring0 ring0 p0 300
Rring1 ring1 p1 300
Rring2 ring2 p2 300
Rring3 ring3 p3 300
Rring4 ring4 p4 300
Rring5 ring5 p5 300

* select word: phase 0, up one step at m1 to m6 (0 1 2 3 4 5 0), down one step at m7 to m12 (5 4 3 2 1 0)
* each request falls 150 degrees later in the ring's cycle than the one before, so the twelve
* requests fall at twelve points 30 degrees apart
Vsel0 sel0 0 pwl(0 {vdd} {m1} {vdd} {m1+sel_edge} 0 {m6} 0 {m6+sel_edge} {vdd} {m7} {vdd} {m7+sel_edge} 0 {m12} 0 {m12+sel_edge} {vdd})
Vsel1 sel1 0 pwl(0 0 {m1} 0 {m1+sel_edge} {vdd} {m2} {vdd} {m2+sel_edge} 0 {m11} 0 {m11+sel_edge} {vdd} {m12} {vdd} {m12+sel_edge} 0)
Vsel2 sel2 0 pwl(0 0 {m2} 0 {m2+sel_edge} {vdd} {m3} {vdd} {m3+sel_edge} 0 {m10} 0 {m10+sel_edge} {vdd} {m11} {vdd} {m11+sel_edge} 0)
Vsel3 sel3 0 pwl(0 0 {m3} 0 {m3+sel_edge} {vdd} {m4} {vdd} {m4+sel_edge} 0 {m9} 0 {m9+sel_edge} {vdd} {m10} {vdd} {m10+sel_edge} 0)
Vsel4 sel4 0 pwl(0 0 {m4} 0 {m4+sel_edge} {vdd} {m5} {vdd} {m5+sel_edge} 0 {m8} 0 {m8+sel_edge} {vdd} {m9} {vdd} {m9+sel_edge} 0)
Vsel5 sel5 0 pwl(0 0 {m5} 0 {m5+sel_edge} {vdd} {m6} {vdd} {m6+sel_edge} 0 {m7} 0 {m7+sel_edge} {vdd} {m8} {vdd} {m8+sel_edge} 0)
Vtrim0 trim0 0 {trim0*vdd}
Vtrim1 trim1 0 {trim1*vdd}
Vtrim2 trim2 0 {trim2*vdd}
Vtrim3 trim3 0 {trim3*vdd}
Vtrim4 trim4 0 {trim4*vdd}
Vtrim5 trim5 0 {trim5*vdd}
Vreset rst_n 0 pwl(0 0 {start+2*period} 0 {start+2*period+30p} {vdd})

* ngspice steps only up to each breakpoint, so this dead source holds the step near 1 ps
* while the kit input buffers switch and lets it grow between the moves
Vgrid grid 0 pwl(@GRID@)
Rgrid grid 0 1k

* start voltage behind the regulator's output network
Vtap tap 0 {tap_voltage}
Rtap tap vstart 20
Cdecouple vstart 0 300f

Xmux p0 p1 p2 p3 p4 p5 sel0 sel1 sel2 sel3 sel4 sel5 a ar b br vdd vss phase_mux

* wires of the top level
Cw_p0 p0 0 {cwire}
Cw_p1 p1 0 {cwire}
Cw_p2 p2 0 {cwire}
Cw_p3 p3 0 {cwire}
Cw_p4 p4 0 {cwire}
Cw_p5 p5 0 {cwire}
Cw_a a 0 {cwire}
Cw_ar ar 0 {cwire}
Cw_b b 0 {cwire}
Cw_br br 0 {cwire}
Cw_vstart vstart 0 {cwire}
Cw_out out 0 {cwire}

* the interpolator behind the mux, or its input gates alone at about twice their gate
* capacitance (two nor inputs and a clear switch on each half-cell, a flop clock on br)
.if (full_load == 1)
Xint a ar b br vstart trim0 trim1 trim2 trim3 trim4 trim5 rst_n out vdd vss interpolator
Xload vss vdd_src out out_load INVx1_ASAP7_75t_R
.else
Cgate_a a 0 0.6f
Cgate_ar ar 0 0.8f
Cgate_b b 0 0.6f
Cgate_br br 0 1.5f
Rout out 0 1k
.endif

* default solver: with klu the step fell to 10 fs while the circuit sat still
.options method=trap
.tran 1p {stop} 0 {tmax} uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata phase_mux_tb.data v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(a) v(ar) v(b) v(br) v(out) v(xmux.on0) v(xmux.on1) v(xmux.on2) v(xmux.on3) v(xmux.on4) v(xmux.on5) i(vblocks)
rusage all
.endc
.end
