* Ring and divider stand-in for the loop's settling run
* The loop bench fits every parameter at the corner from its own ring runs and block fits:
* f1 to f8 (GHz) at v1 to v8 (V) is the ring's curve in the chosen band, lag is the ring's total
* lag behind vctrl plus the divider's edge delay, cin is the ring bias's load on vctrl.
.subckt ringdiv vctrl fb vdd vss ndiv=11 lag=4n cin=0.1p width=0.02
+ v1=0.0 f1=0.62 v2=0.2 f2=0.6 v3=0.3 f3=0.59 v4=0.4 f4=0.58 v5=0.5 f5=0.57 v6=0.6 f6=0.56
+ v7=0.7 f7=0.55 v8=1.2 f8=0.5

* Load vctrl as the ring's bias does
cin vctrl vss {cin}

* Delay vctrl by the lag
* A matched lossless line is a pure delay; the doubled source and the two terminations cancel.
elag lag_in vss vctrl vss 2
rsend lag_in line_in 1k
tlag line_in vss line_out vss z0=1k td={lag}
rload line_out vss 1k

* Divided phase in reference cycles
* The curve's own frequency over the divide ratio charges 1 pF from 1 mS per GHz, so the node
* climbs one volt a reference cycle and the divider needs no state.
bfreq freq vss V = pwl(v(line_out,vss), {v1},{f1}, {v2},{f2}, {v3},{f3}, {v4},{f4}, {v5},{f5}, {v6},{f6},
+ {v7},{f7}, {v8},{f8})/{ndiv}
gphase vss phase freq vss 1m
cphase phase vss 1p
rphase phase vss 1T

* fb high for the first five ring cycles of each division
* It rises where the phase crosses a whole cycle, with tanh edges, and reaches fb through an RC
* of 20 ps. The capacitor makes ngspice resolve each edge, which it may step over from a
* B-source alone.
bfb sharp vss V = 0.5*v(vdd,vss)*(1 + tanh((cos(2*pi*v(phase,vss) - {pi*5/ndiv}) - {cos(pi*5/ndiv)})/{width}))
rfb sharp fb 1k
cfb fb vss 20f
.ends ringdiv
