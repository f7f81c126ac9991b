* Quadrature buffers and doubler
.include header.spice
.include cells.spice
.options method=trap
.param fring=550e6 per={1/fring} rring=2.5k cring=150f
.param slo={vdd-0.62} shi={vdd+0.12} tedge={0.26*per}

* The source overshoots both ends because the ring node's RC rounds it to
* about vdd down to vdd - 0.5 V at 550 MHz.

* supplies
vdd vdd 0 {vdd}
vddx vddx 0 {vdd}
vddy vddy 0 {vdd}
vddd vddd 0 {vdd}

* Expose the threshold and the period to the control block as node voltages
vhalf half 0 {vdd/2}
vperiod period 0 {per}

* ring taps, X leading Y by a quarter period
vxp sxp 0 pulse({slo} {shi} 0 {tedge} {tedge} {per/2-tedge} {per})
vxn sxn 0 pulse({shi} {slo} 0 {tedge} {tedge} {per/2-tedge} {per})
vyp syp 0 pulse({slo} {shi} {per/4} {tedge} {tedge} {per/2-tedge} {per})
vyn syn 0 pulse({shi} {slo} {per/4} {tedge} {tedge} {per/2-tedge} {per})

* Take the tail bias from the ring's own bias cell near its hold voltage, because
* the trim step follows the buffer current and that current follows the ring.
vctrl vctrl 0 0.53
xbias vctrl vbn_ring vbp_ring vbn vdd vss vco_bias
vss vss 0 0

* ring node: output resistance and node capacitance
.subckt ring_node sp sn p n vss
rp sp p {rring}
cp p vss {cring}
rn sn n {rring}
cn n vss {cring}
.ends

* trim code through kit buffers
.subckt trim_code b0 b1 b2 b3 t0 t1 t2 t3 vdd vss
x0 t0 b0 vdd vss sg13g2_buf_1
x1 t1 b1 vdd vss sg13g2_buf_1
x2 t2 b2 vdd vss sg13g2_buf_1
x3 t3 b3 vdd vss sg13g2_buf_1
.ends

* one quadrature path: two buffers, doubler and the next stages
.subckt channel sxp sxn syp syn xp xn yp yn vbn t0 t1 t2 t3 x xb y yb clk2x clk1x vddx vddy vddd vdd vss
xnx sxp sxn xp xn vss ring_node
xny syp syn yp yn vss ring_node
xbx xp xn t0 t1 t2 t3 vbn x xb vddx vss vco_buffer
xby yp yn vss vss vss vddy vbn y yb vddy vss vco_buffer
xdbl x xb y yb clk2x clk1x vddd vss vco_doubler
xdrv clk2x_load clk2x vdd vss sg13g2_inv_4
xdiv clk1x_load clk1x vdd vss sg13g2_inv_1
cdiv clk1x vss 3f
.ends

* codes 8 (measured path), 7, 9, 0, 1, 14 and 15
vlo lo 0 0
vhi hi 0 {vdd}
xcode8 lo lo lo hi a0 a1 a2 a3 vdd vss trim_code
xcode7 hi hi hi lo b0 b1 b2 b3 vdd vss trim_code
xcode9 hi lo lo hi c0 c1 c2 c3 vdd vss trim_code
xcode0 lo lo lo lo d0 d1 d2 d3 vdd vss trim_code
xcode15 hi hi hi hi e0 e1 e2 e3 vdd vss trim_code
xcode1 hi lo lo lo f0 f1 f2 f3 vdd vss trim_code
xcode14 lo hi hi hi g0 g1 g2 g3 vdd vss trim_code

xpath8 sxp sxn syp syn xp xn yp yn vbn a0 a1 a2 a3 x xb y yb clk2x clk1x vddx vddy vddd vdd vss channel
xpath7 sxp sxn syp syn xp7 xn7 yp7 yn7 vbn b0 b1 b2 b3 x7 xb7 y7 yb7 clk2x7 clk1x7 vdd vdd vdd vdd vss channel
xpath9 sxp sxn syp syn xp9 xn9 yp9 yn9 vbn c0 c1 c2 c3 x9 xb9 y9 yb9 clk2x9 clk1x9 vdd vdd vdd vdd vss channel
xpath0 sxp sxn syp syn xp0 xn0 yp0 yn0 vbn d0 d1 d2 d3 x0 xb0 y0 yb0 clk2x0 clk1x0 vdd vdd vdd vdd vss channel
xpath15 sxp sxn syp syn xp15 xn15 yp15 yn15 vbn e0 e1 e2 e3 x15 xb15 y15 yb15 clk2x15 clk1x15 vdd vdd vdd vdd vss channel
xpath1 sxp sxn syp syn xp1 xn1 yp1 yn1 vbn f0 f1 f2 f3 x1 xb1 y1 yb1 clk2x1 clk1x1 vdd vdd vdd vdd vss channel
xpath14 sxp sxn syp syn xp14 xn14 yp14 yn14 vbn g0 g1 g2 g3 x14 xb14 y14 yb14 clk2x14 clk1x14 vdd vdd vdd vdd vss channel

* differential taps for the crossing measures
edx dx 0 xp xn 1
edy dy 0 yp yn 1

* Step finer than usual, because the figures are delay differences of a picosecond
.tran 2p {8.6*per}

.control
run

* find the tap crossings in the last two ring periods
let h = v(half)[0]
let start = 6.1*v(period)[0]
meas tran tap_xr when v(dx)=0 rise=1 td=$&start
meas tran tap_yr when v(dy)=0 rise=1 td=$&tap_xr
meas tran tap_xf when v(dx)=0 fall=1 td=$&tap_yr
meas tran tap_yf when v(dy)=0 fall=1 td=$&tap_xf
meas tran tap_xr2 when v(dx)=0 rise=1 td=$&tap_yf

* doubler inputs
meas tran x_r when v(x)=$&h rise=1 td=$&tap_xr
meas tran xb_f when v(xb)=$&h fall=1 td=$&tap_xr
meas tran x_f when v(x)=$&h fall=1 td=$&tap_xf
meas tran xb_r when v(xb)=$&h rise=1 td=$&tap_xf
meas tran y_r when v(y)=$&h rise=1 td=$&tap_yr
meas tran yb_f when v(yb)=$&h fall=1 td=$&tap_yr
meas tran y_f when v(y)=$&h fall=1 td=$&tap_yf
meas tran yb_r when v(yb)=$&h rise=1 td=$&tap_yf
meas tran x_r2 when v(x)=$&h rise=1 td=$&tap_xr2
meas tran y_r2 when v(y)=$&h rise=1 td=$&tap_yf
meas tran xb_f2 when v(xb)=$&h fall=1 td=$&tap_xr2

* clk2x edge caused by each tap transition
* Search each from its doubler input, not from the tap, because the tap-to-clk2x delay can
* exceed half a ring period (ss, -40 C) and a search from the tap then finds the edge before.
let from_xr = min(x_r, xb_f)
let from_yr = min(y_r, yb_f)
let from_xf = min(x_f, xb_r)
let from_yf = min(y_f, yb_r)
let from_xr2 = min(x_r2, xb_f2)
meas tran out_xr when v(clk2x)=$&h rise=1 td=$&from_xr
meas tran out_yr when v(clk2x)=$&h fall=1 td=$&from_yr
meas tran out_xf when v(clk2x)=$&h rise=1 td=$&from_xf
meas tran out_yf when v(clk2x)=$&h fall=1 td=$&from_yf
meas tran out_xr2 when v(clk2x)=$&h rise=1 td=$&from_xr2

* X edges of clk2x at each trim code, each searched from its own buffer output
meas tran x7_r when v(x7)=$&h rise=1 td=$&tap_xr
meas tran x7_f when v(x7)=$&h fall=1 td=$&tap_xf
meas tran x9_r when v(x9)=$&h rise=1 td=$&tap_xr
meas tran x9_f when v(x9)=$&h fall=1 td=$&tap_xf
meas tran x0_r when v(x0)=$&h rise=1 td=$&tap_xr
meas tran x0_f when v(x0)=$&h fall=1 td=$&tap_xf
meas tran x15_r when v(x15)=$&h rise=1 td=$&tap_xr
meas tran x15_f when v(x15)=$&h fall=1 td=$&tap_xf
meas tran x1_r when v(x1)=$&h rise=1 td=$&tap_xr
meas tran x1_f when v(x1)=$&h fall=1 td=$&tap_xf
meas tran x14_r when v(x14)=$&h rise=1 td=$&tap_xr
meas tran x14_f when v(x14)=$&h fall=1 td=$&tap_xf
meas tran c7_r when v(clk2x7)=$&h rise=1 td=$&x7_r
meas tran c7_f when v(clk2x7)=$&h rise=1 td=$&x7_f
meas tran c9_r when v(clk2x9)=$&h rise=1 td=$&x9_r
meas tran c9_f when v(clk2x9)=$&h rise=1 td=$&x9_f
meas tran c0_r when v(clk2x0)=$&h rise=1 td=$&x0_r
meas tran c0_f when v(clk2x0)=$&h rise=1 td=$&x0_f
meas tran c15_r when v(clk2x15)=$&h rise=1 td=$&x15_r
meas tran c15_f when v(clk2x15)=$&h rise=1 td=$&x15_f
meas tran c1_r when v(clk2x1)=$&h rise=1 td=$&x1_r
meas tran c1_f when v(clk2x1)=$&h rise=1 td=$&x1_f
meas tran c14_r when v(clk2x14)=$&h rise=1 td=$&x14_r
meas tran c14_f when v(clk2x14)=$&h rise=1 td=$&x14_f

* supply currents over one ring period
meas tran ix avg i(vddx) from=$&tap_xr to=$&tap_xr2
meas tran iy avg i(vddy) from=$&tap_xr to=$&tap_xr2
meas tran id avg i(vddd) from=$&tap_xr to=$&tap_xr2
meas tran tap_max max v(xp) from=$&tap_xr to=$&tap_xr2
meas tran tap_min min v(xp) from=$&tap_xr to=$&tap_xr2
meas tran vbn_v avg v(vbn) from=$&tap_xr to=$&tap_xr2

* path delays from the doubler inputs and from the ring taps
let ps = 1e12
let delay_x_rise_ps = (out_xr - (x_r + xb_f)/2)*ps
let delay_y_rise_ps = (out_yr - (y_r + yb_f)/2)*ps
let delay_x_fall_ps = (out_xf - (x_f + xb_r)/2)*ps
let delay_y_fall_ps = (out_yf - (y_f + yb_r)/2)*ps
let dmax = max(max(delay_x_rise_ps, delay_y_rise_ps), max(delay_x_fall_ps, delay_y_fall_ps))
let dmin = min(min(delay_x_rise_ps, delay_y_rise_ps), min(delay_x_fall_ps, delay_y_fall_ps))
let delay_spread_ps = dmax - dmin
let path_x_rise_ps = (out_xr - tap_xr)*ps
let path_y_rise_ps = (out_yr - tap_yr)*ps
let path_x_fall_ps = (out_xf - tap_xf)*ps
let path_y_fall_ps = (out_yf - tap_yf)*ps
let pmax = max(max(path_x_rise_ps, path_y_rise_ps), max(path_x_fall_ps, path_y_fall_ps))
let pmin = min(min(path_x_rise_ps, path_y_rise_ps), min(path_x_fall_ps, path_y_fall_ps))
let path_spread_ps = pmax - pmin

* clk2x duty of the even and odd cycles
let duty_even_pct = 100*(out_yr - out_xr)/(out_xf - out_xr)
let duty_odd_pct = 100*(out_yf - out_xf)/(out_xr2 - out_xf)

* buffer duty, single-ended and as the doubler sees the pair
let ring = tap_xr2 - tap_xr
let x_duty_pct = 100*(x_f - x_r)/(x_r2 - x_r)
let y_duty_pct = 100*(y_f - y_r)/(y_r2 - y_r)
let x_pair_duty_pct = 100*((x_f + xb_r)/2 - (x_r + xb_f)/2)/ring
let y_pair_duty_pct = 100*((y_f + yb_r)/2 - (y_r + yb_f)/2)/ring

* X edge delay at each code and the trim step
let edge8_ps = ((out_xr - tap_xr) + (out_xf - tap_xf))/2*ps
let edge7_ps = ((c7_r - tap_xr) + (c7_f - tap_xf))/2*ps
let edge9_ps = ((c9_r - tap_xr) + (c9_f - tap_xf))/2*ps
let edge0_ps = ((c0_r - tap_xr) + (c0_f - tap_xf))/2*ps
let edge15_ps = ((c15_r - tap_xr) + (c15_f - tap_xf))/2*ps
let edge1_ps = ((c1_r - tap_xr) + (c1_f - tap_xf))/2*ps
let edge14_ps = ((c14_r - tap_xr) + (c14_f - tap_xf))/2*ps
let step_down_ps = edge7_ps - edge8_ps
let step_up_ps = edge8_ps - edge9_ps
let step_mean_ps = (edge0_ps - edge15_ps)/15
let step_first_ps = edge0_ps - edge1_ps
let step_last_ps = edge14_ps - edge15_ps
let half_out = ring/2*ps
let step_up_pct = 100*step_up_ps/half_out
let step_down_pct = 100*step_down_ps/half_out
let step_first_pct = 100*step_first_ps/half_out
let step_last_pct = 100*step_last_ps/half_out
let range_low_pct = 100*(edge0_ps - edge8_ps)/half_out
let range_high_pct = 100*(edge8_ps - edge15_ps)/half_out

* currents in uA
let buffer_x_ua = -ix*1e6
let buffer_y_ua = -iy*1e6
let doubler_ua = -id*1e6

echo "delay_x_rise_ps = $&delay_x_rise_ps"
echo "delay_x_fall_ps = $&delay_x_fall_ps"
echo "delay_y_rise_ps = $&delay_y_rise_ps"
echo "delay_y_fall_ps = $&delay_y_fall_ps"
echo "delay_spread_ps = $&delay_spread_ps"
echo "path_x_rise_ps = $&path_x_rise_ps"
echo "path_x_fall_ps = $&path_x_fall_ps"
echo "path_y_rise_ps = $&path_y_rise_ps"
echo "path_y_fall_ps = $&path_y_fall_ps"
echo "path_spread_ps = $&path_spread_ps"
echo "duty_even_pct = $&duty_even_pct"
echo "duty_odd_pct = $&duty_odd_pct"
echo "x_duty_pct = $&x_duty_pct"
echo "y_duty_pct = $&y_duty_pct"
echo "x_pair_duty_pct = $&x_pair_duty_pct"
echo "y_pair_duty_pct = $&y_pair_duty_pct"
echo "edge0_ps = $&edge0_ps"
echo "edge7_ps = $&edge7_ps"
echo "edge8_ps = $&edge8_ps"
echo "edge9_ps = $&edge9_ps"
echo "edge15_ps = $&edge15_ps"
echo "step_down_ps = $&step_down_ps"
echo "step_up_ps = $&step_up_ps"
echo "step_mean_ps = $&step_mean_ps"
echo "step_first_ps = $&step_first_ps"
echo "step_last_ps = $&step_last_ps"
echo "step_up_pct = $&step_up_pct"
echo "step_down_pct = $&step_down_pct"
echo "step_first_pct = $&step_first_pct"
echo "step_last_pct = $&step_last_pct"
echo "range_low_pct = $&range_low_pct"
echo "range_high_pct = $&range_high_pct"
echo "buffer_x_ua = $&buffer_x_ua"
echo "buffer_y_ua = $&buffer_y_ua"
echo "doubler_ua = $&doubler_ua"
echo "tap_low_v = $&tap_min"
echo "tap_high_v = $&tap_max"
echo "vbn_v = $&vbn_v"
.endc
.end
