# Buffer: too slow and unbalanced at the slow corner

## What was seen

At the slow corner (ss, 1.14 V, 125 C) the first buffer, which set its delay by slewing a 32 fF capacitor with the tail current, gave a tap-to-clk2x delay of 821 ps for X against a half ring period of 909 ps at 550 MHz. The single-ended buffer duty was 41.8 %, the trim step fell to 2.1 ps (0.23 % of duty), and with the ring at its fastest (865 MHz, band 0, vctrl 0) clk1x did not give clean edges, so the divider did not count in bench/acquisition.spice.

## Cause

The trim worked by slewing the capacitor with the tail current, so the delay was long, and it grew as the current fell. The testbench bias was a diode fed through rppd, whose current drops by about a quarter at slow, whereas the ring's own vbn_buffer holds its current within about 10 % over the corners.

## Fix

The slewing capacitor is gone. Each half now runs its pair at about 64 uA from vbn_buffer, and the trim moves MOS capacitance on node a (doubler-trim-capacitor.md). bench/doubler.spice takes its bias from vco_bias at vctrl 0.53 V, so it sees the current that the ring's bias gives at each corner.
