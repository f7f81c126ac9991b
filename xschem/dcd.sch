v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=clk_out}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=comp_clk}
C {opin.sym} -300 -320 0 0 {name=p3 lab=comp_out}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=vddo}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5u l=48.6u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=avg_mid}
T {first section: 25 kOhm, 25 ns with C1, 24 uA peak from clk_out} 20 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l3 sig_type=std_logic lab=avg_mid}
C {lab_pin.sym} 0 230 0 0 {name=l4 sig_type=std_logic lab=vss}
T {1 pF} 20 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2 w=0.5u l=48.6u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 sig_type=std_logic lab=avg_mid}
C {lab_pin.sym} 400 30 0 0 {name=l6 sig_type=std_logic lab=avg}
T {second section: 25 kOhm} 420 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C2 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l7 sig_type=std_logic lab=avg}
C {lab_pin.sym} 400 230 0 0 {name=l8 sig_type=std_logic lab=vss}
T {1 pF, takes the kickback of the 64 um2 input gate} 420 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R3 w=0.5u l=96.5u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l9 sig_type=std_logic lab=vddo}
C {lab_pin.sym} 0 530 0 0 {name=l10 sig_type=std_logic lab=ref_mid}
T {divider top: 49.6 kOhm} 20 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=R4 w=0.5u l=98.06u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l11 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 0 730 0 0 {name=l12 sig_type=std_logic lab=vss}
T {divider bottom: 50.4 % of vddo, half a trim step above 50 %. R3 || R4 is 25 kOhm like R1} 20 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 500 0 0 {name=C3 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l13 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 400 530 0 0 {name=l14 sig_type=std_logic lab=vss}
T {matches C1} 420 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 500 0 0 {name=R5 w=0.5u l=48.6u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l15 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 800 530 0 0 {name=l16 sig_type=std_logic lab=ref}
T {matches R2} 820 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 700 0 0 {name=C4 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 670 0 0 {name=l17 sig_type=std_logic lab=ref}
C {lab_pin.sym} 800 730 0 0 {name=l18 sig_type=std_logic lab=vss}
T {matches C2} 820 690 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1400 -300 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1360 -300 0 0 {name=l19 sig_type=std_logic lab=comp_clk}
C {lab_pin.sym} 1440 -300 0 0 {name=l20 sig_type=std_logic lab=clk_n}
T {strobe inverter: rising comp_clk starts a decision} 1360 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 30 0 0 {name=l22 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1380 0 0 0 {name=l23 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 1420 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {tail switch} 1440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M2 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 230 0 0 {name=l26 sig_type=std_logic lab=drain_avg}
C {lab_pin.sym} 1180 200 0 0 {name=l27 sig_type=std_logic lab=avg}
C {lab_pin.sym} 1220 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {input pair: 64 um2 each for offset sigma under 1 mV, pmos for its lower Avt at the 0.6 V common mode} 1240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=M3 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1720 230 0 0 {name=l30 sig_type=std_logic lab=drain_ref}
C {lab_pin.sym} 1680 200 0 0 {name=l31 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1720 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {matches M2} 1740 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M4 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l33 sig_type=std_logic lab=drain_avg}
C {lab_pin.sym} 1220 430 0 0 {name=l34 sig_type=std_logic lab=sa_low}
C {lab_pin.sym} 1180 400 0 0 {name=l35 sig_type=std_logic lab=sa_high}
C {lab_pin.sym} 1220 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {cross-coupled pair} 1240 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 400 0 0 {name=M5 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 0 {name=l37 sig_type=std_logic lab=drain_ref}
C {lab_pin.sym} 1720 430 0 0 {name=l38 sig_type=std_logic lab=sa_high}
C {lab_pin.sym} 1680 400 0 0 {name=l39 sig_type=std_logic lab=sa_low}
C {lab_pin.sym} 1720 400 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {cross-coupled pair} 1740 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l41 sig_type=std_logic lab=sa_low}
C {lab_pin.sym} 1220 630 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l43 sig_type=std_logic lab=sa_high}
C {lab_pin.sym} 1220 600 0 0 {name=l44 sig_type=std_logic lab=vss}
T {latch pull-down: 1 um2, the largest offset share after the pair} 1240 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 0 {name=l45 sig_type=std_logic lab=sa_high}
C {lab_pin.sym} 1720 630 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 600 0 0 {name=l47 sig_type=std_logic lab=sa_low}
C {lab_pin.sym} 1720 600 0 0 {name=l48 sig_type=std_logic lab=vss}
T {latch pull-down: 1 um2, the largest offset share after the pair} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 850 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 820 0 0 {name=l49 sig_type=std_logic lab=sa_low}
C {lab_pin.sym} 1220 880 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 850 0 0 {name=l51 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 1220 850 0 0 {name=l52 sig_type=std_logic lab=vss}
T {reset while comp_clk is low} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 850 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 820 0 0 {name=l53 sig_type=std_logic lab=sa_high}
C {lab_pin.sym} 1720 880 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 850 0 0 {name=l55 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 1720 850 0 0 {name=l56 sig_type=std_logic lab=vss}
T {reset while comp_clk is low} 1740 830 0 0 0.2 0.2 {}
T {drain_avg and drain_ref have no reset switch. The input channel charge pulls them below ground at the strobe and would turn such a switch on, so its mismatch would add to the offset.} 1200 1000 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2360 0 0 0 {name=l57 sig_type=std_logic lab=sa_high}
C {lab_pin.sym} 2440 0 0 0 {name=l58 sig_type=std_logic lab=set_n}
T {equal loads on both outputs} 2360 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 200 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2360 200 0 0 {name=l59 sig_type=std_logic lab=sa_low}
C {lab_pin.sym} 2440 200 0 0 {name=l60 sig_type=std_logic lab=reset_n}
T {equal loads on both outputs} 2360 250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2700 0 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2640 -20 0 0 {name=l61 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 2640 20 0 0 {name=l62 sig_type=std_logic lab=comp_out_n}
C {lab_pin.sym} 2760 0 0 0 {name=l63 sig_type=std_logic lab=comp_out}
T {SR latch: holds the decision while the comparator resets} 2660 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2700 200 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2640 180 0 0 {name=l64 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 2640 220 0 0 {name=l65 sig_type=std_logic lab=comp_out}
C {lab_pin.sym} 2760 200 0 0 {name=l66 sig_type=std_logic lab=comp_out_n}
T {SR latch} 2660 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l67 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 0 1230 0 0 {name=l68 sig_type=std_logic lab=vss}
T {wire from the pad, 50 um} 20 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l69 sig_type=std_logic lab=avg_mid}
C {lab_pin.sym} 300 1230 0 0 {name=l70 sig_type=std_logic lab=vss}
T {local wire} 320 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=C7 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l71 sig_type=std_logic lab=avg}
C {lab_pin.sym} 600 1230 0 0 {name=l72 sig_type=std_logic lab=vss}
T {wire to the comparator, 40 um} 620 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1200 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l73 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 900 1230 0 0 {name=l74 sig_type=std_logic lab=vss}
T {local wire} 920 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=C9 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l75 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1200 1230 0 0 {name=l76 sig_type=std_logic lab=vss}
T {wire to the comparator, 40 um} 1220 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l77 sig_type=std_logic lab=comp_clk}
C {lab_pin.sym} 1500 1230 0 0 {name=l78 sig_type=std_logic lab=vss}
T {wire from the logic} 1520 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1200 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l79 sig_type=std_logic lab=comp_out}
C {lab_pin.sym} 1800 1230 0 0 {name=l80 sig_type=std_logic lab=vss}
T {wire to the logic} 1820 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1200 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=l81 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 2100 1230 0 0 {name=l82 sig_type=std_logic lab=vss}
T {local wire} 2120 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1200 0 0 {name=C13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 0 {name=l83 sig_type=std_logic lab=sa_low}
C {lab_pin.sym} 2400 1230 0 0 {name=l84 sig_type=std_logic lab=vss}
T {local wire} 2420 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 1200 0 0 {name=C14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2700 1170 0 0 {name=l85 sig_type=std_logic lab=sa_high}
C {lab_pin.sym} 2700 1230 0 0 {name=l86 sig_type=std_logic lab=vss}
T {local wire} 2720 1190 0 0 0.2 0.2 {}
