name = "trim_no_reason"
about = "test source: a switch whose source is C, and the load gives no reason for its width"
function = "!A"
inputs = ["A", "TRIM"]
output = "Y"
pull_down = "A"
skew = "none"
nearest_kit_cell = "sg13g2_inv_1"
internal = ["C"]

[[device]]
name = "MS"
kind = "nmos"
gate = "TRIM"
drain = "Y"
source = "C"
width_um = 0.3
reason = "test width"

[[device]]
name = "ML"
kind = "nmos"
gate = "C"
drain = "VSS"
source = "VSS"
width_um = 0.5
reason = ""
