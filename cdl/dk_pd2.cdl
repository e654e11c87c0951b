* dk_pd2: two AND2 pulldown legs from the dynamic node to the shared foot (hand-written schematic).
* Leg i: MAi (gate Ai) next to DYN, MBi (gate Bi) next to FOOT, in series through node NLi.
* CLK passes through the slice on its Metal2 track and touches no device here.
* Sizes {leg_w} {leg_l} come from the slice spec.
.SUBCKT dk_pd2 DYN FOOT CLK A0 B0 A1 B1 VDD VSS
*.PININFO DYN:B FOOT:B CLK:I A0:I B0:I A1:I B1:I VDD:B VSS:B
MA0 DYN A0 NL0 VSS sg13_lv_nmos m=1 w={leg_w}u l={leg_l}u ng=1
MB0 NL0 B0 FOOT VSS sg13_lv_nmos m=1 w={leg_w}u l={leg_l}u ng=1
MA1 DYN A1 NL1 VSS sg13_lv_nmos m=1 w={leg_w}u l={leg_l}u ng=1
MB1 NL1 B1 FOOT VSS sg13_lv_nmos m=1 w={leg_w}u l={leg_l}u ng=1
.ENDS
