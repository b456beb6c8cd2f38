name = "gs_tmpoai21hs_1"
about = "template test OAI21, HI-skew, whose Metal2 landing meets its strap at a corner"
function = "!((A|B)&C)"
inputs = ["A", "B", "C"]
output = "Y"
pull_down = "(A|B)&C"
skew = "hi"
nearest_kit_cell = "sg13g2_o21ai_1"
kit_pins = { A = "A1", B = "A2", C = "B1" }
# twice the 250,526,073 steps its placement took with seed 1
rlimit = 505000000
