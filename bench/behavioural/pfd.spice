* Phase-frequency detector stand-in
.subckt pfd ref fb up dn vdd vss

* Sense the clocks at mid-supply
asense [%vd(ref vss) %vd(fb vss)] [refd fbd] pfd_sense
.model pfd_sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)

* Clock a one into each flip-flop
atie one pfd_tie
.model pfd_tie d_pullup(load=1f)
aup one refd NULL reset upd NULL pfd_flop
adn one fbd NULL reset dnd NULL pfd_flop
.model pfd_flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p
+ ic=0 data_load=1f clk_load=1f set_load=1f reset_load=1f)

* Reset both once both are high
* The 120 ps buffer stands for the inverter chain of the transistor block. With the 40 ps
* gate and the 40 ps reset to output it sets a 200 ps reset pulse.
aboth [upd dnd] both pfd_and
.model pfd_and d_and(rise_delay=40p fall_delay=40p input_load=1f)
achain both reset pfd_chain
.model pfd_chain d_buffer(rise_delay=120p fall_delay=120p input_load=1f)

* Drive the outputs
adrive [upd dnd] [%vd(up vss) %vd(dn vss)] pfd_drive
.model pfd_drive dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=20p t_fall=20p)
.ends pfd
