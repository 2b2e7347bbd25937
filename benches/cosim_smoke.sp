cosim smoke: pyrstep loop logic in ngspice through d_cosim

* 250 MHz reference and ckd at 1 GHz, 20 ps edges
Vckr ackr 0 pulse(0 0.7 2n 20p 20p 1.98n 4n)
Vckd ackd 0 pulse(0 0.7 0.3n 20p 20p 0.48n 1n)
Vrst arst_n 0 pwl(0 0 11n 0 11.02n 0.7)
* q6..q9 hold 10 ones until 1 ns after the 118 ns edge, then 6 ones
Vq aqmid 0 pwl(0 0.7 119n 0.7 119.02n 0)

aclocks [ackr ackd arst_n aqmid] [ckr ckd rst_n qmid] bridge_in
.model bridge_in adc_bridge in_low=0.3 in_high=0.4 rise_delay=2p fall_delay=2p

ahigh hi pullup
alow lo pulldown
.model pullup d_pullup
.model pulldown d_pulldown

* node order as pyrstep.cosim.INPUTS and OUTPUTS
* band 21, fine preset 16.0, trim 9, phase code 7, n 16
alogic [
+ ckr ckd rst_n lo hi hi hi hi hi hi qmid qmid qmid qmid lo lo lo lo lo lo lo hi lo hi lo hi lo hi
+ hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi hi lo lo hi lo lo lo lo lo lo hi
+ ] [
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14
+ fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28
+ fine29 fine30 fine31 open_band0 open_band1 open_band2 open_band3 open_band4 open_band5 open_trim0
+ open_trim1 open_trim2 open_trim3 open_trim4 open_trim5 tap0 tap1 tap2 tap3 tap4 sel0 sel1 sel2
+ sel3 sel4 sel5 open_n0 open_n1 open_n2 open_n3 open_n4 open_restart open_interp_rst_n open_en
+ open_err0 open_err1 open_err2 open_err3 open_err4 open_err5 word0 word1 word2 word3 word4 word5
+ word6 word7 word8 word9 word10 word11 word12 closed open_wide
+ ] pyrstep_logic
.model pyrstep_logic d_cosim simulation="ivlng" sim_args=["pyrstep_cosim.vvp"] delay=1e-12

adac [
+ word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 fine0 fine1 fine2
+ fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17
+ fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ tap0 tap1 tap2 tap3 tap4 sel0 sel1 sel2 sel3 sel4 sel5 closed
+ ] [
+ aword0 aword1 aword2 aword3 aword4 aword5 aword6 aword7 aword8 aword9 aword10 aword11 aword12
+ afine0 afine1 afine2 afine3 afine4 afine5 afine6 afine7 afine8 afine9 afine10 afine11 afine12
+ afine13 afine14 afine15 afine16 afine17 afine18 afine19 afine20 afine21 afine22 afine23 afine24
+ afine25 afine26 afine27 afine28 afine29 afine30 afine31 atap0 atap1 atap2 atap3 atap4 asel0 asel1
+ asel2 asel3 asel4 asel5 aclosed
+ ] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=0.7 t_rise=5p t_fall=5p

.control
set num_threads=1
tran 20p 200n
let word = (1*v(aword0) + 2*v(aword1) + 4*v(aword2) + 8*v(aword3) + 16*v(aword4) + 32*v(aword5) + 64*v(aword6) + 128*v(aword7) + 256*v(aword8) + 512*v(aword9) + 1024*v(aword10) + 2048*v(aword11) + 4096*v(aword12)) / 0.7
let ones = (v(afine0) + v(afine1) + v(afine2) + v(afine3) + v(afine4) + v(afine5) + v(afine6) + v(afine7) + v(afine8) + v(afine9) + v(afine10) + v(afine11) + v(afine12) + v(afine13) + v(afine14) + v(afine15) + v(afine16) + v(afine17) + v(afine18) + v(afine19) + v(afine20) + v(afine21) + v(afine22) + v(afine23) + v(afine24) + v(afine25) + v(afine26) + v(afine27) + v(afine28) + v(afine29) + v(afine30) + v(afine31)) / 0.7
let tap = (1*v(atap0) + 2*v(atap1) + 4*v(atap2) + 8*v(atap3) + 16*v(atap4)) / 0.7
let sel = (1*v(asel0) + 2*v(asel1) + 4*v(asel2) + 8*v(asel3) + 16*v(asel4) + 32*v(asel5)) / 0.7
meas tran tap_code find tap at=100n
meas tran sel_code find sel at=100n
meas tran closed_at when v(aclosed)=0.35 rise=1
meas tran fine_mean avg ones from=160n to=200n
meas tran word_mean avg word from=160n to=200n
let falling = 0
let rising = 0
let k = 0
meas tran word_previous find word at=36n
while k < 41
  let t = 40n + k * 4n
  meas tran word_now find word at=$&t
  echo "cycle $&k word $&word_now"
  if t < 118n
    if word_now < word_previous
      let falling = falling + 1
    end
  end
  if t > 122n
    if word_now > word_previous
      let rising = rising + 1
    end
  end
  let word_previous = word_now
  let k = k + 1
end
let word_fraction = word_mean / 256
echo "cosim.closed_at = $&closed_at"
echo "cosim.falling_cycles = $&falling"
echo "cosim.rising_cycles = $&rising"
echo "cosim.tap = $&tap_code"
echo "cosim.sel = $&sel_code"
echo "cosim.fine_mean = $&fine_mean"
echo "cosim.word_mean = $&word_fraction"
.endc
.end
