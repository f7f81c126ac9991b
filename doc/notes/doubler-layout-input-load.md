# Doubler layout: unequal load and coupling on the X and Y inputs

## What was seen

The first drawing of vco_doubler (layout/vco_doubler.tcl at commit 40d155f) placed every group in one row pair, with the four input tracks side by side at 0.5 um pitch in each of two bands and the C and D paths at the two ends. It passed DRC and LVS, but its extracted wiring loaded the inputs with 17.5 fF (x), 20.1 fF (y), 19.5 fF (xb) and 17.8 fF (yb), against the 2 fF that the schematic estimates for each. Of the load on x, 9.5 fF was coupling to y. An outer track has one input beside it and an inner track has two, so the loads differed by up to 15 %.

A later drawing (commit e85e2a9) gave the four inputs the same load within 1.1 % and the same wire length, but its clk2x even and odd cycles still differed by 0.07 to 0.14 % of duty on the extracted cell, against 0.0005 % on the schematic at tt. Its gate stubs ran xb beside yb for much longer than x beside y (2.92 fF of coupling against 0.98 fF). An X edge moves xb and x, and the charge it couples into the static yb or y then differs between the two X edges. The same holds for the Y edges.

## Fix

The cell is drawn in two tiers. The upper tier holds only the gates that the inputs drive (the XOR halves A and B and the two NANDs), which shortens the input tracks from about 18 um to 12.0 to 14.4 um. Every input track runs between two vdd shields 0.4 um away, so no input couples to another along its track. Tracks and shields are drawn 0.2 um wide, which took 0.9 to 1.3 fF off each input against 0.26 um. The track slots interleave the two inputs of each buffer (x, y, xb, yb from the pMOS row up in the pMOS band, and x, xb, y, yb in the nMOS band), so that x runs beside y about as far as xb runs beside yb (1.78 fF against 1.88 fF). The gate stubs of x and xb are then longer than those of y and yb, by 7.2 um of the roughly 50 um of wire on each input. The spans of the y and yb tracks are lengthened until the four loads agree. The s and sb columns are 1.2 um apart, and the inverters on s and sb are mirrored, so s and sb carry equal wiring too.

## Figures

Wiring capacitance per net is summed from the capacitors of the extracted netlist. That netlist comes from the pex check of `signoff run` on a configuration of kind analog that lists vco_doubler alone, with the leaf netlist less its wire-load capacitors as schematic (2026-12-23). It is capacitance only and does not include the gates.

| Net | First drawing, 40d155f (fF) | Equal lengths, e85e2a9 (fF) | Interleaved, 9eb65b2 (fF) |
|---|---|---|---|
| x | 17.5 | 13.07 | 13.21 |
| y | 20.1 | 13.15 | 13.25 |
| xb | 19.5 | 13.21 | 13.15 |
| yb | 17.8 | 13.07 | 13.15 |
| s | 8.2 | 5.95 | 5.93 |
| sb | 8.3 | 5.90 | 5.88 |

The cell measures 25.64 um by 20.3 um (520.5 um²) and carries 82.6 fF of wiring in all. The four inputs agree within 0.11 fF (0.8 %), but each carries about 6.5 times the schematic's estimate, most of it to the vdd shields. Benches that load the buffers with the schematic's 2 fF per input therefore understate the load until they run on the extracted cell.

## The doubler bench on the extracted cell

The doubler bench (bench/doubler.spice) was run with the vco_doubler subcircuit in its run folder's cells.spice replaced by the extracted netlist, everything else as in `make bench BENCH=doubler` (2026-12-23). The schematic column is a run of the same day. On the schematic the datasheet gives a spread of 4.18 ps at slow and 2.70 ps at fast.

| Figure | tt, schematic | tt, e85e2a9 | tt, 9eb65b2 | slow, 9eb65b2 | fast, 9eb65b2 |
|---|---|---|---|---|---|
| Spread of the four transitions into clk2x (ps) | 0.79 | 5.73 | 5.43 | 4.80 | 0.87 |
| Even cycle duty (%) | 50.068 | 49.503 | 49.421 | 49.519 | 49.914 |
| Odd cycle duty (%) | 50.068 | 49.396 | 49.389 | 49.468 | 49.893 |

The interleaved slots cut the split between even and odd cycles from 0.107 to 0.032 % at tt, from 0.142 to 0.051 % at slow and from 0.073 to 0.021 % at fast (e85e2a9 read 5.01 ps, 49.627 % and 49.485 % at slow, and 1.13 ps, 49.972 % and 49.899 % at fast). The largest unequal pairs left are s to xb (0.26 fF) against s to x (0.13 fF), where the outlets of s cross the gates of gate A, and x to yb (0.49 fF) against y to xb (0.93 fF).

In the extracted cell the X edges reach clk2x 4 to 5 ps later than the Y edges at tt and slow. That offset moves the mean duty, which the trim takes out. Two runs at tt on commit e85e2a9 locate it. The schematic with 11 fF more on each input and 6 fF on s and on sb and 4 fF on sn (the extracted loads, lumped) spreads by 2.13 ps, with equal even and odd cycles. The extracted netlist with every coupling between signal nets moved to ground spreads by 2.54 ps, and its even and odd cycles differ by 0.014 %. The offset therefore comes with the added load and coupling, and the gate A pull-up width that sets the X to Y offset at tt would need setting again on the extracted cell.
