* Ring start-up and control step bench

.include header.spice
.include cells.spice
.include load.spice
.options method=trap

.param vstart=0.45 vstop=0.55 tstep=30n

* supplies ramp from zero, so the bias must start by itself
vvco vdd_vco 0 pwl(0 0 1n {vdd})
vbench vbench 0 pwl(0 0 1n {vdd})

* control step through the filter's series resistance and shunt capacitor
vcsrc vcsrc 0 pwl(0 {vstart} {tstep} {vstart} {tstep+50p} {vstop})
rsrc vcsrc vctrl 1k
cshunt vctrl 0 0.2p

* band 4, trim 8, through kit buffers
vlow codelow 0 0
xbufb0 band0 codelow vbench 0 sg13g2_buf_1
xbufb1 band1 codelow vbench 0 sg13g2_buf_1
xbufb2 band2 vbench vbench 0 sg13g2_buf_1
xbuft0 trim0 codelow vbench 0 sg13g2_buf_1
xbuft1 trim1 codelow vbench 0 sg13g2_buf_1
xbuft2 trim2 codelow vbench 0 sg13g2_buf_1
xbuft3 trim3 vbench vbench 0 sg13g2_buf_1

xvco vctrl band0 band1 band2 trim0 trim1 trim2 trim3 clk2x clk1x vdd_vco 0 vco

* divider at 11 on clk1x, output driver and its load on clk2x
xbufn0 nsel0 codelow vbench 0 sg13g2_buf_1
xbufn1 nsel1 vbench vbench 0 sg13g2_buf_1
xdiv clk1x nsel0 nsel1 fb vbench 0 div
xfbload fbq fbqn fb fbqn vbench vbench 0 sg13g2_dfrbp_1
xdrv clk2x clk_out vbench 0 drv
xpad clk_out 0 bump_line_load

.tran 15p 48n uic

* start-up: the ring runs at its own rate before the step
.meas tran t_before1 when v(xvco.x_p)=v(xvco.x_n) rise=1 td=20n
.meas tran t_before2 when v(xvco.x_p)=v(xvco.x_n) rise=4 td=20n
.meas tran f_before_mhz param='3/(t_before2-t_before1)/1e6'
.meas tran vbn_before avg v(xvco.vbn) from=24n to=30n
.meas tran vbp_before avg v(xvco.vbp) from=24n to=30n
.meas tran low_before min v(xvco.x_p) from=24n to=30n

* step: the replica loop and the tail reference settle
.meas tran t_after1 when v(xvco.x_p)=v(xvco.x_n) rise=1 td=38n
.meas tran t_after2 when v(xvco.x_p)=v(xvco.x_n) rise=3 td=38n
.meas tran f_after_mhz param='2/(t_after2-t_after1)/1e6'
.meas tran vbn_after avg v(xvco.vbn) from=40n to=48n
.meas tran vbp_after avg v(xvco.vbp) from=40n to=48n
.meas tran low_after min v(xvco.x_p) from=40n to=48n
.meas tran start_after avg v(xvco.xbias.start) from=40n to=48n
.meas tran t_running when v(xvco.x_p)=v(xvco.x_n) rise=1 td=2n
.end
