* lib_hold: hand-written bench for the Liberty's hold_falling rise_constraint of A0 and B0.
* CLK rises at ta (evaluate, the datum's leg off: OUT stays low) and falls at tc; the datum (partner 1)
* rises after CLK falls and must cause no OUT glitch above 10 % of VDD.  Per pin: a column with the rise
* DLT later than the table's hold (must pass) and one DLT earlier (must fail).
* Hold x: the datum's 50 % point lies x after CLK's falling 50 % point (x < 0: before it).
* Filled in by the test: MODEL TEMP VDD SLEW DSLEW LOAD VA VB DLT (ns, pF).
.lib cornerMOSlv.lib {{MODEL}}
.temp {{TEMP}}
.options method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-17
.include dut.spice
.param vdd={{VDD}} slew={{SLEW}} dslew={{DSLEW}} cl={{LOAD}} va={{VA}} vb={{VB}} dlt={{DLT}}
.param tr={slew/0.6*1n} dtr={dslew/0.6*1n} ta=0.6n tc=2.6n
VON on 0 {vdd}
VOFF off 0 0
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PWL(0 0 {ta-tr/2} 0 {ta+tr/2} {vdd} {tc-tr/2} {vdd} {tc+tr/2} 0)
VAI ai 0 PWL(0 0 {tc+(va+dlt)*1n-dtr/2} 0 {tc+(va+dlt)*1n+dtr/2} {vdd})
VAO ao 0 PWL(0 0 {tc+(va-dlt)*1n-dtr/2} 0 {tc+(va-dlt)*1n+dtr/2} {vdd})
VBI bi 0 PWL(0 0 {tc+(vb+dlt)*1n-dtr/2} 0 {tc+(vb+dlt)*1n+dtr/2} {vdd})
VBO bo 0 PWL(0 0 {tc+(vb-dlt)*1n-dtr/2} 0 {tc+(vb-dlt)*1n+dtr/2} {vdd})
*  pins:   CLK A0  A1  A2  A3  B0  B1  B2  B3  OUT   VDD VSS
XAI        clk ai  off off off on  off off off outai vdd vss dk_col4_conv
XAO        clk ao  off off off on  off off off outao vdd vss dk_col4_conv
XBI        clk on  off off off bi  off off off outbi vdd vss dk_col4_conv
XBO        clk on  off off off bo  off off off outbo vdd vss dk_col4_conv
CAI outai 0 {cl*1p}
CAO outao 0 {cl*1p}
CBI outbi 0 {cl*1p}
CBO outbo 0 {cl*1p}
.tran 1p 4n 0 2p
.meas tran pk_ai max v(outai) from={ta-tr/2} to=4n
.meas tran pk_ao max v(outao) from={ta-tr/2} to=4n
.meas tran pk_bi max v(outbi) from={ta-tr/2} to=4n
.meas tran pk_bo max v(outbo) from={ta-tr/2} to=4n
.end
