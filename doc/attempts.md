# Attempts at missed limits

Each attempt at a limit that a run missed, with what changed, the figure and the run that gave it. The lock row was met at every corner on the second attempt, and the loop bench came back within 30 minutes a corner on its second attempt.

## lock (every corner), loop bench

| Attempt | Change | tt | slow | fast | Run |
|---|---|---|---|---|---|
| 1 | reworked buffers, tapered AND, pump start-ups; ring timed 8 to 25 ns after power-up | 252.9 ps | 506.9 ps | 133.7 ps | loop bench at each corner, 2026-12-21 |
| 2 | ring timed over 16 periods from 40 ns, after its bias has settled (loop-ring-timing.md) | 15.9 ps | 41.5 ps | 35.7 ps | loop bench at each corner, 2026-12-21 |

The lock figures now read 18.1, 33.8 and 34.6 ps (CI on commit 7bf5c66, 2026-12-22): the bench presets vctrl within 0.05 % of the target frequency where the figures above came from a preset within 0.2 % (loop-bench-cost.md); the circuits did not change.

## Loop bench within 30 minutes a corner (review finding R6, the specification's closed-loop paragraph)

| Attempt | Change | tt | slow | fast | Run |
|---|---|---|---|---|---|
| 0 | the bench as it was: all eight bands and both window ends measured, one kit buffer a code | 2059 s alone; 1970 s in CI | 1837 s in CI | 2021 s in CI | `python -m filar.loop --corner tt` and CI on commit e4f1554, 2026-12-22 |
| 1 | only the searched bands measured; lock voltage bracketed from the hold point, its secant runs ended early; static codes on two shared buffers | 1566 s alone (lock error 22.25 ps) | | | `python -m filar.loop --corner tt`, 2026-12-22 |
| 2 | lock voltage to 0.05 % instead of 0.2 % | 1619 s in CI | 1389 s in CI | 1557 s in CI | CI on commit 7bf5c66, 2026-12-22 |

The CPU times are ngspice's on one thread as the bench prints them; "in CI" means with six bench runs sharing the machine. Each attempt changes the bench, never the IP. The main 1.5 us run, an estimated 1250 s of the 1619 s at tt, is most of what remains, so the margin at tt is 10 %; doc/notes/loop-bench-cost.md has the analysis.

## jitter (slow), model estimate

| Attempt | Change | slow | Run |
|---|---|---|---|
| 0 | the estimate as first built, on the present schematics; no change to the design | 134.1 ps (ring thermal 73.8 ps alone, flicker bound 111.9 ps alone) | `python -m filar.noise --corner slow --fit tests/cases/fit_slow_datasheet.json`, commit eb5800b, 2026-12-22 |

The miss comes from the ring's bias (vco-bias-noise.md). No attempt at the bias has been made yet.
