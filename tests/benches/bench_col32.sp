* bench_col32: bench written apart from drokeep.char for tests/test_bench.py, on the 32-leg column (two
* dynamic nodes).
* Column X1: clk-to-out of one leg ({{LEG}}) from the worst history: every input high and CLK low from
* the DC state through the first cycle; at 2.5 ns every input but the leg's falls; CLK rises at 3 ns.
* Column X2: precharge: every input high all along; CLK high from 1 ns to 3 ns discharges both dynamic
* nodes; CLK falls at 3 ns: to each node at 90 % VDD.
* CLK 80 ps 20-80 % (linear 0-100 % ramp of 80/0.6 ps), 8 fF on OUT.
* Filled in by the test: MODEL TEMP VDD LEG PINS1 PINS2 (the A0..A31 B0..B31 connections).
.lib cornerMOSlv.lib {{MODEL}}
.temp {{TEMP}}
.include dut.spice
.param vdd={{VDD}} tr={80p/0.6}

VSUP vdd 0 {vdd}
VCLK clk 0 PWL(0 0 {3n-tr/2} 0 {3n+tr/2} {vdd} {4n-tr/2} {vdd} {4n+tr/2} 0)
VOFF off 0 PWL(0 {vdd} {2.5n-tr/2} {vdd} {2.5n+tr/2} 0)
VLEG leg 0 {vdd}
X1 clk {{PINS1}} out1 vdd 0 dk_col32_conv
C1 out1 0 8f

VCLK2 clk2 0 PWL(0 0 {1n-tr/2} 0 {1n+tr/2} {vdd} {3n-tr/2} {vdd} {3n+tr/2} 0)
X2 clk2 {{PINS2}} out2 vdd 0 dk_col32_conv
C2 out2 0 8f

.tran 1p 4.6n 0 1p
.meas tran r1 trig v(clk) val={vdd/2} rise=1 targ v(out1) val={vdd/2} rise=1
.meas tran lo0 find v(x2.dyn0) at=2.9n
.meas tran lo1 find v(x2.dyn1) at=2.9n
.meas tran p0 trig v(clk2) val={vdd/2} fall=1 targ v(x2.dyn0) val={0.9*vdd} rise=1
.meas tran p1 trig v(clk2) val={vdd/2} fall=1 targ v(x2.dyn1) val={0.9*vdd} rise=1
.end
