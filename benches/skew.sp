* skew of gs_invhs_1 and gs_invls_1, 30 ps (20 to 80 %) ramp into four copies of each cell

Vdd vdd 0 {vdd}
Vss vss 0 0

* 50 ps rail to rail is 30 ps from 20 to 80 %
Va a 0 pwl(0 0 100p 0 150p {vdd} 1100p {vdd} 1150p 0)

* HI-skew stage and its load
xhs a y_hs vdd vss gs_invhs_1
xhs_load1 y_hs yl_hs1 vdd vss gs_invhs_1
xhs_load2 y_hs yl_hs2 vdd vss gs_invhs_1
xhs_load3 y_hs yl_hs3 vdd vss gs_invhs_1
xhs_load4 y_hs yl_hs4 vdd vss gs_invhs_1

* LO-skew stage and its load
xls a y_ls vdd vss gs_invls_1
xls_load1 y_ls yl_ls1 vdd vss gs_invls_1
xls_load2 y_ls yl_ls2 vdd vss gs_invls_1
xls_load3 y_ls yl_ls3 vdd vss gs_invls_1
xls_load4 y_ls yl_ls4 vdd vss gs_invls_1

.tran 0.5p 2.1n 0 1p

* output delays at 50 % of the supply
.meas tran hs_fall trig v(a) val={vdd/2} rise=1 targ v(y_hs) val={vdd/2} fall=1
.meas tran hs_rise trig v(a) val={vdd/2} fall=1 targ v(y_hs) val={vdd/2} rise=1
.meas tran ls_fall trig v(a) val={vdd/2} rise=1 targ v(y_ls) val={vdd/2} fall=1
.meas tran ls_rise trig v(a) val={vdd/2} fall=1 targ v(y_ls) val={vdd/2} rise=1

.meas tran hs_edge param='hs_rise/hs_fall'
.meas tran ls_edge param='ls_fall/ls_rise'

.end
