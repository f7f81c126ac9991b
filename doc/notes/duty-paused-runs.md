# Duty bench in paused runs, and the settles it showed

The duty bench used to start four chain runs from power-up for each sample: the band staircase, a control staircase of six levels, the trim steps and a run at the chosen code. It now runs the band staircase and one run in the chosen band, and leads both through ngspice's pipe mode (`ngspice -p`). The bench stops a run with `stop when time > T`, reads the record written by `wrdata`, gives the PWL sources of vctrl, the band or the trim a longer list of points with `alter @vsource[pwl] = [ ... ]`, and resumes. Each change comes 0.1 ns after the stop. The band run stops after each band from band 4 on and ends as soon as the band search is decided, so it times the same bands in the same order as before and gives the same frequencies. The run in the chosen band times two control levels, steps vctrl to the lock voltage, steps the trim through its codes and runs on at the chosen code.

The probe runs below were made with the signoff run's header and netlist for the sample (mismatch seed as signoff numbers it), on the schematic of commit 4668aa9 with the bench as it was being changed, on 2026-12-24, under build/samples (not committed).

## Settles

Each control level is now timed in two halves of its 10 ns window, as the ring bench times its levels.

| Case | Halves apart |
|---|---|
| 7 ns after a 0.04 V step of vctrl (slow sample 4, tt sample 1) | 0.148 %, 0.074 % |
| 10 ns after a 0.04 V or 0.08 V step (slow sample 4, tt sample 1, fast sample 3) | 0.007 to 0.025 % |
| 10 ns after a 0.08 V step (fast sample 6) | 0.097 % |
| First level from 50 ns after power-up (fast sample 3) | 0.079 % |
| First level from 55 ns after power-up (slow sample 4, tt sample 1, fast sample 3) | 0.005 to 0.015 % |
| The same first level of fast sample 3, with the run paused at 65 ns | 0.052 %, then 0.073 % over the next 10 ns |
| 10 ns after band 4 switched to band 1 (slow sample 4) | 0.428 % |

The control levels therefore keep their 10 ns settle, and the first is timed from 55 ns as in the ring bench. A half of a 10 ns window holds only two periods, and the halves of a settled level moved from 0.015 to 0.052 % when only the pause points of the run changed, so the ring bench's 0.05 % is below what the short window resolves. The duty bench asks for 0.2 %, which catches a level timed just after a band switch but not a vctrl step timed 3 ns early. A level whose halves disagree is timed again over the next 10 ns, at most twice, and the bench prints the count as control_retimed.

A band switch takes over 30 ns to settle: 20 ns after band 4 changed to band 1 at slow the ring still ran 6 % fast. The chosen band therefore gets a run of its own from power-up, in place of following the band staircase in the same run.

The band staircase itself times each band from 3 ns after its switch, while the ring is still moving. Holds of 11 ns in place of 14 ns moved band 4 at slow from 400.2 to 406.3 MHz, so the band replay's frequencies depend on the hold, and the holds were left at 14 ns.

In the trim steps, the output's duty settles in the second cycle after a leg switches. From 2.5 ns on, each cycle of the 7.5 ns hold lay within 0.015 % (slow) to 0.07 % (fast) of the last cycle of its kind, and that spread did not shrink in later cycles. A 6 ns hold timed over its last 3.5 ns (two whole cycles) cut 24 ns from the run, but two runs of fast sample 6 that differed only in the timing of a control level then read code 5's average duty 0.065 % apart (50.325 and 50.390 % against a threshold of 50.370 %) and chose codes 5 and 4. The hold therefore stays at 7.5 ns, timed over 5 ns. A 5 ns hold timed over 2.5 ns holds only one whole cycle at some phases and fails.

## Output frequency

The output's periods alternate by the period step (up to about 120 ps), so a frequency taken from the first to the last rising edge over an odd number of periods carries up to 0.2 % of error. The old bench printed 1101.97 MHz for slow sample 4, and its own final record gives 1099.68 MHz over an even number of periods. The bench now takes the frequency over an even number of periods. The cycles of the run at the chosen code are counted from the same edge as the trim steps', so even and odd keep the labels that they have in the trim table.
