* dk_inv: skewed output inverter DYN -> OUT, strong PMOS (two fingers, total width {inv_p_w}), weak
* NMOS (the written schematic).
.SUBCKT dk_inv DYN OUT VDD VSS
*.PININFO DYN:I OUT:O VDD:B VSS:B
MP OUT DYN VDD VDD sg13_lv_pmos m=1 w={inv_p_w}u l={inv_p_l}u ng=1
MN OUT DYN VSS VSS sg13_lv_nmos m=1 w={inv_n_w}u l={inv_n_l}u ng=1
.ENDS
