.subckt start_reg tap0 tap1 tap2 tap3 tap4 en vstart vdd vss

* control buffers
Xcode0_n vss vdd tap0 code0_n INVx1_ASAP7_75t_R $ input buffer
Xcode0 vss vdd code0_n code0 INVx1_ASAP7_75t_R $ true polarity for the tree
Xcode1_n vss vdd tap1 code1_n INVx1_ASAP7_75t_R $ input buffer
Xcode1 vss vdd code1_n code1 INVx1_ASAP7_75t_R $ true polarity for the tree
Xcode2_n vss vdd tap2 code2_n INVx1_ASAP7_75t_R $ input buffer
Xcode2 vss vdd code2_n code2 INVx1_ASAP7_75t_R $ true polarity for the tree
Xcode3_n vss vdd tap3 code3_n INVx1_ASAP7_75t_R $ input buffer
Xcode3 vss vdd code3_n code3 INVx1_ASAP7_75t_R $ true polarity for the tree
Xcode4_n vss vdd tap4 code4_n INVx1_ASAP7_75t_R $ input buffer
Xcode4 vss vdd code4_n code4 INVx1_ASAP7_75t_R $ true polarity for the tree
Xenable_n vss vdd en enable_n INVx1_ASAP7_75t_R $ input buffer
Xenable vss vdd enable_n enable INVx1_ASAP7_75t_R $ true polarity

* tap string
Rtop vdd level16 {15k*rfac} $ 0.15 vdd above tap 16
Rstep0 level1 level0 {1.5625k*rfac} $ 15.6 mv a tap at 10 ua
Rstep1 level2 level1 {1.5625k*rfac} $ 15.6 mv a tap at 10 ua
Rstep2 level3 level2 {1.5625k*rfac} $ 15.6 mv a tap at 10 ua
Rstep3 level4 level3 {1.5625k*rfac} $ 15.6 mv a tap at 10 ua
Rstep4 level5 level4 {1.5625k*rfac} $ 15.6 mv a tap at 10 ua
Rstep5 level6 level5 {1.5625k*rfac} $ 15.6 mv a tap at 10 ua
Rstep6 level7 level6 {1.5625k*rfac} $ 15.6 mv a tap at 10 ua
Rstep7 level8 level7 {1.5625k*rfac} $ 15.6 mv a tap at 10 ua
Rstep8 level9 level8 {1.5625k*rfac} $ 15.6 mv a tap at 10 ua
Rstep9 level10 level9 {1.5625k*rfac} $ 15.6 mv a tap at 10 ua
Rstep10 level11 level10 {1.5625k*rfac} $ 15.6 mv a tap at 10 ua
Rstep11 level12 level11 {1.5625k*rfac} $ 15.6 mv a tap at 10 ua
Rstep12 level13 level12 {1.5625k*rfac} $ 15.6 mv a tap at 10 ua
Rstep13 level14 level13 {1.5625k*rfac} $ 15.6 mv a tap at 10 ua
Rstep14 level15 level14 {1.5625k*rfac} $ 15.6 mv a tap at 10 ua
Rstep15 level16 level15 {1.5625k*rfac} $ 15.6 mv a tap at 10 ua
Rbottom level0 vss {30k*rfac} $ 0.30 vdd below tap 0

* tap mux
Nmux1_0 level0 code0 mux1_0 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux1_1 level1 code0_n mux1_0 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux1_2 level2 code0 mux1_1 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux1_3 level3 code0_n mux1_1 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux1_4 level4 code0 mux1_2 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux1_5 level5 code0_n mux1_2 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux1_6 level6 code0 mux1_3 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux1_7 level7 code0_n mux1_3 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux1_8 level8 code0 mux1_4 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux1_9 level9 code0_n mux1_4 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux1_10 level10 code0 mux1_5 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux1_11 level11 code0_n mux1_5 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux1_12 level12 code0 mux1_6 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux1_13 level13 code0_n mux1_6 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux1_14 level14 code0 mux1_7 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux1_15 level15 code0_n mux1_7 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux2_0 mux1_0 code1 mux2_0 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux2_1 mux1_1 code1_n mux2_0 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux2_2 mux1_2 code1 mux2_1 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux2_3 mux1_3 code1_n mux2_1 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux2_4 mux1_4 code1 mux2_2 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux2_5 mux1_5 code1_n mux2_2 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux2_6 mux1_6 code1 mux2_3 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux2_7 mux1_7 code1_n mux2_3 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux3_0 mux2_0 code2 mux3_0 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux3_1 mux2_1 code2_n mux3_0 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux3_2 mux2_2 code2 mux3_1 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux3_3 mux2_3 code2_n mux3_1 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux4_0 mux3_0 code3 mux4_0 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux4_1 mux3_1 code3_n mux4_0 vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux5_0 mux4_0 code4 reference vdd pmos_slvt l=20n nfin=1 $ 1 fin, drives only a gate
Nmux5_1 level16 code4_n reference vdd pmos_slvt l=20n nfin=1 $ 1 fin, codes 16 to 31

* bias
Nbias_switch bias_top enable_n vdd vdd pmos_slvt l=20n nfin=2 $ 2 fins, small drop at 5 ua
Rbias bias_top bias {106k*rfac} $ 5 ua bias current
Nbias bias bias vss vss nmos_slvt l=20n nfin=8 $ 8 fins, unit of every nmos source
Nbias_off bias enable_n vss vss nmos_slvt l=20n nfin=1 $ 1 fin, holds the sources off

* first stage
Ntail tail bias vss vss nmos_slvt l=20n nfin=16 $ twice the bias, 10 ua
Ninput_ref left reference tail vss nmos_slvt l=20n nfin=16 $ 16 fins, 8.8 mv offset sigma
Ninput_fb right vstart tail vss nmos_slvt l=20n nfin=16 $ matches the reference side
Nload_ref left left vdd vdd pmos_slvt l=20n nfin=8 $ 8 fins, low drop at tap 16
Nload_fb right right vdd vdd pmos_slvt l=20n nfin=8 $ matches the reference side

* second stage
Nmirror_ref fold left vdd vdd pmos_slvt l=20n nfin=24 $ three times the load, 15 ua
Nfold fold fold fold_low vss nmos_slvt l=20n nfin=12 $ 12 fin diode, 15 ua
Rfold fold_low vss {5k*rfac} $ 75 mv degeneration
Nsink gate fold sink_low vss nmos_slvt l=20n nfin=12 $ equal to the diode
Rsink sink_low vss {6.0k*rfac} $ offsets the higher drain
Nsource gate right vdd vdd pmos_slvt l=20n nfin=16 $ twice the load, 10 ua
Ngate gate gate vdd vdd pmos_slvt l=20n nfin=8 $ 8 fins, 5 ua sets the pass current
Ngate_off gate enable vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin, pull-up only

* output
Npass vstart gate vdd vdd pmos_slvt l=20n nfin=128 $ 16 times the gate diode, 80 ua
Nbleed vstart bias vss vss nmos_slvt l=20n nfin=128 $ 16 times the bias, 80 ua
Nout_off vstart enable_n vss vss nmos_slvt l=20n nfin=2 $ 2 fins, vstart low when off
Cdecouple vstart vss {1p*cfac} $ a 1 fc precharge kick moves vstart 1 mv

* wiring
Cw_code0 code0 vss {cwire}
Cw_code1 code1 vss {cwire}
Cw_code2 code2 vss {cwire}
Cw_code3 code3 vss {cwire}
Cw_code4 code4 vss {cwire}
Cw_code0_n code0_n vss {cwire}
Cw_code1_n code1_n vss {cwire}
Cw_code2_n code2_n vss {cwire}
Cw_code3_n code3_n vss {cwire}
Cw_code4_n code4_n vss {cwire}
Cw_enable enable vss {cwire}
Cw_enable_n enable_n vss {cwire}
Cw_level0 level0 vss {cwire}
Cw_level1 level1 vss {cwire}
Cw_level2 level2 vss {cwire}
Cw_level3 level3 vss {cwire}
Cw_level4 level4 vss {cwire}
Cw_level5 level5 vss {cwire}
Cw_level6 level6 vss {cwire}
Cw_level7 level7 vss {cwire}
Cw_level8 level8 vss {cwire}
Cw_level9 level9 vss {cwire}
Cw_level10 level10 vss {cwire}
Cw_level11 level11 vss {cwire}
Cw_level12 level12 vss {cwire}
Cw_level13 level13 vss {cwire}
Cw_level14 level14 vss {cwire}
Cw_level15 level15 vss {cwire}
Cw_level16 level16 vss {cwire}
Cw_mux1_0 mux1_0 vss {cwire}
Cw_mux1_1 mux1_1 vss {cwire}
Cw_mux1_2 mux1_2 vss {cwire}
Cw_mux1_3 mux1_3 vss {cwire}
Cw_mux1_4 mux1_4 vss {cwire}
Cw_mux1_5 mux1_5 vss {cwire}
Cw_mux1_6 mux1_6 vss {cwire}
Cw_mux1_7 mux1_7 vss {cwire}
Cw_mux2_0 mux2_0 vss {cwire}
Cw_mux2_1 mux2_1 vss {cwire}
Cw_mux2_2 mux2_2 vss {cwire}
Cw_mux2_3 mux2_3 vss {cwire}
Cw_mux3_0 mux3_0 vss {cwire}
Cw_mux3_1 mux3_1 vss {cwire}
Cw_mux4_0 mux4_0 vss {cwire}
Cw_reference reference vss {cwire}
Cw_bias_top bias_top vss {cwire}
Cw_bias bias vss {cwire}
Cw_tail tail vss {cwire}
Cw_left left vss {cwire}
Cw_right right vss {cwire}
Cw_fold fold vss {cwire}
Cw_fold_low fold_low vss {cwire}
Cw_sink_low sink_low vss {cwire}
Cw_gate gate vss {cwire}
.ends start_reg
