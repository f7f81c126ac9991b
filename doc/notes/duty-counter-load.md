# The duty chain's counter load

The duty chain deck loaded fb_clk with a whole sg13g2_dfrbp_1 for the logic's counter, 34 transistors clocked at 50 MHz by the divider, while the loop bench has loaded it with an sg13g2_inv_1 since 2026-12-22 (loop-bench-cost.md): the inverter's input is 2.87 fF against the clock pin's 2.80 fF (typical liberty). The flip-flop loads only the divider's output, which no duty figure reads, and it comes after the IP's blocks and the detector in the deck, so the mismatch draw of every IP device is unchanged (duty-mismatch-draw-order.md).

A 110 ns copy of the band run of slow sample 2 (CI on commit b61e8fd, 2026-12-24) took 75.7 s of ngspice CPU with the flip-flop and 63.1 s without it, and 67.1 s without the detector, run side by side; the detector stays, since it loads the driver's output as on the chip.

Since the commit after b61e8fd the chain deck loads fb_clk with the inverter. Slow sample 2, run with its CI header and netlist (`python -m filar.duty` with the SIGNOFF_ settings of that sample, both versions side by side, 2026-12-24), took 232 s against 257 s, with the same threshold, band, lock voltage, search and code; the worst cycle read 54.0504 % against 54.0505 %, the period step 133.453 against 133.454 ps, and the largest trim step 0.501219 against 0.501215 %.
