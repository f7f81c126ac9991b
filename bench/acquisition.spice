* Divider behind the fastest ring
.include header.spice
.include cells.spice
.include load.spice
.options method=trap

.param nsel0v=0 nsel1v=1

* supplies; the IP ramps up from zero so that the divider starts from a clean state
vdd vdd 0 pwl(0 0 1n {vdd})
vbench vbench 0 {vdd}

* vctrl at ground, band 0, trim 8: the fastest the ring can run
vctrl vctrl 0 0
vlow low 0 0
vhigh high 0 {vdd}
xbufb0 band0 low vbench 0 sg13g2_buf_1
xbufb1 band1 low vbench 0 sg13g2_buf_1
xbufb2 band2 low vbench 0 sg13g2_buf_1
xbuft0 trim0 low vbench 0 sg13g2_buf_1
xbuft1 trim1 low vbench 0 sg13g2_buf_1
xbuft2 trim2 low vbench 0 sg13g2_buf_1
xbuft3 trim3 high vbench 0 sg13g2_buf_1

* ratio code through kit buffers
vn0 n0src 0 {nsel0v*vdd}
vn1 n1src 0 {nsel1v*vdd}
xbufn0 nsel0 n0src vbench 0 sg13g2_buf_1
xbufn1 nsel1 n1src vbench 0 sg13g2_buf_1

xvco vctrl band0 band1 band2 trim0 trim1 trim2 trim3 clk2x clk1x vdd 0 vco
xdiv clk1x nsel0 nsel1 fb vdd 0 div
xfbload fbq fbqn fb fbqn vbench vbench 0 sg13g2_dfrbp_1
xdrv clk2x clk_out vdd 0 drv
xpad clk_out 0 bump_line_load
xwclk1x clk1x 0 cparasitic C=6f
xwfb fb 0 cparasitic C=8f

.tran 12p 120n 0 12p

.control
let codes0 = vector(3)
let codes1 = vector(3)
let codes0[0] = 0
let codes1[0] = 0
let codes0[1] = 1
let codes1[1] = 0
let codes0[2] = 0
let codes1[2] = 1
let index = 0
while index < 3
  let code0 = codes0[index]
  let code1 = codes1[index]
  alterparam nsel0v = $&code0
  alterparam nsel1v = $&code1
  reset
  run
  meas tran fb_first when v(fb)=0.6 rise=3
  meas tran fb_last when v(fb)=0.6 rise=6
  let fb_period = (fb_last - fb_first) / 3

  * Time the ring over the same three divider periods, since it still settles
  let ring_from = fb_first - 2e-10
  let cycles = 3 * (9 + index)
  let last_edge = cycles + 1
  meas tran ring_first when v(clk1x)=0.6 rise=1 td=$&ring_from
  meas tran ring_last when v(clk1x)=0.6 rise=$&last_edge td=$&ring_from
  let ring_period = (ring_last - ring_first) / cycles
  let ratio = fb_period / ring_period
  let ring_mhz = 1e-6 / ring_period
  print ring_mhz ratio
  echo "acquisition nsel $&index ring_mhz $&ring_mhz ratio $&ratio"
  let index = index + 1
end
.endc
.end
