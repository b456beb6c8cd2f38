* setup sweep and clock-to-Q push-out of sg13g2_dfrbpq_1, 4 fF load, typ_1p20V_27C

.lib cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 27
.param vdd=1.2 setup=200p tclk=1.5n

Vdd vdd 0 {vdd}
Vss vss 0 0

* 50 ps rail to rail is 30 ps from 20 to 80 %, and the setup is taken between 50 % points
Vreset reset_b 0 pwl(0 0 100p 0 150p {vdd})
Vclk clk 0 pwl(0 0 275p 0 325p {vdd} 775p {vdd} 825p 0 {tclk-25p} 0 {tclk+25p} {vdd})
Vdrise drise 0 pwl(0 0 {tclk-setup-25p} 0 {tclk-setup+25p} {vdd})
Vdfall dfall 0 pwl(0 {vdd} {tclk-setup-25p} {vdd} {tclk-setup+25p} 0)

* the first clock edge loads 0 and 1, the second captures the new data
xrise qrise clk drise reset_b vdd vss sg13g2_dfrbpq_1
xfall qfall clk dfall reset_b vdd vss sg13g2_dfrbpq_1
Cqrise qrise 0 4f
Cqfall qfall 0 4f

.control
set num_threads=1

let high = 1.08
let low = 0.12
let relaxed_rise = 0
let relaxed_fall = 0
let settled_rise = 0
let settled_fall = 0
let last_rise = 0
let last_fall = 0
let last_rise_cq = 0
let last_fall_cq = 0
let miss_rise = 0
let miss_fall = 0
let fallbacks = 0
let trials = 0

* setups in ps, from relaxed down past the capture edge of both flops
foreach s 200 150 140 130 120 115 110 105 100 98 96 95 94.5 94 93.5 93 92.5 92 91.75 91.5 91 90 85
  let setup_s = $s * 1e-12
  alterparam setup = $&setup_s
  reset
  tran 1p 3.5n 0 1p

  meas tran peak_rise max v(qrise) from=1.5n to=3.5n
  meas tran end_rise find v(qrise) at=3.5n
  meas tran peak_fall min v(qfall) from=1.5n to=3.5n
  meas tran end_fall find v(qfall) at=3.5n

  * a capture reaches 90 % of the swing and stays there to the end of the window
  let captured_rise = 0
  let captured_fall = 0
  if peak_rise > high and end_rise > high
    let captured_rise = 1
  end
  if peak_fall < low and end_fall < low
    let captured_fall = 1
  end
  if peak_rise > high and end_rise <= high
    let fallbacks = fallbacks + 1
  end
  if peak_fall < low and end_fall >= low
    let fallbacks = fallbacks + 1
  end

  if captured_rise
    meas tran cq_rise trig v(clk) val=0.6 rise=2 targ v(qrise) val=0.6 rise=1
    let cq_rise_ps = cq_rise * 1e12
    if trials = 0
      let relaxed_rise = cq_rise_ps
    end
    if miss_rise = 0
      let last_rise = $s
      let last_rise_cq = cq_rise_ps
      if cq_rise_ps <= 1.1 * relaxed_rise
        let settled_rise = $s
      end
    end
    set rise_text = "$&cq_rise_ps"
  else
    if miss_rise = 0
      let miss_rise = $s
    end
    set rise_text = "none"
  end

  if captured_fall
    meas tran cq_fall trig v(clk) val=0.6 rise=2 targ v(qfall) val=0.6 fall=1
    let cq_fall_ps = cq_fall * 1e12
    if trials = 0
      let relaxed_fall = cq_fall_ps
    end
    if miss_fall = 0
      let last_fall = $s
      let last_fall_cq = cq_fall_ps
      if cq_fall_ps <= 1.1 * relaxed_fall
        let settled_fall = $s
      end
    end
    set fall_text = "$&cq_fall_ps"
  else
    if miss_fall = 0
      let miss_fall = $s
    end
    set fall_text = "none"
  end

  echo "setup $s ps: rise_cq_ps = $rise_text fall_cq_ps = $fall_text q_rise_end_v = $&end_rise q_fall_end_v = $&end_fall"
  let trials = trials + 1
  destroy all
end

if relaxed_rise <= 0 or relaxed_fall <= 0
  echo "error: review_ff_settling does not capture at the relaxed setup"
  quit 1
end
if miss_rise = 0 or miss_fall = 0
  echo "error: review_ff_settling captures at every setup of the list"
  quit 1
end

let pushout_rise = last_rise_cq - relaxed_rise
let pushout_fall = last_fall_cq - relaxed_fall
echo "rise_relaxed_cq_ps = $&relaxed_rise"
echo "rise_settled_setup_ps = $&settled_rise"
echo "rise_last_capture_setup_ps = $&last_rise"
echo "rise_last_capture_cq_ps = $&last_rise_cq"
echo "rise_pushout_ps = $&pushout_rise"
echo "rise_miss_setup_ps = $&miss_rise"
echo "fall_relaxed_cq_ps = $&relaxed_fall"
echo "fall_settled_setup_ps = $&settled_fall"
echo "fall_last_capture_setup_ps = $&last_fall"
echo "fall_last_capture_cq_ps = $&last_fall_cq"
echo "fall_pushout_ps = $&pushout_fall"
echo "fall_miss_setup_ps = $&miss_fall"
echo "q_fallbacks = $&fallbacks"
.endc

.end
