* relay_end: schematic written by relay slice relay_end (relay/cells/relay_end.py) from the circuit, not from the layout
.SUBCKT relay_end A VDD VSS
*.PININFO A:I VDD:B VSS:B
MN_CI VSS A VSS VSS sg13_lv_nmos w=0.49u l=0.13u ng=1 m=1
MN_ANY_CI VSS A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MN_SUM_CI VSS A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ENDS
