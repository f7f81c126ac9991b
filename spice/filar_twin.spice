* FILAR-TWIN top level

.subckt filar_twin ref_in band0 band1 band2 trim0 trim1 trim2 trim3 nsel0 nsel1 vc_hold
+ comp_clk comp_out fb_clk clk_out vdd vddo vss

* loop
xpfd ref_in fb_clk up dn vdd vss pfd
xcp up dn vc_hold vctrl vdd vss cp
xlpf vctrl vss lpf
xvco vctrl band0 band1 band2 trim0 trim1 trim2 trim3 clk2x clk1x vdd vss vco
xdiv clk1x nsel0 nsel1 fb_clk vdd vss div

* output and duty detector
xdrv clk2x clk_out vddo vss drv
xdcd clk_out comp_clk comp_out vdd vddo vss dcd

* wire loads between blocks
* Estimated from the floor plan: pfd, cp and lpf sit beside the ring; clk2x and clk_out
* run about 100 um to the driver and the pad.
xwup up vss cparasitic C=4f
xwdn dn vss cparasitic C=4f
xwvctrl vctrl vss cparasitic C=10f
xwclk2x clk2x vss cparasitic C=12f
xwclk1x clk1x vss cparasitic C=6f
xwfb fb_clk vss cparasitic C=8f
xwref ref_in vss cparasitic C=8f
xwout clk_out vss cparasitic C=15f
.ends filar_twin
