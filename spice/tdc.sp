.subckt tdc_flop d clk clkb clkd q vdd vss
Np1 a d vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: the timed edge, d falling
Np2 x clk a vdd pmos_slvt l=20n nfin=2 $ 2 fins: series with the input pmos, sets the aperture
Nn1 x d n vss nmos_lvt l=20n nfin=1 $ 1 fin: resets x when d rises
Nn6 n clkb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: x ignores a tap that clears after the clock rises
Nh1 x y h vss nmos_rvt l=20n nfin=1 $ 1 fin rvt: holds x low against np2's leakage at 125 C
Nh2 h clkd vss vss nmos_lvt l=20n nfin=1 $ 1 fin, late clock: keeper on after y has evaluated
Nh3 x y vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin rvt: holds x high once y falls, off in precharge
Np3 y clk vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: precharge only
Nn2 y x b vss nmos_lvt l=20n nfin=2 $ 2 fins: evaluate beats the keeper
Nn3 b clk vss vss nmos_lvt l=20n nfin=2 $ 2 fins: series with the evaluate nmos
Nk y q vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin rvt: weak keeper, closes the loop with the output stage
Np4 q y vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: 1 fF logic input
Nn4 q clk c vss nmos_lvt l=20n nfin=1 $ 1 fin: series output pull-down
Nn5 c y vss vss nmos_lvt l=20n nfin=1 $ 1 fin: series output pull-down
Cw_a a vss {cwire}
Cw_x x vss {cwire}
Cw_n n vss {cwire}
Cw_h h vss {cwire}
Cw_y y vss {cwire}
Cw_b b vss {cwire}
Cw_c c vss {cwire}
.ends tdc_flop

.subckt tdc_stage a y m vdd vss
Nfn m a vss vss nmos_slvt l=20n nfin=2 $ 2 fins: resets the stage between cycles
Nfp m a vdd vdd pmos_slvt l=20n nfin=3 $ 3 fins: the timed edge, half of a 6 ps step
Nsn y m vss vss nmos_slvt l=20n nfin=4 $ 4 fins: the timed edge into a flop d and the next stage
Nsp y m vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: resets the stage between cycles
Cw_m m vss {cwire}
.ends tdc_stage

.subckt tdc ref fb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ckr rz fz vdd vss

* reference receiver
Nr1n r1 ref vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on the 100 ohm pad
Nr1p r1 ref vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: light load on the 100 ohm pad
Nr2n r2 r1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: delay that sets the zero
Nr2p r2 r1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: delay that sets the zero
Nrdn1 rd1 r2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin rvt: delay that sets the zero
Nrdp1 rd1 r2 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin rvt: delay that sets the zero
Nrdn2 rd2 rd1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: delay that sets the zero
Nrdp2 rd2 rd1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: delay that sets the zero
Nrdn3 rd3 rd2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: delay that sets the zero
Nrdp3 rd3 rd2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: delay that sets the zero
Nrdn4 rd4 rd3 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: delay that sets the zero
Nrdp4 rd4 rd3 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: delay that sets the zero
Nr3n r3 rd4 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: taper toward the clock load
Nr3p r3 rd4 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: taper toward the clock load
Nr4n rz r3 vss vss nmos_lvt l=20n nfin=6 $ 6 fins: 16 flop clocks and the arbiter
Nr4p rz r3 vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: 16 flop clocks and the arbiter
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_rd1 rd1 vss {cwire}
Cw_rd2 rd2 vss {cwire}
Cw_rd3 rd3 vss {cwire}
Cw_rd4 rd4 vss {cwire}
Cw_r3 r3 vss {cwire}
Cw_rz rz vss {cwire}

* late clocks for the flops
Nz1n z1 rz vss vss nmos_lvt l=20n nfin=3 $ 3 fins: 16 hold gates, falls one gate after rz
Nz1p z1 rz vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: 16 hold gates
Nz2n z2 z1 vss vss nmos_rvt l=20n nfin=1 $ 1 fin rvt: delay
Nz2p z2 z1 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin rvt: delay
Nz3n z3 z2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin rvt: delay
Nz3p z3 z2 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin rvt: delay
Nz4n rzk z3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: 16 keeper gates
Nz4p rzk z3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: 16 keeper gates
Cw_z1 z1 vss {cwire}
Cw_z2 z2 vss {cwire}
Cw_z3 z3 vss {cwire}
Cw_rzk rzk vss {cwire}

* logic clock
Nk1n k1 r2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on r2
Nk1p k1 r2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: light load on r2
Nk2n ckr k1 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: logic clock root, rises before q moves
Nk2p ckr k1 vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: logic clock root, rises before q moves
Cw_k1 k1 vss {cwire}
Cw_ckr ckr vss {cwire}

* feedback input
Nbn b fb vss vss nmos_slvt l=20n nfin=4 $ 4 fins: same timed edge as a tap
Nbp b fb vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins: resets the chain between cycles
Cw_b b vss {cwire}

* chain clear, also at stages 6 and 12
Ncl1n c1 b vss vss nmos_slvt l=20n nfin=1 $ 1 fin: light load on b
Ncl1p c1 b vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: light load on b
Ncl2n clr c1 vss vss nmos_slvt l=20n nfin=2 $ 2 fins: clear off before the edge reaches stage 6
Ncl2p clr c1 vdd vdd pmos_slvt l=20n nfin=3 $ 3 fins: the clear edge, two 4-fin gates
Ncm6 m6 clr vss vss nmos_slvt l=20n nfin=4 $ 4 fins: beats stage 6's 3-fin pull-up until tap 5 clears
Ncm12 m12 clr vss vss nmos_slvt l=20n nfin=4 $ 4 fins: beats stage 12's 3-fin pull-up until tap 11 clears
Cw_c1 c1 vss {cwire}
Cw_clr clr vss {cwire}

* delay chain
* every tap falls as fb rises, so all flops see one d polarity and their inverting output is the code bit
Xd0 b t0 m0 vdd vss tdc_stage
Xd1 t0 t1 m1 vdd vss tdc_stage
Xd2 t1 t2 m2 vdd vss tdc_stage
Xd3 t2 t3 m3 vdd vss tdc_stage
Xd4 t3 t4 m4 vdd vss tdc_stage
Xd5 t4 t5 m5 vdd vss tdc_stage
Xd6 t5 t6 m6 vdd vss tdc_stage
Xd7 t6 t7 m7 vdd vss tdc_stage
Xd8 t7 t8 m8 vdd vss tdc_stage
Xd9 t8 t9 m9 vdd vss tdc_stage
Xd10 t9 t10 m10 vdd vss tdc_stage
Xd11 t10 t11 fz vdd vss tdc_stage
Xd12 t11 t12 m12 vdd vss tdc_stage
Xd13 t12 t13 m13 vdd vss tdc_stage
Xd14 t13 t14 m14 vdd vss tdc_stage
Xd15 t14 t15 m15 vdd vss tdc_stage
Xend t15 t16 m16 vdd vss tdc_stage
Cw_t0 t0 vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_t4 t4 vss {cwire}
Cw_t5 t5 vss {cwire}
Cw_t6 t6 vss {cwire}
Cw_t7 t7 vss {cwire}
Cw_t8 t8 vss {cwire}
Cw_t9 t9 vss {cwire}
Cw_t10 t10 vss {cwire}
Cw_t11 t11 vss {cwire}
Cw_t12 t12 vss {cwire}
Cw_t13 t13 vss {cwire}
Cw_t14 t14 vss {cwire}
Cw_t15 t15 vss {cwire}
Cw_t16 t16 vss {cwire}
Cend_load t16 vss {1f*cfac} $ a stage and a sampler input, as every tap carries

* samplers
Xs0 t0 rz z1 rzk q0 vdd vss tdc_flop
Xs1 t1 rz z1 rzk q1 vdd vss tdc_flop
Xs2 t2 rz z1 rzk q2 vdd vss tdc_flop
Xs3 t3 rz z1 rzk q3 vdd vss tdc_flop
Xs4 t4 rz z1 rzk q4 vdd vss tdc_flop
Xs5 t5 rz z1 rzk q5 vdd vss tdc_flop
Xs6 t6 rz z1 rzk q6 vdd vss tdc_flop
Xs7 t7 rz z1 rzk q7 vdd vss tdc_flop
Xs8 t8 rz z1 rzk q8 vdd vss tdc_flop
Xs9 t9 rz z1 rzk q9 vdd vss tdc_flop
Xs10 t10 rz z1 rzk q10 vdd vss tdc_flop
Xs11 t11 rz z1 rzk q11 vdd vss tdc_flop
Xs12 t12 rz z1 rzk q12 vdd vss tdc_flop
Xs13 t13 rz z1 rzk q13 vdd vss tdc_flop
Xs14 t14 rz z1 rzk q14 vdd vss tdc_flop
Xs15 t15 rz z1 rzk q15 vdd vss tdc_flop
.ends tdc
