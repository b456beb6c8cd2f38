* test netlist of block/ring.py: the port order of each cell of the test ring, without devices
.subckt gs_nand2rst_1 A RESET_B Y VDD VSS
.ends
.subckt gs_dcotrim_1 A TRIM Y VDD VSS
.ends
.subckt gs_invhs_1 A Y VDD VSS
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
