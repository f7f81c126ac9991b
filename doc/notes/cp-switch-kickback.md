# Pump current error from switch kickback

The first pump used mirrors of 2 um length (32 um wide on the pmos side) and cascodes of 0.5 um length, with no bypass on the bias lines. In a transient at tt the up and dn currents read 25 uA in the middle of a 4 ns pulse against 19.6 uA in the DC sweep, and a cycle in phase left 15 to 19 fC on vctrl. The waveforms showed vbn and vbp moving by 20 mV at every switch edge, and vbcp and vbcn by up to 90 mV.

Each pump mirror drops into triode while its switch is open, so its channel charge and drain voltage change at every edge. That charge reaches the shared gate lines and the node between switch and cascode, and the large cascodes then pass it into vctrl as spikes of 20 to 30 uA.

The fix was to cut the gate areas (mirrors 0.5 um long, cascodes 0.13 um on the pmos side and 0.4 um on the nmos side, at the same W/L), to bypass each bias line with about 2 pF of cap_cmim, and to put an always-on pass gate in the dn drive so that both switches see two gate delays. The transient currents now agree with the DC sweep within 2 %, and the charge per cycle in phase is 1.2 to 2.6 fC at every corner.

The pump that replaced this one steers its currents instead of switching them, and it has a pass gate in both drive chains (see Pump charge at zero phase error).
