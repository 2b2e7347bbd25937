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
Nphase_n0 phase_n0 p0 vss vss nmos_lvt l=20n nfin=16 $ 24 fins: threshold spread over slow ring edges
Nphase_p1 phase_n1 p1 vdd vdd pmos_lvt l=20n nfin=24 $ 24 fins: threshold spread over slow ring edges
Nphase_n1 phase_n1 p1 vss vss nmos_lvt l=20n nfin=16 $ 24 fins: threshold spread over slow ring edges
Nphase_p2 phase_n2 p2 vdd vdd pmos_lvt l=20n nfin=24 $ 24 fins: threshold spread over slow ring edges
Nphase_n2 phase_n2 p2 vss vss nmos_lvt l=20n nfin=16 $ 24 fins: threshold spread over slow ring edges
Nphase_p3 phase_n3 p3 vdd vdd pmos_lvt l=20n nfin=24 $ 24 fins: threshold spread over slow ring edges
Nphase_n3 phase_n3 p3 vss vss nmos_lvt l=20n nfin=16 $ 24 fins: threshold spread over slow ring edges
Nphase_p4 phase_n4 p4 vdd vdd pmos_lvt l=20n nfin=24 $ 24 fins: threshold spread over slow ring edges
Nphase_n4 phase_n4 p4 vss vss nmos_lvt l=20n nfin=16 $ 24 fins: threshold spread over slow ring edges
Nphase_p5 phase_n5 p5 vdd vdd pmos_lvt l=20n nfin=24 $ 24 fins: threshold spread over slow ring edges
Nphase_n5 phase_n5 p5 vss vss nmos_lvt l=20n nfin=16 $ 24 fins: threshold spread over slow ring edges
Cw_phase_n0 phase_n0 vss {cwire}
Cw_phase_n1 phase_n1 vss {cwire}
Cw_phase_n2 phase_n2 vss {cwire}
Cw_phase_n3 phase_n3 vss {cwire}
Cw_phase_n4 phase_n4 vss {cwire}
Cw_phase_n5 phase_n5 vss {cwire}

* sample clock, a tap and a driver on every phase so that all six carry one load
Ntap_p0 tap0 p0 vdd vdd pmos_lvt l=20n nfin=2 $ one tap a phase, drives the 10 fins of a driver
Ntap_n0 tap0 p0 vss vss nmos_lvt l=20n nfin=2 $ one tap a phase
Ndrive_p0 sample tap0 vdd vdd pmos_lvt l=20n nfin=6 $ six sample flop clocks, 36 fins, samples 10 ps after a retiming clock
Ndrive_n0 sample tap0 vss vss nmos_lvt l=20n nfin=4 $ six sample flop clocks, 36 fins
Ntap_p1 tap1 p1 vdd vdd pmos_lvt l=20n nfin=2 $ one tap a phase, drives the 10 fins of a driver
Ntap_n1 tap1 p1 vss vss nmos_lvt l=20n nfin=2 $ one tap a phase
Ndrive_p1 spare1 tap1 vdd vdd pmos_lvt l=20n nfin=6 $ as the sample driver, same tap load
Ndrive_n1 spare1 tap1 vss vss nmos_lvt l=20n nfin=4 $ as the sample driver
Ntap_p2 tap2 p2 vdd vdd pmos_lvt l=20n nfin=2 $ one tap a phase, drives the 10 fins of a driver
Ntap_n2 tap2 p2 vss vss nmos_lvt l=20n nfin=2 $ one tap a phase
Ndrive_p2 spare2 tap2 vdd vdd pmos_lvt l=20n nfin=6 $ as the sample driver, same tap load
Ndrive_n2 spare2 tap2 vss vss nmos_lvt l=20n nfin=4 $ as the sample driver
Ntap_p3 tap3 p3 vdd vdd pmos_lvt l=20n nfin=2 $ one tap a phase, drives the 10 fins of a driver
Ntap_n3 tap3 p3 vss vss nmos_lvt l=20n nfin=2 $ one tap a phase
Ndrive_p3 spare3 tap3 vdd vdd pmos_lvt l=20n nfin=6 $ as the sample driver, same tap load
Ndrive_n3 spare3 tap3 vss vss nmos_lvt l=20n nfin=4 $ as the sample driver
Ntap_p4 tap4 p4 vdd vdd pmos_lvt l=20n nfin=2 $ one tap a phase, drives the 10 fins of a driver
Ntap_n4 tap4 p4 vss vss nmos_lvt l=20n nfin=2 $ one tap a phase
Ndrive_p4 spare4 tap4 vdd vdd pmos_lvt l=20n nfin=6 $ as the sample driver, same tap load
Ndrive_n4 spare4 tap4 vss vss nmos_lvt l=20n nfin=4 $ as the sample driver
Ntap_p5 tap5 p5 vdd vdd pmos_lvt l=20n nfin=2 $ one tap a phase, drives the 10 fins of a driver
Ntap_n5 tap5 p5 vss vss nmos_lvt l=20n nfin=2 $ one tap a phase
Ndrive_p5 spare5 tap5 vdd vdd pmos_lvt l=20n nfin=6 $ as the sample driver, same tap load
Ndrive_n5 spare5 tap5 vss vss nmos_lvt l=20n nfin=4 $ as the sample driver
Cw_tap0 tap0 vss {cwire}
Cw_tap1 tap1 vss {cwire}
Cw_tap2 tap2 vss {cwire}
Cw_tap3 tap3 vss {cwire}
Cw_tap4 tap4 vss {cwire}
Cw_tap5 tap5 vss {cwire}
Cw_sample sample vss {cwire}
Cw_spare1 spare1 vss {cwire}
Cload_spare1 spare1 vss {1.6f*cfac} $ 36 fins of sample clock, so the spare switches as the sample driver does
Cw_spare2 spare2 vss {cwire}
Cload_spare2 spare2 vss {1.6f*cfac} $ 36 fins of sample clock, so the spare switches as the sample driver does
Cw_spare3 spare3 vss {cwire}
Cload_spare3 spare3 vss {1.6f*cfac} $ 36 fins of sample clock, so the spare switches as the sample driver does
Cw_spare4 spare4 vss {cwire}
Cload_spare4 spare4 vss {1.6f*cfac} $ 36 fins of sample clock, so the spare switches as the sample driver does
Cw_spare5 spare5 vss {cwire}
Cload_spare5 spare5 vss {1.6f*cfac} $ 36 fins of sample clock, so the spare switches as the sample driver does

* select inputs, sampled together on the rise of p0; a clearing bit has the longer setup, so a
* request on the sampling edge can give two bits for a period but never none
Xsel0 vss vdd sel0 sel_n0 INVx1_ASAP7_75t_R $ input buffer
Nrequest_p0 request0 sel_n0 vdd vdd pmos_lvt l=20n nfin=1 $ true select into one flop
Nrequest_n0 request0 sel_n0 vss vss nmos_lvt l=20n nfin=1 $ true select into one flop
Xsample0 request0 sample want_n0 want0 vdd vss phase_mux_flop nev=2 npre=1 $ 6 fins of clock
Xsel1 vss vdd sel1 sel_n1 INVx1_ASAP7_75t_R $ input buffer
Nrequest_p1 request1 sel_n1 vdd vdd pmos_lvt l=20n nfin=1 $ true select into one flop
Nrequest_n1 request1 sel_n1 vss vss nmos_lvt l=20n nfin=1 $ true select into one flop
Xsample1 request1 sample want_n1 want1 vdd vss phase_mux_flop nev=2 npre=1 $ 6 fins of clock
Xsel2 vss vdd sel2 sel_n2 INVx1_ASAP7_75t_R $ input buffer
Nrequest_p2 request2 sel_n2 vdd vdd pmos_lvt l=20n nfin=1 $ true select into one flop
Nrequest_n2 request2 sel_n2 vss vss nmos_lvt l=20n nfin=1 $ true select into one flop
Xsample2 request2 sample want_n2 want2 vdd vss phase_mux_flop nev=2 npre=1 $ 6 fins of clock
Xsel3 vss vdd sel3 sel_n3 INVx1_ASAP7_75t_R $ input buffer
Nrequest_p3 request3 sel_n3 vdd vdd pmos_lvt l=20n nfin=1 $ true select into one flop
Nrequest_n3 request3 sel_n3 vss vss nmos_lvt l=20n nfin=1 $ true select into one flop
Xsample3 request3 sample want_n3 want3 vdd vss phase_mux_flop nev=2 npre=1 $ 6 fins of clock
Xsel4 vss vdd sel4 sel_n4 INVx1_ASAP7_75t_R $ input buffer
Nrequest_p4 request4 sel_n4 vdd vdd pmos_lvt l=20n nfin=1 $ true select into one flop
Nrequest_n4 request4 sel_n4 vss vss nmos_lvt l=20n nfin=1 $ true select into one flop
Xsample4 request4 sample want_n4 want4 vdd vss phase_mux_flop nev=2 npre=1 $ 6 fins of clock
Xsel5 vss vdd sel5 sel_n5 INVx1_ASAP7_75t_R $ input buffer
Nrequest_p5 request5 sel_n5 vdd vdd pmos_lvt l=20n nfin=1 $ true select into one flop
Nrequest_n5 request5 sel_n5 vss vss nmos_lvt l=20n nfin=1 $ true select into one flop
Xsample5 request5 sample want_n5 want5 vdd vss phase_mux_flop nev=2 npre=1 $ 6 fins of clock
Cw_sel_n0 sel_n0 vss {cwire}
Cw_request0 request0 vss {cwire}
Cw_want0 want0 vss {cwire}
Cw_want_n0 want_n0 vss {cwire}
Cw_sel_n1 sel_n1 vss {cwire}
Cw_request1 request1 vss {cwire}
Cw_want1 want1 vss {cwire}
Cw_want_n1 want_n1 vss {cwire}
Cw_sel_n2 sel_n2 vss {cwire}
Cw_request2 request2 vss {cwire}
Cw_want2 want2 vss {cwire}
Cw_want_n2 want_n2 vss {cwire}
Cw_sel_n3 sel_n3 vss {cwire}
Cw_request3 request3 vss {cwire}
Cw_want3 want3 vss {cwire}
Cw_want_n3 want_n3 vss {cwire}
Cw_sel_n4 sel_n4 vss {cwire}
Cw_request4 request4 vss {cwire}
Cw_want4 want4 vss {cwire}
Cw_want_n4 want_n4 vss {cwire}
Cw_sel_n5 sel_n5 vss {cwire}
Cw_request5 request5 vss {cwire}
Cw_want5 want5 vss {cwire}
Cw_want_n5 want_n5 vss {cwire}

* retiming clocks from the ring itself: the rise of p(j+3) while bit j+1 is neither on nor
* wanted, else of p(j+4); a change of the choice can only remove a rising edge, never add one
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
Xhold0 want_n0 clock0 on0 off0 vdd vss phase_mux_flop $ 10 fins of clock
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
Xhold1 want_n1 clock1 on1 off1 vdd vss phase_mux_flop $ 10 fins of clock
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
Xhold2 want_n2 clock2 on2 off2 vdd vss phase_mux_flop $ 10 fins of clock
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
Xhold3 want_n3 clock3 on3 off3 vdd vss phase_mux_flop $ 10 fins of clock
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
Xhold4 want_n4 clock4 on4 off4 vdd vss phase_mux_flop $ 10 fins of clock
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
Xhold5 want_n5 clock5 on5 off5 vdd vss phase_mux_flop $ 10 fins of clock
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
