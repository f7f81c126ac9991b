# Ring curves in one run, and why the ring's bias is not preset

The ring bench times each band's curve in one transient from power-up. vctrl holds the low end of the control window (0.3 V) until the first level has been timed, steps to the high end (vdd − 0.4 V) with a 50 ps edge, and the high end is timed 40 ns later. The first level is timed from 55 ns. Every timed level is split into two halves of whole periods, and a run whose halves differ by more than 0.05 % fails, so a start or a settle that is too short stops the bench instead of moving a figure. Band drift is a bench of its own (filar/drift.py), so the vco configuration and the band fault run only the eight range runs.

## Start and settle times

The first one-run bench timed the low end from 40 ns, as the separate runs did. At tt, band 3 read halves of 572.950 and 572.587 MHz (0.063 % apart), because the ring still drifts by about 0.1 % in the 15 ns after 40 ns. From 55 ns, every band passes at tt, slow and fast.

After a step of vctrl from 0.3 to 0.8 V (band 0 at tt), the ring first runs up to 13 % fast (952 MHz against 839 MHz before the step) and then falls to 598.4 MHz within about 30 ns. The control path therefore takes about as long to settle as the start, and a later level in the same run costs about as much as a new run. The one-run curve saves only the second start's extra 15 ns, together with the second supply ramp and the process start.

The drift bench keeps one run for each point that the band-search replay asks for. Merging a band's hold voltage and window ends into one run would save nothing, for the reason above, and it would also time levels that the replay never uses.

## Bias presets

Presetting the vco's bias nodes at their operating point (a .op of the vco at the run's vctrl, as the loop deck presets the pump's bias) did not shorten the start. These probe runs were made at tt on band 0 at 0.3 V, 2026-12-23, in folders under build/run/probe that are not committed:

| Start | Ring running from | Within 0.1 % of 838.4 MHz from |
|---|---|---|
| Cold, as the benches run | 7.7 ns | about 40 ns |
| All 19 bias nodes preset, each against vss | 18.7 ns | about 52 ns |
| PMOS gate nodes (gate_p, vbp, ratio, control, amp_mirror, copy) preset vdd below their value | 6.9 ns | about 42 ns |

The supply ramps from zero over 1 ns, because the divider's dynamic nodes have no operating point with the supply up, so the presets apply while vdd is 0. The PMOS gate nodes ride the ramp through their gate capacitance to 1.1 to 1.5 V. The constant-gm core then falls to its zero-current state and waits for its start-up device. When those nodes are preset against vdd, the ramp still moves follow, twin and ota_out by 0.37 to 0.53 V, and the bias recovers over the same 30 to 40 ns as from a cold start.

A 0.3 V differential kick on the first ring node left the ring 0.33 % slow for the rest of the run (835.8 against 838.4 MHz). The band bank's off switch nodes float (review finding R21), and they keep whatever charge the start gives them. A preset start therefore also has to reproduce the cold start's charge on those nodes, or the figures move. Presets will be worth trying again once the switch nodes have a defined off level and a rebuilt bias holds its slow part behind a precharged filter.

## Figures

Every figure below is from the schematic. The one-run figures come from `signoff sim signoff/filar_twin.toml ring --corner C` and `signoff sim signoff/filar_twin.toml drift --corner C` on commit b5a979e, 2026-12-23. The old figures come from the ring bench with two runs a band and a 40 ns start, with its drift replay included in its CPU time, in the CI run on a fresh clone of commit 4c601c9, 2026-12-23. CPU is ngspice's user time on one thread, as each bench prints it.

| Corner | f_low (MHz) | f_high (MHz) | overlap (MHz) | ring CPU (s) | drift margin (V) | drift CPU (s) |
|---|---|---|---|---|---|---|
| tt, old | 287.7 | 838.5 | 92.7 | 1208 with drift | 0.123 | in the ring's |
| tt, one run | 287.61 | 838.42 | 92.68 | 531 | 0.1221 (16 runs) | 614 |
| slow, old | 305.6 | 841.4 | 64.9 | 964 with drift | 0.051 | in the ring's |
| slow, one run | 305.62 | 841.46 | 64.87 | 469 | 0.0510 (16 runs) | 499 |
| fast, old | 295.7 | 830.3 | 103.0 | 1139 with drift | −0.645 | in the ring's |
| fast, one run | 295.72 | 830.26 | 103.00 | 636 | −0.6437 (18 runs) | 700 |

The same bench run the old way, two separate runs a band with the same 55 ns start, bounds and halves check (`ringtime.ring_frequency` for each end of each band, from a script under build/run/probe that is not committed, on commit b5a979e, 2026-12-23, alongside other runs on the shared machine), gave:

| Corner | f_low (MHz) | f_high (MHz) | overlap (MHz) | CPU (s) | One run: CPU (s) |
|---|---|---|---|---|---|
| tt | 287.60 | 838.36 | 92.66 | 544 | 531 |
| slow | 305.61 | 841.47 | 64.88 | 535 | 469 |
| fast | 295.73 | 830.25 | 103.00 | 692 | 636 |

Each one-run figure agrees with its separate runs within 0.01 %, and with the old bench within 0.03 %. The one-run bench saves 2 % of the range runs' CPU at tt, 12 % at slow and 8 % at fast. Most of the ring bench's saving comes from moving the drift replay to its own bench.
