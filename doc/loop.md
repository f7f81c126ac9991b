# Closed loop

The loop bench (filar/loop.py, bench loop of signoff/filar_twin.toml, `make sim` at tt) runs the whole FILAR-TWIN deck on transistors at one corner. It first finds the pump's hold voltage from an operating point, measures the ring, with its buffers, doubler, divider and driver, at that voltage in every band, and replays the band search on those frequencies: the binary search keeps a bit while the ring is too fast, and then the last band still too fast and the next slower one are compared over 64 reference cycles. In the chosen band it finds the lock voltage by a secant search on the ring's curve and presets vctrl and the filter capacitor there. A 60 ns run without the reference gives the first divider edge, and the main run starts the reference 1 ns ahead of it. The IP's supplies ramp from zero over 1 ns, because the TSPC divider has no operating point that ngspice can find with the supply already up (loop-operating-point.md). The main run lasts 1.5 us, with trap and 50 time steps an output cycle. The bench prints lock_error_ps, the largest phase error between ref_in and fb_clk over the last 20 reference cycles, and power_mw, the mean power of vdd and vddo over the same window.

## Result at tt

Run `python -m filar.loop --corner tt` on the schematics of this revision (the figure of the README names it):

| Figure | Value |
|---|---|
| Hold voltage | 0.532 V |
| Ring at the hold voltage, bands 0 to 7 | 613.3, 542.0, 486.9, 440.9, 404.9, 372.6, 345.5, 321.4 MHz |
| Band chosen | 1 |
| Lock voltage | 0.506 V |
| Reference lead at the first edge | 887 ps |
| lock_error_ps | 19.2 ps |
| power_mw | 3.10 mW |
| ngspice CPU time, one thread | 703 s |

The loop is in lock after about 0.4 us and then holds a static offset of 19 ps with the divider late, which is the pump's net charge in phase (0.33 fC a cycle at 0.55 V on the pump bench) over Icp. The start is not a clean 1 ns step. While the pump's bias comes up on the supply ramp it lifts vctrl to 0.71 V for a few nanoseconds, the ring runs slow for the first 150 ns, and the error grows to 2.7 ns before the loop pulls it in. lock_transient.png shows the run.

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
| every block (loop bench) | 19.2 ps | 703 s |

These runs were made at tt on the first pump, before its rework and start-up change. The transistor pump then left a static offset near 87 ps (1.7 fC a cycle in phase), which led to the steering pump of cp-net-charge.md; the last row is on the reworked pump. The run with only the pfd on transistors first started with the PFD's dn asserted at the operating point (loop-operating-point.md). Rerun with up and dn preset low, it still met 2.6 ns of error in its second cycle and had pulled in to 137 ps by 1.5 us, so it reads 323 ps over the last 20 cycles. The cause, which lies between the transistor PFD and the behavioural divider's output, was not investigated further: the next step, with the divider on transistors too, locks at 9.4 ps.
