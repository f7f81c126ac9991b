v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 100 0 0 {name=p1 lab=vctrl}
C {opin.sym} -200 140 0 0 {name=p2 lab=vbn}
C {opin.sym} -200 180 0 0 {name=p3 lab=vbp}
C {opin.sym} -200 220 0 0 {name=p4 lab=vbn_buffer}
C {iopin.sym} -200 260 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 300 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M1 l=1.0u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=gate_n}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=gate_n}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=vss}
T {constant-gm diode: long for matching to M2} 160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=M2 l=1.0u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 0 {name=l5 lab=gate_p}
C {lab_pin.sym} 500 100 0 0 {name=l6 lab=gate_n}
C {lab_pin.sym} 540 130 0 0 {name=l7 lab=source_r}
C {lab_pin.sym} 540 100 0 0 {name=l8 lab=vss}
T {constant-gm: four times M1, so gm of M1 is 1/R1} 580 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 100 0 0 {name=R1 w=0.5e-6 l=19.23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 70 0 0 {name=l9 lab=source_r}
C {lab_pin.sym} 940 130 0 0 {name=l10 lab=vss}
T {constant-gm resistor: 10 kOhm sets about 10 uA} 1000 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 100 0 0 {name=M3 l=1.0u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 130 0 0 {name=l11 lab=gate_n}
C {lab_pin.sym} 1340 100 0 0 {name=l12 lab=gate_p}
C {lab_pin.sym} 1380 70 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1380 100 0 0 {name=l14 lab=vdd}
T {constant-gm mirror: long for output resistance} 1420 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 280 0 0 {name=M4 l=1.0u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 310 0 0 {name=l15 lab=gate_p}
C {lab_pin.sym} 80 280 0 0 {name=l16 lab=gate_p}
C {lab_pin.sym} 120 250 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 120 280 0 0 {name=l18 lab=vdd}
T {constant-gm mirror diode} 160 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 280 0 0 {name=M5 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 310 0 0 {name=l19 lab=start}
C {lab_pin.sym} 500 280 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 540 250 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 540 280 0 0 {name=l22 lab=vdd}
T {start-up pull-up: about 1 uA, weaker than M6 at any corner} 580 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 280 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 250 0 0 {name=l23 lab=start}
C {lab_pin.sym} 920 280 0 0 {name=l24 lab=gate_n}
C {lab_pin.sym} 960 310 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 960 280 0 0 {name=l26 lab=vss}
T {start-up sense: pulls start low once the core carries current} 1000 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 280 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 250 0 0 {name=l27 lab=gate_p}
C {lab_pin.sym} 1340 280 0 0 {name=l28 lab=start}
C {lab_pin.sym} 1380 310 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1380 280 0 0 {name=l30 lab=vss}
T {start-up kick: pulls gate_p low while the core is at zero current} 1420 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 460 0 0 {name=M8 l=1.0u w=8.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 490 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} 80 460 0 0 {name=l32 lab=gate_p}
C {lab_pin.sym} 120 430 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 120 460 0 0 {name=l34 lab=vdd}
T {constant-gm share of the tail reference: low when cold, where the ring runs fast at a fixed current} 160 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 460 0 0 {name=M9 l=0.26u w=2.667u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l35 lab=vbn}
C {lab_pin.sym} 500 460 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 540 490 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 540 460 0 0 {name=l38 lab=vss}
T {tail reference diode: a third of the ring tail} 580 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 640 0 0 {name=M11 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 610 0 0 {name=l45 lab=replica_tail}
C {lab_pin.sym} 80 640 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 120 670 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 120 640 0 0 {name=l48 lab=vss}
T {replica tail: half a ring tail} 160 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 640 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 610 0 0 {name=l49 lab=replica}
C {lab_pin.sym} 500 640 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 540 670 0 0 {name=l51 lab=replica_tail}
C {lab_pin.sym} 540 640 0 0 {name=l52 lab=vss}
T {replica pair device, fully on as in the ring} 580 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 640 0 0 {name=M13 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 670 0 0 {name=l53 lab=replica}
C {lab_pin.sym} 920 640 0 0 {name=l54 lab=replica}
C {lab_pin.sym} 960 610 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 960 640 0 0 {name=l56 lab=vdd}
T {replica load diode: half of a ring load} 1000 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 640 0 0 {name=M14 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 670 0 0 {name=l57 lab=replica}
C {lab_pin.sym} 1340 640 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 1380 610 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1380 640 0 0 {name=l60 lab=vdd}
T {replica load bias device} 1420 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 820 0 0 {name=R3 w=0.5e-6 l=48.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 790 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 100 850 0 0 {name=l62 lab=swing}
T {swing reference: low level at 0.58 vdd} 160 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 820 0 0 {name=R4 w=0.5e-6 l=67.31e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 790 0 0 {name=l63 lab=swing}
C {lab_pin.sym} 520 850 0 0 {name=l64 lab=vss}
T {swing reference bottom} 580 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 820 0 0 {name=M15 l=0.26u w=1.333u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 790 0 0 {name=l65 lab=amp_tail}
C {lab_pin.sym} 920 820 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 960 850 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 960 820 0 0 {name=l68 lab=vss}
T {amplifier tail: a sixth of a ring tail} 1000 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 820 0 0 {name=M16 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 790 0 0 {name=l69 lab=amp_mirror}
C {lab_pin.sym} 1340 820 0 0 {name=l70 lab=replica}
C {lab_pin.sym} 1380 850 0 0 {name=l71 lab=amp_tail}
C {lab_pin.sym} 1380 820 0 0 {name=l72 lab=vss}
T {amplifier input at the replica low level} 1420 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1000 0 0 {name=M17 l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 970 0 0 {name=l73 lab=vbp}
C {lab_pin.sym} 80 1000 0 0 {name=l74 lab=swing}
C {lab_pin.sym} 120 1030 0 0 {name=l75 lab=amp_tail}
C {lab_pin.sym} 120 1000 0 0 {name=l76 lab=vss}
T {amplifier input at the swing reference} 160 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=M18 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1030 0 0 {name=l77 lab=amp_mirror}
C {lab_pin.sym} 500 1000 0 0 {name=l78 lab=amp_mirror}
C {lab_pin.sym} 540 970 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 540 1000 0 0 {name=l80 lab=vdd}
T {amplifier mirror diode} 580 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1000 0 0 {name=M19 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1030 0 0 {name=l81 lab=vbp}
C {lab_pin.sym} 920 1000 0 0 {name=l82 lab=amp_mirror}
C {lab_pin.sym} 960 970 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 960 1000 0 0 {name=l84 lab=vdd}
T {amplifier output: drives vbp of the ring and the replica} 1000 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1000 0 0 {name=M20 l=0.26u w=2.667u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 970 0 0 {name=l85 lab=copy}
C {lab_pin.sym} 1340 1000 0 0 {name=l86 lab=vbn}
C {lab_pin.sym} 1380 1030 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1380 1000 0 0 {name=l88 lab=vss}
T {buffer bias copy: same as M9, so the buffers see vbn without loading it} 1420 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1180 0 0 {name=M21 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1210 0 0 {name=l89 lab=copy}
C {lab_pin.sym} 80 1180 0 0 {name=l90 lab=copy}
C {lab_pin.sym} 120 1150 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 120 1180 0 0 {name=l92 lab=vdd}
T {buffer bias mirror diode} 160 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1180 0 0 {name=M22 l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1210 0 0 {name=l93 lab=vbn_buffer}
C {lab_pin.sym} 500 1180 0 0 {name=l94 lab=copy}
C {lab_pin.sym} 540 1150 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 540 1180 0 0 {name=l96 lab=vdd}
T {buffer bias mirror output: three times M21, to charge the buffer tail gates in 20 ns} 580 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1180 0 0 {name=M23 l=0.26u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1150 0 0 {name=l97 lab=vbn_buffer}
C {lab_pin.sym} 920 1180 0 0 {name=l98 lab=vbn_buffer}
C {lab_pin.sym} 960 1210 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 960 1180 0 0 {name=l100 lab=vss}
T {buffer bias diode: three times M9 at three times the current, so vbn_buffer sits at vbn} 1000 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1360 1180 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1360 1150 0 0 {name=l101 lab=vbn}
C {lab_pin.sym} 1360 1210 0 0 {name=l102 lab=vss}
T {wire load: vbn to four cells} 1420 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 1360 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 100 1330 0 0 {name=l103 lab=vbn_buffer}
C {lab_pin.sym} 100 1390 0 0 {name=l104 lab=vss}
T {wire load: vbn_buffer to four buffers} 160 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1360 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 520 1330 0 0 {name=l105 lab=vbp}
C {lab_pin.sym} 520 1390 0 0 {name=l106 lab=vss}
T {wire load: vbp to four cells} 580 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 940 1360 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 940 1330 0 0 {name=l107 lab=vctrl}
C {lab_pin.sym} 940 1390 0 0 {name=l108 lab=vss}
T {wire load: vctrl from the filter} 1000 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1360 1360 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1360 1330 0 0 {name=l109 lab=swing}
C {lab_pin.sym} 1360 1390 0 0 {name=l110 lab=vss}
T {wire load: reference node} 1420 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1540 0 0 {name=R5 w=0.5e-6 l=77.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1510 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 100 1570 0 0 {name=l202 lab=div3}
T {supply divider: four 40 kOhm units give vdd/2 and vdd/4} 160 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1540 0 0 {name=R6 w=0.5e-6 l=77.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1510 0 0 {name=l203 lab=div3}
C {lab_pin.sym} 520 1570 0 0 {name=l204 lab=half}
T {supply divider unit} 580 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 1540 0 0 {name=R7 w=0.5e-6 l=77.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 1510 0 0 {name=l205 lab=half}
C {lab_pin.sym} 940 1570 0 0 {name=l206 lab=quarter}
T {supply divider unit} 1000 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 1540 0 0 {name=R8 w=0.5e-6 l=77.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 1510 0 0 {name=l207 lab=quarter}
C {lab_pin.sym} 1360 1570 0 0 {name=l208 lab=vss}
T {supply divider unit} 1420 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1720 0 0 {name=M24 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1750 0 0 {name=l209 lab=ota_tail}
C {lab_pin.sym} 80 1720 0 0 {name=l210 lab=gate_p}
C {lab_pin.sym} 120 1690 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 120 1720 0 0 {name=l212 lab=vdd}
T {reference amplifier tail from the constant-gm core, so it starts with the core} 160 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1720 0 0 {name=M25 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1750 0 0 {name=l213 lab=ota_a}
C {lab_pin.sym} 500 1720 0 0 {name=l214 lab=quarter}
C {lab_pin.sym} 540 1690 0 0 {name=l215 lab=ota_tail}
C {lab_pin.sym} 540 1720 0 0 {name=l216 lab=ota_tail}
T {pmos pair: vdd/4 is below an nmos pair's range} 580 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1720 0 0 {name=M26 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1750 0 0 {name=l217 lab=ota_out}
C {lab_pin.sym} 920 1720 0 0 {name=l218 lab=set}
C {lab_pin.sym} 960 1690 0 0 {name=l219 lab=ota_tail}
C {lab_pin.sym} 960 1720 0 0 {name=l220 lab=ota_tail}
T {pmos pair, feedback side} 1000 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1720 0 0 {name=M27 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1690 0 0 {name=l221 lab=ota_a}
C {lab_pin.sym} 1340 1720 0 0 {name=l222 lab=ota_a}
C {lab_pin.sym} 1380 1750 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1380 1720 0 0 {name=l224 lab=vss}
T {amplifier load diode, long for offset} 1420 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1900 0 0 {name=M28 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1870 0 0 {name=l225 lab=ota_out}
C {lab_pin.sym} 80 1900 0 0 {name=l226 lab=ota_a}
C {lab_pin.sym} 120 1930 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 120 1900 0 0 {name=l228 lab=vss}
T {amplifier load mirror} 160 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1900 0 0 {name=C6 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1870 0 0 {name=l229 lab=ota_out}
C {lab_pin.sym} 520 1930 0 0 {name=l230 lab=vss}
T {amplifier pole, about 40 fF: small, so the reference settles well inside the ring's 40 ns} 580 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1900 0 0 {name=M29 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1870 0 0 {name=l231 lab=ratio}
C {lab_pin.sym} 920 1900 0 0 {name=l232 lab=ota_out}
C {lab_pin.sym} 960 1930 0 0 {name=l233 lab=set}
C {lab_pin.sym} 960 1900 0 0 {name=l234 lab=vss}
T {pass device copies vdd/4 onto the set resistor} 1000 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 1900 0 0 {name=R9 w=1e-6 l=28.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 1870 0 0 {name=l235 lab=set}
C {lab_pin.sym} 1360 1930 0 0 {name=l236 lab=set1}
T {set resistor: 4 x 7.3 kOhm carry vdd/4 at about 10 uA} 1420 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 2080 0 0 {name=R10 w=1e-6 l=28.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2050 0 0 {name=l237 lab=set1}
C {lab_pin.sym} 100 2110 0 0 {name=l238 lab=set2}
T {set resistor segment} 160 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 2080 0 0 {name=R11 w=1e-6 l=28.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2050 0 0 {name=l239 lab=set2}
C {lab_pin.sym} 520 2110 0 0 {name=l240 lab=set3}
T {set resistor segment} 580 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 2080 0 0 {name=R12 w=1e-6 l=28.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 2050 0 0 {name=l241 lab=set3}
C {lab_pin.sym} 940 2110 0 0 {name=l242 lab=vss}
T {set resistor segment} 1000 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 2080 0 0 {name=M30 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 2110 0 0 {name=l243 lab=ratio}
C {lab_pin.sym} 1340 2080 0 0 {name=l244 lab=ratio}
C {lab_pin.sym} 1380 2050 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 1380 2080 0 0 {name=l246 lab=vdd}
T {supply-ratio mirror diode} 1420 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2260 0 0 {name=M31 l=0.5u w=17u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2290 0 0 {name=l247 lab=vbn}
C {lab_pin.sym} 80 2260 0 0 {name=l248 lab=ratio}
C {lab_pin.sym} 120 2230 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 120 2260 0 0 {name=l250 lab=vdd}
T {supply-ratio share of the tail reference, the main part, so the ring follows 1/(R C)} 160 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 2260 0 0 {name=R13 w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2230 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 520 2290 0 0 {name=l252 lab=follow}
T {control resistor: about 39 kOhm sets the control slope} 580 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2260 0 0 {name=M32 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2290 0 0 {name=l253 lab=follow_gate}
C {lab_pin.sym} 920 2260 0 0 {name=l254 lab=vctrl}
C {lab_pin.sym} 960 2230 0 0 {name=l255 lab=follow}
C {lab_pin.sym} 960 2260 0 0 {name=l256 lab=follow}
T {control follower: wide, so its Vsg is small at 0.5 uA and the window's top stays usable} 1000 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2260 0 0 {name=M33 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2230 0 0 {name=l257 lab=follow_gate}
C {lab_pin.sym} 1340 2260 0 0 {name=l258 lab=gate_n}
C {lab_pin.sym} 1380 2290 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 1380 2260 0 0 {name=l260 lab=vss}
T {follower current, about 0.5 uA, equal in the twin} 1420 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2440 0 0 {name=M34 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2410 0 0 {name=l261 lab=follow}
C {lab_pin.sym} 80 2440 0 0 {name=l262 lab=follow_gate}
C {lab_pin.sym} 120 2470 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 120 2440 0 0 {name=l264 lab=vss}
T {shunt: carries what the control resistor passes beyond the follower current} 160 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2440 0 0 {name=M35 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2410 0 0 {name=l265 lab=control}
C {lab_pin.sym} 500 2440 0 0 {name=l266 lab=follow_gate}
C {lab_pin.sym} 540 2470 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 540 2440 0 0 {name=l268 lab=vss}
T {copy of the shunt current} 580 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2440 0 0 {name=M36 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2470 0 0 {name=l269 lab=control}
C {lab_pin.sym} 920 2440 0 0 {name=l270 lab=control}
C {lab_pin.sym} 960 2410 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 960 2440 0 0 {name=l272 lab=vdd}
T {control mirror diode} 1000 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 2440 0 0 {name=M37 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 2470 0 0 {name=l273 lab=vbn}
C {lab_pin.sym} 1340 2440 0 0 {name=l274 lab=control}
C {lab_pin.sym} 1380 2410 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 1380 2440 0 0 {name=l276 lab=vdd}
T {control current into the tail reference, falling as vctrl rises} 1420 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 2620 0 0 {name=R14 w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2590 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 100 2650 0 0 {name=l278 lab=twin}
T {twin control resistor, same as R13} 160 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2620 0 0 {name=M38 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2650 0 0 {name=l279 lab=twin_gate}
C {lab_pin.sym} 500 2620 0 0 {name=l280 lab=half}
C {lab_pin.sym} 540 2590 0 0 {name=l281 lab=twin}
C {lab_pin.sym} 540 2620 0 0 {name=l282 lab=twin}
T {twin follower at vdd/2, same as M32} 580 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2620 0 0 {name=M39 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2590 0 0 {name=l283 lab=twin_gate}
C {lab_pin.sym} 920 2620 0 0 {name=l284 lab=gate_n}
C {lab_pin.sym} 960 2650 0 0 {name=l285 lab=vss}
C {lab_pin.sym} 960 2620 0 0 {name=l286 lab=vss}
T {twin follower current, same as M33} 1000 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2620 0 0 {name=M40 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2590 0 0 {name=l287 lab=twin}
C {lab_pin.sym} 1340 2620 0 0 {name=l288 lab=twin_gate}
C {lab_pin.sym} 1380 2650 0 0 {name=l289 lab=vss}
C {lab_pin.sym} 1380 2620 0 0 {name=l290 lab=vss}
T {twin shunt, same as M34} 1420 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2800 0 0 {name=M41 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2770 0 0 {name=l291 lab=vbn}
C {lab_pin.sym} 80 2800 0 0 {name=l292 lab=twin_gate}
C {lab_pin.sym} 120 2830 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 120 2800 0 0 {name=l294 lab=vss}
T {twin current taken from the tail reference: cancels the follower's Vsg, so the slope is 1/R13 about vdd/2} 160 2780 0 0 0.2 0.2 {}
