# Doubler layout: unequal load on the X and Y inputs

## What was seen

The first drawing of vco_doubler (layout/vco_doubler.tcl at commit 40d155f) placed every group in one row pair, with the four input tracks side by side at 0.5 um pitch in each of two bands and the NAND paths C and D at the two ends. It passed DRC and LVS, but its extracted wiring loaded the inputs with 17.5 fF (x), 20.1 fF (y), 19.5 fF (xb) and 17.8 fF (yb), against the 2 fF that the schematic estimates for each. Of the load on x, 9.5 fF was coupling to y. An outer track has one input beside it and an inner track has two, so the loads differed by up to 15 %.

## Fix

The cell is drawn in two tiers. The upper tier holds only the gates that the inputs drive (the XOR halves A and B and the two NANDs), which shortens the input tracks from about 18 um to 10.8 um (x, y) and 10.0 um (xb, yb). Every input track runs between two vdd shields at the same spacing, so no input couples to another along its track. The slot order of the tracks makes the gate stubs and drop of x add up to the same length as those of y (and xb to yb). Of the sixteen orders that do so, the one drawn gave the most nearly equal extracted loads. The x and y tracks are then extended to 7.35 um either side of the centre line (14.7 um), which brings their load up to that of xb and yb. The s and sb columns are 1.2 um apart, and the inverters on s and sb are mirrored, so s and sb carry equal wiring too.

## Figures

Wiring capacitance per net is summed from the capacitors of the extracted netlist. That netlist comes from the pex check of `signoff run` on a configuration of kind analog that lists vco_doubler alone, with the leaf netlist less its wire-load capacitors as schematic (2026-12-23). It is capacitance only and does not include the gates.

| Net | First drawing (fF) | Two tiers (fF) |
|---|---|---|
| x | 17.5 | 14.01 |
| y | 20.1 | 14.08 |
| xb | 19.5 | 14.09 |
| yb | 17.8 | 13.96 |
| s | 8.2 | 6.00 |
| sb | 8.3 | 5.95 |

The two-tier cell measures 25.64 um by 20.3 um (520.5 um²) and carries 85.8 fF of wiring in all. The four inputs now agree within 0.13 fF (0.9 %), but each still carries about 7 times the schematic's estimate, 8.3 fF (x, y) or 6.0 fF (xb, yb) of it to vdd, mostly to the shields. Benches that load the buffers with the schematic's 2 fF per input therefore understate the load until they run on the extracted cell.
