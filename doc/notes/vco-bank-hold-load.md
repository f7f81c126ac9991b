# Band bank hold and its load on the ring

## What was seen

With the gated 0.3/2 um pull-ups of vco-bank-off-state.md in the band bank, the ring's highest frequency fell by 1.1, 2.1 and 3.3 % on the schematic at tt, slow and fast, and the drawn vco's band 0 at fast fell from 606.5 to 585.2 MHz, 15.2 MHz above the 570 MHz of ring_high. Each pull-up's strongly inverted channel ties its 0.6 um² gate to the switch node, and an AC deck at 500 MHz read 3.7 to 7.0 fF and 18 to 30 uS more on each ring node than an ideal 10¹¹ Ohm bias.

A first hold (commit 4840395, 2026-12-24) put two 0.4/0.13 um pmos devices in series on each switch node, a gate device on the band line and a diode to the node, in a redrawn column. On the schematic band 0 rose by 0.3 to 2.8 %, but the drawn vco's band 0 fell to 587.3, 596.3 and 585.0 MHz at tt, slow and fast, against 599.7, 604.2 and 585.2 MHz with the pull-ups, and it was not taken.

## Cause of the drawn loss

The extracted netlists of both drawings were compared net by net (`signoff extract signoff/vco.toml vco` on main's drawing, commit cad2644, and on the first hold's, commit 4840395). The ring nodes lost 0.11 fF. Every switch node gained 0.39 to 0.57 fF, of which 0.33 to 0.38 fF is to vdd (the diode's gate bars and its Metal1 strip lie inside the column's n-tap ring), 0.07 fF to its band line and 0.08 fF to the pair's middle node. The cap_cmim plates, the switches' source and drain areas and perimeters and the ring wiring were the same in both. The band lines lost 4.4 to 4.8 fF to vdd, which does not matter since they are driven.

Band 0 at the window's low end, timed from power-up as the ring bench's first level, was then run by hand on each netlist and on netlists that mix the two (filar.ringtime.ring_frequency at tt with the divider, driver, pump and filter from their schematics, 2026-12-25, not kept):

| Extracted netlist at tt | Band 0 (MHz) |
|---|---|
| Main's drawing, pull-ups | 599.72 |
| First hold's drawing | 587.25 |
| Main's devices on the first hold's wiring capacitance | 596.08 |
| First hold's devices on main's wiring capacitance | 591.59 |
| First hold's drawing, each diode replaced by a 0.3/2 um pull-up behind its gate device | 591.96 |
| Main's drawing with 0.5 fF more from each of the 24 switch nodes to vdd | 594.96 |

The redrawn column costs 0.6 % through its wiring, and the 0.5 fF probe shows why so little capacitance matters: each off switch node sits in series with its cap_cmim, and the drawn switch nodes already carried 6 to 11 fF of wiring, so 0.5 fF on every switch node costs 0.8 % of band 0. The hold pairs themselves cost 1.4 %, since each diode puts its drain junction and gate on the switch node, which on the drawn ring weighs more than the pull-up's gate did. The earlier split (1.3 % for the column and 0.8 % for the diode's lower level) came from the pull-up substitution in the last row, which reads 0.7 % under main's devices on the same wiring. That part was not traced further.

## Second try, not taken

A second try (commits 6ae46af and fd759a2 on 2026-12-25) keeps the gated diode (0.4/0.13 um, the least width that the drawn pair's Metal1 allows) and takes capacitance off every switch node instead:

- switch 2's drain moved from the two outer stripes to the middle one;
- switches 1 and 0 drawn in two fingers with the drain between them, where one finger had put both junctions and a side of the ring beside the node;
- every switch narrowed from 2.4 to 1.8 um a unit; its Ron C, estimated from the on resistance and not simulated, stays a few ps.

Probes of the same kind gave band 0 at 597.41 and 594.36 MHz at tt and fast with the first change alone, 601.96 and 598.51 MHz with the second, 599.76 MHz at fast with the third, and 616.35 MHz at fast and 631.50 MHz at slow with the narrower switches. On the extracted netlist of the last, the switch nodes carry 5.8, 6.0 and 9.3 fF of wiring for bits 0, 1 and 2 (main's drawing 6.0, 6.9 and 11.4 fF), and bit 2's drain junction is 0.68 um² and 3.98 um against 1.63 um² and 10.28 um. The ring bench of signoff/vco.toml on commit 6ae46af then read band 0 at 620.6, 631.5 and 616.4 MHz at tt, slow and fast, with least overlaps of 85.7, 61.3 and 93.5 MHz (`signoff run -j 2 signoff/vco.toml`).

## Settling after a bit turns off

In the second try the diode charges the switch node fast up to about a threshold under vdd and then slowly in weak inversion, where its current meets the switch's leakage. Near that level its conductance is the leakage over n·kT/q, which is what keeps its load under a few uS, and also why it settles slowly. This is not yet settled within the ring bench's waits. The band-switching bench at slow (`make bench BENCH=band_switch CORNER=slow`, commit 6ae46af) read the ring 0.125 to 0.385 % fast 50 ns after a bit turned off, against at most 0.033 % with the pull-ups, and the drawn vco's ring bench at slow timed four levels after bit 0 or bit 1 turned off again 40 ns later (none at tt). A settling time constant of a few ns needs a few uS of conductance at the hold level. Through the diode that takes 0.1 to 0.2 uA, which puts the node a threshold under vdd, and a linear element of a few hundred kOhm brings a gate or body of its own onto the switch node. A hold that settles within the waits without adding to the switch node is still to be found, and until then the ring bench's reruns and the search's 80 ns wait cover it.

## Why the bank keeps its pull-ups

The second try was not taken, for three reasons. The switch nodes do not settle within the ring bench's waits, which the off state must meet. The narrower switches move the schematic ring as well: band 0 at fast rose from 802.6 to 886.8 MHz (`signoff sim signoff/filar_twin.toml ring --corner fast`, commit fd759a2), so the ring's centring, the band choices of every bench and the drift would all change, and the loop, model, drift and duty benches were not run on it. And `signoff run signoff/vco.toml` ended SIGNOFF FAIL on commit 6ae46af because the layout fault's patch no longer applied to the redrawn cell; after its fix (fd759a2) only DRC, LVS, extraction and the fault were run, which passed, not the whole configuration. The bank therefore keeps its pull-ups and main's drawing, whose f_high at fast is 585.2 MHz. A hold that settles within the waits without adding to the switch node, and the narrower switches with the ring re-centred for them, are the next steps (signoff/pending, bank-off-state-load).

## Third try: the narrower switches with the pull-ups

The third try keeps the gated 0.3/2 um pull-ups of vco-bank-off-state.md as the hold and takes only the second try's switches: 1.8 um a unit, switches 1 and 0 in two fingers with the drain between them, and switch 2's drain on its middle stripe. The pull-up column under c1 is drawn as before, and the switch rows are those of the second try.

The off bank's load bench (bench/bank_load.spice, `make bench BENCH=bank_load CORNER=CORNER`, schematic) reads what the three pull-ups add to a ring node at 500 MHz against a reference whose switch nodes are held through 1 H at the same level:

| Figure, -40 C / 125 C | tt | slow | fast |
|---|---|---|---|
| Capacitance added by the pull-ups (fF) | 8.46 / 7.23 | 8.08 / 7.02 | 8.73 / 7.40 |
| Loss added by the pull-ups (uS) | 33.3 / 21.8 | 31.8 / 20.1 | 33.7 / 22.9 |
| Off bank on a ring node, fixed load included (fF) | 26.64 / 25.46 | 27.53 / 26.52 | 25.64 / 24.36 |

On the bank with 2.4 um switches the same bench, with its reference switches set to those widths (a copy of the deck run by hand with `python -m filar.bench` on 2026-12-25, not kept), read 6.19 to 7.59 fF and 18.1 to 30.0 uS added by the pull-ups and 28.14 to 31.76 fF of off bank on a ring node. The narrower switches therefore take about 4 fF of off bank off each ring node, while the pull-ups' share grows by about 1 fF, which fits each pull-up's gate sitting beside less switch capacitance behind its cap_cmim. Review finding R39's 3.7 to 7 fF came from an earlier deck with the ring node at 0.9 V. The second try's gated diodes added 0.97 to 1.04 fF in this bench. The pull-ups still miss the 1 fF aimed at.

The band-switching bench at slow (`make bench BENCH=band_switch CORNER=slow`) read the staircase within 0.033 % of the power-up runs, as the pull-ups did with 2.4 um switches. The steps after a bit turned off read 0.012 to 0.033 %, the worst band 1 after band 7 (683.14 against 682.92 MHz), and band 4 after band 3 read 469.58 against 469.52 MHz. Band 7, with no bit off, read 0.009 % fast. The run took 31 minutes of wall time.

The drawn vco gains its f_high back. The ring bench of signoff/vco.toml (`signoff sim signoff/vco.toml ring --corner CORNER`) read band 0 at the window's low end at 634.0, 639.3 and 615.2 MHz at tt, slow and fast, against 599.7, 604.2 and 585.2 MHz on the drawing with 2.4 um switches and 620.6, 631.5 and 616.4 MHz on the second try's. On the drawing the narrower switches and the drain placement outweigh the pull-ups' gates, and the first try's probes had already put the diodes 1.4 % of band 0 below the pull-ups there.

On the schematic the ring moves up, though less than in the second try. The ring bench of signoff/filar_twin.toml (`signoff sim signoff/filar_twin.toml ring --corner CORNER`) read:

| Figure, schematic ring bench | tt | slow | fast | 2.4 um switches (CI on 8baab94) |
|---|---|---|---|---|
| Band 0 at 0.3 V (MHz) | 888.27 | 880.92 | 853.60 | 829.6, 823.7, 802.6 |
| Band 7 at vdd - 0.4 V (MHz) | 287.91 | 306.47 | 295.87 | 287.6, 305.6, 295.7 |
| Least overlap of adjacent bands (MHz) | 92.74 | 62.65 | 105.83 | 93.6, 63.8, 107.4 |

The rows ring_low, ring_high and band_overlap are met at every corner, and each divide ratio (450, 500 and 550 MHz) still finds at least two bands that hold it inside the window. The band drift is worse at fast. The drift bench (`signoff sim signoff/filar_twin.toml drift --corner fast`) read a margin of -0.858 V against -0.725 V before (CI on commit 67d64a3): band 2 chosen cold at divide by 11 locks hot at 1.718 V, and the bands chosen hot lock cold under the window by 0.116 to 0.196 V. The same bench read 0.159 V at tt and 0.034 V at slow, against 0.122 and 0.052 V in CI on commit 1fce412, so the row ring_drift still holds there, with 18 mV less margin at slow.

All runs were made on commit 542964b on 2026-12-25, one ngspice thread each. `signoff run -j 2 signoff/vco.toml` on the same commit ended SIGNOFF PASS, with the same ring figures and the layout fault caught by LVS.
