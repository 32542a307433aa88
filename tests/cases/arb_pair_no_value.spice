* relay_arb_pair loads with a capacitor that has no value, for the parser's tests
.subckt relay_arb_pair R1 R2 Q1 Q2 VDD VSS
Cw0 G1 VSS 2e-15
Cw1 G1 G2
Cw2 VDD G1 150a
Cw3 G2 VSS 2.06e-15
Cw4 G2 VDD 1.5e-16
Cw5 Q1 VSS 1e-15
.ends
