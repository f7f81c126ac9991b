# Drawn vco

The vco is drawn in Magic from the kit's device generators, one script a cell under layout/, and `make layout` draws every cell and writes build/layout/vco.gds. The top cell vco (layout/vco.tcl) places five subcells and wires them by coordinates: the ring row vco_ring (four vco_cell, a stage with its band bank each), the replica bias vco_bias, four copies of the tap buffer vco_buffer and the doubler vco_doubler. Magic writes its rppd resistors without the EXTBlock layer, so layout/gds_fix.py adds it to the GDS that the checks read (vco-bias-layout.md).

## Floor plan

The ring row runs along the top, its four stages in the folded order 1, 4, 2, 3 with the right half mirrored, so that the closing wire (S4 into stage 1) is one of the two short wires and the X net is the mirror image of the Y net (vco-slice.md). The bias sits to the left of the row, with its top band level with the row's, across a 7 um channel. vbn and vbp leave the bias at the heights of the row's own lines and cross the channel straight on Metal3. The band lines turn up the channel on Metal4 to ports on the top edge.

The buffers sit 5 um under the stages that they load, centred under each stage's pins, so that every ring node is wired the same way into its buffer: the X buffer under stage 1, the idle copies under stages 4 and 2, and the Y buffer, mirrored, under stage 3. The doubler sits under the middle, and the X and Y wires into it are mirror images (Metal4 down from the buffers, a Metal3 jog, Metal4 into the doubler). vbn_buffer runs along the buffer row on Metal5, clear of the Metal4 that ties the idle buffers' trim inputs to code 8. The bias reaches down beside the buffer row, so the X buffer's trim lines go down the channel and leave to the left under it.

Supplies: the bias and the ring row share the top vdd band, the other rows' bands reach Metal4 spines on the right, the bias reaches spines on the left, and a vss strap along the bottom joins the two sides. Every port is labelled on metal in the top cell: vctrl and trim0 to trim3 on the left edge (Metal3), band0 to band2 on the top edge, clk2x and clk1x on the bottom edge, vdd and vss on the left spines (Metal4).

## Checks

The drawn cell is judged by signoff/vco.toml, of kind analog: DRC in the kit's KLayout deck, LVS in netgen against the leaf schematics netlisted without their wire-load estimates (build/netlist/drawn, `lvs_ignore` in xschem), extraction of capacitance only, and the ring bench on the extracted netlist at tt, slow and fast. On commit 9aa8d1a (`signoff run signoff/vco.toml --only drc,lvs,pex`, 2026-12-23) DRC found no violation, LVS matched 306 devices and 12 ports, the cell is 19400 um² and carries 1306 fF of wiring. The planted fault (a via left out of every bit 1 band switch, tests/faults/layout_band_via.patch) is caught by LVS. On a fresh clone of commit 123d067 the whole configuration gave SIGNOFF PASS, with the ring rows on the extracted vco (datasheet, Layout of the vco).

## Wiring capacitance

Totals are the sums of the extracted wiring capacitors on each net (to every other net, coupling counted in full) from that run, against the schematic's wire-load estimates.

| Net | Extracted (fF) | Of it to vss (fF) | Schematic estimate (fF) |
|---|---|---|---|
| x_p, x_n | 37.25, 36.81 | 11.07, 11.71 | 17 (stage, bank and buffer input) |
| y_p, y_n | 37.06, 36.72 | 11.26, 11.95 | 17 |
| s2_p, s2_n | 33.50, 33.31 | 9.56, 9.41 | 17 |
| s4_p, s4_n | 33.36, 33.57 | 9.54, 9.39 | 17 |
| x, xb | 20.03, 18.94 | 5.70, 4.79 | 9 (buffer output, wire, doubler input) |
| y, yb | 19.97, 18.82 | 5.57, 4.46 | 9 |
| vbn, vbp | 79.70, 39.05 | 22.29, 5.91 | 18 each (bias and four stages) |
| vbn_buffer | 49.72 | 37.97 | 18 (bias and four buffers) |

A ring node carries about twice its estimate, and X and Y match within 0.2 fF, as do S2 and S4. The X and Y nodes carry 3.5 to 4 fF more than S2 and S4, from their longer tracks in the row, which the quadrature spacing does not see, since each half of the period holds one long and one short stage. The buffer output wires are not equal within a tap: out leaves the buffer at its left edge and outb at its right, so x and xb differ by 1.1 fF, and y and yb are their mirror images.

## In the closed loop

A trial run put the drawn vco into the whole design's loop bench at tt (`signoff sim signoff/filar_twin.toml loop --corner tt` on commit c02cb23, 2026-12-23, where filar_twin.toml gave the vco its layout key and the model's filter, delay and trim fits took the vco's leaves from their schematics). The loop locked in band 0 at 0.462 V, with 12.67 ps of lock error, 4.664 mW and 26.45 % of phase-step agreement, against 9.78 ps, 4.299 mW and 28.73 % on the schematic. It took 2559 s of ngspice CPU, 758 s of it before the main run, which is over the 30 minutes a corner that the specification allows for the closed loop on transistors, so the whole design's benches keep the schematic until the two-run fallback is built. That trial state was not kept.
