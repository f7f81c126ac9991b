# pSD around the band pull-ups

The band pull-ups (sg13_lv_pmos, 0.3 um by 2 um, one finger) are stacked three to a column under c1 in each half of the stage cell. In their first drawing, LVS matched but DRC gave 24 pSD.i errors, one for each pull-up (`make layout` and `signoff run signoff/vco.toml --only drc,lvs,pex`, 2026-12-23, commit a0b5688).

## Cause

Each pull-up was generated with a gate contact bar below the gate only, so that the drain via could sit above its stripe. Without a top bar, the generator ends the poly 0.18 um past the diffusion and draws the top side of the guard ring just beyond it. The pSD that Magic writes stops short of the ring's nSD, which left it 0.22 um beyond the gate on that side, where pSD.i asks for 0.30 um.

## Fix

Each pull-up now has a gate bar at both ends, so the ring is 0.44 um from the gate on either side and pSD covers the gate with room to spare. The drain via that the top bar displaced is now the generator's own via on the outer stripe, and the drain leaves on Metal2 level with the stripe, across the ring to the column's exit riser. Two details make this fit:

- The bars are drawn unjoined to the stripes (conn_gates 0) and short (polycov 50, with the via row at 40 %), so that the drain via clears them by more than the Metal1 and Metal2 spacing.
- The generator never mirrors a device, so the outer stripe is its drain on the n side and its source on the p side. The via is asked for on that stripe in each half. With the via on the inner stripe of the p side, the drain's Metal2 touched the gate route, and LVS reported band0, band1, band2 and vdd shorted.

The Metal1 under the drain via is widened to 0.30 um by 0.34 um for the Metal1 minimum area (M1.d). A column is now 0.57 um taller (1.48 um from row to row); its lowest ring stays where it was, and the vdd tie moves 1 um inward, clear of the top gate bar's via.

With this, the same commands give zero DRC errors, an LVS match of 330 devices and 12 ports, and 1416.7 fF of wiring capacitance from the extraction (2026-12-23, commit ede9e40). The transistor sizes, and therefore the schematic, are unchanged.

The ring bench on that extracted vco (`signoff sim signoff/vco.toml ring --corner tt`, commit ede9e40, 2026-12-23, 1145 s of ngspice CPU time) gives 257.47 MHz in the lowest band, 599.73 MHz in the highest and 85.42 MHz of overlap between neighbouring bands.
