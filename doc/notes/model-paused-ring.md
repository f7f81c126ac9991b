# The model bench's ring search in one paused run

The model bench's ring search (`fit.ring_search`) used to time each level that it asked for in a run of its own from power-up, nine runs at slow. It now opens one paused run of the ring (`ringtime.RingSession`) and times every level in it, in the order that the search asks for them and with the same bounds. The session is closed at the end of the search and killed on an error. A level that the search asks for again is read from the levels already timed, as before, so it is timed once.

The search and its decisions are unchanged. Only the lead-in of each level changes. The first level still waits 55 ns from power-up, and each later one waits as ring_levels waits after its vctrl step or band switch (12 to 60 ns) in place of a fresh 55 ns start. At slow the nine levels take 901 ns of one transient, with no level timed again.

The bench's ngspice CPU time still counts the session, because the session's ngspice is a child process that the bench waits for when it closes the session. Without it the bench would have printed about 430 s at slow in place of 891 s.

## Figures at slow

Before is the last CI run (fresh clone of commit 8baab94, 2026-12-24, machine fully loaded). After is `signoff sim signoff/filar_twin.toml model --corner slow -j 1` on commit ededb4a, 2026-12-24, with the machine partly loaded by other runs.

| Ring level | Before (MHz) | After (MHz) | Difference |
|---|---|---|---|
| Band 4 at 0.507 V | 459.23 | 459.23 | 0 |
| Band 6 at 0.507 V | 382.31 | 382.31 | 0 |
| Band 5 at 0.507 V | 417.75 | 417.77 | +0.005 % |
| Band 2 at 0.507 V | 568.78 | 568.79 | +0.002 % |
| Band 3 at 0.507 V | 508.36 | 508.35 | -0.002 % |
| Band 4 at 0.740 V | 400.38 | 400.39 | +0.002 % |
| Band 4 at 0.580 V | 440.14 | 440.14 | 0 |
| Band 3 at 0.567 V | 491.02 | 491.06 | +0.008 % |
| Band 2 at 0.627 V | 530.80 | 530.77 | -0.006 % |

| Figure | Before | After |
|---|---|---|
| Bands chosen at divide by 9, 10, 11 | 4, 3, 2 | 4, 3, 2 |
| Lock voltage at 9, 10, 11 (V) | 0.5423, 0.5357, 0.5663 | 0.5422, 0.5357, 0.5663 |
| Kvco at 9, 10, 11 (MHz/V) | 261.31, 289.92, 316.17 | 261.22, 289.63, 316.27 |
| Bandwidth at 9, 10, 11 (MHz) | 2.456, 2.453, 2.435 | 2.456, 2.450, 2.435 |
| Phase margin at 9, 10, 11 (deg) | 58.17, 58.20, 58.33 | 58.18, 58.22, 58.33 |
| Reference spur at 9, 10, 11 (dBc) | -62.94, -62.04, -61.28 | -62.94, -62.05, -61.28 |
| Lock time (us) | 12.260 | 12.260 |
| Random jitter estimate (ps rms) | 124.391 | 124.360 |
| ngspice CPU time (s) | 977 | 891 |

Every ring level lies within 0.008 % of its separate run, every lock voltage within 0.1 mV and every Kvco within 0.10 %. The largest change in a printed figure is the bandwidth at divide by 10, 0.12 % lower, which follows its Kvco. The filter, pump, delay, pole, step, trim and detector fits print the same figures as before, apart from the pump's net charge at the divide-by-9 lock voltage, -0.179 against -0.180 fC, which follows that voltage. The jitter row misses its limit at slow in both runs, as the schematic stands.

The session ran from 04:30:14 to 04:37:56, 462 s of wall time for the nine levels, against about 590 s of CPU for the nine separate runs in CI. The two runs were made under different loads, so you should read the bench's saving of 86 s of CPU as a rough figure. The lead-ins alone account for 166 ns less transient, about 16 % of the ring's part.

## Figures at tt

Before is the same CI run at tt, and after is `signoff sim signoff/filar_twin.toml model --corner tt -j 1` on commit ededb4a, 2026-12-24. The search timed ten levels, band 1 included, in 882 ns of one transient, with no level timed again.

| Ring level | Before (MHz) | After (MHz) | Difference |
|---|---|---|---|
| Band 4 at 0.532 V | 447.36 | 447.35 | -0.002 % |
| Band 6 at 0.532 V | 373.48 | 373.49 | +0.003 % |
| Band 5 at 0.532 V | 408.23 | 408.23 | 0 |
| Band 2 at 0.532 V | 551.32 | 551.31 | -0.002 % |
| Band 3 at 0.532 V | 494.43 | 494.40 | -0.006 % |
| Band 1 at 0.532 V | 624.72 | 624.73 | +0.002 % |
| Band 4 at 0.300 V | 523.02 | 523.02 | 0 |
| Band 4 at 0.492 V | 459.80 | 459.81 | +0.002 % |
| Band 3 at 0.492 V | 508.04 | 508.03 | -0.002 % |
| Band 2 at 0.572 V | 536.46 | 536.43 | -0.006 % |

| Figure | Before | After |
|---|---|---|
| Bands chosen at divide by 9, 10, 11 | 4, 3, 2 | 4, 3, 2 |
| Lock voltage at 9, 10, 11 (V) | 0.5234, 0.5155, 0.5355 | 0.5234, 0.5155, 0.5354 |
| Kvco at 9, 10, 11 (MHz/V) | 309.30, 340.28, 371.58 | 309.87, 340.75, 372.08 |
| Bandwidth at 9, 10, 11 (MHz) | 3.183, 3.152, 3.131 | 3.188, 3.157, 3.135 |
| Phase margin at 9, 10, 11 (deg) | 56.88, 57.08, 57.21 | 56.84, 57.05, 57.19 |
| Reference spur at 9, 10, 11 (dBc) | -55.67, -54.76, -54.19 | -55.65, -54.75, -54.18 |
| Pole of the ring's vctrl step (MHz) | 313.9 | 315.2 |
| Lock time (us) | 12.260 | 12.260 |
| ngspice CPU time (s) | 802 | 756 |

Every ring level lies within 0.006 % of its separate run. Kvco reads 0.14 to 0.18 % higher, because a two-point chord over 40 mV turns a 0.006 % change of one point into about 0.2 % of slope. The bandwidths follow it, up to 0.16 %.

The pole of the vctrl step moved by 0.4 % because the step deck takes the lock voltage at divide by 11 to 0.1 mV, and that moved from 0.5355 to 0.5354 V. The step run alone at both voltages reads 314 and 315 MHz, the same two figures (build/run/step_check, the tt header and cells of the run above, commit ededb4a, 2026-12-24).

The session ran from 04:46:02 to 04:54:33, 511 s of wall time for the ten levels.

## Not run

The fast corner and the three corners under the filter fault were not run with this change, and neither was the rest of CI.

Since commit b61e8fd the later levels of the search take their windows from the run itself, and the nine levels at slow take 736 ns (ring-session-windows.md).
