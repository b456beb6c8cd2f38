# test fixture for unit tests, written with the values of tech/devices.toml of 2026-12-20

[[fit]]
deck = "benches/devices.sp"
run = "test case"
process = "tt"
vdd = 1.2
temp = -40
r_n_ohm_um = 1589.4
r_p_ohm_um = 3031.9
c_g_n_ff_um = 1.6947
c_g_p_ff_um = 1.4290
c_d_n_ff_um = 0.90632
c_d_p_ff_um = 0.74482

[[fit]]
deck = "benches/devices.sp"
run = "test case"
process = "tt"
vdd = 1.2
temp = 27
r_n_ohm_um = 1643.5
r_p_ohm_um = 3216.5
c_g_n_ff_um = 1.6863
c_g_p_ff_um = 1.4264
c_d_n_ff_um = 0.91157
c_d_p_ff_um = 0.74982

[[fit]]
deck = "benches/devices.sp"
run = "test case"
process = "tt"
vdd = 1.2
temp = 125
r_n_ohm_um = 1804.7
r_p_ohm_um = 3333.1
c_g_n_ff_um = 1.6838
c_g_p_ff_um = 1.4310
c_d_n_ff_um = 0.92376
c_d_p_ff_um = 0.76107

[[fit]]
deck = "benches/devices.sp"
run = "test case"
process = "tt"
vdd = 1.2
temp = 150
r_n_ohm_um = 1852.5
r_p_ohm_um = 3338.9
c_g_n_ff_um = 1.6849
c_g_p_ff_um = 1.4336
c_d_n_ff_um = 0.92813
c_d_p_ff_um = 0.76482

[[fit]]
deck = "benches/devices.sp"
run = "test case"
process = "ss"
vdd = 1.08
temp = -40
r_n_ohm_um = 2537.4
r_p_ohm_um = 4766.8
c_g_n_ff_um = 1.5878
c_g_p_ff_um = 1.3312
c_d_n_ff_um = 0.93123
c_d_p_ff_um = 0.77019

[[fit]]
deck = "benches/devices.sp"
run = "test case"
process = "ss"
vdd = 1.08
temp = 27
r_n_ohm_um = 2563.8
r_p_ohm_um = 5012.1
c_g_n_ff_um = 1.5806
c_g_p_ff_um = 1.3312
c_d_n_ff_um = 0.93740
c_d_p_ff_um = 0.77598

[[fit]]
deck = "benches/devices.sp"
run = "test case"
process = "ss"
vdd = 1.08
temp = 125
r_n_ohm_um = 2718.3
r_p_ohm_um = 5064.8
c_g_n_ff_um = 1.5809
c_g_p_ff_um = 1.3402
c_d_n_ff_um = 0.95149
c_d_p_ff_um = 0.78909

[[fit]]
deck = "benches/devices.sp"
run = "test case"
process = "ss"
vdd = 1.08
temp = 150
r_n_ohm_um = 2765.9
r_p_ohm_um = 5037.1
c_g_n_ff_um = 1.5828
c_g_p_ff_um = 1.3439
c_d_n_ff_um = 0.95635
c_d_p_ff_um = 0.79354
