# A clock-time limit failed the behavioural lock case in CI

The behavioural lock case (tests/test_behavioural_loop.py) ran ngspice under a 600 s clock-time limit. On this machine the run takes 342 to 418 s of CPU time on one thread (gear, a 2 ps step over 1.5 us, about 750,000 time points). In the project's CI the same run was still going after 600 s, so the case failed on a time-out while the deck itself was sound; every other case passed.

Cause: a limit in seconds makes a result depend on the speed and load of the machine, and the margin here was under a factor of 2.

Fix: filar.ngspice.run no longer has a clock-time limit, and no bench or test passes one. Each deck bounds its own work by its stop time and largest step, and ngspice ends a transient whose step collapses with "timestep too small", which the runner reports as an error. The two command benches in signoff/filar_twin.toml keep the time-out that signoff applies to every run, set to 120 minutes each so that it catches a hang and not a slower machine: the loop bench took 919 to 1030 s of CPU at the three corners in CI on 2026-12-21 and about twice that on 2026-12-22 (loop-bench-cost.md), and the ring bench makes 16 ring runs, one of which took 50 s at tt (band 4 at 0.55 V, run on 2026-12-22).
