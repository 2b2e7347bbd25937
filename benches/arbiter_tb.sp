arbiter bench: fb placed against ref cycle by cycle at the tdc's middle tap
.include header.spice
.include cells.spice
.options klu method=trap

Vdd vdd 0 pwl(0 0 200p {vdd})
Vss vss 0 0

* ref from the pad, fb from an estimate of the divider output stage
Vref refsource 0 pulse(0 {vdd} @REF_DELAY@ 30p 30p @REF_HIGH@ @PERIOD@)
Rref refsource ref 100
Vfb fbsource 0 pwl(@FB_PWL@)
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

* step held short: a tdc flop can resolve late at ss
.tran 50p @STOP@ 0 10p uic

.control
set num_threads=1
run
meas tran vsupply find v(vdd) at=@REF_DELAY@
let half = 0.5*vsupply
let ones = (v(q0)+v(q1)+v(q2)+v(q3)+v(q4)+v(q5)+v(q6)+v(q7)+v(q8)+v(q9)+v(q10)+v(q11)+v(q12)+v(q13)+v(q14)+v(q15))/vsupply
echo "arbiter.vdd = $&vsupply"
let k = 0
while k < @CYCLES@
  let tfrom = @REF_DELAY@ + k*@PERIOD@ - 200p
  meas tran tref when v(ref)=half rise=1 td=$&tfrom
  meas tran tfb when v(fb)=half rise=1 td=$&tfrom
  meas tran trz when v(rz)=half rise=1 td=$&tfrom
  meas tran tfz when v(fz)=half rise=1 td=$&tfrom
  let tlate = tref + 1n
  meas tran tckrfall when v(ckr)=half fall=1 td=$&tlate
  let tvalid = tref + @VALID@
  let tnext = tref + @PERIOD@ - 1p
  meas tran signvalid find v(sign) at=$&tvalid
  meas tran signfall find v(sign) at=$&tckrfall
  meas tran signnext find v(sign) at=$&tnext
  meas tran signlow min v(sign) from=$&tvalid to=$&tnext
  meas tran signhigh max v(sign) from=$&tvalid to=$&tnext
  let miss = abs(v(sign) - signnext)/vsupply
  meas tran lag integ miss from=$&tref to=$&tnext
  meas tran onesfall find ones at=$&tckrfall
  let offset = tfb - tref
  let ckrfall = tckrfall - tref
  let inputs = tfz - trz
  echo "arbiter.offset$&k = $&offset"
  echo "arbiter.ckrfall$&k = $&ckrfall"
  echo "arbiter.valid$&k = $&signvalid"
  echo "arbiter.sign$&k = $&signfall"
  echo "arbiter.signnext$&k = $&signnext"
  echo "arbiter.low$&k = $&signlow"
  echo "arbiter.high$&k = $&signhigh"
  echo "arbiter.ones$&k = $&onesfall"
  echo "arbiter.lag$&k = $&lag"
  echo "arbiter.inputs$&k = $&inputs"
  let k = k + 1
end
rusage all
.endc
.end
