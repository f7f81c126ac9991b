v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p_ref lab=ref}
C {ipin.sym} -400 -160 0 0 {name=p_fb lab=fb}
C {opin.sym} -400 -120 0 0 {name=p_up lab=up}
C {opin.sym} -400 -80 0 0 {name=p_dn lab=dn}
C {iopin.sym} -400 -40 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p_vss lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=xup VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=reset_b}
C {lab_pin.sym} 90 -20 0 0 {name=l4 lab=up}
C {lab_pin.sym} 90 0 0 0 {name=l5 lab=up_b}
T {ref flip-flop, D tied high} 110 -40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 140 0 0 {name=xdn VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 120 0 0 {name=l6 lab=fb}
C {lab_pin.sym} -90 140 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -90 160 0 0 {name=l8 lab=reset_b}
C {lab_pin.sym} 90 120 0 0 {name=l9 lab=dn}
C {lab_pin.sym} 90 140 0 0 {name=l10 lab=dn_b}
T {fb flip-flop, D tied high} 110 100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 280 0 0 {name=xboth VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 260 0 0 {name=l11 lab=up}
C {lab_pin.sym} -60 300 0 0 {name=l12 lab=dn}
C {lab_pin.sym} 60 280 0 0 {name=l13 lab=both}
T {both asserted: start reset} 110 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 0 0 0 {name=xdelay1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 0 0 0 {name=l14 lab=both}
C {lab_pin.sym} 640 0 0 0 {name=l15 lab=reset_b}
T {reset delay: one stage, since the flip-flop reset path alone takes over 300 ps} 710 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=cref model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l16 lab=ref}
C {lab_pin.sym} 1100 30 0 0 {name=l17 lab=vss}
T {wire load, ref route into the block} 1140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 120 0 0 {name=cfb model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 90 0 0 {name=l18 lab=fb}
C {lab_pin.sym} 1100 150 0 0 {name=l19 lab=vss}
T {wire load, fb route from the divider} 1140 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 240 0 0 {name=cup model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1100 210 0 0 {name=l20 lab=up}
C {lab_pin.sym} 1100 270 0 0 {name=l21 lab=vss}
T {wire load, up route to the pump} 1140 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 360 0 0 {name=cdn model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1100 330 0 0 {name=l22 lab=dn}
C {lab_pin.sym} 1100 390 0 0 {name=l23 lab=vss}
T {wire load, dn route to the pump} 1140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 480 0 0 {name=creset model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 450 0 0 {name=l24 lab=reset_b}
C {lab_pin.sym} 1100 510 0 0 {name=l25 lab=vss}
T {wire load, reset line to both flip-flops} 1140 460 0 0 0.2 0.2 {}
