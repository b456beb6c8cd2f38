name = "gs_tmplatr_1"
about = "template test latch with active-low reset, the flip-flop's master half: Q follows D while CLK is low, holds while CLK is high, and is 0 while RESET_B is low"
inputs = ["D", "CLK", "RESET_B"]
output = "Q"
skew = "none"
nearest_kit_cell = "sg13g2_dllrq_1"
kit_pins = { CLK = "GATE_N" }
internal = ["CLK_B", "D_B", "Q_B"]

[[stage]]
name = "clock"
output = "CLK_B"
pull_down = "CLK"

[[stage]]
name = "input"
output = "D_B"
pull_down = "D&RESET_B"

[[stage]]
name = "feedback"
output = "Q_B"
pull_down = "Q"
clock = "CLK"
clock_bar = "CLK_B"
feedback = true

[[stage]]
name = "forward"
output = "Q"
pull_down = "Q_B"

[[device]]
name = "MTN"
stage = "feedback"
kind = "nmos"
gate = "CLK_B"
drain = "Q_B"
source = "D_B"
width_um = 0.32
reason = "half the unit inverter's nMOS (0.63 um) and pMOS (1.24 um), set for the test cell without a sizing trial"

[[device]]
name = "MTP"
stage = "feedback"
kind = "pmos"
gate = "CLK"
drain = "Q_B"
source = "D_B"
width_um = 0.62
reason = "half the unit inverter's nMOS (0.63 um) and pMOS (1.24 um), set for the test cell without a sizing trial"

[[device]]
name = "MR"
stage = "feedback"
kind = "pmos"
gate = "RESET_B"
drain = "Q_B"
source = "VDD"
width_um = 0.5
reason = "ngspice runs of the schematic at typ_1p20V_27C on 2026-12-21 with the feedback stage at the least contacted finger (0.30 um), RESET_B falling while the latch holds Q at 1: Q is at 0.468, 0.103 and 0.018 of the supply 0.25 ns later with this device at 0.40, 0.45 and 0.50 um, and 0.50 um is the narrowest on the 0.05 um steps tried that takes Q below 10 %, because the feedback stage holds Q_B low until this device overcomes it"
