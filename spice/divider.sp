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
Xn4 vss vdd n4 load4 INVx1_ASAP7_75t_R
Xrestart vss vdd restart restartb INVx1_ASAP7_75t_R
Cw_load0 load0 vss {cwire}
Cw_load1 load1 vss {cwire}
Cw_load2 load2 vss {cwire}
Cw_load3 load3 vss {cwire}
Cw_load4 load4 vss {cwire}
Cw_restartb restartb vss {cwire}

* restart synchroniser
Xsync restartb in held vdd vss divider_flop
Nh1 heldb held vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static, pass gates and nands
Nh2 heldb held vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: balances the single nmos fin
Cw_held held vss {cwire}
Cw_heldb heldb vss {cwire}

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

* load value, 15 - n after restart, 15 - floor(n/2) for each half
Xfull0 load0 value0 held heldb vdd vss divider_pass
Xfull1 load1 value1 held heldb vdd vss divider_pass
Xfull2 load2 value2 held heldb vdd vss divider_pass
Xfull3 load3 value3 held heldb vdd vss divider_pass
Xhalf0 load1 value0 heldb held vdd vss divider_pass
Xhalf1 load2 value1 heldb held vdd vss divider_pass
Xhalf2 load3 value2 heldb held vdd vss divider_pass
Xhalf3 load4 value3 heldb held vdd vss divider_pass
Cw_value0 value0 vss {cwire}
Cw_value1 value1 vss {cwire}
Cw_value2 value2 vss {cwire}
Cw_value3 value3 vss {cwire}

* load or count
Xload0 value0 next0 select selectb vdd vss divider_pass
Xload1 value1 next1 select selectb vdd vss divider_pass
Xload2 value2 next2 select selectb vdd vss divider_pass
Xload3 value3 next3 select selectb vdd vss divider_pass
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

* terminal pulse, one in cycle at the end of each half
Xterminal early in term vdd vss divider_flop
Cw_term term vss {cwire}

* one more count in the high half of an odd ratio
Ne1 ext_en_stack stateb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: series nor pull-up
Ne2 ext_en load0 ext_en_stack vdd pmos_lvt l=20n nfin=2 $ 2 fins: series nor pull-up
Ne3 ext_en stateb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: nor pull-down
Ne4 ext_en load0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: nor pull-down
Ne5 ext_d term vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: nand pull-up
Ne6 ext_d ext_en vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: nand pull-up
Ne7 ext_d term ext_stack vss nmos_lvt l=20n nfin=2 $ 2 fins: series nand pull-down
Ne8 ext_stack ext_en vss vss nmos_lvt l=20n nfin=2 $ 2 fins: series nand pull-down
Xext ext_d in ext vdd vss divider_flop
Cw_ext_en ext_en vss {cwire}
Cw_ext_en_stack ext_en_stack vss {cwire}
Cw_ext_d ext_d vss {cwire}
Cw_ext_stack ext_stack vss {cwire}
Cw_ext ext vss {cwire}

* state toggles at each terminal count, low while restart is held
Ni1 earlyb early vss vss nmos_lvt l=20n nfin=1 $ 1 fin: drives two pass gates
Ni2 earlyb early vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: balances the single nmos fin
Nf1 keep state vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: nand pull-up
Nf2 keep heldb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: nand pull-up
Nf3 keep state keep_stack vss nmos_lvt l=20n nfin=2 $ 2 fins: series nand pull-down
Nf4 keep_stack heldb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: series nand pull-down
Nf5 flip stateb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: nand pull-up
Nf6 flip heldb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: nand pull-up
Nf7 flip stateb flip_stack vss nmos_lvt l=20n nfin=2 $ 2 fins: series nand pull-down
Nf8 flip_stack heldb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: series nand pull-down
Xkeep keep fb_d early earlyb vdd vss divider_pass
Xflip flip fb_d earlyb early vdd vss divider_pass
Xstate fb_d in state vdd vss divider_flop
Nq1 stateb state vss vss nmos_lvt l=20n nfin=1 $ 1 fin: drives three gates
Nq2 stateb state vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: balances the single nmos fin
Cw_earlyb earlyb vss {cwire}
Cw_keep keep vss {cwire}
Cw_keep_stack keep_stack vss {cwire}
Cw_flip flip vss {cwire}
Cw_flip_stack flip_stack vss {cwire}
Cw_fb_d fb_d vss {cwire}
Cw_state state vss {cwire}
Cw_stateb stateb vss {cwire}

* output flop, same input as the state, keeper holds fb while in is low
Xoutput fb_d in fb vdd vss divider_flop
Nb1 fbb fb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on fb
Nb2 fbb fb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: light load on fb
Nk fb fbb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper, the flop still pulls fb low
Cw_fbb fbb vss {cwire}
Cw_fb fb vss {cwire}

* odd ratio, fb falls on the fall of in, half a period early
Nm1 kill_stack1 stateb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: series nor pull-up
Nm2 kill_stack2 load0 kill_stack1 vdd pmos_lvt l=20n nfin=2 $ 2 fins: series nor pull-up
Nm3 kill early kill_stack2 vdd pmos_lvt l=20n nfin=2 $ 2 fins: series nor pull-up
Nm4 kill stateb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: nor pull-down
Nm5 kill load0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: nor pull-down
Nm6 kill early vss vss nmos_lvt l=20n nfin=1 $ 1 fin: nor pull-down
Nm7 inb in vss vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on in
Nm8 inb in vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: light load on in
Nm9 fb kill kill_fb vss nmos_lvt l=20n nfin=2 $ 2 fins: beats the keeper, static gate on fb
Nm10 kill_fb inb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: series pull-down, clock kept off fb
Cw_kill_stack1 kill_stack1 vss {cwire}
Cw_kill_stack2 kill_stack2 vss {cwire}
Cw_kill kill vss {cwire}
Cw_inb inb vss {cwire}
Cw_kill_fb kill_fb vss {cwire}

* load select
Ns1 select_stack1 term vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: series nor pull-up
Ns2 select_stack2 ext select_stack1 vdd pmos_lvt l=20n nfin=2 $ 2 fins: series nor pull-up
Ns3 selectb held select_stack2 vdd pmos_lvt l=20n nfin=2 $ 2 fins: series nor pull-up
Ns4 selectb term vss vss nmos_lvt l=20n nfin=1 $ 1 fin: nor pull-down
Ns5 selectb ext vss vss nmos_lvt l=20n nfin=1 $ 1 fin: nor pull-down
Ns6 selectb held vss vss nmos_lvt l=20n nfin=1 $ 1 fin: nor pull-down
Ns7 select selectb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: eight pass gates
Ns8 select selectb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: eight pass gates
Cw_select_stack1 select_stack1 vss {cwire}
Cw_select_stack2 select_stack2 vss {cwire}
Cw_selectb selectb vss {cwire}
Cw_select select vss {cwire}

* divide p0 by 2
Xckd ckd p0 ckd vdd vss divider_flop $ 2-fin output, edges under 16 ps into 1 ff of logic at tt
Cw_ckd ckd vss {cwire}
.ends divider
