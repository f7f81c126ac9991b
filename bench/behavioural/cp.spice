* Charge pump stand-in
.subckt cp up dn vc_hold vctrl vdd vss
.func on(x) min(max((x/v(vdd,vss) - 0.3)/0.4, 0), 1)
.func headroom(x) min(max(x/0.1, 0), 1)

* Pump 20 uA, or hold vctrl at mid-supply through 10 kOhm
* Each pump current fades within 100 mV of its rail, as a real pump runs out of headroom.
bpump vctrl vss I = (1 - on(v(vc_hold,vss)))*20u*(on(v(up,vss))*headroom(v(vctrl,vss))
+ - on(v(dn,vss))*headroom(v(vdd,vctrl)))
+ + on(v(vc_hold,vss))*(v(vctrl,vss) - 0.5*v(vdd,vss))/10k
.ends cp
