.subckt divider_flop d clk q vdd vss
Np1 a d vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: input stage rises inside half a 6 GHz cycle
Np2 x clk a vdd pmos_lvt l=20n nfin=2 $ 2 fins: series with the input pmos
Nn1 x d vss vss nmos_lvt l=20n nfin=1 $ 1 fin: input pull-down, light load on d
Np3 y clk vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: precharge only
Nn2 y x b vss nmos_lvt l=20n nfin=2 $ 2 fins: fast evaluate keeps the output dip short
Nn3 b clk vss vss nmos_lvt l=20n nfin=2 $ 2 fins: series with the evaluate nmos
Np4 q y vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives the next stage and its pass gates
Nn4 q clk c vss nmos_lvt l=20n nfin=2 $ 2 fins: series output pull-down
Nn5 c y vss vss nmos_lvt l=20n nfin=2 $ 2 fins: series output pull-down
Cw_a a vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_b b vss {cwire}
Cw_c c vss {cwire}
.ends divider_flop

.subckt divider_pass a b on off vdd vss
Nn a on b vss nmos_lvt l=20n nfin=1 $ 1 fin: drives one gate pair
Np a off b vdd pmos_lvt l=20n nfin=1 $ 1 fin: drives one gate pair
.ends divider_pass

.subckt divider in p0 n0 n1 n2 n3 n4 restart fb ckd vdd vss

* input cells
Xn0 vss vdd n0 load0 INVx1_ASAP7_75t_R
Xn1 vss vdd n1 load1 INVx1_ASAP7_75t_R
Xn2 vss vdd n2 load2 INVx1_ASAP7_75t_R
Xn3 vss vdd n3 load3 INVx1_ASAP7_75t_R
Xrestart vss vdd restart restartb INVx1_ASAP7_75t_R
Cw_load0 load0 vss {cwire}
Cw_load1 load1 vss {cwire}
Cw_load2 load2 vss {cwire}
Cw_load3 load3 vss {cwire}
Cw_restartb restartb vss {cwire}

* restart synchroniser
Xsync restartb in held vdd vss divider_flop
Cw_held held vss {cwire}

* counter state, flops hold the complement
Xbit0 next0 in bitb0 vdd vss divider_flop
Xbit1 next1 in bitb1 vdd vss divider_flop
Xbit2 next2 in bitb2 vdd vss divider_flop
Xbit3 next3 in bitb3 vdd vss divider_flop
Nt0n bit0 bitb0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: drives pass gates and one nand
Nt0p bit0 bitb0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: balances the single nmos fin
Nt1n bit1 bitb1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: drives pass gates and one nand
Nt1p bit1 bitb1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: balances the single nmos fin
Nt2n bit2 bitb2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: drives pass gates and one nand
Nt2p bit2 bitb2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: balances the single nmos fin
Nt3n bit3 bitb3 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: drives pass gates and one nand
Nt3p bit3 bitb3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: balances the single nmos fin
Cw_bit0 bit0 vss {cwire}
Cw_bit1 bit1 vss {cwire}
Cw_bit2 bit2 vss {cwire}
Cw_bit3 bit3 vss {cwire}
Cw_bitb0 bitb0 vss {cwire}
Cw_bitb1 bitb1 vss {cwire}
Cw_bitb2 bitb2 vss {cwire}
Cw_bitb3 bitb3 vss {cwire}

* carries
Nc1 carry2_stack bitb0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: series nor pull-up
Nc2 carry2 bitb1 carry2_stack vdd pmos_lvt l=20n nfin=2 $ 2 fins: series nor pull-up
Nc3 carry2 bitb0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: nor pull-down
Nc4 carry2 bitb1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: nor pull-down
Nc5 carryb2 carry2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: pass gates and the next nor
Nc6 carryb2 carry2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: balances the single nmos fin
Nc7 carry3_stack carryb2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: series nor pull-up
Nc8 carry3 bitb2 carry3_stack vdd pmos_lvt l=20n nfin=2 $ 2 fins: series nor pull-up
Nc9 carry3 carryb2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: nor pull-down
Nc10 carry3 bitb2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: nor pull-down
Nc11 carryb3 carry3 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: drives two pass gates
Nc12 carryb3 carry3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: balances the single nmos fin
Cw_carry2 carry2 vss {cwire}
Cw_carry2_stack carry2_stack vss {cwire}
Cw_carryb2 carryb2 vss {cwire}
Cw_carry3 carry3 vss {cwire}
Cw_carry3_stack carry3_stack vss {cwire}
Cw_carryb3 carryb3 vss {cwire}

* sum bits
Xsum1a bitb1 count1 bit0 bitb0 vdd vss divider_pass
Xsum1b bit1 count1 bitb0 bit0 vdd vss divider_pass
Xsum2a bitb2 count2 carry2 carryb2 vdd vss divider_pass
Xsum2b bit2 count2 carryb2 carry2 vdd vss divider_pass
Xsum3a bitb3 count3 carry3 carryb3 vdd vss divider_pass
Xsum3b bit3 count3 carryb3 carry3 vdd vss divider_pass
Cw_count1 count1 vss {cwire}
Cw_count2 count2 vss {cwire}
Cw_count3 count3 vss {cwire}

* load or count
Xload0 load0 next0 select selectb vdd vss divider_pass
Xload1 load1 next1 select selectb vdd vss divider_pass
Xload2 load2 next2 select selectb vdd vss divider_pass
Xload3 load3 next3 select selectb vdd vss divider_pass
Xcount0 bitb0 next0 selectb select vdd vss divider_pass
Xcount1 count1 next1 selectb select vdd vss divider_pass
Xcount2 count2 next2 selectb select vdd vss divider_pass
Xcount3 count3 next3 selectb select vdd vss divider_pass
Cw_next0 next0 vss {cwire}
Cw_next1 next1 vss {cwire}
Cw_next2 next2 vss {cwire}
Cw_next3 next3 vss {cwire}

* terminal state 13, one cycle ahead of the load
Nd1 early bit0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: nand pull-up
Nd2 early bitb1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: nand pull-up
Nd3 early bit2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: nand pull-up
Nd4 early bit3 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: nand pull-up
Nd5 early bit0 early1 vss nmos_lvt l=20n nfin=2 $ 2 fins: four-high stack
Nd6 early1 bitb1 early2 vss nmos_lvt l=20n nfin=2 $ 2 fins: four-high stack
Nd7 early2 bit2 early3 vss nmos_lvt l=20n nfin=2 $ 2 fins: four-high stack
Nd8 early3 bit3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: four-high stack
Cw_early early vss {cwire}
Cw_early1 early1 vss {cwire}
Cw_early2 early2 vss {cwire}
Cw_early3 early3 vss {cwire}

* output flop, fb is low between pulses so the flop's output dip never reaches it
Xterminal early in fb vdd vss divider_flop

* load select
Ns1 select_stack fb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: series nor pull-up
Ns2 selectb held select_stack vdd pmos_lvt l=20n nfin=2 $ 2 fins: series nor pull-up
Ns3 selectb fb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: nor pull-down
Ns4 selectb held vss vss nmos_lvt l=20n nfin=1 $ 1 fin: nor pull-down
Ns5 select selectb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: eight pass gates
Ns6 select selectb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: eight pass gates
Cw_selectp select_stack vss {cwire}
Cw_selectb selectb vss {cwire}
Cw_select select vss {cwire}
Cw_fb fb vss {cwire}

* divide p0 by 4
Xhalf half p0 half vdd vss divider_flop
Xquarter ckd half ckd vdd vss divider_flop
Cw_half half vss {cwire}
Cw_ckd ckd vss {cwire}
.ends divider
