* dk_end: the clock footer of the column, FOOT to VSS on CLK, and the end taps (hand-written schematic).
.SUBCKT dk_end FOOT CLK VDD VSS
*.PININFO FOOT:B CLK:I VDD:B VSS:B
MF FOOT CLK VSS VSS sg13_lv_nmos m=1 w={foot_w}u l={foot_l}u ng=1
.ENDS
