* bench_energy: bench written apart from drokeep.char for tests/test_bench.py.  Two dk_col4_conv on their own
* supplies and clocks (PULSE, 2 ns period, CLK 50 % rise at 1 ns + k 2 ns, 80 ps 20-80 %): column 1 with leg 0
* on all along (OUT rises and falls every cycle), column 2 with every leg off.  Energy per cycle: VDD x the
* charge the supply delivers from one CLK 50 % rise to the next, in the third cycle (5-7 ns).  CLK input:
* VDD x the charge column 2's CLK source delivers from 0.25 ns before to 0.5 ns after its rise at 7 ns.
* Filled in by the test: MODEL TEMP VDD.
.lib cornerMOSlv.lib {{MODEL}}
.temp {{TEMP}}
.include dut.spice
.param vdd={{VDD}} tr={80p/0.6}

V1 vdd1 0 {vdd}
V2 vdd2 0 {vdd}
VON on 0 {vdd}
VC1 clk1 0 PULSE(0 {vdd} {1n-tr/2} {tr} {tr} {1n-tr} 2n)
VC2 clk2 0 PULSE(0 {vdd} {1n-tr/2} {tr} {tr} {1n-tr} 2n)
*  pins:  CLK  A0 A1 A2 A3 B0 B1 B2 B3 OUT  VDD  VSS
X1        clk1 on 0  0  0  on 0  0  0  out1 vdd1 0 dk_col4_conv
X2        clk2 0  0  0  0  0  0  0  0  out2 vdd2 0 dk_col4_conv
C1 out1 0 8f
C2 out2 0 8f

.tran 1p 7.6n 0 1p
.meas tran q1 integ i(V1) from=5n to=7n
.meas tran q2 integ i(V2) from=5n to=7n
.meas tran qc2 integ i(VC2) from=6.75n to=7.5n
.meas tran o1hi max v(out1) from=5n to=7n
.meas tran o1lo min v(out1) from=5n to=7n
.end
