* relay_arb_pair: schematic written by relay tile --arbiter (relay/tile/pair.py) from the circuits of relay_arb and relay_tap, not from the layout
* relay_arb: schematic written by relay tile --arbiter (relay/cells/relay_arb.py) from the circuit, not from the layout
.SUBCKT relay_arb R GX G Q VDD VSS
*.PININFO R:I GX:I G:O Q:O VDD:B VSS:B
MN_GX G GX stack VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MN_R stack R VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MP_GX G GX VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
MP_R G R VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
MP_FILTER f G GX VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MN_FILTER f G VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN_BUFFER fb f VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP_BUFFER fb f VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN_OUT Q fb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP_OUT Q fb VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
.ENDS
* relay_tap: schematic written by relay tile --arbiter (relay/cells/relay_tap.py) from the circuit, not from the layout
.SUBCKT relay_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
.SUBCKT relay_arb_pair R1 R2 Q1 Q2 VDD VSS
*.PININFO R1:I R2:I Q1:O Q2:O VDD:B VSS:B
X1 R1 G2 G1 Q1 VDD VSS relay_arb
X2 R2 G1 G2 Q2 VDD VSS relay_arb
Xtap1 VDD VSS relay_tap
Xtap2 VDD VSS relay_tap
Xtap3 VDD VSS relay_tap
Xtap4 VDD VSS relay_tap
.ENDS
