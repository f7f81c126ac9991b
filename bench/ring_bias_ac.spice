* Replica bias response from vctrl

.include header.spice
.include cells.spice

.param vhold=0.55

vvco vdd 0 {vdd}
vlow low 0 {vdd-0.5}
vcsrc vctrl 0 dc {vhold} ac 1

* bias with its four cells held in the split state, and the four buffers
xbias vctrl vbn vbp vbn_buffer vdd 0 vco_bias
xstage1 vdd low p1 n1 vbn vbp vdd 0 vco_stage
xstage2 vdd low p2 n2 vbn vbp vdd 0 vco_stage
xstage3 vdd low p3 n3 vbn vbp vdd 0 vco_stage
xstage4 vdd low p4 n4 vbn vbp vdd 0 vco_stage
xbuffer1 vdd low 0 0 0 vdd vbn_buffer o1 ob1 vdd 0 vco_buffer
xbuffer2 vdd low 0 0 0 vdd vbn_buffer o2 ob2 vdd 0 vco_buffer
xbuffer3 vdd low 0 0 0 vdd vbn_buffer o3 ob3 vdd 0 vco_buffer
xbuffer4 vdd low 0 0 0 vdd vbn_buffer o4 ob4 vdd 0 vco_buffer

.control
ac dec 40 1meg 10g

* low-frequency gains and their -3 dB points
meas ac gain_vbn_db find vdb(vbn) at=1e6
meas ac gain_vbp_db find vdb(vbp) at=1e6
meas ac gain_vbn_100meg_db find vdb(vbn) at=1e8
let vbn_drop_100meg_db = gain_vbn_100meg_db - gain_vbn_db
echo "vbn_drop_100meg_db = $&vbn_drop_100meg_db"
let threshold_vbp = gain_vbp_db - 3
meas ac bw_vbp_hz when vdb(vbp)=$&threshold_vbp fall=1

* deviation of the low level while the replica loop corrects it
meas ac peak_low_db max vdb(n1)
meas ac gain_low_db find vdb(n1) at=1e6
.endc
.end
