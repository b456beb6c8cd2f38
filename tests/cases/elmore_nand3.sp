* order penalty of a NAND3 stack, A inner, B middle and C outer, falling output, 30 ps (20 to 80 %) ramps into 2 fF, typ_1p20V_27C

.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2 u=0.65u cload=2f

* stack widths
.param wna={3*u} wnb={3*u} wnc={3*u} wpa=1.24u wpb=1.24u wpc=1.24u

* The held inputs rise 1 ns before the last input. The internal nodes creep up
* by subthreshold current after the first 200 ps, which raises the penalty
* with the hold time.
.param thold=50p tlast=1.05n tramp=50p
.param late_a=0 late_b=0 late_c=0
.param ta={thold + late_a*(tlast - thold)} tb={thold + late_b*(tlast - thold)}
.param tc={thold + late_c*(tlast - thold)}

Vdd vdd 0 {vdd}
Va a 0 pwl(0 0 {ta} 0 {ta + tramp} {vdd})
Vb b 0 pwl(0 0 {tb} 0 {tb + tramp} {vdd})
Vc c 0 pwl(0 0 {tc} 0 {tc + tramp} {vdd})

XNA y a n1 0 sg13_lv_nmos w={wna} l=130n ng=1 m=1
XNB n1 b n2 0 sg13_lv_nmos w={wnb} l=130n ng=1 m=1
XNC n2 c 0 0 sg13_lv_nmos w={wnc} l=130n ng=1 m=1
XPA y a vdd vdd sg13_lv_pmos w={wpa} l=130n ng=1 m=1
XPB y b vdd vdd sg13_lv_pmos w={wpb} l=130n ng=1 m=1
XPC y c vdd vdd sg13_lv_pmos w={wpc} l=130n ng=1 m=1
Cload y 0 {cload}

.control
set num_threads=1

* inner input last, then outer input last
foreach pin a c
  alterparam late_a = 0
  alterparam late_b = 0
  alterparam late_c = 0
  alterparam late_$pin = 1
  reset
  tran 0.5p 1.4n 0 0.5p

  * the output dips when the held inputs rise, so the search starts with the last ramp
  let half = v(vdd)[0] / 2
  let t_in = -1
  let t_out = -1
  meas tran t_in when v($pin)=$&half rise=1
  let t_start = t_in - 25e-12
  meas tran t_out when v(y)=$&half fall=1 td=$&t_start
  if t_in <= 0 or t_out <= t_start
    echo "error: elmore_nand3 found no falling output after $pin rises"
    quit 1
  end

  let delay = (t_out - t_in) * 1e12
  set delay_$pin = $&delay
  meas tran n1_start find v(n1) at=$&t_start
  meas tran n2_start find v(n2) at=$&t_start
  echo "$pin last: n1_v = $&n1_start n2_v = $&n2_start"
end

* each run has its own plot, so the delays are kept as variables
let penalty = $delay_c - $delay_a
echo "inner_last_ps = $delay_a"
echo "outer_last_ps = $delay_c"
echo "penalty_ps = $&penalty"
.endc

.end
