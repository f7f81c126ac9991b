* Band switching bench

.include header.spice
.include cells.spice
.include load.spice
.options method=trap

* staircase 0 4 2 3 4 6 5 7 1, one step every tstep; stair=0 holds the code at b0 b1 b2 instead
.param tstep=85n tedge=100p
.param stair=1 b0=0 b1=0 b2=0 vcv=0.55

* supplies, the IP's own pins apart from the bench cells
vdd vdd 0 pwl(0 0 1n {vdd})
vddo vddo 0 pwl(0 0 1n {vdd})
vbench vbench 0 {vdd}
vpump vdd_pump 0 {vdd}

* hold voltage from the pump's own divider, on a supply of its own
vhold src_hold 0 {vdd}
xbufhold vc_hold src_hold vdd_pump 0 sg13g2_buf_1
vup up 0 0
vdn dn 0 0
xcp up dn vc_hold vctrl_hold vdd_pump 0 cp
xlpf vctrl_hold 0 lpf

* control voltage, set to the hold voltage before the transient
vctrl vctrl 0 {vcv}

* band code through kit buffers; the staircase source is zero when stair=0
vstair0 stair0 0 pwl(0 0
+ {1*tstep} 0 {1*tstep+tedge} 0
+ {2*tstep} 0 {2*tstep+tedge} 0
+ {3*tstep} 0 {3*tstep+tedge} {stair*vdd}
+ {4*tstep} {stair*vdd} {4*tstep+tedge} 0
+ {6*tstep} 0 {6*tstep+tedge} {stair*vdd}
+ {8*tstep} {stair*vdd} {8*tstep+tedge} {stair*vdd})
vstair1 stair1 0 pwl(0 0
+ {2*tstep} 0 {2*tstep+tedge} {stair*vdd}
+ {4*tstep} {stair*vdd} {4*tstep+tedge} 0
+ {5*tstep} 0 {5*tstep+tedge} {stair*vdd}
+ {6*tstep} {stair*vdd} {6*tstep+tedge} 0
+ {7*tstep} 0 {7*tstep+tedge} {stair*vdd}
+ {8*tstep} {stair*vdd} {8*tstep+tedge} 0)
vstair2 stair2 0 pwl(0 0
+ {1*tstep} 0 {1*tstep+tedge} {stair*vdd}
+ {2*tstep} {stair*vdd} {2*tstep+tedge} 0
+ {4*tstep} 0 {4*tstep+tedge} {stair*vdd}
+ {8*tstep} {stair*vdd} {8*tstep+tedge} 0)
vfix0 b0src stair0 {b0*vdd}
vfix1 b1src stair1 {b1*vdd}
vfix2 b2src stair2 {b2*vdd}
xbufb0 band0 b0src vbench 0 sg13g2_buf_1
xbufb1 band1 b1src vbench 0 sg13g2_buf_1
xbufb2 band2 b2src vbench 0 sg13g2_buf_1

* trim code 8 and divide by 11 through kit buffers
vcodelow codelow 0 0
vcodehigh codehigh 0 {vdd}
xbuflow code_low codelow vbench 0 sg13g2_buf_1
xbufhigh code_high codehigh vbench 0 sg13g2_buf_1

xvco vctrl band0 band1 band2 code_low code_low code_low code_high clk2x clk1x vdd 0 vco

* divider on clk1x, output driver and its bump-and-line load on clk2x
xdiv clk1x code_low code_high fb vdd 0 div
xfbload fbq fbqn fb fbqn vdd vdd 0 sg13g2_dfrbp_1
xdrv clk2x clk_out vddo 0 drv
xpad clk_out 0 bump_line_load
xwclk2x clk2x 0 cparasitic C=12f
xwclk1x clk1x 0 cparasitic C=6f

.control
set tstep = 85e-9
set tsettle = 50e-9
set tstop = 765e-9
set tpowerup = 85e-9
set nrise = 9
let vmid = @vbench[dc]/2
set vmid = "$&vmid"
compose sequence values 0 4 2 3 4 6 5 7 1
let fpowerup = vector(8)

* Each transient opens a plot of its own, so measure there and carry the results
* back to the const plot, where the tables are kept.

* hold voltage
op
let vholdnow = v(vctrl_hold)
set vnow = "$&vholdnow"
setplot const
destroy all
echo "vctrl_hold_v = $vnow"
alterparam vcv = $vnow

* every band from power-up, each in a transient of its own
alterparam stair = 0
let b = 0
while b < 8
  let bit0 = b - 2*floor(b/2)
  let bit1 = floor(b/2) - 2*floor(b/4)
  let bit2 = floor(b/4)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  reset
  tran 20p $tpowerup 0 20p
  meas tran ta when v(clk1x)=$vmid rise=1 td=$tsettle
  meas tran tb when v(clk1x)=$vmid rise=$nrise td=$tsettle
  let f = ($nrise - 1)/(tb - ta)/1e6
  set fnow = "$&f"
  setplot const
  destroy all
  let fpowerup[b] = $fnow
  echo "band $&b from power-up: $fnow MHz"
  let b = b + 1
end

* staircase in one transient, each step timed after the settling time
alterparam stair = 1
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
reset
tran 20p $tstop 0 20p
let fs = vector(9)
let k = 0
while k < 9
  let tstart = k*$tstep + $tsettle
  meas tran ta when v(clk1x)=$vmid rise=1 td=$&tstart
  meas tran tb when v(clk1x)=$vmid rise=$nrise td=$&tstart
  let fs[k] = ($nrise - 1)/(tb - ta)/1e6
  let k = k + 1
end
set stairplot = $curplot
setplot const
let fstair = {$stairplot}.fs
destroy $stairplot

* each step against its band from power-up
let worst = 0
let k = 0
while k < 9
  let band = sequence[k]
  let fa = fstair[k]
  let fb = fpowerup[band]
  let diff = 100*(fa - fb)/fb
  echo "step $&k, band $&band: $&fa MHz in the staircase, $&fb MHz from power-up, $&diff %"
  echo "staircase_mhz_$&k = $&fa"
  echo "difference_pct_$&k = $&diff"
  if abs(diff) > worst
    let worst = abs(diff)
  end
  let k = k + 1
end
let b = 0
while b < 8
  let fb = fpowerup[b]
  echo "powerup_mhz_$&b = $&fb"
  let b = b + 1
end
echo "max_difference_pct = $&worst"
.endc

.end
