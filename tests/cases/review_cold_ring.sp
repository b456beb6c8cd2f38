* 11-stage ring of sg13g2_inv_1 at -40, 27 and 125 C, tt, 1.20 V

* the ss, 1.08 V run takes a copy with mos_ss and vdd=1.08 in place of mos_tt and vdd=1.2
.lib cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

Vdd vdd 0 {vdd}
Vss vss 0 0

* each stage loaded only by the next
x0 n1 n0 vdd vss sg13g2_inv_1
x1 n2 n1 vdd vss sg13g2_inv_1
x2 n3 n2 vdd vss sg13g2_inv_1
x3 n4 n3 vdd vss sg13g2_inv_1
x4 n5 n4 vdd vss sg13g2_inv_1
x5 n6 n5 vdd vss sg13g2_inv_1
x6 n7 n6 vdd vss sg13g2_inv_1
x7 n8 n7 vdd vss sg13g2_inv_1
x8 n9 n8 vdd vss sg13g2_inv_1
x9 n10 n9 vdd vss sg13g2_inv_1
x10 n0 n10 vdd vss sg13g2_inv_1

* start from alternating levels rather than the balanced operating point
.ic v(n0)=0 v(n1)={vdd} v(n2)=0 v(n3)={vdd} v(n4)=0 v(n5)={vdd} v(n6)=0 v(n7)={vdd} v(n8)=0 v(n9)={vdd}

.control
set num_threads=1

let f_cold = 0
let f_room = 0
let f_hot = 0
let vdd_v = 0

foreach t -40 27 125
  option temp = $t
  tran 1p 12n 0 1p

  * eight periods after the start has died out
  let vdd_v = v(vdd)[0]
  let half = vdd_v / 2
  let start = -1
  let stop = -1
  meas tran start when v(n0)=half rise=3
  meas tran stop when v(n0)=half rise=11
  if start <= 0 or stop <= start
    echo "error: review_cold_ring found no oscillation at $t C"
    quit 1
  end
  let f_mhz = 8 / (stop - start) / 1e6
  if $t < 0
    let f_cold = f_mhz
  end
  if $t = 27
    let f_room = f_mhz
  end
  if $t > 100
    let f_hot = f_mhz
  end
  echo "temp $t C: f_mhz = $&f_mhz"
  destroy all
end

if f_cold <= 0 or f_room <= 0 or f_hot <= 0
  echo "error: review_cold_ring is missing a frequency"
  quit 1
end
let drift_hot_pct = (f_hot / f_room - 1) * 100
let drift_cold_pct = (f_cold / f_room - 1) * 100
echo "vdd_v = $&vdd_v"
echo "f_m40_mhz = $&f_cold"
echo "f_27_mhz = $&f_room"
echo "f_125_mhz = $&f_hot"
echo "drift_125_pct = $&drift_hot_pct"
echo "drift_m40_pct = $&drift_cold_pct"
.endc

.end
