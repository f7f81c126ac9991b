* a finger cut short, as in a truncated extraction
.subckt pair in out bias vdd vss
X0 tail bias vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.26u pre_layout=0
X1 out in tail sg13_lv_nmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=
.ends pair
