* bench_precharge: bench written apart from drokeep.char for tests/test_bench.py.  One dk_col4_conv with every
* A and B high from the start; CLK rises at 1 ns (DYN discharges through all four legs) and falls at 2 ns: the
* precharge time is CLK 50 % fall to DYN 90 % VDD rise.  Also DYN's 50 % point and its fall (the
* pairs the figure must not be confused with).  CLK 80 ps 20-80 %, 8 fF on OUT.
* Filled in by the test: MODEL TEMP VDD.
.lib cornerMOSlv.lib {{MODEL}}
.temp {{TEMP}}
.include dut.spice
.param vdd={{VDD}} tr={80p/0.6}

VSUP vdd 0 {vdd}
VHI hi 0 {vdd}
VCLK clk 0 PWL(0 0 {1n-tr/2} 0 {1n+tr/2} {vdd} {2n-tr/2} {vdd} {2n+tr/2} 0)
*  pins:  CLK A0 A1 A2 A3 B0 B1 B2 B3 OUT VDD VSS
X1        clk hi hi hi hi hi hi hi hi out vdd 0 dk_col4_conv
CL out 0 8f

.tran 1p 5n 0 1p
.meas tran t90 trig v(clk) val={vdd/2} fall=1 targ v(x1.dyn) val={0.9*vdd} rise=1
.meas tran t50 trig v(clk) val={vdd/2} fall=1 targ v(x1.dyn) val={0.5*vdd} rise=1
.meas tran tdis trig v(clk) val={vdd/2} rise=1 targ v(x1.dyn) val={0.9*vdd} fall=1
.meas tran dynlo min v(x1.dyn) from=1.5n to=1.9n
.end
