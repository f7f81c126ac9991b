# Pump charge at zero phase error

With ref and fb in phase, the PFD holds up and dn high together for its reset pulse (430 ps at tt, 610 ps at slow, 305 ps at fast), and the pump must deliver no net charge in that time. The drain-switched pump of the first design left 1.2 to 2.6 fC on vctrl every cycle (bench/pfd_cp.spice, all corners). At 20 uA that is a static phase offset of about 90 ps with fb late, which the closed loop at tt also showed.

## Cause

A probe of the first design at tt (three pumps at 0.3 V, 0.55 V and vdd - 0.4 V, ref and fb from one source, every cycle in phase) showed the cause. Each switch sat between its mirror and its cascode. While a switch was open, its mirror drain went to the rail (pm_pump at 1.2 V, nm_pump at 0 V) and the cascode source floated (pc_pump at 0.65 V, nc_pump at 0.47 V). When the switches closed, the two nodes shared charge (pc_pump jumped to 0.90 V, nc_pump fell to 0.28 V) and the mirror drains then had to move 0.29 V (pmos) and 0.24 V (nmos) back to their operating points. The mirror drains discharge to the rail after every pulse, so that charge is not returned through vctrl. The pmos side is twice as wide, so its share wins. 1.2 fC of the 1.9 fC at 0.55 V reached vctrl within 200 ps of the switches closing, and the rest arrived at the opening edge. Current mismatch during the overlap accounts for about 0.2 fC at the ends of the window.

## Fix

The mirrors now never stop. Each mirror drain feeds two identical switch-and-cascode branches, one into vctrl and one into a dump node, so pm_pump and nm_pump stay at their operating points. The dump node is held at vctrl by a follower made of an nmos-input stage and a pmos-input stage in parallel (10 uA tail each), so that it covers the whole window, with 2 pF of cap_cmim as a reservoir. Both switch drive chains are identical. A NAND gates the pulse with hold, and it feeds an inverter and an always-on pass gate, which give the true and complement steering signals with equal depth. The pass gates are 0.2 um long, so their delay matches the inverter's and the two switches of a pair cross together. vc_hold steers both currents to the dump, so the hold function and its divider are unchanged.

A variant that steered at the cascode drains with transmission gates kept every internal node still. However, at mid-rail both transmission gates are off where their gate signals cross, and it gave 2.0, -0.05 and 0.59 fC at tt, so it was dropped.

## Results

From bench/pfd_cp.spice. net_fc is the charge into vctrl over one cycle in phase (positive raises vctrl), and offset is that charge divided by the sink current.

| corner | vctrl | up (uA) | dn (uA) | mismatch (%) | net charge (fC) | first design (fC) | offset (ps) |
|---|---|---|---|---|---|---|---|
| tt | 0.30 V | 19.71 | 19.85 | 0.72 | 0.60 | 2.41 | 30.5 |
| tt | 0.55 V | 20.00 | 19.74 | -1.35 | 0.27 | 1.91 | 13.4 |
| tt | 0.80 V | 20.37 | 19.79 | -2.86 | 0.10 | 1.52 | 4.8 |
| slow | 0.30 V | 16.17 | 16.44 | 1.67 | 0.36 | 2.59 | 22.5 |
| slow | 0.55 V | 16.84 | 16.37 | -2.82 | -0.35 | 1.64 | -20.6 |
| slow | 0.74 V | 17.08 | 16.38 | -4.16 | -0.61 | 1.21 | -35.9 |
| fast | 0.30 V | 23.52 | 23.57 | 0.24 | 0.93 | 2.35 | 39.5 |
| fast | 0.55 V | 23.71 | 23.41 | -1.29 | 0.73 | 1.97 | 30.6 |
| fast | 0.86 V | 24.17 | 23.45 | -3.04 | 0.59 | 1.55 | 24.3 |

The hold ratio is 0.499 at every corner, as before. The pump draws 84 uA at tt (69 uA at slow, 101 uA at fast), including the 20 uA that now flows through the dump and the 20 uA of the follower.

## Remaining error

The charge is 4 to 15 times smaller, but it is not yet below 0.3 fC at every point. In the probe, the residue comes from the cascode sources of the branch that is off. They still float by about 0.23 V, and when a branch closes, part of that charge passes into the other branch, which is still turning off. The residue changes sign across the window at slow, so you cannot trim it out with a fixed skew or size. The next step is to keep the off cascode's source at its conducting voltage. The up/down mismatch at the top of the window has also grown to -4.2 % at slow. The limit is 5 %.
