name = "gs_tmpaoi22_1"
about = "template test AOI22"
function = "!(A&B|C&D)"
inputs = ["A", "B", "C", "D"]
output = "Y"
pull_down = "A&B|C&D"
skew = "none"
nearest_kit_cell = "sg13g2_a22oi_1"
