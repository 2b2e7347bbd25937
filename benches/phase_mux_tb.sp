phase mux bench, select moves up and down with the interpolator behind it
.include header.spice
.include cells.spice

.param freq=4e9 offset=0.37 tap_voltage=0.30 trim0=0 trim1=0 trim2=0 trim3=0 trim4=1 trim5=0
.param period={1/freq} edge=15p start=200p step=30p
.param move1={start+6*period+offset*period} move2={move1+5*period} move3={move2+5*period} move4={move3+5*period}
.param stop={move4+5*period}

* supplies, the blocks alone on vdd
* the kit flops give no operating point, so the run starts from a supply ramp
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

* select word: phase 0, up to 1, down to 0, down to 5, up to 0
Vsel0 sel0 0 pwl(0 {vdd} {move1} {vdd} {move1+step} 0 {move2} 0 {move2+step} {vdd} {move3} {vdd} {move3+step} 0 {move4} 0 {move4+step} {vdd})
Vsel1 sel1 0 pwl(0 0 {move1} 0 {move1+step} {vdd} {move2} {vdd} {move2+step} 0)
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vsel5 sel5 0 pwl(0 0 {move3} 0 {move3+step} {vdd} {move4} {vdd} {move4+step} 0)
Vtrim0 trim0 0 {trim0*vdd}
Vtrim1 trim1 0 {trim1*vdd}
Vtrim2 trim2 0 {trim2*vdd}
Vtrim3 trim3 0 {trim3*vdd}
Vtrim4 trim4 0 {trim4*vdd}
Vtrim5 trim5 0 {trim5*vdd}
Vreset rst_n 0 pwl(0 0 {start+2*period} 0 {start+2*period+30p} {vdd})

* start voltage behind the regulator's output network
Vtap tap 0 {tap_voltage}
Rtap tap vstart 20
Cdecouple vstart 0 300f

Xmux p0 p1 p2 p3 p4 p5 sel0 sel1 sel2 sel3 sel4 sel5 a ar b br vdd vss phase_mux
Xint a ar b br vstart trim0 trim1 trim2 trim3 trim4 trim5 rst_n out vdd vss interpolator

* divider input
Xload vss vdd_src out out_load INVx1_ASAP7_75t_R

.options method=trap klu
.tran 0.5p {stop} 0 1p uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata phase_mux_tb.data v(p0) v(p1) v(p5) v(a) v(ar) v(b) v(br) v(out) v(xmux.on0) v(xmux.on1) v(xmux.on5)
.endc
.end
