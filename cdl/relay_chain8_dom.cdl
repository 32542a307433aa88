* relay_chain8_dom: schematic written by relay tile --bits 8 --mix dom (relay/tile/chains.py) from the circuits of relay_tap, relay_fa_dom, relay_swap2, relay_end, not from the layout
* relay_tap: schematic written by relay tile --bits 8 --mix dom (relay/cells/relay_tap.py) from the circuit, not from the layout
.SUBCKT relay_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
* relay_fa_dom: schematic written by relay tile --bits 8 --mix dom (relay/cells/relay_fa_dom.py) from the circuit, not from the layout
.SUBCKT relay_fa_dom A B CI CLK CLKS CO CO_N S VDD VSS
*.PININFO A:I B:I CI:I CLK:I CLKS:I CO:O CO_N:O S:O VDD:B VSS:B
MN_GEN_A CO_N A carry_gen VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN_GEN_B carry_gen B foot VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN_CI CO_N CI carry_prop VSS sg13_lv_nmos w=0.49u l=0.13u ng=1 m=1
MN_PROP_A carry_prop A foot VSS sg13_lv_nmos w=0.49u l=0.13u ng=1 m=1
MN_PROP_B carry_prop B foot VSS sg13_lv_nmos w=0.49u l=0.13u ng=1 m=1
MN_FOOT foot CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP_PRE CO_N CLK VDD VDD sg13_lv_pmos w=0.37u l=0.13u ng=1 m=1
MP_KEEP CO_N CO VDD VDD sg13_lv_pmos w=0.3u l=0.9u ng=1 m=1
MN_INV_CO CO CO_N VSS VSS sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
MP_INV_CO_A CO CO_N VDD VDD sg13_lv_pmos w=0.57u l=0.13u ng=1 m=1
MP_INV_CO_B CO CO_N VDD VDD sg13_lv_pmos w=0.57u l=0.13u ng=1 m=1
MN_SUM_A sum_n A sum_ab VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN_SUM_B sum_ab B sum_bc VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN_SUM_CI sum_bc CI sum_foot VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN_SUM_CON sum_n CO_N sum_any VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN_ANY_A sum_any A sum_foot VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN_ANY_B sum_any B sum_foot VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN_ANY_CI sum_any CI sum_foot VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN_FOOT_S sum_foot CLKS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP_PRE_S sum_n CLKS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MP_KEEP_S sum_n S VDD VDD sg13_lv_pmos w=0.3u l=2.2u ng=1 m=1
MN_INV_S S sum_n VSS VSS sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
MP_INV_S_A S sum_n VDD VDD sg13_lv_pmos w=0.57u l=0.13u ng=1 m=1
MP_INV_S_B S sum_n VDD VDD sg13_lv_pmos w=0.57u l=0.13u ng=1 m=1
.ENDS
* relay_swap2: schematic written by relay tile --bits 8 --mix dom (relay/cells/relay_swap2.py) from the circuit, not from the layout
.SUBCKT relay_swap2 A X C Y VDD VSS
*.PININFO A:I X:I C:I Y:O VDD:B VSS:B
MN_PASS_A Y c_to_a A VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP_PASS_A Y C A VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN_PASS_X Y C X VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP_PASS_X Y c_to_x X VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN_INV_A c_to_a C VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP_INV_A c_to_a C VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MN_INV_X c_to_x C VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP_INV_X c_to_x C VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ENDS
* relay_end: schematic written by relay tile --bits 8 --mix dom (relay/cells/relay_end.py) from the circuit, not from the layout
.SUBCKT relay_end A VDD VSS
*.PININFO A:I VDD:B VSS:B
MN_CI VSS A VSS VSS sg13_lv_nmos w=0.49u l=0.13u ng=1 m=1
MN_ANY_CI VSS A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN_SUM_CI VSS A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ENDS
.SUBCKT relay_chain8_dom CI A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CLK CLKS S0 S1 S2 S3 S4 S5 S6 S7 CO Y VDD VSS
*.PININFO CI:I A0:I A1:I A2:I A3:I A4:I A5:I A6:I A7:I B0:I B1:I B2:I B3:I B4:I B5:I B6:I B7:I CLK:I CLKS:I S0:O S1:O S2:O S3:O S4:O S5:O S6:O S7:O CO:O Y:O VDD:B VSS:B
Xtap_left VDD VSS relay_tap
Xadder0 A0 B0 CI CLK CLKS stage0_co stage0_co_n S0 VDD VSS relay_fa_dom
Xswap0 stage0_co stage0_co VSS stage0_y VDD VSS relay_swap2
Xtap0 VDD VSS relay_tap
Xadder1 A1 B1 stage0_y CLK CLKS stage1_co stage1_co_n S1 VDD VSS relay_fa_dom
Xswap1 stage1_co stage1_co VSS stage1_y VDD VSS relay_swap2
Xtap1 VDD VSS relay_tap
Xadder2 A2 B2 stage1_y CLK CLKS stage2_co stage2_co_n S2 VDD VSS relay_fa_dom
Xswap2 stage2_co stage2_co VSS stage2_y VDD VSS relay_swap2
Xtap2 VDD VSS relay_tap
Xadder3 A3 B3 stage2_y CLK CLKS stage3_co stage3_co_n S3 VDD VSS relay_fa_dom
Xswap3 stage3_co stage3_co VSS stage3_y VDD VSS relay_swap2
Xtap3 VDD VSS relay_tap
Xadder4 A4 B4 stage3_y CLK CLKS stage4_co stage4_co_n S4 VDD VSS relay_fa_dom
Xswap4 stage4_co stage4_co VSS stage4_y VDD VSS relay_swap2
Xtap4 VDD VSS relay_tap
Xadder5 A5 B5 stage4_y CLK CLKS stage5_co stage5_co_n S5 VDD VSS relay_fa_dom
Xswap5 stage5_co stage5_co VSS stage5_y VDD VSS relay_swap2
Xtap5 VDD VSS relay_tap
Xadder6 A6 B6 stage5_y CLK CLKS stage6_co stage6_co_n S6 VDD VSS relay_fa_dom
Xswap6 stage6_co stage6_co VSS stage6_y VDD VSS relay_swap2
Xtap6 VDD VSS relay_tap
Xadder7 A7 B7 stage6_y CLK CLKS CO stage7_co_n S7 VDD VSS relay_fa_dom
Xswap7 CO CO VSS Y VDD VSS relay_swap2
Xtap7 VDD VSS relay_tap
Xend_cap Y VDD VSS relay_end
Xtap_right VDD VSS relay_tap
.ENDS
