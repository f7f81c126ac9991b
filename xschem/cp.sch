v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p_up lab=up}
C {ipin.sym} -600 -260 0 0 {name=p_dn lab=dn}
C {ipin.sym} -600 -220 0 0 {name=p_vc_hold lab=vc_hold}
C {iopin.sym} -600 -180 0 0 {name=p_vctrl lab=vctrl}
C {iopin.sym} -600 -140 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 -100 0 0 {name=p_vss lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=xhold_b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=vc_hold}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=hold_b}
T {hold complement, slow edges are fine} 110 -40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 140 0 0 {name=xup_gate VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 120 0 0 {name=l3 lab=up}
C {lab_pin.sym} -60 160 0 0 {name=l4 lab=hold_b}
C {lab_pin.sym} 60 140 0 0 {name=l5 lab=up_off}
T {up gated by hold} 110 100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 280 0 0 {name=xup_drive VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 280 0 0 {name=l6 lab=up_off}
C {lab_pin.sym} 40 280 0 0 {name=l7 lab=up_on}
T {steers the sink to vctrl, active high} 110 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 420 0 0 {name=xdn_gate VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 400 0 0 {name=l8 lab=dn}
C {lab_pin.sym} -60 440 0 0 {name=l9 lab=hold_b}
C {lab_pin.sym} 60 420 0 0 {name=l10 lab=dn_off}
T {dn gated by hold, same chain as up} 110 380 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 560 0 0 {name=xdn_drive VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 560 0 0 {name=l11 lab=dn_off}
C {lab_pin.sym} 40 560 0 0 {name=l12 lab=dn_on}
T {steers the source to the dump, active high} 110 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=mup_pass_n l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l13 lab=up_dump}
C {lab_pin.sym} -20 800 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 20 830 0 0 {name=l15 lab=up_off}
C {lab_pin.sym} 20 800 0 0 {name=l16 lab=vss}
T {always-on pass gate, 0.2 um long so it lags as much as the inverter beside it} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 920 0 0 {name=mup_pass_p l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 950 0 0 {name=l17 lab=up_dump}
C {lab_pin.sym} -20 920 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 20 890 0 0 {name=l19 lab=up_off}
C {lab_pin.sym} 20 920 0 0 {name=l20 lab=vdd}
T {always-on pass gate, pmos half} 60 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=mdn_pass_n l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l21 lab=dn_on_b}
C {lab_pin.sym} -20 1040 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 20 1070 0 0 {name=l23 lab=dn_off}
C {lab_pin.sym} 20 1040 0 0 {name=l24 lab=vss}
T {always-on pass gate, as in the up chain} 60 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1160 0 0 {name=mdn_pass_p l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1190 0 0 {name=l25 lab=dn_on_b}
C {lab_pin.sym} -20 1160 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 20 1130 0 0 {name=l27 lab=dn_off}
C {lab_pin.sym} 20 1160 0 0 {name=l28 lab=vdd}
T {always-on pass gate, pmos half} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=rref1 w=0.5u l=77.6u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 400 30 0 0 {name=l30 lab=ref2}
T {reference divider unit: 40 kOhm, vref = vdd/4 at 7.5 uA} 440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 120 0 0 {name=rref2 w=0.5u l=77.6u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 400 90 0 0 {name=l31 lab=ref2}
C {lab_pin.sym} 400 150 0 0 {name=l32 lab=ref1}
T {reference divider unit} 440 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 240 0 0 {name=rref3 w=0.5u l=77.6u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 400 210 0 0 {name=l33 lab=ref1}
C {lab_pin.sym} 400 270 0 0 {name=l34 lab=vref}
T {reference divider unit} 440 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 360 0 0 {name=rref4 w=0.5u l=77.6u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 400 330 0 0 {name=l35 lab=vref}
C {lab_pin.sym} 400 390 0 0 {name=l36 lab=vss}
T {reference divider unit} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=rset1 w=1u l=28.2u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l37 lab=vset}
C {lab_pin.sym} 700 30 0 0 {name=l38 lab=set1}
T {Icp set: 4 x 7.3 kOhm carry vdd/4 at 10 uA, Icp = 2x; the filter resistor's width, so Icp R tracks} 740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 120 0 0 {name=rset2 w=1u l=28.2u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 700 90 0 0 {name=l39 lab=set1}
C {lab_pin.sym} 700 150 0 0 {name=l40 lab=set2}
T {Icp set segment} 740 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 240 0 0 {name=rset3 w=1u l=28.2u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 700 210 0 0 {name=l41 lab=set2}
C {lab_pin.sym} 700 270 0 0 {name=l42 lab=set3}
T {Icp set segment} 740 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 360 0 0 {name=rset4 w=1u l=28.2u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 700 330 0 0 {name=l43 lab=set3}
C {lab_pin.sym} 700 390 0 0 {name=l44 lab=vss}
T {Icp set segment} 740 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 480 0 0 {name=mota_tail l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 510 0 0 {name=l45 lab=ota_tail}
C {lab_pin.sym} 680 480 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 720 450 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 720 480 0 0 {name=l48 lab=vdd}
T {OTA tail: one mirror unit, 5 uA} 760 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=mota_a l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 630 0 0 {name=l49 lab=ota_a}
C {lab_pin.sym} 680 600 0 0 {name=l50 lab=vref}
C {lab_pin.sym} 720 570 0 0 {name=l51 lab=ota_tail}
C {lab_pin.sym} 720 600 0 0 {name=l52 lab=ota_tail}
T {pmos pair: vref near 0.3 V is below an nmos pair's range} 760 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 720 0 0 {name=mota_b l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 750 0 0 {name=l53 lab=ota_out}
C {lab_pin.sym} 680 720 0 0 {name=l54 lab=vset}
C {lab_pin.sym} 720 690 0 0 {name=l55 lab=ota_tail}
C {lab_pin.sym} 720 720 0 0 {name=l56 lab=ota_tail}
T {pmos pair, feedback side} 760 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 840 0 0 {name=mota_la l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 810 0 0 {name=l57 lab=ota_a}
C {lab_pin.sym} 680 840 0 0 {name=l58 lab=ota_a}
C {lab_pin.sym} 720 870 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 720 840 0 0 {name=l60 lab=vss}
T {OTA load diode, long for offset} 760 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 960 0 0 {name=mota_lb l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 930 0 0 {name=l61 lab=ota_out}
C {lab_pin.sym} 680 960 0 0 {name=l62 lab=ota_a}
C {lab_pin.sym} 720 990 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 720 960 0 0 {name=l64 lab=vss}
T {OTA load mirror} 760 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1080 0 0 {name=mpass l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1050 0 0 {name=l65 lab=vbp}
C {lab_pin.sym} 680 1080 0 0 {name=l66 lab=ota_out}
C {lab_pin.sym} 720 1110 0 0 {name=l67 lab=vset}
C {lab_pin.sym} 720 1080 0 0 {name=l68 lab=vss}
T {pass device copies vref onto rset} 760 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1200 0 0 {name=mstart l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1230 0 0 {name=l69 lab=ota_out}
C {lab_pin.sym} 680 1200 0 0 {name=l70 lab=st_sense}
C {lab_pin.sym} 720 1170 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 720 1200 0 0 {name=l72 lab=vdd}
T {start-up: lifts the OTA output while no bias current flows, off once st_sense is high} 760 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 1320 0 0 {name=ccomp model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 700 1290 0 0 {name=l73 lab=ota_out}
C {lab_pin.sym} 700 1350 0 0 {name=l74 lab=vss}
T {OTA dominant pole, about 0.2 pF} 740 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=mp_ref l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l75 lab=pm_ref}
C {lab_pin.sym} 1080 0 0 0 {name=l76 lab=vbp}
C {lab_pin.sym} 1120 -30 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1120 0 0 0 {name=l78 lab=vdd}
T {mirror input, 10 uA; wide-swing cascode diode at vbp} 1160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 120 0 0 {name=msp_ref l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 150 0 0 {name=l79 lab=pc_ref}
C {lab_pin.sym} 1080 120 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1120 90 0 0 {name=l81 lab=pm_ref}
C {lab_pin.sym} 1120 120 0 0 {name=l82 lab=vdd}
T {replica of the steering switch, held on} 1160 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 240 0 0 {name=mcp_ref l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l83 lab=vbp}
C {lab_pin.sym} 1080 240 0 0 {name=l84 lab=vbcp}
C {lab_pin.sym} 1120 210 0 0 {name=l85 lab=pc_ref}
C {lab_pin.sym} 1120 240 0 0 {name=l86 lab=vdd}
T {cascode} 1160 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=mp_nref l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l87 lab=pm_nref}
C {lab_pin.sym} 1480 0 0 0 {name=l88 lab=vbp}
C {lab_pin.sym} 1520 -30 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l90 lab=vdd}
T {feeds the nmos reference, 10 uA} 1560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 120 0 0 {name=msp_nref l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 150 0 0 {name=l91 lab=pc_nref}
C {lab_pin.sym} 1480 120 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 1520 90 0 0 {name=l93 lab=pm_nref}
C {lab_pin.sym} 1520 120 0 0 {name=l94 lab=vdd}
T {replica of the steering switch, held on} 1560 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 240 0 0 {name=mcp_nref l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l95 lab=vbn}
C {lab_pin.sym} 1480 240 0 0 {name=l96 lab=vbcp}
C {lab_pin.sym} 1520 210 0 0 {name=l97 lab=pc_nref}
C {lab_pin.sym} 1520 240 0 0 {name=l98 lab=vdd}
T {cascode} 1560 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=mp_bcn l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 30 0 0 {name=l99 lab=pm_bcn}
C {lab_pin.sym} 1880 0 0 0 {name=l100 lab=vbp}
C {lab_pin.sym} 1920 -30 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1920 0 0 0 {name=l102 lab=vdd}
T {feeds the nmos cascode bias, 5 uA} 1960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 120 0 0 {name=msp_bcn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 150 0 0 {name=l103 lab=pc_bcn}
C {lab_pin.sym} 1880 120 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 1920 90 0 0 {name=l105 lab=pm_bcn}
C {lab_pin.sym} 1920 120 0 0 {name=l106 lab=vdd}
T {replica of the steering switch, held on} 1960 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 240 0 0 {name=mcp_bcn l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 270 0 0 {name=l107 lab=vbcn}
C {lab_pin.sym} 1880 240 0 0 {name=l108 lab=vbcp}
C {lab_pin.sym} 1920 210 0 0 {name=l109 lab=pc_bcn}
C {lab_pin.sym} 1920 240 0 0 {name=l110 lab=vdd}
T {cascode} 1960 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=mp_pump l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 30 0 0 {name=l111 lab=pm_pump}
C {lab_pin.sym} 2280 0 0 0 {name=l112 lab=vbp}
C {lab_pin.sym} 2320 -30 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 2320 0 0 0 {name=l114 lab=vdd}
T {source current, 20 uA = 4 units} 2360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 120 0 0 {name=msp_pump l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 150 0 0 {name=l115 lab=pc_pump}
C {lab_pin.sym} 2280 120 0 0 {name=l116 lab=dn_on_b}
C {lab_pin.sym} 2320 90 0 0 {name=l117 lab=pm_pump}
C {lab_pin.sym} 2320 120 0 0 {name=l118 lab=vdd}
T {steers the source to vctrl} 2360 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 240 0 0 {name=mcp_pump l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 270 0 0 {name=l119 lab=vctrl}
C {lab_pin.sym} 2280 240 0 0 {name=l120 lab=vbcp}
C {lab_pin.sym} 2320 210 0 0 {name=l121 lab=pc_pump}
C {lab_pin.sym} 2320 240 0 0 {name=l122 lab=vdd}
T {cascode} 2360 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 120 0 0 {name=msp_dump l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 150 0 0 {name=l123 lab=pc_dump}
C {lab_pin.sym} 2580 120 0 0 {name=l124 lab=dn_on}
C {lab_pin.sym} 2620 90 0 0 {name=l125 lab=pm_pump}
C {lab_pin.sym} 2620 120 0 0 {name=l126 lab=vdd}
T {steers the source to the dump, twin of the vctrl switch} 2660 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 240 0 0 {name=mcp_dump l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 270 0 0 {name=l127 lab=vdump}
C {lab_pin.sym} 2580 240 0 0 {name=l128 lab=vbcp}
C {lab_pin.sym} 2620 210 0 0 {name=l129 lab=pc_dump}
C {lab_pin.sym} 2620 240 0 0 {name=l130 lab=vdd}
T {dump cascode, twin of the vctrl cascode so pm_pump stays put} 2660 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=mcn_ref l=0.4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l131 lab=vbn}
C {lab_pin.sym} 1080 600 0 0 {name=l132 lab=vbcn}
C {lab_pin.sym} 1120 630 0 0 {name=l133 lab=nc_ref}
C {lab_pin.sym} 1120 600 0 0 {name=l134 lab=vss}
T {cascode} 1160 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 720 0 0 {name=msn_ref l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 690 0 0 {name=l135 lab=nc_ref}
C {lab_pin.sym} 1080 720 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 1120 750 0 0 {name=l137 lab=nm_ref}
C {lab_pin.sym} 1120 720 0 0 {name=l138 lab=vss}
T {replica of the steering switch, held on} 1160 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 840 0 0 {name=mn_ref l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 810 0 0 {name=l139 lab=nm_ref}
C {lab_pin.sym} 1080 840 0 0 {name=l140 lab=vbn}
C {lab_pin.sym} 1120 870 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 1120 840 0 0 {name=l142 lab=vss}
T {nmos reference, 10 uA; wide-swing cascode diode at vbn} 1160 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=mcn_bcp l=0.4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l143 lab=vbcp}
C {lab_pin.sym} 1480 600 0 0 {name=l144 lab=vbcn}
C {lab_pin.sym} 1520 630 0 0 {name=l145 lab=nc_bcp}
C {lab_pin.sym} 1520 600 0 0 {name=l146 lab=vss}
T {cascode} 1560 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 720 0 0 {name=msn_bcp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 690 0 0 {name=l147 lab=nc_bcp}
C {lab_pin.sym} 1480 720 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 1520 750 0 0 {name=l149 lab=nm_bcp}
C {lab_pin.sym} 1520 720 0 0 {name=l150 lab=vss}
T {replica of the steering switch, held on} 1560 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 840 0 0 {name=mn_bcp l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 810 0 0 {name=l151 lab=nm_bcp}
C {lab_pin.sym} 1480 840 0 0 {name=l152 lab=vbn}
C {lab_pin.sym} 1520 870 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 1520 840 0 0 {name=l154 lab=vss}
T {feeds the pmos cascode bias, 5 uA} 1560 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 600 0 0 {name=mcn_pump l=0.4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 0 {name=l155 lab=vctrl}
C {lab_pin.sym} 2280 600 0 0 {name=l156 lab=vbcn}
C {lab_pin.sym} 2320 630 0 0 {name=l157 lab=nc_pump}
C {lab_pin.sym} 2320 600 0 0 {name=l158 lab=vss}
T {cascode} 2360 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 720 0 0 {name=msn_pump l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 690 0 0 {name=l159 lab=nc_pump}
C {lab_pin.sym} 2280 720 0 0 {name=l160 lab=up_on}
C {lab_pin.sym} 2320 750 0 0 {name=l161 lab=nm_pump}
C {lab_pin.sym} 2320 720 0 0 {name=l162 lab=vss}
T {steers the sink to vctrl} 2360 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 840 0 0 {name=mn_pump l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 810 0 0 {name=l163 lab=nm_pump}
C {lab_pin.sym} 2280 840 0 0 {name=l164 lab=vbn}
C {lab_pin.sym} 2320 870 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 2320 840 0 0 {name=l166 lab=vss}
T {sink current, 20 uA = 4 units} 2360 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 600 0 0 {name=mcn_dump l=0.4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 0 {name=l167 lab=vdump}
C {lab_pin.sym} 2580 600 0 0 {name=l168 lab=vbcn}
C {lab_pin.sym} 2620 630 0 0 {name=l169 lab=nc_dump}
C {lab_pin.sym} 2620 600 0 0 {name=l170 lab=vss}
T {dump cascode, twin of the vctrl cascode so nm_pump stays put} 2660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 720 0 0 {name=msn_dump l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 690 0 0 {name=l171 lab=nc_dump}
C {lab_pin.sym} 2580 720 0 0 {name=l172 lab=up_dump}
C {lab_pin.sym} 2620 750 0 0 {name=l173 lab=nm_pump}
C {lab_pin.sym} 2620 720 0 0 {name=l174 lab=vss}
T {steers the sink to the dump, twin of the vctrl switch} 2660 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=mfp_tail l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l175 lab=fp_tail}
C {lab_pin.sym} 2980 0 0 0 {name=l176 lab=vbp}
C {lab_pin.sym} 3020 -30 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 3020 0 0 0 {name=l178 lab=vdd}
T {pmos stage tail, 10 uA = 2 units} 3060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 120 0 0 {name=mfp_in l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 150 0 0 {name=l179 lab=fp_a}
C {lab_pin.sym} 2980 120 0 0 {name=l180 lab=vctrl}
C {lab_pin.sym} 3020 90 0 0 {name=l181 lab=fp_tail}
C {lab_pin.sym} 3020 120 0 0 {name=l182 lab=fp_tail}
T {pmos input, works from 0 V to mid-rail} 3060 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 240 0 0 {name=mfp_fb l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l183 lab=vdump}
C {lab_pin.sym} 2980 240 0 0 {name=l184 lab=vdump}
C {lab_pin.sym} 3020 210 0 0 {name=l185 lab=fp_tail}
C {lab_pin.sym} 3020 240 0 0 {name=l186 lab=fp_tail}
T {pmos feedback input} 3060 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 360 0 0 {name=mfp_la l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 330 0 0 {name=l187 lab=fp_a}
C {lab_pin.sym} 2980 360 0 0 {name=l188 lab=fp_a}
C {lab_pin.sym} 3020 390 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 3020 360 0 0 {name=l190 lab=vss}
T {pmos stage load diode} 3060 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 480 0 0 {name=mfp_lb l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 450 0 0 {name=l191 lab=vdump}
C {lab_pin.sym} 2980 480 0 0 {name=l192 lab=fp_a}
C {lab_pin.sym} 3020 510 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 3020 480 0 0 {name=l194 lab=vss}
T {pmos stage load mirror} 3060 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 0 0 0 {name=mfn_tail l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 0 {name=l195 lab=fn_tail}
C {lab_pin.sym} 3380 0 0 0 {name=l196 lab=vbn}
C {lab_pin.sym} 3420 30 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 3420 0 0 0 {name=l198 lab=vss}
T {nmos stage tail, 10 uA = 2 units} 3460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 120 0 0 {name=mfn_in l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 90 0 0 {name=l199 lab=fn_a}
C {lab_pin.sym} 3380 120 0 0 {name=l200 lab=vctrl}
C {lab_pin.sym} 3420 150 0 0 {name=l201 lab=fn_tail}
C {lab_pin.sym} 3420 120 0 0 {name=l202 lab=vss}
T {nmos input, works from mid-rail to the top of the window} 3460 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 240 0 0 {name=mfn_fb l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 210 0 0 {name=l203 lab=vdump}
C {lab_pin.sym} 3380 240 0 0 {name=l204 lab=vdump}
C {lab_pin.sym} 3420 270 0 0 {name=l205 lab=fn_tail}
C {lab_pin.sym} 3420 240 0 0 {name=l206 lab=vss}
T {nmos feedback input} 3460 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 360 0 0 {name=mfn_la l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 390 0 0 {name=l207 lab=fn_a}
C {lab_pin.sym} 3380 360 0 0 {name=l208 lab=fn_a}
C {lab_pin.sym} 3420 330 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 3420 360 0 0 {name=l210 lab=vdd}
T {nmos stage load diode} 3460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 480 0 0 {name=mfn_lb l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 510 0 0 {name=l211 lab=vdump}
C {lab_pin.sym} 3380 480 0 0 {name=l212 lab=fn_a}
C {lab_pin.sym} 3420 450 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 3420 480 0 0 {name=l214 lab=vdd}
T {nmos stage load mirror} 3460 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3800 0 0 0 {name=cdump model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 3800 -30 0 0 {name=l215 lab=vdump}
C {lab_pin.sym} 3800 30 0 0 {name=l216 lab=vss}
T {dump reservoir, about 2 pF: absorbs a 4 ns pulse within 40 mV and sets the follower's pole} 3840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 600 0 0 {name=mbcn l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 570 0 0 {name=l217 lab=vbcn}
C {lab_pin.sym} 1880 600 0 0 {name=l218 lab=vbcn}
C {lab_pin.sym} 1920 630 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 1920 600 0 0 {name=l220 lab=vss}
T {nmos cascode bias: long narrow diode holds the mirror drains near 0.22 V} 1960 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 720 0 0 {name=mbcp l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 750 0 0 {name=l221 lab=vbcp}
C {lab_pin.sym} 1880 720 0 0 {name=l222 lab=vbcp}
C {lab_pin.sym} 1920 690 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 1920 720 0 0 {name=l224 lab=vdd}
T {pmos cascode bias: holds the mirror drains near vdd - 0.28 V} 1960 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=mhold_n l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l225 lab=vctrl}
C {lab_pin.sym} 2780 0 0 0 {name=l226 lab=vc_hold}
C {lab_pin.sym} 2820 30 0 0 {name=l227 lab=vhold}
C {lab_pin.sym} 2820 0 0 0 {name=l228 lab=vss}
T {hold gate nmos: with the pmos under 150 Ohm at mid-rail} 2860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 120 0 0 {name=mhold_p l=0.13u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 150 0 0 {name=l229 lab=vctrl}
C {lab_pin.sym} 2780 120 0 0 {name=l230 lab=hold_b}
C {lab_pin.sym} 2820 90 0 0 {name=l231 lab=vhold}
C {lab_pin.sym} 2820 120 0 0 {name=l232 lab=vdd}
T {hold gate pmos} 2860 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 240 0 0 {name=rhold_top w=4u l=20.1u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2800 210 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 2800 270 0 0 {name=l234 lab=vhold}
T {hold divider top: with the bottom, holds vctrl at 0.44 vdd, where every band splits its span evenly} 2840 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 360 0 0 {name=rhold_bottom w=4u l=15.5u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2800 330 0 0 {name=l235 lab=vhold}
C {lab_pin.sym} 2800 390 0 0 {name=l236 lab=hold_foot}
T {hold divider bottom, shortened by the foot switch's share} 2840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 480 0 0 {name=mhold_foot l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 450 0 0 {name=l237 lab=hold_foot}
C {lab_pin.sym} 2780 480 0 0 {name=l238 lab=vc_hold}
C {lab_pin.sym} 2820 510 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 2820 480 0 0 {name=l240 lab=vss}
T {divider off outside hold, about 15 Ohm when on} 2860 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 800 0 0 {name=cbyp_vbp model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 770 0 0 {name=l241 lab=vbp}
C {lab_pin.sym} 2800 830 0 0 {name=l242 lab=vdd}
T {holds the pmos mirror gate against switch kickback, about 2 pF} 2840 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 920 0 0 {name=cbyp_vbn model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 890 0 0 {name=l243 lab=vbn}
C {lab_pin.sym} 2800 950 0 0 {name=l244 lab=vss}
T {holds the nmos mirror gate against switch kickback, about 2 pF} 2840 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1040 0 0 {name=cbyp_vbcp model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1010 0 0 {name=l245 lab=vbcp}
C {lab_pin.sym} 2800 1070 0 0 {name=l246 lab=vdd}
T {holds the pmos cascode gate against switch kickback, about 2 pF} 2840 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1160 0 0 {name=cbyp_vbcn model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1130 0 0 {name=l247 lab=vbcn}
C {lab_pin.sym} 2800 1190 0 0 {name=l248 lab=vss}
T {holds the nmos cascode gate against switch kickback, about 2 pF} 2840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4200 0 0 0 {name=cup model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4200 -30 0 0 {name=l249 lab=up}
C {lab_pin.sym} 4200 30 0 0 {name=l250 lab=vss}
T {wire load, up from the PFD} 4240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4200 120 0 0 {name=cdn model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4200 90 0 0 {name=l251 lab=dn}
C {lab_pin.sym} 4200 150 0 0 {name=l252 lab=vss}
T {wire load, dn from the PFD} 4240 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4200 240 0 0 {name=chold model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4200 210 0 0 {name=l253 lab=vc_hold}
C {lab_pin.sym} 4200 270 0 0 {name=l254 lab=vss}
T {wire load, vc_hold from the logic} 4240 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4200 360 0 0 {name=cvctrl model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4200 330 0 0 {name=l255 lab=vctrl}
C {lab_pin.sym} 4200 390 0 0 {name=l256 lab=vss}
T {wire load, vctrl to the filter} 4240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4200 480 0 0 {name=cvbp model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4200 450 0 0 {name=l257 lab=vbp}
C {lab_pin.sym} 4200 510 0 0 {name=l258 lab=vss}
T {wire load, pmos bias line} 4240 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4200 600 0 0 {name=cvbn model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4200 570 0 0 {name=l259 lab=vbn}
C {lab_pin.sym} 4200 630 0 0 {name=l260 lab=vss}
T {wire load, nmos bias line} 4240 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4200 720 0 0 {name=cvbcp model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4200 690 0 0 {name=l261 lab=vbcp}
C {lab_pin.sym} 4200 750 0 0 {name=l262 lab=vss}
T {wire load, pmos cascode bias line} 4240 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4200 840 0 0 {name=cvbcn model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4200 810 0 0 {name=l263 lab=vbcn}
C {lab_pin.sym} 4200 870 0 0 {name=l264 lab=vss}
T {wire load, nmos cascode bias line} 4240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4200 960 0 0 {name=cvdump model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4200 930 0 0 {name=l265 lab=vdump}
C {lab_pin.sym} 4200 990 0 0 {name=l266 lab=vss}
T {wire load, dump line between the pump halves} 4240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1200 0 0 {name=msense l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 1230 0 0 {name=l901 lab=st_sense}
C {lab_pin.sym} -420 1200 0 0 {name=l902 lab=vbp}
C {lab_pin.sym} -380 1170 0 0 {name=l903 lab=vdd}
C {lab_pin.sym} -380 1200 0 0 {name=l904 lab=vdd}
T {start-up sense: a fifth of the mirror input, 2.5 uA once the bias runs} -340 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1400 0 0 {name=msense_load l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1370 0 0 {name=l905 lab=st_sense}
C {lab_pin.sym} -420 1400 0 0 {name=l906 lab=vdd}
C {lab_pin.sym} -380 1430 0 0 {name=l907 lab=vss}
C {lab_pin.sym} -380 1400 0 0 {name=l908 lab=vss}
T {start-up sense load: well under 1 uA, so the sense wins once the bias runs} -340 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1600 0 0 {name=msense2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1570 0 0 {name=l911 lab=st2}
C {lab_pin.sym} -420 1600 0 0 {name=l912 lab=vbn}
C {lab_pin.sym} -380 1630 0 0 {name=l913 lab=vss}
C {lab_pin.sym} -380 1600 0 0 {name=l914 lab=vss}
T {cascode start-up sense: a quarter of the nmos reference, 2.5 uA once vbn runs} -340 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1800 0 0 {name=msense2_load l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 1830 0 0 {name=l915 lab=st2}
C {lab_pin.sym} -420 1800 0 0 {name=l916 lab=vss}
C {lab_pin.sym} -380 1770 0 0 {name=l917 lab=vdd}
C {lab_pin.sym} -380 1800 0 0 {name=l918 lab=vdd}
T {cascode start-up sense load: well under 1 uA} -340 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 2000 0 0 {name=mstart2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1970 0 0 {name=l919 lab=vbcp}
C {lab_pin.sym} -420 2000 0 0 {name=l920 lab=st2}
C {lab_pin.sym} -380 2030 0 0 {name=l921 lab=vss}
C {lab_pin.sym} -380 2000 0 0 {name=l922 lab=vss}
T {cascode start-up: pulls vbcp down while vbn is dead, since the cascode biases feed each other} -340 1980 0 0 0.2 0.2 {}
