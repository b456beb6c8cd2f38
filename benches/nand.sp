* input capacitances and fast input of gs_nand2rst_1, 30 ps (20 to 80 %) ramps into 2 fF

Vdd vdd 0 {vdd}
Vss vss 0 0

* 50 ps rail to rail is 30 ps from 20 to 80 %
Va a_last 0 pwl(0 0 200p 0 250p {vdd} 1200p {vdd} 1250p 0)
Vr reset_last 0 pwl(0 0 200p 0 250p {vdd} 1200p {vdd} 1250p 0)

* The held inputs are tied high, so the operating point starts n1 at its settled
* level (discharged with A low, charged through A with RESET_B low) and the
* first edge comes 200 ps later.

* A arriving last, RESET_B held high
xa_last a_last vdd y_a vdd vss gs_nand2rst_1
Ca y_a 0 2f

* RESET_B arriving last, A held high
xr_last vdd reset_last y_r vdd vss gs_nand2rst_1
Cr y_r 0 2f

.tran 0.5p 2.2n 0 1p

* falling output delays at 50 % of the supply
.meas tran a_last_fall trig v(a_last) val={vdd/2} rise=1 targ v(y_a) val={vdd/2} fall=1
.meas tran reset_last_fall trig v(reset_last) val={vdd/2} rise=1 targ v(y_r) val={vdd/2} fall=1

* Each input's charge is integrated over its rising and its falling edge, with
* the output switching, in 1 ns windows that hold the whole output edge, and the
* two are averaged. The edges of RESET_B differ by about 3 %, because n1 falls
* with its rising edge but recharges slowly after its falling edge. Both inputs
* swing the full supply, so the ratio of charges is that of capacitances.
.meas tran a_charge_rise integ i(va) from=150p to=1150p
.meas tran a_charge_fall integ i(va) from=1150p to=2150p
.meas tran reset_charge_rise integ i(vr) from=150p to=1150p
.meas tran reset_charge_fall integ i(vr) from=1150p to=2150p

.meas tran fast_ratio param='a_last_fall/reset_last_fall'
.meas tran cap_ratio param='(reset_charge_fall - reset_charge_rise)/(a_charge_fall - a_charge_rise)'

.end
