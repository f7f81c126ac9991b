# Windows of the ring's paused runs

A paused run of the ring (ringtime.RingSession) can time a level on from where it paused, so a window that holds too few periods costs one more pause and no more simulated time. Until commit b61e8fd its windows were still laid out as those of a run fixed in advance: each level got the window that its periods would fill on a ring 10 % slower than its bound, and a level with no bound 70 ns. The ring bench, which was not paused, laid out every window before its run from the band plan's bounds alone, and band 0 at the low end of the window got 22 ns where its nine periods fill 11 ns.

Since commit b61e8fd the first level of a paused run still gets the window of its bound. Each later level starts with a window of its periods at the fastest ring timed so far in the run, and one that holds too few periods is timed on to its periods and a half at its own first period, with 2 % to spare. The waits before each level (55 ns from power-up, 12 to 60 ns after a band switch, 40 ns after a vctrl step), the two-halves check and the retiming of a level still settling are unchanged. The ring bench now runs its 16 levels as one such paused run, in the same order.

Runs on the schematic, 2026-12-24, on this machine with two to four other runs beside them:

| Bench, corner | Before (commit d5fbb43) | After (commit b61e8fd) | Figures |
|---|---|---|---|
| ring, tt (`python -m filar.ring --corner tt`, both run side by side) | 846 ns of transient, 494 s | 710 ns, 420 s | f_low 287.61 → 287.59 MHz, f_high 829.57 MHz both, overlap 93.57 → 93.55 MHz, every band within 0.1 MHz |
| model, slow, ring search (`python -m filar.modelbench --corner slow`) | 901 ns (CI on commit d5fbb43, filter fault) | 736 ns, 356 s | every ring frequency the same to 0.01 MHz; jitter estimate 124.33 against 124.36 ps; bench 861 s against 917 to 960 s in CI |
| drift, fast (`python -m filar.drift --corner fast`) | 642 + 585 ns (CI on commit d5fbb43) | 605 + 539 ns, 708 s | margin −0.7261 V both |

The ring bench saves 16 % of its transient and 15 % of its CPU, the model bench's ring search 18 % of its transient, and the drift bench 7 %, whose levels are timed over eight periods and were mostly bounded by a band already timed.
