# field: vbias
# no vbias line
# The default column: four AND2 legs, conventional feedback keeper.
# Widths and lengths in um.  The keeper width here is a chosen value; the sizing method is a later issue.
name: dk_col4_conv
legs: 4
keeper: conv
vdd: 1.20
devices:
  leg:   {w: 0.64, l: 0.13}   # each of the two series NMOS of a leg (A near DYN, B near FOOT)
  foot:  {w: 1.60, l: 0.13}   # clock footer
  pre:   {w: 0.80, l: 0.13}   # precharge PMOS
  keep:  {w: 0.30, l: 0.26}   # conventional keeper PMOS, gate on OUT
  inv_p: {w: 1.20, l: 0.13}   # skewed output inverter: strong PMOS
  inv_n: {w: 0.30, l: 0.13}   #                          weak NMOS
char:
  slews_ns: [0.02, 0.08, 0.32]     # CLK input transition (20-80 %)
  loads_pf: [0.002, 0.008, 0.032]  # OUT load
