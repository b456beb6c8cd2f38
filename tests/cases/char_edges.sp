* supply charge and output slews of one inverting arc, straight ramps at one table entry, typ_1p20V_27C

.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2

* table entry, input slew from 20 to 80 % and load, and the rail to rail ramp
.param slew=0.0966n cload=0.0234p
.param ramp={slew/0.6}

.include cell.spice
.include fixture.spice

* The fixture ties VSS to the ground node, because a 0 V source on VSS stopped
* the transient of sg13g2_inv_1 at its last step (timestep too small).
Vdd vdd 0 {vdd}

* Side inputs held high are tied to a source of their own, as in the
* characteriser's decks, because the charge that the switching input couples
* into their gates is not the supply's.
Vhigh high 0 {vdd}

* The input rises at 0.2 ns and falls at 15 ns. Each 14.8 ns window holds the
* slowest ramp of the tables (4.18 ns rail to rail) and its output edge.
Vin in 0 pwl(0 0 0.2n 0 {0.2n + ramp} {vdd} 15n {vdd} {15n + ramp} 0)
Cload out 0 {cload}

.control
set num_threads=1
tran 1p 29.8n 0 2p

let supply = v(vdd)[0]
let low = 0.2 * supply
let high = 0.8 * supply

* input slew as the table has it
let in_20 = -1
let in_80 = -1
meas tran in_20 when v(in)=$&low rise=1
meas tran in_80 when v(in)=$&high rise=1

* output slews, falling after the rising input and rising after the falling one
let fall_80 = -1
let fall_20 = -1
let rise_20 = -1
let rise_80 = -1
meas tran fall_80 when v(out)=$&high fall=1
meas tran fall_20 when v(out)=$&low fall=1
meas tran rise_20 when v(out)=$&low rise=1
meas tran rise_80 when v(out)=$&high rise=1
if in_20 <= 0 or fall_80 <= 0 or fall_20 <= fall_80 or rise_20 <= 15e-9 or rise_80 <= rise_20
  echo "error: char_edges found no inverted output edge after each input edge"
  quit 1
end

* supply charge in each window, and the settled current at its end for the leakage
let q_up = 0
let q_down = 0
meas tran q_up integ i(vdd) from=0.2n to=15n
meas tran q_down integ i(vdd) from=15n to=29.8n
meas tran i_low find i(vdd) at=14.9n
meas tran i_high find i(vdd) at=29.7n

* ngspice counts current into the + terminal, so the supply's charge reads
* negative. The falling output's energy can be negative at fast slews, because
* the rising input couples charge back into VDD through the pMOS, so the deck
* prints the whole cycle and the rising output's window, which are positive.
let window = 14.8e-9
let rise_supply_fj = -supply * (q_down - i_high * window) * 1e15
let cycle_supply_fj = -supply * (q_up + q_down - (i_low + i_high) * window) * 1e15
let in_slew_ns = (in_80 - in_20) * 1e9
let fall_slew_ns = (fall_20 - fall_80) * 1e9
let rise_slew_ns = (rise_80 - rise_20) * 1e9
echo "in_slew_ns = $&in_slew_ns"
echo "fall_slew_ns = $&fall_slew_ns"
echo "rise_slew_ns = $&rise_slew_ns"
echo "rise_supply_fj = $&rise_supply_fj"
echo "cycle_supply_fj = $&cycle_supply_fj"
.endc

.end
