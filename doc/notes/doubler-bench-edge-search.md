# Doubler bench: clk2x edges searched from the wrong tap edge

## What was seen

At ss, 1.14 V and -40 C the doubler bench gave a tap-to-clk2x path of 23 ps, a delay of -633 ps from the doubler's inputs to clk2x, and a trim range to code 15 of -94 % of duty. At every other corner and crossing the path was 490 to 770 ps.

## Cause

The bench searched each clk2x edge from the ring-tap edge that causes it. There the X buffer takes about 650 ps and the doubler about 280 ps, so the path of about 930 ps is longer than half the 550 MHz ring period (909 ps). clk2x rises once every half period, so the search from the tap found the rise that the previous tap edge had caused. The circuit was right, and only the measures were a half period off.

## Fix

The bench now searches each clk2x edge from its own doubler input, and each trim code's edges from that code's X buffer output. The buffer's delay is under a ring period and the doubler's under a quarter, so neither search can reach an earlier edge. The old and new decks give the same figures at tt and slow and at the three crossings whose path is shorter than half a period (runs of 2026-12-22 on the schematic of commit 6853909).
