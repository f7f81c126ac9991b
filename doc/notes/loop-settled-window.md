# Loop bench: lock judged where the step has settled

The lock row reads the last 20 reference cycles of the loop bench's 1.2 us run, 0.6 to 1.0 us after a 1 ns phase step at about 200 ns. The step's tail decays with the filter's R·C1, 568 ns at slow, so at slow most of the 77 ps in the row is tail (a fit to the CI run on commit 5642c3e gives −183 ps·exp(−t/603 ns) − 10 ps). The row must be judged where the model's own tail is under 5 ps, and the tail left must be printed beside it.

## First try: a 0.2 ns step at 40 ns and a 1.6 us run

The bench on commit 3ae4261 stepped the reference 0.2 ns ahead at its first edge after 40 ns, ran 1.6 us, ran the model 400 reference periods past the run's end to read its final value, printed the model's largest distance from that value over the judged cycles as lock_tail_ps, and took the agreement's final values from the judged cycles. It ran as `signoff sim signoff/filar_twin.toml loop --corner CORNER` at slow and fast on 2026-12-24, side by side with other runs on the machine, and was not run at tt.

| Figure | slow | fast |
|---|---|---|
| Error at the first reference edge, the only one before the step | −195 ps | −206 ps |
| Error at the stepped edge and the three after it | 424, 329, 173, 62 ps | 85, 82, 69, 62 ps |
| lock_error_ps | 28.60 | 34.75 |
| lock_tail_ps (under 5) | 7.69 | not printed |
| agreement_pct (at most 20) | 22.84 | none: the step less the final value was 50.7 ps, under the 100 ps the comparison needs |
| ngspice CPU time, one thread | 3644 s | about 3830 s |

The step did not meet a loop at rest. The first reference edge reached ref_in about 200 ps after the divider's edge, because the source started at the start run's divider edge without the kit reference buffer's delay, and the divider fired 50 ps earlier than in the start run from the lower filter preset. vctrl was still 15 mV above C1 at 38 ns at slow after the supply ramp, so the ring ran slow and the error at the stepped edge read 424 ps instead of 200 ps, and 85 ps at fast. At slow the model and a fit to the run itself agree on the tail left in the judged window (7.69 and 8.60 ps).

## Second try, not yet run whole

Commit 85c78d7 starts the reference source one fitted reference-buffer delay before the divider's edge, takes that edge from a second start run at the kick-corrected preset, and steps at the first reference edge after 100 ns. A probe of its first 200 ns at slow and fast (a script outside the benches, with the two runs' bands, lock voltages and fits) put the first edges within 16 ps of each other. At fast the loop then comes close to rest before the step. At slow vctrl, still above C1 after the supply ramp, drives the error to 365 ps at the second reference edge, which is larger than the step, so the tail at slow may still exceed 5 ps. The fix likely lies in how the pump and filter start, not in where the step comes.

## Cost

The 1.6 us run took 2684 s of the 3644 s at slow, 1.68 s of CPU a simulated nanosecond, and the ring runs and fits before it another 900 s. On the same day `signoff sim signoff/filar_twin.toml ring --corner tt` on commit 571e5ba, whose ring bench is that of commit b61e8fd, took 880 s of CPU for the run that took 434 s in CI on b61e8fd, so this machine runs the same deck about 2 times slower. Each loop run now takes over 30 minutes a corner, even at 1.2 us, so the specification's two-run fallback of the closed loop is the way to a settled window within that budget. The bench in the project keeps its 1.2 us run until then.
