* dk_pd2: two AND2 pulldown legs on one diffusion sharing one DYN drain contact (the written schematic).
* Leg i: MAi (gate Ai) next to DYN, MBi (gate Bi) next to the foot, in series through node NLi.  The
* diffusion's two outer contacts are the legs' foot ends, FOOTL (leg 0) and FOOTR (leg 1), on two
* Metal2 tracks that dk_end joins: the slice has two foot pins.  VDD only passes through (its rail).
* Sizes {leg_w} {leg_l} come from the slice spec.
.SUBCKT dk_pd2 DYN FOOTL FOOTR A0 B0 A1 B1 VDD VSS
*.PININFO DYN:B FOOTL:B FOOTR:B A0:I B0:I A1:I B1:I VDD:B VSS:B
MA0 DYN A0 NL0 VSS sg13_lv_nmos m=1 w={leg_w}u l={leg_l}u ng=1
MB0 NL0 B0 FOOTL VSS sg13_lv_nmos m=1 w={leg_w}u l={leg_l}u ng=1
MA1 DYN A1 NL1 VSS sg13_lv_nmos m=1 w={leg_w}u l={leg_l}u ng=1
MB1 NL1 B1 FOOTR VSS sg13_lv_nmos m=1 w={leg_w}u l={leg_l}u ng=1
.ENDS
