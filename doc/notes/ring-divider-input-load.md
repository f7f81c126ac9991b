# Ring runs with the divider's input stage as their load

The benches that time the ring alone (ring, drift, the model's ring search, step and noise runs, and the loop bench's ring runs before its loop) used to carry the whole divider on clk1x. The divider is 135 of the deck's 427 transistors, and its counter drives nothing in those runs, so it cost about 40 % of each run for a load that only its input inverter presents.

Those decks now load clk1x with `div_input` (bench/load.spice): the divider's own input inverter (sg13g2_inv_2) driving 20 fF, which stands for the counter's clock net with its twelve clock gates and 3 fF of wire. At tt the 20 fF gives the net 48.5 ps rising and 40.4 ps falling (20 to 80 %), where the divider's net gives 48.3 and 39.0 ps. Runs that need fb_clk (the loop, the edge delay and the duty chain) keep the whole divider.

| Ring at tt, band 3, vctrl 0.5 V, 60 to 150 ns (ngspice by hand, 2026-12-25) | Frequency | CPU, one thread |
|---|---|---|
| Whole divider on clk1x | 729.0058 MHz | 191.6 s |
| Divider input stage | 729.0052 MHz | 119.5 s |

The ring bench at tt (`signoff sim signoff/filar_twin.toml ring --corner tt`, commit of this note) read every band at both window ends within 0.1 MHz of CI on commit a06bb7a, with f_low 287.59 MHz, f_high 829.53 MHz against 829.57 MHz and an overlap of 93.56 MHz against 93.55 MHz, in 518 s of CPU where the same bench took 880 s alone on unchanged code on the same machine (2026-12-24).

The model bench at slow (`signoff sim signoff/filar_twin.toml model --corner slow`, commit b8e8e85, 2026-12-25) read the same bands, lock voltages and Kvco to their printed digits as CI on commit a06bb7a, the same bandwidth, phase margin, spur and lock time, and a ring lag of 4.647 ns against 4.645 ns, in 1112 s of CPU. The jitter estimate moved from 124.3 to 123.0 ps, because the ring's impulse sensitivity, taken from kicked runs of the same deck, read Gamma_rms 0.516 against 0.522. The counter's own switching on clk1x no longer enters those runs.

The drift bench at slow (`signoff sim signoff/filar_twin.toml drift --corner slow`, commit fd6959f) read a margin of 0.052 V, as in CI on commit a06bb7a, in 676 s of CPU against 1228 s there.

Note that the ring decks run without mismatch, so leaving the counter out moves no draw of the kit's mismatch. The duty chain runs mismatch samples and draws in netlist order, so it keeps its divider.

A larger time step is no shortcut. The same ring with a 40 ps step in place of 20 ps ran 0.11 % slow (728.23 MHz) and took more CPU (203.6 s), since each point took more Newton iterations.
