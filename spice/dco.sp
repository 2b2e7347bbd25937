.subckt dco_stage in out pgate ngate vdd vss
Nstarve_p vs pgate vdd vdd pmos_lvt l=40n nfin=192 $ 1.5x the inverter, starves lightly
Npull_up out in vs vdd pmos_lvt l=40n nfin=126 $ weaker p at 40 nm, balances the nmos
Npull_down out in ns vss nmos_lvt l=40n nfin=96 $ sets ring power, about 2 mw at 4 ghz
Nstarve_n ns ngate vss vss nmos_lvt l=40n nfin=144 $ 1.5x the inverter, starves lightly
Cw_vs vs vss {cwire}
Cw_ns ns vss {cwire}
.ends dco_stage

.subckt dco_keeper a b vdd vss
Npa b a vdd vdd pmos_lvt l=40n nfin=48 $ a third of the stage, holds the pair apart and still lets it switch
Nna b a vss vss nmos_lvt l=40n nfin=36 $ about a third of the stage
Npb a b vdd vdd pmos_lvt l=40n nfin=48 $ about a third of the stage
Nnb a b vss vss nmos_lvt l=40n nfin=36 $ about a third of the stage
.ends dco_keeper

.subckt dco_band node on0 on1 on2 on3 on4 on5 vss
Nswitch0 bottom0 on0 vss vss nmos_lvt l=20n nfin=6 $ 1.2 ff a fin, same rc in every bit
Cband0 node bottom0 {7.5f*cfac} $ 1 band unit
Cw_bottom0 bottom0 vss {cwire}
Nswitch1 bottom1 on1 vss vss nmos_lvt l=20n nfin=12 $ 1.2 ff a fin, same rc in every bit
Cband1 node bottom1 {15f*cfac} $ 2 band units
Cw_bottom1 bottom1 vss {cwire}
Nswitch2 bottom2 on2 vss vss nmos_lvt l=20n nfin=24 $ 1.2 ff a fin, same rc in every bit
Cband2 node bottom2 {30f*cfac} $ 4 band units
Cw_bottom2 bottom2 vss {cwire}
Nswitch3 bottom3 on3 vss vss nmos_lvt l=20n nfin=48 $ 1.2 ff a fin, same rc in every bit
Cband3 node bottom3 {60f*cfac} $ 8 band units
Cw_bottom3 bottom3 vss {cwire}
Nswitch4 bottom4 on4 vss vss nmos_lvt l=20n nfin=96 $ 1.2 ff a fin, same rc in every bit
Cband4 node bottom4 {120f*cfac} $ 16 band units
Cw_bottom4 bottom4 vss {cwire}
Nswitch5 bottom5 on5 vss vss nmos_lvt l=20n nfin=192 $ 1.2 ff a fin, same rc in every bit
Cband5 node bottom5 {240f*cfac} $ 32 band units
Cw_bottom5 bottom5 vss {cwire}
.ends dco_band

.subckt dco_fine a b on vss
Nswitch_a bottom_a on vss vss nmos_lvt l=20n nfin=2 $ 2 fins with 1.45 ff keep the 3-fin unit's rc
Nswitch_b bottom_b on vss vss nmos_lvt l=20n nfin=2 $ 2 fins with 1.45 ff keep the 3-fin unit's rc
Ca a bottom_a {1.45f*cfac} $ two thirds of the 2.1 ff unit's step, quantum under half a tdc step at dco/2
Cb b bottom_b {1.45f*cfac} $ same on the complement keeps the pair symmetric
Cw_bottom_a bottom_a vss {cwire}
Cw_bottom_b bottom_b vss {cwire}
.ends dco_fine

.subckt dco band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 en p0 p1 p2 p3 p4 p5 vdd vss

* enable
Xenable_b vss vdd en enable_b INVx1_ASAP7_75t_R $ x1, drives two starve gates
Xenable vss vdd enable_b enable INVx1_ASAP7_75t_R $ x1, drives two starve gates
Nforce_low p0 enable_b vss vss nmos_lvt l=20n nfin=6 $ holds p0 low while stopped, stage 0 is off
Nforce_high p3 enable vdd vdd pmos_lvt l=20n nfin=6 $ holds p3 high while stopped

* ring, a side p0 p4 p2, b side p3 p1 p5
Xstage0a p2 p0 enable_b enable vdd vss dco_stage
Xstage1a p0 p4 vss vdd vdd vss dco_stage
Xstage2a p4 p2 vss vdd vdd vss dco_stage
Xstage0b p5 p3 enable_b enable vdd vss dco_stage
Xstage1b p3 p1 vss vdd vdd vss dco_stage
Xstage2b p1 p5 vss vdd vdd vss dco_stage
Xkeeper0 p0 p3 vdd vss dco_keeper
Xkeeper1 p4 p1 vdd vss dco_keeper
Xkeeper2 p2 p5 vdd vss dco_keeper

* fixed load
Cfixed_p0 p0 vss {30f*cfac} $ sets the top of the range, 7.7 ghz at tt
Cfixed_p1 p1 vss {30f*cfac} $ sets the top of the range, 7.7 ghz at tt
Cfixed_p2 p2 vss {30f*cfac} $ sets the top of the range, 7.7 ghz at tt
Cfixed_p3 p3 vss {30f*cfac} $ sets the top of the range, 7.7 ghz at tt
Cfixed_p4 p4 vss {30f*cfac} $ sets the top of the range, 7.7 ghz at tt
Cfixed_p5 p5 vss {30f*cfac} $ sets the top of the range, 7.7 ghz at tt
Cw_p0 p0 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_p4 p4 vss {cwire}
Cw_p5 p5 vss {cwire}

* bands, a set bit removes its capacitance
Xband_on0 vss vdd band0 band_on0 INVx1_ASAP7_75t_R $ x1, a static bit may settle slowly
Xband_on1 vss vdd band1 band_on1 INVx1_ASAP7_75t_R $ x1, a static bit may settle slowly
Xband_on2 vss vdd band2 band_on2 INVx1_ASAP7_75t_R $ x1, a static bit may settle slowly
Xband_on3 vss vdd band3 band_on3 INVx1_ASAP7_75t_R $ x1, a static bit may settle slowly
Xband_on4 vss vdd band4 band_on4 INVx1_ASAP7_75t_R $ x1, a static bit may settle slowly
Xband_on5 vss vdd band5 band_on5 INVx1_ASAP7_75t_R $ x1, a static bit may settle slowly
Xband_p0 p0 band_on0 band_on1 band_on2 band_on3 band_on4 band_on5 vss dco_band
Xband_p1 p1 band_on0 band_on1 band_on2 band_on3 band_on4 band_on5 vss dco_band
Xband_p2 p2 band_on0 band_on1 band_on2 band_on3 band_on4 band_on5 vss dco_band
Xband_p3 p3 band_on0 band_on1 band_on2 band_on3 band_on4 band_on5 vss dco_band
Xband_p4 p4 band_on0 band_on1 band_on2 band_on3 band_on4 band_on5 vss dco_band
Xband_p5 p5 band_on0 band_on1 band_on2 band_on3 band_on4 band_on5 vss dco_band
Cw_band_on0 band_on0 vss {cwire}
Cw_band_on1 band_on1 vss {cwire}
Cw_band_on2 band_on2 vss {cwire}
Cw_band_on3 band_on3 vss {cwire}
Cw_band_on4 band_on4 vss {cwire}
Cw_band_on5 band_on5 vss {cwire}

* fine bank, thermometer bits rotate over the three pairs
Xfine_on0 vss vdd fine0 fine_on0 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on1 vss vdd fine1 fine_on1 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on2 vss vdd fine2 fine_on2 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on3 vss vdd fine3 fine_on3 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on4 vss vdd fine4 fine_on4 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on5 vss vdd fine5 fine_on5 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on6 vss vdd fine6 fine_on6 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on7 vss vdd fine7 fine_on7 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on8 vss vdd fine8 fine_on8 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on9 vss vdd fine9 fine_on9 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on10 vss vdd fine10 fine_on10 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on11 vss vdd fine11 fine_on11 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on12 vss vdd fine12 fine_on12 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on13 vss vdd fine13 fine_on13 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on14 vss vdd fine14 fine_on14 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on15 vss vdd fine15 fine_on15 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on16 vss vdd fine16 fine_on16 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on17 vss vdd fine17 fine_on17 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on18 vss vdd fine18 fine_on18 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on19 vss vdd fine19 fine_on19 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on20 vss vdd fine20 fine_on20 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on21 vss vdd fine21 fine_on21 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on22 vss vdd fine22 fine_on22 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on23 vss vdd fine23 fine_on23 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on24 vss vdd fine24 fine_on24 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on25 vss vdd fine25 fine_on25 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on26 vss vdd fine26 fine_on26 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on27 vss vdd fine27 fine_on27 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on28 vss vdd fine28 fine_on28 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on29 vss vdd fine29 fine_on29 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on30 vss vdd fine30 fine_on30 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine_on31 vss vdd fine31 fine_on31 INVx1_ASAP7_75t_R $ x1, two small switch gates
Xfine0 p0 p3 fine_on0 vss dco_fine
Xfine1 p4 p1 fine_on1 vss dco_fine
Xfine2 p2 p5 fine_on2 vss dco_fine
Xfine3 p0 p3 fine_on3 vss dco_fine
Xfine4 p4 p1 fine_on4 vss dco_fine
Xfine5 p2 p5 fine_on5 vss dco_fine
Xfine6 p0 p3 fine_on6 vss dco_fine
Xfine7 p4 p1 fine_on7 vss dco_fine
Xfine8 p2 p5 fine_on8 vss dco_fine
Xfine9 p0 p3 fine_on9 vss dco_fine
Xfine10 p4 p1 fine_on10 vss dco_fine
Xfine11 p2 p5 fine_on11 vss dco_fine
Xfine12 p0 p3 fine_on12 vss dco_fine
Xfine13 p4 p1 fine_on13 vss dco_fine
Xfine14 p2 p5 fine_on14 vss dco_fine
Xfine15 p0 p3 fine_on15 vss dco_fine
Xfine16 p4 p1 fine_on16 vss dco_fine
Xfine17 p2 p5 fine_on17 vss dco_fine
Xfine18 p0 p3 fine_on18 vss dco_fine
Xfine19 p4 p1 fine_on19 vss dco_fine
Xfine20 p2 p5 fine_on20 vss dco_fine
Xfine21 p0 p3 fine_on21 vss dco_fine
Xfine22 p4 p1 fine_on22 vss dco_fine
Xfine23 p2 p5 fine_on23 vss dco_fine
Xfine24 p0 p3 fine_on24 vss dco_fine
Xfine25 p4 p1 fine_on25 vss dco_fine
Xfine26 p2 p5 fine_on26 vss dco_fine
Xfine27 p0 p3 fine_on27 vss dco_fine
Xfine28 p4 p1 fine_on28 vss dco_fine
Xfine29 p2 p5 fine_on29 vss dco_fine
Xfine30 p0 p3 fine_on30 vss dco_fine
Xfine31 p4 p1 fine_on31 vss dco_fine
Cw_fine_on0 fine_on0 vss {cwire}
Cw_fine_on1 fine_on1 vss {cwire}
Cw_fine_on2 fine_on2 vss {cwire}
Cw_fine_on3 fine_on3 vss {cwire}
Cw_fine_on4 fine_on4 vss {cwire}
Cw_fine_on5 fine_on5 vss {cwire}
Cw_fine_on6 fine_on6 vss {cwire}
Cw_fine_on7 fine_on7 vss {cwire}
Cw_fine_on8 fine_on8 vss {cwire}
Cw_fine_on9 fine_on9 vss {cwire}
Cw_fine_on10 fine_on10 vss {cwire}
Cw_fine_on11 fine_on11 vss {cwire}
Cw_fine_on12 fine_on12 vss {cwire}
Cw_fine_on13 fine_on13 vss {cwire}
Cw_fine_on14 fine_on14 vss {cwire}
Cw_fine_on15 fine_on15 vss {cwire}
Cw_fine_on16 fine_on16 vss {cwire}
Cw_fine_on17 fine_on17 vss {cwire}
Cw_fine_on18 fine_on18 vss {cwire}
Cw_fine_on19 fine_on19 vss {cwire}
Cw_fine_on20 fine_on20 vss {cwire}
Cw_fine_on21 fine_on21 vss {cwire}
Cw_fine_on22 fine_on22 vss {cwire}
Cw_fine_on23 fine_on23 vss {cwire}
Cw_fine_on24 fine_on24 vss {cwire}
Cw_fine_on25 fine_on25 vss {cwire}
Cw_fine_on26 fine_on26 vss {cwire}
Cw_fine_on27 fine_on27 vss {cwire}
Cw_fine_on28 fine_on28 vss {cwire}
Cw_fine_on29 fine_on29 vss {cwire}
Cw_fine_on30 fine_on30 vss {cwire}
Cw_fine_on31 fine_on31 vss {cwire}
Cw_enable enable vss {cwire}
Cw_enable_b enable_b vss {cwire}
.ends dco
