* Programmable divider stand-in
.subckt div clk nsel0 nsel1 fb vdd vss

* Sense the clock and the select pins at mid-supply
asense [%vd(clk vss) %vd(nsel0 vss) %vd(nsel1 vss)] [clock sel0 sel1] div_sense
.model div_sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)

* Count state
aq0 d0 clock NULL NULL q0 nq0 div_flop
aq1 d1 clock NULL NULL q1 nq1 div_flop
aq2 d2 clock NULL NULL q2 nq2 div_flop
aq3 d3 clock NULL NULL q3 nq3 div_flop
.model div_flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p
+ ic=0 data_load=1f clk_load=1f set_load=1f reset_load=1f)

* Detect the last count (8, 9 or 10 for nsel 0, 1, 2)
* Counting up from zero, q3 first rises at 8, so q1 and q0 equal to nsel mark the last state.
aequal0 [q0 sel0] equal0 div_xnor
aequal1 [q1 sel1] equal1 div_xnor
alast [q3 equal0 equal1] last div_and
anotlast last notlast div_inv

* Increment or wrap to zero
acarry1 [q0 q1] carry1 div_and
acarry2 [q0 q1 q2] carry2 div_and
asum1 [q0 q1] sum1 div_xor
asum2 [q2 carry1] sum2 div_xor
asum3 [q3 carry2] sum3 div_xor
anext0 [nq0 notlast] d0 div_and
anext1 [sum1 notlast] d1 div_and
anext2 [sum2 notlast] d2 div_and
anext3 [sum3 notlast] d3 div_and

* Register fb high for counts 0 to 4
* Registering it keeps the fb edge one flip-flop delay after the clock, free of decode glitches.
aearly [nq3 nq2] early div_and
anextfb [last early] dfb div_or
afb dfb clock NULL NULL fbd NULL div_fbflop
.model div_fbflop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p
+ ic=1 data_load=1f clk_load=1f set_load=1f reset_load=1f)

.model div_and d_and(rise_delay=40p fall_delay=40p input_load=1f)
.model div_or d_or(rise_delay=40p fall_delay=40p input_load=1f)
.model div_xor d_xor(rise_delay=40p fall_delay=40p input_load=1f)
.model div_xnor d_xnor(rise_delay=40p fall_delay=40p input_load=1f)
.model div_inv d_inverter(rise_delay=30p fall_delay=30p input_load=1f)

* Drive fb
adrive [fbd] [%vd(fb vss)] div_drive
.model div_drive dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=20p t_fall=20p)
.ends div
