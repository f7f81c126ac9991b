# Trim legs: uneven step at the code 7 to 8 carry

## What was seen

With each leg drawn as one device whose width followed the weight (ng=1), the doubler testbench (bench/doubler.spice at tt) gave a step of 2.2 ps from code 7 to 8 against 1.15 ps from code 8 to 9. Scaling the leg switches with the weight did not help (2.75 ps against 1.47 ps).

## Cause

A single wide finger does not carry the same current per micrometre as a narrow one (narrow-width effect), so the binary weights were not 1, 2, 4 and 8 and the step doubled at the carry from code 7 to 8, where every leg changes state.

## Fix

Every leg and the fixed tail are built from fingers of one unit device (0.2 um by 6 um, ng equal to the weight), and each switch width is scaled with its leg. The steps on either side of code 8 then agree within 1 % (4.57 ps and 4.54 ps at tt in the final schematic).
