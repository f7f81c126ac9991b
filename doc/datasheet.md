# FILAR-TWIN datasheet

FILAR-TWIN multiplies a 50 MHz reference by 9, 10 or 11 in a four-stage differential ring and forwards twice the ring rate, 0.9 to 1.1 GHz, to a bump. The doubled clock is the exclusive-OR of the ring's quadrature taps X and Y, each taken through a duty-cycle-balanced differential-to-single-ended buffer. The AND of the same taps clocks the divider, so both taps carry equal loads. A duty-cycle detector compares the RC average of the output with a reference on the driver's own supply, and a four-bit trim in the X buffer sets the output duty cycle after lock.

All figures in this sheet come from the schematic: kit transistors, kit resistors and capacitors, with estimated wire loads (cparasitic) on the nets between cells. None comes from an extracted layout yet. Each figure names the run that made it. A run named `bench NAME CORNER` is `make bench BENCH=NAME CORNER=CORNER`, and `loop CORNER` is the loop bench of signoff/filar_twin.toml at that corner.

## Operation

The loop locks the divided ring (fb_clk) to ref_in. The ring's frequency falls as vctrl rises, so the pump discharges vctrl while the reference leads (up) and charges it while the divider leads (dn). The band code picks one of eight capacitance steps on every ring node; a higher code lowers the frequency. vc_hold opens the pump and holds vctrl at half the supply, which is where the band search counts the ring.

## Ports

| Port | Direction | Function |
|---|---|---|
| ref_in | in | 50 MHz reference, from a standard-cell buffer |
| band2..band0 | in | band code; a higher code lowers the ring frequency |
| trim3..trim0 | in | X-buffer legs; code 8 matches the fixed legs of the Y buffer; a higher code raises the duty cycle |
| nsel1..nsel0 | in | divide ratio 9, 10, 11 for codes 0, 1, 2 (code 3 divides by 10) |
| vc_hold | in | opens the pump and holds vctrl at 0.5·vdd |
| comp_clk | in | comparator strobe; the rising edge decides |
| comp_out | out | 1 when the output duty cycle is above 50.4 % |
| fb_clk | out | divider output |
| clk_out | out | forwarded clock into the bump and line |
| vdd, vddo, vss | supply | core and driver supplies, 1.2 V ± 5 % each, independent |

## Closed loop

LOOP_TABLE

## Blocks

BLOCK_TABLES

## Open items

Rows of the specification that are not met or not built yet are listed in signoff/pending, which `make check` prints.
