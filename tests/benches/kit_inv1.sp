* kit_inv1: calibration bench for the Liberty conventions drokeep.char uses, on the kit's own
* sg13g2_inv_1 (schematic netlist from libs.ref), at its Liberty's index point (input slew 0.0966 ns,
* load 0.0234 pF), typ corner.  The test compares with sg13g2_stdcell_typ_1p20V_25C.lib:
*   internal energy of an output edge = VDD * (Q_VDD + Q_VSS) / 2 - C * VDD^2 / 2 (rise_power/fall_power);
*   input capacitance = the input's charge over its own 0-100 % ramp / VDD (rise/fall_capacitance).
.lib cornerMOSlv.lib mos_tt
.temp 25
* abstol 1e-12 A: at the first time steps a source's current is a difference of terms C*V/dt,
* resolved to about 1e-15 A per 0.1 pF on its node; a tolerance at that floor made convergence
* hang on the order of the netlist's lines.
.options method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-17
.include sg13g2_stdcell.spice
.param vdd=1.2 slew=0.0966 cl=0.0234
.param tr={slew/0.6*1n} t1=1n t2=3n
VDD vdd 0 {vdd}
VSS vss 0 0
VA a 0 PWL(0 0 {t1-tr/2} 0 {t1+tr/2} {vdd} {t2-tr/2} {vdd} {t2+tr/2} 0)
* sg13g2_inv_1 pins: Y A VDD VSS
X1 y a vdd vss sg13g2_inv_1
C1 y 0 {cl*1p}
.tran 1p 5n 0 2p
* output falls on the input's rise (window t1), rises on its fall (window t2)
.meas tran qd_f integ i(VDD) from={t1-tr/2-20p} to={t2-tr/2-20p}
.meas tran qs_f integ i(VSS) from={t1-tr/2-20p} to={t2-tr/2-20p}
.meas tran qd_r integ i(VDD) from={t2-tr/2-20p} to=5n
.meas tran qs_r integ i(VSS) from={t2-tr/2-20p} to=5n
.meas tran qa_r integ i(VA) from={t1-tr/2} to={t1+tr/2}
.meas tran qa_f integ i(VA) from={t2-tr/2} to={t2+tr/2}
.end
