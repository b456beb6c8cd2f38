* trim step of gs_dcotrim_1, 7-stage rings with every TRIM at 0 and with one stage's TRIM at vdd

Vdd vdd 0 {vdd}

* ring with every TRIM at 0
xoff1 off7 0 off1 vdd 0 gs_dcotrim_1
xoff2 off1 0 off2 vdd 0 gs_dcotrim_1
xoff3 off2 0 off3 vdd 0 gs_dcotrim_1
xoff4 off3 0 off4 vdd 0 gs_dcotrim_1
xoff5 off4 0 off5 vdd 0 gs_dcotrim_1
xoff6 off5 0 off6 vdd 0 gs_dcotrim_1
xoff7 off6 0 off7 vdd 0 gs_dcotrim_1

* ring with the TRIM of its first stage at vdd
xon1 on7 vdd on1 vdd 0 gs_dcotrim_1
xon2 on1 0 on2 vdd 0 gs_dcotrim_1
xon3 on2 0 on3 vdd 0 gs_dcotrim_1
xon4 on3 0 on4 vdd 0 gs_dcotrim_1
xon5 on4 0 on5 vdd 0 gs_dcotrim_1
xon6 on5 0 on6 vdd 0 gs_dcotrim_1
xon7 on6 0 on7 vdd 0 gs_dcotrim_1

* Six of the seven outputs start at alternate levels and the seventh is free, so
* the operating point holds one stage against its input and each ring starts with
* a single edge. There is no uic, so that .ic also reaches the other pieces of an
* extracted net through the operating point.
.ic v(off1)=0 v(off2)={vdd} v(off3)=0 v(off4)={vdd} v(off5)=0 v(off6)={vdd}
.ic v(on1)=0 v(on2)={vdd} v(on3)=0 v(on4)={vdd} v(on5)=0 v(on6)={vdd}

* The slow corner's period was 620 to 745 ps in the schematic trials with up to
* 1 fF of wiring, so 24 ns holds at least 32 periods.
.tran 0.5p 24n 0 2p

* 20 periods after 5, at half supply on the fourth output
.meas tran span_trim0 trig v(off4) val={vdd/2} rise=6 targ v(off4) val={vdd/2} rise=26
.meas tran span_trim1 trig v(on4) val={vdd/2} rise=6 targ v(on4) val={vdd/2} rise=26

.meas tran period_trim0_ps param='span_trim0/20*1e12'
.meas tran period_trim1_ps param='span_trim1/20*1e12'
.meas tran step_pct param='(span_trim1/span_trim0 - 1)*100'

.end
