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

* select retiming
Xsel0 vss vdd sel0 sel_n0 INVx1_ASAP7_75t_R $ input buffer
Xhold0 vss vdd clock0 sel_n0 on0 DFFHQNx1_ASAP7_75t_R $ kit flop, ring clocked
Noff_p0 off0 on0 vdd vdd pmos_lvt l=20n nfin=2 $ complement for the gates
Noff_n0 off0 on0 vss vss nmos_lvt l=20n nfin=1 $ complement for the gates
Xsel1 vss vdd sel1 sel_n1 INVx1_ASAP7_75t_R $ input buffer
Xhold1 vss vdd clock1 sel_n1 on1 DFFHQNx1_ASAP7_75t_R $ kit flop, ring clocked
Noff_p1 off1 on1 vdd vdd pmos_lvt l=20n nfin=2 $ complement for the gates
Noff_n1 off1 on1 vss vss nmos_lvt l=20n nfin=1 $ complement for the gates
Xsel2 vss vdd sel2 sel_n2 INVx1_ASAP7_75t_R $ input buffer
Xhold2 vss vdd clock2 sel_n2 on2 DFFHQNx1_ASAP7_75t_R $ kit flop, ring clocked
Noff_p2 off2 on2 vdd vdd pmos_lvt l=20n nfin=2 $ complement for the gates
Noff_n2 off2 on2 vss vss nmos_lvt l=20n nfin=1 $ complement for the gates
Xsel3 vss vdd sel3 sel_n3 INVx1_ASAP7_75t_R $ input buffer
Xhold3 vss vdd clock3 sel_n3 on3 DFFHQNx1_ASAP7_75t_R $ kit flop, ring clocked
Noff_p3 off3 on3 vdd vdd pmos_lvt l=20n nfin=2 $ complement for the gates
Noff_n3 off3 on3 vss vss nmos_lvt l=20n nfin=1 $ complement for the gates
Xsel4 vss vdd sel4 sel_n4 INVx1_ASAP7_75t_R $ input buffer
Xhold4 vss vdd clock4 sel_n4 on4 DFFHQNx1_ASAP7_75t_R $ kit flop, ring clocked
Noff_p4 off4 on4 vdd vdd pmos_lvt l=20n nfin=2 $ complement for the gates
Noff_n4 off4 on4 vss vss nmos_lvt l=20n nfin=1 $ complement for the gates
Xsel5 vss vdd sel5 sel_n5 INVx1_ASAP7_75t_R $ input buffer
Xhold5 vss vdd clock5 sel_n5 on5 DFFHQNx1_ASAP7_75t_R $ kit flop, ring clocked
Noff_p5 off5 on5 vdd vdd pmos_lvt l=20n nfin=2 $ complement for the gates
Noff_n5 off5 on5 vss vss nmos_lvt l=20n nfin=1 $ complement for the gates
Cw_sel_n0 sel_n0 vss {cwire}
Cw_on0 on0 vss {cwire}
Cw_off0 off0 vss {cwire}
Cw_clock0 clock0 vss {cwire}
Cw_sel_n1 sel_n1 vss {cwire}
Cw_on1 on1 vss {cwire}
Cw_off1 off1 vss {cwire}
Cw_clock1 clock1 vss {cwire}
Cw_sel_n2 sel_n2 vss {cwire}
Cw_on2 on2 vss {cwire}
Cw_off2 off2 vss {cwire}
Cw_clock2 clock2 vss {cwire}
Cw_sel_n3 sel_n3 vss {cwire}
Cw_on3 on3 vss {cwire}
Cw_off3 off3 vss {cwire}
Cw_clock3 clock3 vss {cwire}
Cw_sel_n4 sel_n4 vss {cwire}
Cw_on4 on4 vss {cwire}
Cw_off4 off4 vss {cwire}
Cw_clock4 clock4 vss {cwire}
Cw_sel_n5 sel_n5 vss {cwire}
Cw_on5 on5 vss {cwire}
Cw_off5 off5 vss {cwire}
Cw_clock5 clock5 vss {cwire}

* retiming clock, the rise of p(j+2) while selected and of p(j+3) while not; the kit
* flop's 56 ps then lands a downward move 280 degrees after the new phase at 4 ghz
Nclock_on_n0 clock0 on0 phase_n5 vss nmos_lvt l=20n nfin=1 $ drives one flop clock pin
Nclock_on_p0 clock0 off0 phase_n5 vdd pmos_lvt l=20n nfin=1 $ drives one flop clock pin
Nclock_off_n0 clock0 off0 phase_n0 vss nmos_lvt l=20n nfin=1 $ drives one flop clock pin
Nclock_off_p0 clock0 on0 phase_n0 vdd pmos_lvt l=20n nfin=1 $ drives one flop clock pin
Nclock_on_n1 clock1 on1 phase_n0 vss nmos_lvt l=20n nfin=1 $ drives one flop clock pin
Nclock_on_p1 clock1 off1 phase_n0 vdd pmos_lvt l=20n nfin=1 $ drives one flop clock pin
Nclock_off_n1 clock1 off1 phase_n1 vss nmos_lvt l=20n nfin=1 $ drives one flop clock pin
Nclock_off_p1 clock1 on1 phase_n1 vdd pmos_lvt l=20n nfin=1 $ drives one flop clock pin
Nclock_on_n2 clock2 on2 phase_n1 vss nmos_lvt l=20n nfin=1 $ drives one flop clock pin
Nclock_on_p2 clock2 off2 phase_n1 vdd pmos_lvt l=20n nfin=1 $ drives one flop clock pin
Nclock_off_n2 clock2 off2 phase_n2 vss nmos_lvt l=20n nfin=1 $ drives one flop clock pin
Nclock_off_p2 clock2 on2 phase_n2 vdd pmos_lvt l=20n nfin=1 $ drives one flop clock pin
Nclock_on_n3 clock3 on3 phase_n2 vss nmos_lvt l=20n nfin=1 $ drives one flop clock pin
Nclock_on_p3 clock3 off3 phase_n2 vdd pmos_lvt l=20n nfin=1 $ drives one flop clock pin
Nclock_off_n3 clock3 off3 phase_n3 vss nmos_lvt l=20n nfin=1 $ drives one flop clock pin
Nclock_off_p3 clock3 on3 phase_n3 vdd pmos_lvt l=20n nfin=1 $ drives one flop clock pin
Nclock_on_n4 clock4 on4 phase_n3 vss nmos_lvt l=20n nfin=1 $ drives one flop clock pin
Nclock_on_p4 clock4 off4 phase_n3 vdd pmos_lvt l=20n nfin=1 $ drives one flop clock pin
Nclock_off_n4 clock4 off4 phase_n4 vss nmos_lvt l=20n nfin=1 $ drives one flop clock pin
Nclock_off_p4 clock4 on4 phase_n4 vdd pmos_lvt l=20n nfin=1 $ drives one flop clock pin
Nclock_on_n5 clock5 on5 phase_n4 vss nmos_lvt l=20n nfin=1 $ drives one flop clock pin
Nclock_on_p5 clock5 off5 phase_n4 vdd pmos_lvt l=20n nfin=1 $ drives one flop clock pin
Nclock_off_n5 clock5 off5 phase_n5 vss nmos_lvt l=20n nfin=1 $ drives one flop clock pin
Nclock_off_p5 clock5 on5 phase_n5 vdd pmos_lvt l=20n nfin=1 $ drives one flop clock pin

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
