# Ring stops at the fast corner with strong loads

## What was seen

With load devices of 8 um and a pair of 5 um, the ring bench at the fast corner gave frequencies that rose again towards the top of the control window (band 0: 669 MHz at 0.6 V, 935 MHz at 0.86 V). The waveforms showed a decaying oscillation, not a steady one, so the edge count measured the ring dying out.

## Cause

At -40 C the load PMOS devices are strong for the starved tail current. The replica loop then sets vbp high (0.81 V), the diode-connected half of each load carries most of the current, and the small-signal gain of a cell at its crossing point drops below the square root of two that a four-stage ring needs.

## Fix

The loads were cut to 6 um and the pair widened to 8 um, which lowers the load conductance and raises the pair transconductance. Smaller loads need a lower vbp at the slow corner (0.47 V at band 0 and 0.3 V), so the input pair of the replica amplifier was widened from 2 um to 4 um to keep its output range. The fast corner at band 7 and vctrl = vdd - 0.4 V now oscillates with full swing (1.23 V high, 0.74 V low).

The run that showed it is the ring bench at the fast corner, band 4, vctrl 0.86 V.
