v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p_vctrl lab=vctrl}
C {iopin.sym} -300 -60 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=rzero1 w=1u l=29.9u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=r1}
T {zero resistor, one of four in series: 7.75 kOhm each, 31 kOhm in all} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=rzero2 w=1u l=29.9u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 90 0 0 {name=l3 lab=r1}
C {lab_pin.sym} 0 150 0 0 {name=l4 lab=r2}
T {zero resistor segment} 40 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=rzero3 w=1u l=29.9u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 210 0 0 {name=l5 lab=r2}
C {lab_pin.sym} 0 270 0 0 {name=l6 lab=r3}
T {zero resistor segment} 40 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 360 0 0 {name=rzero4 w=1u l=29.9u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 330 0 0 {name=l7 lab=r3}
C {lab_pin.sym} 0 390 0 0 {name=l8 lab=c1_top}
T {zero resistor segment} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=cmain1 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=c1_top}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=vss}
T {C1, one of four in parallel: 50 x 50 um is 3.76 pF, 15.0 pF in all} 440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 120 0 0 {name=cmain2 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 400 90 0 0 {name=l11 lab=c1_top}
C {lab_pin.sym} 400 150 0 0 {name=l12 lab=vss}
T {C1 quarter} 440 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 240 0 0 {name=cmain3 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 400 210 0 0 {name=l13 lab=c1_top}
C {lab_pin.sym} 400 270 0 0 {name=l14 lab=vss}
T {C1 quarter} 440 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 360 0 0 {name=cmain4 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 400 330 0 0 {name=l15 lab=c1_top}
C {lab_pin.sym} 400 390 0 0 {name=l16 lab=vss}
T {C1 quarter} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=cshunt model=cap_cmim w=10u l=9.9u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=vctrl}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=vss}
T {C2: 0.15 pF; the vco's vctrl load and wiring add the rest of the fitted shunt} 840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 120 0 0 {name=cvctrl model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 90 0 0 {name=l19 lab=vctrl}
C {lab_pin.sym} 800 150 0 0 {name=l20 lab=vss}
T {wire load, vctrl across the filter} 840 100 0 0 0.2 0.2 {}
