* rise and fall delays of gs_dcotrim_1 in two chains of the cell, with every TRIM at 0 and with one TRIM at vdd, typ_1p20V_27C

.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2

* input periods, each near the period of its ring, so that C idles as in the ring
.param period_trim0=389p period_trim1=395p

.include cell.spice

Vdd vdd 0 {vdd}
Vtrim0 in_trim0 0 pulse(0 {vdd} 100p 30p 30p {period_trim0/2 - 30p} {period_trim0})
Vtrim1 in_trim1 0 pulse(0 {vdd} 100p 30p 30p {period_trim1/2 - 30p} {period_trim1})

* Each chain holds the seven stages of its ring (outputs 1 to 7), driven by two
* stages of the cell and loaded by the first two stages of the ring again, so that
* every stage sees the input edge and the load that it has in the ring.
xdrive1_trim0 in_trim0 0 drive_trim0 vdd 0 gs_dcotrim_1
xdrive2_trim0 drive_trim0 0 off0 vdd 0 gs_dcotrim_1
xoff1 off0 0 off1 vdd 0 gs_dcotrim_1
xoff2 off1 0 off2 vdd 0 gs_dcotrim_1
xoff3 off2 0 off3 vdd 0 gs_dcotrim_1
xoff4 off3 0 off4 vdd 0 gs_dcotrim_1
xoff5 off4 0 off5 vdd 0 gs_dcotrim_1
xoff6 off5 0 off6 vdd 0 gs_dcotrim_1
xoff7 off6 0 off7 vdd 0 gs_dcotrim_1
xload1_trim0 off7 0 load1_trim0 vdd 0 gs_dcotrim_1
xload2_trim0 load1_trim0 0 load2_trim0 vdd 0 gs_dcotrim_1

xdrive1_trim1 in_trim1 0 drive_trim1 vdd 0 gs_dcotrim_1
xdrive2_trim1 drive_trim1 0 on0 vdd 0 gs_dcotrim_1
xon1 on0 vdd on1 vdd 0 gs_dcotrim_1
xon2 on1 0 on2 vdd 0 gs_dcotrim_1
xon3 on2 0 on3 vdd 0 gs_dcotrim_1
xon4 on3 0 on4 vdd 0 gs_dcotrim_1
xon5 on4 0 on5 vdd 0 gs_dcotrim_1
xon6 on5 0 on6 vdd 0 gs_dcotrim_1
xon7 on6 0 on7 vdd 0 gs_dcotrim_1
xload1_trim1 on7 vdd load1_trim1 vdd 0 gs_dcotrim_1
xload2_trim1 load1_trim1 0 load2_trim1 vdd 0 gs_dcotrim_1

.control
set num_threads=1
tran 0.5p 8n 0 2p

let half = v(vdd)[0] / 2
set inputs = ( off0 off1 off2 off3 off4 off5 off6 on0 on1 on2 on3 on4 on5 on6 )
set outputs = ( off1 off2 off3 off4 off5 off6 off7 on1 on2 on3 on4 on5 on6 on7 )

* one edge of each kind after 5 ns, when the state of C repeats from cycle to cycle
let rise_ps = vector(14)
let fall_ps = vector(14)
let k = 0
while k < 14
  let n = k + 1
  set input = $inputs[$&n]
  set output = $outputs[$&n]
  let in_fall = -1
  let in_rise = -1
  let out_rise = -1
  let out_fall = -1
  meas tran in_fall when v($input)=half fall=1 td=5n
  meas tran out_rise when v($output)=half rise=1 td=$&in_fall
  meas tran in_rise when v($input)=half rise=1 td=5n
  meas tran out_fall when v($output)=half fall=1 td=$&in_rise
  if in_fall <= 0 or in_rise <= 0 or out_rise <= in_fall or out_fall <= in_rise
    echo "error: trim_edges found no edge of $output after 5 ns"
    quit 1
  end
  let rise_ps[k] = (out_rise - in_fall) * 1e12
  let fall_ps[k] = (out_fall - in_rise) * 1e12
  let k = k + 1
end

* delays of the first stage, whose TRIM differs between the chains
let rise_trim0_ps = rise_ps[0]
let fall_trim0_ps = fall_ps[0]
let rise_trim1_ps = rise_ps[7]
let fall_trim1_ps = fall_ps[7]
echo "rise_trim0_ps = $&rise_trim0_ps"
echo "fall_trim0_ps = $&fall_trim0_ps"
echo "rise_trim1_ps = $&rise_trim1_ps"
echo "fall_trim1_ps = $&fall_trim1_ps"

* the slower edge of the first stage also slows the second
let next_step_ps = rise_ps[8] + fall_ps[8] - rise_ps[1] - fall_ps[1]
echo "next_step_ps = $&next_step_ps"

* ring periods as sums of the seven stages' rise and fall delays
let chain_period_trim0_ps = mean(rise_ps[0,6] + fall_ps[0,6]) * 7
let chain_period_trim1_ps = mean(rise_ps[7,13] + fall_ps[7,13]) * 7
let chain_step_pct = (chain_period_trim1_ps / chain_period_trim0_ps - 1) * 100
echo "chain_period_trim0_ps = $&chain_period_trim0_ps"
echo "chain_period_trim1_ps = $&chain_period_trim1_ps"
echo "chain_step_pct = $&chain_step_pct"
.endc

.end
