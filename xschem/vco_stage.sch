v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 100 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 140 0 0 {name=p2 lab=inn}
C {opin.sym} -200 180 0 0 {name=p3 lab=outp}
C {opin.sym} -200 220 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 260 0 0 {name=p5 lab=vbn}
C {ipin.sym} -200 300 0 0 {name=p6 lab=vbp}
C {iopin.sym} -200 340 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 380 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M1 l=0.26u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=tail}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=vss}
T {tail: 8/0.26, three times the bias diode, about 90 uA at mid window} 160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=M2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 500 100 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 540 130 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 540 100 0 0 {name=l8 lab=vss}
T {pair: steers the whole tail current with 0.5 V of input swing} 580 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 100 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 70 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 920 100 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 960 130 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 960 100 0 0 {name=l12 lab=vss}
T {pair: same as M2} 1000 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 100 0 0 {name=M4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 130 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 1340 100 0 0 {name=l14 lab=outn}
C {lab_pin.sym} 1380 70 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1380 100 0 0 {name=l16 lab=vdd}
T {load diode: sets the high level at vdd} 1420 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 280 0 0 {name=M5 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 310 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 80 280 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 120 250 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 120 280 0 0 {name=l20 lab=vdd}
T {load bias device: equal to M4, the symmetric load} 160 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 280 0 0 {name=M6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 310 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 500 280 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 540 250 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 540 280 0 0 {name=l24 lab=vdd}
T {load diode: same as M4} 580 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 280 0 0 {name=M7 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 310 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 920 280 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 960 250 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 960 280 0 0 {name=l28 lab=vdd}
T {load bias device: same as M5} 1000 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1360 280 0 0 {name=C1 model=cparasitic C=12f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1360 250 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 1360 310 0 0 {name=l30 lab=vss}
T {wire load: ring node to the next cell, bank and buffer tap} 1420 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 460 0 0 {name=C2 model=cparasitic C=12f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 100 430 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 100 490 0 0 {name=l32 lab=vss}
T {wire load: same as C1} 160 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 460 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 520 430 0 0 {name=l33 lab=tail}
C {lab_pin.sym} 520 490 0 0 {name=l34 lab=vss}
T {wire load: tail node} 580 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 940 460 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 940 430 0 0 {name=l35 lab=vbn}
C {lab_pin.sym} 940 490 0 0 {name=l36 lab=vss}
T {wire load: bias rail through the cell} 1000 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1360 460 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1360 430 0 0 {name=l37 lab=vbp}
C {lab_pin.sym} 1360 490 0 0 {name=l38 lab=vss}
T {wire load: bias rail through the cell} 1420 440 0 0 0.2 0.2 {}
