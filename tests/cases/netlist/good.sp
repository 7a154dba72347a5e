* Two inverters in series with extracted parasitics. The %mid block joins the
* first stage's drains and the second stage's gates into one net.

.subckt PM_TWOINV_test%A vss 1 2 3
c1 2 vss 0.03f
r1 1 2 5
r2 1 3 5
.ends

.subckt PM_TWOINV_test%mid vss 1 2 3 4
c1 1 vss 0.01f
c2 5 vss 0.02f
r1 1 5 10.5
r2 5 2 12
r3 5 3 8
r4 3 4 2.5
.ends

.subckt TWOINV_test VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08
+ nfin=3 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071
+ $Y=0.162
M2 Y N_M2_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M3 Y N_M3_g VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
x_PM_TWOINV_test%A vss A N_M0_g N_M1_g PM_TWOINV_test%A
x_PM_TWOINV_test%mid vss N_M0_d N_M1_d N_M2_g N_M3_g
+ PM_TWOINV_test%mid
cc_1 N_M2_g A 0.001f
.ends
