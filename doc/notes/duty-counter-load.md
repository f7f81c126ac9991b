# The duty chain's counter load

The duty chain deck loads fb_clk with a whole sg13g2_dfrbp_1 for the logic's counter, 34 transistors clocked at 50 MHz by the divider, while the loop bench loads it with an sg13g2_inv_1 (loop-bench-cost.md): the inverter's input is 2.87 fF against the clock pin's 2.80 fF (typical liberty). The flip-flop comes after the IP's blocks and the detector in the deck, so swapping it leaves the mismatch draw of every IP device unchanged (duty-mismatch-draw-order.md). It was swapped for the inverter to save CPU, and the swap was not kept.

A 110 ns copy of the band run of slow sample 2 (CI on commit b61e8fd, 2026-12-24) took 75.7 s of ngspice CPU with the flip-flop and 63.1 s without it, and 67.1 s without the detector, run side by side; the detector stays in any case, since it loads the driver's output as on the chip. Slow sample 2 with the inverter, run with its CI header and netlist (`python -m filar.duty` with that sample's SIGNOFF_ settings, both versions side by side, 2026-12-24), took 232 s against 257 s, and read the same code with its worst cycle at 54.0504 % against 54.0505 %.

In CI on commit 93f6197 (`bash .ci/run` on a fresh clone, 2026-12-24), which carried the inverter, every sample chose the same code as on b61e8fd, and the slow samples read the same figures to 0.001 %. The tt and fast samples moved: their cycles by up to 0.08 % of duty (fast sample 6, 51.578 to 51.658 %) and their period steps by up to 1.0 ps (fast sample 6, 54.07 to 55.08 ps), and the samples took 2 to 3 % less CPU (a tt sample 336 to 343 s against 342 to 349 s). CI took 56 min 34 s against 56 min 31 s. So the counter's load reaches the duty figures by a path that has not been traced, probably the divider's output stage and the AND gate that clocks it, which load the ring's taps, and the saving did not show in CI. The chain keeps the flip-flop, the load that the chip has.
