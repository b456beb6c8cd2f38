name = "gs_tmplinv_1"
about = "template test inverter whose devices fill both gate bands"
function = "!A"
inputs = ["A"]
output = "Y"
pull_down = "A"
skew = "none"
nearest_kit_cell = "sg13g2_inv_1"

[sizes]
nmos_w_um = 0.96
pmos_w_um = 1.24
