* Ring oscillator with quadrature outputs

.subckt vco vctrl band0 band1 band2 trim0 trim1 trim2 trim3 clk2x clk1x vdd vss

* bias
xbias vctrl vbn vbp vbn_buffer vdd vss vco_bias

* ring, one inversion at the closing pair
xstage1 s4_n s4_p x_p x_n vbn vbp vdd vss vco_stage
xstage2 x_p x_n s2_p s2_n vbn vbp vdd vss vco_stage
xstage3 s2_p s2_n y_p y_n vbn vbp vdd vss vco_stage
xstage4 y_p y_n s4_p s4_n vbn vbp vdd vss vco_stage

* band banks
xbank1 x_p x_n band0 band1 band2 vss vdd vco_bank
xbank2 s2_p s2_n band0 band1 band2 vss vdd vco_bank
xbank3 y_p y_n band0 band1 band2 vss vdd vco_bank
xbank4 s4_p s4_n band0 band1 band2 vss vdd vco_bank

* quadrature buffers
* The buffers take their bias from a copy of vbn, because their long tail devices
* would otherwise load vbn with picofarads and slow the control path.
xbufx x_p x_n trim0 trim1 trim2 trim3 vbn_buffer x xb vdd vss vco_buffer
xbufy y_p y_n vss vss vss vdd vbn_buffer y yb vdd vss vco_buffer

* Load stages 2 and 4 with idle copies of the buffer at code 8, so that every ring
* node sees the same capacitance and the quadrature spacing stays even.
xdummy2 s2_p s2_n vss vss vss vdd vbn_buffer dummy2 dummy2_b vdd vss vco_buffer
xdummy4 s4_p s4_n vss vss vss vdd vbn_buffer dummy4 dummy4_b vdd vss vco_buffer

* half adder
xdoubler x xb y yb clk2x clk1x vdd vss vco_doubler

.ends vco
