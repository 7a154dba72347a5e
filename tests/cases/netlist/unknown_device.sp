* Inverter with an inductor in its output

.subckt INVx1_test VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
L1 Y VSS 1n
.ends
