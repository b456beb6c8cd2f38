name = "gs_tmpnor2_1"
about = "template test NOR2 of five columns"
function = "!(A|B)"
inputs = ["A", "B"]
output = "Y"
pull_down = "A|B"
skew = "none"
nearest_kit_cell = "sg13g2_nor2_1"
# twice the 23,464,196 steps its placement took with seed 1
rlimit = 50000000
