# Ring curves in one run, and why the ring's bias is not preset

The ring bench times every band at both ends of the control window in one transient a corner. The run starts from power-up in band 0 at the low end of the window (0.3 V), and the band code then switches through kit buffers with real edges (filar/plan.py, code_pins, shared with the duty bench's staircases). vctrl steps to the high end (vdd − 0.4 V) once and back down once, with 50 ps edges. The 16 levels run in this order:

| vctrl | Bands, in order |
|---|---|
| low end | 0, 1, 3, 2 |
| high end | 2, 3, 1, 0, 4, 5, 7, 6 |
| low end | 6, 4, 5, 7 |

The first level is timed from 55 ns, a level after a step of vctrl from 40 ns after the step, and a level after a band switch from its settle time below. Every timed level is split into two halves of whole periods, and a level whose halves differ by more than 0.05 % is timed again with a lead-in 40 ns longer, at most twice. A level that fails is timed again in a new run that holds only the levels still without a figure, so the extracted ring's slow start costs one short run instead of a second full one. Band drift is a bench of its own (filar/drift.py), so the vco configuration and the band fault run only this one run a corner.

## Band switches

A switch that only turns bits on settles within a few periods. A switch that turns a bit off waits for that bit's switch node to rise through its pull-up (vco-bank-off-state.md), so its settle grows with the bit's weight. These times were read from the period-by-period frequency after each switch, in probe runs of the one-run bench with a 25 ns wait after every switch, in the plain order (every band at the low end upwards, then every band at the high end downwards). The probes were plain runs at each corner (`python -m filar.ring --corner C` from a script under build/probe that is not committed) on the schematic, on the working tree before commit 55fd66c, 2026-12-24. The times are those after which every two-period average stays within 0.1 % and within 0.05 % of the level's figure. The 0.05 % times are partly the divider's own pattern, which moves single periods by up to 0.1 % in a settled ring.

| Switch | tt (ns) | slow (ns) | fast (ns) | Wait in the bench (ns) |
|---|---|---|---|---|
| Bits on only | 6.5 to 8.3, up to 20.3 | 6.8 to 9.5, up to 12.0 | 4.3 to 5.7 | 12 (BAND_SETTLE) |
| Bit 0 off | 10.7 to 12.7, up to 15.7 | 15.1 to 20.2, up to 21.0 | 6.1 to 8.4 | 22 |
| Bit 1 off | 17.8 to 18.5, up to 21.4 | 25.5 to 26.7, up to 29.4 | 9.4 to 11.6 | 30 |
| Bit 2 off (band 4 to 3 at the high end) | 27.7, up to 30.1 | 46.4, up to 50.9 | 10.7, up to 13.1 | 60, never asked for |

At slow, band 3 at the high end after band 4, timed from 25 ns, read halves of 445.816 and 443.600 MHz (0.5 % apart), and passed at 443.197 MHz with a 65 ns wait. The order above therefore times the four bands without bit 2 at both ends before the four with it, so bit 2 never turns off. It steps vctrl twice, and every other switch turns at most one bit off. Its waits add up to 357 ns, the 55 ns start included, against 425 ns for the plain order with the same settles.

## Windows

Every window is fixed before the run, so no level can take its bound from a neighbour, as the separate runs did. Each level is given the window that nine periods of a ring 10 % slower than its bound would fill. The bound of band b is 250 MHz × 1.5 / (1 + 0.5 b / 7) at the high end, and 1.2 times that at the low end (filar/ring.py). Band 7 at the high end is the slowest point (257.5 MHz on the extracted vco at tt in CI on 5ba424a), the bank's equal units make the period grow by a fixed step a band, and band 0 runs 1.91 to 2.13 times as fast as band 7 at the high end on the schematic. The low end runs 1.27 to 1.43 times as fast as the high end. A ring slower than its bound is timed again, for as long as its first period shows it needs, so a bound costs time and never moves a figure. In the runs below, the level nearest its bound ran 3 % above it (band 7 at the high end on the extracted vco at tt), and on the schematic every level ran at least 10 % above its bound.

## Start and settle times

The first one-run bench, one run a band, timed the low end from 40 ns, as the separate runs did. At tt, band 3 read halves of 572.950 and 572.587 MHz (0.063 % apart), because the ring still drifts by about 0.1 % in the 15 ns after 40 ns. From 55 ns, every band passes at tt, slow and fast.

After a step of vctrl from 0.3 to 0.8 V (band 0 at tt), the ring first runs up to 13 % fast (952 MHz against 839 MHz before the step) and then falls to 598.4 MHz within about 30 ns. The control path therefore takes about as long to settle as the start, and a later level in the same run costs about as much as a new run. The one-run curve saves only the second start's extra 15 ns, together with the second supply ramp and the process start.

The drift bench times the points that the band-search replay asks for in one paused run a temperature end, in the replay's order, so it times no level that the replay does not use (drift-paused-run.md). A point there saves the start less its wait, which is small after a step of vctrl for the reason above.

## Bias presets

Presetting the vco's bias nodes at their operating point (a .op of the vco at the run's vctrl, as the loop deck presets the pump's bias) did not shorten the start. These probe runs were made at tt on band 0 at 0.3 V, 2026-12-23, in folders under build/run/probe that are not committed:

| Start | Ring running from | Within 0.1 % of 838.4 MHz from |
|---|---|---|
| Cold, as the benches run | 7.7 ns | about 40 ns |
| All 19 bias nodes preset, each against vss | 18.7 ns | about 52 ns |
| PMOS gate nodes (gate_p, vbp, ratio, control, amp_mirror, copy) preset vdd below their value | 6.9 ns | about 42 ns |

The supply ramps from zero over 1 ns, because the divider's dynamic nodes have no operating point with the supply up, so the presets apply while vdd is 0. The PMOS gate nodes ride the ramp through their gate capacitance to 1.1 to 1.5 V. The constant-gm core then falls to its zero-current state and waits for its start-up device. When those nodes are preset against vdd, the ramp still moves follow, twin and ota_out by 0.37 to 0.53 V, and the bias recovers over the same 30 to 40 ns as from a cold start.

A 0.3 V differential kick on the first ring node left the ring 0.33 % slow for the rest of the run (835.8 against 838.4 MHz). The band bank's off switch nodes float (review finding R21), and they keep whatever charge the start gives them. A preset start therefore also has to reproduce the cold start's charge on those nodes, or the figures move. Presets will be worth trying again once the switch nodes have a defined off level and a rebuilt bias holds its slow part behind a precharged filter.

## Figures of one run a band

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

## Figures of one run a corner

The one run a corner was compared with the bench of one run a band on main (commit 4668aa9), both with `signoff sim signoff/filar_twin.toml ring --corner C` on the schematic, 2026-12-24, three runs at a time on the shared machine. The one-run figures come from commit 402c7d7. CPU is ngspice's user time on one thread.

| Corner | Bench | f_low (MHz) | f_high (MHz) | overlap (MHz) | CPU (s) |
|---|---|---|---|---|---|
| tt | eight runs | 287.598 | 829.598 | 93.595 | 501 |
| tt | one run | 287.609 | 829.565 | 93.565 | 365 |
| slow | eight runs | 305.618 | 823.662 | 63.810 | 450 |
| slow | one run | 305.619 | 823.681 | 63.815 | 327 |
| fast | eight runs | 295.722 | 802.545 | 107.440 | 565 |
| fast | one run | 295.721 | 802.577 | 107.436 | 412 |

The figures are given to 1 kHz, read from each run's waves with the bench's own timing. Every band's frequency at each end of the window agrees within 0.011 % at tt, 0.009 % at slow and 0.006 % at fast, and f_low and f_high within 0.004 %. The least overlap, a difference of two frequencies, agrees within 0.030 MHz (0.032 % at tt). No level was timed again at any corner. The one run saves 27 % of the CPU at every corner. Its stop time is 846 ns, of which 489 ns are the windows and 357 ns the waits, against 1205 ns in all for the eight runs at tt.

On the extracted vco, `signoff sim signoff/vco.toml ring --corner slow` on commit 402c7d7 (2026-12-24) timed band 0's first level again with a 95 ns lead-in, in a second run of 117 ns that held that level alone. No other level was timed again, where on ce06456 every band's first level had needed a longer lead-in, and band 0 two.

| Corner | Bench | f_low (MHz) | f_high (MHz) | overlap (MHz) | CPU (s) | Run of the eight-run figures |
|---|---|---|---|---|---|---|
| slow | eight runs | 275.31 | 604.19 | 61.15 | 2044 | `signoff sim signoff/vco.toml ring --corner slow`, commit ce06456, 2026-12-23 |
| slow | one run | 275.34 | 604.19 | 61.12 | 670 | |
| tt | eight runs | 257.5 | 599.7 | 85.4 | 1168 | CI on a fresh clone of commit 5ba424a, 2026-12-23 |
| tt | one run | 257.48 | 599.73 | 85.39 | 608 | |
| fast | eight runs | 262.6 | 585.2 | 95.2 | 1276 | CI on a fresh clone of commit 5ba424a, 2026-12-23 |
| fast | one run | 262.61 | 585.22 | 95.17 | 667 | |

The tt and fast one-run figures come from `signoff sim signoff/vco.toml ring --corner C` on commit 402c7d7 (2026-12-24), run beside two other benches of this work, where no level was timed again. The eight-run CPU times at tt and fast are from a fully loaded machine, so they overstate the saving there. On the extracted vco band 0 runs 1.59 (fast) to 1.73 (slow) times as fast as band 7 at the high end, and the low end 1.27 to 1.41 times as fast as the high end, inside the bounds' 1.5 and 1.2.

The band fault (tests/faults/band_bit_swapped.patch on a copy, `signoff sim signoff/filar_twin.toml ring --corner tt`, commit 402c7d7) read −117.18 MHz of least overlap, so band_overlap fails as the fault requires. Two levels whose switches there move five units (band 2 at the low end and band 0 at the high end) were timed again with longer lead-ins, and the bench took 461 s.

## Paused since commit b61e8fd

The one run is now a paused run (ringtime.RingSession) in the same order with the same waits. Only its first level takes its window from the bounds above; each later level's window comes from the fastest ring timed so far, and a level that needs more is timed on from its pause. At tt the run takes 710 ns against 846 ns, with every band within 0.1 MHz (ring-session-windows.md).
