divider bench: count, fb high time, restart and ckd at one frequency and ratio
.include header.spice
.include cells.spice
.options method=trap klu

Vdd vdd 0 {vdd}
Vss vss 0 0

* clocks with real edges through the driver's resistance
Vin in_source 0 pulse({vdd} 0 @IN_DELAY@ @EDGE@ @EDGE@ @LOW@ @PERIOD@)
Rin in_source in @SOURCE_OHMS@
Vp0 p0_source 0 pulse({vdd} 0 @P0_DELAY@ @EDGE@ @EDGE@ @LOW@ @PERIOD@)
Rp0 p0_source p0 @SOURCE_OHMS@

* ratio bits and restart from logic cells
@BITS@
Vrestart restart_source 0 pwl(0 {vdd} @RESTART_AT@ {vdd} @RESTART_END@ 0)
Rrestart restart_source restart @SOURCE_OHMS@

Xdivider in p0 n0 n1 n2 n3 n4 restart fb ckd vdd vss divider

* tdc chain input and adc bridge
Cfb fb 0 @FB_LOAD@
Cckd ckd 0 @CKD_LOAD@

* tspc nodes have no dc state and the operating point fails at ff, so every node starts at 0 v with the supply on
.tran @STEP@ @STOP@ 0 @STEP@ uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata @DATA@ v(in) v(p0) v(restart) v(fb) v(ckd)
meas tran supply_current avg i(Vdd) from=@POWER_FROM@ to=@POWER_TO@
let in_drive = abs(i(Vin))
let p0_drive = abs(i(Vp0))
meas tran in_current avg in_drive from=@POWER_FROM@ to=@POWER_TO@
meas tran p0_current avg p0_drive from=@POWER_FROM@ to=@POWER_TO@
meas tran supply avg v(vdd)
meas tran fb_high max v(fb)
echo "divider.supply_current = $&supply_current"
echo "divider.supply = $&supply"
echo "divider.in_current = $&in_current"
echo "divider.p0_current = $&p0_current"
echo "divider.fb_high = $&fb_high"
rusage all
.endc
.end
