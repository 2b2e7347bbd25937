tdc range bench: fb shaped as the divider drives it, swept against ref over plus and minus half a period
.include header.spice
.include cells.spice
.options klu method=trap xmu=@XMU@

Vdd vdd 0 pwl(0 0 200p {vdd})
Vss vss 0 0

* ref from the pad, fb with the divider's measured edges and high time, one offset a cycle
Vref refsource 0 pulse(0 {vdd} @REF_DELAY@ 30p 30p @REF_HIGH@ @PERIOD@)
Rref refsource ref 100
Vfb fbsource 0 pwl(@FB_PWL@)
Rfb fbsource fb 1k

* ngspice steps only up to each breakpoint, so this dead source keeps the
* step within its spacing around every edge and lets it grow between edges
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

.tran 50p @STOP@ 0 @MAX_STEP@ uic

.control
set num_threads=1
run
meas tran vsupply find v(vdd) at=@REF_DELAY@
let half = 0.5*vsupply
let ones = (v(q0)+v(q1)+v(q2)+v(q3)+v(q4)+v(q5)+v(q6)+v(q7)+v(q8)+v(q9)+v(q10)+v(q11)+v(q12)+v(q13)+v(q14)+v(q15))/vsupply
let word = (v(q0) gt half) + 2*(v(q1) gt half) + 4*(v(q2) gt half) + 8*(v(q3) gt half) + 16*(v(q4) gt half) + 32*(v(q5) gt half) + 64*(v(q6) gt half) + 128*(v(q7) gt half) + 256*(v(q8) gt half) + 512*(v(q9) gt half) + 1024*(v(q10) gt half) + 2048*(v(q11) gt half) + 4096*(v(q12) gt half) + 8192*(v(q13) gt half) + 16384*(v(q14) gt half) + 32768*(v(q15) gt half)
* each bit's distance from its nearer rail, the worst of the 16 as a share of the supply
let worst = 0*ones
let edge = 0.5 - abs(v(q0)/vsupply - 0.5)
let worst = 0.5*(worst + edge + abs(worst - edge))
let edge = 0.5 - abs(v(q1)/vsupply - 0.5)
let worst = 0.5*(worst + edge + abs(worst - edge))
let edge = 0.5 - abs(v(q2)/vsupply - 0.5)
let worst = 0.5*(worst + edge + abs(worst - edge))
let edge = 0.5 - abs(v(q3)/vsupply - 0.5)
let worst = 0.5*(worst + edge + abs(worst - edge))
let edge = 0.5 - abs(v(q4)/vsupply - 0.5)
let worst = 0.5*(worst + edge + abs(worst - edge))
let edge = 0.5 - abs(v(q5)/vsupply - 0.5)
let worst = 0.5*(worst + edge + abs(worst - edge))
let edge = 0.5 - abs(v(q6)/vsupply - 0.5)
let worst = 0.5*(worst + edge + abs(worst - edge))
let edge = 0.5 - abs(v(q7)/vsupply - 0.5)
let worst = 0.5*(worst + edge + abs(worst - edge))
let edge = 0.5 - abs(v(q8)/vsupply - 0.5)
let worst = 0.5*(worst + edge + abs(worst - edge))
let edge = 0.5 - abs(v(q9)/vsupply - 0.5)
let worst = 0.5*(worst + edge + abs(worst - edge))
let edge = 0.5 - abs(v(q10)/vsupply - 0.5)
let worst = 0.5*(worst + edge + abs(worst - edge))
let edge = 0.5 - abs(v(q11)/vsupply - 0.5)
let worst = 0.5*(worst + edge + abs(worst - edge))
let edge = 0.5 - abs(v(q12)/vsupply - 0.5)
let worst = 0.5*(worst + edge + abs(worst - edge))
let edge = 0.5 - abs(v(q13)/vsupply - 0.5)
let worst = 0.5*(worst + edge + abs(worst - edge))
let edge = 0.5 - abs(v(q14)/vsupply - 0.5)
let worst = 0.5*(worst + edge + abs(worst - edge))
let edge = 0.5 - abs(v(q15)/vsupply - 0.5)
let worst = 0.5*(worst + edge + abs(worst - edge))
let k = 0
while k < @CYCLES@
  let tfrom = @REF_DELAY@ + k*@PERIOD@ - 200p
  let fbfrom = @REF_DELAY@ + k*@PERIOD@ - @HALF_PERIOD@
  meas tran tref when v(ref)=half rise=1 td=$&tfrom
  meas tran tfb when v(fb)=half rise=1 td=$&fbfrom
  meas tran tckr when v(ckr)=half rise=1 td=$&tref
  let tfall = tckr + @HALF_PERIOD@
  meas tran onesfall find ones at=$&tfall
  meas tran wordfall find word at=$&tfall
  meas tran signfall find v(sign) at=$&tfall
  meas tran worstfall find worst at=$&tfall
  let offset = tfb - tref
  echo "range.tref$&k = $&tref"
  echo "range.offset$&k = $&offset"
  echo "range.ones$&k = $&onesfall"
  echo "range.word$&k = $&wordfall"
  echo "range.sign$&k = $&signfall"
  echo "range.worst$&k = $&worstfall"
  let tref = -1
  let tfb = 1
  let tckr = -1
  let onesfall = -1
  let wordfall = -1
  let signfall = -1
  let worstfall = -1
  let k = k + 1
end
echo "range.vsupply = $&vsupply"
rusage all
.endc
.end
