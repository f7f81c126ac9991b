# Drawn replica bias

The ring's replica bias is drawn as one cell, vco_bias, by layout/vco_bias.tcl from the kit's device generators (`make layout LAYOUT_CELLS="vco_bias"`). It is 70.2 um wide and 57.9 um high.

## The cell

The resistors stand in a block on the left, each drawn as series bars of rppd between the two outer bands. R5 and R6 are drawn as one chain, and so are R9 to R12, since their inner nodes have no other connection. The divider from R5 to R8 is drawn in equal bars of 38.8 um, two a resistor, so that its taps keep their ratios. R3 and R4 have two and three bars of near length. R13 and R14 are mirror images side by side. Every bar spans the channels, so that no channel track crosses a resistor pad.

The devices sit in three tiers to the right of the block. Each tier has a row of NMOS devices on its ground band, a channel of Metal2 tracks with one track a net, and a row of PMOS devices under its supply band. The lowest tier holds the reference and start-up, the ratio mirror, the buffer copy and the vbn diode. The middle tier holds the OTA with its capacitor, the replica and its amplifier. The top tier holds the follower and its twin. The outer bands are Metal3 and carry the ports. The inner bands, between the tiers, are Metal2 and join the outer ones through risers in a lane beside the resistor block. The lane also carries gate_n, gate_p, ratio and vbn between the channels.

Every device has its generated ring, and beside it a zone of Metal3 columns, one a net, that run from its Metal2 straps to the channel or to its band. A mirrored device keeps its zone on the right, so the matched pairs are mirror images: the OTA loads (M27, M28), the OTA pair (M25, M26), the amplifier pair (M16, M17) and the follower against its twin (M32 with M33 to M35, M38 with M39 to M41). M25 and M26 share one well on ota_tail, and M32 and M38 have wells of their own, 1.9 um apart. The replica devices M11 to M14 use the finger widths of one half of the ring stage (4.0 um for tail and input, 3.0 um for the loads). The OTA's capacitor C6 lies over the middle NMOS row, its bottom plate dropped to that row's ground band, and its top plate taken to the channel through a stack that lands on Metal4 only under the via.

| Port | Layer | Edge | Position (um) |
|---|---|---|---|
| vss | Metal3 band, 1.2 um | bottom | full width |
| vdd | Metal3 band, 1.2 um | top | full width |
| vctrl | Metal3, 0.6 um | left | y 50.1 |
| vbp | Metal3, 0.6 um | right | y 56.15, 1.75 below the top |
| vbn | Metal3, 0.6 um | right | y 41.9, 16.0 below the top |
| vbn_buffer | Metal3, 0.6 um | right | y 2.5 |

The vbn and vbp ports leave at the heights of the ring row's own lines for a ring row whose top is level with this cell's.

## Checking it

Magic writes rppd without EXTBlock (111/0), and the layout then extracts with no resistors. layout/gds_fix.py adds it: it reads the GDS that Magic writes, draws EXTBlock over each resistor's poly grown by 0.18 um, merged across neighbouring bars, and writes a new GDS (`$PYTHON_EXE layout/gds_fix.py magic.gds fixed.gds`). DRC passes with or without it, and LVS needs it.

With the fixed GDS as the layout of a configuration of kind analog, `signoff run CONFIG --only drc,lvs,pex` passed on 2026-12-23 at commit eb1a958: no DRC violation, 54 devices and 6 ports matched, and 419.8 fF of wiring capacitance. Two tiers instead of three give a cell of 88.87 by 43.25 um (commit e2484f5, with the same checks passed).

## Faults met while drawing

A via painted at its cut size (0.19 um) gave no cut at all, since Magic cuts a 0.19 um square from the contact area with a 5 nm border. Every net was then open. The vias are now painted 0.20 um square.

M5 (0.15/4 um) has a finger narrower than its contact. The generator runs the Metal1 of its gate bars out over the stripes, 0.145 um from the contacts' Metal1, and leaves no room for a via between the bars. The script cuts the bars back to the poly contacts inside the generated cell and places the stripe vias beside the stripes.

Three DRC misses came from the generators' small shapes. The Metal2 pad that the rppd generator puts on each end is under the Metal2 minimum area, so the links between bars are doubled in Metal2 and each free end gets a wider pad. The unused gate bar of a one-finger device of 0.13 um is under the Metal1 minimum area, so both bars of every device get a via pad. The wells of M32 and M38, on different nets, first sat closer than the 1.8 um that NW.b1 asks, and a gap of 1.9 um now parts them.
