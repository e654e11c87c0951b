* ds_keeper: bench written apart from drokeep.char for the datasheet test.  The keeper ratio from single
* devices, not from the slice CDLs: I_keeper = keeper PMOS, gate at KGATE volts (0), source/bulk VDD, drain at
* VDD/DIV (VDD/2); I_leg = the two series leg NMOS (gates VDD) and the clock footer (gate VDD) from a node at
* VDD/DIV to VSS.
* Filled in by the test: MODEL TEMP VDD, DIV, KGATE and the device sizes (um) from the slice spec.
.lib cornerMOSlv.lib {{MODEL}}
.temp {{TEMP}}
.param vdd={{VDD}}
VDD vdd 0 {vdd}
VDK dk 0 {vdd/{{DIV}}}
VDL dl 0 {vdd/{{DIV}}}
VKG kg 0 {{KGATE}}
XMK  dk kg  vdd vdd sg13_lv_pmos w={{KEEP_W}}u l={{KEEP_L}}u ng=1
XMA  dl vdd n1  0   sg13_lv_nmos w={{LEG_W}}u l={{LEG_L}}u ng=1
XMB  n1 vdd n2  0   sg13_lv_nmos w={{LEG_W}}u l={{LEG_L}}u ng=1
XMF  n2 vdd 0   0   sg13_lv_nmos w={{FOOT_W}}u l={{FOOT_L}}u ng=1
.control
op
let ik = i(VDK)
let il = -i(VDL)
echo "ik = $&ik"
echo "il = $&il"
.endc
.end
