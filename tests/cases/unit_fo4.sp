* FO4 delay of the unit inverter, a straight ramp (30 ps from 20 to 80 % unless set) into four copies of itself, tt, 1.20 V, 27 C

.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2

* the including deck sets the widths wn and wp, and may set the ramp
.param ramp=50p
.subckt gs_unit A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w={wn} l=130n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w={wp} l=130n ng=1
.ends

Vdd vdd 0 {vdd}
Vss vss 0 0

* 50 ps rail to rail is 30 ps from 20 to 80 %
Va a 0 pwl(0 0 100p 0 {100p + ramp} {vdd} 700p {vdd} {700p + ramp} 0)

xdut a y vdd vss gs_unit
xload1 y yl1 vdd vss gs_unit
xload2 y yl2 vdd vss gs_unit
xload3 y yl3 vdd vss gs_unit
xload4 y yl4 vdd vss gs_unit

.control
set num_threads=1
tran 0.5p 1.3n 0 1p

let half = v(vdd)[0] / 2
let fall = -1
let rise = -1
meas tran fall trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran rise trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
if fall <= 0 or rise <= 0
  echo "error: unit_fo4 delay measure failed"
  quit 1
end

let fo4_fall_ps = fall * 1e12
let fo4_rise_ps = rise * 1e12
echo "fo4_fall_ps = $&fo4_fall_ps"
echo "fo4_rise_ps = $&fo4_rise_ps"
.endc

.end
