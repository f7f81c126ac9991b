# Doubler: X and Y edges apart when hot at low supply

## What was seen

At ff, 1.14 V and 125 C the doubler bench gave 187.0 ps from the X inputs to clk2x and 195.9 ps from the Y inputs, a spread of 8.9 ps against the plan's 3 ps. With ss devices and bcs passives at 125 C the spread was 4.8 ps, and at the slow corner 4.2 ps. Each tap's rising and falling edges still pass in equal times, so the even and odd cycles have the same duty (50.97 % at ff, 1.14 V and 125 C). The runs are `python -m filar.bench bench/doubler.spice --corner CORNER --at FIELD=VALUE`.

## Cause

clk2x is taken from s alone. An X edge reaches clk2x as a rise of s, through gate A's pull-up and the cross-coupled pair, and a Y edge as a fall of s, through gate A's pull-down. The mirror-image gate B makes sb the complement of s but does not drive the output. A copy of the bench deck with four more measures, on s and sb, read (run outside CI on the same schematic, 2026-12-22):

| Delay from the doubler inputs (ps) | tt | ff, 1.14 V, 125 C |
|---|---|---|
| s rising (X edges) | 110.9 | 98.5 |
| s falling (Y edges) | 115.4 | 115.3 |
| sb falling (X edges) | 112.8 | 113.9 |
| sb rising (Y edges) | 112.1 | 99.1 |
| s to clk2x, X edges | 94.7 | 88.5 |
| s to clk2x, Y edges | 91.0 | 80.6 |

When hot at low supply, both gates rise about 15 ps sooner than they fall, while at tt they are within 4.5 ps. The two inverters after s take about 8 ps of it back, which leaves the 8.9 ps.

## Fix

None is in the design. The offset is the same for both edges of a tap, so it moves the mean duty (by 0.97 % at 550 MHz) and not the even and odd cycles, and the trim takes it out. At that crossing and 550 MHz the trim reaches 3.02 % of duty towards code 0, the side that this offset needs, and 2.73 % towards code 15. A cure would take clk2x from s and sb together, so that every output edge passes one rising and one falling gate output. That changes the doubler's figures at every corner and the duty bench's, so it was not tried.
