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
T {input pair: as small as before, so the ring tuning holds} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M2T l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l5 lab=a_t}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 230 0 0 {name=l7 lab=tail_t}
C {lab_pin.sym} 320 200 0 0 {name=l8 lab=vss}
T {input pair, output side} 340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3T l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=d_t}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=d_t}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vdd}
T {mirror diode: balanced level of node a near the first inverter trip (MA/MB relation)} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M4T l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l14 lab=a_t}
C {lab_pin.sym} 280 0 0 0 {name=l15 lab=d_t}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vdd}
T {mirror output, same as the diode} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M5T l=0.26u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=tail_t}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=vss}
T {tail: 10 units of 1u/0.26u, about 64 uA; L of the ring tail diode} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MC0T l=0.13u w=1.10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l21 lab=trim0}
C {lab_pin.sym} -20 700 0 0 {name=l22 lab=a_t}
C {lab_pin.sym} 20 730 0 0 {name=l23 lab=trim0}
C {lab_pin.sym} 20 700 0 0 {name=l24 lab=vss}
T {trim MOS capacitor on node a, off when its bit is high, 1 unit} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MC1T l=0.13u w=2.20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l25 lab=trim1}
C {lab_pin.sym} 280 700 0 0 {name=l26 lab=a_t}
C {lab_pin.sym} 320 730 0 0 {name=l27 lab=trim1}
C {lab_pin.sym} 320 700 0 0 {name=l28 lab=vss}
T {trim MOS capacitor on node a, off when its bit is high, 2 units} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MC2T l=0.13u w=4.40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l29 lab=trim2}
C {lab_pin.sym} 580 700 0 0 {name=l30 lab=a_t}
C {lab_pin.sym} 620 730 0 0 {name=l31 lab=trim2}
C {lab_pin.sym} 620 700 0 0 {name=l32 lab=vss}
T {trim MOS capacitor on node a, off when its bit is high, 4 units} 640 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=MC3T l=0.13u w=8.80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=l33 lab=trim3}
C {lab_pin.sym} 880 700 0 0 {name=l34 lab=a_t}
C {lab_pin.sym} 920 730 0 0 {name=l35 lab=trim3}
C {lab_pin.sym} 920 700 0 0 {name=l36 lab=vss}
T {trim MOS capacitor on node a, off when its bit is high, 8 units} 940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M6T l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l38 lab=b_t}
C {lab_pin.sym} 580 0 0 0 {name=l39 lab=a_t}
C {lab_pin.sym} 620 0 0 0 {name=l40 lab=vdd}
T {first inverter: trip at the balanced level of node a} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M7T l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l41 lab=b_t}
C {lab_pin.sym} 580 200 0 0 {name=l42 lab=a_t}
C {lab_pin.sym} 620 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=vss}
T {first inverter pull-down} 640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M8T l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l46 lab=out}
C {lab_pin.sym} 880 0 0 0 {name=l47 lab=b_t}
C {lab_pin.sym} 920 0 0 0 {name=l48 lab=vdd}
T {output inverter} 940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M9T l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l49 lab=out}
C {lab_pin.sym} 880 200 0 0 {name=l50 lab=b_t}
C {lab_pin.sym} 920 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l52 lab=vss}
T {output inverter pull-down} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M10T l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l54 lab=b_b}
C {lab_pin.sym} 1180 0 0 0 {name=l55 lab=b_t}
C {lab_pin.sym} 1220 0 0 0 {name=l56 lab=vdd}
T {cross-coupled inverter} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M11T l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l57 lab=b_b}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=b_t}
C {lab_pin.sym} 1220 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l60 lab=vss}
T {cross-coupled inverter pull-down} 1240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M1B l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l61 lab=d_b}
C {lab_pin.sym} 1580 200 0 0 {name=l62 lab=inn}
C {lab_pin.sym} 1620 230 0 0 {name=l63 lab=tail_b}
C {lab_pin.sym} 1620 200 0 0 {name=l64 lab=vss}
T {input pair: as small as before, so the ring tuning holds} 1640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=M2B l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l65 lab=a_b}
C {lab_pin.sym} 1880 200 0 0 {name=l66 lab=inp}
C {lab_pin.sym} 1920 230 0 0 {name=l67 lab=tail_b}
C {lab_pin.sym} 1920 200 0 0 {name=l68 lab=vss}
T {input pair, output side} 1940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M3B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l70 lab=d_b}
C {lab_pin.sym} 1580 0 0 0 {name=l71 lab=d_b}
C {lab_pin.sym} 1620 0 0 0 {name=l72 lab=vdd}
T {mirror diode: balanced level of node a near the first inverter trip (MA/MB relation)} 1640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=M4B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1920 30 0 0 {name=l74 lab=a_b}
C {lab_pin.sym} 1880 0 0 0 {name=l75 lab=d_b}
C {lab_pin.sym} 1920 0 0 0 {name=l76 lab=vdd}
T {mirror output, same as the diode} 1940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M5B l=0.26u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l77 lab=tail_b}
C {lab_pin.sym} 1580 400 0 0 {name=l78 lab=vbn}
C {lab_pin.sym} 1620 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l80 lab=vss}
T {tail: 10 units of 1u/0.26u, about 64 uA; L of the ring tail diode} 1640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=MC0B l=0.13u w=1.10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l81 lab=trim0}
C {lab_pin.sym} 1580 700 0 0 {name=l82 lab=a_b}
C {lab_pin.sym} 1620 730 0 0 {name=l83 lab=trim0}
C {lab_pin.sym} 1620 700 0 0 {name=l84 lab=vss}
T {trim MOS capacitor on node a, off when its bit is high, 1 unit} 1640 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 700 0 0 {name=MC1B l=0.13u w=2.20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 670 0 0 {name=l85 lab=trim1}
C {lab_pin.sym} 1880 700 0 0 {name=l86 lab=a_b}
C {lab_pin.sym} 1920 730 0 0 {name=l87 lab=trim1}
C {lab_pin.sym} 1920 700 0 0 {name=l88 lab=vss}
T {trim MOS capacitor on node a, off when its bit is high, 2 units} 1940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 700 0 0 {name=MC2B l=0.13u w=4.40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 670 0 0 {name=l89 lab=trim2}
C {lab_pin.sym} 2180 700 0 0 {name=l90 lab=a_b}
C {lab_pin.sym} 2220 730 0 0 {name=l91 lab=trim2}
C {lab_pin.sym} 2220 700 0 0 {name=l92 lab=vss}
T {trim MOS capacitor on node a, off when its bit is high, 4 units} 2240 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 700 0 0 {name=MC3B l=0.13u w=8.80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 670 0 0 {name=l93 lab=trim3}
C {lab_pin.sym} 2480 700 0 0 {name=l94 lab=a_b}
C {lab_pin.sym} 2520 730 0 0 {name=l95 lab=trim3}
C {lab_pin.sym} 2520 700 0 0 {name=l96 lab=vss}
T {trim MOS capacitor on node a, off when its bit is high, 8 units} 2540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=M6B l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 2220 30 0 0 {name=l98 lab=b_b}
C {lab_pin.sym} 2180 0 0 0 {name=l99 lab=a_b}
C {lab_pin.sym} 2220 0 0 0 {name=l100 lab=vdd}
T {first inverter: trip at the balanced level of node a} 2240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=M7B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l101 lab=b_b}
C {lab_pin.sym} 2180 200 0 0 {name=l102 lab=a_b}
C {lab_pin.sym} 2220 230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2220 200 0 0 {name=l104 lab=vss}
T {first inverter pull-down} 2240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=M8B l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 2520 30 0 0 {name=l106 lab=outb}
C {lab_pin.sym} 2480 0 0 0 {name=l107 lab=b_b}
C {lab_pin.sym} 2520 0 0 0 {name=l108 lab=vdd}
T {output inverter} 2540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=M9B l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 170 0 0 {name=l109 lab=outb}
C {lab_pin.sym} 2480 200 0 0 {name=l110 lab=b_b}
C {lab_pin.sym} 2520 230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2520 200 0 0 {name=l112 lab=vss}
T {output inverter pull-down} 2540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M10B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 2820 30 0 0 {name=l114 lab=b_t}
C {lab_pin.sym} 2780 0 0 0 {name=l115 lab=b_b}
C {lab_pin.sym} 2820 0 0 0 {name=l116 lab=vdd}
T {cross-coupled inverter} 2840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=M11B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l117 lab=b_t}
C {lab_pin.sym} 2780 200 0 0 {name=l118 lab=b_b}
C {lab_pin.sym} 2820 230 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2820 200 0 0 {name=l120 lab=vss}
T {cross-coupled inverter pull-down} 2840 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1100 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 0 1070 0 0 {name=l121 lab=inp}
C {lab_pin.sym} 0 1130 0 0 {name=l122 lab=vss}
T {wire load, tap to the buffer} 40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1100 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 300 1070 0 0 {name=l123 lab=inn}
C {lab_pin.sym} 300 1130 0 0 {name=l124 lab=vss}
T {wire load, tap to the buffer} 340 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1100 0 0 {name=CW2 model=cparasitic C=7f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 600 1070 0 0 {name=l125 lab=out}
C {lab_pin.sym} 600 1130 0 0 {name=l126 lab=vss}
T {wire load, buffer to the doubler} 640 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1100 0 0 {name=CW3 model=cparasitic C=7f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 900 1070 0 0 {name=l127 lab=outb}
C {lab_pin.sym} 900 1130 0 0 {name=l128 lab=vss}
T {wire load, buffer to the doubler} 940 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1100 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1200 1070 0 0 {name=l129 lab=vbn}
C {lab_pin.sym} 1200 1130 0 0 {name=l130 lab=vss}
T {wire load, bias line} 1240 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1100 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1500 1070 0 0 {name=l131 lab=trim0}
C {lab_pin.sym} 1500 1130 0 0 {name=l132 lab=vss}
T {wire load, trim line} 1540 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1100 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1800 1070 0 0 {name=l133 lab=trim1}
C {lab_pin.sym} 1800 1130 0 0 {name=l134 lab=vss}
T {wire load, trim line} 1840 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1100 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2100 1070 0 0 {name=l135 lab=trim2}
C {lab_pin.sym} 2100 1130 0 0 {name=l136 lab=vss}
T {wire load, trim line} 2140 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1100 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2400 1070 0 0 {name=l137 lab=trim3}
C {lab_pin.sym} 2400 1130 0 0 {name=l138 lab=vss}
T {wire load, trim line} 2440 1050 0 0 0.2 0.2 {}
T {Two mirror-image halves: out follows inp - inn and outb follows inn - inp.} 0 -640 0 0 0.25 0.25 {}
T {Pair and mirror sized by the MA/MB relation of A Dual band CMOS VCO with a Balanced Duty Cycle Buffer, section 2.} 0 -600 0 0 0.25 0.25 {}
T {The trim removes MOS capacitance from node a, so every code moves both X edges by the same time, set by the tail current.} 0 -560 0 0 0.25 0.25 {}
T {The cross-coupled inverters on b_t and b_b hold the two halves together, which keeps the single-ended duty near 50 % over corners.} 0 -520 0 0 0.25 0.25 {}
