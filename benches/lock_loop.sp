lock loop: the whole IP on transistors closed through the logic, from the presets to a held lock
.include header.spice
.include cells.spice
.include pyrstep.sp

* supplies, the run starts from a ramp
Vdd vdd 0 pwl(0 0 @RAMP@ {vdd})
Vss vss 0 0

* reference from 100 ohm with 30 ps edges: the edges before the loop closes, then a
* free-running tail whose delay the control block places against the first fb
Vref_lead ref_lead 0 pwl(@REF_LEAD@)
Vref_tail ref_src ref_lead pulse(0 {vdd} @TAIL_DELAY@ 30p 30p 1.97n 4n)
Rref ref_src ref 100

* dead sources with a corner every 4 ps from just before each ref edge of the tail until the tdc
* has resolved fb against it, where ngspice restarts its step small; without them, at a 4 or 5 ps
* step, the tdc's samplers read up to a step late (Design failures)
@GRID@
Vrst rst_src 0 pwl(0 0 @RESET@ 0 @RESET_END@ {vdd})

* the band held at its preset from power-up, as in the counts; the logic's band is watched
@BAND@

Xip ref clk_out band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29
+ fine30 fine31 en sel0 sel1 sel2 sel3 sel4 sel5 trim0 trim1 trim2 trim3 trim4 trim5 irst_n
+ tap0 tap1 tap2 tap3 tap4 n0 n1 n2 n3 n4 restart q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ sign ckr ckd vdd vss pyrstep

* clock spine
Cspine_near clk_out 0 {50f*cfac}
Rspine clk_out spine_end {40*rfac}
Cspine_far spine_end 0 {50f*cfac}
Creceiver spine_end 0 {20f*cfac}

@LOGIC@

* only what the control block and the analysis read: every node of the whole IP took 6.5 GB at ff
.save @SAVE@
.options method=trap klu
.tran 1p @STOP@ 0 @MAX_STEP@ uic

.control
* fb's first rise after the restart, with ref's tail still ahead of it
stop when time > @RESTART_DONE@
run
delete all
meas tran fb_low find v(xip.fb) at=@RESTART_DONE@
stop when v(xip.fb) > @HALF@
resume
delete all
meas tran fb_first when v(xip.fb)=@HALF@ rise=last
meas tran ref_first when v(ref)=@HALF@ rise=1

* ref's tail from the closing edge on, placed so that fb starts @START_ERROR@ s early of the
* tdc's zero; ref crosses half the supply ref_lag after its source starts an edge
let ref_lag = ref_first - @FIRST_EDGE@
let tail_delay = fb_first + @TAIL_FROM_FB@ - ref_lag
alter @vref_tail[pulse] = [ 0 @VDD@ $&tail_delay 30p 30p 1.97n 4n ]
let grid_from = tail_delay + ref_lag
@GRID_ALTER@

* readings half a nanosecond before each ckr edge, until settled within one step and held
let held = 0
let cycles = 0
let sample = tail_delay + 3.5e-9
while held < @HELD_READINGS@
  stop when time > $&sample
  resume
  delete all
  let last = length(time) - 1
  let reading = (v(mon_err0)[last] gt @HALF@) + 2 * (v(mon_err1)[last] gt @HALF@) + 4 * (v(mon_err2)[last] gt @HALF@)
  let reading = reading + 8 * (v(mon_err3)[last] gt @HALF@) + 16 * (v(mon_err4)[last] gt @HALF@) - 32 * (v(mon_err5)[last] gt @HALF@)
  if abs(reading) le 2
    let held = held + 1
  else
    let held = 0
  end
  let cycles = cycles + 1
  echo "reading $&cycles $&reading half steps, held $&held"
  let sample = sample + 4e-9
  if cycles >= @MAX_CYCLES@
    break
  end
end

* on past the last reading's ckr edge, so the record holds every reading
let sample = sample - 3e-9
stop when time > $&sample
resume
delete all
print fb_low fb_first ref_lag tail_delay held cycles

set wr_singlescale
set numdgt=12
set wr_vecnames
wrdata loop.txt @SAVE@
rusage all
.endc
.end
