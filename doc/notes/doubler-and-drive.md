# AND output too weak for the divider at slow

With vctrl at ground in band 0, the fastest the ring can run, the divider behind the doubler's AND gate counted 15 and 28 ring cycles where 11 were set at slow (bench/acquisition.spice at slow, waveform run build/run/lead/acqdbg). The ring ran at 858 MHz, so clk1x, at a quarter duty, was a pulse of about 290 ps, and the AND's 0.5 um NAND and 0.8/0.5 um inverter brought it only to 0.84 V of 1.14 V into the divider's input inverter.

The NAND now has 1 um pull-ups and a 1.5 um stack and the inverter 3/1.5 um, and the dummy NAND on xb and yb has the same sizes, so all four tap outputs still carry equal loads. clk1x then swings from rail to rail and the divider counts 11 in every output cycle at 862 MHz at slow (same run).
