v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p_x lab=x}
C {ipin.sym} -600 -360 0 0 {name=p_xb lab=xb}
C {ipin.sym} -600 -320 0 0 {name=p_y lab=y}
C {ipin.sym} -600 -280 0 0 {name=p_yb lab=yb}
C {opin.sym} -600 -240 0 0 {name=p_clk2x lab=clk2x}
C {opin.sym} -600 -200 0 0 {name=p_clk1x lab=clk1x}
C {iopin.sym} -600 -160 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -120 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1A l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=pu0a}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=s}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=x}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {pull-up: sized so that s rises as fast as it falls} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP2A l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l6 lab=pu0a}
C {lab_pin.sym} -20 -200 0 0 {name=l7 lab=yb}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vdd}
T {pull-up, rail side} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP3A l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=pu1a}
C {lab_pin.sym} 320 30 0 0 {name=l10 lab=s}
C {lab_pin.sym} 280 0 0 0 {name=l11 lab=xb}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vdd}
T {pull-up: sized so that s rises as fast as it falls} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP4A l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 320 -170 0 0 {name=l14 lab=pu1a}
C {lab_pin.sym} 280 -200 0 0 {name=l15 lab=y}
C {lab_pin.sym} 320 -200 0 0 {name=l16 lab=vdd}
T {pull-up, rail side} 340 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN1A l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=s}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=x}
C {lab_pin.sym} 620 30 0 0 {name=l19 lab=pd0a}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vss}
T {pull-down} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN2A l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l21 lab=pd0a}
C {lab_pin.sym} 580 200 0 0 {name=l22 lab=y}
C {lab_pin.sym} 620 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l24 lab=vss}
T {pull-down, rail side} 640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN3A l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l25 lab=s}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=xb}
C {lab_pin.sym} 920 30 0 0 {name=l27 lab=pd1a}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=vss}
T {pull-down} 940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MN4A l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l29 lab=pd1a}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=yb}
C {lab_pin.sym} 920 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l32 lab=vss}
T {pull-down, rail side} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MP1B l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l33 lab=pu0b}
C {lab_pin.sym} 1320 30 0 0 {name=l34 lab=sb}
C {lab_pin.sym} 1280 0 0 0 {name=l35 lab=y}
C {lab_pin.sym} 1320 0 0 0 {name=l36 lab=vdd}
T {pull-up: sized so that s rises as fast as it falls} 1340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MP2B l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1320 -170 0 0 {name=l38 lab=pu0b}
C {lab_pin.sym} 1280 -200 0 0 {name=l39 lab=x}
C {lab_pin.sym} 1320 -200 0 0 {name=l40 lab=vdd}
T {pull-up, rail side} 1340 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP3B l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l41 lab=pu1b}
C {lab_pin.sym} 1620 30 0 0 {name=l42 lab=sb}
C {lab_pin.sym} 1580 0 0 0 {name=l43 lab=yb}
C {lab_pin.sym} 1620 0 0 0 {name=l44 lab=vdd}
T {pull-up: sized so that s rises as fast as it falls} 1640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MP4B l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1620 -170 0 0 {name=l46 lab=pu1b}
C {lab_pin.sym} 1580 -200 0 0 {name=l47 lab=xb}
C {lab_pin.sym} 1620 -200 0 0 {name=l48 lab=vdd}
T {pull-up, rail side} 1640 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=MN1B l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l49 lab=sb}
C {lab_pin.sym} 1880 0 0 0 {name=l50 lab=y}
C {lab_pin.sym} 1920 30 0 0 {name=l51 lab=pd0b}
C {lab_pin.sym} 1920 0 0 0 {name=l52 lab=vss}
T {pull-down} 1940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=MN2B l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l53 lab=pd0b}
C {lab_pin.sym} 1880 200 0 0 {name=l54 lab=xb}
C {lab_pin.sym} 1920 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1920 200 0 0 {name=l56 lab=vss}
T {pull-down, rail side} 1940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MN3B l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l57 lab=sb}
C {lab_pin.sym} 2180 0 0 0 {name=l58 lab=yb}
C {lab_pin.sym} 2220 30 0 0 {name=l59 lab=pd1b}
C {lab_pin.sym} 2220 0 0 0 {name=l60 lab=vss}
T {pull-down} 2240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MN4B l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l61 lab=pd1b}
C {lab_pin.sym} 2180 200 0 0 {name=l62 lab=x}
C {lab_pin.sym} 2220 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2220 200 0 0 {name=l64 lab=vss}
T {pull-down, rail side} 2240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MP5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 2620 30 0 0 {name=l66 lab=sb}
C {lab_pin.sym} 2580 0 0 0 {name=l67 lab=s}
C {lab_pin.sym} 2620 0 0 0 {name=l68 lab=vdd}
T {cross-coupled inverter: pulls s and sb together} 2640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=MN5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l69 lab=sb}
C {lab_pin.sym} 2580 200 0 0 {name=l70 lab=s}
C {lab_pin.sym} 2620 230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2620 200 0 0 {name=l72 lab=vss}
T {cross-coupled inverter pull-down} 2640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 0 0 0 {name=MP6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 2920 30 0 0 {name=l74 lab=s}
C {lab_pin.sym} 2880 0 0 0 {name=l75 lab=sb}
C {lab_pin.sym} 2920 0 0 0 {name=l76 lab=vdd}
T {cross-coupled inverter: pulls s and sb together} 2940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 200 0 0 {name=MN6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 170 0 0 {name=l77 lab=s}
C {lab_pin.sym} 2880 200 0 0 {name=l78 lab=sb}
C {lab_pin.sym} 2920 230 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2920 200 0 0 {name=l80 lab=vss}
T {cross-coupled inverter pull-down} 2940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 3220 30 0 0 {name=l82 lab=sn}
C {lab_pin.sym} 3180 0 0 0 {name=l83 lab=s}
C {lab_pin.sym} 3220 0 0 0 {name=l84 lab=vdd}
T {first inverter} 3240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 170 0 0 {name=l85 lab=sn}
C {lab_pin.sym} 3180 200 0 0 {name=l86 lab=s}
C {lab_pin.sym} 3220 230 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 3220 200 0 0 {name=l88 lab=vss}
T {first inverter pull-down} 3240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=MP8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 3520 30 0 0 {name=l90 lab=clk2x}
C {lab_pin.sym} 3480 0 0 0 {name=l91 lab=sn}
C {lab_pin.sym} 3520 0 0 0 {name=l92 lab=vdd}
T {clk2x driver: output stage input and wire} 3540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 200 0 0 {name=MN8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 170 0 0 {name=l93 lab=clk2x}
C {lab_pin.sym} 3480 200 0 0 {name=l94 lab=sn}
C {lab_pin.sym} 3520 230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 3520 200 0 0 {name=l96 lab=vss}
T {clk2x driver pull-down} 3540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 0 0 0 {name=MP9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 3820 30 0 0 {name=l98 lab=sbn}
C {lab_pin.sym} 3780 0 0 0 {name=l99 lab=sb}
C {lab_pin.sym} 3820 0 0 0 {name=l100 lab=vdd}
T {dummy first inverter on sb} 3840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 200 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 170 0 0 {name=l101 lab=sbn}
C {lab_pin.sym} 3780 200 0 0 {name=l102 lab=sb}
C {lab_pin.sym} 3820 230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 3820 200 0 0 {name=l104 lab=vss}
T {dummy first inverter pull-down} 3840 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP1C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l106 lab=nd}
C {lab_pin.sym} -20 600 0 0 {name=l107 lab=x}
C {lab_pin.sym} 20 600 0 0 {name=l108 lab=vdd}
T {AND NAND pull-up} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MP2C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 320 630 0 0 {name=l110 lab=nd}
C {lab_pin.sym} 280 600 0 0 {name=l111 lab=y}
C {lab_pin.sym} 320 600 0 0 {name=l112 lab=vdd}
T {AND NAND pull-up} 340 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MN1C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l113 lab=nd}
C {lab_pin.sym} 580 600 0 0 {name=l114 lab=x}
C {lab_pin.sym} 620 630 0 0 {name=l115 lab=stc}
C {lab_pin.sym} 620 600 0 0 {name=l116 lab=vss}
T {AND NAND stack, x on top: the tap load of the first buffers} 640 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MN2C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l117 lab=stc}
C {lab_pin.sym} 880 600 0 0 {name=l118 lab=y}
C {lab_pin.sym} 920 630 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l120 lab=vss}
T {AND NAND stack, y at the rail} 940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MP3C l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1220 630 0 0 {name=l122 lab=and1}
C {lab_pin.sym} 1180 600 0 0 {name=l123 lab=nd}
C {lab_pin.sym} 1220 600 0 0 {name=l124 lab=vdd}
T {AND first inverter: small, so nd and the taps stay lightly loaded} 1240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MN3C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l125 lab=and1}
C {lab_pin.sym} 1480 600 0 0 {name=l126 lab=nd}
C {lab_pin.sym} 1520 630 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l128 lab=vss}
T {AND first inverter pull-down} 1540 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MP1D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 20 1130 0 0 {name=l130 lab=ndd}
C {lab_pin.sym} -20 1100 0 0 {name=l131 lab=xb}
C {lab_pin.sym} 20 1100 0 0 {name=l132 lab=vdd}
T {dummy NAND pull-up} 40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1100 0 0 {name=MP2D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 320 1130 0 0 {name=l134 lab=ndd}
C {lab_pin.sym} 280 1100 0 0 {name=l135 lab=yb}
C {lab_pin.sym} 320 1100 0 0 {name=l136 lab=vdd}
T {dummy NAND pull-up} 340 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MN1D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l137 lab=ndd}
C {lab_pin.sym} 580 1100 0 0 {name=l138 lab=xb}
C {lab_pin.sym} 620 1130 0 0 {name=l139 lab=std}
C {lab_pin.sym} 620 1100 0 0 {name=l140 lab=vss}
T {dummy NAND stack, xb on top} 640 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=MN2D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l141 lab=std}
C {lab_pin.sym} 880 1100 0 0 {name=l142 lab=yb}
C {lab_pin.sym} 920 1130 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 920 1100 0 0 {name=l144 lab=vss}
T {dummy NAND stack, yb at the rail} 940 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=MP3D l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1220 1130 0 0 {name=l146 lab=dummy}
C {lab_pin.sym} 1180 1100 0 0 {name=l147 lab=ndd}
C {lab_pin.sym} 1220 1100 0 0 {name=l148 lab=vdd}
T {dummy first inverter, as the AND} 1240 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1100 0 0 {name=MN3D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 0 {name=l149 lab=dummy}
C {lab_pin.sym} 1480 1100 0 0 {name=l150 lab=ndd}
C {lab_pin.sym} 1520 1130 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1520 1100 0 0 {name=l152 lab=vss}
T {dummy first inverter pull-down} 1540 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 0 1770 0 0 {name=l153 lab=x}
C {lab_pin.sym} 0 1830 0 0 {name=l154 lab=vss}
T {wire load, buffer to the doubler} 40 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1800 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 300 1770 0 0 {name=l155 lab=xb}
C {lab_pin.sym} 300 1830 0 0 {name=l156 lab=vss}
T {wire load, buffer to the doubler} 340 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1800 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 600 1770 0 0 {name=l157 lab=y}
C {lab_pin.sym} 600 1830 0 0 {name=l158 lab=vss}
T {wire load, buffer to the doubler} 640 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1800 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 900 1770 0 0 {name=l159 lab=yb}
C {lab_pin.sym} 900 1830 0 0 {name=l160 lab=vss}
T {wire load, buffer to the doubler} 940 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1800 0 0 {name=CW4 model=cparasitic C=4f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1200 1770 0 0 {name=l161 lab=clk2x}
C {lab_pin.sym} 1200 1830 0 0 {name=l162 lab=vss}
T {wire load, 40 um to the output driver} 1240 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1800 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1500 1770 0 0 {name=l163 lab=clk1x}
C {lab_pin.sym} 1500 1830 0 0 {name=l164 lab=vss}
T {wire load, to the divider clock} 1540 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1800 0 0 {name=CW6 model=cparasitic C=8f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1800 1770 0 0 {name=l165 lab=dummy}
C {lab_pin.sym} 1800 1830 0 0 {name=l166 lab=vss}
T {stands in for the divider clock load and its wire} 1840 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1800 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2100 1770 0 0 {name=l167 lab=sbn}
C {lab_pin.sym} 2100 1830 0 0 {name=l168 lab=vss}
T {stands in for the clk2x driver gate} 2140 1750 0 0 0.2 0.2 {}
T {Gate A (s = x xor y) has the X inputs next to its output, gate B (sb = x xnor y) the Y inputs.} 0 -640 0 0 0.25 0.25 {}
T {X edges reach s through a pull-up and sb through a pull-down, Y edges the other way round, so s and sb see mirror-image transitions for X and Y.} 0 -600 0 0 0.25 0.25 {}
T {Each input drives two PMOS and two NMOS in the XOR gates and one of each in a NAND, so x, xb, y and yb carry equal loads.} 0 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=MN4C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=lMN4Cd lab=nd}
C {lab_pin.sym} 580 2000 0 0 {name=lMN4Cg lab=y}
C {lab_pin.sym} 620 2030 0 0 {name=lMN4Cs lab=stc2}
C {lab_pin.sym} 620 2000 0 0 {name=lMN4Cb lab=vss}
T {AND NAND mirror stack, y on top, so x and y load alike} 640 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2000 0 0 {name=MN5C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1970 0 0 {name=lMN5Cd lab=stc2}
C {lab_pin.sym} 880 2000 0 0 {name=lMN5Cg lab=x}
C {lab_pin.sym} 920 2030 0 0 {name=lMN5Cs lab=vss}
C {lab_pin.sym} 920 2000 0 0 {name=lMN5Cb lab=vss}
T {AND NAND mirror stack, x at the rail} 940 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2300 0 0 {name=MN4D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2270 0 0 {name=lMN4Dd lab=ndd}
C {lab_pin.sym} 580 2300 0 0 {name=lMN4Dg lab=yb}
C {lab_pin.sym} 620 2330 0 0 {name=lMN4Ds lab=std2}
C {lab_pin.sym} 620 2300 0 0 {name=lMN4Db lab=vss}
T {dummy NAND mirror stack, yb on top} 640 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2300 0 0 {name=MN5D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2270 0 0 {name=lMN5Dd lab=std2}
C {lab_pin.sym} 880 2300 0 0 {name=lMN5Dg lab=xb}
C {lab_pin.sym} 920 2330 0 0 {name=lMN5Ds lab=vss}
C {lab_pin.sym} 920 2300 0 0 {name=lMN5Db lab=vss}
T {dummy NAND mirror stack, xb at the rail} 940 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2600 0 0 {name=MP6C l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 0 {name=lMP6Cs lab=vdd}
C {lab_pin.sym} 1220 2630 0 0 {name=lMP6Cd lab=and2}
C {lab_pin.sym} 1180 2600 0 0 {name=lMP6Cg lab=and1}
C {lab_pin.sym} 1220 2600 0 0 {name=lMP6Cb lab=vdd}
T {AND taper, second stage} 1240 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2600 0 0 {name=MN6C l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2570 0 0 {name=lMN6Cd lab=and2}
C {lab_pin.sym} 1480 2600 0 0 {name=lMN6Cg lab=and1}
C {lab_pin.sym} 1520 2630 0 0 {name=lMN6Cs lab=vss}
C {lab_pin.sym} 1520 2600 0 0 {name=lMN6Cb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2900 0 0 {name=MP7C l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2870 0 0 {name=lMP7Cs lab=vdd}
C {lab_pin.sym} 1220 2930 0 0 {name=lMP7Cd lab=clk1x}
C {lab_pin.sym} 1180 2900 0 0 {name=lMP7Cg lab=and2}
C {lab_pin.sym} 1220 2900 0 0 {name=lMP7Cb lab=vdd}
T {AND taper, output: full swing into the divider for a 25 % pulse at 865 MHz, slow} 1240 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2900 0 0 {name=MN7C l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2870 0 0 {name=lMN7Cd lab=clk1x}
C {lab_pin.sym} 1480 2900 0 0 {name=lMN7Cg lab=and2}
C {lab_pin.sym} 1520 2930 0 0 {name=lMN7Cs lab=vss}
C {lab_pin.sym} 1520 2900 0 0 {name=lMN7Cb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3200 0 0 {name=MP6D l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 0 {name=lMP6Ds lab=vdd}
C {lab_pin.sym} 1220 3230 0 0 {name=lMP6Dd lab=dummy2}
C {lab_pin.sym} 1180 3200 0 0 {name=lMP6Dg lab=dummy}
C {lab_pin.sym} 1220 3200 0 0 {name=lMP6Db lab=vdd}
T {dummy taper, loads the dummy inverter as the AND loads its own} 1240 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3200 0 0 {name=MN6D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3170 0 0 {name=lMN6Dd lab=dummy2}
C {lab_pin.sym} 1480 3200 0 0 {name=lMN6Dg lab=dummy}
C {lab_pin.sym} 1520 3230 0 0 {name=lMN6Ds lab=vss}
C {lab_pin.sym} 1520 3200 0 0 {name=lMN6Db lab=vss}
