* Loop filter stand-in
.subckt lpf vctrl vss
r1 vctrl zero 31k
c1 zero vss 15p
c2 vctrl vss 0.2p
.ends lpf
