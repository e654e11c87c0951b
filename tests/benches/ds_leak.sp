* ds_leak: bench written apart from drokeep.char for the datasheet test.  Six {{COL}} at DC, each with its
* own VDD; the fixed states: precharged (CLK = 0, inputs 0), evaluating with every leg off (CLK = 1,
* inputs 0, OUT low), evaluating with leg 0 on (CLK = 1, A0 = B0 = 1, OUT high); and the same three with
* the data state the page prints for each (WP, WE, WO).  Leakage power = VDD * current from VDD.
* Filled in by the test: MODEL TEMP VDD COL, OFF (every A.. B.. pin on the net `off`), ON (leg 0's
* A0 and B0 on `on`, the rest on `off`), WP, WE, WO (each A.. B.. pin on `on` or `off` as the page's data
* state gives) and NODESET (a start for the dynamic nodes of the columns evaluating, `v(xe.dyn)=VDD
* v(xo.dyn)=0 v(xwe.dyn)=VDD v(xwo.dyn)=0`, for each dynamic node of the column).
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
VDDWP vddwp 0 {vdd}
VDDWE vddwe 0 {vdd}
VDDWO vddwo 0 {vdd}
*  pins:  CLK A.. B.. OUT VDD VSS
XP off {{OFF}} outp vddp vss {{COL}}
XE on  {{OFF}} oute vdde vss {{COL}}
XO on  {{ON}} outo vddo vss {{COL}}
XWP off {{WP}} outwp vddwp vss {{COL}}
XWE on  {{WE}} outwe vddwe vss {{COL}}
XWO on  {{WO}} outwo vddwo vss {{COL}}
* with every leg off the keeper loop holds either state: start it where evaluation leaves it (OUT low,
* every dynamic node high); the columns with a leg on start discharged
.nodeset v(oute)=0 v(outo)={vdd} v(outwe)=0 v(outwo)={vdd} {{NODESET}}
.control
op
let p_pre = -i(VDDP) * v(vddp)
let p_eoff = -i(VDDE) * v(vdde)
let p_eon = -i(VDDO) * v(vddo)
let w_pre = -i(VDDWP) * v(vddwp)
let w_eoff = -i(VDDWE) * v(vddwe)
let w_eon = -i(VDDWO) * v(vddwo)
let o_pre = v(outp)
let o_eoff = v(oute)
let o_eon = v(outo)
let ow_pre = v(outwp)
let ow_eoff = v(outwe)
let ow_eon = v(outwo)
echo "p_pre = $&p_pre"
echo "p_eoff = $&p_eoff"
echo "p_eon = $&p_eon"
echo "w_pre = $&w_pre"
echo "w_eoff = $&w_eoff"
echo "w_eon = $&w_eon"
echo "o_pre = $&o_pre"
echo "o_eoff = $&o_eoff"
echo "o_eon = $&o_eon"
echo "ow_pre = $&ow_pre"
echo "ow_eoff = $&ow_eoff"
echo "ow_eon = $&ow_eon"
.endc
.end
