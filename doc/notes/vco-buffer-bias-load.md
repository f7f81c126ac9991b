# Buffer tails slowed the control path

## What was seen

With the four quadrature buffers (two working, two dummies) biased straight from vbn, the start-up and step bench took over 30 ns to settle at every corner, and an AC run of the bias with its loads showed vbn falling 21.6 dB below its low-frequency gain at 100 MHz at the slow corner. The replica loop, seen at vbp, had dropped to a 7 MHz bandwidth.

## Cause

Each buffer mirrors vbn into two tail devices of 11.2 um by 6 um, so the eight gates put several picofarads on vbn. The tail reference diode drives vbn with about 0.4 mS, which leaves a pole near 10 MHz in the path from vctrl to the ring's tail current.

## Fix

The bias cell now drives the buffers from vbn_buffer, a separate diode fed with three times the reference current through an NMOS and PMOS mirror pair. It sits at the voltage of vbn and follows it, but vbn itself carries only the four ring tails, the replica and the amplifier tail. The same AC run now loses 0.1 dB at 100 MHz, and the vbp bandwidth is 240 MHz or more at every corner.
