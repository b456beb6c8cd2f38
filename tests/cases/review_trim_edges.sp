* trim stage edge delays with TRIM = 0 and 1, in a 7-stage ring and from a 30 ps ramp, typ_1p20V_27C

.lib cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 27
.param vdd=1.2

* inverter of the kit's inv_1 sizes, with a switched MOS load on Y
.subckt trim_stage A Y TRIM C VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
XS0 Y TRIM C VSS sg13_lv_nmos w=740n l=130n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XC0 VSS C VSS VSS sg13_lv_nmos w=2u l=500n ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1
.ends

Vdd vdd 0 {vdd}
Vss vss 0 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 {vdd}

* rings: the trim stage and six inv_1, so Y drives one inv_1
xs_ring0 a_ring0 y_ring0 trim0 c_ring0 vdd vss trim_stage
xi1_ring0 r1_ring0 y_ring0 vdd vss sg13g2_inv_1
xi2_ring0 r2_ring0 r1_ring0 vdd vss sg13g2_inv_1
xi3_ring0 r3_ring0 r2_ring0 vdd vss sg13g2_inv_1
xi4_ring0 r4_ring0 r3_ring0 vdd vss sg13g2_inv_1
xi5_ring0 r5_ring0 r4_ring0 vdd vss sg13g2_inv_1
xi6_ring0 a_ring0 r5_ring0 vdd vss sg13g2_inv_1

xs_ring1 a_ring1 y_ring1 trim1 c_ring1 vdd vss trim_stage
xi1_ring1 r1_ring1 y_ring1 vdd vss sg13g2_inv_1
xi2_ring1 r2_ring1 r1_ring1 vdd vss sg13g2_inv_1
xi3_ring1 r3_ring1 r2_ring1 vdd vss sg13g2_inv_1
xi4_ring1 r4_ring1 r3_ring1 vdd vss sg13g2_inv_1
xi5_ring1 r5_ring1 r4_ring1 vdd vss sg13g2_inv_1
xi6_ring1 a_ring1 r5_ring1 vdd vss sg13g2_inv_1

.ic v(y_ring0)={vdd} v(r1_ring0)=0 v(r2_ring0)={vdd} v(r3_ring0)=0 v(r4_ring0)={vdd} v(r5_ring0)=0
.ic v(y_ring1)={vdd} v(r1_ring1)=0 v(r2_ring1)={vdd} v(r3_ring1)=0 v(r4_ring1)={vdd} v(r5_ring1)=0

* ramp drive, 50 ps rail to rail is 30 ps from 20 to 80 %, period 1 ns
Va0 a_ramp0 0 pulse(0 {vdd} 200p 50p 50p 450p 1n)
Va1 a_ramp1 0 pulse(0 {vdd} 200p 50p 50p 450p 1n)
xs_ramp0 a_ramp0 y_ramp0 trim0 c_ramp0 vdd vss trim_stage
xl1_ramp0 l1_ramp0 y_ramp0 vdd vss sg13g2_inv_1
xl2_ramp0 l2_ramp0 l1_ramp0 vdd vss sg13g2_inv_1
xs_ramp1 a_ramp1 y_ramp1 trim1 c_ramp1 vdd vss trim_stage
xl1_ramp1 l1_ramp1 y_ramp1 vdd vss sg13g2_inv_1
xl2_ramp1 l2_ramp1 l1_ramp1 vdd vss sg13g2_inv_1

.control
set num_threads=1
tran 1p 8n 0 1p

let half = v(vdd)[0] / 2

* one edge of each kind after 5 ns, when the state of C repeats from cycle to cycle
foreach k ring0 ring1 ramp0 ramp1
  let a_fall = -1
  let a_rise = -1
  let y_rise = -1
  let y_fall = -1
  let y_next = -1
  meas tran a_fall when v(a_$k)=half fall=1 td=5n
  meas tran y_rise when v(y_$k)=half rise=1 td=$&a_fall
  meas tran a_rise when v(a_$k)=half rise=1 td=5n
  meas tran y_fall when v(y_$k)=half fall=1 td=$&a_rise
  meas tran y_next when v(y_$k)=half rise=1 td=$&y_rise
  if a_fall <= 0 or a_rise <= 0 or y_rise <= a_fall or y_fall <= a_rise or y_next <= y_rise
    echo "error: review_trim_edges found no edge of $k after 5 ns"
    quit 1
  end

  let rise_ps = (y_rise - a_fall) * 1e12
  let fall_ps = (y_fall - a_rise) * 1e12
  let period_ps = (y_next - y_rise) * 1e12
  meas tran c_rise_start find v(c_$k) at=$&a_fall
  meas tran c_rise_mid find v(c_$k) at=$&y_rise
  meas tran c_fall_start find v(c_$k) at=$&a_rise
  meas tran c_fall_mid find v(c_$k) at=$&y_fall
  echo "$k: rise_ps = $&rise_ps fall_ps = $&fall_ps period_ps = $&period_ps"
  echo "$k: c_rise_start_v = $&c_rise_start c_rise_mid_v = $&c_rise_mid c_fall_start_v = $&c_fall_start c_fall_mid_v = $&c_fall_mid"
  let rise_$k = rise_ps
  let fall_$k = fall_ps
  let period_$k = period_ps
end

let ring_rise_step = rise_ring1 - rise_ring0
let ring_fall_step = fall_ring1 - fall_ring0
let ring_step_ratio = ring_rise_step / ring_fall_step
let ramp_rise_step = rise_ramp1 - rise_ramp0
let ramp_fall_step = fall_ramp1 - fall_ramp0
let ramp_step_ratio = ramp_rise_step / ramp_fall_step

echo "ring_rise_step_ps = $&ring_rise_step"
echo "ring_fall_step_ps = $&ring_fall_step"
echo "ring_step_ratio = $&ring_step_ratio"
echo "ramp_rise_step_ps = $&ramp_rise_step"
echo "ramp_fall_step_ps = $&ramp_fall_step"
echo "ramp_step_ratio = $&ramp_step_ratio"

let period_step = period_ring1 - period_ring0
echo "ring_period_trim0_ps = $&period_ring0"
echo "ring_period_trim1_ps = $&period_ring1"
echo "ring_period_step_ps = $&period_step"
.endc

.end
