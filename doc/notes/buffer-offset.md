# Buffer: tap duty offset over mismatch

## What was seen

The mismatch probe of one buffer (bench/buffer_mismatch.spice, 12 seeds, the kit's mismatch sections) gave a single-ended duty sigma of 0.88 to 1.28 % at tt and 1.04 to 1.65 % at slow on the four outputs of the X and Y buffers. The duty budget allows each tap 0.2 %.

## Cause

The input pairs were 1.5/0.13 um, so each device had 8.8 mV of threshold sigma, and the mirror, the first inverter and the cross-coupled inverters were drawn at the minimum length as well. A deck that shifts one gate at a time by 5 mV (slow, 0.39 V ring swing) showed that every device in both halves reaches each output, because the cross-coupled inverters join the halves. An output follows its own half's pair at about 0.07 % of duty per mV and the other half's pair at about 0.04 % per mV. The mirror output device counts as much as a pair device, and the tail, through the current of its half, 0.09 % per mV. The first inverter's 0.6/0.13 um pull-down alone added 0.24 %. The sum over the devices, 1.2 % at slow, agrees with the probe.

## Fix

Larger devices at the first tail current slowed nodes d and a, and the sensitivity to each device then grew faster than its sigma fell. A 3/1 um pair predicted 2.6 % at slow and a 12/0.25 um pair 2.0 %, from the same sensitivity deck, which is kept in the working folder only (doc/attempts.md). The buffer therefore runs three times the tail current (30 units of 1/0.26 um), and every device whose offset reaches the duty is drawn at L = 0.26 um. The pair (9/0.26 um, 2.3 um²) and the mirror (12/0.26 um) have three times their old W/L, and the first inverter (9/0.26 and 1.8/0.26 um) and the cross-coupled inverters (3/0.26 and 1.5/0.26 um) one and a half times. The trim legs scale with the current, each unit now three fingers of 1.25/0.13 um, so that the step and the range hold at every corner. The output inverter's pull-up was narrowed to 1.5 um and its pull-down widened to 2 um, which brings each rising output back in line with the other output's falling edge, as the doubler expects.

## What remains

The probe now gives 0.31 to 0.44 % at tt and 0.42 to 0.58 % at slow on the four outputs (commit de0cd2c, 2026-12-22), a third to a half of the first figures but still two to three times the 0.2 % budget. The offset limit cannot be reached by sizing in this buffer. Summed over the four pair devices that reach an output, the sensitivity is about 0.18 % of duty per mV at slow, so for 0.15 % the pairs alone would need about 0.8 mV of threshold sigma, or about 22 um² a device, several hundred femtofarads on each ring node. A larger ring swing, or an offset trim for the Y tap, would be needed.

Each buffer now draws about 550 uA at tt against 193 uA before, which adds about 1.7 mW to the vco with its four buffers. Each ring node carries 39 fF more at tt (input capacitance 8.5 fF before and 47.0 fF after) and 43 fF more at slow (9.0 and 51.8 fF), from the same probe runs. The ring's fastest setting (band 0, vctrl = 0) falls from 785 to 407 MHz at tt and from 862 to 464 MHz at slow, which puts the ring's own node capacitance near 50 fF. The ring has to be re-centred before the ring rows and the acquisition bench can pass again, and at the same swing that takes about twice its stage current.
