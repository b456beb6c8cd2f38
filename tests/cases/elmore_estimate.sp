* nMOS drive resistance and drain and gate capacitance per um for the hand estimate of the order penalty, typ_1p20V_27C

.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2 cload=5f

Vdd vdd 0 {vdd}

* unit inverter, 30 ps (20 to 80 %) ramp
Vin in 0 pwl(0 0 100p 0 150p {vdd})
XN y in 0 0 sg13_lv_nmos w=0.65u l=130n ng=1 m=1
XP y in vdd vdd sg13_lv_pmos w=1.24u l=130n ng=1 m=1
Cload y 0 {cload}

* 1 um nMOS, off with the drain swept, and with the gate swept
Vdrain drain 0 pwl(0 0 1n {vdd})
XD drain 0 0 0 sg13_lv_nmos w=1u l=130n ng=1 m=1
Vgate gate 0 pwl(0 0 1n {vdd})
XG 0 gate 0 0 sg13_lv_nmos w=1u l=130n ng=1 m=1

.control
set num_threads=1

foreach c 5f 15f
  alterparam cload = $c
  reset
  tran 0.2p 1n 0 0.2p
  let t_in = -1
  let t_out = -1
  meas tran t_in when v(in)=0.6 rise=1
  meas tran t_out when v(y)=0.6 fall=1
  if t_in <= 0 or t_out <= t_in
    echo "error: elmore_estimate found no falling output with $c"
    quit 1
  end
  let delay = t_out - t_in
  set fall_$c = $&delay
end

* the sources ramp 1.2 V in 1 ns, so 0.78 V is reached at 0.65 ns
let rn_ohm_um = ($fall_15f - $fall_5f) / 10f * 0.65
let q_drain = integ(-i(vdrain))
let q_gate = integ(-i(vgate))
meas tran q_drain_full find q_drain at=1n
meas tran q_drain_078 find q_drain at=0.65n
meas tran q_gate_full find q_gate at=1n
let cd_ff_um = q_drain_full / 1.2 * 1e15
let cd_078_share = q_drain_078 / q_drain_full
let cg_ff_um = q_gate_full / 1.2 * 1e15
echo "rn_ohm_um = $&rn_ohm_um"
echo "cd_ff_um = $&cd_ff_um"
echo "cd_078_share = $&cd_078_share"
echo "cg_ff_um = $&cg_ff_um"
.endc

.end
