* Behavioural loop lock
.include header.spice
.include cells.spice
.include load.spice
.include behavioural/pfd.spice
.include behavioural/cp.spice
.include behavioural/lpf.spice
.include behavioural/vco.spice
.include behavioural/div.spice
.include behavioural/drv.spice
.include behavioural/dcd.spice
* Integrate with gear
* Under trap, a kit buffer's edge into an XSPICE bridge stopped the run with a time step
* too small at 478 ns; gear keeps the 2 ps step and the lock figure.
.options method=gear

* Supplies
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}

* Reference 1 ns ahead of the first fb edge at 550 MHz
* fb first crosses mid-supply at 18.696 ns (eleven ring cycles from phase 0.25 plus the
* divider's 60 ps); the source ramp crosses 25 ps after its start and the kit buffer adds
* about 40 ps, so the reference edge lands close to 1 ns ahead.
vref ref_src vss pulse(0 {vdd} 17.631n 50p 50p 9.95n 20n)
xref_buf ref_in ref_src vbench vss sg13g2_buf_1

* Codes through kit buffers: band 4, trim 8, divide by 11, loop closed
vband2 band2_src vss {vdd}
xband2_buf band2 band2_src vbench vss sg13g2_buf_1
vband1 band1_src vss 0
xband1_buf band1 band1_src vbench vss sg13g2_buf_1
vband0 band0_src vss 0
xband0_buf band0 band0_src vbench vss sg13g2_buf_1
vtrim3 trim3_src vss {vdd}
xtrim3_buf trim3 trim3_src vbench vss sg13g2_buf_1
vtrim2 trim2_src vss 0
xtrim2_buf trim2 trim2_src vbench vss sg13g2_buf_1
vtrim1 trim1_src vss 0
xtrim1_buf trim1 trim1_src vbench vss sg13g2_buf_1
vtrim0 trim0_src vss 0
xtrim0_buf trim0 trim0_src vbench vss sg13g2_buf_1
vnsel1 nsel1_src vss {vdd}
xnsel1_buf nsel1 nsel1_src vbench vss sg13g2_buf_1
vnsel0 nsel0_src vss 0
xnsel0_buf nsel0 nsel0_src vbench vss sg13g2_buf_1
vhold vc_hold_src vss 0
xhold_buf vc_hold vc_hold_src vbench vss sg13g2_buf_1
vstrobe comp_clk_src vss pulse(0 {vdd} 310n 50p 50p 10n 320n)
xstrobe_buf comp_clk comp_clk_src vbench vss sg13g2_buf_1

* Loop
xpfd ref_in fb up dn vdd vss pfd
xcp up dn vc_hold vctrl vdd vss cp
xlpf vctrl vss lpf
xvco vctrl band0 band1 band2 trim0 trim1 trim2 trim3 clk2x clk1x vdd vss vco
xdiv clk1x nsel0 nsel1 fb vdd vss div
xdrv clk2x clk_out vddo vss drv
xload clk_out vss bump_line_load
xdcd clk_out comp_clk comp_out vdd vddo vss dcd

* Start at the lock voltage of band 4
.ic v(vctrl)=0.55 v(xlpf.zero)=0.55

* Run 1.5 us in steps of at most 2 ps
* The XSPICE bridges see an edge at the first time point after it, so the step bounds the
* timing error of every sensed edge. A larger step is kept out: 3 and 4 ps moved the lock
* error by more than 1 ps, and 2.5 and 5 ps stopped with a time step too small at vbench.
.tran 2p 1.5u 0 2p
.save v(ref_in) v(fb)
.control
run
set wr_singlescale
set wr_vecnames
wrdata behavioural_loop.txt v(ref_in) v(fb)
.endc
.end
