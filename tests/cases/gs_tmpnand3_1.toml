name = "gs_tmpnand3_1"
about = "template test NAND3, unskewed, with its nMOS in two fingers each"
function = "!(A&B&C)"
inputs = ["A", "B", "C"]
output = "Y"
pull_down = "A&B&C"
skew = "none"
nearest_kit_cell = "sg13g2_nand3_1"
# twice the 191,139,197 steps its placement took with seed 1
rlimit = 385000000
