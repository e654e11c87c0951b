* dk_nand2: skewed output NAND2 merging the two dynamic nodes of a two-half column (the written
* schematic): OUT = NOT (DYN0 AND DYN1).  Two rows, one an input: strong PMOS (two fingers, total
* width {nand_p_w} each); weak NMOS stack, DYN1's device next to OUT.  CLK passes through on its Metal2
* track and touches no device here.
.SUBCKT dk_nand2 DYN0 DYN1 CLK OUT VDD VSS
*.PININFO DYN0:I DYN1:I CLK:I OUT:O VDD:B VSS:B
MP0 OUT DYN0 VDD VDD sg13_lv_pmos m=1 w={nand_p_w}u l={nand_p_l}u ng=1
MP1 OUT DYN1 VDD VDD sg13_lv_pmos m=1 w={nand_p_w}u l={nand_p_l}u ng=1
MN1 OUT DYN1 NS VSS sg13_lv_nmos m=1 w={nand_n_w}u l={nand_n_l}u ng=1
MN0 NS DYN0 VSS VSS sg13_lv_nmos m=1 w={nand_n_w}u l={nand_n_l}u ng=1
.ENDS
