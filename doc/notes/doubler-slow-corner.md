# Buffer: too slow and unbalanced at the slow corner

## What was seen

At the slow corner (ss, 1.14 V, 125 C) the doubler testbench (bench/doubler.spice) gave a tap-to-clk2x delay of 821 ps for X and about 967 ps for Y, against a half ring period of 909 ps at 550 MHz. The Y figures in that run are therefore taken from the wrong clk2x edge and are not valid. The single-ended buffer duty was 41.8 % (x rises 148 ps later than it falls), and the trim step fell to 2.1 ps (0.23 % of duty).

## Cause

The trim works by slewing a 32 fF node with the tail current, so the buffer delay is long (about 500 ps at tt), and it grows as the tail current falls. The testbench bias is a diode fed through rppd, so its current drops by about a quarter at slow (higher resistance, lower supply). The slewing node then meets the first inverter's trip point late on its rising edge, because the mirror output runs short of headroom near the top of its swing at ss and 125 C.

## What was tried

- Mirror PMOS widened from 3 um to 6 um, first inverter PMOS reduced to 2.5 um: duty improved to 46.8 %, but the path grew to 892 ps.
- A second gain stage whose PMOS copies the mirror current density, so that its trip point tracks the first stage's balance point: 820 ps at tt and 275 uA per buffer.
- A differential pre-stage carrying the trim, ahead of fast single-ended halves: the trim step fell to 1 ps.

None of these was kept. The buffer in the schematic is the version that meets its targets at tt.

## Still needed

The slewing delay has to come down while the trim step stays near 4 ps. A more linear trim mechanism, or a bias that holds the buffer current over corners as the ring's replica bias would, is the likely route. The slow corner has to be run again with the ring's own vbn before the block counts as closed.
