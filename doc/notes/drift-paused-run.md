# Drift bench in two paused runs

The drift bench used to start a ring run from power-up for every point that the band-search replay asks for, 16 to 19 runs a corner. It now keeps one paused ring run (ringtime.RingSession) for each temperature end, in that temperature's folder, and times each point there the first time the replay asks for it. The replay is unchanged: it asks for the same points in the same order, and a point asked for again is taken from the figures already timed. Each point first kept the bound that level_bound gave it; since commit b61e8fd the run sets the windows of its later points itself, and level_bound is gone (ring-session-windows.md). The two runs are used alternately, and the one that is not asked waits paused, so only one simulates at a time. Both are closed when the replay ends and killed when a point fails. Each run writes ring_drift.spice, ring_drift.log and ring_drift.dat in its temperature's folder, where you can read the record of every point.

A point waits as the ring bench's one run waits: 40 ns after a step of vctrl, 12 ns after a band switch that only turns bits on, 22, 30 or 60 ns after one that turns bit 0, 1 or 2 off, and the longer of the two when both change. The saving per point is the 55 ns start less that wait, together with the supply ramp and the process start.

The bench prints the CPU time of its finished child processes, which counts the paused runs once they are closed. A sampler that read the user time of the two ngspice processes every second agreed with the printed figure within 1.5 s at tt and at slow.

## Figures

The runs before are the last CI run, on a fresh clone of commit 8baab94 on 2026-12-24 with the machine fully loaded. The runs after are `signoff sim signoff/filar_twin.toml drift --corner C -j 1` on the code of commit e653b6e, 2026-12-24, on a lightly loaded machine (load average 0.1 at the start of the tt run and 3.0 at the start of the slow run).

| Corner | Run | Points | Least margin | Simulated time | ngspice CPU |
|---|---|---|---|---|---|
| tt | CI, separate runs | 16 | 0.1223 V | 1297 ns | 705 s |
| tt | paused runs | 16 | 0.1224 V | 511 + 496 ns | 560 s |
| slow | CI, separate runs | 16 | 0.0526 V | 1304 ns | 653 s |
| slow | paused runs | 16 | 0.0521 V | 574 + 502 ns | 523 s |
| fast | CI, separate runs | 19 | -0.7263 V | 1532 ns | 869 s |

The simulated time of the separate runs is the 55 ns start plus the window that each point's bound sets, summed over the points. CPU time grows with the machine's load, so the simulated time is the fairer measure of the saving, about 20 %.

At tt every printed frequency lies within 0.1 MHz (0.03 %) of the CI run, and every row's margin is the same to the millivolt. At slow every frequency lies within 0.2 MHz (0.04 %, band 2 at 0.740 V and -40 C, 534.2 against 534.0 MHz), and the rows' margins lie within 1 mV.

## Settle after a step of vctrl at -40 C and slow

At slow, two points at -40 C failed their halves check when timed 40 ns after their step and passed when timed again 40 ns later in the same run. Both follow a step of vctrl from the hold voltage (0.505 V) up to the window's top (0.740 V), band 4 after band 5 and band 3 in its own band. In the run's record the ring comes within 0.1 % of its figure 40 to 45 ns after the step and then moves by up to 0.06 % over the next 80 ns. Timed again, they read 429.7 and 474.7 MHz against 429.7 and 474.6 MHz in separate runs. A longer wait after the step would cost those two points the same 40 ns and would add it to every other step of vctrl at both ends and at every corner, so the bench relies on the run's own retime there. No point at tt was timed again.

## What was not run

The fast corner, the extracted vco and the whole configuration were not run with the paused runs.
