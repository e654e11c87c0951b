# field: devices.leg.w
# 0.295 um: one 5 nm grid step under the 0.30 um minimum (Cnt.a + 2 Cnt.c)
# The default column: four AND2 legs, conventional feedback keeper, one dynamic node.
# Widths and lengths in um; w is a device's total width (fingers: foot, pre and inv_p have two).
# The keeper is a chosen value; the sizing method is a later issue.
name: dk_col4_conv
legs: 4
halves: 1             # one dynamic node: legs, footer, head, inverter
keeper: conv
vdd: 1.20
vbias: 0.0            # V; unused by the conventional keeper, checked all the same
vout_noise: 0.12       # V: output noise limit, the most OUT may rise with every leg off (setup fall, hold)
devices:
  leg:   {w: 0.295, l: 0.13}   # each of the two series NMOS of a leg (A next to DYN, B next to FOOT)
  foot:  {w: 4.00, l: 0.13}   # clock footer
  pre:   {w: 1.60, l: 0.13}   # precharge PMOS
  keep:  {w: 0.30, l: 0.26}   # conventional keeper PMOS, gate on OUT
  inv_p: {w: 2.40, l: 0.13}   # skewed output inverter: strong PMOS
  inv_n: {w: 0.40, l: 0.13}   #                          weak NMOS
char:
  slews_ns: [0.02, 0.08, 0.32]     # CLK input transition (20-80 %)
  loads_pf: [0.002, 0.008, 0.032]  # OUT load
targets:              # Magic-extracted column, vector bench (CLK 80 ps, 8 fF); make bench
  clk_to_out_typ_ps: 160
  clk_to_out_slow_ps: 245
  area_um2: 80
