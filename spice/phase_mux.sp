.subckt phase_mux_flop d clk q qb vdd vss nev=3 npre=3
* tspc, q takes the inverse of d at the rise of clk; qb and a weak keeper make q static
Np1 a d vdd vdd pmos_lvt l=20n nfin=1 $ charges x while clk is low, off the timed path
Np2 x clk a vdd pmos_lvt l=20n nfin=1 $ series with np1, light clock load
Nn1 x d vss vss nmos_lvt l=20n nfin=1 $ clears x when d rises
Np3 y clk vdd vdd pmos_lvt l=20n nfin={npre} $ precharge, 3 fins fill y inside a 10 ps low pulse
Nn2 y x b vss nmos_lvt l=20n nfin={nev} $ evaluate, y falls in a few ps
Nn3 b clk vss vss nmos_lvt l=20n nfin={nev} $ series with the evaluate nmos
Nk y q vdd vdd pmos_rvt l=20n nfin=1 $ weak keeper of y while q is low
Np4 q y vdd vdd pmos_lvt l=20n nfin=4 $ q rise, a timed edge, into about 11 fins
Nn4 q clk c vss nmos_lvt l=20n nfin={nev} $ q fall, series pair
Nn5 c y vss vss nmos_lvt l=20n nfin={nev} $ q fall, series pair
Nqb_p qb q vdd vdd pmos_lvt l=20n nfin=3 $ drives 4 gate fins, a nand and the keeper
Nqb_n qb q vss vss nmos_lvt l=20n nfin=2 $ drives 4 gate fins, a nand and the keeper
Nkeep_p q qb vdd vdd pmos_rvt l=40n nfin=1 $ weak keeper, holds q while clk is low
Nkeep_n q qb vss vss nmos_rvt l=40n nfin=1 $ weak keeper, the output stage overrides it
Cw_a a vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_b b vss {cwire}
Cw_c c vss {cwire}
.ends phase_mux_flop

.subckt phase_mux p0 p1 p2 p3 p4 p5 sel0 sel1 sel2 sel3 sel4 sel5 a ar b br vdd vss

* phase inputs, one inverter on every phase
Nphase_p0 phase_n0 p0 vdd vdd pmos_lvt l=20n nfin=24 $ 24 fins: threshold spread over slow ring edges
Nphase_n0 phase_n0 p0 vss vss nmos_lvt l=20n nfin=16 $ 16 fins: threshold spread over slow ring edges
Nphase_p1 phase_n1 p1 vdd vdd pmos_lvt l=20n nfin=24 $ 24 fins: threshold spread over slow ring edges
Nphase_n1 phase_n1 p1 vss vss nmos_lvt l=20n nfin=16 $ 16 fins: threshold spread over slow ring edges
Nphase_p2 phase_n2 p2 vdd vdd pmos_lvt l=20n nfin=24 $ 24 fins: threshold spread over slow ring edges
Nphase_n2 phase_n2 p2 vss vss nmos_lvt l=20n nfin=16 $ 16 fins: threshold spread over slow ring edges
Nphase_p3 phase_n3 p3 vdd vdd pmos_lvt l=20n nfin=24 $ 24 fins: threshold spread over slow ring edges
Nphase_n3 phase_n3 p3 vss vss nmos_lvt l=20n nfin=16 $ 16 fins: threshold spread over slow ring edges
Nphase_p4 phase_n4 p4 vdd vdd pmos_lvt l=20n nfin=24 $ 24 fins: threshold spread over slow ring edges
Nphase_n4 phase_n4 p4 vss vss nmos_lvt l=20n nfin=16 $ 16 fins: threshold spread over slow ring edges
Nphase_p5 phase_n5 p5 vdd vdd pmos_lvt l=20n nfin=24 $ 24 fins: threshold spread over slow ring edges
Nphase_n5 phase_n5 p5 vss vss nmos_lvt l=20n nfin=16 $ 16 fins: threshold spread over slow ring edges
Cw_phase_n0 phase_n0 vss {cwire}
Cw_phase_n1 phase_n1 vss {cwire}
Cw_phase_n2 phase_n2 vss {cwire}
Cw_phase_n3 phase_n3 vss {cwire}
Cw_phase_n4 phase_n4 vss {cwire}
Cw_phase_n5 phase_n5 vss {cwire}

* sample clock, a tap and a driver on every phase so that all six carry one load
Ntap_p0 tap0 p0 vdd vdd pmos_lvt l=20n nfin=2 $ one tap a phase, drives the 10 fins of a driver
Ntap_n0 tap0 p0 vss vss nmos_lvt l=20n nfin=2 $ one tap a phase
Ndrive_p0 sample tap0 vdd vdd pmos_lvt l=20n nfin=6 $ sample flops 0 and 3, 1.6 fF, as on every phase
Ndrive_n0 sample tap0 vss vss nmos_lvt l=20n nfin=4 $ sample flops 0 and 3, 1.6 fF
Ntap_p1 tap1 p1 vdd vdd pmos_lvt l=20n nfin=2 $ one tap a phase, drives the 10 fins of a driver
Ntap_n1 tap1 p1 vss vss nmos_lvt l=20n nfin=2 $ one tap a phase
Ndrive_p1 spare1 tap1 vdd vdd pmos_lvt l=20n nfin=6 $ sample flops 1 and 4, as on p0
Ndrive_n1 spare1 tap1 vss vss nmos_lvt l=20n nfin=4 $ sample flops 1 and 4, as on p0
Ntap_p2 tap2 p2 vdd vdd pmos_lvt l=20n nfin=2 $ one tap a phase, drives the 10 fins of a driver
Ntap_n2 tap2 p2 vss vss nmos_lvt l=20n nfin=2 $ one tap a phase
Ndrive_p2 spare2 tap2 vdd vdd pmos_lvt l=20n nfin=6 $ sample flops 2 and 5, as on p0
Ndrive_n2 spare2 tap2 vss vss nmos_lvt l=20n nfin=4 $ sample flops 2 and 5, as on p0
Ntap_p3 tap3 p3 vdd vdd pmos_lvt l=20n nfin=2 $ one tap a phase, drives the 10 fins of a driver
Ntap_n3 tap3 p3 vss vss nmos_lvt l=20n nfin=2 $ one tap a phase
Ndrive_p3 spare3 tap3 vdd vdd pmos_lvt l=20n nfin=6 $ sample flops 3 and 0, as on p0
Ndrive_n3 spare3 tap3 vss vss nmos_lvt l=20n nfin=4 $ sample flops 3 and 0, as on p0
Ntap_p4 tap4 p4 vdd vdd pmos_lvt l=20n nfin=2 $ one tap a phase, drives the 10 fins of a driver
Ntap_n4 tap4 p4 vss vss nmos_lvt l=20n nfin=2 $ one tap a phase
Ndrive_p4 spare4 tap4 vdd vdd pmos_lvt l=20n nfin=6 $ sample flops 4 and 1, as on p0
Ndrive_n4 spare4 tap4 vss vss nmos_lvt l=20n nfin=4 $ sample flops 4 and 1, as on p0
Ntap_p5 tap5 p5 vdd vdd pmos_lvt l=20n nfin=2 $ one tap a phase, drives the 10 fins of a driver
Ntap_n5 tap5 p5 vss vss nmos_lvt l=20n nfin=2 $ one tap a phase
Ndrive_p5 spare5 tap5 vdd vdd pmos_lvt l=20n nfin=6 $ sample flops 5 and 2, as on p0
Ndrive_n5 spare5 tap5 vss vss nmos_lvt l=20n nfin=4 $ sample flops 5 and 2, as on p0
Cw_tap0 tap0 vss {cwire}
Cw_tap1 tap1 vss {cwire}
Cw_tap2 tap2 vss {cwire}
Cw_tap3 tap3 vss {cwire}
Cw_tap4 tap4 vss {cwire}
Cw_tap5 tap5 vss {cwire}
Cw_sample sample vss {cwire}
Cw_spare1 spare1 vss {cwire}
Cload_spare1 spare1 vss {1.6f*cfac} $ as on every sample clock
Cw_spare2 spare2 vss {cwire}
Cload_spare2 spare2 vss {1.6f*cfac} $ as on every sample clock
Cw_spare3 spare3 vss {cwire}
Cload_spare3 spare3 vss {1.6f*cfac} $ as on every sample clock
Cw_spare4 spare4 vss {cwire}
Cload_spare4 spare4 vss {1.6f*cfac} $ as on every sample clock
Cw_spare5 spare5 vss {cwire}
Cload_spare5 spare5 vss {1.6f*cfac} $ as on every sample clock

* select inputs, bit j sampled on the rise of p(j+3), then of p(j), 120 degrees or more
* before any edge that reads it; the word may read two bits or none for part of a period
Cload_sample sample vss {1.6f*cfac} $ as on the other five sample clocks
Xsel0 vss vdd sel0 sel_n0 INVx1_ASAP7_75t_R $ input buffer
Nrequest_p0 request0 sel_n0 vdd vdd pmos_lvt l=20n nfin=1 $ true select into one flop
Nrequest_n0 request0 sel_n0 vss vss nmos_lvt l=20n nfin=1 $ true select into one flop
Xearly0 request0 spare3 early_n0 early0 vdd vss phase_mux_flop nev=2 npre=1 $ on the driver of p3, half a period to settle
Xsample0 early0 sample want_n0 want0 vdd vss phase_mux_flop nev=2 npre=1 $ on the driver of p0
Xsel1 vss vdd sel1 sel_n1 INVx1_ASAP7_75t_R $ input buffer
Nrequest_p1 request1 sel_n1 vdd vdd pmos_lvt l=20n nfin=1 $ true select into one flop
Nrequest_n1 request1 sel_n1 vss vss nmos_lvt l=20n nfin=1 $ true select into one flop
Xearly1 request1 spare4 early_n1 early1 vdd vss phase_mux_flop nev=2 npre=1 $ on the driver of p4, half a period to settle
Xsample1 early1 spare1 want_n1 want1 vdd vss phase_mux_flop nev=2 npre=1 $ on the driver of p1
Xsel2 vss vdd sel2 sel_n2 INVx1_ASAP7_75t_R $ input buffer
Nrequest_p2 request2 sel_n2 vdd vdd pmos_lvt l=20n nfin=1 $ true select into one flop
Nrequest_n2 request2 sel_n2 vss vss nmos_lvt l=20n nfin=1 $ true select into one flop
Xearly2 request2 spare5 early_n2 early2 vdd vss phase_mux_flop nev=2 npre=1 $ on the driver of p5, half a period to settle
Xsample2 early2 spare2 want_n2 want2 vdd vss phase_mux_flop nev=2 npre=1 $ on the driver of p2
Xsel3 vss vdd sel3 sel_n3 INVx1_ASAP7_75t_R $ input buffer
Nrequest_p3 request3 sel_n3 vdd vdd pmos_lvt l=20n nfin=1 $ true select into one flop
Nrequest_n3 request3 sel_n3 vss vss nmos_lvt l=20n nfin=1 $ true select into one flop
Xearly3 request3 sample early_n3 early3 vdd vss phase_mux_flop nev=2 npre=1 $ on the driver of p0, half a period to settle
Xsample3 early3 spare3 want_n3 want3 vdd vss phase_mux_flop nev=2 npre=1 $ on the driver of p3
Xsel4 vss vdd sel4 sel_n4 INVx1_ASAP7_75t_R $ input buffer
Nrequest_p4 request4 sel_n4 vdd vdd pmos_lvt l=20n nfin=1 $ true select into one flop
Nrequest_n4 request4 sel_n4 vss vss nmos_lvt l=20n nfin=1 $ true select into one flop
Xearly4 request4 spare1 early_n4 early4 vdd vss phase_mux_flop nev=2 npre=1 $ on the driver of p1, half a period to settle
Xsample4 early4 spare4 want_n4 want4 vdd vss phase_mux_flop nev=2 npre=1 $ on the driver of p4
Xsel5 vss vdd sel5 sel_n5 INVx1_ASAP7_75t_R $ input buffer
Nrequest_p5 request5 sel_n5 vdd vdd pmos_lvt l=20n nfin=1 $ true select into one flop
Nrequest_n5 request5 sel_n5 vss vss nmos_lvt l=20n nfin=1 $ true select into one flop
Xearly5 request5 spare2 early_n5 early5 vdd vss phase_mux_flop nev=2 npre=1 $ on the driver of p2, half a period to settle
Xsample5 early5 spare5 want_n5 want5 vdd vss phase_mux_flop nev=2 npre=1 $ on the driver of p5
Cw_sel_n0 sel_n0 vss {cwire}
Cw_request0 request0 vss {cwire}
Cw_early0 early0 vss {cwire}
Cw_early_n0 early_n0 vss {cwire}
Cw_want0 want0 vss {cwire}
Cw_want_n0 want_n0 vss {cwire}
Cw_sel_n1 sel_n1 vss {cwire}
Cw_request1 request1 vss {cwire}
Cw_early1 early1 vss {cwire}
Cw_early_n1 early_n1 vss {cwire}
Cw_want1 want1 vss {cwire}
Cw_want_n1 want_n1 vss {cwire}
Cw_sel_n2 sel_n2 vss {cwire}
Cw_request2 request2 vss {cwire}
Cw_early2 early2 vss {cwire}
Cw_early_n2 early_n2 vss {cwire}
Cw_want2 want2 vss {cwire}
Cw_want_n2 want_n2 vss {cwire}
Cw_sel_n3 sel_n3 vss {cwire}
Cw_request3 request3 vss {cwire}
Cw_early3 early3 vss {cwire}
Cw_early_n3 early_n3 vss {cwire}
Cw_want3 want3 vss {cwire}
Cw_want_n3 want_n3 vss {cwire}
Cw_sel_n4 sel_n4 vss {cwire}
Cw_request4 request4 vss {cwire}
Cw_early4 early4 vss {cwire}
Cw_early_n4 early_n4 vss {cwire}
Cw_want4 want4 vss {cwire}
Cw_want_n4 want_n4 vss {cwire}
Cw_sel_n5 sel_n5 vss {cwire}
Cw_request5 request5 vss {cwire}
Cw_early5 early5 vss {cwire}
Cw_early_n5 early_n5 vss {cwire}
Cw_want5 want5 vss {cwire}
Cw_want_n5 want_n5 vss {cwire}

* next state: on stays on while no other bit is wanted, off follows want j; both bits of a
* move read the new want bit on one retiming edge
Nothers0_p1 others_u0_1 want1 vdd vdd pmos_lvt l=20n nfin=2 $ nor5 of the other wants, 2 fins for the 5-stack rise
Nothers0_p2 others_u0_2 want2 others_u0_1 vdd pmos_lvt l=20n nfin=2 $ series
Nothers0_p3 others_u0_3 want3 others_u0_2 vdd pmos_lvt l=20n nfin=2 $ series
Nothers0_p4 others_u0_4 want4 others_u0_3 vdd pmos_lvt l=20n nfin=2 $ series
Nothers0_p5 others_n0 want5 others_u0_4 vdd pmos_lvt l=20n nfin=2 $ series
Nothers0_n1 others_n0 want1 vss vss nmos_lvt l=20n nfin=1 $ one fin, the fall is the timed edge
Nothers0_n2 others_n0 want2 vss vss nmos_lvt l=20n nfin=1 $ parallel
Nothers0_n3 others_n0 want3 vss vss nmos_lvt l=20n nfin=1 $ parallel
Nothers0_n4 others_n0 want4 vss vss nmos_lvt l=20n nfin=1 $ parallel
Nothers0_n5 others_n0 want5 vss vss nmos_lvt l=20n nfin=1 $ parallel
Nnext0_p1 next_u0 on0 vdd vdd pmos_lvt l=20n nfin=1 $ aoi22 into 2 fins of flop input
Nnext0_p2 next_u0 others_n0 vdd vdd pmos_lvt l=20n nfin=1 $ aoi22
Nnext0_p3 next_n0 off0 next_u0 vdd pmos_lvt l=20n nfin=1 $ aoi22
Nnext0_p4 next_n0 want0 next_u0 vdd pmos_lvt l=20n nfin=1 $ aoi22
Nnext0_n1 next_n0 on0 next_m0 vss nmos_lvt l=20n nfin=1 $ on: stay while no other want
Nnext0_n2 next_m0 others_n0 vss vss nmos_lvt l=20n nfin=1 $ series pair
Nnext0_n3 next_n0 off0 next_w0 vss nmos_lvt l=20n nfin=1 $ off: follow want j
Nnext0_n4 next_w0 want0 vss vss nmos_lvt l=20n nfin=1 $ series pair
Nothers1_p1 others_u1_1 want2 vdd vdd pmos_lvt l=20n nfin=2 $ nor5 of the other wants, 2 fins for the 5-stack rise
Nothers1_p2 others_u1_2 want3 others_u1_1 vdd pmos_lvt l=20n nfin=2 $ series
Nothers1_p3 others_u1_3 want4 others_u1_2 vdd pmos_lvt l=20n nfin=2 $ series
Nothers1_p4 others_u1_4 want5 others_u1_3 vdd pmos_lvt l=20n nfin=2 $ series
Nothers1_p5 others_n1 want0 others_u1_4 vdd pmos_lvt l=20n nfin=2 $ series
Nothers1_n1 others_n1 want2 vss vss nmos_lvt l=20n nfin=1 $ one fin, the fall is the timed edge
Nothers1_n2 others_n1 want3 vss vss nmos_lvt l=20n nfin=1 $ parallel
Nothers1_n3 others_n1 want4 vss vss nmos_lvt l=20n nfin=1 $ parallel
Nothers1_n4 others_n1 want5 vss vss nmos_lvt l=20n nfin=1 $ parallel
Nothers1_n5 others_n1 want0 vss vss nmos_lvt l=20n nfin=1 $ parallel
Nnext1_p1 next_u1 on1 vdd vdd pmos_lvt l=20n nfin=1 $ aoi22 into 2 fins of flop input
Nnext1_p2 next_u1 others_n1 vdd vdd pmos_lvt l=20n nfin=1 $ aoi22
Nnext1_p3 next_n1 off1 next_u1 vdd pmos_lvt l=20n nfin=1 $ aoi22
Nnext1_p4 next_n1 want1 next_u1 vdd pmos_lvt l=20n nfin=1 $ aoi22
Nnext1_n1 next_n1 on1 next_m1 vss nmos_lvt l=20n nfin=1 $ on: stay while no other want
Nnext1_n2 next_m1 others_n1 vss vss nmos_lvt l=20n nfin=1 $ series pair
Nnext1_n3 next_n1 off1 next_w1 vss nmos_lvt l=20n nfin=1 $ off: follow want j
Nnext1_n4 next_w1 want1 vss vss nmos_lvt l=20n nfin=1 $ series pair
Nothers2_p1 others_u2_1 want3 vdd vdd pmos_lvt l=20n nfin=2 $ nor5 of the other wants, 2 fins for the 5-stack rise
Nothers2_p2 others_u2_2 want4 others_u2_1 vdd pmos_lvt l=20n nfin=2 $ series
Nothers2_p3 others_u2_3 want5 others_u2_2 vdd pmos_lvt l=20n nfin=2 $ series
Nothers2_p4 others_u2_4 want0 others_u2_3 vdd pmos_lvt l=20n nfin=2 $ series
Nothers2_p5 others_n2 want1 others_u2_4 vdd pmos_lvt l=20n nfin=2 $ series
Nothers2_n1 others_n2 want3 vss vss nmos_lvt l=20n nfin=1 $ one fin, the fall is the timed edge
Nothers2_n2 others_n2 want4 vss vss nmos_lvt l=20n nfin=1 $ parallel
Nothers2_n3 others_n2 want5 vss vss nmos_lvt l=20n nfin=1 $ parallel
Nothers2_n4 others_n2 want0 vss vss nmos_lvt l=20n nfin=1 $ parallel
Nothers2_n5 others_n2 want1 vss vss nmos_lvt l=20n nfin=1 $ parallel
Nnext2_p1 next_u2 on2 vdd vdd pmos_lvt l=20n nfin=1 $ aoi22 into 2 fins of flop input
Nnext2_p2 next_u2 others_n2 vdd vdd pmos_lvt l=20n nfin=1 $ aoi22
Nnext2_p3 next_n2 off2 next_u2 vdd pmos_lvt l=20n nfin=1 $ aoi22
Nnext2_p4 next_n2 want2 next_u2 vdd pmos_lvt l=20n nfin=1 $ aoi22
Nnext2_n1 next_n2 on2 next_m2 vss nmos_lvt l=20n nfin=1 $ on: stay while no other want
Nnext2_n2 next_m2 others_n2 vss vss nmos_lvt l=20n nfin=1 $ series pair
Nnext2_n3 next_n2 off2 next_w2 vss nmos_lvt l=20n nfin=1 $ off: follow want j
Nnext2_n4 next_w2 want2 vss vss nmos_lvt l=20n nfin=1 $ series pair
Nothers3_p1 others_u3_1 want4 vdd vdd pmos_lvt l=20n nfin=2 $ nor5 of the other wants, 2 fins for the 5-stack rise
Nothers3_p2 others_u3_2 want5 others_u3_1 vdd pmos_lvt l=20n nfin=2 $ series
Nothers3_p3 others_u3_3 want0 others_u3_2 vdd pmos_lvt l=20n nfin=2 $ series
Nothers3_p4 others_u3_4 want1 others_u3_3 vdd pmos_lvt l=20n nfin=2 $ series
Nothers3_p5 others_n3 want2 others_u3_4 vdd pmos_lvt l=20n nfin=2 $ series
Nothers3_n1 others_n3 want4 vss vss nmos_lvt l=20n nfin=1 $ one fin, the fall is the timed edge
Nothers3_n2 others_n3 want5 vss vss nmos_lvt l=20n nfin=1 $ parallel
Nothers3_n3 others_n3 want0 vss vss nmos_lvt l=20n nfin=1 $ parallel
Nothers3_n4 others_n3 want1 vss vss nmos_lvt l=20n nfin=1 $ parallel
Nothers3_n5 others_n3 want2 vss vss nmos_lvt l=20n nfin=1 $ parallel
Nnext3_p1 next_u3 on3 vdd vdd pmos_lvt l=20n nfin=1 $ aoi22 into 2 fins of flop input
Nnext3_p2 next_u3 others_n3 vdd vdd pmos_lvt l=20n nfin=1 $ aoi22
Nnext3_p3 next_n3 off3 next_u3 vdd pmos_lvt l=20n nfin=1 $ aoi22
Nnext3_p4 next_n3 want3 next_u3 vdd pmos_lvt l=20n nfin=1 $ aoi22
Nnext3_n1 next_n3 on3 next_m3 vss nmos_lvt l=20n nfin=1 $ on: stay while no other want
Nnext3_n2 next_m3 others_n3 vss vss nmos_lvt l=20n nfin=1 $ series pair
Nnext3_n3 next_n3 off3 next_w3 vss nmos_lvt l=20n nfin=1 $ off: follow want j
Nnext3_n4 next_w3 want3 vss vss nmos_lvt l=20n nfin=1 $ series pair
Nothers4_p1 others_u4_1 want5 vdd vdd pmos_lvt l=20n nfin=2 $ nor5 of the other wants, 2 fins for the 5-stack rise
Nothers4_p2 others_u4_2 want0 others_u4_1 vdd pmos_lvt l=20n nfin=2 $ series
Nothers4_p3 others_u4_3 want1 others_u4_2 vdd pmos_lvt l=20n nfin=2 $ series
Nothers4_p4 others_u4_4 want2 others_u4_3 vdd pmos_lvt l=20n nfin=2 $ series
Nothers4_p5 others_n4 want3 others_u4_4 vdd pmos_lvt l=20n nfin=2 $ series
Nothers4_n1 others_n4 want5 vss vss nmos_lvt l=20n nfin=1 $ one fin, the fall is the timed edge
Nothers4_n2 others_n4 want0 vss vss nmos_lvt l=20n nfin=1 $ parallel
Nothers4_n3 others_n4 want1 vss vss nmos_lvt l=20n nfin=1 $ parallel
Nothers4_n4 others_n4 want2 vss vss nmos_lvt l=20n nfin=1 $ parallel
Nothers4_n5 others_n4 want3 vss vss nmos_lvt l=20n nfin=1 $ parallel
Nnext4_p1 next_u4 on4 vdd vdd pmos_lvt l=20n nfin=1 $ aoi22 into 2 fins of flop input
Nnext4_p2 next_u4 others_n4 vdd vdd pmos_lvt l=20n nfin=1 $ aoi22
Nnext4_p3 next_n4 off4 next_u4 vdd pmos_lvt l=20n nfin=1 $ aoi22
Nnext4_p4 next_n4 want4 next_u4 vdd pmos_lvt l=20n nfin=1 $ aoi22
Nnext4_n1 next_n4 on4 next_m4 vss nmos_lvt l=20n nfin=1 $ on: stay while no other want
Nnext4_n2 next_m4 others_n4 vss vss nmos_lvt l=20n nfin=1 $ series pair
Nnext4_n3 next_n4 off4 next_w4 vss nmos_lvt l=20n nfin=1 $ off: follow want j
Nnext4_n4 next_w4 want4 vss vss nmos_lvt l=20n nfin=1 $ series pair
Nothers5_p1 others_u5_1 want0 vdd vdd pmos_lvt l=20n nfin=2 $ nor5 of the other wants, 2 fins for the 5-stack rise
Nothers5_p2 others_u5_2 want1 others_u5_1 vdd pmos_lvt l=20n nfin=2 $ series
Nothers5_p3 others_u5_3 want2 others_u5_2 vdd pmos_lvt l=20n nfin=2 $ series
Nothers5_p4 others_u5_4 want3 others_u5_3 vdd pmos_lvt l=20n nfin=2 $ series
Nothers5_p5 others_n5 want4 others_u5_4 vdd pmos_lvt l=20n nfin=2 $ series
Nothers5_n1 others_n5 want0 vss vss nmos_lvt l=20n nfin=1 $ one fin, the fall is the timed edge
Nothers5_n2 others_n5 want1 vss vss nmos_lvt l=20n nfin=1 $ parallel
Nothers5_n3 others_n5 want2 vss vss nmos_lvt l=20n nfin=1 $ parallel
Nothers5_n4 others_n5 want3 vss vss nmos_lvt l=20n nfin=1 $ parallel
Nothers5_n5 others_n5 want4 vss vss nmos_lvt l=20n nfin=1 $ parallel
Nnext5_p1 next_u5 on5 vdd vdd pmos_lvt l=20n nfin=1 $ aoi22 into 2 fins of flop input
Nnext5_p2 next_u5 others_n5 vdd vdd pmos_lvt l=20n nfin=1 $ aoi22
Nnext5_p3 next_n5 off5 next_u5 vdd pmos_lvt l=20n nfin=1 $ aoi22
Nnext5_p4 next_n5 want5 next_u5 vdd pmos_lvt l=20n nfin=1 $ aoi22
Nnext5_n1 next_n5 on5 next_m5 vss nmos_lvt l=20n nfin=1 $ on: stay while no other want
Nnext5_n2 next_m5 others_n5 vss vss nmos_lvt l=20n nfin=1 $ series pair
Nnext5_n3 next_n5 off5 next_w5 vss nmos_lvt l=20n nfin=1 $ off: follow want j
Nnext5_n4 next_w5 want5 vss vss nmos_lvt l=20n nfin=1 $ series pair
Cw_others_u0_1 others_u0_1 vss {cwire}
Cw_others_u0_2 others_u0_2 vss {cwire}
Cw_others_u0_3 others_u0_3 vss {cwire}
Cw_others_u0_4 others_u0_4 vss {cwire}
Cw_others_n0 others_n0 vss {cwire}
Cw_next_u0 next_u0 vss {cwire}
Cw_next_m0 next_m0 vss {cwire}
Cw_next_w0 next_w0 vss {cwire}
Cw_next_n0 next_n0 vss {cwire}
Cw_others_u1_1 others_u1_1 vss {cwire}
Cw_others_u1_2 others_u1_2 vss {cwire}
Cw_others_u1_3 others_u1_3 vss {cwire}
Cw_others_u1_4 others_u1_4 vss {cwire}
Cw_others_n1 others_n1 vss {cwire}
Cw_next_u1 next_u1 vss {cwire}
Cw_next_m1 next_m1 vss {cwire}
Cw_next_w1 next_w1 vss {cwire}
Cw_next_n1 next_n1 vss {cwire}
Cw_others_u2_1 others_u2_1 vss {cwire}
Cw_others_u2_2 others_u2_2 vss {cwire}
Cw_others_u2_3 others_u2_3 vss {cwire}
Cw_others_u2_4 others_u2_4 vss {cwire}
Cw_others_n2 others_n2 vss {cwire}
Cw_next_u2 next_u2 vss {cwire}
Cw_next_m2 next_m2 vss {cwire}
Cw_next_w2 next_w2 vss {cwire}
Cw_next_n2 next_n2 vss {cwire}
Cw_others_u3_1 others_u3_1 vss {cwire}
Cw_others_u3_2 others_u3_2 vss {cwire}
Cw_others_u3_3 others_u3_3 vss {cwire}
Cw_others_u3_4 others_u3_4 vss {cwire}
Cw_others_n3 others_n3 vss {cwire}
Cw_next_u3 next_u3 vss {cwire}
Cw_next_m3 next_m3 vss {cwire}
Cw_next_w3 next_w3 vss {cwire}
Cw_next_n3 next_n3 vss {cwire}
Cw_others_u4_1 others_u4_1 vss {cwire}
Cw_others_u4_2 others_u4_2 vss {cwire}
Cw_others_u4_3 others_u4_3 vss {cwire}
Cw_others_u4_4 others_u4_4 vss {cwire}
Cw_others_n4 others_n4 vss {cwire}
Cw_next_u4 next_u4 vss {cwire}
Cw_next_m4 next_m4 vss {cwire}
Cw_next_w4 next_w4 vss {cwire}
Cw_next_n4 next_n4 vss {cwire}
Cw_others_u5_1 others_u5_1 vss {cwire}
Cw_others_u5_2 others_u5_2 vss {cwire}
Cw_others_u5_3 others_u5_3 vss {cwire}
Cw_others_u5_4 others_u5_4 vss {cwire}
Cw_others_n5 others_n5 vss {cwire}
Cw_next_u5 next_u5 vss {cwire}
Cw_next_m5 next_m5 vss {cwire}
Cw_next_w5 next_w5 vss {cwire}
Cw_next_n5 next_n5 vss {cwire}

* retiming clocks from the ring itself: the rise of p(j+3) while bit j+1 is neither on nor
* wanted, else of p(j+4); the choice never changes between those two edges
Nchoose0_p1 choose0 want_n1 vdd vdd pmos_lvt l=20n nfin=1 $ nand, high while bit j+1 is on or wanted
Nchoose0_p2 choose0 off1 vdd vdd pmos_lvt l=20n nfin=1 $ nand
Nchoose0_n1 choose0 want_n1 choose_m0 vss nmos_lvt l=20n nfin=2 $ series pair
Nchoose0_n2 choose_m0 off1 vss vss nmos_lvt l=20n nfin=2 $ series pair
Ngate_a_p0 gate_u0 p0 vdd vdd pmos_lvt l=20n nfin=3 $ series pair, the timed rise into 10 fins of flop clock
Ngate_b_p0 clock0 p1 gate_u0 vdd pmos_lvt l=20n nfin=3 $ later phase, the timed rise
Ngate_c_p0 clock0 choose0 gate_u0 vdd pmos_lvt l=20n nfin=3 $ earlier phase alone
Ngate_a_n0 clock0 p0 vss vss nmos_lvt l=20n nfin=2 $ resets the clock
Ngate_b_n0 clock0 p1 gate_m0 vss nmos_lvt l=20n nfin=2 $ series pair, a clean low pulse when the choice changes
Ngate_c_n0 gate_m0 choose0 vss vss nmos_lvt l=20n nfin=2 $ series pair
Xhold0 next_n0 clock0 on0 off0 vdd vss phase_mux_flop $ 10 fins of clock
Nchoose1_p1 choose1 want_n2 vdd vdd pmos_lvt l=20n nfin=1 $ nand, high while bit j+1 is on or wanted
Nchoose1_p2 choose1 off2 vdd vdd pmos_lvt l=20n nfin=1 $ nand
Nchoose1_n1 choose1 want_n2 choose_m1 vss nmos_lvt l=20n nfin=2 $ series pair
Nchoose1_n2 choose_m1 off2 vss vss nmos_lvt l=20n nfin=2 $ series pair
Ngate_a_p1 gate_u1 p1 vdd vdd pmos_lvt l=20n nfin=3 $ series pair, the timed rise into 10 fins of flop clock
Ngate_b_p1 clock1 p2 gate_u1 vdd pmos_lvt l=20n nfin=3 $ later phase, the timed rise
Ngate_c_p1 clock1 choose1 gate_u1 vdd pmos_lvt l=20n nfin=3 $ earlier phase alone
Ngate_a_n1 clock1 p1 vss vss nmos_lvt l=20n nfin=2 $ resets the clock
Ngate_b_n1 clock1 p2 gate_m1 vss nmos_lvt l=20n nfin=2 $ series pair, a clean low pulse when the choice changes
Ngate_c_n1 gate_m1 choose1 vss vss nmos_lvt l=20n nfin=2 $ series pair
Xhold1 next_n1 clock1 on1 off1 vdd vss phase_mux_flop $ 10 fins of clock
Nchoose2_p1 choose2 want_n3 vdd vdd pmos_lvt l=20n nfin=1 $ nand, high while bit j+1 is on or wanted
Nchoose2_p2 choose2 off3 vdd vdd pmos_lvt l=20n nfin=1 $ nand
Nchoose2_n1 choose2 want_n3 choose_m2 vss nmos_lvt l=20n nfin=2 $ series pair
Nchoose2_n2 choose_m2 off3 vss vss nmos_lvt l=20n nfin=2 $ series pair
Ngate_a_p2 gate_u2 p2 vdd vdd pmos_lvt l=20n nfin=3 $ series pair, the timed rise into 10 fins of flop clock
Ngate_b_p2 clock2 p3 gate_u2 vdd pmos_lvt l=20n nfin=3 $ later phase, the timed rise
Ngate_c_p2 clock2 choose2 gate_u2 vdd pmos_lvt l=20n nfin=3 $ earlier phase alone
Ngate_a_n2 clock2 p2 vss vss nmos_lvt l=20n nfin=2 $ resets the clock
Ngate_b_n2 clock2 p3 gate_m2 vss nmos_lvt l=20n nfin=2 $ series pair, a clean low pulse when the choice changes
Ngate_c_n2 gate_m2 choose2 vss vss nmos_lvt l=20n nfin=2 $ series pair
Xhold2 next_n2 clock2 on2 off2 vdd vss phase_mux_flop $ 10 fins of clock
Nchoose3_p1 choose3 want_n4 vdd vdd pmos_lvt l=20n nfin=1 $ nand, high while bit j+1 is on or wanted
Nchoose3_p2 choose3 off4 vdd vdd pmos_lvt l=20n nfin=1 $ nand
Nchoose3_n1 choose3 want_n4 choose_m3 vss nmos_lvt l=20n nfin=2 $ series pair
Nchoose3_n2 choose_m3 off4 vss vss nmos_lvt l=20n nfin=2 $ series pair
Ngate_a_p3 gate_u3 p3 vdd vdd pmos_lvt l=20n nfin=3 $ series pair, the timed rise into 10 fins of flop clock
Ngate_b_p3 clock3 p4 gate_u3 vdd pmos_lvt l=20n nfin=3 $ later phase, the timed rise
Ngate_c_p3 clock3 choose3 gate_u3 vdd pmos_lvt l=20n nfin=3 $ earlier phase alone
Ngate_a_n3 clock3 p3 vss vss nmos_lvt l=20n nfin=2 $ resets the clock
Ngate_b_n3 clock3 p4 gate_m3 vss nmos_lvt l=20n nfin=2 $ series pair, a clean low pulse when the choice changes
Ngate_c_n3 gate_m3 choose3 vss vss nmos_lvt l=20n nfin=2 $ series pair
Xhold3 next_n3 clock3 on3 off3 vdd vss phase_mux_flop $ 10 fins of clock
Nchoose4_p1 choose4 want_n5 vdd vdd pmos_lvt l=20n nfin=1 $ nand, high while bit j+1 is on or wanted
Nchoose4_p2 choose4 off5 vdd vdd pmos_lvt l=20n nfin=1 $ nand
Nchoose4_n1 choose4 want_n5 choose_m4 vss nmos_lvt l=20n nfin=2 $ series pair
Nchoose4_n2 choose_m4 off5 vss vss nmos_lvt l=20n nfin=2 $ series pair
Ngate_a_p4 gate_u4 p4 vdd vdd pmos_lvt l=20n nfin=3 $ series pair, the timed rise into 10 fins of flop clock
Ngate_b_p4 clock4 p5 gate_u4 vdd pmos_lvt l=20n nfin=3 $ later phase, the timed rise
Ngate_c_p4 clock4 choose4 gate_u4 vdd pmos_lvt l=20n nfin=3 $ earlier phase alone
Ngate_a_n4 clock4 p4 vss vss nmos_lvt l=20n nfin=2 $ resets the clock
Ngate_b_n4 clock4 p5 gate_m4 vss nmos_lvt l=20n nfin=2 $ series pair, a clean low pulse when the choice changes
Ngate_c_n4 gate_m4 choose4 vss vss nmos_lvt l=20n nfin=2 $ series pair
Xhold4 next_n4 clock4 on4 off4 vdd vss phase_mux_flop $ 10 fins of clock
Nchoose5_p1 choose5 want_n0 vdd vdd pmos_lvt l=20n nfin=1 $ nand, high while bit j+1 is on or wanted
Nchoose5_p2 choose5 off0 vdd vdd pmos_lvt l=20n nfin=1 $ nand
Nchoose5_n1 choose5 want_n0 choose_m5 vss nmos_lvt l=20n nfin=2 $ series pair
Nchoose5_n2 choose_m5 off0 vss vss nmos_lvt l=20n nfin=2 $ series pair
Ngate_a_p5 gate_u5 p5 vdd vdd pmos_lvt l=20n nfin=3 $ series pair, the timed rise into 10 fins of flop clock
Ngate_b_p5 clock5 p0 gate_u5 vdd pmos_lvt l=20n nfin=3 $ later phase, the timed rise
Ngate_c_p5 clock5 choose5 gate_u5 vdd pmos_lvt l=20n nfin=3 $ earlier phase alone
Ngate_a_n5 clock5 p5 vss vss nmos_lvt l=20n nfin=2 $ resets the clock
Ngate_b_n5 clock5 p0 gate_m5 vss nmos_lvt l=20n nfin=2 $ series pair, a clean low pulse when the choice changes
Ngate_c_n5 gate_m5 choose5 vss vss nmos_lvt l=20n nfin=2 $ series pair
Xhold5 next_n5 clock5 on5 off5 vdd vss phase_mux_flop $ 10 fins of clock
Cw_choose_m0 choose_m0 vss {cwire}
Cw_choose0 choose0 vss {cwire}
Cw_gate_m0 gate_m0 vss {cwire}
Cw_gate_u0 gate_u0 vss {cwire}
Cw_clock0 clock0 vss {cwire}
Cw_on0 on0 vss {cwire}
Cw_off0 off0 vss {cwire}
Cw_choose_m1 choose_m1 vss {cwire}
Cw_choose1 choose1 vss {cwire}
Cw_gate_m1 gate_m1 vss {cwire}
Cw_gate_u1 gate_u1 vss {cwire}
Cw_clock1 clock1 vss {cwire}
Cw_on1 on1 vss {cwire}
Cw_off1 off1 vss {cwire}
Cw_choose_m2 choose_m2 vss {cwire}
Cw_choose2 choose2 vss {cwire}
Cw_gate_m2 gate_m2 vss {cwire}
Cw_gate_u2 gate_u2 vss {cwire}
Cw_clock2 clock2 vss {cwire}
Cw_on2 on2 vss {cwire}
Cw_off2 off2 vss {cwire}
Cw_choose_m3 choose_m3 vss {cwire}
Cw_choose3 choose3 vss {cwire}
Cw_gate_m3 gate_m3 vss {cwire}
Cw_gate_u3 gate_u3 vss {cwire}
Cw_clock3 clock3 vss {cwire}
Cw_on3 on3 vss {cwire}
Cw_off3 off3 vss {cwire}
Cw_choose_m4 choose_m4 vss {cwire}
Cw_choose4 choose4 vss {cwire}
Cw_gate_m4 gate_m4 vss {cwire}
Cw_gate_u4 gate_u4 vss {cwire}
Cw_clock4 clock4 vss {cwire}
Cw_on4 on4 vss {cwire}
Cw_off4 off4 vss {cwire}
Cw_choose_m5 choose_m5 vss {cwire}
Cw_choose5 choose5 vss {cwire}
Cw_gate_m5 gate_m5 vss {cwire}
Cw_gate_u5 gate_u5 vss {cwire}
Cw_clock5 clock5 vss {cwire}
Cw_on5 on5 vss {cwire}
Cw_off5 off5 vss {cwire}

* phase k and phase k+2
Nstart_n0 start_n on0 phase_n0 vss nmos_lvt l=20n nfin=2 $ 3 k against 2 ff of node
Nstart_p0 start_n off0 phase_n0 vdd pmos_lvt l=20n nfin=2 $ 3 k against 2 ff of node
Nstart_n1 start_n on1 phase_n1 vss nmos_lvt l=20n nfin=2 $ 3 k against 2 ff of node
Nstart_p1 start_n off1 phase_n1 vdd pmos_lvt l=20n nfin=2 $ 3 k against 2 ff of node
Nstart_n2 start_n on2 phase_n2 vss nmos_lvt l=20n nfin=2 $ 3 k against 2 ff of node
Nstart_p2 start_n off2 phase_n2 vdd pmos_lvt l=20n nfin=2 $ 3 k against 2 ff of node
Nstart_n3 start_n on3 phase_n3 vss nmos_lvt l=20n nfin=2 $ 3 k against 2 ff of node
Nstart_p3 start_n off3 phase_n3 vdd pmos_lvt l=20n nfin=2 $ 3 k against 2 ff of node
Nstart_n4 start_n on4 phase_n4 vss nmos_lvt l=20n nfin=2 $ 3 k against 2 ff of node
Nstart_p4 start_n off4 phase_n4 vdd pmos_lvt l=20n nfin=2 $ 3 k against 2 ff of node
Nstart_n5 start_n on5 phase_n5 vss nmos_lvt l=20n nfin=2 $ 3 k against 2 ff of node
Nstart_p5 start_n off5 phase_n5 vdd pmos_lvt l=20n nfin=2 $ 3 k against 2 ff of node
Nstop_n0 stop_n on0 phase_n2 vss nmos_lvt l=20n nfin=2 $ as the start gates
Nstop_p0 stop_n off0 phase_n2 vdd pmos_lvt l=20n nfin=2 $ as the start gates
Nstop_n1 stop_n on1 phase_n3 vss nmos_lvt l=20n nfin=2 $ as the start gates
Nstop_p1 stop_n off1 phase_n3 vdd pmos_lvt l=20n nfin=2 $ as the start gates
Nstop_n2 stop_n on2 phase_n4 vss nmos_lvt l=20n nfin=2 $ as the start gates
Nstop_p2 stop_n off2 phase_n4 vdd pmos_lvt l=20n nfin=2 $ as the start gates
Nstop_n3 stop_n on3 phase_n5 vss nmos_lvt l=20n nfin=2 $ as the start gates
Nstop_p3 stop_n off3 phase_n5 vdd pmos_lvt l=20n nfin=2 $ as the start gates
Nstop_n4 stop_n on4 phase_n0 vss nmos_lvt l=20n nfin=2 $ as the start gates
Nstop_p4 stop_n off4 phase_n0 vdd pmos_lvt l=20n nfin=2 $ as the start gates
Nstop_n5 stop_n on5 phase_n1 vss nmos_lvt l=20n nfin=2 $ as the start gates
Nstop_p5 stop_n off5 phase_n1 vdd pmos_lvt l=20n nfin=2 $ as the start gates
Cw_start_n start_n vss {cwire}
Cw_stop_n stop_n vss {cwire}

* outputs
Na_p a start_n vdd vdd pmos_lvt l=20n nfin=4 $ drives half-cell a and the b inverter
Na_n a start_n vss vss nmos_lvt l=20n nfin=3 $ drives half-cell a and the b inverter
Nb_p b a vdd vdd pmos_lvt l=20n nfin=3 $ drives half-cell b
Nb_n b a vss vss nmos_lvt l=20n nfin=2 $ drives half-cell b
Nar_p ar stop_n vdd vdd pmos_lvt l=20n nfin=4 $ drives half-cell a and the br inverter
Nar_n ar stop_n vss vss nmos_lvt l=20n nfin=3 $ drives half-cell a and the br inverter
Nbr_p br ar vdd vdd pmos_lvt l=20n nfin=3 $ drives half-cell b and the release flop
Nbr_n br ar vss vss nmos_lvt l=20n nfin=2 $ drives half-cell b and the release flop
.ends phase_mux
