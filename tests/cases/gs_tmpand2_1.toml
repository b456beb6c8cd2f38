name = "gs_tmpand2_1"
about = "template test AND2 of a NAND2 and an inverter, which share VSS and VDD across the joint, X = A & B"
inputs = ["A", "B"]
output = "X"
skew = "none"
nearest_kit_cell = "sg13g2_and2_1"
internal = ["X_B"]

[[stage]]
name = "nand"
output = "X_B"
pull_down = "A&B"

[[stage]]
name = "inverter"
output = "X"
pull_down = "X_B"
