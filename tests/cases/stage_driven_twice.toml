name = "stage_driven_twice"
about = "bad source: two stages drive A_B"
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
name = "again"
output = "A_B"
pull_down = "A"

[[stage]]
name = "second"
output = "Y"
pull_down = "A_B"
