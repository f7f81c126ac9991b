# Closed loop

The loop bench (filar/loop.py, bench loop of signoff/filar_twin.toml, `make sim` at tt) closes the FILAR-TWIN loop at one corner in the two runs that the specification allows where the whole transistor loop, run until its phase step has settled, would take over 30 minutes a corner. On this machine each such run took 3167 to 3488 s of one-thread CPU (`signoff sim signoff/filar_twin.toml loop --corner CORNER` on commit d6c9cc5, 2026-12-24). The two runs are these:

- The settling run has the PFD, the pump and the filter on transistors, and the ring with its divider as a behavioural stand-in fitted at the corner. It starts from the preset codes and the lock voltage, takes a 1 ns phase step and runs for 3.5 us, until the step has settled. Lock and the model's agreement are judged on it.
- The ten-cycle run has every block on transistors, as at the top level, and runs ten reference cycles from lock. It shows that the divider counts the ring's cycles correctly and that the loop corrects a phase step with the right sign. Power is taken from it.

The bench runs these steps:

1. One operating point gives the pump's hold voltage and the voltages of its bias nodes.
2. One paused ring run replays the band search at the hold voltage and then finds the lock voltage. The binary search keeps a bit while the ring is too fast, and then the last band still too fast and the next slower one are compared over 64 reference cycles. The ring, with its buffers, doubler, the divider's input stage and driver, is timed only in the bands that the search visits. In the chosen band the target is bracketed between the band's frequency at the hold voltage and the control window's end on the target's side, and secant steps inside that bracket find the lock voltage, where the ring runs within 0.05 % of the target.
3. The block fits of filar/fit.py run at the lock voltage: the pump's up and down currents and the PFD's reset pulse, the filter with its vctrl load (R, C1, C2, fitted from 10 kHz to 100 MHz), the same filter without the ring's bias (the difference in C2 is the bias's load on vctrl), the edge delays of the reference and feedback paths, and the ring's lag behind vctrl from a 40 mV step of vctrl in the ring deck.
4. The settling run.
5. A 49 ns run of the whole deck without the reference gives the first divider edge and the filter's state there.
6. The ten-cycle run.

The IP's supplies ramp from zero over 1 ns, because the TSPC divider has no operating point that ngspice can find with the supply already up (loop-operating-point.md). On that ramp the pump's bias takes 300 to 600 ns to settle through its bypass capacitors, and the up current is missing for the first 200 ns (loop-pump-bias-start.md). Both runs therefore preset vbn, vbcn and the OTA output at their operating points, and vbp and vbcp, whose bypass capacitors return to vdd, at their operating points less vdd, since the ramp carries them up. The dump node is preset at the lock voltage. The pump's start-up still lifts vctrl to about 0.7 V for a few nanoseconds and leaves the filter some millivolts high. Each millivolt left on C1 would add a tail of about 34 ps to the response, which decays with R·C1, so the ten-cycle run reads the kick from the filter's charge at the start run's first divider edge and presets vctrl and C1 that much lower.

The static codes reach the IP through two kit buffers, one tied high and one tied low, and the reference through its own. In the ten-cycle run fb_clk drives the logic's counter, for which an sg13g2_inv_1 stands: its input is 2.87 fF against the 2.80 fF of the flip-flop's clock pin (typical liberty), with 2 transistors instead of 34.

## Settling run

The stand-in is bench/behavioural/ringdiv.spice. It integrates the divided ring's phase in reference cycles from the ring's curve f(vctrl), and its fb output rises where that phase crosses a whole cycle and stays high for five ring cycles, as the divider does. Its parameters are entered by the bench from the corner's own fits:

| Parameter | Meaning | Source |
|---|---|---|
| v1 to v8, f1 to f8 | the ring's curve in the chosen band, as eight points | the ring run's points in the band (hold voltage, window end, secant points), each end extended 0.5 V along its end slope, as the model extends it |
| ndiv | divide ratio | the corner |
| lag | delay from vctrl to the ring's frequency | the ring's total lag from the vctrl step plus the divider's and the AND's edge delays |
| cin | capacitance on vctrl | C2 with the ring's bias less C2 without it |
| width | tanh width of fb's edge, for 150 ps from 10 to 90 % | fixed |

The lag is a matched lossless line inside the stand-in. The divider's own delay is carried in it, since a delay in the feedback path acts on the loop as one in front of the ring. The reference buffer and the PFD are transistors in this run, so their delays are not added. Nothing ideal sits between the transistor blocks, which see the stand-in only at vctrl and fb_clk, with the top level's wire loads on up, dn, vctrl, fb_clk and ref_in.

The stand-in's phase is preset so that its first divider edge comes at 16 ns, after the supply ramp's kick, and the reference source starts one fitted reference-buffer delay earlier so that ref_in meets it. An earlier divider edge, with no reference edge to clear it, would hold dn on for a whole period. The reference steps 1 ns ahead at its first edge after 200 ns, and the run lasts 3.5 us. It integrates with gear at a step of at most 100 ps (loop-settling-run-integration.md).

lock_error_ps is the largest phase error over the last 20 reference cycles of the settling run, 2.9 us after the step. The model (TimeDomainLoop) is started from the run's state half a reference period before the stepped edge and runs 400 reference periods past the run's end to its own final value. lock_tail_ps is the model's largest distance from that final value over the judged cycles, which is the part of the step's tail left in them, and it must be under 5 ps. agreement_pct is the largest difference of the run's and the model's phase-error responses, reference edge by reference edge from the stepped edge, each less its mean over the judged cycles, as a share of the run's step. The bench fails when the tail left is 5 ps or more.

## Ten-cycle run

The ten-cycle run is the whole deck on transistors in the chosen band, with the filter preset at the lock voltage less the supply ramp's kick. The reference source starts at the start run's first divider edge and leads by 1 ns from its fifth edge on. The run lasts ten reference periods from that edge and uses trap with 50 time steps an output cycle. It saves clk1x, the ring-rate clock that drives the divider.

- Count. The rising edges of clk1x between successive rising edges of fb_clk must number exactly the divide ratio in every divider cycle. divide_ratio_seen is the ring's phase, interpolated between clk1x edges, over the divider's cycles, on average.
- Correction. The ring's frequency over the reference cycle from the stepped edge must be higher than over the cycle before it, since fb must catch up with an early reference. The ring slows as vctrl rises, so vctrl's mean over that cycle must be lower, which shows that the pump's up pulse discharges it. The phase error at the last reference edge must be smaller than at the stepped edge. ring_correction_pct and vctrl_correction_mv are the two changes.
- power_mw is the mean power of vdd and vddo over the last eight whole reference periods of the run.

The bench prints an 'error:' line and exits non-zero when a count or a sign is wrong.

With --from-hold or --release (`make acquisition`) the bench still runs the whole deck on transistors alone, from the hold voltage, and makes no comparison with the model.

## Figures

Each figure names its run in the bench's output as well.

| Figure | Run | Meaning |
|---|---|---|
| lock_error_ps | settling run | largest phase error between ref_in and fb_clk over the last 20 reference cycles |
| lock_tail_ps | settling run, model | the step's tail that the model leaves in those cycles |
| agreement_pct | settling run, model | largest difference of the model's and the run's phase-step responses over the step |
| divide_ratio_seen | ten-cycle run | ring cycles in a divider cycle, on average |
| ring_correction_pct | ten-cycle run | change of the ring's frequency over the cycle after the step |
| vctrl_correction_mv | ten-cycle run | change of vctrl's mean over the cycle after the step |
| power_mw | ten-cycle run | mean power of vdd and vddo over eight whole reference cycles |
| ngspice_cpu_s | whole bench | one-thread ngspice CPU time of every run of the bench |

The bench also prints the fitted figures, the stand-in's parameters, the phase errors of the ten-cycle run and the CPU time after each part.

## Comparison with the model

The model takes vctrl and the C1 voltage half a reference period before the stepped edge, where the pump is idle, and starts there, so that its reference edges fall on the run's. Its divider is placed so that its first error equals the run's, corrected for the ring's motion before the first feedback edge. The ring answers vctrl one fitted lag late, so the model's delay line is filled from the run's own vctrl before the start. The lag is one pure delay, the time at which the ring's phase lines before the step and from 10 ns after it meet, because a step cannot tell a dead time from a pole while their sum is stable. Most of the lag, and a wrong-way start of the ring after the step, come from the control follower of the vco's bias (ring-lag-trace.md). The model's PFD sets each flip-flop at its own edge and clears both one reset pulse after the later edge (model-pfd-reset.md).

The stand-in carries the same ring curve and lag as the model, so the comparison now tests the model's PFD, pump and filter against transistors, and the ring's part of the model is tested by the block fits alone. Before the step the loop is not at rest. The stand-in's first divider edge meets the first reference edge 0.8 to 1.2 ns late, after the supply ramp's kick, and the loop pulls that in before the step. The model starts from the run's state, so it carries that motion too.

## Results

The bench ran as `signoff sim signoff/filar_twin.toml loop --corner CORNER` on commit d7864d9 (2026-12-25), on the schematic, the three corners side by side on one thread each, with other designers' runs on the machine. Every row of the bench was met at every corner.

| Figure | tt | slow | fast |
|---|---|---|---|
| Divide ratio | 11 | 11 | 9 |
| Hold voltage (V) | 0.532 | 0.507 | 0.558 |
| Band chosen, lock voltage (V) | 2, 0.5357 | 2, 0.5656 | 4, 0.5540 |
| Fitted up / down current (uA) | 19.08 / 18.79 | 16.20 / 15.71 | 22.48 / 22.10 |
| Fitted R (kOhm), C1 (pF), C2 (pF) | 31.79, 15.05, 0.305 | 34.47, 16.56, 0.367 | 28.51, 13.53, 0.284 |
| Stand-in lag (ns): ring, divider and AND | 4.118: 3.290, 0.828 | 5.741: 4.642, 1.099 | 3.322: 2.138, 1.184 |
| Ring bias's load on vctrl (fF) | 23.4 | 35.8 | 19.5 |
| Settling run: error at the stepped edge (ps) | 1017 | 976 | 1016 |
| Settling run: lock_error_ps (at most 100) | 11.52 | 5.49 | 13.71 |
| Settling run: lock_tail_ps (under 5) | 0.15 | 0.53 | 0.03 |
| Settling run: agreement_pct (at most 20) | 1.53 | 4.29 | 1.80 |
| Ten-cycle run: supply ramp's kick on the filter (mV) | +7.33 | +6.26 | +7.70 |
| Ten-cycle run: first divider edge (ns) | 21.90 | 27.77 | 38.99 |
| Ten-cycle run: ring cycles in each of the ten divider cycles | 11 | 11 | 9 |
| Ten-cycle run: divide_ratio_seen | 11.0003 | 11.0007 | 9.0000 |
| Ten-cycle run: ring before and after the stepped edge (MHz) | 550.20, 560.11 | 552.02, 558.01 | 449.27, 458.75 |
| Ten-cycle run: ring_correction_pct | +1.801 | +1.086 | +2.110 |
| Ten-cycle run: vctrl_correction_mv | −26.92 | −21.57 | −31.49 |
| Ten-cycle run: error at the stepped edge and at the last edge (ps) | 1013, −40 | 1018, −65 | 1035, 44 |
| Ten-cycle run: power_mw | 4.330 | 3.794 | 4.657 |
| CPU: hold point and paused ring run (s) | 471 | 492 | 509 |
| CPU: block fits (s) | 202 | 186 | 204 |
| CPU: settling run (s) | 195 | 193 | 209 |
| CPU: start run and ten-cycle run (s) | 471 | 436 | 498 |
| ngspice_cpu_s, whole bench | 1339 | 1307 | 1421 |

In the ten-cycle runs the phase error before the step stays within −206 to 224 ps of zero, and the 1 ns step is pulled in to under 70 ps within six reference cycles at every corner. The settling runs judge lock 2.9 us after the step, where the model leaves under 1 ps of tail.

In CI on commit 67d64a3 (`bash .ci/run` on a fresh clone, 2026-12-25), where the ring runs carry the divider's input stage in place of the whole divider, the bench printed lock_error_ps 0.22, 21.73 and 16.65, lock_tail_ps 0.15, 0.54 and 0.03, agreement_pct 1.33, 3.96 and 1.83 at tt, slow and fast, the same ten-cycle figures to their digits but ring_correction_pct 2.113 and vctrl_correction_mv −31.53 at fast, and 1194, 1148 and 1252 s of CPU. The ring's fitted curve moved by under 0.02 %, yet the lock error moved by up to 16 ps, which is the settling run's resolution at its 100 ps step (the note Settling run: integration of the stand-in's divider edge). The lock row's 100 ps leaves room for it, but the figure should be read to about 20 ps.

The bench stays within 30 minutes a corner but above the 20 minutes (1200 s) that an extracted vco would need room under. Earlier the same day, on the parent of commit d338553, the band search and the lock voltage at tt took 562 s as six ring runs of their own, against 471 s in the paused run here. The ring runs and block fits before the loop are now half of the bench's CPU time.


## The single transistor run

Until commit d338553 the bench ran the whole deck on transistors for 1.2 us, with the reference stepped 1 ns ahead at about 200 ns, and judged every figure on that run. Its 20 judged cycles lay 0.6 to 1.0 us after the step, where the step's tail (R·C1, 568 ns at slow) still made up most of the error (68 of 77 ps at slow in CI on 5642c3e, loop-settled-window.md). A longer run took over an hour a corner. Its results follow.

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
