* dk_head_conv: precharge PMOS on CLK (two fingers, total width {pre_w}) and the conventional feedback
* keeper (gate on OUT), DYN to VDD (the written schematic).
.SUBCKT dk_head_conv DYN CLK OUT VDD VSS
*.PININFO DYN:B CLK:I OUT:I VDD:B VSS:B
MPRE DYN CLK VDD VDD sg13_lv_pmos m=1 w={pre_w}u l={pre_l}u ng=1
MKEEP DYN OUT VDD VDD sg13_lv_pmos m=1 w={keep_w}u l={keep_l}u ng=1
.ENDS
