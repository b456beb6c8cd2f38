name = "gs_tmpnor3_1"
about = "template test NOR3, unskewed, with its pMOS in three fingers each"
function = "!(A|B|C)"
inputs = ["A", "B", "C"]
output = "Y"
pull_down = "A|B|C"
skew = "none"
nearest_kit_cell = "sg13g2_nor3_1"
# twice the 113,268,406 steps its placement took with seed 1
rlimit = 230000000
