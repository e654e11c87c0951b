* ds_glitch: bench written apart from drokeep.char for the datasheet test.  One column {{COL}}; the test gives
* CLK and every input as a source value.  Measures the highest OUT voltage from PK_FROM to the end (a false
* evaluate).
* Filled in by the test: MODEL TEMP VDD LOAD TSTOP PK_FROM COL, CLK (a source value), SOURCES (one
* voltage source a data input, `V<pin> <pin> 0 <value>`) and PINS (the column's A.. B.. pins, in order).
* Largest time step 5 ps, as the lib_table benches: against 2 ps it moved dk_col32_conv's clk-to-out
* by 0.02 ps, its OUT rise transition by 0.16 ps, a setup probe's delay by 0.03 ps and a hold probe's
* peak by 0.11 mV, at 0.45x the run time.
.lib cornerMOSlv.lib {{MODEL}}
.temp {{TEMP}}
.include dut.spice
.param vdd={{VDD}} cl={{LOAD}}
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 {{CLK}}
{{SOURCES}}
X1 clk {{PINS}} out vdd vss {{COL}}
C1 out 0 {cl*1p}
.tran 1p {{TSTOP}} 0 5p
.meas tran pk max v(out) from={{PK_FROM}} to={{TSTOP}}
.end
