spur and power case, a 4 GHz carrier phase-modulated at 250 MHz with index 0.02
* ngspice reads sffm as vo va fm mdi fc, the modulating frequency before the carrier
Vpm pm 0 sffm(0.35 0.35 250meg 0.02 4g)
Rpm pm out 100
Cpm out 0 2f
Vdd vdd 0 0.7
Rdd vdd 0 700
.control
set wr_singlescale
set wr_vecnames
tran 2p 128n 0 2p
wrdata sffm_spur.txt v(out) i(Vdd)
.endc
.end
