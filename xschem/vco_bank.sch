v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 100 0 0 {name=p1 lab=p}
C {iopin.sym} -200 140 0 0 {name=p2 lab=n}
C {ipin.sym} -200 180 0 0 {name=p3 lab=band0}
C {ipin.sym} -200 220 0 0 {name=p4 lab=band1}
C {ipin.sym} -200 260 0 0 {name=p5 lab=band2}
C {iopin.sym} -200 300 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=C0p model=cap_cmim w=2.805e-6 l=2.805e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 70 0 0 {name=l1 lab=p}
C {lab_pin.sym} 100 130 0 0 {name=l2 lab=switch0_p}
T {bit 0 cap: 11.8 fF, 1 unit} 160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=M0p l=0.13u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 0 {name=l3 lab=switch0_p}
C {lab_pin.sym} 500 100 0 0 {name=l4 lab=band0}
C {lab_pin.sym} 540 130 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 540 100 0 0 {name=l6 lab=vss}
T {bit 0 switch: 1.8 um a unit in two fingers with the drain between them, for less junction and overlap on the switch node than one finger at 2.4 um; Ron C, estimated from the on resistance and not simulated, is a few ps} 580 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 100 0 0 {name=C0n model=cap_cmim w=2.805e-6 l=2.805e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 70 0 0 {name=l7 lab=n}
C {lab_pin.sym} 940 130 0 0 {name=l8 lab=switch0_n}
T {bit 0 cap: 11.8 fF, 1 unit} 1000 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 100 0 0 {name=M0n l=0.13u w=1.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 70 0 0 {name=l9 lab=switch0_n}
C {lab_pin.sym} 1340 100 0 0 {name=l10 lab=band0}
C {lab_pin.sym} 1380 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1380 100 0 0 {name=l12 lab=vss}
T {bit 0 switch: 1.8 um a unit in two fingers with the drain between them, for less junction and overlap on the switch node than one finger at 2.4 um; Ron C, estimated from the on resistance and not simulated, is a few ps} 1420 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 280 0 0 {name=C1p model=cap_cmim w=3.966e-6 l=3.966e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 250 0 0 {name=l13 lab=p}
C {lab_pin.sym} 100 310 0 0 {name=l14 lab=switch1_p}
T {bit 1 cap: 23.6 fF, 2 units} 160 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 280 0 0 {name=M1p l=0.13u w=3.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 250 0 0 {name=l15 lab=switch1_p}
C {lab_pin.sym} 500 280 0 0 {name=l16 lab=band1}
C {lab_pin.sym} 540 310 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 540 280 0 0 {name=l18 lab=vss}
T {bit 1 switch: 1.8 um a unit in two fingers with the drain between them, for less junction and overlap on the switch node than one finger at 2.4 um; Ron C, estimated from the on resistance and not simulated, is a few ps} 580 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 280 0 0 {name=C1n model=cap_cmim w=3.966e-6 l=3.966e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 250 0 0 {name=l19 lab=n}
C {lab_pin.sym} 940 310 0 0 {name=l20 lab=switch1_n}
T {bit 1 cap: 23.6 fF, 2 units} 1000 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 280 0 0 {name=M1n l=0.13u w=3.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 250 0 0 {name=l21 lab=switch1_n}
C {lab_pin.sym} 1340 280 0 0 {name=l22 lab=band1}
C {lab_pin.sym} 1380 310 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1380 280 0 0 {name=l24 lab=vss}
T {bit 1 switch: 1.8 um a unit in two fingers with the drain between them, for less junction and overlap on the switch node than one finger at 2.4 um; Ron C, estimated from the on resistance and not simulated, is a few ps} 1420 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 460 0 0 {name=C2p model=cap_cmim w=5.61e-6 l=5.61e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 430 0 0 {name=l25 lab=p}
C {lab_pin.sym} 100 490 0 0 {name=l26 lab=switch2_p}
T {bit 2 cap: 47.2 fF, 4 units} 160 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 460 0 0 {name=M2p l=0.13u w=7.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l27 lab=switch2_p}
C {lab_pin.sym} 500 460 0 0 {name=l28 lab=band2}
C {lab_pin.sym} 540 490 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 540 460 0 0 {name=l30 lab=vss}
T {bit 2 switch: 1.8 um a unit in two fingers with the drain between them, for less junction and overlap on the switch node than one finger at 2.4 um; Ron C, estimated from the on resistance and not simulated, is a few ps} 580 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 460 0 0 {name=C2n model=cap_cmim w=5.61e-6 l=5.61e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 430 0 0 {name=l31 lab=n}
C {lab_pin.sym} 940 490 0 0 {name=l32 lab=switch2_n}
T {bit 2 cap: 47.2 fF, 4 units} 1000 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 460 0 0 {name=M2n l=0.13u w=7.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 430 0 0 {name=l33 lab=switch2_n}
C {lab_pin.sym} 1340 460 0 0 {name=l34 lab=band2}
C {lab_pin.sym} 1380 490 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1380 460 0 0 {name=l36 lab=vss}
T {bit 2 switch: 1.8 um a unit in two fingers with the drain between them, for less junction and overlap on the switch node than one finger at 2.4 um; Ron C, estimated from the on resistance and not simulated, is a few ps} 1420 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 640 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 100 610 0 0 {name=l37 lab=p}
C {lab_pin.sym} 100 670 0 0 {name=l38 lab=vss}
T {wire load: bank run along the ring node} 160 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 640 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 520 610 0 0 {name=l39 lab=n}
C {lab_pin.sym} 520 670 0 0 {name=l40 lab=vss}
T {wire load: bank run along the ring node} 580 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 940 640 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 940 610 0 0 {name=l41 lab=band0}
C {lab_pin.sym} 940 670 0 0 {name=l42 lab=vss}
T {wire load: band code line} 1000 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1360 640 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1360 610 0 0 {name=l43 lab=band1}
C {lab_pin.sym} 1360 670 0 0 {name=l44 lab=vss}
T {wire load: band code line} 1420 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 820 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 100 790 0 0 {name=l45 lab=band2}
C {lab_pin.sym} 100 850 0 0 {name=l46 lab=vss}
T {wire load: band code line} 160 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 820 0 0 {name=C11 model=cap_cmim w=2.309e-6 l=2.309e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 790 0 0 {name=l47 lab=p}
C {lab_pin.sym} 520 850 0 0 {name=l48 lab=vss}
T {fixed load: 8 fF, with band 0 at 888 MHz at 0.3 V at typical (ring bench), above the 713 MHz that leaves the layout its 20 %} 580 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 820 0 0 {name=C12 model=cap_cmim w=2.309e-6 l=2.309e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 790 0 0 {name=l49 lab=n}
C {lab_pin.sym} 940 850 0 0 {name=l50 lab=vss}
T {fixed load: same as C11} 1000 800 0 0 0.2 0.2 {}
C {iopin.sym} -200 340 0 0 {name=p7 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=M0pup l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1030 0 0 {name=l51 lab=switch0_p}
C {lab_pin.sym} 500 1000 0 0 {name=l52 lab=band0}
C {lab_pin.sym} 540 970 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 540 1000 0 0 {name=l54 lab=vdd}
T {bit 0 pull-up: holds the off switch node at vdd; W of 0.3 um is the least that the generator draws clean, and L is 2 um. Its on channel puts its gate on the switch node: the three pull-ups add 7.0 to 8.7 fF and 20 to 34 uS to each ring node at 500 MHz (bank_load bench at tt, slow and fast, -40 and 125 C). After a bit turns off, the ring agrees with its power-up run within 0.033 % at slow (band_switch bench, 50 ns after the step)} 580 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1000 0 0 {name=M0nup l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1030 0 0 {name=l55 lab=switch0_n}
C {lab_pin.sym} 1340 1000 0 0 {name=l56 lab=band0}
C {lab_pin.sym} 1380 970 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1380 1000 0 0 {name=l58 lab=vdd}
T {bit 0 pull-up: same as M0pup} 1420 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1180 0 0 {name=M1pup l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1210 0 0 {name=l59 lab=switch1_p}
C {lab_pin.sym} 500 1180 0 0 {name=l60 lab=band1}
C {lab_pin.sym} 540 1150 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 540 1180 0 0 {name=l62 lab=vdd}
T {bit 1 pull-up: holds the off switch node at vdd; W of 0.3 um is the least that the generator draws clean, and L is 2 um. Its on channel puts its gate on the switch node: the three pull-ups add 7.0 to 8.7 fF and 20 to 34 uS to each ring node at 500 MHz (bank_load bench at tt, slow and fast, -40 and 125 C). After a bit turns off, the ring agrees with its power-up run within 0.033 % at slow (band_switch bench, 50 ns after the step)} 580 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1180 0 0 {name=M1nup l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1210 0 0 {name=l63 lab=switch1_n}
C {lab_pin.sym} 1340 1180 0 0 {name=l64 lab=band1}
C {lab_pin.sym} 1380 1150 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1380 1180 0 0 {name=l66 lab=vdd}
T {bit 1 pull-up: same as M1pup} 1420 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1360 0 0 {name=M2pup l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1390 0 0 {name=l67 lab=switch2_p}
C {lab_pin.sym} 500 1360 0 0 {name=l68 lab=band2}
C {lab_pin.sym} 540 1330 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 540 1360 0 0 {name=l70 lab=vdd}
T {bit 2 pull-up: holds the off switch node at vdd; W of 0.3 um is the least that the generator draws clean, and L is 2 um. Its on channel puts its gate on the switch node: the three pull-ups add 7.0 to 8.7 fF and 20 to 34 uS to each ring node at 500 MHz (bank_load bench at tt, slow and fast, -40 and 125 C). After a bit turns off, the ring agrees with its power-up run within 0.033 % at slow (band_switch bench, 50 ns after the step)} 580 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1360 0 0 {name=M2nup l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1390 0 0 {name=l71 lab=switch2_n}
C {lab_pin.sym} 1340 1360 0 0 {name=l72 lab=band2}
C {lab_pin.sym} 1380 1330 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1380 1360 0 0 {name=l74 lab=vdd}
T {bit 2 pull-up: same as M2pup} 1420 1340 0 0 0.2 0.2 {}
