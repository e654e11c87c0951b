* lib_setup_rise: bench written apart from drokeep.char for the Liberty's setup_rising rise_constraint of one
* A pin and one B pin (any legs of any column).
* A rising datum (partner input 1, every other leg off) passes when the CLK->OUT delay is at most 10 %
* longer than with the datum 0.8 ns before CLK (the reference column of the same pin).  Per pin: a
* column with the datum at the offset *_IN (must pass) and one at *_OUT (must fail).
* Setup x: the datum's 50 % point lies x before CLK's rising 50 % point (x < 0: after it).
* Filled in by the test: MODEL TEMP VDD SLEW (CLK, ns) DSLEW (data, ns) LOAD (pF) A_IN A_OUT B_IN B_OUT
* (setup offsets, ns), CELL and the node lists PINS_RA PINS_AI PINS_AO PINS_RB PINS_BI PINS_BO (the
* column's pins in its .subckt order: CLK on clk, the datum on its source, its partner on `on`, every
* other input on `off`, OUT on its own load).
* Largest time step 5 ps, as the lib_table benches: against 2 ps, dk_col32_conv's clk-to-out moved by
* 0.02 ps, a setup probe's by 0.03 ps and a hold probe's OUT peak by 0.11 mV (the ds_*.sp benches, same decks
* but for the step); test_char.py gives the same verdicts at both.
.lib cornerMOSlv.lib {{MODEL}}
.temp {{TEMP}}
* abstol 1e-12 A: at the first time steps a source's current is a difference of terms C*V/dt,
* resolved to about 1e-15 A per 0.1 pF on its node; a tolerance at that floor made convergence
* hang on the order of the netlist's lines.
.options method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-17
.include dut.spice
.param vdd={{VDD}} slew={{SLEW}} dslew={{DSLEW}} cl={{LOAD}}
.param ain={{A_IN}} aout={{A_OUT}} bin={{B_IN}} bout={{B_OUT}}
.param tr={slew/0.6*1n} dtr={dslew/0.6*1n} tc=1.5n
VON on 0 {vdd}
VOFF off 0 0
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PWL(0 0 {tc-tr/2} 0 {tc+tr/2} {vdd})
VR r 0 PWL(0 0 {tc-0.8n-dtr/2} 0 {tc-0.8n+dtr/2} {vdd})
VAI ai 0 PWL(0 0 {tc-ain*1n-dtr/2} 0 {tc-ain*1n+dtr/2} {vdd})
VAO ao 0 PWL(0 0 {tc-aout*1n-dtr/2} 0 {tc-aout*1n+dtr/2} {vdd})
VBI bi 0 PWL(0 0 {tc-bin*1n-dtr/2} 0 {tc-bin*1n+dtr/2} {vdd})
VBO bo 0 PWL(0 0 {tc-bout*1n-dtr/2} 0 {tc-bout*1n+dtr/2} {vdd})
XRA {{PINS_RA}} {{CELL}}
XAI {{PINS_AI}} {{CELL}}
XAO {{PINS_AO}} {{CELL}}
XRB {{PINS_RB}} {{CELL}}
XBI {{PINS_BI}} {{CELL}}
XBO {{PINS_BO}} {{CELL}}
CRA outra 0 {cl*1p}
CAI outai 0 {cl*1p}
CAO outao 0 {cl*1p}
CRB outrb 0 {cl*1p}
CBI outbi 0 {cl*1p}
CBO outbo 0 {cl*1p}
.tran 1p 3.2n 0 5p
.meas tran d_ra trig v(clk) val={vdd/2} rise=1 targ v(outra) val={vdd/2} rise=1
.meas tran d_ai trig v(clk) val={vdd/2} rise=1 targ v(outai) val={vdd/2} rise=1
.meas tran d_ao trig v(clk) val={vdd/2} rise=1 targ v(outao) val={vdd/2} rise=1
.meas tran d_rb trig v(clk) val={vdd/2} rise=1 targ v(outrb) val={vdd/2} rise=1
.meas tran d_bi trig v(clk) val={vdd/2} rise=1 targ v(outbi) val={vdd/2} rise=1
.meas tran d_bo trig v(clk) val={vdd/2} rise=1 targ v(outbo) val={vdd/2} rise=1
.end
