# Closed loop

The loop bench (filar/loop.py, bench loop of signoff/filar_twin.toml, `make sim` at tt) runs the whole FILAR-TWIN deck on transistors at one corner and compares its response to a phase step with the time-domain model of filar/model.py. It runs these steps:

1. One operating point gives the pump's hold voltage and the voltages of its bias nodes.
2. The band search is replayed at the hold voltage. The binary search keeps a bit while the ring is too fast, and then the last band still too fast and the next slower one are compared over 64 reference cycles. The ring, with its buffers, doubler, divider and driver, is timed only in the bands that the search visits, three to five of the eight. A higher band is never faster than a lower one, so a band's run ends where the nearest slower band already timed says its last edge must have come.
3. In the chosen band the target is bracketed between the band's frequency at the hold voltage and the control window's end on the target's side. Secant steps inside that bracket find the lock voltage, where the ring runs within 0.05 % of the target.
4. The block fits of filar/fit.py run at the lock voltage: the pump's up and down currents and the PFD's reset pulse, the filter with its vctrl load (R, C1, C2, fitted from 10 kHz to 100 MHz), and the edge delay of the reference and feedback paths.
5. A 61 ns run without the reference gives the first divider edge and the filter's state there.
6. The main run lasts 1.2 us. It starts the reference 1 ns ahead of that divider edge, with the filter preset at the lock voltage less the supply ramp's kick and the pump's bias nodes at their operating point.
7. The model is started from the run's state at the first reference edge after 30 ns and stepped to the run's end.

The IP's supplies ramp from zero over 1 ns, because the TSPC divider has no operating point that ngspice can find with the supply already up (loop-operating-point.md). On that ramp the pump's bias takes 300 to 600 ns to settle through its bypass capacitors, and the up current is missing for the first 200 ns (loop-pump-bias-start.md). The bench therefore presets vbn, vbcn and the OTA output at their operating points, and vbp and vbcp, whose bypass capacitors return to vdd, at their operating points less vdd, since the ramp carries them up. The dump node is preset at the lock voltage. The pump's start-up still lifts vctrl to about 0.7 V for a few nanoseconds and leaves the filter some millivolts high (+6.8 mV at tt, +6.1 mV at slow). Each millivolt left on C1 would add a tail of about 34 ps to the response, which decays with R·C1 (0.47 us), so the bench reads the kick from the filter's charge at the start run's first divider edge and presets vctrl and C1 that much lower.

The static codes reach the IP through two kit buffers, one tied high and one tied low, and the reference through its own. fb_clk drives the logic's counter, and in the bench an sg13g2_inv_1 stands for that flip-flop: its input is 2.87 fF against the 2.80 fF of the flip-flop's clock pin (typical liberty), with 2 transistors instead of 34. The main run uses trap with 50 time steps an output cycle.

The bench prints these figures:

| Figure | Meaning |
|---|---|
| lock_error_ps | largest phase error between ref_in and fb_clk over the last 20 reference cycles |
| power_mw | mean power of vdd and vddo over the same cycles |
| agreement_pct | largest difference of the model's and the run's phase-error responses, reference edge by reference edge from the comparison's start, each less its final value, over the run's step |

It also prints the time and the error at which the comparison starts, the fitted figures and the ngspice CPU time.

## Comparison with the model

The comparison starts at the first reference edge after 30 ns. By then the ring's bias has settled (it settles within about 25 ns of the ramp, loop-ring-timing.md) and so has the preset pump bias (within 20 mV from 40 ns on). The preset step is then one reference period old. The first reference edge led by 0.82 ns at tt and 0.79 ns at slow (the kick correction moves the first divider edge a little), and at the comparison's start the error is 0.54 ns at tt and 0.90 ns at slow. A later start would compare a step that the loop has already mostly removed, and an earlier one a ring whose bias is still settling.

The model (TimeDomainLoop) takes the run's phase error at that edge and vctrl and the C1 voltage half a reference period before it, where the pump is idle. It is started one reference period before the edge, so that its reference edges fall on the run's, and its divider is placed so that its first error equals the run's. The placement is corrected for the pump pulse that precedes the first feedback edge, which speeds the ring up (about 24 ps of a 1 ns error with the tt figures). The ring's curve f(vctrl) in the chosen band comes from the bench's own ring runs, the hold point, the window's end and the secant points. The pump, filter and edge delay come from the block fits of step 4. The final value of each response is its mean over the last 20 reference cycles, and the step is the run's first error less the run's final value.

## Results

The loop bench as `signoff sim signoff/filar_twin.toml loop --corner CORNER` ran it on 2026-12-22, with the circuits of main at commit 2f1a882, on the schematic: tt and slow on commit f9183fe, whose start run lasted 36 ns, and fast on commit 4094290, which gives the start run its 60 ns again because at fast the divider gave no edge within 36 ns. At tt and slow the longer start run adds about 25 s. Other designers' runs shared the machine. The model's figures come from the bench's own fit at the lock voltage.

| Figure | tt | slow | fast |
|---|---|---|---|
| Divide ratio | 11 | 11 | 9 |
| Hold voltage (V) | 0.532 | 0.507 | 0.558 |
| Bands timed by the search, at the hold voltage | 0, 1, 2, 4 | 2, 3, 4 | 2, 3, 4 |
| Band chosen | 1 | 2 | 2 |
| Lock voltage (V) | 0.4554 | 0.5180 | 0.5936 |
| Fitted up / down current (uA) | 19.01 / 18.82 | 16.15 / 15.73 | 22.51 / 22.08 |
| Fitted R (kOhm), C1 (pF), C2 (pF) | 31.51, 15.04, 0.296 | 34.58, 16.56, 0.353 | 28.32, 13.54, 0.280 |
| Fitted edge delay, reset pulse (ps) | 1242, 426 | 1636, 609 | 1489, 306 |
| Supply ramp's kick on the filter (mV) | +6.79 | +6.09 | +6.53 |
| Comparison start: reference edge (ns), error (ps) | 38.04, 535 | 46.90, 900 | 35.18, 794 |
| lock_error_ps | 12.42 | 65.83 | 0.5936ERR |
| power_mw | 3.754 | 3.393 | 3.770 |
| agreement_pct (limit 20) | 24.20 | 25.39 | 43.53 |
| ngspice CPU time, one thread (s) | 1153 | 1133 | 1208 |

CPU time at tt: 239 s for the hold point and seven ring runs, 43 s for the block fits, 26 s for the start run and 845 s for the 1.2 us main run.

The agreement row is missed at every corner. At fast the first divider edge comes at 36.1 ns, so the comparison starts at the very first reference edge, and the figure is worst there. Why it is worst at fast has not been studied. The transistors pull the error in faster than the model in the first reference periods, about 1.4 times faster at tt and 1.5 times at slow, and then both undershoot and meet within a few picoseconds in the tail (attempts.md). The model is run from the product of the block fits, Icp·R·Kvco, and matches it. What the transistor loop adds to that product has not been found yet.

`make acquisition CORNER=CORNER` releases vc_hold in band 3, the band that at slow and divide-by-11 only just reaches 550 MHz at the low end of the window (564.5 MHz at 0.3 V in the tuning run at slow, where band 4 reaches 511.7 MHz). It holds vctrl at the pump's hold voltage while the reference runs, so the PFD walks into the state that the ring's error calls for, and it releases vc_hold 0.2 ns after the reference edge that starts the longest up pulse. Each corner runs at its own divide ratio. The runs below were made on the schematic at commit 6853909 on 2026-12-22. The release runs print no CPU time. The ring's frequencies come from fb_clk's period times the ratio.

| Figure | tt | slow | fast |
|---|---|---|---|
| Divide ratio, target (MHz) | 11, 550 | 11, 550 | 9, 450 |
| Hold voltage (V) | 0.532 | 0.507 | 0.558 |
| Band 3 at the hold voltage (MHz) | 490.0 | 505.4 | 499.0 |
| Longest up pulse (ns), release (ns) | 21.25, 360.57 | 19.55, 380.71 | 0.31, 240.47 |
| Lowest vctrl after the release at tt and slow, highest at fast (V) | 0.078 | 0.084 | 1.038 |
| Ring's fastest after the release at tt and slow, slowest at fast (MHz) | 642.3 | 611.9 | 422.7 |
| vctrl at the run's end, 1.5 us after the release (V) | 0.363 | 0.361 | 0.720 |
| Phase error, first and last of the last 20 reference cycles (ps) | 366, 164 | 457, 230 | -48, 11 |
| lock_error_ps | 366.07 | 456.65 | 48.46 |
| power_mw | 4.489 | 3.938 | 4.399 |

At tt and slow the ring is slow under hold, and the release comes with a 20 ns up pulse. The pump pulls vctrl down to about 0.08 V, the ring overshoots the target by 11 to 17 %, fb_clk's period comes back to 19.99 ns, and vctrl settles towards the lock voltage near 0.35 V. The loop does not latch. Its phase error is still falling at the run's end, with a time constant of 0.47 us at tt and 0.55 us at slow over the last 20 cycles, close to R·C1 (0.47 and 0.57 us in the loop bench's fits) as C1 gives up its charge from the hold voltage. At fast and divide-by-9, band 3 runs 11 % fast under hold, so the PFD walks into its down state and the longest up pulse is the reset pulse. After the release vctrl rises to 1.04 V, 0.18 V past the window's top, the ring falls to 423 MHz, and the loop settles at 0.72 V within 48 ps. Behind the ring's fastest, band 0 with vctrl at ground (950.4, 908.8 and 945.3 MHz at tt, slow and fast), the divider counted exactly 9, 10 and 11 at every corner in bench/acquisition.spice, the target's first step.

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
