interpolator bench, six ring phases through the phase mux into the interpolator
.include header.spice
.include cells.spice

.param freq=4e9 sel0=1 sel1=0 sel2=0 sel3=0 sel4=0 sel5=0
.param tap_voltage=0.30 trim0=0 trim1=0 trim2=0 trim3=0 trim4=0 trim5=0
.param periods=8 release=2 tmax=3p
.param period={1/freq} edge=15p start=200p

* supplies, the blocks alone on vdd
* tspc flops give no operating point, so the run starts from a supply ramp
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

* select and trim words from the logic
Vsel0 sel0 0 {sel0*vdd}
Vsel1 sel1 0 {sel1*vdd}
Vsel2 sel2 0 {sel2*vdd}
Vsel3 sel3 0 {sel3*vdd}
Vsel4 sel4 0 {sel4*vdd}
Vsel5 sel5 0 {sel5*vdd}
Vtrim0 trim0 0 {trim0*vdd}
Vtrim1 trim1 0 {trim1*vdd}
Vtrim2 trim2 0 {trim2*vdd}
Vtrim3 trim3 0 {trim3*vdd}
Vtrim4 trim4 0 {trim4*vdd}
Vtrim5 trim5 0 {trim5*vdd}
Vreset rst_n 0 pwl(0 0 {start+release*period} 0 {start+release*period+30p} {vdd})

* start voltage behind the regulator's output network
Vtap tap 0 {tap_voltage}
Rtap tap vstart 20
Cdecouple vstart 0 300f

Xmux p0 p1 p2 p3 p4 p5 sel0 sel1 sel2 sel3 sel4 sel5 a ar b br vdd vss phase_mux
Xint a ar b br vstart trim0 trim1 trim2 trim3 trim4 trim5 rst_n out vdd vss interpolator

* the divider as out's load, ratio 16, outside the measured supply
Vn0 n0 0 0
Vn1 n1 0 0
Vn2 n2 0 0
Vn3 n3 0 0
Vn4 n4 0 {vdd}
Vrestart restart 0 0
Xload out p0 n0 n1 n2 n3 n4 restart fb ckd vdd_src vss divider

.options method=trap klu
.tran 0.5p {start+periods*period} 0 {tmax} uic

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata interpolator_tb.data v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(out) v(xint.fire_a) v(xint.fire_b) i(vblocks) i(vtap)
rusage all
.endc
.end
