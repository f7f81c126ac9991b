* fingers of drawn devices, written as Magic writes them
.subckt pair in out bias vdd vss
X0 tail bias vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.26u pre_layout=0
X1 out in tail vss sg13_lv_nmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.75u l=0.13u pre_layout=0
X2 tail bias vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.26u pre_layout=0
X3 tail bias vss vss sg13_lv_nmos ad=0.255p pd=2.18u as=0.19p ps=1.38u w=1u l=0.26u pre_layout=0
Cw0 out vss 1.5e-15
X4 tail bias vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.26u pre_layout=0
X5 out in tail vdd sg13_lv_nmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.75u l=0.13u pre_layout=0
X6 out out vdd vdd sg13_lv_pmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u m=2
X7 out out vdd vdd sg13_lv_pmos ad=0.57p pd=3.38u as=0.57p ps=3.38u
+ w=3u l=0.13u m=2
X8 out vss cap_cmim l=5.61u w=5.61u
X9 out vss cap_cmim l=5.61u w=5.61u
X10 out bias vss rppd l=22.44u w=0.5u
X11 out bias vss rppd l=22.44u w=0.5u
.ends pair

.subckt other a vss
X0 a a vss vss sg13_lv_nmos w=1u l=0.13u
X1 a a vss vss sg13_lv_nmos w=1u l=0.13u
X2 a a vss vss sg13_lv_nmos w=1u l=0.13u
.ends other
