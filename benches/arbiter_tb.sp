arbiter bench: fb swept across ref at the tdc's middle tap
.include header.spice
.include cells.spice
.options klu method=trap

Vdd vdd 0 pwl(0 0 200p {vdd})
Vss vss 0 0

* ref from the pad, fb from an estimate of the divider output stage
Vref refsource 0 pulse(0 {vdd} @REF_DELAY@ 30p 30p @REF_HIGH@ @PERIOD@)
Rref refsource ref 100
Vfb fbsource 0 pulse(0 {vdd} @FB_DELAY@ 15p 15p @FB_HIGH@ @FB_PERIOD@)
Rfb fbsource fb 1k

* ngspice steps only up to each breakpoint, so this dead source keeps the
* step near 1 ps around every edge and lets it grow between edges
Vgrid grid 0 pwl(@GRID@)
Rgrid grid 0 1k

Xtdc ref fb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ckr rz fz vdd vss tdc
Xarbiter rz fz sign vdd vss arbiter

* logic inputs and clock root
Cq0 q0 0 1f
Cq1 q1 0 1f
Cq2 q2 0 1f
Cq3 q3 0 1f
Cq4 q4 0 1f
Cq5 q5 0 1f
Cq6 q6 0 1f
Cq7 q7 0 1f
Cq8 q8 0 1f
Cq9 q9 0 1f
Cq10 q10 0 1f
Cq11 q11 0 1f
Cq12 q12 0 1f
Cq13 q13 0 1f
Cq14 q14 0 1f
Cq15 q15 0 1f
Cckr ckr 0 5f
Csign sign 0 1f

.tran 50p @STOP@ 0 50p uic

.control
set num_threads=1
run
meas tran vsupply find v(vdd) at=@REF_DELAY@
let half = 0.5*vsupply
let k = 0
while k < @CYCLES@
  let tfrom = @REF_DELAY@ + k*@PERIOD@ - 200p
  meas tran tref when v(ref)=half rise=1 td=$&tfrom
  meas tran tfb when v(fb)=half rise=1 td=$&tfrom
  let tfall = tref + @HALF_PERIOD@
  let tnext = tref + @PERIOD@ - 1p
  meas tran signfall find v(sign) at=$&tfall
  meas tran signnext find v(sign) at=$&tnext
  let offset = tfb - tref
  echo "arbiter.offset$&k = $&offset"
  echo "arbiter.sign$&k = $&signfall"
  echo "arbiter.signnext$&k = $&signnext"
  let k = k + 1
end
.endc
.end
