# Doubler: X and Y edges move apart with wire loads and corner

## What was seen

The doubler passes X transitions through its pull-up stacks and Y transitions through its pull-down stacks, so the X and Y paths are matched by sizing rather than by symmetry. With the XOR pull-down at 0.82 um the four paths from the ring taps to clk2x were within 0.6 ps at tt. Adding the port wire loads of both schematics moved the Y paths 6.5 ps later than the X paths (bench/doubler.spice, tt).

## Fix

The XOR pull-down devices were widened to 0.9 um, which brings the four tap-to-clk2x paths back within 0.35 ps at tt.

## Open

The balance holds at tt only. At fast the X paths are 26 ps later than the Y paths, and about 17 ps of that is the buffer, whose output rises sooner than it falls at fast (X tap duty 50.9 %). Within each tap the rise and fall paths stay within 0.25 ps at every corner, because they use mirror-image circuits. The X to Y offset is common to both output cycles, so the trim removes it from the mean duty, but it is above the 3 ps that the doubler is specified for.
