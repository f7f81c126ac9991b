# Loop fits for the logic bench

These fits were typed by hand, in the form that filar.model.save_fit writes, from the block figures of the datasheet at tt, slow and fast. The logic bench closes its loops around them, and no bench writes them.

| Field | Source in the datasheet |
|---|---|
| icp_up, icp_dn | pfd and cp table, Icp up and dn at 0.55 V (`bench pfd_cp CORNER`) |
| hold_voltage | pfd and cp table, hold voltage |
| reset_pulse | pfd and cp table, reset pulse |
| resistor, c1, c2 | lpf section, the schematic's values (31.0 kOhm, 15.0 pF, and C2 with the ring's vctrl load, 0.20 pF) |
| curves, window | vco section: tuning_curves.png, written by `python -m filar.tuning --replot` from the tuning runs on the final schematics, read off the image's markers at its six or seven control voltages a band to about 3 MHz, which puts band 0 at 0.3 V about 2 % below the ring bench's figure, as the datasheet says of the tuning bench; the window runs from 0.3 V to vdd - 0.4 V at each corner |
| vco_pole_hz | vco section, the replica bias bandwidth of 240 MHz or more (bench/ring_bias_ac.spice) |
| duty_by_code | buffers and doubler table (`bench doubler CORNER`): clk2x duty at code 8 (even cycles), and a uniform step that spans the trim range up to code 15, applied both ways from code 8 |
| duty_threshold | dcd table, threshold in duty (`bench dcd CORNER`) |
| edge_delay | not given in the datasheet, left at 0 |

The band 7 curve ends at the ring bench's lowest frequency (band 7 at vdd - 0.4 V, `ring CORNER` in CI on commit 7bf5c66), because the plot's grey band 7 is hidden under the window's dashed line there. The uniform trim step is a simplification, since the datasheet gives steps between 0.59 and 0.73 % over the codes but not each code's duty.
