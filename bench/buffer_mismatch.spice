* Buffer offset over mismatch
.include header.spice
.include cells.spice
.options method=trap
.param fring=550e6 per={1/fring} rring=2.5k cring={150f-cin_added}
.param tedge={0.26*per}

* Scale the doubler bench's overshooting source to the ring node's swing, which
* the run gives as the parameter swing (low to high, the node's top at vdd).
* The run also gives cin_added, the buffer's input capacitance beyond the first
* buffer's, which the re-centred ring absorbs, so the node keeps its swing.
.param mid={vdd-swing/2} slo={mid-0.74*swing} shi={mid+0.74*swing}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}
vperiod period 0 {per}

* ring taps, X leading Y by a quarter period
vxp sxp 0 pulse({slo} {shi} 0 {tedge} {tedge} {per/2-tedge} {per})
vxn sxn 0 pulse({shi} {slo} 0 {tedge} {tedge} {per/2-tedge} {per})
vyp syp 0 pulse({slo} {shi} {per/4} {tedge} {tedge} {per/2-tedge} {per})
vyn syn 0 pulse({shi} {slo} {per/4} {tedge} {tedge} {per/2-tedge} {per})

* ring nodes
rxp sxp xp {rring}
cxp xp vss {cring}
rxn sxn xn {rring}
cxn xn vss {cring}
ryp syp yp {rring}
cyp yp vss {cring}
ryn syn yn {rring}
cyn yn vss {cring}

* Sense the charge that the X buffer's true input draws from its ring node
vsense xp xp_in 0

* tail bias from the ring's own bias cell near its hold voltage
vctrl vctrl 0 0.53
xbias vctrl vbn_ring vbp_ring vbn vdd vss vco_bias

* trim code 8 through kit buffers
vlo lo 0 0
vhi hi 0 {vdd}
xcode0 t0 lo vdd vss sg13g2_buf_1
xcode1 t1 lo vdd vss sg13g2_buf_1
xcode2 t2 lo vdd vss sg13g2_buf_1
xcode3 t3 hi vdd vss sg13g2_buf_1

* buffers as in the vco, with the doubler and its loads
xbufx xp_in xn t0 t1 t2 t3 vbn x xb vdd vss vco_buffer
xbufy yp yn vss vss vss vdd vbn y yb vdd vss vco_buffer
xdoubler x xb y yb clk2x clk1x vdd vss vco_doubler
xwire_x x vss cparasitic C=4f
xwire_xb xb vss cparasitic C=4f
xwire_y y vss cparasitic C=4f
xwire_yb yb vss cparasitic C=4f
xdrv clk2x_load clk2x vdd vss sg13g2_inv_4
xdiv clk1x_load clk1x vdd vss sg13g2_inv_1
cdiv clk1x vss 3f

.tran 2p {6.6*per}

.control
run

* Measure over the last two ring periods
let h = v(half)[0]
let start = 4.1*v(period)[0]
let ring = v(period)[0]
meas tran x_r when v(x)=$&h rise=1 td=$&start
meas tran x_f when v(x)=$&h fall=1 td=$&x_r
meas tran x_r2 when v(x)=$&h rise=1 td=$&x_f
meas tran xb_f when v(xb)=$&h fall=1 td=$&start
meas tran xb_r when v(xb)=$&h rise=1 td=$&xb_f
meas tran xb_f2 when v(xb)=$&h fall=1 td=$&xb_r
meas tran y_r when v(y)=$&h rise=1 td=$&start
meas tran y_f when v(y)=$&h fall=1 td=$&y_r
meas tran y_r2 when v(y)=$&h rise=1 td=$&y_f
meas tran yb_f when v(yb)=$&h fall=1 td=$&start
meas tran yb_r when v(yb)=$&h rise=1 td=$&yb_f
meas tran yb_f2 when v(yb)=$&h fall=1 td=$&yb_r

* Take the input charge over the half period in which the tap rises
let t_low = 5*ring
let t_high = 5.5*ring
meas tran tap_low find v(xp) at=$&t_low
meas tran tap_high find v(xp) at=$&t_high
meas tran q_in integ i(vsense) from=$&t_low to=$&t_high

* duty of each output at vdd/2, and of each pair as the doubler sees it
let x_duty_pct = 100*(x_f - x_r)/(x_r2 - x_r)
let xb_duty_pct = 100*(xb_f2 - xb_r)/(xb_f2 - xb_f)
let y_duty_pct = 100*(y_f - y_r)/(y_r2 - y_r)
let yb_duty_pct = 100*(yb_f2 - yb_r)/(yb_f2 - yb_f)
let x_pair_duty_pct = (x_duty_pct + 100 - xb_duty_pct)/2
let y_pair_duty_pct = (y_duty_pct + 100 - yb_duty_pct)/2
let tap_swing_v = tap_high - tap_low
let cin_ff = 1e15*q_in/tap_swing_v
let period_ps = 1e12*ring

echo "x_duty_pct = $&x_duty_pct"
echo "xb_duty_pct = $&xb_duty_pct"
echo "y_duty_pct = $&y_duty_pct"
echo "yb_duty_pct = $&yb_duty_pct"
echo "x_pair_duty_pct = $&x_pair_duty_pct"
echo "y_pair_duty_pct = $&y_pair_duty_pct"
echo "tap_swing_v = $&tap_swing_v"
echo "cin_ff = $&cin_ff"
echo "period_ps = $&period_ps"
.endc
.end
