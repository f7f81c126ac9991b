# Model PFD reset after the later update, not the later edge

The loop bench's comparison of the model with the transistor loop read 28.85, 27.99 and 45.01 % at tt, slow and fast against the 20 % of the model_agreement row (CI on commit 4c601c9). The transistors pulled a 1 ns phase step in 1.4 to 1.5 times as fast as the model (2.7 times at fast).

## Cause

The time-domain model books a feedback edge at the divider's crossing plus the fitted edge delay (1.19 ns at tt, 1.60 ns at slow, 1.44 ns at fast), but it processes the edge at the crossing. A divider edge that is late by less than the edge delay is therefore processed before the reference edge that it follows. The PFD cleared both flip-flops one reset pulse after whichever edge it processed last, which was the reference edge, so the up pulse ended one reset pulse after the reference and the divider's own pulse never started. Every error between the reset pulse (426 ps at tt) and the edge delay got one reset pulse of up current, 8.1 fC at tt, where the fitted currents give 12.1 fC (review finding R26). A step of 1 ns spends most of its first periods in that range.

Two smaller errors added to it. The model started one reference period before the edge at which the comparison starts, but from the filter state read half a period later. The ring answers a vctrl step after a dead time of 2 to 3.4 ns, from the control follower in the vco's bias, and no fit carried it: the pole fitted from |vbp| at 1 MHz shows no delay.

## Fix

Each edge now sets its flip-flop at its own time, the feedback edge after the edge delay, and both flip-flops clear one reset pulse after the later of the two edges. A model test steps a late divider and a late reference, below and above the edge delay, and checks the charge of each period against the fitted currents.

The ring's dead time and pole are fitted from a 40 mV step of vctrl in the ring deck of the ring runs, at the chosen band and the lock voltage. The fit takes the zero crossings of the ring's differential output and solves for the phase of a frequency step through a dead time and a pole. Both go into the time-domain model and into the open-loop gain as exp(−s·td)/(1 + s/wp). The model bench keeps the |vbp| pole as a printed figure only.

The loop run now starts its reference in phase with the first divider edge and steps it 1 ns ahead at its first edge after 200 ns, when the pump's and ring's biases have settled. The model is started half a reference period before that edge, at the instant whose filter state it reads, and the ring's delay line and pole are filled from the run's own vctrl before that instant.

| Figure, loop bench on the schematic | tt | slow | fast |
|---|---|---|---|
| Ring dead time (ns) | 2.88 | 3.39 | 2.14 |
| Ring pole (MHz) | 445 | 125 | 5259 |
| agreement_pct (limit 20) | 2.57 | 6.73 | 6.29 |

These come from `signoff sim signoff/filar_twin.toml loop --corner CORNER` on commit 4952f4d (tt and fast) and 17320b0 (slow), 2026-12-23. The pole at fast lies far above the loop, so the ring's answer there is a dead time alone.

The dead time costs phase margin. The model bench at tt (`signoff sim signoff/filar_twin.toml model --corner tt`, schematic, 2026-12-23) read a margin of 56.94° with a dead time of 2.88 ns and a pole of 447 MHz on commit 17320b0, against 60.00° with the 307 MHz pole of |vbp| alone on commit 094e473. Bandwidth (3.144 to 3.189 MHz), spur (−53.90 dBc) and lock time (12.26 us) stayed within 0.01 MHz, 0.1 dB and 0.01 us. The bench's band runs at the hold voltage now end by the nearest slower band, as the loop bench's do. Its CPU time was 570 s against 496 s, with the step run added and the machine more loaded, as the unchanged ring runs took 4 to 27 % longer than before while the two bounded ones took 36 and 42 s against 47 and 48 s.
