v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p_inp lab=inp}
C {ipin.sym} -600 -360 0 0 {name=p_inn lab=inn}
C {ipin.sym} -600 -320 0 0 {name=p_trim0 lab=trim0}
C {ipin.sym} -600 -280 0 0 {name=p_trim1 lab=trim1}
C {ipin.sym} -600 -240 0 0 {name=p_trim2 lab=trim2}
C {ipin.sym} -600 -200 0 0 {name=p_trim3 lab=trim3}
C {ipin.sym} -600 -160 0 0 {name=p_vbn lab=vbn}
C {opin.sym} -600 -120 0 0 {name=p_out lab=out}
C {opin.sym} -600 -80 0 0 {name=p_outb lab=outb}
C {iopin.sym} -600 -40 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 0 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1T l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=d_t}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=tail_t}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {input pair: small, to keep the ring node load light} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M2T l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l5 lab=a_t}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 230 0 0 {name=l7 lab=tail_t}
C {lab_pin.sym} 320 200 0 0 {name=l8 lab=vss}
T {input pair, output side} 340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3T l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=d_t}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=d_t}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vdd}
T {mirror diode: twice the pair width, equal beta (MA/MB relation)} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M4T l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l14 lab=a_t}
C {lab_pin.sym} 280 0 0 0 {name=l15 lab=d_t}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vdd}
T {mirror output: same size as the diode} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M5T l=6u w=11.2u ng=56 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=tail_t}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=vss}
T {fixed tail: 56 units of 0.2u/6u, about 50 uA} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=ML0T l=6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l21 lab=s0_t}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 20 830 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l24 lab=vss}
T {trim leg: 1 unit} 40 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MS0T l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l25 lab=tail_t}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=trim0}
C {lab_pin.sym} 20 630 0 0 {name=l27 lab=s0_t}
C {lab_pin.sym} 20 600 0 0 {name=l28 lab=vss}
T {leg switch, scaled with the leg} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=ML1T l=6u w=0.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l29 lab=s1_t}
C {lab_pin.sym} 280 800 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 320 830 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 800 0 0 {name=l32 lab=vss}
T {trim leg: 2 units} 340 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MS1T l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l33 lab=tail_t}
C {lab_pin.sym} 280 600 0 0 {name=l34 lab=trim1}
C {lab_pin.sym} 320 630 0 0 {name=l35 lab=s1_t}
C {lab_pin.sym} 320 600 0 0 {name=l36 lab=vss}
T {leg switch, scaled with the leg} 340 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=ML2T l=6u w=0.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l37 lab=s2_t}
C {lab_pin.sym} 580 800 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 620 830 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l40 lab=vss}
T {trim leg: 4 units} 640 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MS2T l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l41 lab=tail_t}
C {lab_pin.sym} 580 600 0 0 {name=l42 lab=trim2}
C {lab_pin.sym} 620 630 0 0 {name=l43 lab=s2_t}
C {lab_pin.sym} 620 600 0 0 {name=l44 lab=vss}
T {leg switch, scaled with the leg} 640 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=ML3T l=6u w=1.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l45 lab=s3_t}
C {lab_pin.sym} 880 800 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 920 830 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 800 0 0 {name=l48 lab=vss}
T {trim leg: 8 units} 940 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MS3T l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l49 lab=tail_t}
C {lab_pin.sym} 880 600 0 0 {name=l50 lab=trim3}
C {lab_pin.sym} 920 630 0 0 {name=l51 lab=s3_t}
C {lab_pin.sym} 920 600 0 0 {name=l52 lab=vss}
T {leg switch, scaled with the leg} 940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=C1T model=cap_cmim w=4.62u l=4.62u m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l53 lab=a_t}
C {lab_pin.sym} 600 230 0 0 {name=l54 lab=vss}
T {slew cap 32 fF: sets the tail-current delay that the trim moves} 640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M6T l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l56 lab=b_t}
C {lab_pin.sym} 880 0 0 0 {name=l57 lab=a_t}
C {lab_pin.sym} 920 0 0 0 {name=l58 lab=vdd}
T {first inverter: trip near the middle of the amplifier swing} 940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M7T l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l59 lab=b_t}
C {lab_pin.sym} 880 200 0 0 {name=l60 lab=a_t}
C {lab_pin.sym} 920 230 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l62 lab=vss}
T {first inverter pull-down, weak on purpose} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M8T l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l64 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l65 lab=b_t}
C {lab_pin.sym} 1220 0 0 0 {name=l66 lab=vdd}
T {output inverter: doubler, AND and wire} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M9T l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l67 lab=out}
C {lab_pin.sym} 1180 200 0 0 {name=l68 lab=b_t}
C {lab_pin.sym} 1220 230 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l70 lab=vss}
T {output inverter pull-down} 1240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M1B l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l71 lab=d_b}
C {lab_pin.sym} 1380 200 0 0 {name=l72 lab=inn}
C {lab_pin.sym} 1420 230 0 0 {name=l73 lab=tail_b}
C {lab_pin.sym} 1420 200 0 0 {name=l74 lab=vss}
T {input pair: small, to keep the ring node load light} 1440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=M2B l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l75 lab=a_b}
C {lab_pin.sym} 1680 200 0 0 {name=l76 lab=inp}
C {lab_pin.sym} 1720 230 0 0 {name=l77 lab=tail_b}
C {lab_pin.sym} 1720 200 0 0 {name=l78 lab=vss}
T {input pair, output side} 1740 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M3B l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1420 30 0 0 {name=l80 lab=d_b}
C {lab_pin.sym} 1380 0 0 0 {name=l81 lab=d_b}
C {lab_pin.sym} 1420 0 0 0 {name=l82 lab=vdd}
T {mirror diode: twice the pair width, equal beta (MA/MB relation)} 1440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M4B l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1720 30 0 0 {name=l84 lab=a_b}
C {lab_pin.sym} 1680 0 0 0 {name=l85 lab=d_b}
C {lab_pin.sym} 1720 0 0 0 {name=l86 lab=vdd}
T {mirror output: same size as the diode} 1740 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M5B l=6u w=11.2u ng=56 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l87 lab=tail_b}
C {lab_pin.sym} 1380 400 0 0 {name=l88 lab=vbn}
C {lab_pin.sym} 1420 430 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l90 lab=vss}
T {fixed tail: 56 units of 0.2u/6u, about 50 uA} 1440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=ML0B l=6u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l91 lab=s0_b}
C {lab_pin.sym} 1380 800 0 0 {name=l92 lab=vbn}
C {lab_pin.sym} 1420 830 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1420 800 0 0 {name=l94 lab=vss}
T {trim leg: 1 unit} 1440 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MS0B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l95 lab=tail_b}
C {lab_pin.sym} 1380 600 0 0 {name=l96 lab=trim0}
C {lab_pin.sym} 1420 630 0 0 {name=l97 lab=s0_b}
C {lab_pin.sym} 1420 600 0 0 {name=l98 lab=vss}
T {leg switch, scaled with the leg} 1440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 800 0 0 {name=ML1B l=6u w=0.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 770 0 0 {name=l99 lab=s1_b}
C {lab_pin.sym} 1680 800 0 0 {name=l100 lab=vbn}
C {lab_pin.sym} 1720 830 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1720 800 0 0 {name=l102 lab=vss}
T {trim leg: 2 units} 1740 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=MS1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 570 0 0 {name=l103 lab=tail_b}
C {lab_pin.sym} 1680 600 0 0 {name=l104 lab=trim1}
C {lab_pin.sym} 1720 630 0 0 {name=l105 lab=s1_b}
C {lab_pin.sym} 1720 600 0 0 {name=l106 lab=vss}
T {leg switch, scaled with the leg} 1740 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=ML2B l=6u w=0.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l107 lab=s2_b}
C {lab_pin.sym} 1980 800 0 0 {name=l108 lab=vbn}
C {lab_pin.sym} 2020 830 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l110 lab=vss}
T {trim leg: 4 units} 2040 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MS2B l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l111 lab=tail_b}
C {lab_pin.sym} 1980 600 0 0 {name=l112 lab=trim2}
C {lab_pin.sym} 2020 630 0 0 {name=l113 lab=s2_b}
C {lab_pin.sym} 2020 600 0 0 {name=l114 lab=vss}
T {leg switch, scaled with the leg} 2040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 800 0 0 {name=ML3B l=6u w=1.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 770 0 0 {name=l115 lab=s3_b}
C {lab_pin.sym} 2280 800 0 0 {name=l116 lab=vbn}
C {lab_pin.sym} 2320 830 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 2320 800 0 0 {name=l118 lab=vss}
T {trim leg: 8 units} 2340 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 600 0 0 {name=MS3B l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 0 {name=l119 lab=tail_b}
C {lab_pin.sym} 2280 600 0 0 {name=l120 lab=trim3}
C {lab_pin.sym} 2320 630 0 0 {name=l121 lab=s3_b}
C {lab_pin.sym} 2320 600 0 0 {name=l122 lab=vss}
T {leg switch, scaled with the leg} 2340 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 200 0 0 {name=C1B model=cap_cmim w=4.62u l=4.62u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 0 {name=l123 lab=a_b}
C {lab_pin.sym} 2000 230 0 0 {name=l124 lab=vss}
T {slew cap 32 fF: sets the tail-current delay that the trim moves} 2040 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=M6B l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 2320 30 0 0 {name=l126 lab=b_b}
C {lab_pin.sym} 2280 0 0 0 {name=l127 lab=a_b}
C {lab_pin.sym} 2320 0 0 0 {name=l128 lab=vdd}
T {first inverter: trip near the middle of the amplifier swing} 2340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=M7B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=l129 lab=b_b}
C {lab_pin.sym} 2280 200 0 0 {name=l130 lab=a_b}
C {lab_pin.sym} 2320 230 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 2320 200 0 0 {name=l132 lab=vss}
T {first inverter pull-down, weak on purpose} 2340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=M8B l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 2620 30 0 0 {name=l134 lab=outb}
C {lab_pin.sym} 2580 0 0 0 {name=l135 lab=b_b}
C {lab_pin.sym} 2620 0 0 0 {name=l136 lab=vdd}
T {output inverter: doubler, AND and wire} 2640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=M9B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l137 lab=outb}
C {lab_pin.sym} 2580 200 0 0 {name=l138 lab=b_b}
C {lab_pin.sym} 2620 230 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 2620 200 0 0 {name=l140 lab=vss}
T {output inverter pull-down} 2640 150 0 0 0.2 0.2 {}
T {Two mirror-image halves: out follows inp - inn, outb follows inn - inp, so the edges that the doubler uses come from identical circuits.} 0 -560 0 0 0.25 0.25 {}
T {Pair and mirror sized by the MA/MB aspect-ratio relation of A Dual band CMOS VCO with a Balanced Duty Cycle Buffer, section 2.} 0 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1100 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l141 lab=inp}
C {lab_pin.sym} 0 1130 0 0 {name=l142 lab=vss}
T {wire load, tap to the buffer} 40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1100 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1070 0 0 {name=l143 lab=inn}
C {lab_pin.sym} 300 1130 0 0 {name=l144 lab=vss}
T {wire load, tap to the buffer} 340 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1100 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 1070 0 0 {name=l145 lab=out}
C {lab_pin.sym} 600 1130 0 0 {name=l146 lab=vss}
T {wire load, buffer to the doubler} 640 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1100 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 1070 0 0 {name=l147 lab=outb}
C {lab_pin.sym} 900 1130 0 0 {name=l148 lab=vss}
T {wire load, buffer to the doubler} 940 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1100 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 0 {name=l149 lab=vbn}
C {lab_pin.sym} 1200 1130 0 0 {name=l150 lab=vss}
T {wire load, bias line from the ring} 1240 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1100 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1070 0 0 {name=l151 lab=trim0}
C {lab_pin.sym} 1500 1130 0 0 {name=l152 lab=vss}
T {wire load, trim line} 1540 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1100 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 1070 0 0 {name=l153 lab=trim1}
C {lab_pin.sym} 1800 1130 0 0 {name=l154 lab=vss}
T {wire load, trim line} 1840 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1100 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 1070 0 0 {name=l155 lab=trim2}
C {lab_pin.sym} 2100 1130 0 0 {name=l156 lab=vss}
T {wire load, trim line} 2140 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1100 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 1070 0 0 {name=l157 lab=trim3}
C {lab_pin.sym} 2400 1130 0 0 {name=l158 lab=vss}
T {wire load, trim line} 2440 1050 0 0 0.2 0.2 {}
