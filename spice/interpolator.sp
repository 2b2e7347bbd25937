.subckt interpolator a ar b br vstart trim0 trim1 trim2 trim3 trim4 trim5 rst_n out vdd vss

* control buffers
Xtrim0 vss vdd trim0 trim0_n INVx1_ASAP7_75t_R $ input buffer, drives two switches
Xtrim1 vss vdd trim1 trim1_n INVx1_ASAP7_75t_R $ input buffer, drives two switches
Xtrim2 vss vdd trim2 trim2_n INVx1_ASAP7_75t_R $ input buffer, drives two switches
Xtrim3 vss vdd trim3 trim3_n INVx1_ASAP7_75t_R $ input buffer, drives two switches
Xtrim4 vss vdd trim4 trim4_n INVx1_ASAP7_75t_R $ input buffer, drives two switches
Xtrim5 vss vdd trim5 trim5_n INVx1_ASAP7_75t_R $ input buffer, drives two switches
Xreset_n vss vdd rst_n reset_n INVx1_ASAP7_75t_R $ input buffer
Xreset vss vdd reset_n run INVx1_ASAP7_75t_R $ true polarity for the release flop
Cw_trim0 trim0_n vss {cwire}
Cw_trim1 trim1_n vss {cwire}
Cw_trim2 trim2_n vss {cwire}
Cw_trim3 trim3_n vss {cwire}
Cw_trim4 trim4_n vss {cwire}
Cw_trim5 trim5_n vss {cwire}
Cw_reset_n reset_n vss {cwire}
Cw_run run vss {cwire}

* current reference
Rbias vdd bias {16k*rfac} $ 20 ua reference
Nbias bias bias vss vss nmos_lvt l=20n nfin=2 $ mirror ratio 3 into each source
Cbias bias vss {20f*cfac} $ holds the gate against drain kicks
Cw_bias bias vss {cwire}

* half-cells
Xhalf_a a ar vstart bias trim0_n trim1_n trim2_n trim3_n trim4_n trim5_n fire_a vdd vss interpolator_half
Xhalf_b b br vstart bias trim0_n trim1_n trim2_n trim3_n trim4_n trim5_n fire_b vdd vss interpolator_half

* clock buffers, sharp edges for the flops from the slow detector
Nfire_p1 fire_an fire_a vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: light load on the detector
Nfire_n1 fire_an fire_a vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on the detector
Nfire_p2 clock_a fire_an vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: the timed edge into 8 fins of clock
Nfire_n2 clock_a fire_an vss vss nmos_lvt l=20n nfin=2 $ 2 fins: 8 fins of clock
Nfire_p3 fire_bn fire_b vdd vdd pmos_lvt l=20n nfin=1 $ as half-cell a
Nfire_n3 fire_bn fire_b vss vss nmos_lvt l=20n nfin=1 $ as half-cell a
Nfire_p4 clock_b fire_bn vdd vdd pmos_lvt l=20n nfin=3 $ as half-cell a
Nfire_n4 clock_b fire_bn vss vss nmos_lvt l=20n nfin=2 $ as half-cell a
Cw_fire_a fire_a vss {cwire}
Cw_fire_b fire_b vss {cwire}
Cw_fire_an fire_an vss {cwire}
Cw_fire_bn fire_bn vss {cwire}
Cw_clock_a clock_a vss {cwire}
Cw_clock_b clock_b vss {cwire}

* reset release on the rise of br, between the fires of b and a; high holds the toggle
Xrelease run br hold vdd vss interpolator_flop
Cw_hold hold vss {cwire}

* toggle on a, b copies it, so out rises on a's fire whatever the start state
Xtoggle_a clock_a hold toggle_a vdd vss interpolator_toggle
Xfollow_b toggle_a clock_b follow_b vdd vss interpolator_flop
Cw_toggle_a toggle_a vss {cwire}
Cw_follow_b follow_b vss {cwire}

* xnor, each output edge two stages after its flop's clock in both directions
Ninv_ta_p toggle_an toggle_a vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: matches the toggle's two-stage rise
Ninv_ta_n toggle_an toggle_a vss vss nmos_lvt l=20n nfin=1 $ 1 fin: one aoi input
Ninv_fb_p follow_bn follow_b vdd vdd pmos_lvt l=20n nfin=2 $ as the toggle side
Ninv_fb_n follow_bn follow_b vss vss nmos_lvt l=20n nfin=1 $ as the toggle side
Nxor_n1 differ toggle_a same1 vss nmos_lvt l=20n nfin=2 $ 2 fins: series pull-down, out's rise
Nxor_n2 same1 follow_b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: series pull-down, out's rise
Nxor_n3 differ toggle_an same0 vss nmos_lvt l=20n nfin=2 $ 2 fins: series pull-down, out's rise
Nxor_n4 same0 follow_bn vss vss nmos_lvt l=20n nfin=2 $ 2 fins: series pull-down, out's rise
Nxor_p1 upper toggle_a vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: series pull-up, out's fall
Nxor_p2 upper follow_b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: series pull-up, out's fall
Nxor_p3 differ toggle_an upper vdd pmos_lvt l=20n nfin=2 $ 2 fins: series pull-up, out's fall
Nxor_p4 differ follow_bn upper vdd pmos_lvt l=20n nfin=2 $ 2 fins: series pull-up, out's fall
Nout_p out differ vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: the timed rise into the divider's clock pins
Nout_n out differ vss vss nmos_lvt l=20n nfin=3 $ 3 fins: the divider's clock pins
Cw_toggle_an toggle_an vss {cwire}
Cw_follow_bn follow_bn vss {cwire}
Cw_same1 same1 vss {cwire}
Cw_same0 same0 vss {cwire}
Cw_upper upper vss {cwire}
Cw_differ differ vss {cwire}
.ends interpolator

.subckt interpolator_flop d clk q vdd vss
* tspc, q is the complement of d at the rise of clk
Np1 a d vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: input stage settles inside the clock's low phase
Np2 x clk a vdd pmos_lvt l=20n nfin=2 $ 2 fins: series with the input pmos
Nn1 x d vss vss nmos_lvt l=20n nfin=1 $ 1 fin: input pull-down, light load on d
Np3 y clk vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: precharge only
Nn2 y x b vss nmos_lvt l=20n nfin=3 $ 3 fins: fast evaluate, beats the keeper
Nn3 b clk vss vss nmos_lvt l=20n nfin=3 $ 3 fins: series with the evaluate nmos
Nk1 k q vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin rvt: weak keeper through a long clock high
Nk2 y q k vdd pmos_rvt l=20n nfin=1 $ stacked, a third of the evaluate
Np4 q y vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives the xnor and a flop input
Nn4 q clk c vss nmos_lvt l=20n nfin=2 $ 2 fins: series output pull-down
Nn5 c y vss vss nmos_lvt l=20n nfin=2 $ 2 fins: series output pull-down
Cw_a a vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_b b vss {cwire}
Cw_c c vss {cwire}
Cw_k k vss {cwire}
.ends interpolator_flop

.subckt interpolator_toggle clk hold q vdd vss
* tspc with its complement fed back, hold high forces q high
Np1 a q vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: input stage settles inside the clock's low phase
Np2 x clk a vdd pmos_lvt l=20n nfin=2 $ 2 fins: series with the input pmos
Nn1 x q vss vss nmos_lvt l=20n nfin=1 $ 1 fin: input pull-down
Np3 p clk vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: precharge, series with the hold switch
Nrelease y hold p vdd pmos_lvt l=20n nfin=2 $ 2 fins: no precharge while held
Nn2 y x b vss nmos_lvt l=20n nfin=3 $ 3 fins: fast evaluate, beats the keeper
Nn3 b clk vss vss nmos_lvt l=20n nfin=3 $ 3 fins: series with the evaluate nmos
Nhold y hold vss vss nmos_lvt l=20n nfin=1 $ 1 fin: holds y low, so q high
Nk1 k q vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin rvt: weak keeper through a long clock high
Nk2 y q k vdd pmos_rvt l=20n nfin=1 $ stacked, a third of the evaluate
Np4 q y vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: the timed rise into the xnor and two flop inputs
Nn4 q clk c vss nmos_lvt l=20n nfin=2 $ 2 fins: series output pull-down
Nn5 c y vss vss nmos_lvt l=20n nfin=2 $ 2 fins: series output pull-down
Cw_a a vss {cwire}
Cw_x x vss {cwire}
Cw_p p vss {cwire}
Cw_y y vss {cwire}
Cw_b b vss {cwire}
Cw_c c vss {cwire}
Cw_k k vss {cwire}
.ends interpolator_toggle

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
