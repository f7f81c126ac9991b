v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=in}
C {opin.sym} -200 -260 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=vddo}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=3.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vddo}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=stage1}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vddo}
T {pull-up: 2.3 times the nmos for equal rise and fall} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 20 230 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {first stage: about 10 fF of gate, a light load for the doubler} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M3 l=0.13u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l9 sig_type=std_logic lab=vddo}
C {lab_pin.sym} 520 30 0 0 {name=l10 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 480 0 0 0 {name=l11 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 520 0 0 0 {name=l12 sig_type=std_logic lab=vddo}
T {pull-up: 2.3 times the nmos for equal rise and fall} 540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M4 l=0.13u w=4.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l13 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 520 230 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 200 0 0 {name=l15 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 520 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {fanout 2.7} 540 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M5 l=0.13u w=28u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 sig_type=std_logic lab=vddo}
C {lab_pin.sym} 1020 30 0 0 {name=l18 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 980 0 0 0 {name=l19 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1020 0 0 0 {name=l20 sig_type=std_logic lab=vddo}
T {pull-up: 2.3 times the nmos for equal rise and fall} 1040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M6 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l21 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1020 230 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l23 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1020 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {fanout 2.8, sharp edges into the output gate} 1040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M7 l=0.13u w=78u ng=39 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l25 sig_type=std_logic lab=vddo}
C {lab_pin.sym} 1520 30 0 0 {name=l26 sig_type=std_logic lab=out}
C {lab_pin.sym} 1480 0 0 0 {name=l27 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1520 0 0 0 {name=l28 sig_type=std_logic lab=vddo}
T {pull-up: 2.3 times the nmos for equal rise and fall} 1540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M8 l=0.13u w=34u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 1520 230 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 200 0 0 {name=l31 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1520 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {output: 10-90 % under 100 ps into 0.5 pF at slow and vddo 1.14 V} 1540 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 450 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 420 0 0 {name=l33 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 480 0 0 {name=l34 sig_type=std_logic lab=vss}
T {wire from the doubler, 30 um} 20 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 450 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 500 420 0 0 {name=l35 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 500 480 0 0 {name=l36 sig_type=std_logic lab=vss}
T {local wire} 520 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 450 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 420 0 0 {name=l37 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1000 480 0 0 {name=l38 sig_type=std_logic lab=vss}
T {local wire} 1020 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 450 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 420 0 0 {name=l39 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1500 480 0 0 {name=l40 sig_type=std_logic lab=vss}
T {wire across the output stage fingers} 1520 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 450 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 420 0 0 {name=l41 sig_type=std_logic lab=out}
C {lab_pin.sym} 2000 480 0 0 {name=l42 sig_type=std_logic lab=vss}
T {wire to the bump, 60 um of wide top metal} 2020 440 0 0 0.2 0.2 {}
