* a stand-in for the kit's INVx1_ASAP7_75t_R: two devices as the kit writes them and a parasitic network
.subckt PM_INVx1_ASAP7_75t_R%A vss 22 10 16
r1 22 10 10.3626 $w=1.39091e-08 $l=4.95e-08 $layer=M1 $X=0.027 $Y=0.036
r2 22 16 10.3626 $w=1.39091e-08 $l=4.95e-08 $layer=M1 $X=0.027 $Y=0.234
c1 22 vss 0.00931856f $X=0.072 $Y=0.135
.ends PM_INVx1_ASAP7_75t_R%A

.subckt INVx1_ASAP7_75t_R VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
x_PM_INVx1_ASAP7_75t_R%A vss A N_M0_g N_M1_g PM_INVx1_ASAP7_75t_R%A
.ends INVx1_ASAP7_75t_R
