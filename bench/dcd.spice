* Duty-cycle detector at the driver output
.include header.spice
.include cells.spice
.include load.spice

.param period=909.09p duty=0.5 skew=0 strobe=200n

* Supplies
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}

* Clock at a set duty cycle, through a kit buffer on vddo
vclock source 0 pulse(0 {vdd} 0 50p 50p {duty*period-50p-skew} {period})
xclock clk_out source vddo 0 sg13g2_buf_16
xload clk_out 0 bump_line_load

* Strobe from the logic
vstrobe strobe_source 0 pulse(0 {vdd} {strobe} 50p 50p 10n 20n)
xstrobe comp_clk strobe_source vdd 0 sg13g2_buf_1

xdcd clk_out comp_clk comp_out vdd vddo 0 dcd

* Start the clock filter near its final value to save settling time
.ic v(xdcd.avg_mid)={duty*vdd} v(xdcd.avg)={duty*vdd}

.options method=trap
.control
let half = 0
let supply = 0
let skew_value = 0
compose duties values 0.490 0.500 0.504 0.508 0.520
let k = 0
let low = 0.500
let high = 0.508
let duty_low = 0
let duty_high = 0
let input_low = 0
let input_high = 0
let step = 0
let target = 0

* Calibrate the buffer skew at 50 %
echo "calibrating the clock buffer"
alterparam duty = 0.5
reset
tran 18.18p 30n
let half = v(vdd)[0] / 2
let supply = v(vddo)[0]
meas tran calibration_average avg v(clk_out) from=10.909n to=29.091n
let skew_value = (calibration_average / supply - 0.5) * 909.09p
alterparam skew = $&skew_value
let skew_ps = skew_value * 1e12
echo "buffer_skew_ps = $&skew_ps"

* Read the decision at five duty cycles
foreach label 49p0 50p0 50p4 50p8 52p0
  let target = duties[k]
  alterparam duty = $&target
  reset
  echo "duty $label"
  tran 18.18p 250n
  meas tran average_$label avg v(clk_out) from=180n to=198.18n
  meas tran first_$label find v(comp_out) at=210n
  meas tran second_$label find v(comp_out) at=230n
  meas tran third_$label find v(comp_out) at=250n
  let duty_pct = 100 * average_$label / supply
  let decision = third_$label gt half
  let strobes_high = (first_$label gt half) + (second_$label gt half) + (third_$label gt half)
  echo "duty_pct_$label = $&duty_pct"
  echo "comp_out_$label = $&decision"
  echo "strobes_high_$label = $&strobes_high"
  if k = 2
    meas tran reference_level avg v(xdcd.ref) from=180n to=198.18n
    meas tran ripple pp v(xdcd.avg) from=195.45n to=199.99n
    let input_difference = v(xdcd.avg) - v(xdcd.ref)
    meas tran kick_range pp input_difference from=199.99n to=219.99n
    meas tran input_range pp input_difference from=195.45n to=199.99n
    let reference_pct = 100 * reference_level / supply
    let ripple_mv = 1e3 * ripple
    let kickback_mv = 1e3 * (kick_range - input_range)
    echo "reference_pct = $&reference_pct"
    echo "ripple_mv = $&ripple_mv"
    echo "kickback_mv = $&kickback_mv"
  end
  let k = k + 1
end

* Bisect the duty cycle for the threshold, six steps
while step < 6
  let target = (low + high) / 2
  alterparam duty = $&target
  reset
  echo "search step $&step at duty $&target"
  tran 18.18p 212n
  meas tran search_average avg v(clk_out) from=180n to=198.18n
  let input_difference = v(xdcd.avg) - v(xdcd.ref)
  meas tran search_input avg input_difference from=195.45n to=199.99n
  meas tran search_out find v(comp_out) at=212n
  if search_out gt half
    let high = target
    let duty_high = search_average
    let input_high = search_input
  else
    let low = target
    let duty_low = search_average
    let input_low = search_input
  end
  let step = step + 1
end
let threshold_pct = 50 * (duty_low + duty_high) / supply
let offset_mv = 500 * (input_low + input_high)
echo "threshold_pct = $&threshold_pct"
echo "offset_mv = $&offset_mv"
.endc
.end
