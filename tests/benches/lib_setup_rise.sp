* lib_setup_rise: hand-written bench for the Liberty's setup_rising rise_constraint of A0 and B0.
* A rising datum (partner input 1, every other leg off) passes when the CLK->OUT delay is at most 10 %
* longer than with the datum 0.8 ns before CLK (the reference column).  Per pin: a column with the datum
* DLT earlier than the table's setup (must pass) and one DLT later (must fail).
* Setup x: the datum's 50 % point lies x before CLK's rising 50 % point (x < 0: after it).
* Filled in by the test: MODEL TEMP VDD SLEW (CLK, ns) DSLEW (data, ns) LOAD (pF) VA VB (setup, ns)
* DLT (ns).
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
VR r 0 PWL(0 0 {tc-0.8n-dtr/2} 0 {tc-0.8n+dtr/2} {vdd})
VAI ai 0 PWL(0 0 {tc-(va+dlt)*1n-dtr/2} 0 {tc-(va+dlt)*1n+dtr/2} {vdd})
VAO ao 0 PWL(0 0 {tc-(va-dlt)*1n-dtr/2} 0 {tc-(va-dlt)*1n+dtr/2} {vdd})
VBI bi 0 PWL(0 0 {tc-(vb+dlt)*1n-dtr/2} 0 {tc-(vb+dlt)*1n+dtr/2} {vdd})
VBO bo 0 PWL(0 0 {tc-(vb-dlt)*1n-dtr/2} 0 {tc-(vb-dlt)*1n+dtr/2} {vdd})
*  pins:   CLK A0  A1  A2  A3  B0  B1  B2  B3  OUT   VDD VSS
XRA        clk r   off off off on  off off off outra vdd vss dk_col4_conv
XAI        clk ai  off off off on  off off off outai vdd vss dk_col4_conv
XAO        clk ao  off off off on  off off off outao vdd vss dk_col4_conv
XRB        clk on  off off off r   off off off outrb vdd vss dk_col4_conv
XBI        clk on  off off off bi  off off off outbi vdd vss dk_col4_conv
XBO        clk on  off off off bo  off off off outbo vdd vss dk_col4_conv
CRA outra 0 {cl*1p}
CAI outai 0 {cl*1p}
CAO outao 0 {cl*1p}
CRB outrb 0 {cl*1p}
CBI outbi 0 {cl*1p}
CBO outbo 0 {cl*1p}
.tran 1p 4n 0 2p
.meas tran d_ra trig v(clk) val={vdd/2} rise=1 targ v(outra) val={vdd/2} rise=1
.meas tran d_ai trig v(clk) val={vdd/2} rise=1 targ v(outai) val={vdd/2} rise=1
.meas tran d_ao trig v(clk) val={vdd/2} rise=1 targ v(outao) val={vdd/2} rise=1
.meas tran d_rb trig v(clk) val={vdd/2} rise=1 targ v(outrb) val={vdd/2} rise=1
.meas tran d_bi trig v(clk) val={vdd/2} rise=1 targ v(outbi) val={vdd/2} rise=1
.meas tran d_bo trig v(clk) val={vdd/2} rise=1 targ v(outbo) val={vdd/2} rise=1
.end
