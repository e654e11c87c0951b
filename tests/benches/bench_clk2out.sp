* bench_clk2out: bench written apart from drokeep.char for tests/test_bench.py.  Four dk_col4_conv columns on
* one CLK, one per leg: column Xi measures leg i after a cycle with every input high and CLK low throughout
* (FOOT and every leg's inner node charged through the legs: the worst history).
* Cycle 1 (0-2 ns): every input high, CLK low.  Cycle 2 (2-4 ns): at 2.5 ns (the middle of its
* precharge) every input but leg i's falls; CLK rises at 3 ns: the edge measured, OUT's first rise.
* CLK 80 ps 20-80 % (linear 0-100 % ramp of 80/0.6 ps), 8 fF on OUT.
* Filled in by the test: MODEL TEMP VDD.
.lib cornerMOSlv.lib {{MODEL}}
.temp {{TEMP}}
.include dut.spice
.param vdd={{VDD}} tr={80p/0.6}

VSUP vdd 0 {vdd}
VCLK clk 0 PWL(0 0 {3n-tr/2} 0 {3n+tr/2} {vdd} {4n-tr/2} {vdd} {4n+tr/2} 0)
* the other legs' inputs: high until 2.5 ns; the measured leg's: high all along
VOFF off 0 PWL(0 {vdd} {2.5n-tr/2} {vdd} {2.5n+tr/2} 0)
VLEG leg 0 {vdd}

*  pins:  CLK A0   A1   A2   A3   B0   B1   B2   B3   OUT  VDD VSS
X0        clk leg  off  off  off  leg  off  off  off  out0 vdd 0 dk_col4_conv
X1        clk off  leg  off  off  off  leg  off  off  out1 vdd 0 dk_col4_conv
X2        clk off  off  leg  off  off  off  leg  off  out2 vdd 0 dk_col4_conv
X3        clk off  off  off  leg  off  off  off  leg  out3 vdd 0 dk_col4_conv
C0 out0 0 8f
C1 out1 0 8f
C2 out2 0 8f
C3 out3 0 8f

.tran 1p 4.6n 0 1p
* CLK's first rise is the measured evaluate (OUT's first rise); OUT's first fall follows CLK's first fall
.meas tran r0 trig v(clk) val={vdd/2} rise=1 targ v(out0) val={vdd/2} rise=1
.meas tran r1 trig v(clk) val={vdd/2} rise=1 targ v(out1) val={vdd/2} rise=1
.meas tran r2 trig v(clk) val={vdd/2} rise=1 targ v(out2) val={vdd/2} rise=1
.meas tran r3 trig v(clk) val={vdd/2} rise=1 targ v(out3) val={vdd/2} rise=1
.meas tran f0 trig v(clk) val={vdd/2} fall=1 targ v(out0) val={vdd/2} fall=1
.end
