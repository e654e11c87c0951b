* ds_leak: bench written apart from drokeep.char for the datasheet test.  Three {{COL}} at DC, each with its
* own VDD: precharged (CLK = 0, inputs 0), evaluating with every leg off (CLK = 1, inputs 0, OUT low),
* evaluating with leg 0 on (CLK = 1, A0 = B0 = 1, OUT high).  Leakage power = VDD * current from VDD.
* Filled in by the test: MODEL TEMP VDD COL, OFF (every A.. B.. pin on the net `off`), ON (leg 0's
* A0 and B0 on `on`, the rest on `off`) and NODESET (a start for the dynamic nodes of XE and XO,
* `v(xe.dyn)=VDD v(xo.dyn)=0`, for each dynamic node of the column).
.lib cornerMOSlv.lib {{MODEL}}
.temp {{TEMP}}
.include dut.spice
.param vdd={{VDD}}
VON on 0 {vdd}
VOFF off 0 0
VSS vss 0 0
VDDP vddp 0 {vdd}
VDDE vdde 0 {vdd}
VDDO vddo 0 {vdd}
*  pins:  CLK A.. B.. OUT VDD VSS
XP off {{OFF}} outp vddp vss {{COL}}
XE on  {{OFF}} oute vdde vss {{COL}}
XO on  {{ON}} outo vddo vss {{COL}}
* with every leg off the keeper loop holds either state: start it where evaluation leaves it (OUT low,
* every dynamic node high); the column with leg 0 on starts discharged
.nodeset v(oute)=0 v(outo)={vdd} {{NODESET}}
.control
op
let p_pre = -i(VDDP) * v(vddp)
let p_eoff = -i(VDDE) * v(vdde)
let p_eon = -i(VDDO) * v(vddo)
let o_pre = v(outp)
let o_eoff = v(oute)
let o_eon = v(outo)
echo "p_pre = $&p_pre"
echo "p_eoff = $&p_eoff"
echo "p_eon = $&p_eon"
echo "o_pre = $&o_pre"
echo "o_eoff = $&o_eoff"
echo "o_eon = $&o_eon"
.endc
.end
