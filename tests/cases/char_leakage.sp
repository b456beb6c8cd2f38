* leakage of one input state, DC operating point, typ_1p20V_27C

.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2

.include cell.spice
.include fixture.spice

* the fixture ties VSS to the ground node
Vdd vdd 0 {vdd}

.control
set num_threads=1
op
let leakage_pw = -v(vdd) * i(vdd) * 1e12
echo "leakage_pw = $&leakage_pw"
.endc

.end
