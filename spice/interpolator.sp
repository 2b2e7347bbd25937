.subckt interpolator a ar b br vstart trim0 trim1 trim2 trim3 trim4 trim5 rst_n out vdd vss

* control buffers
Xtrim0 vss vdd trim0 trim0_n INVx1_ASAP7_75t_R $ input buffer, drives two switches
Xtrim1 vss vdd trim1 trim1_n INVx1_ASAP7_75t_R $ input buffer, drives two switches
Xtrim2 vss vdd trim2 trim2_n INVx1_ASAP7_75t_R $ input buffer, drives two switches
Xtrim3 vss vdd trim3 trim3_n INVx1_ASAP7_75t_R $ input buffer, drives two switches
Xtrim4 vss vdd trim4 trim4_n INVx1_ASAP7_75t_R $ input buffer, drives two switches
Xtrim5 vss vdd trim5 trim5_n INVx1_ASAP7_75t_R $ input buffer, drives two switches
Xreset vss vdd rst_n reset INVx1_ASAP7_75t_R $ input buffer
Cw_trim0 trim0_n vss {cwire}
Cw_trim1 trim1_n vss {cwire}
Cw_trim2 trim2_n vss {cwire}
Cw_trim3 trim3_n vss {cwire}
Cw_trim4 trim4_n vss {cwire}
Cw_trim5 trim5_n vss {cwire}
Cw_reset reset vss {cwire}

* current reference
Rbias vdd bias {16k*rfac} $ 20 ua reference
Nbias bias bias vss vss nmos_lvt l=20n nfin=2 $ mirror ratio 3 into each source
Cbias bias vss {20f*cfac} $ holds the gate against drain kicks
Cw_bias bias vss {cwire}

* half-cells
Xhalf_a a ar vstart bias trim0_n trim1_n trim2_n trim3_n trim4_n trim5_n fire_a vdd vss interpolator_half
Xhalf_b b br vstart bias trim0_n trim1_n trim2_n trim3_n trim4_n trim5_n fire_b vdd vss interpolator_half

* reset release on the rise of br, between the fires of b and a
Xrelease vss vdd br reset release DFFHQNx1_ASAP7_75t_R $ kit flop, ring clocked
Cw_release release vss {cwire}

* toggle on a, b copies it, so out rises on a's fire whatever the start state
Xtoggle_a vss vdd fire_a toggle_a release vdd toggle_a DFFASRHQNx1_ASAP7_75t_R $ kit flop with reset
Xfollow_b vss vdd fire_b toggle_a follow_b DFFHQNx1_ASAP7_75t_R $ kit flop
Xout vss vdd toggle_a follow_b out XNOR2xp5_ASAP7_75t_R $ drives the divider input
Cw_toggle_a toggle_a vss {cwire}
Cw_follow_b follow_b vss {cwire}
.ends interpolator

.subckt interpolator_half start stop vstart bias trim0_n trim1_n trim2_n trim3_n trim4_n trim5_n fire vdd vss

* precharge window, both phases low
Nnor_p1 nor_mid start vdd vdd pmos_lvt l=20n nfin=3 $ series pair, rises in 5 ps into the switch gates
Nnor_p2 precharge stop nor_mid vdd pmos_lvt l=20n nfin=3 $ series pair
Nnor_n1 precharge start vss vss nmos_lvt l=20n nfin=2 $ fast fall ends the precharge
Nnor_n2 precharge stop vss vss nmos_lvt l=20n nfin=2 $ matches the clock side
Ninv_p discharge precharge vdd vdd pmos_lvt l=20n nfin=3 $ drives 16 fins of gate
Ninv_n discharge precharge vss vss nmos_lvt l=20n nfin=2 $ drives 16 fins of gate
Cw_nor_mid nor_mid vss {cwire}
Cw_precharge precharge vss {cwire}
Cw_discharge discharge vss {cwire}

* start voltage switch
Nstart_n ramp precharge vstart vss nmos_slvt l=20n nfin=12 $ 0.6 k with the pmos, settles 1 mv in 42 ps
Nstart_p ramp discharge vstart vdd pmos_slvt l=20n nfin=12 $ carries the upper taps

* constant current discharge and reset
Nswitch ramp discharge source vss nmos_lvt l=20n nfin=4 $ 80 mv drop at 60 ua
Nsource source bias vss vss nmos_lvt l=20n nfin=6 $ 60 ua, mirror ratio 3
Nclear ramp stop vss vss nmos_lvt l=20n nfin=2 $ empties the capacitor within the reset phase
Cw_source source vss {cwire}

* slope capacitor and bank
Cw_ramp ramp vss {cwire}
Cbank0 ramp plate0 {0.8f*cfac} $ unit step of the slope bank
Cbank1 ramp plate1 {1.6f*cfac}
Cbank2 ramp plate2 {3.2f*cfac}
Cbank3 ramp plate3 {6.4f*cfac}
Cbank4 ramp plate4 {12.8f*cfac}
Cbank5 ramp plate5 {25.6f*cfac}
Nbank0 plate0 trim0_n vdd vdd pmos_lvt l=20n nfin=1 $ 0.8 ff per fin, 6 ps
Nbank1 plate1 trim1_n vdd vdd pmos_lvt l=20n nfin=2 $ 0.8 ff per fin, 6 ps
Nbank2 plate2 trim2_n vdd vdd pmos_lvt l=20n nfin=4 $ 0.8 ff per fin, 6 ps
Nbank3 plate3 trim3_n vdd vdd pmos_lvt l=20n nfin=8 $ 0.8 ff per fin, 6 ps
Nbank4 plate4 trim4_n vdd vdd pmos_lvt l=20n nfin=16 $ 0.8 ff per fin, 6 ps
Nbank5 plate5 trim5_n vdd vdd pmos_lvt l=20n nfin=32 $ 0.8 ff per fin, 6 ps
Cw_plate0 plate0 vss {cwire}
Cw_plate1 plate1 vss {cwire}
Cw_plate2 plate2 vss {cwire}
Cw_plate3 plate3 vss {cwire}
Cw_plate4 plate4 vss {cwire}
Cw_plate5 plate5 vss {cwire}

* threshold detector, held low through the precharge so every precharge gives one clean clock
Ndetect_p fire ramp detect_mid vdd pmos_rvt l=20n nfin=1 $ weak pull-up puts the trip near 0.24 v
Nhold_p detect_mid precharge vdd vdd pmos_lvt l=20n nfin=2 $ off while precharging
Ndetect_n fire ramp vss vss nmos_slvt l=20n nfin=2 $ strong pull-down sets the low trip
Nhold_n fire precharge vss vss nmos_lvt l=20n nfin=1 $ holds the clock low while precharging
Cw_detect_mid detect_mid vss {cwire}
Cw_fire fire vss {cwire}
.ends interpolator_half
