* equal-delay nMOS width of the unit inverter by bisection, 30 ps (20 to 80 %) ramp into four copies of itself, tt, 1.20 V, 27 C

.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2 wn=0.62u

* unit inverter, pMOS one full finger
.subckt gs_unit A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w={wn} l=130n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.24u l=130n ng=1
.ends

Vdd vdd 0 {vdd}
Vss vss 0 0

* 50 ps rail to rail is 30 ps from 20 to 80 %
Va a 0 pwl(0 0 100p 0 150p {vdd} 700p {vdd} 750p 0)

xdut a y vdd vss gs_unit
xload1 y yl1 vdd vss gs_unit
xload2 y yl2 vdd vss gs_unit
xload3 y yl3 vdd vss gs_unit
xload4 y yl4 vdd vss gs_unit

.control
set num_threads=1

* search bracket in steps of 10 nm
let lo = 20
let hi = 124
let lo_rise = 0
let lo_fall = 0
let hi_rise = 0
let hi_fall = 0
let steps = 7

* the bracket ends first, then the midpoints
let trial = 0
while trial < steps + 2
  if trial = 0
    let k = lo
  else
    if trial = 1
      let k = hi
    else
      let k = floor((lo + hi) / 2)
    end
  end
  let wn_um = k / 100
  let wn_m = k * 1e-8
  alterparam wn = $&wn_m
  reset
  tran 0.5p 1.3n 0 1p

  let half = v(vdd)[0] / 2
  let fall = -1
  let rise = -1
  meas tran fall trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
  meas tran rise trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
  if fall <= 0 or rise <= 0
    echo "error: unit_pn delay measure failed at wn = $&wn_um um"
    quit 1
  end

  if trial = 0
    if rise >= fall
      echo "error: unit_pn rise is not below fall at the narrowest nMOS"
      quit 1
    end
  end
  if trial = 1
    if rise < fall
      echo "error: unit_pn rise is below fall at the widest nMOS"
      quit 1
    end
  end

  if rise < fall
    let lo = k
    let lo_rise = rise
    let lo_fall = fall
  else
    let hi = k
    let hi_rise = rise
    let hi_fall = fall
  end
  let trial = trial + 1
  destroy all
end

if hi - lo > 1
  echo "error: unit_pn bisection left a bracket of $&lo to $&hi"
  quit 1
end

* nearer of the two final widths
if abs(lo_rise - lo_fall) < abs(hi_rise - hi_fall)
  let k = lo
  let rise = lo_rise
  let fall = lo_fall
else
  let k = hi
  let rise = hi_rise
  let fall = hi_fall
end

let wn_um = k / 100
let pn_ratio = 1.24 / wn_um
let rise_ps = rise * 1e12
let fall_ps = fall * 1e12
echo "wn_um = $&wn_um"
echo "pn_ratio = $&pn_ratio"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
.endc

.end
