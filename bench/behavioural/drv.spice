* Output driver stand-in
.subckt drv in out vddo vss

* Square up the input at the core mid-supply
bsharp sharp 0 V = 0.5*(1 + tanh((v(in,vss) - {0.5*vdd})/0.01))

* Slow the edges to 30 ps (10-90 % of a 13.65 ps time constant)
rslew sharp slew 1k
cslew slew 0 13.65f

* Drive on vddo
bout out vss V = v(vddo,vss)*v(slew)
.ends drv
