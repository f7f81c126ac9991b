# Two duty samples gave too few ring edges in a staircase level

The first CI run with the duty bench in the configuration (`bash .ci/run` on a fresh clone, 2026-12-23, on the commit before f39eb65) failed at tt sample 5 and fast sample 6 with "fewer than three rising edges from 127.0 to 136.0 ns". Each band of the band staircase lasted 12 ns and was timed over its last 9 ns, and the bench asked for three rising edges there. Mismatch moves the ring by up to 15 % (vco-mismatch-spread.md), so band 7 at the hold voltage ran at 304 to 305 MHz in those samples. A 9 ns window then holds only 2.7 periods, and two edges fall in it at some phases.

Three edges were more than the measurement needs, because the ring in a transient has no noise, and one whole period gives its frequency. The bench now times each level over the whole periods in its window and asks for two rising edges, and the levels were lengthened to 14 ns a band (timed over 11 ns) and 20 ns a control level (timed over 10 ns), two periods of a ring at 200 MHz. Both samples were run again by hand with the CI run's own header and netlist and passed (tt sample 5 read 51.065 / 49.008 %, fast sample 6 51.340 / 48.528 %), and the CI run on f39eb65 passed at all 24 samples.
