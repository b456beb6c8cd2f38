* SG13G2 device constants per um of width, sg13_lv_nmos and sg13_lv_pmos at l = 130 nm

* The including deck sets the corner library, .temp and the parameter vdd.

.param wn=1u wp=2u c_small=5f c_large=20f

Vdd vdd 0 {vdd}

* 50 ps rail to rail is 30 ps from 20 to 80 %
Va a 0 pwl(0 0 100p 0 150p {vdd} 1100p {vdd} 1150p 0)

* one inverter into each load capacitor
XN_small y_small a 0 0 sg13_lv_nmos w={wn} l=130n ng=1
XP_small y_small a vdd vdd sg13_lv_pmos w={wp} l=130n ng=1
C_small y_small 0 {c_small}
XN_large y_large a 0 0 sg13_lv_nmos w={wn} l=130n ng=1
XP_large y_large a vdd vdd sg13_lv_pmos w={wp} l=130n ng=1
C_large y_large 0 {c_large}

* gate swept, source, drain and bulk at the device rail
Vgn gn 0 pwl(0 0 100p 0 150p {vdd})
XN_gate 0 gn 0 0 sg13_lv_nmos w=1u l=130n ng=1
Vgp gp 0 pwl(0 0 100p 0 150p {vdd})
XP_gate vdd gp vdd vdd sg13_lv_pmos w=1u l=130n ng=1

* drain swept, device off with gate, source and bulk at the device rail
Vdn dn 0 pwl(0 0 100p 0 150p {vdd})
XN_drain dn 0 0 0 sg13_lv_nmos w=1u l=130n ng=1
Vdp dp 0 pwl(0 0 100p 0 150p {vdd})
XP_drain dp vdd vdd vdd sg13_lv_pmos w=1u l=130n ng=1

.control
set num_threads=1
tran 0.5p 1.6n 0 1p

let supply = v(vdd)[0]
let half = supply / 2
let wn_um = @n.xn_small.nsg13_lv_nmos[w] * 1e6
let wp_um = @n.xp_small.nsg13_lv_pmos[w] * 1e6
let load_step = @c_large[capacitance] - @c_small[capacitance]

* 50 % to 50 % delays at both loads
let fall_small = -1
let fall_large = -1
let rise_small = -1
let rise_large = -1
meas tran fall_small trig v(a) val=$&half rise=1 targ v(y_small) val=$&half fall=1
meas tran fall_large trig v(a) val=$&half rise=1 targ v(y_large) val=$&half fall=1
meas tran rise_small trig v(a) val=$&half fall=1 targ v(y_small) val=$&half rise=1
meas tran rise_large trig v(a) val=$&half fall=1 targ v(y_large) val=$&half rise=1
if fall_small <= 0 or fall_large <= 0 or rise_small <= 0 or rise_large <= 0
  echo "error: devices delay measure failed"
  quit 1
end

* charge drawn from each sweep source over its ramp and settling
let q_g_n = 0
let q_g_p = 0
let q_d_n = 0
let q_d_p = 0
meas tran q_g_n integ i(vgn) from=90p to=250p
meas tran q_g_p integ i(vgp) from=90p to=250p
meas tran q_d_n integ i(vdn) from=90p to=250p
meas tran q_d_p integ i(vdp) from=90p to=250p

* ngspice counts current into the + terminal, so the charge delivered reads negative
if q_g_n >= 0 or q_g_p >= 0 or q_d_n >= 0 or q_d_p >= 0
  echo "error: devices charge measure failed or has the wrong sign"
  quit 1
end

let r_n_ohm_um = (fall_large - fall_small) / load_step * wn_um
let r_p_ohm_um = (rise_large - rise_small) / load_step * wp_um
if r_n_ohm_um <= 0 or r_p_ohm_um <= 0
  echo "error: devices delay does not grow with the load"
  quit 1
end

let c_g_n_ff_um = -q_g_n / supply / (@n.xn_gate.nsg13_lv_nmos[w] * 1e6) * 1e15
let c_g_p_ff_um = -q_g_p / supply / (@n.xp_gate.nsg13_lv_pmos[w] * 1e6) * 1e15
let c_d_n_ff_um = -q_d_n / supply / (@n.xn_drain.nsg13_lv_nmos[w] * 1e6) * 1e15
let c_d_p_ff_um = -q_d_p / supply / (@n.xp_drain.nsg13_lv_pmos[w] * 1e6) * 1e15
echo "r_n_ohm_um = $&r_n_ohm_um"
echo "r_p_ohm_um = $&r_p_ohm_um"
echo "c_g_n_ff_um = $&c_g_n_ff_um"
echo "c_g_p_ff_um = $&c_g_p_ff_um"
echo "c_d_n_ff_um = $&c_d_n_ff_um"
echo "c_d_p_ff_um = $&c_d_p_ff_um"
.endc

.end
