* effective drive current of 1 um sg13_lv_nmos and sg13_lv_pmos, tt, 1.20 V, 27 C

.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2 half={vdd/2}

Vdd vdd 0 {vdd}
Vhalf half 0 {half}

* nMOS, full gate and half drain, then half gate and full drain
XN1 dn1 vdd 0 0 sg13_lv_nmos w=1u l=130n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
Vdn1 dn1 0 {half}
XN2 dn2 half 0 0 sg13_lv_nmos w=1u l=130n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
Vdn2 dn2 0 {vdd}

* pMOS, same bias measured from the source at VDD
XP1 dp1 0 vdd vdd sg13_lv_pmos w=1u l=130n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
Vdp1 dp1 0 {half}
XP2 dp2 half vdd vdd sg13_lv_pmos w=1u l=130n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1
Vdp2 dp2 0 0

.control
set num_threads=1
op

* ngspice counts current into the + terminal, so the nMOS drain sources read negative
let in1 = -i(vdn1)
let in2 = -i(vdn2)
let ip1 = i(vdp1)
let ip2 = i(vdp2)
if in1 <= 0 or in2 <= 0 or ip1 <= 0 or ip2 <= 0
  echo "error: unit_ieff drain current has the wrong sign or is zero"
  quit 1
end

let ieff_n_ua_um = (in1 + in2) / 2 * 1e6
let ieff_p_ua_um = (ip1 + ip2) / 2 * 1e6
let ieff_ratio = ieff_n_ua_um / ieff_p_ua_um
echo "ieff_n_ua_um = $&ieff_n_ua_um"
echo "ieff_p_ua_um = $&ieff_p_ua_um"
echo "ieff_ratio = $&ieff_ratio"
.endc

.end
