name = "gs_tmpnor3ls_1"
about = "template test NOR3, LO-skew, whose pMOS diffusion ends at the last station"
function = "!(A|B|C)"
inputs = ["A", "B", "C"]
output = "Y"
pull_down = "A|B|C"
skew = "lo"
nearest_kit_cell = "sg13g2_nor3_1"
# twice the 78,625,884 steps its placement took with seed 1
rlimit = 160000000
