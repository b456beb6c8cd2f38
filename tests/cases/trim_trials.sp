* sizing trials of gs_dcotrim_1 at schematic level, trim bench, typ_1p20V_27C

.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.temp 27

* trial widths, and capacitors at Y and C in place of wiring
.param wswitch=0.15u wnload=0.96u wpload=1.24u cy=0 cc=0

* The trial script removes a load device whose width is 0. A pMOS load wider than
* one finger of 1.24 um is split into equal fingers, as the drawn cell will split it.
.subckt gs_dcotrim_1 A TRIM Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.63u l=0.13u ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
XMS Y TRIM C VSS sg13_lv_nmos w={wswitch} l=0.13u ng=1 m=1
XMNL VSS C VSS VSS sg13_lv_nmos w={wnload} l=0.13u ng=1 m=1
XMPL VDD C VDD VDD sg13_lv_pmos w={wpload} l=0.13u ng={ceil(wpload/1.24u - 1e-3)} m=1
CY Y VSS {cy}
CC C VSS {cc}
.ends gs_dcotrim_1

.include ../../benches/trim.sp

.end
