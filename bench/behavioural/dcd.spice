* Duty-cycle detector stand-in
.subckt dcd clk_out comp_clk comp_out vdd vddo vss

* Average clk_out in two 25 ns sections
r1 clk_out average1 25k
c1 average1 vss 1p
r2 average1 average 25k
c2 average vss 1p

* Divide vddo to 50.4 %
rtop vddo threshold 49.6k
rbottom threshold vss 50.4k

* Compare on the rising strobe
acompare [%vd(average threshold)] [above] dcd_compare
.model dcd_compare adc_bridge(in_low=0 in_high=0 rise_delay=10p fall_delay=10p)
astrobe [%vd(comp_clk vss)] [clock] dcd_strobe
.model dcd_strobe adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
alatch above clock NULL NULL latched NULL dcd_flop
.model dcd_flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p
+ ic=0 data_load=1f clk_load=1f set_load=1f reset_load=1f)

* Drive comp_out
adrive [latched] [%vd(comp_out vss)] dcd_drive
.model dcd_drive dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=30p t_fall=30p)
.ends dcd
