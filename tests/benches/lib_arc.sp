* lib_arc: bench for the Liberty's CLK->OUT entries (cell_rise, cell_fall, rise_transition,
* fall_transition), the internal energy of the arc and of pin CLK, and the capacitance of pin CLK, at
* one index point.  Written apart from drokeep.char; it includes the same column netlist.
*   X1: leg 0 on (A0 = B0 = 1, the rest 0); CLK rises at t1 (evaluate) and falls at t2 (precharge).
*   X2: every leg off, on a clock source of its own (its charge is pin CLK's capacitance).
*   X3..X6: held in the state that follows each edge, for the DC leakage taken off each energy window:
*   X3 evaluating with leg 0 on, X4 precharged with leg 0 on, X5 evaluating with every leg off,
*   X6 precharged with every leg off.
* Conventions (the kit's Liberty): 50 % delay, 20-80 % transition, a ramp whose 20-80 % time is SLEW;
* an edge's energy is integrated over 2.5 ns from 20 ps before its ramp.
* Filled in by the test: MODEL TEMP VDD SLEW (ns) LOAD (pF).
* Largest time step 5 ps, as the lib_table benches: against 2 ps, dk_col32_conv's clk-to-out moved by
* 0.02 ps, a setup probe's by 0.03 ps and a hold probe's OUT peak by 0.11 mV (the ds_*.sp benches, same decks
* but for the step); test_char.py gives the same verdicts at both.
.lib cornerMOSlv.lib {{MODEL}}
.temp {{TEMP}}
* abstol 1e-12 A: at the first time steps a source's current is a difference of terms C*V/dt,
* resolved to about 1e-15 A per 0.1 pF on its node; a tolerance at that floor made convergence
* hang on the order of the netlist's lines.
.options method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-17
.include dut.spice
.param vdd={{VDD}} slew={{SLEW}} cl={{LOAD}}
.param tr={slew/0.6*1n} t1=1n t2=4n win=2.5n
.param wa={t1-tr/2-20p} wb={t2-tr/2-20p}

VON on 0 {vdd}
VOFF off 0 0
VCLK1 clk1 0 PWL(0 0 {t1-tr/2} 0 {t1+tr/2} {vdd} {t2-tr/2} {vdd} {t2+tr/2} 0)
VCLK2 clk2 0 PWL(0 0 {t1-tr/2} 0 {t1+tr/2} {vdd} {t2-tr/2} {vdd} {t2+tr/2} 0)
VDD1 vdd1 0 {vdd}
VSS1 vss1 0 0
VDD2 vdd2 0 {vdd}
VSS2 vss2 0 0
VDD3 vdd3 0 {vdd}
VSS3 vss3 0 0
VDD4 vdd4 0 {vdd}
VSS4 vss4 0 0
VDD5 vdd5 0 {vdd}
VSS5 vss5 0 0
VDD6 vdd6 0 {vdd}
VSS6 vss6 0 0
*  pins:  CLK  A0  A1  A2  A3  B0  B1  B2  B3  OUT  VDD  VSS
X1        clk1 on  off off off on  off off off out1 vdd1 vss1 dk_col4_conv
X2        clk2 off off off off off off off off out2 vdd2 vss2 dk_col4_conv
X3        on   on  off off off on  off off off out3 vdd3 vss3 dk_col4_conv
X4        off  on  off off off on  off off off out4 vdd4 vss4 dk_col4_conv
X5        on   off off off off off off off off out5 vdd5 vss5 dk_col4_conv
X6        off  off off off off off off off off out6 vdd6 vss6 dk_col4_conv
C1 out1 0 {cl*1p}
C2 out2 0 {cl*1p}
* X5's keeper loop holds either level with every leg off: start it where an evaluation leaves it
.nodeset v(out5)=0

.tran 1p {wb+win} 0 5p
.meas tran d_rise trig v(clk1) val={vdd/2} rise=1 targ v(out1) val={vdd/2} rise=1
.meas tran d_fall trig v(clk1) val={vdd/2} fall=1 targ v(out1) val={vdd/2} fall=1
.meas tran t_rise trig v(out1) val={0.2*vdd} rise=1 targ v(out1) val={0.8*vdd} rise=1
.meas tran t_fall trig v(out1) val={0.8*vdd} fall=1 targ v(out1) val={0.2*vdd} fall=1
* i(V) flows into the source's + node: VDD's delivered charge is -integral, VSS's sunk charge +integral
.meas tran q1d_e integ i(VDD1) from={wa} to={wa+win}
.meas tran q1s_e integ i(VSS1) from={wa} to={wa+win}
.meas tran q1d_p integ i(VDD1) from={wb} to={wb+win}
.meas tran q1s_p integ i(VSS1) from={wb} to={wb+win}
.meas tran q2d_e integ i(VDD2) from={wa} to={wa+win}
.meas tran q2s_e integ i(VSS2) from={wa} to={wa+win}
.meas tran q2d_p integ i(VDD2) from={wb} to={wb+win}
.meas tran q2s_p integ i(VSS2) from={wb} to={wb+win}
.meas tran qc_r integ i(VCLK2) from={t1-tr/2} to={t1+tr/2}
.meas tran qc_f integ i(VCLK2) from={t2-tr/2} to={t2+tr/2}
.meas tran i3d avg i(VDD3) from=0.5n to={wb+win}
.meas tran i3s avg i(VSS3) from=0.5n to={wb+win}
.meas tran i4d avg i(VDD4) from=0.5n to={wb+win}
.meas tran i4s avg i(VSS4) from=0.5n to={wb+win}
.meas tran i5d avg i(VDD5) from=0.5n to={wb+win}
.meas tran i5s avg i(VSS5) from=0.5n to={wb+win}
.meas tran i6d avg i(VDD6) from=0.5n to={wb+win}
.meas tran i6s avg i(VSS6) from=0.5n to={wb+win}
.meas tran out2pk max v(out2) from=0 to={wb+win}
.meas tran out5pk max v(out5) from=0 to={wb+win}
.end
