* An inverter beside 4 cross-coupled inverter pairs that no input reaches.
* Every pair is a storage loop that only a seed can define.

.subckt KEEP4_test VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M1 Y A VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M10 K0B K0A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M11 K0B K0A VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M12 K0A K0B VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M13 K0A K0B VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M14 K1B K1A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M15 K1B K1A VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M16 K1A K1B VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M17 K1A K1B VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M18 K2B K2A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M19 K2B K2A VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M20 K2A K2B VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M21 K2A K2B VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M22 K3B K3A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M23 K3B K3A VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M24 K3A K3B VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M25 K3A K3B VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
.ends
