* Ring oscillator stand-in
.subckt vco vctrl band0 band1 band2 trim0 trim1 trim2 trim3 clk2x clk1x vdd vss
.func high(x) x > 0.5*v(vdd,vss)

* Ring frequency in GHz from the band code and vctrl
* It is held at zero at time zero so that the operating point starts at phase zero.
bfreq freq 0 V = (time > 0)*max(0.55*exp((4 - 4*high(v(band2,vss)) - 2*high(v(band1,vss))
+ - high(v(band0,vss)))*ln(1.1)) - 0.33*(v(vctrl,vss) - 0.55), 0.001)

* Integrate the phase in cycles
gphase 0 phase freq 0 1m
cphase phase 0 1p
rphase phase 0 1T

* Offset the doubled clock by 0.4 % of duty a trim step from code 8
bskew skew 0 V = sin(pi*0.004*(8*high(v(trim3,vss)) + 4*high(v(trim2,vss))
+ + 2*high(v(trim1,vss)) + high(v(trim0,vss)) - 8))

* Shape 20 ps edges at 550 MHz
* The doubled clock is high for the first and third quarters of the ring cycle, and the
* ring-rate clock for the second, as the XOR and AND of the two taps would be.
bclk2x clk2x vss V = 0.5*v(vdd,vss)*(1 + tanh((sin(4*pi*v(phase)) + v(skew))/0.0629))
bclk1x clk1x vss V = 0.5*v(vdd,vss)*(1 + tanh((sin(2*pi*v(phase) - pi/4) - sqrt(0.5))/0.02224))
.ends vco
