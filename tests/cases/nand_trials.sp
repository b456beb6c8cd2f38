* sizing trials of gs_nand2rst_1 at schematic level, NAND bench, typ_1p20V_27C

.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.temp 27

* trial widths
.param wna=0.84u wnr=2.53u wpa=1.24u wpr=1.24u

* A device wider than its band (nMOS 0.96 um, pMOS 1.24 um) is split into equal
* fingers, as the drawn cell will split it.
.subckt gs_nand2rst_1 A RESET_B Y VDD VSS
XMNA Y A n1 VSS sg13_lv_nmos w={wna} l=0.13u ng={ceil(wna/0.96u - 1e-3)} m=1
XMNR n1 RESET_B VSS VSS sg13_lv_nmos w={wnr} l=0.13u ng={ceil(wnr/0.96u - 1e-3)} m=1
XMPA Y A VDD VDD sg13_lv_pmos w={wpa} l=0.13u ng={ceil(wpa/1.24u - 1e-3)} m=1
XMPR Y RESET_B VDD VDD sg13_lv_pmos w={wpr} l=0.13u ng={ceil(wpr/1.24u - 1e-3)} m=1
.ends gs_nand2rst_1

* rising outputs, which a narrower pMOS slows
.meas tran a_first_rise trig v(a_last) val={vdd/2} fall=1 targ v(y_a) val={vdd/2} rise=1
.meas tran reset_first_rise trig v(reset_last) val={vdd/2} fall=1 targ v(y_r) val={vdd/2} rise=1

.include ../../benches/nand.sp

.end
