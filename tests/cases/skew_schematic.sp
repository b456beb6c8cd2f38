* skew bench at schematic level, typ_1p20V_27C

.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.temp 27

.include ../../spice/gs_invhs_1.spice
.include ../../spice/gs_invls_1.spice
.include ../../benches/skew.sp

.end
