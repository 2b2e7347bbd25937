tdc bench: fb swept across ref, one step a cycle
.include header.spice
.include cells.spice
.options klu method=trap xmu=0.4

Vdd vdd 0 pwl(0 0 200p {vdd})
Vss vss 0 0

* ref from the pad, fb with the divider's measured edges and high time
Vref refsource 0 pulse(0 {vdd} @REF_DELAY@ 30p 30p @REF_HIGH@ @PERIOD@)
Rref refsource ref 100
Vfb fbsource 0 pulse(0 {vdd} @FB_DELAY@ @FB_RISE@ @FB_FALL@ @FB_HIGH@ @FB_PERIOD@)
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

.tran 50p @STOP@ 0 10p uic

.control
set num_threads=1
run
meas tran vsupply find v(vdd) at=@REF_DELAY@
let half = 0.5*vsupply
let ones = (v(q0)+v(q1)+v(q2)+v(q3)+v(q4)+v(q5)+v(q6)+v(q7)+v(q8)+v(q9)+v(q10)+v(q11)+v(q12)+v(q13)+v(q14)+v(q15))/vsupply
let word = (v(q0) gt half) + 2*(v(q1) gt half) + 4*(v(q2) gt half) + 8*(v(q3) gt half) + 16*(v(q4) gt half) + 32*(v(q5) gt half) + 64*(v(q6) gt half) + 128*(v(q7) gt half) + 256*(v(q8) gt half) + 512*(v(q9) gt half) + 1024*(v(q10) gt half) + 2048*(v(q11) gt half) + 4096*(v(q12) gt half) + 8192*(v(q13) gt half) + 16384*(v(q14) gt half) + 32768*(v(q15) gt half)
let k = 0
while k < @CYCLES@
  let tfrom = @REF_DELAY@ + k*@PERIOD@ - 200p
  meas tran tref when v(ref)=half rise=1 td=$&tfrom
  meas tran tfb when v(fb)=half rise=1 td=$&tfrom
  meas tran tckr when v(ckr)=half rise=1 td=$&tref
  let tsettled = tckr + 1n
  let tfall = tckr + @HALF_PERIOD@
  let tnext = tckr + @PERIOD@ - 1p
  meas tran onesfall find ones at=$&tfall
  meas tran signfall find v(sign) at=$&tfall
  meas tran wordsettled find word at=$&tsettled
  meas tran wordnext find word at=$&tnext
  let offset = tfb - tref
  let held = abs(wordnext - wordsettled)
  let ckrdelay = tckr - tref
  echo "tdc.offset$&k = $&offset"
  echo "tdc.ones$&k = $&onesfall"
  echo "tdc.sign$&k = $&signfall"
  echo "tdc.held$&k = $&held"
  echo "tdc.ckrdelay$&k = $&ckrdelay"
  let k = k + 1
end
meas tran supply avg i(Vdd) from=@REF_DELAY@ to=@STOP@
let power = -supply*vsupply
echo "tdc.power = $&power"
rusage all
.endc
.end
