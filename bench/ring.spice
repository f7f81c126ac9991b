* Ring tuning bench

.include header.spice
.include cells.spice
.include load.spice
.options method=trap

.param b0=0 b1=0 b2=0 vcv=0.55

* supplies, the vco on its own source for power
vvco vdd_vco 0 {vdd}
vbench vbench 0 {vdd}

* Power the divider up from zero, since its dynamic nodes have no clean operating point.
vdiv vddiv 0 pwl(0 0 1n {vdd})

* control voltage through the filter's series resistance and shunt capacitor
vcsrc vcsrc 0 {vcv}
rsrc vcsrc vctrl 1k
cshunt vctrl 0 0.2p

* band code through kit buffers
vb0 b0src 0 {b0*vdd}
vb1 b1src 0 {b1*vdd}
vb2 b2src 0 {b2*vdd}
xbufb0 band0 b0src vbench 0 sg13g2_buf_1
xbufb1 band1 b1src vbench 0 sg13g2_buf_1
xbufb2 band2 b2src vbench 0 sg13g2_buf_1

* trim code 8 through kit buffers
vtrimlow trimlow 0 0
vtrimhigh trimhigh 0 {vdd}
xbuft0 trim0 trimlow vbench 0 sg13g2_buf_1
xbuft1 trim1 trimlow vbench 0 sg13g2_buf_1
xbuft2 trim2 trimlow vbench 0 sg13g2_buf_1
xbuft3 trim3 trimhigh vbench 0 sg13g2_buf_1

xvco vctrl band0 band1 band2 trim0 trim1 trim2 trim3 clk2x clk1x vdd_vco 0 vco

* divider at 11 on clk1x, output driver and its load on clk2x
xbufn0 nsel0 trimlow vbench 0 sg13g2_buf_1
xbufn1 nsel1 trimhigh vbench 0 sg13g2_buf_1
xdiv clk1x nsel0 nsel1 fb vddiv 0 div
xfbload fbq fbqn fb fbqn vddiv vddiv 0 sg13g2_dfrbp_1
xdrv clk2x clk_out vbench 0 drv
xpad clk_out 0 bump_line_load

* Start the ring from a split state, since the balanced operating point can rest for
* several nanoseconds before it departs.
.ic v(xvco.x_p)={vdd} v(xvco.x_n)={vdd-0.5}

.control
set tstop = 20n
set tsettle = 7n
let vsup = @vvco[dc]
let nv = 6
let vwin = vector(6)
let vwin[0] = 0.3
let vwin[1] = 0.4
let vwin[2] = 0.5
let vwin[3] = 0.6
let vwin[4] = 0.7
let vwin[5] = vsup - 0.4
let ftab = vector(48)
let ptab = vector(48)

* Each transient opens a plot of its own, so measure there, carry the results
* back through shell variables and do the bookkeeping in the const plot.

* run band 0 at zero control
alterparam vcv = 0
reset
tran 15p $tstop
meas tran ta when v(xvco.x_p)=v(xvco.x_n) rise=1 td=$tsettle
meas tran tb when v(xvco.x_p)=v(xvco.x_n) rise=3 td=$tsettle
let f = 2/(tb - ta)/1e6
echo "f_vc0_mhz = $&f"
setplot const
destroy all

* sweep bands and control voltage
let b = 0
while b < 8
  let bit0 = b - 2*floor(b/2)
  let bit1 = floor(b/2) - 2*floor(b/4)
  let bit2 = floor(b/4)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  let i = 0
  while i < nv
    let v = vwin[i]
    set vnow = "$&v"
    alterparam vcv = $vnow
    reset
    tran 15p $tstop
    meas tran ta when v(xvco.x_p)=v(xvco.x_n) rise=1 td=$tsettle
    meas tran tb when v(xvco.x_p)=v(xvco.x_n) rise=3 td=$tsettle
    meas tran ivco avg i(vvco) from=$tsettle to=$tstop
    let f = 2/(tb - ta)/1e6
    let p = -ivco*const.vsup*1e3
    set fnow = "$&f"
    set pnow = "$&p"
    setplot const
    destroy all
    let k = b*nv + i
    let ftab[k] = $fnow
    let ptab[k] = $pnow
    echo "point band $&b vctrl $vnow f_mhz $fnow power_mw $pnow"
    let i = i + 1
  end
  let b = b + 1
end

* summary figures
let f_low_mhz = vecmin(ftab)
let f_high_mhz = vecmax(ftab)
let overlap_mhz = 1e6
let b = 0
while b < 7
  let top_slow = ftab[(b + 1)*nv]
  let bottom_fast = ftab[b*nv + nv - 1]
  let gap = top_slow - bottom_fast
  if gap < overlap_mhz
    let overlap_mhz = gap
  end
  let b = b + 1
end
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "overlap_mhz = $&overlap_mhz"

* hold voltage and slope at each band's frequency midpoint
let b = 0
while b < 8
  let fmid = (ftab[b*nv] + ftab[b*nv + nv - 1])/2
  let i = 0
  while i < nv - 1
    let fa = ftab[b*nv + i]
    let fb = ftab[b*nv + i + 1]
    if fa >= fmid
      if fb < fmid
        let va = vwin[i]
        let vb = vwin[i + 1]
        let hold = va + (fa - fmid)/(fa - fb)*(vb - va)
        let kvco = (fa - fb)/(vb - va)
        echo "hold_b$&b = $&hold"
        echo "kvco_b$&b = $&kvco"
        echo "fmid_b$&b = $&fmid"
      end
    end
    let i = i + 1
  end
  let b = b + 1
end
let power_mw = ptab[4*nv + 2]
echo "power_mw = $&power_mw"
.endc

.end
