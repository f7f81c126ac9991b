# Cost of the loop bench

The loop bench must finish a corner within 30 minutes of CPU time on one core (review finding R6; the specification's closed-loop paragraph asks for two shorter runs in its place otherwise), and within 20 minutes with its own model fit, to leave room for an extracted vco (review finding R17). On 2026-12-22 it missed that: 2059 s at tt alone on one core (`python -m filar.loop --corner tt`, commit e4f1554), and 1837, 1970 and 2021 s at slow, tt and fast in CI (`bash .ci/run` on a fresh clone of e4f1554, six bench runs sharing the machine). The same decks had taken 919 to 1030 s in CI on 2026-12-21; this machine ran them about twice as slowly on 2026-12-22, and the behavioural lock case, which has no transistor cells in its loop, took 418 to 432 s against 342 s.

Where the time goes, read with ngspice's `rusage all` from a 100 ns copy of the tt loop deck: 664 devices evaluated through OSDI (641 PSP MOSFETs and 23 rppd resistors), 2458 equations, 4.3 Newton iterations per time point, and 90 % of the time in loading the devices. The main run took an estimated 1420 s of the 2059 s (the total less 13 ring runs of about 45 s and the 60 ns start run), which is about 1.4 ms per device per simulated ns, near the 1.3 ms per transistor of the plan's estimate; the plan assumed 425 transistors. The deck's OSDI devices by block: vco 247 (60 of them in the two idle buffer copies that load ring stages 2 and 4), divider 135, pump 80, PFD 76, dcd 28, drv 8, filter 4 (its resistor), and the bench's kit cells 86 (twelve buffers, the counter flip-flop and the comparator's buffer). Before its 1.5 us run the bench also made 13 ring runs of 110 ns, about 585 s, where the plan allowed 2 minutes for the block fit.

Cause: more transistors than the plan's estimate in the 1.5 us run, and a ring search that measured every band and both window ends.

Changes (commit 7bf5c66), none in the IP:
1. The band search is replayed on the bands that it visits, three to five of the eight (four at tt), not on all eight.
2. The lock voltage search brackets the target between the chosen band's frequency at the hold voltage, already measured, and the window's end on the target's side: one run where two window ends took two. Its secant runs stop where a ring 10 % slower than the bracket's slower end would give its last timed edge (82 ns at tt, not 110 ns). Such a run timed the ring at 550.79 MHz where the full run gave 550.77 MHz.
3. The static codes share two kit buffers, one tied high and one tied low, not one buffer each: nine buffers (36 transistors) fewer in every deck. The 100 ns copy of the loop deck ran in 74.0 s against 81.3 s.
4. The lock voltage is found to 0.05 % of the target, not 0.2 %. With changes 1 to 3 alone the bench at tt stopped its search at 0.458 V, with the ring 0.14 % slow, and read 22.25 ps of lock error where 15.92 ps had been read from 0.453 V, 0.14 % fast; a tighter preset keeps the figure from depending on which side the search stops.

With changes 1 to 3 the bench took 1566 s at tt alone on one core (2026-12-22, lock error 22.25 ps, power 3.754 mW). With all four, CI on a fresh clone of commit 7bf5c66 (2026-12-22) printed 1619, 1389 and 1557 s at tt, slow and fast, with six bench runs sharing the machine, and lock errors of 18.1, 33.8 and 34.6 ps; the ring bench gave the same ranges and overlaps as before, in 688 to 807 s where it had taken 799 to 917 s. At tt the search measured four bands and the lock voltage three runs. The main 1.5 us run, an estimated 1250 s at tt, is now most of the cost, and the margin at tt is 10 %. A larger cut has to come from that run: fewer devices in it (the two idle buffer copies are whole buffers; copies of their input stages alone might load the ring alike, which has not been tried), or the specification's two-run fallback.

## Within 20 minutes with the model fit

The comparison with the model needs the block fits and the filter's C1 voltage, and an extracted vco will slow every run, so the bench must come down to 20 minutes (1200 s) a corner. On 2026-12-22 the bench of commit 7bf5c66 with its main run cut to 1.0 us and the C1 voltage saved, before the comparison ran in it, took 1224 s at tt (`python -m filar.loop --corner tt`): 369 s for the hold point and seven ring runs of 110 ns, 72 s for the 60 ns start run and 783 s for the main run. The machine was shared with other designers' runs throughout, so these CPU times are higher than on an idle machine.

Changes, none in the IP:
1. A band's ring run at the hold voltage ends where the nearest slower band already timed says its last edge must have come, and the window-end run of the lock voltage search ends by the hold point when it is the faster end. A higher band adds capacitance, so it is never faster than a lower one. The hold point and six ring runs then took 229 s at tt, against 369 s, with the same frequencies to 0.1 MHz.
2. The start run was cut from 60 ns to 35 ns after the reference's lead (24 s against 72 s at tt), on the reasoning that the divider's first edge comes within one division of the ring's start. At fast the divider gave no edge within 36 ns, so the bench failed there, and the start run has its 60 ns again (commit 4094290). The tt and slow figures below are from the 36 ns start run and would be about 25 s higher.
3. An sg13g2_inv_1 stands for the logic's counter flip-flop on fb_clk, with the same input capacitance within 3 % and 32 transistors fewer.
4. The pump's bias nodes are preset at their operating point and the filter preset is corrected for the supply ramp's kick (loop-pump-bias-start.md), so the loop starts from a clean phase step. That step's tail decays with R·C1, 0.57 us at slow, and the main run must last 1.2 us for the lock row to hold at slow (attempts.md). It took 0.9 us and failed at slow in between.
5. The filter fit is an AC run, and the pump and edge-delay fits are short transients at the lock voltage. The ring's curve for the model comes from the ring runs that the search makes anyway.

`signoff sim signoff/filar_twin.toml loop` printed these CPU times on 2026-12-22, the machine shared with other designers' runs, at tt and slow on commit f9183fe and at fast on commit 4094290:

| Part | tt | slow | fast |
|---|---|---|---|
| hold point and ring runs (s) | 239 | 213 | 297 |
| block fits (s) | 43 | 41 | 38 |
| start run (s) | 26 | 24 | 35.18, 794RUN |
| main run, 1.2 us (s) | 845 | 855 | 838 |
| total (s) | 1153 | 1133 | 1208 |

The main run costs about 0.70 s of CPU a simulated nanosecond at tt. The bench is 8 s over 20 minutes at fast, with the 60 ns start run, and tt and slow would sit within about 20 s of the limit with it, so R17's 20 minutes is not met with margin. The step's tail, not the settling of the step itself, sets the run's length. An extracted vco will not fit in this margin, and for it the specification's two-run fallback is the way left.

The idle buffers on ring stages 2 and 4 are whole copies of the tap buffer, 30 devices each. Copies of their input stages alone were measured in a copy of the vco netlist (band 1, vctrl 0.455 V, tt, the loop bench's ring deck, 2026-12-22), without changing the IP:

| Idle buffers on stages 2 and 4 | Devices each | Ring (MHz) | X to Y |
|---|---|---|---|
| whole buffers, as built | 30 | 550.13 | 90.00° |
| input pairs, mirrors and tails alone | 10 | 543.67 | 90.00° |
| the same with the code-8 trim capacitor and the second stage's gates on each pair's output | 16 | 548.47 | 90.00° |

The four stage delays stayed within 1 ps of each other in every case. The input stages alone load the ring more than the whole buffer (the ring runs 1.2 % slower), because their unloaded output nodes swing further and raise the Miller capacitance of the input devices. With the trim capacitor and the second stage's gates kept, the ring runs 0.3 % slower. Either change would remove 28 to 40 of the deck's roughly 630 devices, about 5 % of the main run, and would move the lock voltage, so it is left to the vco's designers.
