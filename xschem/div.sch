v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 40 0 0 {name=p2 lab=nsel0}
C {ipin.sym} -400 80 0 0 {name=p3 lab=nsel1}
C {opin.sym} -400 120 0 0 {name=p4 lab=fb}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -200 400 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -240 400 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -160 400 0 0 {name=l2 lab=ck0}
T {clock inverter: the 75 % high phase evaluates, the 25 % low phase precharges} -240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 300 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -300 270 0 0 {name=l3 lab=clk}
C {lab_pin.sym} -300 330 0 0 {name=l4 lab=vss}
T {wire load, clk from the AND gate} -280 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -100 300 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -100 270 0 0 {name=l5 lab=ck0}
C {lab_pin.sym} -100 330 0 0 {name=l6 lab=vss}
T {wire load, ck0 over the first cell} -80 290 0 0 0.2 0.2 {}
T {2/3 cell 0: A+ = NOT(A OR (B AND s0)), B+ = A, MB+ = NOT(modin AND B)} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=a0_p1}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=a0}
T {AOI pull-up: three in series, so 3x the nmos width} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 0 {name=l11 lab=a0_p2}
C {lab_pin.sym} 20 90 0 0 {name=l12 lab=a0_p1}
C {lab_pin.sym} 20 120 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -20 120 0 0 {name=l14 lab=b0}
T {AOI pull-up, B branch} 40 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 150 0 0 {name=l15 lab=a0_p2}
C {lab_pin.sym} 220 90 0 0 {name=l16 lab=a0_p1}
C {lab_pin.sym} 220 120 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 180 120 0 0 {name=l18 lab=s0}
T {AOI pull-up, swallow branch} 240 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=xa0}
C {lab_pin.sym} 20 210 0 0 {name=l20 lab=a0_p2}
C {lab_pin.sym} 20 240 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l22 lab=ck0}
T {clocked pmos next to the node: no charge sharing while held} 40 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=xa0}
C {lab_pin.sym} 20 390 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 20 360 0 0 {name=l25 lab=vss}
C {lab_pin.sym} -20 360 0 0 {name=l26 lab=a0}
T {AOI pull-down, A} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l27 lab=xa0}
C {lab_pin.sym} 220 390 0 0 {name=l28 lab=a0_n1}
C {lab_pin.sym} 220 360 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 180 360 0 0 {name=l30 lab=s0}
T {AOI pull-down: slow s next to XA, so B never shares charge onto it} 240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l31 lab=a0_n1}
C {lab_pin.sym} 220 510 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 220 480 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 180 480 0 0 {name=l34 lab=b0}
T {AOI pull-down: B at the foot discharges the stack node} 240 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l35 lab=ya0}
C {lab_pin.sym} 520 -30 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l38 lab=ck0}
T {precharge: small, only the stage-3 gates load it} 540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 120 0 0 {name=M9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 90 0 0 {name=l39 lab=ya0}
C {lab_pin.sym} 520 150 0 0 {name=l40 lab=a0s_n2}
C {lab_pin.sym} 520 120 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 480 120 0 0 {name=l42 lab=xa0}
T {evaluate: must discharge within the clock high phase} 540 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 240 0 0 {name=M10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 210 0 0 {name=l43 lab=a0s_n2}
C {lab_pin.sym} 520 270 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 520 240 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 480 240 0 0 {name=l46 lab=ck0}
T {clocked foot, same width as the stack above} 540 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 0 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 30 0 0 {name=l47 lab=a0}
C {lab_pin.sym} 780 -30 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l50 lab=ya0}
T {output pull-up: drives the feedback and one inverter} 800 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 120 0 0 {name=M12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 90 0 0 {name=l51 lab=a0}
C {lab_pin.sym} 780 150 0 0 {name=l52 lab=a0s_n3}
C {lab_pin.sym} 780 120 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 740 120 0 0 {name=l54 lab=ck0}
T {clocked device next to the output to avoid charge sharing} 800 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 240 0 0 {name=M13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 210 0 0 {name=l55 lab=a0s_n3}
C {lab_pin.sym} 780 270 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 780 240 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 740 240 0 0 {name=l58 lab=ya0}
T {output pull-down stack} 800 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l59 lab=b0_p1}
C {lab_pin.sym} 1120 -30 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 1120 0 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1080 0 0 0 {name=l62 lab=ab0}
T {inverter pull-up, two in series} 1140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 120 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 150 0 0 {name=l63 lab=xb0}
C {lab_pin.sym} 1120 90 0 0 {name=l64 lab=b0_p1}
C {lab_pin.sym} 1120 120 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1080 120 0 0 {name=l66 lab=ck0}
T {clocked pmos next to the node} 1140 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 240 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 210 0 0 {name=l67 lab=xb0}
C {lab_pin.sym} 1120 270 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1120 240 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1080 240 0 0 {name=l70 lab=ab0}
T {inverter pull-down} 1140 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l71 lab=yb0}
C {lab_pin.sym} 1420 -30 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l74 lab=ck0}
T {precharge: small, only the stage-3 gates load it} 1440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=M18 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 90 0 0 {name=l75 lab=yb0}
C {lab_pin.sym} 1420 150 0 0 {name=l76 lab=b0s_n2}
C {lab_pin.sym} 1420 120 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1380 120 0 0 {name=l78 lab=xb0}
T {evaluate: must discharge within the clock high phase} 1440 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 240 0 0 {name=M19 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 210 0 0 {name=l79 lab=b0s_n2}
C {lab_pin.sym} 1420 270 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1420 240 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1380 240 0 0 {name=l82 lab=ck0}
T {clocked foot, same width as the stack above} 1440 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 0 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 30 0 0 {name=l83 lab=b0}
C {lab_pin.sym} 1680 -30 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 1680 0 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1640 0 0 0 {name=l86 lab=yb0}
T {output pull-up: drives the feedback and one inverter} 1700 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 120 0 0 {name=M21 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 90 0 0 {name=l87 lab=b0}
C {lab_pin.sym} 1680 150 0 0 {name=l88 lab=b0s_n3}
C {lab_pin.sym} 1680 120 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1640 120 0 0 {name=l90 lab=ck0}
T {clocked device next to the output to avoid charge sharing} 1700 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 240 0 0 {name=M22 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 210 0 0 {name=l91 lab=b0s_n3}
C {lab_pin.sym} 1680 270 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 1680 240 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1640 240 0 0 {name=l94 lab=yb0}
T {output pull-down stack} 1700 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 30 0 0 {name=l95 lab=m0_p1}
C {lab_pin.sym} 1920 -30 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 1920 0 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1880 0 0 0 {name=l98 lab=m1}
T {NAND pull-up, modin} 1940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l99 lab=m0_p1}
C {lab_pin.sym} 2120 -30 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l102 lab=b0}
T {NAND pull-up, B} 2140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 120 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 150 0 0 {name=l103 lab=xm0}
C {lab_pin.sym} 1920 90 0 0 {name=l104 lab=m0_p1}
C {lab_pin.sym} 1920 120 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1880 120 0 0 {name=l106 lab=ck0}
T {clocked pmos next to the node} 1940 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 240 0 0 {name=M26 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 210 0 0 {name=l107 lab=xm0}
C {lab_pin.sym} 1920 270 0 0 {name=l108 lab=m0_n1}
C {lab_pin.sym} 1920 240 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1880 240 0 0 {name=l110 lab=m1}
T {NAND pull-down, two in series} 1940 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 360 0 0 {name=M27 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 330 0 0 {name=l111 lab=m0_n1}
C {lab_pin.sym} 1920 390 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 1920 360 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1880 360 0 0 {name=l114 lab=b0}
T {NAND pull-down} 1940 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l115 lab=ym0}
C {lab_pin.sym} 2420 -30 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l118 lab=ck0}
T {precharge: small, only the stage-3 gates load it} 2440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 120 0 0 {name=M29 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 90 0 0 {name=l119 lab=ym0}
C {lab_pin.sym} 2420 150 0 0 {name=l120 lab=m0s_n2}
C {lab_pin.sym} 2420 120 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 2380 120 0 0 {name=l122 lab=xm0}
T {evaluate: must discharge within the clock high phase} 2440 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 240 0 0 {name=M30 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 210 0 0 {name=l123 lab=m0s_n2}
C {lab_pin.sym} 2420 270 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 2420 240 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 2380 240 0 0 {name=l126 lab=ck0}
T {clocked foot, same width as the stack above} 2440 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 0 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 30 0 0 {name=l127 lab=mb0}
C {lab_pin.sym} 2680 -30 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 2680 0 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 2640 0 0 0 {name=l130 lab=ym0}
T {output pull-up: drives the feedback and one inverter} 2700 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 120 0 0 {name=M32 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 90 0 0 {name=l131 lab=mb0}
C {lab_pin.sym} 2680 150 0 0 {name=l132 lab=m0s_n3}
C {lab_pin.sym} 2680 120 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 2640 120 0 0 {name=l134 lab=ck0}
T {clocked device next to the output to avoid charge sharing} 2700 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 240 0 0 {name=M33 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 210 0 0 {name=l135 lab=m0s_n3}
C {lab_pin.sym} 2680 270 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 2680 240 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 2640 240 0 0 {name=l138 lab=ym0}
T {output pull-down stack} 2700 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 0 {name=l139 lab=ab0}
C {lab_pin.sym} 2620 -30 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 2580 0 0 0 {name=l142 lab=a0}
T {AB: keeps the dynamic node A lightly loaded} 2640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 120 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 90 0 0 {name=l143 lab=ab0}
C {lab_pin.sym} 2620 150 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 2620 120 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 2580 120 0 0 {name=l146 lab=a0}
T {AB pull-down} 2640 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l147 lab=m0}
C {lab_pin.sym} 2820 -30 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 2820 0 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l150 lab=mb0}
T {M: modulus output to the cell before} 2840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 120 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 90 0 0 {name=l151 lab=m0}
C {lab_pin.sym} 2820 150 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 2820 120 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 2780 120 0 0 {name=l154 lab=mb0}
T {M pull-down} 2840 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=M38 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l155 lab=ck1}
C {lab_pin.sym} 3020 -30 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} 3020 0 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l158 lab=ab0}
T {clock of the next cell: 12 clocked gates and the wire} 3040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 120 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 90 0 0 {name=l159 lab=ck1}
C {lab_pin.sym} 3020 150 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 3020 120 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 2980 120 0 0 {name=l162 lab=ab0}
T {next-cell clock pull-down} 3040 100 0 0 0.2 0.2 {}
T {2/3 cell 1: A+ = NOT(A OR (B AND s1)), B+ = A, MB+ = NOT(modin AND B)} 0 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M40 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l163 lab=a1_p1}
C {lab_pin.sym} 20 770 0 0 {name=l164 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l166 lab=a1}
T {AOI pull-up: three in series, so 3x the nmos width} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 920 0 0 {name=M41 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 0 {name=l167 lab=a1_p2}
C {lab_pin.sym} 20 890 0 0 {name=l168 lab=a1_p1}
C {lab_pin.sym} 20 920 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} -20 920 0 0 {name=l170 lab=b1}
T {AOI pull-up, B branch} 40 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 920 0 0 {name=M42 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 950 0 0 {name=l171 lab=a1_p2}
C {lab_pin.sym} 220 890 0 0 {name=l172 lab=a1_p1}
C {lab_pin.sym} 220 920 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 180 920 0 0 {name=l174 lab=s1}
T {AOI pull-up, swallow branch} 240 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M43 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l175 lab=xa1}
C {lab_pin.sym} 20 1010 0 0 {name=l176 lab=a1_p2}
C {lab_pin.sym} 20 1040 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l178 lab=ck1}
T {clocked pmos next to the node: no charge sharing while held} 40 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l179 lab=xa1}
C {lab_pin.sym} 20 1190 0 0 {name=l180 lab=vss}
C {lab_pin.sym} 20 1160 0 0 {name=l181 lab=vss}
C {lab_pin.sym} -20 1160 0 0 {name=l182 lab=a1}
T {AOI pull-down, A} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1160 0 0 {name=M45 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1130 0 0 {name=l183 lab=xa1}
C {lab_pin.sym} 220 1190 0 0 {name=l184 lab=a1_n1}
C {lab_pin.sym} 220 1160 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 180 1160 0 0 {name=l186 lab=s1}
T {AOI pull-down: slow s next to XA, so B never shares charge onto it} 240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1280 0 0 {name=M46 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1250 0 0 {name=l187 lab=a1_n1}
C {lab_pin.sym} 220 1310 0 0 {name=l188 lab=vss}
C {lab_pin.sym} 220 1280 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 180 1280 0 0 {name=l190 lab=b1}
T {AOI pull-down: B at the foot discharges the stack node} 240 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 800 0 0 {name=M47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 830 0 0 {name=l191 lab=ya1}
C {lab_pin.sym} 520 770 0 0 {name=l192 lab=vdd}
C {lab_pin.sym} 520 800 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 480 800 0 0 {name=l194 lab=ck1}
T {precharge: small, only the stage-3 gates load it} 540 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 920 0 0 {name=M48 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 890 0 0 {name=l195 lab=ya1}
C {lab_pin.sym} 520 950 0 0 {name=l196 lab=a1s_n2}
C {lab_pin.sym} 520 920 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 480 920 0 0 {name=l198 lab=xa1}
T {evaluate: must discharge within the clock high phase} 540 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1040 0 0 {name=M49 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1010 0 0 {name=l199 lab=a1s_n2}
C {lab_pin.sym} 520 1070 0 0 {name=l200 lab=vss}
C {lab_pin.sym} 520 1040 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 480 1040 0 0 {name=l202 lab=ck1}
T {clocked foot, same width as the stack above} 540 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 800 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 830 0 0 {name=l203 lab=a1}
C {lab_pin.sym} 780 770 0 0 {name=l204 lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 740 800 0 0 {name=l206 lab=ya1}
T {output pull-up: drives the feedback and one inverter} 800 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 920 0 0 {name=M51 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 890 0 0 {name=l207 lab=a1}
C {lab_pin.sym} 780 950 0 0 {name=l208 lab=a1s_n3}
C {lab_pin.sym} 780 920 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 740 920 0 0 {name=l210 lab=ck1}
T {clocked device next to the output to avoid charge sharing} 800 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1040 0 0 {name=M52 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1010 0 0 {name=l211 lab=a1s_n3}
C {lab_pin.sym} 780 1070 0 0 {name=l212 lab=vss}
C {lab_pin.sym} 780 1040 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 740 1040 0 0 {name=l214 lab=ya1}
T {output pull-down stack} 800 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 800 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 830 0 0 {name=l215 lab=b1_p1}
C {lab_pin.sym} 1120 770 0 0 {name=l216 lab=vdd}
C {lab_pin.sym} 1120 800 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1080 800 0 0 {name=l218 lab=ab1}
T {inverter pull-up, two in series} 1140 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 920 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 950 0 0 {name=l219 lab=xb1}
C {lab_pin.sym} 1120 890 0 0 {name=l220 lab=b1_p1}
C {lab_pin.sym} 1120 920 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 1080 920 0 0 {name=l222 lab=ck1}
T {clocked pmos next to the node} 1140 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1040 0 0 {name=M55 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1010 0 0 {name=l223 lab=xb1}
C {lab_pin.sym} 1120 1070 0 0 {name=l224 lab=vss}
C {lab_pin.sym} 1120 1040 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 1080 1040 0 0 {name=l226 lab=ab1}
T {inverter pull-down} 1140 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=M56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 830 0 0 {name=l227 lab=yb1}
C {lab_pin.sym} 1420 770 0 0 {name=l228 lab=vdd}
C {lab_pin.sym} 1420 800 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 1380 800 0 0 {name=l230 lab=ck1}
T {precharge: small, only the stage-3 gates load it} 1440 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 920 0 0 {name=M57 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 890 0 0 {name=l231 lab=yb1}
C {lab_pin.sym} 1420 950 0 0 {name=l232 lab=b1s_n2}
C {lab_pin.sym} 1420 920 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 1380 920 0 0 {name=l234 lab=xb1}
T {evaluate: must discharge within the clock high phase} 1440 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1040 0 0 {name=M58 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1010 0 0 {name=l235 lab=b1s_n2}
C {lab_pin.sym} 1420 1070 0 0 {name=l236 lab=vss}
C {lab_pin.sym} 1420 1040 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 1380 1040 0 0 {name=l238 lab=ck1}
T {clocked foot, same width as the stack above} 1440 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 800 0 0 {name=M59 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 830 0 0 {name=l239 lab=b1}
C {lab_pin.sym} 1680 770 0 0 {name=l240 lab=vdd}
C {lab_pin.sym} 1680 800 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 1640 800 0 0 {name=l242 lab=yb1}
T {output pull-up: drives the feedback and one inverter} 1700 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 920 0 0 {name=M60 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 890 0 0 {name=l243 lab=b1}
C {lab_pin.sym} 1680 950 0 0 {name=l244 lab=b1s_n3}
C {lab_pin.sym} 1680 920 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 1640 920 0 0 {name=l246 lab=ck1}
T {clocked device next to the output to avoid charge sharing} 1700 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1040 0 0 {name=M61 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1010 0 0 {name=l247 lab=b1s_n3}
C {lab_pin.sym} 1680 1070 0 0 {name=l248 lab=vss}
C {lab_pin.sym} 1680 1040 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 1640 1040 0 0 {name=l250 lab=yb1}
T {output pull-down stack} 1700 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 800 0 0 {name=M62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 830 0 0 {name=l251 lab=m1_p1}
C {lab_pin.sym} 1920 770 0 0 {name=l252 lab=vdd}
C {lab_pin.sym} 1920 800 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 1880 800 0 0 {name=l254 lab=m2}
T {NAND pull-up, modin} 1940 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 830 0 0 {name=l255 lab=m1_p1}
C {lab_pin.sym} 2120 770 0 0 {name=l256 lab=vdd}
C {lab_pin.sym} 2120 800 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 2080 800 0 0 {name=l258 lab=b1}
T {NAND pull-up, B} 2140 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 920 0 0 {name=M64 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 950 0 0 {name=l259 lab=xm1}
C {lab_pin.sym} 1920 890 0 0 {name=l260 lab=m1_p1}
C {lab_pin.sym} 1920 920 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 1880 920 0 0 {name=l262 lab=ck1}
T {clocked pmos next to the node} 1940 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1040 0 0 {name=M65 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1010 0 0 {name=l263 lab=xm1}
C {lab_pin.sym} 1920 1070 0 0 {name=l264 lab=m1_n1}
C {lab_pin.sym} 1920 1040 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 1880 1040 0 0 {name=l266 lab=m2}
T {NAND pull-down, two in series} 1940 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1160 0 0 {name=M66 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1130 0 0 {name=l267 lab=m1_n1}
C {lab_pin.sym} 1920 1190 0 0 {name=l268 lab=vss}
C {lab_pin.sym} 1920 1160 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 1880 1160 0 0 {name=l270 lab=b1}
T {NAND pull-down} 1940 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=M67 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 830 0 0 {name=l271 lab=ym1}
C {lab_pin.sym} 2420 770 0 0 {name=l272 lab=vdd}
C {lab_pin.sym} 2420 800 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 2380 800 0 0 {name=l274 lab=ck1}
T {precharge: small, only the stage-3 gates load it} 2440 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 920 0 0 {name=M68 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 890 0 0 {name=l275 lab=ym1}
C {lab_pin.sym} 2420 950 0 0 {name=l276 lab=m1s_n2}
C {lab_pin.sym} 2420 920 0 0 {name=l277 lab=vss}
C {lab_pin.sym} 2380 920 0 0 {name=l278 lab=xm1}
T {evaluate: must discharge within the clock high phase} 2440 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1040 0 0 {name=M69 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1010 0 0 {name=l279 lab=m1s_n2}
C {lab_pin.sym} 2420 1070 0 0 {name=l280 lab=vss}
C {lab_pin.sym} 2420 1040 0 0 {name=l281 lab=vss}
C {lab_pin.sym} 2380 1040 0 0 {name=l282 lab=ck1}
T {clocked foot, same width as the stack above} 2440 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 800 0 0 {name=M70 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 830 0 0 {name=l283 lab=mb1}
C {lab_pin.sym} 2680 770 0 0 {name=l284 lab=vdd}
C {lab_pin.sym} 2680 800 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 2640 800 0 0 {name=l286 lab=ym1}
T {output pull-up: drives the feedback and one inverter} 2700 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 920 0 0 {name=M71 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 890 0 0 {name=l287 lab=mb1}
C {lab_pin.sym} 2680 950 0 0 {name=l288 lab=m1s_n3}
C {lab_pin.sym} 2680 920 0 0 {name=l289 lab=vss}
C {lab_pin.sym} 2640 920 0 0 {name=l290 lab=ck1}
T {clocked device next to the output to avoid charge sharing} 2700 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 1040 0 0 {name=M72 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1010 0 0 {name=l291 lab=m1s_n3}
C {lab_pin.sym} 2680 1070 0 0 {name=l292 lab=vss}
C {lab_pin.sym} 2680 1040 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 2640 1040 0 0 {name=l294 lab=ym1}
T {output pull-down stack} 2700 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 800 0 0 {name=M73 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 830 0 0 {name=l295 lab=ab1}
C {lab_pin.sym} 2620 770 0 0 {name=l296 lab=vdd}
C {lab_pin.sym} 2620 800 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 2580 800 0 0 {name=l298 lab=a1}
T {AB: keeps the dynamic node A lightly loaded} 2640 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 920 0 0 {name=M74 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 890 0 0 {name=l299 lab=ab1}
C {lab_pin.sym} 2620 950 0 0 {name=l300 lab=vss}
C {lab_pin.sym} 2620 920 0 0 {name=l301 lab=vss}
C {lab_pin.sym} 2580 920 0 0 {name=l302 lab=a1}
T {AB pull-down} 2640 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 800 0 0 {name=M75 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 830 0 0 {name=l303 lab=m1}
C {lab_pin.sym} 2820 770 0 0 {name=l304 lab=vdd}
C {lab_pin.sym} 2820 800 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 2780 800 0 0 {name=l306 lab=mb1}
T {M: modulus output to the cell before} 2840 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 920 0 0 {name=M76 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 890 0 0 {name=l307 lab=m1}
C {lab_pin.sym} 2820 950 0 0 {name=l308 lab=vss}
C {lab_pin.sym} 2820 920 0 0 {name=l309 lab=vss}
C {lab_pin.sym} 2780 920 0 0 {name=l310 lab=mb1}
T {M pull-down} 2840 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 800 0 0 {name=M77 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 830 0 0 {name=l311 lab=ck2}
C {lab_pin.sym} 3020 770 0 0 {name=l312 lab=vdd}
C {lab_pin.sym} 3020 800 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 2980 800 0 0 {name=l314 lab=ab1}
T {clock of the next cell: 12 clocked gates and the wire} 3040 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 920 0 0 {name=M78 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 890 0 0 {name=l315 lab=ck2}
C {lab_pin.sym} 3020 950 0 0 {name=l316 lab=vss}
C {lab_pin.sym} 3020 920 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 2980 920 0 0 {name=l318 lab=ab1}
T {next-cell clock pull-down} 3040 900 0 0 0.2 0.2 {}
T {2/3 cell 2: A+ = NOT(A OR (B AND s2)), B+ = A, MB+ = NOT(modin AND B)} 0 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M79 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l319 lab=a2_p1}
C {lab_pin.sym} 20 1570 0 0 {name=l320 lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l321 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l322 lab=a2}
T {AOI pull-up: three in series, so 3x the nmos width} 40 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1720 0 0 {name=M80 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1750 0 0 {name=l323 lab=a2_p2}
C {lab_pin.sym} 20 1690 0 0 {name=l324 lab=a2_p1}
C {lab_pin.sym} 20 1720 0 0 {name=l325 lab=vdd}
C {lab_pin.sym} -20 1720 0 0 {name=l326 lab=b2}
T {AOI pull-up, B branch} 40 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1720 0 0 {name=M81 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1750 0 0 {name=l327 lab=a2_p2}
C {lab_pin.sym} 220 1690 0 0 {name=l328 lab=a2_p1}
C {lab_pin.sym} 220 1720 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 180 1720 0 0 {name=l330 lab=vss}
T {AOI pull-up, swallow branch} 240 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1840 0 0 {name=M82 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l331 lab=xa2}
C {lab_pin.sym} 20 1810 0 0 {name=l332 lab=a2_p2}
C {lab_pin.sym} 20 1840 0 0 {name=l333 lab=vdd}
C {lab_pin.sym} -20 1840 0 0 {name=l334 lab=ck2}
T {clocked pmos next to the node: no charge sharing while held} 40 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1960 0 0 {name=M83 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 0 {name=l335 lab=xa2}
C {lab_pin.sym} 20 1990 0 0 {name=l336 lab=vss}
C {lab_pin.sym} 20 1960 0 0 {name=l337 lab=vss}
C {lab_pin.sym} -20 1960 0 0 {name=l338 lab=a2}
T {AOI pull-down, A} 40 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1960 0 0 {name=M84 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1930 0 0 {name=l339 lab=xa2}
C {lab_pin.sym} 220 1990 0 0 {name=l340 lab=a2_n1}
C {lab_pin.sym} 220 1960 0 0 {name=l341 lab=vss}
C {lab_pin.sym} 180 1960 0 0 {name=l342 lab=vss}
T {AOI pull-down: slow s next to XA, so B never shares charge onto it} 240 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2080 0 0 {name=M85 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2050 0 0 {name=l343 lab=a2_n1}
C {lab_pin.sym} 220 2110 0 0 {name=l344 lab=vss}
C {lab_pin.sym} 220 2080 0 0 {name=l345 lab=vss}
C {lab_pin.sym} 180 2080 0 0 {name=l346 lab=b2}
T {AOI pull-down: B at the foot discharges the stack node} 240 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1600 0 0 {name=M86 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1630 0 0 {name=l347 lab=ya2}
C {lab_pin.sym} 520 1570 0 0 {name=l348 lab=vdd}
C {lab_pin.sym} 520 1600 0 0 {name=l349 lab=vdd}
C {lab_pin.sym} 480 1600 0 0 {name=l350 lab=ck2}
T {precharge: small, only the stage-3 gates load it} 540 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1720 0 0 {name=M87 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1690 0 0 {name=l351 lab=ya2}
C {lab_pin.sym} 520 1750 0 0 {name=l352 lab=a2s_n2}
C {lab_pin.sym} 520 1720 0 0 {name=l353 lab=vss}
C {lab_pin.sym} 480 1720 0 0 {name=l354 lab=xa2}
T {evaluate: must discharge within the clock high phase} 540 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1840 0 0 {name=M88 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1810 0 0 {name=l355 lab=a2s_n2}
C {lab_pin.sym} 520 1870 0 0 {name=l356 lab=vss}
C {lab_pin.sym} 520 1840 0 0 {name=l357 lab=vss}
C {lab_pin.sym} 480 1840 0 0 {name=l358 lab=ck2}
T {clocked foot, same width as the stack above} 540 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1600 0 0 {name=M89 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1630 0 0 {name=l359 lab=a2}
C {lab_pin.sym} 780 1570 0 0 {name=l360 lab=vdd}
C {lab_pin.sym} 780 1600 0 0 {name=l361 lab=vdd}
C {lab_pin.sym} 740 1600 0 0 {name=l362 lab=ya2}
T {output pull-up: drives the feedback and one inverter} 800 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1720 0 0 {name=M90 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1690 0 0 {name=l363 lab=a2}
C {lab_pin.sym} 780 1750 0 0 {name=l364 lab=a2s_n3}
C {lab_pin.sym} 780 1720 0 0 {name=l365 lab=vss}
C {lab_pin.sym} 740 1720 0 0 {name=l366 lab=ck2}
T {clocked device next to the output to avoid charge sharing} 800 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1840 0 0 {name=M91 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1810 0 0 {name=l367 lab=a2s_n3}
C {lab_pin.sym} 780 1870 0 0 {name=l368 lab=vss}
C {lab_pin.sym} 780 1840 0 0 {name=l369 lab=vss}
C {lab_pin.sym} 740 1840 0 0 {name=l370 lab=ya2}
T {output pull-down stack} 800 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1600 0 0 {name=M92 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1630 0 0 {name=l371 lab=b2_p1}
C {lab_pin.sym} 1120 1570 0 0 {name=l372 lab=vdd}
C {lab_pin.sym} 1120 1600 0 0 {name=l373 lab=vdd}
C {lab_pin.sym} 1080 1600 0 0 {name=l374 lab=ab2}
T {inverter pull-up, two in series} 1140 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1720 0 0 {name=M93 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1750 0 0 {name=l375 lab=xb2}
C {lab_pin.sym} 1120 1690 0 0 {name=l376 lab=b2_p1}
C {lab_pin.sym} 1120 1720 0 0 {name=l377 lab=vdd}
C {lab_pin.sym} 1080 1720 0 0 {name=l378 lab=ck2}
T {clocked pmos next to the node} 1140 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1840 0 0 {name=M94 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1810 0 0 {name=l379 lab=xb2}
C {lab_pin.sym} 1120 1870 0 0 {name=l380 lab=vss}
C {lab_pin.sym} 1120 1840 0 0 {name=l381 lab=vss}
C {lab_pin.sym} 1080 1840 0 0 {name=l382 lab=ab2}
T {inverter pull-down} 1140 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1600 0 0 {name=M95 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1630 0 0 {name=l383 lab=yb2}
C {lab_pin.sym} 1420 1570 0 0 {name=l384 lab=vdd}
C {lab_pin.sym} 1420 1600 0 0 {name=l385 lab=vdd}
C {lab_pin.sym} 1380 1600 0 0 {name=l386 lab=ck2}
T {precharge: small, only the stage-3 gates load it} 1440 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1720 0 0 {name=M96 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1690 0 0 {name=l387 lab=yb2}
C {lab_pin.sym} 1420 1750 0 0 {name=l388 lab=b2s_n2}
C {lab_pin.sym} 1420 1720 0 0 {name=l389 lab=vss}
C {lab_pin.sym} 1380 1720 0 0 {name=l390 lab=xb2}
T {evaluate: must discharge within the clock high phase} 1440 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1840 0 0 {name=M97 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1810 0 0 {name=l391 lab=b2s_n2}
C {lab_pin.sym} 1420 1870 0 0 {name=l392 lab=vss}
C {lab_pin.sym} 1420 1840 0 0 {name=l393 lab=vss}
C {lab_pin.sym} 1380 1840 0 0 {name=l394 lab=ck2}
T {clocked foot, same width as the stack above} 1440 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 1600 0 0 {name=M98 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1630 0 0 {name=l395 lab=b2}
C {lab_pin.sym} 1680 1570 0 0 {name=l396 lab=vdd}
C {lab_pin.sym} 1680 1600 0 0 {name=l397 lab=vdd}
C {lab_pin.sym} 1640 1600 0 0 {name=l398 lab=yb2}
T {output pull-up: drives the feedback and one inverter} 1700 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1720 0 0 {name=M99 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1690 0 0 {name=l399 lab=b2}
C {lab_pin.sym} 1680 1750 0 0 {name=l400 lab=b2s_n3}
C {lab_pin.sym} 1680 1720 0 0 {name=l401 lab=vss}
C {lab_pin.sym} 1640 1720 0 0 {name=l402 lab=ck2}
T {clocked device next to the output to avoid charge sharing} 1700 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1840 0 0 {name=M100 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1810 0 0 {name=l403 lab=b2s_n3}
C {lab_pin.sym} 1680 1870 0 0 {name=l404 lab=vss}
C {lab_pin.sym} 1680 1840 0 0 {name=l405 lab=vss}
C {lab_pin.sym} 1640 1840 0 0 {name=l406 lab=yb2}
T {output pull-down stack} 1700 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1600 0 0 {name=M101 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1630 0 0 {name=l407 lab=m2_p1}
C {lab_pin.sym} 1920 1570 0 0 {name=l408 lab=vdd}
C {lab_pin.sym} 1920 1600 0 0 {name=l409 lab=vdd}
C {lab_pin.sym} 1880 1600 0 0 {name=l410 lab=vdd}
T {NAND pull-up, modin} 1940 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1600 0 0 {name=M102 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1630 0 0 {name=l411 lab=m2_p1}
C {lab_pin.sym} 2120 1570 0 0 {name=l412 lab=vdd}
C {lab_pin.sym} 2120 1600 0 0 {name=l413 lab=vdd}
C {lab_pin.sym} 2080 1600 0 0 {name=l414 lab=b2}
T {NAND pull-up, B} 2140 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1720 0 0 {name=M103 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1750 0 0 {name=l415 lab=xm2}
C {lab_pin.sym} 1920 1690 0 0 {name=l416 lab=m2_p1}
C {lab_pin.sym} 1920 1720 0 0 {name=l417 lab=vdd}
C {lab_pin.sym} 1880 1720 0 0 {name=l418 lab=ck2}
T {clocked pmos next to the node} 1940 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1840 0 0 {name=M104 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1810 0 0 {name=l419 lab=xm2}
C {lab_pin.sym} 1920 1870 0 0 {name=l420 lab=m2_n1}
C {lab_pin.sym} 1920 1840 0 0 {name=l421 lab=vss}
C {lab_pin.sym} 1880 1840 0 0 {name=l422 lab=vdd}
T {NAND pull-down, two in series} 1940 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1960 0 0 {name=M105 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1930 0 0 {name=l423 lab=m2_n1}
C {lab_pin.sym} 1920 1990 0 0 {name=l424 lab=vss}
C {lab_pin.sym} 1920 1960 0 0 {name=l425 lab=vss}
C {lab_pin.sym} 1880 1960 0 0 {name=l426 lab=b2}
T {NAND pull-down} 1940 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1600 0 0 {name=M106 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1630 0 0 {name=l427 lab=ym2}
C {lab_pin.sym} 2420 1570 0 0 {name=l428 lab=vdd}
C {lab_pin.sym} 2420 1600 0 0 {name=l429 lab=vdd}
C {lab_pin.sym} 2380 1600 0 0 {name=l430 lab=ck2}
T {precharge: small, only the stage-3 gates load it} 2440 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1720 0 0 {name=M107 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1690 0 0 {name=l431 lab=ym2}
C {lab_pin.sym} 2420 1750 0 0 {name=l432 lab=m2s_n2}
C {lab_pin.sym} 2420 1720 0 0 {name=l433 lab=vss}
C {lab_pin.sym} 2380 1720 0 0 {name=l434 lab=xm2}
T {evaluate: must discharge within the clock high phase} 2440 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1840 0 0 {name=M108 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1810 0 0 {name=l435 lab=m2s_n2}
C {lab_pin.sym} 2420 1870 0 0 {name=l436 lab=vss}
C {lab_pin.sym} 2420 1840 0 0 {name=l437 lab=vss}
C {lab_pin.sym} 2380 1840 0 0 {name=l438 lab=ck2}
T {clocked foot, same width as the stack above} 2440 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 1600 0 0 {name=M109 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 1630 0 0 {name=l439 lab=mb2}
C {lab_pin.sym} 2680 1570 0 0 {name=l440 lab=vdd}
C {lab_pin.sym} 2680 1600 0 0 {name=l441 lab=vdd}
C {lab_pin.sym} 2640 1600 0 0 {name=l442 lab=ym2}
T {output pull-up: drives the feedback and one inverter} 2700 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 1720 0 0 {name=M110 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1690 0 0 {name=l443 lab=mb2}
C {lab_pin.sym} 2680 1750 0 0 {name=l444 lab=m2s_n3}
C {lab_pin.sym} 2680 1720 0 0 {name=l445 lab=vss}
C {lab_pin.sym} 2640 1720 0 0 {name=l446 lab=ck2}
T {clocked device next to the output to avoid charge sharing} 2700 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 1840 0 0 {name=M111 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1810 0 0 {name=l447 lab=m2s_n3}
C {lab_pin.sym} 2680 1870 0 0 {name=l448 lab=vss}
C {lab_pin.sym} 2680 1840 0 0 {name=l449 lab=vss}
C {lab_pin.sym} 2640 1840 0 0 {name=l450 lab=ym2}
T {output pull-down stack} 2700 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1600 0 0 {name=M112 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1630 0 0 {name=l451 lab=ab2}
C {lab_pin.sym} 2620 1570 0 0 {name=l452 lab=vdd}
C {lab_pin.sym} 2620 1600 0 0 {name=l453 lab=vdd}
C {lab_pin.sym} 2580 1600 0 0 {name=l454 lab=a2}
T {AB: keeps the dynamic node A lightly loaded} 2640 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1720 0 0 {name=M113 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1690 0 0 {name=l455 lab=ab2}
C {lab_pin.sym} 2620 1750 0 0 {name=l456 lab=vss}
C {lab_pin.sym} 2620 1720 0 0 {name=l457 lab=vss}
C {lab_pin.sym} 2580 1720 0 0 {name=l458 lab=a2}
T {AB pull-down} 2640 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1600 0 0 {name=M114 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1630 0 0 {name=l459 lab=m2}
C {lab_pin.sym} 2820 1570 0 0 {name=l460 lab=vdd}
C {lab_pin.sym} 2820 1600 0 0 {name=l461 lab=vdd}
C {lab_pin.sym} 2780 1600 0 0 {name=l462 lab=mb2}
T {M: modulus output to the cell before} 2840 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1720 0 0 {name=M115 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1690 0 0 {name=l463 lab=m2}
C {lab_pin.sym} 2820 1750 0 0 {name=l464 lab=vss}
C {lab_pin.sym} 2820 1720 0 0 {name=l465 lab=vss}
C {lab_pin.sym} 2780 1720 0 0 {name=l466 lab=mb2}
T {M pull-down} 2840 1700 0 0 0.2 0.2 {}
T {cell 2 has modin tied high and p2 tied low, so the chain runs at 8 + 2 p1 + p0} 0 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 200 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3200 170 0 0 {name=l467 lab=ck1}
C {lab_pin.sym} 3200 230 0 0 {name=l468 lab=vss}
T {wire load, ck1 between cells} 3220 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 320 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3200 290 0 0 {name=l469 lab=ck2}
C {lab_pin.sym} 3200 350 0 0 {name=l470 lab=vss}
T {wire load, ck2 between cells} 3220 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 440 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3200 410 0 0 {name=l471 lab=m1}
C {lab_pin.sym} 3200 470 0 0 {name=l472 lab=vss}
T {wire load, m1 between cells} 3220 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 560 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3200 530 0 0 {name=l473 lab=mb1}
C {lab_pin.sym} 3200 590 0 0 {name=l474 lab=vss}
T {wire load, mb1 between cells} 3220 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 680 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3200 650 0 0 {name=l475 lab=m2}
C {lab_pin.sym} 3200 710 0 0 {name=l476 lab=vss}
T {wire load, m2 between cells} 3220 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 800 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3200 770 0 0 {name=l477 lab=mb2}
C {lab_pin.sym} 3200 830 0 0 {name=l478 lab=vss}
T {wire load, mb2 between cells} 3220 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 920 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3200 890 0 0 {name=l479 lab=s0}
C {lab_pin.sym} 3200 950 0 0 {name=l480 lab=vss}
T {wire load, s0 between cells} 3220 910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 1040 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3200 1010 0 0 {name=l481 lab=s1}
C {lab_pin.sym} 3200 1070 0 0 {name=l482 lab=vss}
T {wire load, s1 between cells} 3220 1030 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3600 200 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3540 180 0 0 {name=l483 lab=mb1}
C {lab_pin.sym} 3540 220 0 0 {name=l484 lab=nsel0}
C {lab_pin.sym} 3660 200 0 0 {name=l485 lab=s0}
T {s0: swallow in cell 0 for p0 = NOT nsel0} 3560 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3600 400 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3540 380 0 0 {name=l486 lab=nsel0}
C {lab_pin.sym} 3540 420 0 0 {name=l487 lab=nsel1}
C {lab_pin.sym} 3660 400 0 0 {name=l488 lab=p1b}
T {p1b: p1 = nsel0 OR nsel1} 3560 440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3600 600 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3540 580 0 0 {name=l489 lab=mb2}
C {lab_pin.sym} 3540 620 0 0 {name=l490 lab=p1b}
C {lab_pin.sym} 3660 600 0 0 {name=l491 lab=s1}
T {s1: swallow in cell 1} 3560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 800 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3500 770 0 0 {name=l492 lab=nsel0}
C {lab_pin.sym} 3500 830 0 0 {name=l493 lab=vss}
T {wire load, nsel0 port} 3520 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3700 800 0 0 {name=C12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3700 770 0 0 {name=l494 lab=nsel1}
C {lab_pin.sym} 3700 830 0 0 {name=l495 lab=vss}
T {wire load, nsel1 port} 3720 790 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3600 1000 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3560 1000 0 0 {name=l496 lab=mb0}
C {lab_pin.sym} 3640 1000 0 0 {name=l497 lab=fbb}
T {fbb: isolates the dynamic node MB0} 3560 1040 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 3800 1000 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3760 1000 0 0 {name=l498 lab=fbb}
C {lab_pin.sym} 3840 1000 0 0 {name=l499 lab=fb}
T {fb buffer: PFD clock pin, counter and wire} 3760 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3900 1100 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3900 1070 0 0 {name=l500 lab=fb}
C {lab_pin.sym} 3900 1130 0 0 {name=l501 lab=vss}
T {wire load, fb to the PFD and the logic} 3920 1090 0 0 0.2 0.2 {}
