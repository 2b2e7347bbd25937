interpolator reset bench, rst_n released at one point of the ring period
.include header.spice
.include cells.spice

.param freq=4e9 offset=0.0833 tap_fraction=0.7857 trim0=1 trim1=0 trim2=0 trim3=1 trim4=0 trim5=0
.param periods=10 release=3 tmax=4p
.param period={1/freq} edge=15p start=200p

* supplies, the interpolator alone on vdd
* tspc flops give no operating point, so the run starts from a supply ramp
Vsupply vdd_src 0 pwl(0 0 100p {vdd})
Vblocks vdd_src vdd 0
Vss vss 0 0

* phases k, k+2, k+3 and k+5 as the mux gives them, 300 ohm like a gate output
Vring_a ring_a 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Vring_ar ring_ar 0 pulse(0 {vdd} {start+period*2/6} {edge} {edge} {period/2-edge} {period})
Vring_b ring_b 0 pulse(0 {vdd} {start+period*3/6} {edge} {edge} {period/2-edge} {period})
Vring_br ring_br 0 pulse(0 {vdd} {start+period*5/6} {edge} {edge} {period/2-edge} {period})
Rring_a ring_a a 300
Rring_ar ring_ar ar 300
Rring_b ring_b b 300
Rring_br ring_br br 300

* slope code, start voltage as a share of the supply
Vtrim0 trim0 0 {trim0*vdd}
Vtrim1 trim1 0 {trim1*vdd}
Vtrim2 trim2 0 {trim2*vdd}
Vtrim3 trim3 0 {trim3*vdd}
Vtrim4 trim4 0 {trim4*vdd}
Vtrim5 trim5 0 {trim5*vdd}
Vtap tap 0 {tap_fraction*vdd}
Rtap tap vstart 20
Cdecouple vstart 0 300f

* release offset after the rise of a, as a share of the period
Vreset rst_n 0 pwl(0 0 {start+(release+offset)*period} 0 {start+(release+offset)*period+30p} {vdd})

Xint a ar b br vstart trim0 trim1 trim2 trim3 trim4 trim5 rst_n out vdd vss interpolator

* divider input
Cload out 0 2f

.options method=trap klu
.tran 0.5p {start+periods*period} 0 {tmax} uic

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata interpolator_reset_tb.data v(a) v(b) v(rst_n) v(out) v(xint.fire_a) v(xint.fire_b) v(xint.toggle_a) v(xint.follow_b) v(xint.hold)
rusage all
.endc
.end
