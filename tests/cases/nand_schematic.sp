* NAND bench at schematic level, typ_1p20V_27C

.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.temp 27

* the trial schematic until ../../spice/gs_nand2rst_1.spice is generated
.include ../../spice/gs_nand2rst_1.spice
.include ../../benches/nand.sp

.end
