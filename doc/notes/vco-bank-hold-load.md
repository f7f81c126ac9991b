# Band bank pull-ups loading the ring

## What was seen

With the gated pull-ups of vco-bank-off-state.md in the band bank, the ring's highest frequency fell by 1.1, 2.1 and 3.3 % on the schematic at tt, slow and fast, and the drawn vco's band 0 at fast fell from 606.5 to 585.2 MHz, 15.2 MHz above the 570 MHz of ring_high. The band drift margin at fast moved from -0.645 to -0.726 V.

## Cause

Each pull-up was a pmos of 0.3 um by 2 um, on while its bit is low. Its strongly inverted channel ties its 0.6 um² gate to the switch node, and that node sees the ring node through the bank's cap_cmim. An AC deck at 500 MHz read 3.7 to 7.0 fF and 18 to 30 uS more on each ring node than an ideal 10¹¹ Ohm bias did. The earlier note's claim that the pull-up loads the ring little was wrong.

## Tried fix, not taken

In the tried fix each switch node is held through two pmos devices of 0.4 um by 0.13 um in series. The inner one is gated by the bit and is on while the bit is low. The outer one is a diode to the switch node, which pulls the node up after the bit turns off and then conducts only in weak inversion, so it presents almost no conductance or capacitance. While the bit is high the gated device blocks the diode's current.

The off bank's load bench (`make bench BENCH=bank_load CORNER=C`, bench/bank_load.spice) compares the bank with a copy whose switch nodes are held at the same level through 1 H. At tt, slow and fast, each at -40 and 125 C, the hold pairs add 0.84 to 0.91 fF and at most 2.3 uS to each ring node at 500 MHz (commit 4840395, 2026-12-24). On the schematic the ring bench's band 0 rose by 0.3, 1.3 and 2.8 % at tt, slow and fast against the pull-ups. The drift bench's margin at fast went back from -0.726 to -0.640 V (`signoff sim signoff/filar_twin.toml drift --corner fast`, same commit), still short of the window (doc/attempts.md).

## Why it was not taken

On the drawn vco the hold pairs lowered band 0 instead, to 587.3, 596.3 and 585.0 MHz at tt, slow and fast (`signoff run -j 3 signoff/vco.toml`, commit 4840395), against 599.7, 604.2 and 585.2 MHz with the pull-ups. Two probe runs of the extracted vco at tt, band 0 from power-up with vctrl at 0.3 V (run by hand with ngspice on 2026-12-24, not kept), split the loss:

| Extracted vco at tt | Band 0, 50 to 180 ns (MHz) | Switch node of bit 0, average and least (V) |
|---|---|---|
| Hold pairs as drawn | 587.3 to 587.1 | 1.05, 0.90 |
| The same netlist with each diode replaced by a 0.3/2 um pull-up | 592.0 to 591.9 | 1.20, 1.08 |

About 1.3 % comes with the redrawn column, since the pull-up devices on the new wiring give 592.0 MHz where the old drawing gave 599.7 MHz. The extraction shows about 0.5 fF more wiring on each switch node and no change on the ring nodes, so that alone does not explain it, and the cause is not found yet. The other 0.8 % comes from the hold's level. The diode leaves the switch node about 0.15 V lower than the pull-up did, and the switch's drain junction then carries more capacitance. On the schematic the same probe read 831.4 to 831.7 MHz with the hold pairs and 829.4 to 829.5 MHz with the pull-ups, with the switch node at 1.08 V against 1.20 V, so the level costs less there than the pull-up's gate did.

The diode also settles more slowly than the pull-up after a bit turns off. The ring bench waits 22, 30 and 60 ns after bit 0, 1 and 2 turns off (filar/ringtime.py), which the pull-up met. Levels after bit 0 or bit 1 turned off were still settling after those waits, and were timed again 40 ns later: five at slow and one at tt on the drawn vco, three at slow and one at tt on the schematic, each within 0.05 % then. The band-switching bench at slow (`make bench BENCH=band_switch CORNER=slow`, commit 4840395) reads the ring 0.10 to 0.34 % fast 50 ns after a bit turns off, where the pull-ups left at most 0.033 %. The band search waits four reference periods (80 ns) before each count, and 0.34 % is about a tenth of one count of 32, but the node is not settled as closely as it was, and the reruns add to the ring bench's CPU time.

A hold that keeps the node near vdd without loading the ring, and the cause of the redrawn column's loss, are still to be found, so the bank keeps its pull-ups until then (review finding R39, listed under bank-off-state-load in signoff/pending).
