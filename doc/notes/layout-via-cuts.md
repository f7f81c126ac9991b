# Opens in the first drawing of the tap buffer

The first drawing of vco_buffer passed DRC, yet LVS found 66 nmos and 16 pmos against 20 and 10 in the schematic, with 132 nets in the layout against 19. Every source/drain stripe was a net of its own. The GDS that Magic wrote held Metal1 and Metal2 at each stripe but no Via1, Via2 or Via3 shapes.

## Cause

The script painted each via type (via1, via2, via3) at the size of the cut, 0.19 um square. Magic draws a via type as the area in which cuts are placed, and its GDS output fits 0.19 um cuts with a 5 nm border. A 0.19 um area holds no cut, so the via is silently dropped. KLayout had nothing to check, so DRC passed.

## Fix

Every via type is now painted 0.20 um square, centred on the pads (layout/vco_buffer.tcl, buffer::cut). With that, `signoff run --only drc,lvs,pex` on a configuration of kind analog that lists this cell alone gives a DRC pass, an LVS match of 30 devices and 11 ports, and 68.63 fF of wiring capacitance from the extraction (2026-12-23, commit 977fa25).

A related trap was found in the same script: the kit's generator places a new device with the lower-left corner of its bounding box at the box, and with a gate contact on one side only, the diffusion is 0.095 um off the cell's centre. Each device is therefore moved by its lowest shape (the poly contact 0.37 um, or the bare poly end 0.18 um, below the diffusion).
