# AND output too weak for the divider at slow

With vctrl at ground in band 0, the fastest the ring can run, the divider behind the doubler's AND gate counted 15 and 28 ring cycles where 11 were set at slow (bench/acquisition.spice at slow, waveform run build/run/lead/acqdbg). The ring ran at 858 MHz, so clk1x, at a quarter duty, was a pulse of about 290 ps, and the AND's 0.5 um NAND and 0.8/0.5 um inverter brought it only to 0.84 V of 1.14 V into the divider's input inverter.

A first fix widened the NAND to 1 um pull-ups and a 1.5 um stack and the inverter to 3/1.5 um, with the dummy NAND on xb and yb the same. The divider then counted 11, but the wider stack, with x on top and y at the rail, loaded the taps unequally, and the spread of the four clk2x transitions grew from 2.8 to 6.1 ps at slow (bench doubler slow). Splitting each stack into two halves with the order swapped left 4.4 ps.

The AND is now the first doubler's small NAND (0.5 um devices, each stack split in two mirror halves) and a 1/0.5 um inverter, followed by a taper of 2/1 um and 6/3 um inverters into the divider. The dummy on xb and yb repeats the NAND, its first inverter and the next stage's load. clk1x swings from rail to rail and the divider counts 11 in every output cycle at 862 MHz at slow (run build/run/lead/acqdbg), and the spread of the four transitions is 0.5, 3.2 and 1.5 ps at tt, slow and fast (bench doubler CORNER).
