* ds_setup_rise: hand-written bench for the datasheet test.  One dk_col4_conv; the test gives CLK and
* every input as a source value (a PWL or a DC level).  Measures the CLK rise to OUT rise delay, 50 %.
* Filled in by the test: MODEL TEMP VDD LOAD TSTOP and the sources CLK A0..A3 B0..B3.
.lib cornerMOSlv.lib {{MODEL}}
.temp {{TEMP}}
.include dut.spice
.param vdd={{VDD}} cl={{LOAD}}
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 {{CLK}}
VA0 a0 0 {{A0}}
VA1 a1 0 {{A1}}
VA2 a2 0 {{A2}}
VA3 a3 0 {{A3}}
VB0 b0 0 {{B0}}
VB1 b1 0 {{B1}}
VB2 b2 0 {{B2}}
VB3 b3 0 {{B3}}
X1 clk a0 a1 a2 a3 b0 b1 b2 b3 out vdd vss dk_col4_conv
C1 out 0 {cl*1p}
.tran 1p {{TSTOP}} 0 2p
.meas tran d trig v(clk) val={vdd/2} rise=1 targ v(out) val={vdd/2} rise=1
.end
