name = "gs_tmpbuf_1"
about = "template test buffer of two inverters, Y = A"
inputs = ["A"]
output = "Y"
skew = "none"
nearest_kit_cell = "sg13g2_buf_1"
internal = ["A_B"]

[[stage]]
name = "first"
output = "A_B"
pull_down = "A"

[[stage]]
name = "second"
output = "Y"
pull_down = "A_B"
