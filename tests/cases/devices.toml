# device constants for unit tests, written here with the values of tech/devices.toml of 2026-12-20
[unit]
deck = "benches/unit_pn.sp"
run = "test case"
process = "tt"
vdd = 1.2
temp = 27
pmos_w_um = 1.24
nmos_w_um = 0.65
pn_ratio = 1.9077
rise_ps = 49.03
fall_ps = 48.99
