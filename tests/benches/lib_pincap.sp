* lib_pincap: hand-written bench for the Liberty's input capacitances of A0 and B0 (rise and fall).
* Each column sits precharged (CLK = 0, when data change in use) with the partner input of the pin at 1;
* the pin ramps up at t1 and down at t2.  Capacitance = charge the pin's source delivers over its own
* 0-100 % ramp / VDD (the convention checked on the kit's sg13g2_inv_1 in kit_inv1.sp).
* Filled in by the test: MODEL TEMP VDD SLEW (ns).
.lib cornerMOSlv.lib {{MODEL}}
.temp {{TEMP}}
.options method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-17
.include dut.spice
.param vdd={{VDD}} slew={{SLEW}}
.param tr={slew/0.6*1n} t1=0.8n t2=2.5n
VON on 0 {vdd}
VOFF off 0 0
VDD vdd 0 {vdd}
VSS vss 0 0
VPA pa 0 PWL(0 0 {t1-tr/2} 0 {t1+tr/2} {vdd} {t2-tr/2} {vdd} {t2+tr/2} 0)
VPB pb 0 PWL(0 0 {t1-tr/2} 0 {t1+tr/2} {vdd} {t2-tr/2} {vdd} {t2+tr/2} 0)
*  pins:  CLK A0  A1  A2  A3  B0  B1  B2  B3  OUT  VDD VSS
XA        off pa  off off off on  off off off outa vdd vss dk_col4_conv
XB        off on  off off off pb  off off off outb vdd vss dk_col4_conv
CA outa 0 8f
CB outb 0 8f
.tran 1p 3.5n 0 2p
.meas tran qa_r integ i(VPA) from={t1-tr/2} to={t1+tr/2}
.meas tran qa_f integ i(VPA) from={t2-tr/2} to={t2+tr/2}
.meas tran qb_r integ i(VPB) from={t1-tr/2} to={t1+tr/2}
.meas tran qb_f integ i(VPB) from={t2-tr/2} to={t2+tr/2}
.meas tran outapk max v(outa) from=0 to=3.5n
.meas tran outbpk max v(outb) from=0 to=3.5n
.end
