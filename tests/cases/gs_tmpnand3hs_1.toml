name = "gs_tmpnand3hs_1"
about = "template test NAND3, HI-skew, of four columns"
function = "!(A&B&C)"
inputs = ["A", "B", "C"]
output = "Y"
pull_down = "A&B&C"
skew = "hi"
nearest_kit_cell = "sg13g2_nand3_1"
# twice the 19,629,665 steps its placement took with seed 1
rlimit = 40000000
