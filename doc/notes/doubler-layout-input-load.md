# Doubler layout: unequal load on the X and Y inputs

## What was seen

The first drawing of vco_doubler (layout/vco_doubler.tcl at commit 40d155f) placed every group in one row pair, with the four input tracks side by side at 0.5 um pitch in each of two bands and the NAND paths C and D at the two ends. It passed DRC and LVS, but its extracted wiring loaded the inputs with 17.5 fF (x), 20.1 fF (y), 19.5 fF (xb) and 17.8 fF (yb), against the 2 fF that the schematic estimates for each. Of the load on x, 9.5 fF was coupling to y. An outer track has one input beside it and an inner track has two, so the loads differed by up to 15 %.

## Fix

The cell is drawn in two tiers. The upper tier holds only the gates that the inputs drive (the XOR halves A and B and the two NANDs), which shortens the input tracks from about 18 um to 10.8 um (x, y) and 10.0 um (xb, yb). Every input track runs between two vdd shields 0.4 um away, so no input couples to another along its track. Tracks and shields are drawn 0.2 um wide, which took 0.9 to 1.3 fF off each input against 0.26 um. The slot order of the tracks makes the gate stubs and drop of x add up to the same length as those of y (and xb to yb). Of the sixteen orders that do so, the one drawn gave the most nearly equal extracted loads. The x and y tracks are then extended to 7.75 um either side of the centre line (15.5 um), which brings their load up to that of xb and yb. The s and sb columns are 1.2 um apart, and the inverters on s and sb are mirrored, so s and sb carry equal wiring too.

## Figures

Wiring capacitance per net is summed from the capacitors of the extracted netlist. That netlist comes from the pex check of `signoff run` on a configuration of kind analog that lists vco_doubler alone, with the leaf netlist less its wire-load capacitors as schematic (2026-12-23). It is capacitance only and does not include the gates. The two-tier figures are for layout/vco_doubler.tcl at commit e85e2a9.

| Net | First drawing (fF) | Two tiers (fF) |
|---|---|---|
| x | 17.5 | 13.07 |
| y | 20.1 | 13.15 |
| xb | 19.5 | 13.21 |
| yb | 17.8 | 13.07 |
| s | 8.2 | 5.95 |
| sb | 8.3 | 5.90 |

The two-tier cell measures 25.64 um by 20.3 um (520.5 um²) and carries 82.0 fF of wiring in all. The four inputs now agree within 0.14 fF (1.1 %), but each still carries about 6.5 times the schematic's estimate, 7.4 fF (x, y) or 5.1 fF (xb, yb) of it to vdd, mostly to the shields. Without the shields the same drawing gave 8.6 fF (x, y) and 10.4 to 10.6 fF (xb, yb), of which 1.2 to 3.9 fF was coupling between inputs, with the wider 0.26 um tracks. Benches that load the buffers with the schematic's 2 fF per input therefore understate the load until they run on the extracted cell.

## The doubler bench on the extracted cell

The doubler bench (bench/doubler.spice) was run with the vco_doubler subcircuit in its run folder's cells.spice replaced by the extracted netlist of commit e85e2a9, everything else as in `make bench BENCH=doubler` (2026-12-23). The table compares it with a schematic run of the same day at tt. On the schematic the datasheet gives a spread of 4.18 ps at slow and 2.70 ps at fast.

| Figure | tt, schematic | tt, extracted | slow, extracted | fast, extracted |
|---|---|---|---|---|
| Spread of the four transitions into clk2x (ps) | 0.79 | 5.73 | 5.01 | 1.13 |
| Even cycle duty (%) | 50.068 | 49.503 | 49.627 | 49.972 |
| Odd cycle duty (%) | 50.068 | 49.396 | 49.485 | 49.899 |

In the extracted cell the X edges reach clk2x later than the Y edges, by 4 to 5 ps at tt and slow. That offset moves the mean duty, which the trim takes out. The even and odd cycles now differ by 0.07 to 0.14 % of duty, which the trim cannot reach. Two further runs at tt locate the causes. The schematic with 11 fF more on each input and 6 fF on s and on sb and 4 fF on sn (the extracted loads, lumped) spreads by 2.13 ps with equal even and odd cycles. The extracted netlist with every coupling between signal nets moved to ground spreads by 2.54 ps, and its even and odd cycles differ by 0.014 %. The even and odd split therefore comes from coupling between signal nets. The largest unequal pairs are xb to yb (2.92 fF) against x to y (0.98 fF), from the gate stubs of the D path's NAND, and s to xb (0.26 fF) against s to x (0.13 fF), where the s outlets cross the gates of gate A. The rest of the offset comes with the added load, so the gate A pull-up width that sets the X to Y offset at tt would need setting again on the extracted cell.
