* Inverter whose output parasitics block is missing

.subckt PM_INVx1_test%A vss 1 2 3
r1 1 2 5
r2 1 3 5
.ends

.subckt INVx1_test VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_PM_INVx1_test%A vss A N_M0_g N_M1_g PM_INVx1_test%A
x_PM_INVx1_test%Y vss Y N_M0_d N_M1_d PM_INVx1_test%Y
.ends
