name = "gs_tmpaoi21ls_1"
about = "template test AOI21, LO-skew, of six columns"
function = "!(A&B|C)"
inputs = ["A", "B", "C"]
output = "Y"
pull_down = "A&B|C"
skew = "lo"
nearest_kit_cell = "sg13g2_a21oi_1"
# twice the 72,782,309 steps its placement took with seed 1
rlimit = 150000000
