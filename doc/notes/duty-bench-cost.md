# The duty bench's cost a sample

A duty sample runs one ngspice process at a time: the pump's hold voltage (an .op), the band run, the detector's threshold runs and the chain run in the chosen band. Every transient of the chain is held at its largest step, 1/50 of an output period, the whole way (slow sample 2's chain run on commit cad2644 took 13,468 points in 242 ns, 18.0 ps apart in every phase), and ngspice spends 91 % of its time loading the 528 transistors' models, about 3.4 Newton iterations a point. The cost of a run is therefore its simulated time, and it can only be cut by simulating less or by taking fewer points.

The bench now costs about a fifth less a sample. Half was aimed at and not reached: each further cut that was tried moved a figure by more than its resolution, and the last section gives those runs.

## What changed

| Phase | Before (commit cad2644) | Now |
|---|---|---|
| Detector threshold | one 30 ns run calibrates the clock buffer's shift of the average at 50 % set duty, five 212 ns runs bisect | a second 30 ns run reads the shift at the bracket's middle, each run presets the filters from the shift read at the nearest set duty so far, and the five runs end at 92 ns |
| Chain run, lock voltage | two levels 0.08 V apart, the first timed from 55 ns, the second after a 10 ns settle, then 10 ns at the lock voltage before the trim steps | one level at the bracket's middle timed from 45 ns, then 10 ns at the voltage that its frequency and the relative gain of 0.6 a volt give |
| Chain run, chosen code | 2.5 ns after the code changes | vctrl is corrected from the output's frequency over the trim steps when that lies over 0.05 % off, and the run at the chosen code then starts 10 ns after the change |

The band run, the trim steps (7.5 ns a code, timed over the last 5 ns) and the run at the chosen code (24 cycles) are unchanged.

## Settling relied on

The clock buffer's shift of the average changes with the set duty: at slow sample 2 it is −2.651 % at 50 % and −2.380 % at 53.05 %. With the filters preset from the 50 % figure, the filter output of slow sample 2 at a set duty of 53.051 % still moved by 0.008 % of vddo in the last 20 ns before the old 200 ns strobe (table, first column), so the old threshold runs were not settled at slow. Preset from the shift read nearby (53.001 %), it held within 0.002 % from 20 to 200 ns (second column). At tt sample 1 the two presets differ by only 0.03 %, and the filter moved by 0.004 % from 100 to 200 ns.

| Time (ns) | avg − ref, preset from 50 % (% of vddo) | avg − ref, preset from 53.05 % (% of vddo) |
|---|---|---|
| 20 | −0.0754 | 0.1077 |
| 60 | 0.0038 | 0.1071 |
| 100 | 0.0612 | 0.1078 |
| 160 | 0.1111 | 0.1085 |
| 200 | 0.1300 | 0.1087 |

In the chain run the ring held within 0.01 % from 39 to 47 ns (slow sample 2, band 2, at the lock voltage from power-up), and at tt sample 1 band 0 moved by 0.06 % from 39 to 44 ns and by up to 0.03 % after that, which is why the first level is timed from 45 ns and not from 40. The trim steps started 40 ns after power-up at the lock voltage read within 0.026 % of duty of those of commit cad2644, which started at 95 ns, and the run at the chosen code gave the same figures within 0.001 % and 0.01 ps. The same trim steps at 1.2 % below the target (the bracket's middle at slow sample 2) moved the cycles by up to 0.09 %, so the trim must run near the lock voltage, and the step from one level with the relative gain lands within about 0.15 % of it.

## Agreement

Old: `signoff sim signoff/filar_twin.toml duty --corner tt --samples 2 -j 2` on commit cad2644, and slow sample 2 with the header and netlist that `signoff sim signoff/filar_twin.toml duty --corner slow --samples 2` writes for it (`python -m filar.duty` with the SIGNOFF_ settings that signoff gives a sample, seed 2). New: `python -m filar.duty` with the same headers and netlists, the three samples side by side, on commit 34ea653. All runs on 2026-12-25 on this machine, shared with other runs, one thread each. The even and odd cycles are paired by value, since the run at the chosen code can label them the other way round (see below).

| Sample | Figure | Old | New | New − old |
|---|---|---|---|---|
| tt 1 | threshold_pct | 50.1912 | 50.1913 | +0.0001 |
| tt 1 | bands at the hold voltage (MHz) | 784.6, 686.3, 612.6, 543.5, 510.0 | 784.6, 686.3, 612.6, 543.5, 510.0 | 0.000 % at most |
| tt 1 | lock voltage (V) | 0.517 | 0.517 |  |
| tt 1 | trim_code | 9 | 9 |  |
| tt 1 | code table, largest difference (% of duty) |  |  | 0.042 |
| tt 1 | duty_pct (%) | 48.1441 / 51.6426 | 48.1239 / 51.6544 | -0.0202 / +0.0118 |
| tt 1 | period_step_ps | 63.46 | 63.78 | +0.32 |
| tt 1 | trim_step_max_pct | 0.5126 | 0.5252 | +0.0127 |
| tt 1 | trim_room_up_pct | 2.947 | 2.957 | +0.010 |
| tt 1 | trim_room_down_pct | 4.427 | 4.421 | -0.006 |
| tt 1 | output_mhz | 1099.66 | 1099.52 | -0.14 |
| tt 1 | cpu_s (s) | 650 | 498 | 77 % of old |
| tt 2 | threshold_pct | 50.5427 | 50.5428 | +0.0001 |
| tt 2 | bands at the hold voltage (MHz) | 692.5, 607.7, 540.9, 483.1, 448.3 | 692.5, 607.7, 540.9, 483.1, 448.3 | 0.000 % at most |
| tt 2 | lock voltage (V) | 0.493 | 0.492 |  |
| tt 2 | trim_code | 3 | 3 |  |
| tt 2 | code table, largest difference (% of duty) |  |  | 0.040 |
| tt 2 | duty_pct (%) | 53.9233 / 46.9908 | 53.9294 / 47.0046 | +0.0061 / +0.0138 |
| tt 2 | period_step_ps | 126.05 | 126.27 | +0.22 |
| tt 2 | trim_step_max_pct | 0.5342 | 0.5210 | -0.0132 |
| tt 2 | trim_room_up_pct | 5.782 | 5.760 | -0.022 |
| tt 2 | trim_room_down_pct | 1.449 | 1.456 | +0.007 |
| tt 2 | output_mhz | 1100.02 | 1100.09 | +0.07 |
| tt 2 | cpu_s (s) | 639 | 509 | 80 % of old |
| slow 2 | threshold_pct | 50.5735 | 50.5193 | -0.0542 |
| slow 2 | bands at the hold voltage (MHz) | 708.5, 617.5, 551.1, 485.6, 456.6 | 708.5, 617.5, 551.1, 485.6, 456.6 | 0.000 % at most |
| slow 2 | lock voltage (V) | 0.487 | 0.489 |  |
| slow 2 | trim_code | 1 | 1 |  |
| slow 2 | code table, largest difference (% of duty) |  |  | 0.039 |
| slow 2 | duty_pct (%) | 46.7127 / 54.0505 | 46.7063 / 54.0335 | -0.0064 / -0.0170 |
| slow 2 | period_step_ps | 133.45 | 133.38 | -0.07 |
| slow 2 | trim_step_max_pct | 0.5012 | 0.4893 | -0.0119 |
| slow 2 | trim_room_up_pct | 6.257 | 6.283 | +0.027 |
| slow 2 | trim_room_down_pct | 0.468 | 0.441 | -0.027 |
| slow 2 | output_mhz | 1100.41 | 1099.62 | -0.79 |
| slow 2 | cpu_s (s) | 592 | 466 | 79 % of old |

The threshold of slow sample 2 moved by one bisection step. Its set duty of 52.951 % gives an average of 50.546 %, and the comparator's decision there turns on the filter's last 0.002 %: the bench read 1 with the filters preset from a shift of −2.396 %, a run preset from −2.413 % read 0 at an 80 ns and a 200 ns strobe and 1 at a 500 ns strobe, and one preset from the old −2.651 % read 0 at 200 ns and at 500 ns. The threshold therefore lies at that average within about 0.01 %, and the old (50.573 %) and new (50.519 %) figures are the two ends of the bisection step that holds it. The code and every figure after it are unchanged within their resolution.

The other differences are at most 0.02 % of duty in a duty_pct figure, 0.042 % in a code of the table, 0.32 ps of period step and 0.027 % of trim range. A code's average moved by 0.065 % at fast sample 6 when only the timing of a control level changed (the note Duty bench in paused runs, section Settles), so these lie within what a change of the run's timing alone gives. The output at the chosen code lies within 0.05 % of 1100 MHz, as before, and moved by up to 0.07 % (slow sample 2), since its lock voltage now comes from one level and from the output's own frequency over the trim steps.

Each sample took 77 to 80 % of its old CPU time. Of tt sample 1's 501 s of wall time, the band run took 169 s, the threshold runs 39 s and the chain run 293 s, in which the trim steps and the run at the chosen code take 147 of its 212 ns.

## Cuts that were tried and not taken

| Change | Figure moved | Run |
|---|---|---|
| Chain and band runs at 25 points an output period | bands at the hold voltage 0.09 to 0.18 % slower; cycles by up to 0.19 %, period step by 3.6 ps | slow sample 2, trim steps from 40 ns at the lock voltage, against the same at 50 points |
| Chain and band runs at 40 points an output period (18 % fewer points) | bands by up to 0.083 % (tt sample 2, band 3); a code's cycles by up to 0.13 % and duty_pct by up to 0.083 % (tt sample 1); largest trim step 0.513 to 0.583 % (tt sample 1) and 0.534 to 0.646 % (tt sample 2) | the three samples |
| Band switch nodes preset at vdd, with and without the bias nodes preset from an .op of the vco | band 0 settles no sooner: the supply ramp from zero runs first, and with the bias preset the ring started 8 ns later and was still 1 % slow at 50 ns | slow sample 2, band 0 at the hold voltage |
| Trim steps at the bracket's middle, no control level | cycles by up to 0.09 %, period step by 0.55 ps, at 1.2 % below the target | slow sample 2 |
| Threshold strobe at 100 ns, filters preset from the 50 % shift | threshold 50.573 to 50.682 % | slow sample 2 |

The step is what bounds the cost: at 25 points an output period the trapezoidal rule's lag on the ring already slows it by 0.1 to 0.2 %, so the largest step cannot be relaxed. A preset from an operating point needs a state of the running ring, which an .op does not give, and the divider's dynamic nodes have no operating point with the supply up. The band run's readings come 3 ns after each switch, while the ring still moves, so a shorter or reordered band staircase moves them by up to 1.5 %. These leave about three quarters of a sample's cost in the band run, the trim steps and the run at the chosen code, none of which was found to shrink without moving a figure.

## A label of the run at the chosen code

In a development run of slow sample 2 the change from code 15 to code 1 swallowed one low pulse of clk_out (the output stayed high from 205.5 to 206.9 ns). The run at the chosen code counts its cycles from an even number of rising edges after the trim steps' first, so the lost edge swaps its even and odd labels against the code table's. The two duty_pct figures are the same, and only their order changes, which is why the table above pairs them by value. The bench was left as it is, since the row judges both figures alike.

## The divider's input stage in the chain

The chain's divider drives only the counter flip-flop that stands for the logic, so the chain now carries the divider's input stage instead (the inverter and the 20 fF of its clock net, as in the ring-only decks, ring-divider-input-load.md), and the counter and its wire go with it. That leaves 169 of the chain's transistors out and cuts a sample by another 30 %.

| Sample | Code | Threshold (%) | Bands at the hold voltage (MHz) | Even / odd duty (%) | Period step (ps) | Largest trim step (%) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt 1 | 9 | 50.191 | 784.6, 686.3, 612.5, 543.5, 511.4 | 48.233 / 51.764 | 63.75 | 0.542 | 348 to 363 |
| tt 2 | 3 | 50.543 | 692.5, 607.7, 540.8, 483.1, 448.3 | 53.805 / 46.883 | 126.11 | 0.538 | 348 to 363 |
| slow 2 | 1 | 50.519 | 708.5, 617.4, 551.1, 485.5, 456.5 | 46.536 / 53.857 | 133.27 | 0.505 | 326 to 345 |

Runs: `signoff sim signoff/filar_twin.toml duty --corner C --samples 2 -j 2` at tt and slow on the commit of this section, 2026-12-25, on the shared machine. The thresholds, codes and bands read as in the table above (band 4 of tt sample 1 at 511.4 against 510.0 MHz, read 3 ns after its switch), so the ring's draws held. Both cycles of each sample moved together by 0.11 to 0.17 % of duty, with the split between them within 0.02 %, because the kit draws in netlist order and the driver, which follows the divider in the deck, now gets other draws. That is a new sample of the driver's mismatch, not a change of the bench's figures, and the rows are judged on it from this commit on.
