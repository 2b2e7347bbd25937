.subckt phase_mux_flop d clock q vdd vss
Nclock_p clock_n clock vdd vdd pmos_lvt l=20n nfin=1 $ local clock complement, two gates
Nclock_n clock_n clock vss vss nmos_lvt l=20n nfin=1 $ local clock complement, two gates
Nmaster_p1 master_p d vdd vdd pmos_lvt l=20n nfin=2 $ series pair, master settles while the clock is low
Nmaster_p2 master clock master_p vdd pmos_lvt l=20n nfin=2 $ series pair
Nmaster_n2 master clock_n master_n vss nmos_lvt l=20n nfin=1 $ series pair
Nmaster_n1 master_n d vss vss nmos_lvt l=20n nfin=1 $ series pair
Nslave_p1 slave_p master vdd vdd pmos_lvt l=20n nfin=2 $ series pair, waits for the clock complement
Nslave_p2 slave clock_n slave_p vdd pmos_lvt l=20n nfin=2 $ series pair
Nslave_n2 slave clock slave_n vss nmos_lvt l=20n nfin=2 $ series pair on the clock itself, fast fall
Nslave_n1 slave_n master vss vss nmos_lvt l=20n nfin=2 $ series pair
Nout_p q slave vdd vdd pmos_lvt l=20n nfin=2 $ drives four gates
Nout_n q slave vss vss nmos_lvt l=20n nfin=1 $ drives four gates
Cw_clock_n clock_n vss {cwire}
Cw_master_p master_p vss {cwire}
Cw_master master vss {cwire}
Cw_master_n master_n vss {cwire}
Cw_slave_p slave_p vss {cwire}
Cw_slave slave vss {cwire}
Cw_slave_n slave_n vss {cwire}
.ends phase_mux_flop

.subckt phase_mux p0 p1 p2 p3 p4 p5 sel0 sel1 sel2 sel3 sel4 sel5 a ar b br vdd vss

* phase inputs, one inverter on every phase
Nphase_p0 phase_n0 p0 vdd vdd pmos_lvt l=20n nfin=3 $ drives four transmission gates
Nphase_n0 phase_n0 p0 vss vss nmos_lvt l=20n nfin=2 $ drives four transmission gates
Nphase_p1 phase_n1 p1 vdd vdd pmos_lvt l=20n nfin=3 $ drives four transmission gates
Nphase_n1 phase_n1 p1 vss vss nmos_lvt l=20n nfin=2 $ drives four transmission gates
Nphase_p2 phase_n2 p2 vdd vdd pmos_lvt l=20n nfin=3 $ drives four transmission gates
Nphase_n2 phase_n2 p2 vss vss nmos_lvt l=20n nfin=2 $ drives four transmission gates
Nphase_p3 phase_n3 p3 vdd vdd pmos_lvt l=20n nfin=3 $ drives four transmission gates
Nphase_n3 phase_n3 p3 vss vss nmos_lvt l=20n nfin=2 $ drives four transmission gates
Nphase_p4 phase_n4 p4 vdd vdd pmos_lvt l=20n nfin=3 $ drives four transmission gates
Nphase_n4 phase_n4 p4 vss vss nmos_lvt l=20n nfin=2 $ drives four transmission gates
Nphase_p5 phase_n5 p5 vdd vdd pmos_lvt l=20n nfin=3 $ drives four transmission gates
Nphase_n5 phase_n5 p5 vss vss nmos_lvt l=20n nfin=2 $ drives four transmission gates
Cw_phase_n0 phase_n0 vss {cwire}
Cw_phase_n1 phase_n1 vss {cwire}
Cw_phase_n2 phase_n2 vss {cwire}
Cw_phase_n3 phase_n3 vss {cwire}
Cw_phase_n4 phase_n4 vss {cwire}
Cw_phase_n5 phase_n5 vss {cwire}

* select retiming, held is the flop state and vacant its complement
Xsel0 vss vdd sel0 sel_n0 INVx1_ASAP7_75t_R $ input buffer
Xhold0 sel_n0 clock0 held0 vdd vss phase_mux_flop
Nvacant_p0 vacant0 held0 vdd vdd pmos_lvt l=20n nfin=1 $ two nor inputs
Nvacant_n0 vacant0 held0 vss vss nmos_lvt l=20n nfin=1 $ two nor inputs
Xsel1 vss vdd sel1 sel_n1 INVx1_ASAP7_75t_R $ input buffer
Xhold1 sel_n1 clock1 held1 vdd vss phase_mux_flop
Nvacant_p1 vacant1 held1 vdd vdd pmos_lvt l=20n nfin=1 $ two nor inputs
Nvacant_n1 vacant1 held1 vss vss nmos_lvt l=20n nfin=1 $ two nor inputs
Xsel2 vss vdd sel2 sel_n2 INVx1_ASAP7_75t_R $ input buffer
Xhold2 sel_n2 clock2 held2 vdd vss phase_mux_flop
Nvacant_p2 vacant2 held2 vdd vdd pmos_lvt l=20n nfin=1 $ two nor inputs
Nvacant_n2 vacant2 held2 vss vss nmos_lvt l=20n nfin=1 $ two nor inputs
Xsel3 vss vdd sel3 sel_n3 INVx1_ASAP7_75t_R $ input buffer
Xhold3 sel_n3 clock3 held3 vdd vss phase_mux_flop
Nvacant_p3 vacant3 held3 vdd vdd pmos_lvt l=20n nfin=1 $ two nor inputs
Nvacant_n3 vacant3 held3 vss vss nmos_lvt l=20n nfin=1 $ two nor inputs
Xsel4 vss vdd sel4 sel_n4 INVx1_ASAP7_75t_R $ input buffer
Xhold4 sel_n4 clock4 held4 vdd vss phase_mux_flop
Nvacant_p4 vacant4 held4 vdd vdd pmos_lvt l=20n nfin=1 $ two nor inputs
Nvacant_n4 vacant4 held4 vss vss nmos_lvt l=20n nfin=1 $ two nor inputs
Xsel5 vss vdd sel5 sel_n5 INVx1_ASAP7_75t_R $ input buffer
Xhold5 sel_n5 clock5 held5 vdd vss phase_mux_flop
Nvacant_p5 vacant5 held5 vdd vdd pmos_lvt l=20n nfin=1 $ two nor inputs
Nvacant_n5 vacant5 held5 vss vss nmos_lvt l=20n nfin=1 $ two nor inputs
Cw_sel_n0 sel_n0 vss {cwire}
Cw_held0 held0 vss {cwire}
Cw_vacant0 vacant0 vss {cwire}
Cw_clock0 clock0 vss {cwire}
Cw_sel_n1 sel_n1 vss {cwire}
Cw_held1 held1 vss {cwire}
Cw_vacant1 vacant1 vss {cwire}
Cw_clock1 clock1 vss {cwire}
Cw_sel_n2 sel_n2 vss {cwire}
Cw_held2 held2 vss {cwire}
Cw_vacant2 vacant2 vss {cwire}
Cw_clock2 clock2 vss {cwire}
Cw_sel_n3 sel_n3 vss {cwire}
Cw_held3 held3 vss {cwire}
Cw_vacant3 vacant3 vss {cwire}
Cw_clock3 clock3 vss {cwire}
Cw_sel_n4 sel_n4 vss {cwire}
Cw_held4 held4 vss {cwire}
Cw_vacant4 vacant4 vss {cwire}
Cw_clock4 clock4 vss {cwire}
Cw_sel_n5 sel_n5 vss {cwire}
Cw_held5 held5 vss {cwire}
Cw_vacant5 vacant5 vss {cwire}
Cw_clock5 clock5 vss {cwire}

* a bit connects its phases only once the phase below has let go, so a downward move
* connects the new phase on its own flop's edge and the old flop may clear a sextant later
Nconnect_p10 connect_mid0 vacant0 vdd vdd pmos_lvt l=20n nfin=2 $ series nor pull-up
Nconnect_p20 connect0 held5 connect_mid0 vdd pmos_lvt l=20n nfin=2 $ series nor pull-up
Nconnect_n10 connect0 vacant0 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nconnect_n20 connect0 held5 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nrelease_p0 release0 connect0 vdd vdd pmos_lvt l=20n nfin=2 $ drives four gates
Nrelease_n0 release0 connect0 vss vss nmos_lvt l=20n nfin=1 $ drives four gates
Nconnect_p11 connect_mid1 vacant1 vdd vdd pmos_lvt l=20n nfin=2 $ series nor pull-up
Nconnect_p21 connect1 held0 connect_mid1 vdd pmos_lvt l=20n nfin=2 $ series nor pull-up
Nconnect_n11 connect1 vacant1 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nconnect_n21 connect1 held0 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nrelease_p1 release1 connect1 vdd vdd pmos_lvt l=20n nfin=2 $ drives four gates
Nrelease_n1 release1 connect1 vss vss nmos_lvt l=20n nfin=1 $ drives four gates
Nconnect_p12 connect_mid2 vacant2 vdd vdd pmos_lvt l=20n nfin=2 $ series nor pull-up
Nconnect_p22 connect2 held1 connect_mid2 vdd pmos_lvt l=20n nfin=2 $ series nor pull-up
Nconnect_n12 connect2 vacant2 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nconnect_n22 connect2 held1 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nrelease_p2 release2 connect2 vdd vdd pmos_lvt l=20n nfin=2 $ drives four gates
Nrelease_n2 release2 connect2 vss vss nmos_lvt l=20n nfin=1 $ drives four gates
Nconnect_p13 connect_mid3 vacant3 vdd vdd pmos_lvt l=20n nfin=2 $ series nor pull-up
Nconnect_p23 connect3 held2 connect_mid3 vdd pmos_lvt l=20n nfin=2 $ series nor pull-up
Nconnect_n13 connect3 vacant3 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nconnect_n23 connect3 held2 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nrelease_p3 release3 connect3 vdd vdd pmos_lvt l=20n nfin=2 $ drives four gates
Nrelease_n3 release3 connect3 vss vss nmos_lvt l=20n nfin=1 $ drives four gates
Nconnect_p14 connect_mid4 vacant4 vdd vdd pmos_lvt l=20n nfin=2 $ series nor pull-up
Nconnect_p24 connect4 held3 connect_mid4 vdd pmos_lvt l=20n nfin=2 $ series nor pull-up
Nconnect_n14 connect4 vacant4 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nconnect_n24 connect4 held3 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nrelease_p4 release4 connect4 vdd vdd pmos_lvt l=20n nfin=2 $ drives four gates
Nrelease_n4 release4 connect4 vss vss nmos_lvt l=20n nfin=1 $ drives four gates
Nconnect_p15 connect_mid5 vacant5 vdd vdd pmos_lvt l=20n nfin=2 $ series nor pull-up
Nconnect_p25 connect5 held4 connect_mid5 vdd pmos_lvt l=20n nfin=2 $ series nor pull-up
Nconnect_n15 connect5 vacant5 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nconnect_n25 connect5 held4 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nrelease_p5 release5 connect5 vdd vdd pmos_lvt l=20n nfin=2 $ drives four gates
Nrelease_n5 release5 connect5 vss vss nmos_lvt l=20n nfin=1 $ drives four gates
Cw_connect_mid0 connect_mid0 vss {cwire}
Cw_connect0 connect0 vss {cwire}
Cw_release0 release0 vss {cwire}
Cw_connect_mid1 connect_mid1 vss {cwire}
Cw_connect1 connect1 vss {cwire}
Cw_release1 release1 vss {cwire}
Cw_connect_mid2 connect_mid2 vss {cwire}
Cw_connect2 connect2 vss {cwire}
Cw_release2 release2 vss {cwire}
Cw_connect_mid3 connect_mid3 vss {cwire}
Cw_connect3 connect3 vss {cwire}
Cw_release3 release3 vss {cwire}
Cw_connect_mid4 connect_mid4 vss {cwire}
Cw_connect4 connect4 vss {cwire}
Cw_release4 release4 vss {cwire}
Cw_connect_mid5 connect_mid5 vss {cwire}
Cw_connect5 connect5 vss {cwire}
Cw_release5 release5 vss {cwire}

* retiming clock, the rise of p(j+3) while bit j is clear and bit j-1 set, else of p(j+4);
* the clock changes only while both candidates are equal or as the chosen one falls
Nearly_p10 early_mid0 held0 vdd vdd pmos_lvt l=20n nfin=1 $ series nor pull-up, clock select only
Nearly_p20 early0 vacant5 early_mid0 vdd pmos_lvt l=20n nfin=1 $ series nor pull-up
Nearly_n10 early0 held0 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nearly_n20 early0 vacant5 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nlate_p0 late0 early0 vdd vdd pmos_lvt l=20n nfin=1 $ two gates
Nlate_n0 late0 early0 vss vss nmos_lvt l=20n nfin=1 $ two gates
Nclock_early_n0 clock0 early0 phase_n0 vss nmos_lvt l=20n nfin=1 $ drives one flop clock
Nclock_early_p0 clock0 late0 phase_n0 vdd pmos_lvt l=20n nfin=1 $ drives one flop clock
Nclock_late_n0 clock0 late0 phase_n1 vss nmos_lvt l=20n nfin=1 $ drives one flop clock
Nclock_late_p0 clock0 early0 phase_n1 vdd pmos_lvt l=20n nfin=1 $ drives one flop clock
Nearly_p11 early_mid1 held1 vdd vdd pmos_lvt l=20n nfin=1 $ series nor pull-up, clock select only
Nearly_p21 early1 vacant0 early_mid1 vdd pmos_lvt l=20n nfin=1 $ series nor pull-up
Nearly_n11 early1 held1 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nearly_n21 early1 vacant0 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nlate_p1 late1 early1 vdd vdd pmos_lvt l=20n nfin=1 $ two gates
Nlate_n1 late1 early1 vss vss nmos_lvt l=20n nfin=1 $ two gates
Nclock_early_n1 clock1 early1 phase_n1 vss nmos_lvt l=20n nfin=1 $ drives one flop clock
Nclock_early_p1 clock1 late1 phase_n1 vdd pmos_lvt l=20n nfin=1 $ drives one flop clock
Nclock_late_n1 clock1 late1 phase_n2 vss nmos_lvt l=20n nfin=1 $ drives one flop clock
Nclock_late_p1 clock1 early1 phase_n2 vdd pmos_lvt l=20n nfin=1 $ drives one flop clock
Nearly_p12 early_mid2 held2 vdd vdd pmos_lvt l=20n nfin=1 $ series nor pull-up, clock select only
Nearly_p22 early2 vacant1 early_mid2 vdd pmos_lvt l=20n nfin=1 $ series nor pull-up
Nearly_n12 early2 held2 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nearly_n22 early2 vacant1 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nlate_p2 late2 early2 vdd vdd pmos_lvt l=20n nfin=1 $ two gates
Nlate_n2 late2 early2 vss vss nmos_lvt l=20n nfin=1 $ two gates
Nclock_early_n2 clock2 early2 phase_n2 vss nmos_lvt l=20n nfin=1 $ drives one flop clock
Nclock_early_p2 clock2 late2 phase_n2 vdd pmos_lvt l=20n nfin=1 $ drives one flop clock
Nclock_late_n2 clock2 late2 phase_n3 vss nmos_lvt l=20n nfin=1 $ drives one flop clock
Nclock_late_p2 clock2 early2 phase_n3 vdd pmos_lvt l=20n nfin=1 $ drives one flop clock
Nearly_p13 early_mid3 held3 vdd vdd pmos_lvt l=20n nfin=1 $ series nor pull-up, clock select only
Nearly_p23 early3 vacant2 early_mid3 vdd pmos_lvt l=20n nfin=1 $ series nor pull-up
Nearly_n13 early3 held3 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nearly_n23 early3 vacant2 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nlate_p3 late3 early3 vdd vdd pmos_lvt l=20n nfin=1 $ two gates
Nlate_n3 late3 early3 vss vss nmos_lvt l=20n nfin=1 $ two gates
Nclock_early_n3 clock3 early3 phase_n3 vss nmos_lvt l=20n nfin=1 $ drives one flop clock
Nclock_early_p3 clock3 late3 phase_n3 vdd pmos_lvt l=20n nfin=1 $ drives one flop clock
Nclock_late_n3 clock3 late3 phase_n4 vss nmos_lvt l=20n nfin=1 $ drives one flop clock
Nclock_late_p3 clock3 early3 phase_n4 vdd pmos_lvt l=20n nfin=1 $ drives one flop clock
Nearly_p14 early_mid4 held4 vdd vdd pmos_lvt l=20n nfin=1 $ series nor pull-up, clock select only
Nearly_p24 early4 vacant3 early_mid4 vdd pmos_lvt l=20n nfin=1 $ series nor pull-up
Nearly_n14 early4 held4 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nearly_n24 early4 vacant3 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nlate_p4 late4 early4 vdd vdd pmos_lvt l=20n nfin=1 $ two gates
Nlate_n4 late4 early4 vss vss nmos_lvt l=20n nfin=1 $ two gates
Nclock_early_n4 clock4 early4 phase_n4 vss nmos_lvt l=20n nfin=1 $ drives one flop clock
Nclock_early_p4 clock4 late4 phase_n4 vdd pmos_lvt l=20n nfin=1 $ drives one flop clock
Nclock_late_n4 clock4 late4 phase_n5 vss nmos_lvt l=20n nfin=1 $ drives one flop clock
Nclock_late_p4 clock4 early4 phase_n5 vdd pmos_lvt l=20n nfin=1 $ drives one flop clock
Nearly_p15 early_mid5 held5 vdd vdd pmos_lvt l=20n nfin=1 $ series nor pull-up, clock select only
Nearly_p25 early5 vacant4 early_mid5 vdd pmos_lvt l=20n nfin=1 $ series nor pull-up
Nearly_n15 early5 held5 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nearly_n25 early5 vacant4 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nlate_p5 late5 early5 vdd vdd pmos_lvt l=20n nfin=1 $ two gates
Nlate_n5 late5 early5 vss vss nmos_lvt l=20n nfin=1 $ two gates
Nclock_early_n5 clock5 early5 phase_n5 vss nmos_lvt l=20n nfin=1 $ drives one flop clock
Nclock_early_p5 clock5 late5 phase_n5 vdd pmos_lvt l=20n nfin=1 $ drives one flop clock
Nclock_late_n5 clock5 late5 phase_n0 vss nmos_lvt l=20n nfin=1 $ drives one flop clock
Nclock_late_p5 clock5 early5 phase_n0 vdd pmos_lvt l=20n nfin=1 $ drives one flop clock
Cw_early_mid0 early_mid0 vss {cwire}
Cw_early0 early0 vss {cwire}
Cw_late0 late0 vss {cwire}
Cw_early_mid1 early_mid1 vss {cwire}
Cw_early1 early1 vss {cwire}
Cw_late1 late1 vss {cwire}
Cw_early_mid2 early_mid2 vss {cwire}
Cw_early2 early2 vss {cwire}
Cw_late2 late2 vss {cwire}
Cw_early_mid3 early_mid3 vss {cwire}
Cw_early3 early3 vss {cwire}
Cw_late3 late3 vss {cwire}
Cw_early_mid4 early_mid4 vss {cwire}
Cw_early4 early4 vss {cwire}
Cw_late4 late4 vss {cwire}
Cw_early_mid5 early_mid5 vss {cwire}
Cw_early5 early5 vss {cwire}
Cw_late5 late5 vss {cwire}

* phase k and phase k+2
Nstart_n0 start_n connect0 phase_n0 vss nmos_lvt l=20n nfin=2 $ 3 k against 2 ff of node
Nstart_p0 start_n release0 phase_n0 vdd pmos_lvt l=20n nfin=2 $ 3 k against 2 ff of node
Nstart_n1 start_n connect1 phase_n1 vss nmos_lvt l=20n nfin=2 $ 3 k against 2 ff of node
Nstart_p1 start_n release1 phase_n1 vdd pmos_lvt l=20n nfin=2 $ 3 k against 2 ff of node
Nstart_n2 start_n connect2 phase_n2 vss nmos_lvt l=20n nfin=2 $ 3 k against 2 ff of node
Nstart_p2 start_n release2 phase_n2 vdd pmos_lvt l=20n nfin=2 $ 3 k against 2 ff of node
Nstart_n3 start_n connect3 phase_n3 vss nmos_lvt l=20n nfin=2 $ 3 k against 2 ff of node
Nstart_p3 start_n release3 phase_n3 vdd pmos_lvt l=20n nfin=2 $ 3 k against 2 ff of node
Nstart_n4 start_n connect4 phase_n4 vss nmos_lvt l=20n nfin=2 $ 3 k against 2 ff of node
Nstart_p4 start_n release4 phase_n4 vdd pmos_lvt l=20n nfin=2 $ 3 k against 2 ff of node
Nstart_n5 start_n connect5 phase_n5 vss nmos_lvt l=20n nfin=2 $ 3 k against 2 ff of node
Nstart_p5 start_n release5 phase_n5 vdd pmos_lvt l=20n nfin=2 $ 3 k against 2 ff of node
Nstop_n0 stop_n connect0 phase_n2 vss nmos_lvt l=20n nfin=2 $ as the start gates
Nstop_p0 stop_n release0 phase_n2 vdd pmos_lvt l=20n nfin=2 $ as the start gates
Nstop_n1 stop_n connect1 phase_n3 vss nmos_lvt l=20n nfin=2 $ as the start gates
Nstop_p1 stop_n release1 phase_n3 vdd pmos_lvt l=20n nfin=2 $ as the start gates
Nstop_n2 stop_n connect2 phase_n4 vss nmos_lvt l=20n nfin=2 $ as the start gates
Nstop_p2 stop_n release2 phase_n4 vdd pmos_lvt l=20n nfin=2 $ as the start gates
Nstop_n3 stop_n connect3 phase_n5 vss nmos_lvt l=20n nfin=2 $ as the start gates
Nstop_p3 stop_n release3 phase_n5 vdd pmos_lvt l=20n nfin=2 $ as the start gates
Nstop_n4 stop_n connect4 phase_n0 vss nmos_lvt l=20n nfin=2 $ as the start gates
Nstop_p4 stop_n release4 phase_n0 vdd pmos_lvt l=20n nfin=2 $ as the start gates
Nstop_n5 stop_n connect5 phase_n1 vss nmos_lvt l=20n nfin=2 $ as the start gates
Nstop_p5 stop_n release5 phase_n1 vdd pmos_lvt l=20n nfin=2 $ as the start gates
Cw_start_n start_n vss {cwire}
Cw_stop_n stop_n vss {cwire}

* outputs
Na_p a start_n vdd vdd pmos_lvt l=20n nfin=4 $ drives half-cell a and the b inverter
Na_n a start_n vss vss nmos_lvt l=20n nfin=3 $ drives half-cell a and the b inverter
Nb_p b a vdd vdd pmos_lvt l=20n nfin=3 $ drives half-cell b
Nb_n b a vss vss nmos_lvt l=20n nfin=2 $ drives half-cell b
Nar_p ar stop_n vdd vdd pmos_lvt l=20n nfin=4 $ drives half-cell a and the br inverter
Nar_n ar stop_n vss vss nmos_lvt l=20n nfin=3 $ drives half-cell a and the br inverter
Nbr_p br ar vdd vdd pmos_lvt l=20n nfin=3 $ drives half-cell b
Nbr_n br ar vss vss nmos_lvt l=20n nfin=2 $ drives half-cell b
.ends phase_mux
