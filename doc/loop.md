# Closed loop

The loop bench (filar/loop.py, bench loop of signoff/filar_twin.toml, `make sim` at tt) runs the whole FILAR-TWIN deck on transistors at one corner and compares its response to a phase step with the time-domain model of filar/model.py. It runs these steps:

1. One operating point gives the pump's hold voltage and the voltages of its bias nodes.
2. The band search is replayed at the hold voltage. The binary search keeps a bit while the ring is too fast, and then the last band still too fast and the next slower one are compared over 64 reference cycles. The ring, with its buffers, doubler, divider and driver, is timed only in the bands that the search visits, three to five of the eight. A higher band is never faster than a lower one, so a band's run ends where the nearest slower band already timed says its last edge must have come.
3. In the chosen band the target is bracketed between the band's frequency at the hold voltage and the control window's end on the target's side. Secant steps inside that bracket find the lock voltage, where the ring runs within 0.05 % of the target.
4. The block fits of filar/fit.py run at the lock voltage: the pump's up and down currents and the PFD's reset pulse, the filter with its vctrl load (R, C1, C2, fitted from 10 kHz to 100 MHz), the edge delay of the reference and feedback paths, and the ring's total lag behind vctrl from a 40 mV step of vctrl in the ring deck, fitted once the ring has settled (from 55 ns).
5. A 48 ns run without the reference gives the filter's state at the first divider edge, from which the supply ramp's kick on the filter is read. A second such run, from the filter preset less that kick, gives the first divider edge that the main run will see, since the ring runs faster from the lower preset.
6. The main run lasts 1.6 us. It starts the reference in phase with the second start run's divider edge, with the filter preset at the lock voltage less the supply ramp's kick and the pump's bias nodes at their operating point, and steps the reference 0.2 ns ahead at its first edge after 100 ns. The reference source starts one reference buffer's delay (from the edge-delay fit of step 4) before that divider edge, so that ref_in and fb_clk start in phase.
7. The model is started from the run's state half a reference period before the stepped edge and run 400 reference periods past the run's end, so that it reaches its own final value.

The IP's supplies ramp from zero over 1 ns, because the TSPC divider has no operating point that ngspice can find with the supply already up (loop-operating-point.md). On that ramp the pump's bias takes 300 to 600 ns to settle through its bypass capacitors, and the up current is missing for the first 200 ns (loop-pump-bias-start.md). The bench therefore presets vbn, vbcn and the OTA output at their operating points, and vbp and vbcp, whose bypass capacitors return to vdd, at their operating points less vdd, since the ramp carries them up. The dump node is preset at the lock voltage. The pump's start-up still lifts vctrl to about 0.8 V within 3 ns, from where it falls back onto C1 through R over about 50 ns, and leaves the filter some millivolts high (+6.8 mV at tt, +6.1 mV at slow). Each millivolt left on C1 would add a tail of about 34 ps to the response, which decays with R·C1 (0.47 us), so the bench reads the kick from the filter's charge at the start run's first divider edge and presets vctrl and C1 that much lower.

The static codes reach the IP through two kit buffers, one tied high and one tied low, and the reference through its own. fb_clk drives the logic's counter, and in the bench an sg13g2_inv_1 stands for that flip-flop: its input is 2.87 fF against the 2.80 fF of the flip-flop's clock pin (typical liberty), with 2 transistors instead of 34. The main run uses trap with 50 time steps an output cycle.

The bench prints these figures:

| Figure | Meaning |
|---|---|
| lock_error_ps | largest phase error between ref_in and fb_clk over the last 20 reference cycles |
| power_mw | mean power of vdd and vddo over the same cycles |
| lock_tail_ps | largest distance of the model's phase error from its own final value over the same 20 cycles, the share of the step's tail that the lock figure still holds |
| agreement_pct | largest difference of the model's and the run's phase-error responses, reference edge by reference edge from the comparison's start, each less its mean over the same 20 cycles, as a share of the run's step |

It also prints the phase error over the reference edges before the step (first, lowest, highest and last), the time and the error at which the comparison starts, the fitted figures and the ngspice CPU time. The tail left must be under 5 ps at every corner, so that lock_error_ps reads the locked loop rather than the step's tail.

## Comparison with the model

The comparison starts at the stepped reference edge, the first after 100 ns. The loop is not at rest before it, and the run prints what it does there. The ring's bias has settled within about 25 ns of the ramp (loop-ring-timing.md), but the preset pump bias is only within 20 mV of its operating point from 40 ns on and within 2 mV by 300 ns. vctrl, lifted by the supply ramp, is not back on C1 either. At slow it was still 11 to 15 mV above C1 at 38 ns and 3 to 5 mV above at 47 ns, and the ring, which follows vctrl, ran up to 2 % slow between the first two divider edges. The error therefore grows to about 330 ps at the second reference edge at slow even when the first edges meet, and the loop is still pulling it in at 100 ns. The step comes after the first few edges of that pull-in, the error at each of them is printed, and the model, which starts from the run's state, carries the rest.

The model (TimeDomainLoop) takes vctrl and the C1 voltage half a reference period before the stepped edge, where the pump is idle, and starts there, so that its reference edges fall on the run's. Its divider is placed so that its first error equals the run's. The ring answers vctrl after its fitted total lag, so the model's delay line is filled from the run's own vctrl before the start, and the placement is corrected for the ring's motion before the first feedback edge. The ring's curve f(vctrl) in the chosen band comes from the bench's own ring runs, the hold point, the window's end and the secant points. The pump, filter, edge delay and the ring's lag come from the block fits of step 4. The model's PFD sets each flip-flop at its own edge and clears both one reset pulse after the later edge (model-pfd-reset.md).

Lock is judged over the run's last 20 reference cycles, which must lie where the step has settled. The step's tail decays with the filter's R·C1 (0.57 us at slow), so the model is run 400 reference periods past the run's end, and its mean over its own last 20 cycles, which must agree within 0.5 ps, is its final value. lock_tail_ps is the model's largest distance from that value over the judged cycles. The final value of each response in the agreement is its mean over the same judged cycles, and the step is the run's first error less the run's final value, which must be at least 100 ps.

## Results

The bench with the step at 40 ns (commit 3ae4261) ran as `signoff sim signoff/filar_twin.toml loop --corner CORNER` at slow and fast on 2026-12-24, on the schematic, the two side by side with other designers' runs on the machine. It was not run at tt. Its reference source started at the start run's divider edge, and the step met the loop before it had settled:

| Figure | slow | fast |
|---|---|---|
| Band chosen, lock voltage (V) | 2, 0.5656 | 4, 0.5541 |
| Fitted ring lag behind vctrl (ns) | 4.64 | 2.14 |
| First divider edge, start run (ns) | 27.765 | 38.985 |
| Supply ramp's kick on the filter (mV) | +6.26 | +7.75 |
| Error at the first reference edge, the only one before the step (ps) | −195 | −206 |
| Error at the stepped edge and the three after it (ps) | 424, 329, 173, 62 | 85, 82, 69, 62 |
| lock_error_ps | 28.60 | 34.75 |
| lock_tail_ps (must be under 5) | 7.69 | not printed |
| agreement_pct (limit 20) | 22.84 | none, the step less the final value was 50.7 ps |
| power_mw | 3.763 | 4.630 |
| Run's own error from 300 ns, fitted | −49.2 ps·exp(−(t − 300 ns)/520 ns) − 19.72 ps | 11.5 ps·exp(−(t − 300 ns)/388 ns) + 33.56 ps |
| Tail of that fit in the last 20 cycles (ps) | 8.60 | 1.08 |
| ngspice CPU time, one thread (s) | 3644 | about 3830 |

The first reference edge reached ref_in 195 ps (slow) and 206 ps (fast) after the divider's edge. The source's half edge and the kit buffer account for 144 ps of it at slow, and the divider's edge came 50 ps earlier in the main run than in the start run, because the filter was preset lower by the kick. vctrl was still above C1 from the supply ramp (15 mV at 38 ns at slow), so the ring ran slow and the error at the stepped edge read 424 ps at slow instead of the 200 ps step, and only 85 ps at fast. At fast the run's error then settles onto a static offset of about 34 ps, which is the lock figure there, and its tail is about 1 ps. At slow the tail in the judged window is 7.69 ps by the model and 8.60 ps by the fit to the run itself, so the two agree, and the window still reads about 9 ps of the step's tail. Those two fits are least-squares fits of an exponential and a constant to the run's errors from 300 ns on, made by a script from the run's loop.dat. The fast run stopped with an error in the comparison, so it printed no tail, agreement or CPU time, and its CPU time is that of the signoff command (3839 s) less about 15 s of Python, as at slow.

CPU time at slow: 703 s for the hold point and the ring runs, 184 s for the block fits, 73 s for the start run and 2684 s for the 1.6 us main run (1.68 s a simulated nanosecond). At fast: 690, 220 and 88 s before the main run. The same ring runs took 213 to 297 s on 2026-12-22 (loop-bench-cost.md) and the main run 0.70 s a nanosecond, so the ring runs, the start run and the main run each took 2 to 3.3 times the CPU time of those records. The bench took over 30 minutes a corner on this day's machine. At the earlier rates it would take about 1500 s, which no run has shown.

The bench on commit 85c78d7 starts the reference source one reference buffer's delay before the divider's edge, takes that edge from the second start run, and steps at 100 ns. It has not been run whole at any corner, so its lock figure, tail, agreement and CPU time are not known. A probe script ran its hold point, both start runs and the first 200 ns of its main deck with the bands, lock voltages and fits of the two runs above, at slow and fast on 2026-12-24:

| Figure | slow | fast |
|---|---|---|
| First divider edge, first and second start run (ns) | 27.765, 27.718 | 38.985, 38.869 |
| Filter left from the lock voltage after the second start run (mV) | +0.06 | +0.09 |
| Fitted reference buffer delay (ps) | 148 | 75 |
| Error at the reference edges before the step (ps) | −1, 365, 265, 125 | −16, 8, 26, 37 |
| Error at the stepped edge and the three after it (ps) | 231, 129, 47, −9 | 243, 172, 112, 81 |
| vctrl less C1 at 38, 47 and 95 ns (mV) | +9.6, +2.9, −7.5 | −0.2, +1.6, +0.1 |

The first edges now meet within 16 ps. At fast the loop then drifts towards its static offset of about 34 ps, so the step meets a loop close to rest. At slow the ring, slowed by vctrl above C1 after the supply ramp, leaves 365 ps at the second reference edge, and the loop is still pulling that in when the step comes. That disturbance is larger than the step, and its tail adds to the step's, so at slow the tail left in the judged window may still exceed 5 ps.

## Earlier runs

The loop bench as `signoff run signoff/filar_twin.toml` ran it in `bash .ci/run` on a fresh clone of commit f39eb65 with an empty HOME (2026-12-23), on the schematic, with the other benches sharing the machine's 8 cores. The model's figures come from the bench's own fit at the lock voltage.

| Figure | tt | slow | fast |
|---|---|---|---|
| Divide ratio | 11 | 11 | 9 |
| Hold voltage (V) | 0.532 | 0.507 | 0.558 |
| Bands timed by the search, at the hold voltage | 1, 2, 4 | 2, 3, 4 | 4, 5, 6 |
| Band chosen | 2 | 2 | 4 |
| Lock voltage (V) | 0.5285 | 0.5622 | 0.5811 |
| Fitted up / down current (uA) | 19.07 / 18.79 | 16.19 / 15.71 | 22.50 / 22.09 |
| Fitted R (kOhm), C1 (pF), C2 (pF) | 31.79, 15.05, 0.305 | 34.47, 16.56, 0.367 | 28.51, 13.53, 0.284 |
| Fitted edge delay, reset pulse (ps) | 1178, 426 | 1593, 609 | 1433, 306 |
| Supply ramp's kick on the filter (mV) | +7.40 | +6.28 | +7.42 |
| Comparison start: reference edge (ns), error (ps) | 40.72, 628 | 48.50, 862 | 37.49, 820 |
| lock_error_ps | 9.78 | 44.09 | 31.76 |
| power_mw | 4.299 | 3.760 | 4.588 |
| agreement_pct (limit 20) | 28.73 | 27.98 | 45.36 |
| ngspice CPU time, one thread (s) | 1060 | 995 | 1102 |

CPU time at tt: 168 s for the hold point and the ring runs, 36 s for the block fits, 38 s for the start run and 818 s for the 1.2 us main run.

The runs after the model's PFD fix and the step at 200 ns, `signoff sim signoff/filar_twin.toml loop --corner CORNER` on 2026-12-23, on the schematic, three at a time with other designers' runs on the machine:

| Figure | tt | slow | fast |
|---|---|---|---|
| Commit | 4952f4d | 17320b0 | 4952f4d |
| Fitted ring dead time (ns), pole (MHz) | 2.88, 445 | 3.39, 125 | 2.14, 5259 |
| First divider edge (ns) | 21.61 | 29.36 | 38.40 |
| Stepped reference edge (ns), error there (ps) | 200.72, 1017 | 208.50, 948 | 217.49, 1058 |
| lock_error_ps | 13.44 | 57.79 | 25.74 |
| power_mw | 4.299 | 3.760 | 4.588 |
| agreement_pct (limit 20) | 2.57 | 6.73 | 6.29 |
| ngspice CPU time, one thread (s) | 1208 | 1046 | 1253 |

CPU time at tt: 220 s for the hold point and the ring runs, 87 s for the block fits with the vctrl step, 49 s for the start run and 852 s for the main run. The same parts of the CI run above took 168, 36, 38 and 818 s, so the ring runs, which are unchanged, took 31 % more CPU time on the shared machine that day.

Commit b268d0e shortened the vctrl step run from 64 to 55 ns and the start run from 61 to 49 ns. At fast it read the same lock error and power, 6.30 % of agreement, a dead time of 2.13 ns with a pole of 2751 MHz, and 1214 s of CPU time (`signoff sim signoff/filar_twin.toml loop --corner fast`, 2026-12-23, with two other runs of this bench's kind and other designers' runs on the machine). The block fits took 88 s there against 73 s in the longer run, so the machine's load, not the decks, set most of the difference, and the 20 minutes are not shown to hold at fast on this day's machine.

## Moving the loop to transistors

The behavioural stand-ins (bench/behavioural/) close the loop first. `make swaps` reruns the behavioural loop with the blocks moved to transistors one at a time, each run starting the reference 1 ns ahead of the first divider edge that a short run without it gives. The XSPICE bridges of the behavioural pfd and div need a 2 ps step, so the step relaxes to 18 ps once both are transistors.

| Blocks on transistors | Lock error, last 20 cycles | ngspice CPU |
|---|---|---|
| none | 11.30 ps | 436 s |
| pfd | 323.13 ps, still settling | 1053 s |
| pfd, div | 9.12 ps | 815 s |
| pfd, div, cp | 11.62 ps | 1146 s |
| pfd, div, cp, lpf | 11.58 ps | 1158 s |
| pfd, div, cp, lpf, drv, dcd | 8.21 ps | 982 s |
| every block, first buffers (loop bench) | 9.78 ps | 1105 s |

The swap runs are the six runs that `make swaps CORNER=tt` makes (`python -m filar.swap BLOCKS --corner tt`), run three at a time on commit 6853909 on 2026-12-22, with other designers' runs on the machine. The last row is the loop bench at tt in the README's CI run on commit 7516b7d. The ring stays behavioural in every swap run, so the reworked ring bias enters only the last row. The steering pump of cp-net-charge.md removed the static offset near 87 ps that the first pump left in these runs, and with the pump on transistors the error now settles at 6 to 9 ps on average over the last 20 cycles. Each run took 1.3 to 1.7 times the ngspice CPU of the first pump's runs. The machine's load may account for part of that, and the rest has not been traced.

The run with only the pfd on transistors starts with up and dn preset low (loop-operating-point.md). It meets 9.1 ns of error in its second cycle and has pulled in to 137 ps by 1.5 us, so it reads 323 ps over the last 20 cycles, as it did on the first pump. The cause, which lies between the transistor PFD and the behavioural divider's output, was not investigated further, since the next step, with the divider on transistors too, locks at 9.1 ps.
