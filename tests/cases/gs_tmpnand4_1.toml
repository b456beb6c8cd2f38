name = "gs_tmpnand4_1"
about = "template test NAND4"
function = "!(A&B&C&D)"
inputs = ["A", "B", "C", "D"]
output = "Y"
pull_down = "A&B&C&D"
skew = "none"
nearest_kit_cell = "sg13g2_nand4_1"
