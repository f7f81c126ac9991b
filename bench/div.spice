* Divider testbench

.include header.spice
.include cells.spice
.options method=trap

.param fin=550e6 n0=0 n1=0
.param tin={1/fin} ramp=1n

* Ramp both supplies from zero so every run starts from power-up
vbench vbench 0 pwl(0 0 {ramp} {vdd})
vdiv vddiv 0 pwl(0 0 {ramp} {vdd})

* Form the ring-rate clock as X AND Y, Y a quarter period behind X
vx xsrc 0 pulse(0 {vdd} {tin/4} 50p 50p {tin/2-50p} {tin})
vy ysrc 0 pulse(0 {vdd} {tin/2} 50p 50p {tin/2-50p} {tin})
xbufx xtap xsrc vbench 0 sg13g2_buf_1
xbufy ytap ysrc vbench 0 sg13g2_buf_1
xand clk xtap ytap vbench 0 sg13g2_and2_1

* Drive the ratio code through kit buffers
vn0 n0src 0 pwl(0 0 {ramp} {n0*vdd})
vn1 n1src 0 pwl(0 0 {ramp} {n1*vdd})
xbuf0 nsel0 n0src vbench 0 sg13g2_buf_1
xbuf1 nsel1 n1src vbench 0 sg13g2_buf_1

xdiv clk nsel0 nsel1 fb vddiv 0 div

* Load fb with the PFD clock pin, a counter bit and wire
xpfd fbq fbqn fb fbqn vbench vbench 0 sg13g2_dfrbp_1
cwire fb 0 4f

.control
compose freqs values 550e6 1e9
compose tags values 550 1000
compose codes0 values 0 1 0
compose codes1 values 0 0 1
compose ratios values 9 10 11
* Keep edges equal to the length of the foreach list below
let edges = 8
let fi = 0
while fi < 2
  let f = freqs[fi]
  let tag = tags[fi]
  let ci = 0
  while ci < 3
    let b0 = codes0[ci]
    let b1 = codes1[ci]
    let n = ratios[ci]
    alterparam fin = $&f
    alterparam n0 = $&b0
    alterparam n1 = $&b1
    reset
    let tin = 1/f
    let tstep = tin/50
    let tstop = 1n + (edges + 1.5)*n*tin
    echo "run: ratio $&n at $&tag MHz"
    tran $&tstep $&tstop

    * Find the fb rising edges
    meas tran vsup avg v(vbench) from=1n to=$&tstop
    let vh = vsup/2
    let times = vector(edges)
    foreach k 1 2 3 4 5 6 7 8
      meas tran tk when v(fb)=$&vh rise=$k
      let times[$k - 1] = tk
    end

    * Find the first period from which every period is n
    let settle = 1
    let k = edges - 1
    while k >= 1
      let ratio_k = (times[k] - times[k-1])/tin
      if abs(ratio_k - n) > 0.05
        let settle = k + 1
        break
      end
      let k = k - 1
    end

    * Measure ratio, pulse and current over the last three periods
    let tstart = times[edges-4]
    let tend = times[edges-1]
    let ratio = (tend - tstart)/(3*tin)
    meas tran tfall when v(fb)=$&vh fall=1 td=$&tend
    let width = tfall - tend
    let vlo = 0.2*vsup
    let vhi = 0.8*vsup
    let tbefore = tend - tin/2
    let tafter = tend + tin/2
    meas tran fbrise trig v(fb) val=$&vlo rise=1 td=$&tbefore targ v(fb) val=$&vhi rise=1 td=$&tbefore
    meas tran fbfall trig v(fb) val=$&vhi fall=1 td=$&tafter targ v(fb) val=$&vlo fall=1 td=$&tafter
    meas tran idiv avg i(vdiv) from=$&tstart to=$&tend
    let power = -idiv*vsup
    echo ratio_n{$&n}_{$&tag} = $&ratio
    echo settle_period_n{$&n}_{$&tag} = $&settle
    let width_ps = width*1e12
    let power_uw = power*1e6
    let idiv_ua = -idiv*1e6
    let rise_ps = fbrise*1e12
    let fall_ps = fbfall*1e12
    echo fb_width_ps_n{$&n}_{$&tag} = $&width_ps
    echo fb_rise_ps_n{$&n}_{$&tag} = $&rise_ps
    echo fb_fall_ps_n{$&n}_{$&tag} = $&fall_ps
    echo current_ua_n{$&n}_{$&tag} = $&idiv_ua
    echo power_uw_n{$&n}_{$&tag} = $&power_uw
    let ci = ci + 1
  end
  let fi = fi + 1
end
.endc

.end
