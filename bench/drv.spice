* Output driver into the bump-and-line load
.include header.spice
.include cells.spice
.include load.spice

.param period=909.09p vddo_scale=1

* Supplies
vdd vdd 0 {vdd}
vddo vddo 0 {vdd*vddo_scale}

* Stand-in for clk2x
vclock source 0 pulse(0 {vdd} 0 50p 50p {period/2-50p} {period})
xsource1 source1 source vdd 0 sg13g2_buf_1
xsource2 in source1 vdd 0 sg13g2_buf_2

* Driver and load
xdrv in out vddo 0 drv
xload out 0 bump_line_load

.options method=trap
.control
compose scales values 1 1.05 0.95
let k = 0
foreach label equal above below
  let scale = scales[k]
  alterparam vddo_scale = $&scale
  reset
  echo "case $label: vddo = $&scale x vdd"

  * Cap the step at 2 ps because the usual 18 ps moves the 10-90 % times by up to 4 ps
  tran 18.18p 12.73n 0 2p

  * Measure after seven cycles
  let half = v(vdd)[0] / 2
  let supply = v(vddo)[0]
  let low = 0.1 * supply
  let high = 0.9 * supply
  let mid = 0.5 * supply
  meas tran t_rise_$label trig v(out) val=$&low rise=8 targ v(out) val=$&high rise=8
  meas tran t_fall_$label trig v(out) val=$&high fall=8 targ v(out) val=$&low fall=8
  meas tran t_delay_rise_$label trig v(in) val=$&half rise=8 targ v(out) val=$&mid rise=8
  meas tran t_delay_fall_$label trig v(in) val=$&half fall=8 targ v(out) val=$&mid fall=8
  meas tran t_high_in_$label trig v(in) val=$&half rise=8 targ v(in) val=$&half fall=8
  meas tran t_high_out_$label trig v(out) val=$&mid rise=8 targ v(out) val=$&mid fall=8
  meas tran i_vddo_$label avg i(vddo) from=5.4545n to=12.7273n

  * Report in ps, percent and mW
  let rise_ps = t_rise_$label * 1e12
  let fall_ps = t_fall_$label * 1e12
  let edge_difference_ps = rise_ps - fall_ps
  let delay_ps = (t_delay_rise_$label + t_delay_fall_$label) * 0.5e12
  let duty_in_pct = 100 * t_high_in_$label / 909.09p
  let duty_out_pct = 100 * t_high_out_$label / 909.09p
  let vddo_ma = -1e3 * i_vddo_$label
  let vddo_mw = vddo_ma * supply
  echo "rise_ps_$label = $&rise_ps"
  echo "fall_ps_$label = $&fall_ps"
  echo "edge_difference_ps_$label = $&edge_difference_ps"
  echo "delay_ps_$label = $&delay_ps"
  echo "duty_in_pct_$label = $&duty_in_pct"
  echo "duty_out_pct_$label = $&duty_out_pct"
  echo "vddo_ma_$label = $&vddo_ma"
  echo "vddo_mw_$label = $&vddo_mw"
  let k = k + 1
end
.endc
.end
