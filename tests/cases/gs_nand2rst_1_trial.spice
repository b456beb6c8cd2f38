* trial schematic of gs_nand2rst_1 for the bench tests, until geslice views writes spice/gs_nand2rst_1.spice
* nMOS from geslice elmore "!(A&RESET_B)" --asym A=3/2 --tech sg13g2 on the 10 nm step, pMOS of RESET_B in two full fingers
.subckt gs_nand2rst_1 A RESET_B Y VDD VSS
XMN0 Y A n1 VSS sg13_lv_nmos w=0.95u l=0.13u ng=1 m=1
XMN1 n1 RESET_B VSS VSS sg13_lv_nmos w=1.9u l=0.13u ng=2 m=1
XMP0 Y A VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=1
XMP1 Y RESET_B VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2 m=1
.ends gs_nand2rst_1
