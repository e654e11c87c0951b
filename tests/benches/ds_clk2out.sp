* ds_clk2out: bench written apart from drokeep.char for the datasheet test.  One column {{COL}}, one leg
* on (its A = B = 1, the other inputs 0; the test runs it once per probed leg), CLK rises at t1 (evaluate)
* and falls at t2 (precharge); a second column with every leg off sees the same clock.  Measures
* clk-to-out (50 % to 50 %), OUT transitions (20-80 %) and internal energy per edge:
* E = VDD * (Q_VDD + Q_VSS) / 2 - C_load * VDD^2 / 2 over 2.5 ns from 20 ps before the edge's ramp (the
* Liberty's definition, window included).
* Filled in by the test: MODEL TEMP VDD SLEW (ns, between the fractions LO and HI of VDD) LOAD (pF), LO HI
* (the transition thresholds, 0.2 and 0.8), COL (the column's subckt) and ON / OFF: its A0..An-1
* B0..Bn-1 pins wired to the nets `on` / `off` (the one leg on; every leg off).
* Largest time step 5 ps, as the lib_table benches: against 2 ps it moved dk_col32_conv's clk-to-out
* by 0.02 ps, its OUT rise transition by 0.16 ps, a setup probe's delay by 0.03 ps and a hold probe's
* peak by 0.11 mV, at 0.45x the run time.
.lib cornerMOSlv.lib {{MODEL}}
.temp {{TEMP}}
.include dut.spice
.param vdd={{VDD}} slew={{SLEW}} cl={{LOAD}}
.param lo={{LO}} hi={{HI}}
.param tr={slew/(hi-lo)*1n} t1=1n t2=4n tend=7n
.param wa={t1-tr/2-20p} wb={t2-tr/2-20p} win=2.5n

* column 1: the one leg on, own supplies so their charge can be integrated
VDD1 vdd1 0 {vdd}
VSS1 vss1 0 0
VCLK clk 0 PWL(0 0 {t1-tr/2} 0 {t1+tr/2} {vdd} {t2-tr/2} {vdd} {t2+tr/2} 0)
VON on 0 {vdd}
VOFF off 0 0
*  pins:  CLK A.. B.. OUT VDD VSS
X1 clk {{ON}} out1 vdd1 vss1 {{COL}}
C1 out1 0 {cl*1p}

* column 2: every leg off (clock energy with OUT staying low), same load
VDD2 vdd2 0 {vdd}
VSS2 vss2 0 0
X2 clk {{OFF}} out2 vdd2 vss2 {{COL}}
C2 out2 0 {cl*1p}

.tran 1p {tend} 0 5p
.meas tran d_rise trig v(clk) val={vdd/2} rise=1 targ v(out1) val={vdd/2} rise=1
.meas tran d_fall trig v(clk) val={vdd/2} fall=1 targ v(out1) val={vdd/2} fall=1
.meas tran t_rise trig v(out1) val={lo*vdd} rise=1 targ v(out1) val={hi*vdd} rise=1
.meas tran t_fall trig v(out1) val={hi*vdd} fall=1 targ v(out1) val={lo*vdd} fall=1
* charge delivered: i(V) is positive into the + node, so VDD's delivered charge is -integral
.meas tran qd1e integ i(VDD1) from={wa} to={wa+win}
.meas tran qs1e integ i(VSS1) from={wa} to={wa+win}
.meas tran qd1p integ i(VDD1) from={wb} to={wb+win}
.meas tran qs1p integ i(VSS1) from={wb} to={wb+win}
.meas tran qd2e integ i(VDD2) from={wa} to={wa+win}
.meas tran qs2e integ i(VSS2) from={wa} to={wa+win}
.meas tran qd2p integ i(VDD2) from={wb} to={wb+win}
.meas tran qs2p integ i(VSS2) from={wb} to={wb+win}
.meas tran out2pk max v(out2) from=0 to={tend}
.end
