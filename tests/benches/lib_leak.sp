* lib_leak: hand-written bench for the Liberty's leakage_power states and cell_leakage_power.
* Three columns at the DC operating point, each on its own VDD: precharged (CLK = 0, inputs 0),
* evaluating with every leg off (CLK = 1, inputs 0, OUT low), evaluating with leg 0 on (CLK = 1,
* A0 = B0 = 1, OUT high).  Leakage = VDD * current drawn from VDD.
* Filled in by the test: MODEL TEMP VDD.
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
*  pins:  CLK A0  A1  A2  A3  B0  B1  B2  B3  OUT  VDD  VSS
XP        off off off off off off off off off outp vddp vss dk_col4_conv
XE        on  off off off off off off off off oute vdde vss dk_col4_conv
XO        on  on  off off off on  off off off outo vddo vss dk_col4_conv
* every leg off: the keeper loop holds either level; start where an evaluation leaves it (OUT low)
.nodeset v(oute)=0
.control
op
let leak_pre = -i(VDDP) * {{VDD}}
let leak_eoff = -i(VDDE) * {{VDD}}
let leak_eon = -i(VDDO) * {{VDD}}
let out_pre = v(outp)
let out_eoff = v(oute)
let out_eon = v(outo)
echo "DKM leak_pre = $&leak_pre"
echo "DKM leak_eoff = $&leak_eoff"
echo "DKM leak_eon = $&leak_eon"
echo "DKM out_pre = $&out_pre"
echo "DKM out_eoff = $&out_eoff"
echo "DKM out_eon = $&out_eon"
.endc
.end
