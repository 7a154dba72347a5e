* Inverter with an enable port that only sees a coupling capacitor

.subckt INVx1_test VSS VDD A EN Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
cc_1 EN Y 0.01f
.ends
