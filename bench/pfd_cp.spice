* PFD and charge pump bench
.include header.spice
.include cells.spice
.options method=trap

* Supply and static codes
vdd vdd 0 {vdd}
vzero zero 0 0
xzero low zero vdd 0 sg13g2_buf_1

* Reference and feedback: two cycles with ref 4 ns early, two with fb 4 ns early, then in phase
vref ref_source 0 pwl(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0 22n 0 22.05n {vdd} 32n {vdd} 32.05n 0 42n 0 42.05n {vdd} 52n {vdd} 52.05n 0 62n 0 62.05n {vdd} 72n {vdd} 72.05n 0 82n 0 82.05n {vdd} 92n {vdd} 92.05n 0 102n 0 102.05n {vdd} 112n {vdd} 112.05n 0 122n 0 122.05n {vdd} 132n {vdd} 132.05n 0)
vfb fb_source 0 pwl(0 0 6n 0 6.05n {vdd} 16n {vdd} 16.05n 0 26n 0 26.05n {vdd} 36n {vdd} 36.05n 0 38n 0 38.05n {vdd} 48n {vdd} 48.05n 0 58n 0 58.05n {vdd} 68n {vdd} 68.05n 0 82n 0 82.05n {vdd} 92n {vdd} 92.05n 0 102n 0 102.05n {vdd} 112n {vdd} 112.05n 0 122n 0 122.05n {vdd} 132n {vdd} 132.05n 0)

* Three PFD and pump chains, vctrl held by sources that read the pump current
xref1 ref1 ref_source vdd 0 sg13g2_buf_1
xfb1 fb1 fb_source vdd 0 sg13g2_buf_1
xpfd1 ref1 fb1 up1 dn1 vdd 0 pfd
xcp1 up1 dn1 low vc1 vdd 0 cp
vmeter1 vc1 level1 0
vlevel1 level1 0 0.3

xref2 ref2 ref_source vdd 0 sg13g2_buf_1
xfb2 fb2 fb_source vdd 0 sg13g2_buf_1
xpfd2 ref2 fb2 up2 dn2 vdd 0 pfd
xcp2 up2 dn2 low vc2 vdd_pump 0 cp
vpump_supply vdd vdd_pump 0
vmeter2 vc2 level2 0
vlevel2 level2 0 0.55

xref3 ref3 ref_source vdd 0 sg13g2_buf_1
xfb3 fb3 fb_source vdd 0 sg13g2_buf_1
xpfd3 ref3 fb3 up3 dn3 vdd 0 pfd
xcp3 up3 dn3 low vc3 vdd 0 cp
vmeter3 vc3 level3 0
vlevel3 level3 0 {vdd-0.4}

* Hold: pump into the filter from 0 V, vc_hold asserted at 150 ns
vhold_source hold_source 0 pwl(0 0 150n 0 150.05n {vdd})
xhold hold hold_source vdd 0 sg13g2_buf_1
xcph low low hold vch vdd 0 cp
xlpfh vch 0 lpf
.ic v(vch)=0 v(xlpfh.c1_top)=0

.control
* Run the pump cycles on a fine step
tran 5p 130n

* Measure the reset pulse in phase
meas tran vdd_v find v(vdd) at=1n
let half = vdd_v / 2
meas tran reset_up_ps trig v(up2) val=$&half td=100n rise=1 targ v(up2) val=$&half td=100n fall=1
meas tran reset_dn_ps trig v(dn2) val=$&half td=100n rise=1 targ v(dn2) val=$&half td=100n fall=1
let reset_up_ps = reset_up_ps * 1e12
let reset_dn_ps = reset_dn_ps * 1e12
print reset_up_ps reset_dn_ps

* Read the pump currents in the middle of long up and dn pulses
meas tran up_sink_a avg i(vmeter1) from=23.5n to=25.5n
meas tran dn_source_a avg i(vmeter1) from=59.5n to=61.5n
meas tran up_sink_b avg i(vmeter2) from=23.5n to=25.5n
meas tran dn_source_b avg i(vmeter2) from=59.5n to=61.5n
meas tran up_sink_c avg i(vmeter3) from=23.5n to=25.5n
meas tran dn_source_c avg i(vmeter3) from=59.5n to=61.5n
let up_ua_0p30 = -up_sink_a * 1e6
let dn_ua_0p30 = dn_source_a * 1e6
let up_ua_0p55 = -up_sink_b * 1e6
let dn_ua_0p55 = dn_source_b * 1e6
let up_ua_top = -up_sink_c * 1e6
let dn_ua_top = dn_source_c * 1e6
let mismatch_pct_0p30 = 200 * (dn_ua_0p30 - up_ua_0p30) / (dn_ua_0p30 + up_ua_0p30)
let mismatch_pct_0p55 = 200 * (dn_ua_0p55 - up_ua_0p55) / (dn_ua_0p55 + up_ua_0p55)
let mismatch_pct_top = 200 * (dn_ua_top - up_ua_top) / (dn_ua_top + up_ua_top)
print up_ua_0p30 dn_ua_0p30 mismatch_pct_0p30
print up_ua_0p55 dn_ua_0p55 mismatch_pct_0p55
print up_ua_top dn_ua_top mismatch_pct_top

* Integrate the charge into vctrl over one cycle in phase
meas tran charge_a integ i(vmeter1) from=101n to=121n
meas tran charge_b integ i(vmeter2) from=101n to=121n
meas tran charge_c integ i(vmeter3) from=101n to=121n
let net_fc_0p30 = charge_a * 1e15
let net_fc_0p55 = charge_b * 1e15
let net_fc_top = charge_c * 1e15
print net_fc_0p30 net_fc_0p55 net_fc_top

* Convert the charge to the static phase offset it leaves in lock
let offset_ps_0p30 = net_fc_0p30 / up_ua_0p30 * 1000
let offset_ps_0p55 = net_fc_0p55 / up_ua_0p55 * 1000
let offset_ps_top = net_fc_top / up_ua_top * 1000
print offset_ps_0p30 offset_ps_0p55 offset_ps_top

* Read the pump's supply current between edges
meas tran pump_supply_a find i(vpump_supply) at=100n
let static_ua = pump_supply_a * 1e6
print static_ua

* Settle the filter from 0 V on vc_hold, on a coarse step
tran 0.4n 1.2u
meas tran hold_v find v(vch) at=1.2u
meas tran supply_v find v(vdd) at=1n
let hold_ratio = hold_v / supply_v
let near = hold_v - 0.005
meas tran hold_reach when v(vch)=$&near rise=1
meas tran c1_late find v(xlpfh.c1_top) at=650n
let hold_settle_ns = (hold_reach - 150n) * 1e9
let c1_gap_mv = (hold_v - c1_late) * 1000
print hold_ratio hold_settle_ns c1_gap_mv
.endc
.end
