interpolator bench: ring phases replayed through the phase mux into the interpolator and its regulator
.include header.spice
.include cells.spice
.options method=trap klu

* supply ramp from all nodes at 0 V, the blocks alone on vdd
Vsupply vdd_src 0 pwl(0 0 @RAMP@ {vdd})
Vblocks vdd_src vdd 0
Vss vss 0 0

* six phases with the crossings and edge times of the ring's own run, each through a stage's output resistance
@PHASES@

* select, tap and trim words, enable and reset, each from 1 kohm as from a logic cell
@BITS@

Xreg tap0 tap1 tap2 tap3 tap4 en vstart vdd vss start_reg
Xmux p0 p1 p2 p3 p4 p5 sel0 sel1 sel2 sel3 sel4 sel5 a ar b br vdd vss phase_mux
Xint a ar b br vstart trim0 trim1 trim2 trim3 trim4 trim5 rst_n out vdd vss interpolator
Xload out vdd vss divider_clock
Cw_a a vss {cwire}
Cw_ar ar vss {cwire}
Cw_b b vss {cwire}
Cw_br br vss {cwire}
Cw_vstart vstart vss {cwire}
Cw_out out vss {cwire}

* the divider's input: every device gate that its in pin drives (nine flop clocks and the inverter), with
* drain and source on their own rail, so the counter's own switching is left out of the run
.subckt divider_clock in vdd vss
Xflop1 in vdd vss divider_clock_pins
Xflop2 in vdd vss divider_clock_pins
Xflop3 in vdd vss divider_clock_pins
Xflop4 in vdd vss divider_clock_pins
Xflop5 in vdd vss divider_clock_pins
Xflop6 in vdd vss divider_clock_pins
Xflop7 in vdd vss divider_clock_pins
Xflop8 in vdd vss divider_clock_pins
Xflop9 in vdd vss divider_clock_pins
Ninv_n inb in vss vss nmos_lvt l=20n nfin=1
Ninv_p inb in vdd vdd pmos_lvt l=20n nfin=1
Cw_inb inb vss {cwire}
.ends divider_clock

.subckt divider_clock_pins clk vdd vss
Nseries vdd clk vdd vdd pmos_lvt l=20n nfin=2
Nprecharge vdd clk vdd vdd pmos_lvt l=20n nfin=1
Nevaluate vss clk vss vss nmos_lvt l=20n nfin=2
Noutput vss clk vss vss nmos_lvt l=20n nfin=2
.ends divider_clock_pins

.save v(out) v(vstart) v(p0) v(vdd)
.tran @STEP@ @STOP@ 0 @STEP@ uic

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata @DATA@ v(out) v(vstart) v(p0)
meas tran supply avg v(vdd) from=@RAMP@
echo "codes.vdd = $&supply"
rusage all
.endc
.end
