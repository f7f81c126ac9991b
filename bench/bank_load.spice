* Off band bank load on a ring node

.include header.spice
.include cells.spice

.param fring=500meg swing=0.4
.param vmid={vdd-swing/2}

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* ring nodes at their mid level, driven in antiphase
vp p 0 dc {vmid} ac 1
vn n 0 dc {vmid} ac 1 180
vpref pref 0 dc {vmid} ac 1

* every bit low through kit buffers
vcode code 0 0
xbuf0 band0 code vbench 0 sg13g2_buf_1
xbuf1 band1 code vbench 0 sg13g2_buf_1
xbuf2 band2 code vbench 0 sg13g2_buf_1

xbank p n band0 band1 band2 0 vdd vco_bank

* reference: the same capacitors, switches and wire load, each switch node held at the
* bank's own switch node level through 1 H instead of its hold devices, so that the
* difference is the hold devices' load alone
xref0 pref ref0 cap_cmim w=2.805e-6 l=2.805e-6 m=1
xrsw0 ref0 band0 0 0 sg13_lv_nmos w=1.8u l=0.13u ng=2 m=1
lref0 ref0 level0 1
vlevel0 level0 0 {vdd}
xref1 pref ref1 cap_cmim w=3.966e-6 l=3.966e-6 m=1
xrsw1 ref1 band1 0 0 sg13_lv_nmos w=3.6u l=0.13u ng=2 m=1
lref1 ref1 level1 1
vlevel1 level1 0 {vdd}
xref2 pref ref2 cap_cmim w=5.61e-6 l=5.61e-6 m=1
xrsw2 ref2 band2 0 0 sg13_lv_nmos w=7.2u l=0.13u ng=2 m=1
lref2 ref2 level2 1
vlevel2 level2 0 {vdd}
xreffix pref 0 cap_cmim w=2.309e-6 l=2.309e-6 m=1
xrefwire pref 0 cparasitic C=3f

.control
let w = 2*pi*500e6
compose ends values -40 125
let k = 0
while k < 2
  let temp_now = ends[k]
  set tname = cold
  if k = 1
    set tname = hot
  end
  option temp=$&temp_now

  * reference nodes to the bank's levels
  op
  let level0 = v(xbank.switch0_p)
  let level1 = v(xbank.switch1_p)
  let level2 = v(xbank.switch2_p)
  alter vlevel0 dc = $&level0
  alter vlevel1 dc = $&level1
  alter vlevel2 dc = $&level2
  echo "switch0_level_v_$tname = $&level0"
  echo "switch1_level_v_$tname = $&level1"
  echo "switch2_level_v_$tname = $&level2"
  ac lin 1 500meg 500meg

  * admittance into p, the bank's and the reference's
  let ybank = -i(vp)
  let yref = -i(vpref)
  let c_bank = imag(ybank)/w*1e15
  let g_bank = real(ybank)*1e6
  let c_added = imag(ybank - yref)/w*1e15
  let g_added = real(ybank - yref)*1e6
  echo "temp_c_$tname = $&temp_now"
  echo "bank_cap_ff_$tname = $&c_bank"
  echo "bank_loss_us_$tname = $&g_bank"
  echo "hold_cap_ff_$tname = $&c_added"
  echo "hold_loss_us_$tname = $&g_added"
  let k = k + 1
end
.endc

.end
