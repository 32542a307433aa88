* relay_srbit: schematic written by relay slice relay_srbit (relay/cells/relay_srbit.py) from the circuit, not from the layout
.SUBCKT relay_srbit D CLK Q Q_N VDD VSS
*.PININFO D:I CLK:I Q:O Q_N:O VDD:B VSS:B
MN_CLKN clkn CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP_CLKN clkn CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN_CLKP clkp clkn VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP_CLKP clkp clkn VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN_DN dn D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP_DN dn D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MN_PASS_M m clkn dn VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP_PASS_M m clkp dn VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MN_INV_M mb m VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP_INV_M mb m VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MN_HOLD_M m clkp hold_mn VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN_FB_M hold_mn mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP_HOLD_M m clkn hold_mp VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MP_FB_M hold_mp mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MN_PASS_S s clkp mb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP_PASS_S s clkn mb VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MN_INV_S sb s VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP_INV_S sb s VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN_HOLD_S s clkn hold_sn VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN_FB_S hold_sn sb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MP_HOLD_S s clkp hold_sp VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MP_FB_S hold_sp sb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MN_OUT_Q Q sb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP_OUT_Q Q sb VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN_OUT_QN Q_N s VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP_OUT_QN Q_N s VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
.ENDS
