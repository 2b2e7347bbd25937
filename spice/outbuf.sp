.subckt outbuf in inb clk_out vdd vss

* true path, taper about 3 a stage
Ntrue1_p true1 in vdd vdd pmos_lvt l=20n nfin=4 $ about 1 ff on the ring phase
Ntrue1_n true1 in vss vss nmos_lvt l=20n nfin=4 $ about 1 ff on the ring phase
Ntrue2_p true2 true1 vdd vdd pmos_lvt l=20n nfin=12 $ fanout 3
Ntrue2_n true2 true1 vss vss nmos_lvt l=20n nfin=12 $ fanout 3
Ntrue3_p true3 true2 vdd vdd pmos_lvt l=20n nfin=40 $ fanout 3
Ntrue3_n true3 true2 vss vss nmos_lvt l=20n nfin=36 $ fanout 3
Ntrue4_p clk_out true3 vdd vdd pmos_lvt l=20n nfin=110 $ 120 ff spine, trimmed for duty
Ntrue4_n clk_out true3 vss vss nmos_lvt l=20n nfin=96 $ 120 ff spine in about 15 ps

* complement path, the same load at every node
Ncomp1_p comp1 inb vdd vdd pmos_lvt l=20n nfin=4 $ matches the true path
Ncomp1_n comp1 inb vss vss nmos_lvt l=20n nfin=4 $ matches the true path
Ncomp2_p comp2 comp1 vdd vdd pmos_lvt l=20n nfin=12 $ matches the true path
Ncomp2_n comp2 comp1 vss vss nmos_lvt l=20n nfin=12 $ matches the true path
Ncomp3_p comp3 comp2 vdd vdd pmos_lvt l=20n nfin=40 $ matches the true path
Ncomp3_n comp3 comp2 vss vss nmos_lvt l=20n nfin=36 $ matches the true path
Ncomp4_p comp4 comp3 vdd vdd pmos_lvt l=20n nfin=110 $ dummy, loads comp3 as the driver loads true3
Ncomp4_n comp4 comp3 vss vss nmos_lvt l=20n nfin=96 $ dummy, loads comp3 as the driver loads true3
Cdummy_spine comp4 vss {120f*cfac} $ the spine's load, so comp3 sees true3's miller load

* cross-coupled pairs pull the two paths into antiphase
Nkeep1_pa comp1 true1 vdd vdd pmos_lvt l=20n nfin=2 $ half of stage 1, corrects ring duty
Nkeep1_na comp1 true1 vss vss nmos_lvt l=20n nfin=2 $ half of stage 1
Nkeep1_pb true1 comp1 vdd vdd pmos_lvt l=20n nfin=2 $ half of stage 1
Nkeep1_nb true1 comp1 vss vss nmos_lvt l=20n nfin=2 $ half of stage 1
Nkeep2_pa comp2 true2 vdd vdd pmos_lvt l=20n nfin=4 $ a third of stage 2
Nkeep2_na comp2 true2 vss vss nmos_lvt l=20n nfin=4 $ a third of stage 2
Nkeep2_pb true2 comp2 vdd vdd pmos_lvt l=20n nfin=4 $ a third of stage 2
Nkeep2_nb true2 comp2 vss vss nmos_lvt l=20n nfin=4 $ a third of stage 2
Nkeep3_pa comp3 true3 vdd vdd pmos_lvt l=20n nfin=12 $ a third of stage 3
Nkeep3_na comp3 true3 vss vss nmos_lvt l=20n nfin=12 $ a third of stage 3
Nkeep3_pb true3 comp3 vdd vdd pmos_lvt l=20n nfin=12 $ a third of stage 3
Nkeep3_nb true3 comp3 vss vss nmos_lvt l=20n nfin=12 $ a third of stage 3

Cw_true1 true1 vss {cwire}
Cw_true2 true2 vss {cwire}
Cw_true3 true3 vss {cwire}
Cw_comp1 comp1 vss {cwire}
Cw_comp2 comp2 vss {cwire}
Cw_comp3 comp3 vss {cwire}
Cw_comp4 comp4 vss {cwire}
.ends outbuf
