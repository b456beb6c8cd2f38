* latch test cell gs_tmplatr_1 at schematic level, typ_1p20V_27C

.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.temp 27

.include SCHEMATIC

Vdd vdd 0 {vdd}
Vss vss 0 0

* CLK is low (transparent) for the first ns of each 2 ns period; edges are 50 ps rail to rail
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
* D rises while the latch is transparent, falls while it holds, and so on
Vd d 0 pwl(0 0 500p 0 550p {vdd} 1500p {vdd} 1550p 0 3500p 0 3550p {vdd})
* RESET_B falls at 5.3 ns, while the latch holds Q = 1, and rises at 10.5 ns
Vr reset_b 0 pwl(0 {vdd} 5300p {vdd} 5350p 0 10500p 0 10550p {vdd})

xlatch d clk reset_b q vdd vss gs_tmplatr_1
* four unit inverters: 4 x (0.63 um x 1.69 fF/um + 1.24 um x 1.43 fF/um)
Cq q 0 11.4f

.tran 1p 11.5n

* Q in units of the supply at the end of each half period, 0.25 ns after RESET_B falls, and at
* most while the clock runs with RESET_B low and D high
.meas tran q_follows_high find v(q) at=950p
.meas tran q_holds_high find v(q) at=1950p
.meas tran q_follows_low find v(q) at=2950p
.meas tran q_holds_low find v(q) at=3950p
.meas tran q_follows_again find v(q) at=4950p
.meas tran q_reset_early find v(q) at=5600p
.meas tran q_reset_in_hold find v(q) at=5950p
.meas tran q_reset_peak max v(q) from=6000p to=10500p
.meas tran q_released find v(q) at=10950p
.meas tran follows_high param='q_follows_high/vdd'
.meas tran holds_high param='q_holds_high/vdd'
.meas tran follows_low param='q_follows_low/vdd'
.meas tran holds_low param='q_holds_low/vdd'
.meas tran follows_again param='q_follows_again/vdd'
.meas tran reset_early param='q_reset_early/vdd'
.meas tran reset_in_hold param='q_reset_in_hold/vdd'
.meas tran reset_peak param='q_reset_peak/vdd'
.meas tran released param='q_released/vdd'

.end
