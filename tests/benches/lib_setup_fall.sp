* lib_setup_fall: hand-written bench for the Liberty's setup_rising fall_constraint of A0 and B0.
* The datum's leg is on through the precharge (A0 = B0 = 1); the datum falls and must leave early enough
* that OUT stays under 10 % of VDD through the evaluation (no false evaluate).  Per pin: a column with
* the fall DLT earlier than the table's setup (must pass) and one DLT later (must fail).
* Setup x: the datum's 50 % point lies x before CLK's rising 50 % point (x < 0: after it).
* Filled in by the test: MODEL TEMP VDD SLEW DSLEW LOAD VA VB DLT (ns, pF).
.lib cornerMOSlv.lib {{MODEL}}
.temp {{TEMP}}
.options method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-17
.include dut.spice
.param vdd={{VDD}} slew={{SLEW}} dslew={{DSLEW}} cl={{LOAD}} va={{VA}} vb={{VB}} dlt={{DLT}}
.param tr={slew/0.6*1n} dtr={dslew/0.6*1n} tc=1.5n
VON on 0 {vdd}
VOFF off 0 0
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PWL(0 0 {tc-tr/2} 0 {tc+tr/2} {vdd})
VAI ai 0 PWL(0 {vdd} {tc-(va+dlt)*1n-dtr/2} {vdd} {tc-(va+dlt)*1n+dtr/2} 0)
VAO ao 0 PWL(0 {vdd} {tc-(va-dlt)*1n-dtr/2} {vdd} {tc-(va-dlt)*1n+dtr/2} 0)
VBI bi 0 PWL(0 {vdd} {tc-(vb+dlt)*1n-dtr/2} {vdd} {tc-(vb+dlt)*1n+dtr/2} 0)
VBO bo 0 PWL(0 {vdd} {tc-(vb-dlt)*1n-dtr/2} {vdd} {tc-(vb-dlt)*1n+dtr/2} 0)
*  pins:   CLK A0  A1  A2  A3  B0  B1  B2  B3  OUT   VDD VSS
XAI        clk ai  off off off on  off off off outai vdd vss dk_col4_conv
XAO        clk ao  off off off on  off off off outao vdd vss dk_col4_conv
XBI        clk on  off off off bi  off off off outbi vdd vss dk_col4_conv
XBO        clk on  off off off bo  off off off outbo vdd vss dk_col4_conv
CAI outai 0 {cl*1p}
CAO outao 0 {cl*1p}
CBI outbi 0 {cl*1p}
CBO outbo 0 {cl*1p}
.tran 1p 3.5n 0 2p
.meas tran pk_ai max v(outai) from={tc-tr/2} to=3.5n
.meas tran pk_ao max v(outao) from={tc-tr/2} to=3.5n
.meas tran pk_bi max v(outbi) from={tc-tr/2} to=3.5n
.meas tran pk_bo max v(outbo) from={tc-tr/2} to=3.5n
.end
