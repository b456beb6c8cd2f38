name = "stage_unknown_stage"
about = "bad source: a [[device]] names a stage the cell lacks"
inputs = ["A", "TRIM"]
output = "Y"
skew = "none"
nearest_kit_cell = "sg13g2_buf_1"
internal = ["A_B", "C"]

[[stage]]
name = "first"
output = "A_B"
pull_down = "A"

[[stage]]
name = "second"
output = "Y"
pull_down = "A_B"

[[device]]
name = "MS"
stage = "third"
kind = "nmos"
gate = "TRIM"
drain = "Y"
source = "C"
width_um = 0.3
reason = "test width"

[[device]]
name = "ML"
stage = "second"
kind = "nmos"
gate = "C"
drain = "VSS"
source = "VSS"
width_um = 0.5
reason = "test width"
