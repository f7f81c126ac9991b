# Time step failure in the behavioural loop

Once the reference and the codes of bench/behavioural_loop.spice were driven through kit buffer cells (sg13g2_buf_1), the run at tt stopped at 478 ns with "Timestep too small ... trouble with node vbench#branch", at a reference edge, under method=trap. A 5 fF load on ref_in did not help. The same deck under method=gear runs to 1.5 us and reads a lock error of 11.0 ps over the last 20 reference cycles (run build/run/lead/beh_b at tt). The behavioural deck therefore integrates with gear. The transistor benches keep trap.

## Largest step

The behavioural loop costs pytest about 800 s of ngspice on one thread, so larger steps than 2 ps were tried on commit f492279. Each run took the deck and the measurement of tests/test_behavioural_loop.py at tt unchanged, with only the step and largest step of the .tran line replaced, and ran on its own core beside other runs on 2026-12-25.

| Largest step | ngspice CPU | Lock error, last 20 cycles | fb period, mean and worst of 19 |
|---|---|---|---|
| 2 ps (the deck) | 787 s | 11.047 ps | 20.00037 ns, 19.99857 ns |
| 2.5 ps | | stopped at 478 ns, time step too small at vbench | |
| 3 ps | 618 s | 12.074 ps | 20.00040 ns, 20.00120 ns |
| 4 ps | 426 s | 12.156 ps | 20.00029 ns, 20.00278 ns |
| 5 ps | | stopped at 958 ns, time step too small at vbench | |

The lock error moves by more than 1 ps at 3 and 4 ps, which is the step's own timing error of the sensed edges, and 2.5 and 5 ps fail the same way as trap did. The deck therefore keeps its 2 ps step, and the test's bound and assertions are unchanged.
