# Drawn ring slice

The ring stage with its band bank is drawn as one cell, vco_cell, and four of them form the ring row, vco_ring. Both are drawn in Magic by layout/vco_cell.tcl and layout/vco_ring.tcl from the kit's device generators (`make layout LAYOUT_CELLS="vco_cell vco_ring"`).

## The cell

vco_cell is 26.0 um wide and 20.45 um high. The n half (outn) is on the left and the p half (outp) is its mirror image on the right. From the bottom up, the cell holds the vss band, the band0 to band2 and vbn lines, one row of NMOS devices, the PMOS loads, the vbp line and the vdd band. The NMOS row has the tail at the centre with an input device on each side, and the band switches outside them, the largest at the cell edge. Each load pair has its diode-connected device outside and its vbp device inside. The lines are 0.3 um wide at a 0.9 um pitch, since most of their capacitance is to each other and to the bands beside them.

The capacitors sit over the devices in two mirrored columns, each switched one over its own switch, with the via stack to its bottom plate (Metal5) straight down to the switch drain. The fixed capacitor sits over the vss band, and its bottom plate drops onto it. The top plates of a half are joined on TopMetal1 and dropped to the output above the loads at the outer edge, which keeps TopMetal1 of the two halves 4.8 um apart.

Each input gate is taken across the centre line to a pin beside the output of its own phase (inp beside outp), so that the two stubs that run side by side carry signals in phase and add no Miller load. The generator's via rows on the drain and source stripes of the input devices, tail and loads cover only the end where the strap lands, which keeps drain and source Metal2 from running side by side.

| Port | Layer | Edge | Local x (um) |
|---|---|---|---|
| outn, inn, inp, outp | Metal4 stub | bottom | 11.8, 12.6, 13.4, 14.2 |
| band0, band1, band2, vbn | Metal3 line | left and right (the line runs through) | y 1.75, 2.65, 3.55, 4.45 |
| vbp | Metal3 line | left and right | y 18.7 |
| vss, vdd | Metal3 band, 1.0 um | bottom, top | full width |

## The row

vco_ring is 104.0 um wide and 31.85 um high. It places the four cells in the folded order stage1, stage4, stage2, stage3, the right two mirrored, so that the row is a mirror image about its centre. The cells abut, and their lines and bands join into the row's. A channel below the cells carries the ring nets on Metal3 tracks at a 1.2 um pitch, with Metal4 stubs down from the cell pins. From the cells down it holds the X pair, a vss shield, the S2 and S4 pair (the two never overlap, so they share tracks), a second shield and the Y pair. The stack is symmetric top to bottom and every pair has vss at the same gap on both sides, so the p and n wires, and the X and Y nets, see the same neighbours. An X input stub runs on to the depth of its mirror Y track, so that both cross the same tracks. The one inversion is made where the S4 stubs land on stage 1 (s4_n on inp), without a crossing of tracks.

| Port | Layer | Where |
|---|---|---|
| x_p, x_n | Metal4 stub, bottom edge | under stage 1 |
| s4_p, s4_n | Metal4 stub, bottom edge | under stage 4 |
| s2_p, s2_n | Metal4 stub, bottom edge | under stage 2 |
| y_p, y_n | Metal4 stub, bottom edge | under stage 3 |
| vbn, vbp, band0, band1, band2 | Metal3 | left edge |
| vss, vdd | Metal3 band, 1.0 um | bottom, top |

The X tracks run 50.4 um (x_p) and 53.6 um (x_n), and the Y tracks are their mirror images. The S2 and S4 tracks run 24.4 to 27.6 um, so stages 1 and 3 drive about 3.5 fF more than stages 2 and 4. The X-to-Y spacing is the delay of stages 2 and 3, and the Y-to-X spacing that of stages 4 and 1, so the two halves of the period still match.

## Checks

Each cell was checked alone by `signoff run CONFIG --only drc,lvs,pex`, where CONFIG is a configuration of kind analog with that cell only. The layout schematic is the stage and bank leaves without their wire loads, in a vco_cell subcircuit (stage on inp inn outp outn, bank on outp outn) or a vco_ring subcircuit wired as spice/vco.spice wires the ring. On 2026-12-23, with the scripts of commit 98b45fd, both cells passed DRC with no violation and LVS matched (21 devices and 11 ports for vco_cell, 84 devices and 15 ports for vco_ring). The drawn capacitor squares lie on the 5 nm grid, so 3.966 um and 2.309 um are drawn 3.97 and 2.31 um (0.2% and 0.1% more capacitance), within the 1% that LVS allows.

## Wiring capacitance

The figures below come from the extracted netlists of that run (capacitance only). A net's total is the sum of the wiring capacitors on it to every other net, with coupling counted in full, and the part to vss is given beside it. The estimates are the schematic's wire loads (cparasitic to vss) on the same net.

| Net | Extracted total (fF) | To vss (fF) | Schematic estimate (fF) |
|---|---|---|---|
| outp, outn of one cell | 15.32, 15.35 | 4.44, 4.44 | 15 (12 stage, 3 bank) |
| inp, inn of one cell | 4.15, 3.89 | 1.37, 1.29 | none |
| tail of one cell | 6.79 | 2.85 | 2 |
| vbn, vbp of one cell | 6.65, 6.65 | 2.76, 0.72 | 2 each |
| band0, band1, band2 of one cell | 7.95, 7.50, 8.69 | 5.37, 2.97, 3.76 | 2 each |
| x_p, x_n | 29.67, 28.95 | 9.61, 10.26 | 15 |
| s2_p, s2_n | 25.91, 25.50 | 7.86, 7.68 | 15 |
| y_p, y_n | 29.47, 28.91 | 9.57, 10.22 | 15 |
| s4_p, s4_n (the closing wire) | 25.77, 25.75 | 7.84, 7.67 | 15 |
| vbn, vbp of the row | 26.58, 26.55 | 11.01, 2.82 | 8 each |
| band0, band1, band2 of the row | 31.75, 29.98, 34.67 | 21.44, 11.84, 14.94 | 8 each |

x_p carries the most (29.67 fF) and s2_n the least (25.50 fF). A ring node carries 1.7 to 2.0 times the schematic's estimate. Of x_p's 29.67 fF, 9.6 fF is to vss, 5.4 fF to vdd (over and beside the loads), 9.3 fF to other ring nets (4.6 fF of it to x_n), 2.3 fF to the switch nodes under the top plates, 1.7 fF to the tail and 1.4 fF to the bias and band lines. The driven stage's input pin adds about 4 fF, which the estimates leave out. vbn and vbp carry more than three times their estimate, about 27 fF each on the row.

The p and n nets of a pair differ by at most 0.72 fF (X and Y). About 0.26 fF of that is the two input routes in the cell, which cross the centre line at two heights, so the inp route runs nearer vbn than the inn route.

## Not done

The input devices are mirror images about the tail, not interleaved, and no dummy fingers are drawn at the ends of the rows. Wire resistance was not extracted. The slice was not timed alone: the rest of the vco was drawn at once, and the ring is timed on the whole extracted vco (vco-layout.md).
