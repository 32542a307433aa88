* relay_fa_dom: schematic written by relay slice relay_fa_dom (relay/cells/relay_fa_dom.py) from the circuit, not from the layout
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
