* dk_end: the clock footer of a dynamic node, FOOT to VSS on CLK (two fingers, total width {foot_w}),
* with the substrate tap (the written schematic).  DYN passes through on its Metal2 track and touches
* no device here.
.SUBCKT dk_end FOOT CLK DYN VDD VSS
*.PININFO FOOT:B CLK:I DYN:B VDD:B VSS:B
MF FOOT CLK VSS VSS sg13_lv_nmos m=1 w={foot_w}u l={foot_l}u ng=1
.ENDS
