# Closed loop

The loop bench (filar/loop.py, bench loop of signoff/filar_twin.toml, `make sim` at tt) runs the whole FILAR-TWIN deck on transistors at one corner. It first finds the pump's hold voltage from an operating point, and replays the band search at that voltage: the binary search keeps a bit while the ring is too fast, and then the last band still too fast and the next slower one are compared over 64 reference cycles. The ring, with its buffers, doubler, divider and driver, is measured only in the bands that the search visits, three to five of the eight. In the chosen band it brackets the target between the band's frequency at the hold voltage and the control window's end on the target's side, finds the lock voltage by secant steps inside that bracket until the ring runs within 0.05 % of the target, and presets vctrl and the filter capacitor there. The static codes reach the IP through two kit buffers, one tied high and one tied low; the reference has its own. A 60 ns run without the reference gives the first divider edge, and the main run starts the reference 1 ns ahead of it. The IP's supplies ramp from zero over 1 ns, because the TSPC divider has no operating point that ngspice can find with the supply already up (loop-operating-point.md). The main run lasts 1.5 us, with trap and 50 time steps an output cycle. The bench prints lock_error_ps, the largest phase error between ref_in and fb_clk over the last 20 reference cycles, and power_mw, the mean power of vdd and vddo over the same window.

## Results

The loop bench as `signoff run` ran it in `bash .ci/run` on a fresh clone of commit 7bf5c66 (2026-12-22):

| Figure | tt | slow | fast |
|---|---|---|---|
| Divide ratio | 11 | 11 | 9 |
| Hold voltage (V) | 0.532 | 0.507 | 0.558 |
| Bands measured by the search, at the hold voltage | 0, 1, 2, 4 | 2, 3, 4 | 2, 3, 4 |
| Band chosen | 1 | 2 | 2 |
| Lock voltage (V) | 0.455 | 0.518 | 0.594 |
| lock_error_ps | 18.1 | 33.8 | 34.6 |
| power_mw | 3.75 | 3.39 | 3.77 |
| ngspice CPU time, one thread, six bench runs sharing the machine (s) | 1619 | 1389 | 1557 |

Each loop is in lock after about 0.4 us and then holds a static offset, which is the pump's net charge in phase over Icp (doc/notes/cp-net-charge.md). The start is not a clean 1 ns step. While the pump's bias comes up on the supply ramp it lifts vctrl for a few nanoseconds, and the ring's own bias settles over the first 25 ns, so at tt the error first grows to about 2.3 ns before the loop pulls it in (lock_transient.png). The phase-step comparison with the model will need a cleaner start.

The release of vc_hold at slow, in the band that only just reaches 550 MHz at the low end of the window, is `make acquisition CORNER=slow`. It holds vctrl at 0.507 V in band 3, which runs at 499 MHz there, 9 % slow, while the reference runs, so the PFD walks into its up state, and it releases vc_hold just after the reference edge that starts a 21 ns up pulse (at 360.7 ns). The pump then pulls vctrl down to 0.07 V, the ring runs at about 605 MHz, and the divider keeps counting: fb_clk's period comes back from 18.2 ns to 19.99 ns and vctrl settles towards 0.32 V, near the window's low end, where this band locks. The loop does not latch. Its phase error is still falling 1.5 us after the release, from 573 ps to 291 ps over the last 20 reference cycles, because C1 has to lose about 2.8 pC on the way (run `python -m filar.loop --corner slow --release --band 3`, 2026-12-21, 1085 s of ngspice CPU).

## Moving the loop to transistors

The behavioural stand-ins (bench/behavioural/) close the loop first. `make swaps` reruns the behavioural loop with the blocks moved to transistors one at a time, each run starting the reference 1 ns ahead of the first divider edge that a short run without it gives. The XSPICE bridges of the behavioural pfd and div need a 2 ps step, so the step relaxes to 18 ps once both are transistors.

| Blocks on transistors | Lock error, last 20 cycles | ngspice CPU |
|---|---|---|
| none | 11.3 ps | 342 s |
| pfd | 323 ps, still settling | 605 s |
| pfd, div | 9.4 ps | 591 s |
| pfd, div, cp | 87.5 ps | 719 s |
| pfd, div, cp, lpf | 87.4 ps | 688 s |
| pfd, div, cp, lpf, drv, dcd | 92.7 ps | 645 s |
| every block, first buffers (loop bench) | 19.2 ps | 703 s |

These runs were made at tt on the first pump, before its rework and start-up change. The transistor pump then left a static offset near 87 ps (1.7 fC a cycle in phase), which led to the steering pump of cp-net-charge.md; the last row is on the reworked pump. The run with only the pfd on transistors first started with the PFD's dn asserted at the operating point (loop-operating-point.md). Rerun with up and dn preset low, it still met 2.6 ns of error in its second cycle and had pulled in to 137 ps by 1.5 us, so it reads 323 ps over the last 20 cycles. The cause, which lies between the transistor PFD and the behavioural divider's output, was not investigated further: the next step, with the divider on transistors too, locks at 9.4 ps.
