# FILAR-TWIN

FILAR-TWIN is the transmit-side forwarded-clock PLL of a low-power die-to-die link, built from the 1.2 V devices of IHP SG13G2. A 50 MHz reference is multiplied by 9, 10 or 11 in a four-stage differential ring of symmetric-load cells, and the ring's quadrature taps X and Y are combined by a half adder: their exclusive-OR is the 0.9 to 1.1 GHz forwarded clock, and their AND clocks the divider at the ring rate, so both taps carry the same load. Each tap passes through a duty-cycle-balanced differential-to-single-ended buffer first. A duty-cycle detector at the output and a four-bit trim in the X buffer set the output duty cycle after lock.

```
ref_in -> pfd -> cp -> lpf --vctrl--> vco: ring (4 cells, replica bias, band bank)
                 ^                         X tap -> buffer (trim legs) -+-> XOR -> drv -> clk_out -> 0.5 pF
                 |                         Y tap -> buffer (code 8)   -+-> AND -> div (9, 10, 11)
                 +--------------------------- fb_clk --------------------------------+
clk_out -> dcd (RC averages, StrongARM comparator) -> comp_out -> logic -> trim
```

## Results

Each figure says whether it comes from the schematic (transistors of the kit with estimated wire loads), from the phase-domain model fitted to it, or from the extracted layout of the vco, the one block drawn so far, and names the run that made it. The limits are the specification's. Rows not yet met or not yet built are listed in signoff/pending with their reasons.

| Figure | tt | slow | fast | Limit | Run |
|---|---|---|---|---|---|
| Lock error, last 20 reference cycles, 2.9 us after the step (settling run) | 0.67 ps | 5.81 ps | 16.43 ps | 100 ps | loop CORNER 1541d08 |
| Step's tail left in those cycles (model) | 0.16 ps | 0.54 ps | 0.03 ps | under 5 ps | loop CORNER 1541d08 |
| Ring cycles per divider cycle, on average; ring's speed-up after a 1 ns lead (ten cycles on transistors) | 11.0002; +1.790 % | 11.0006; +1.103 % | 9.0000; +2.099 % | the divide ratio; a speed-up | loop CORNER 1541d08 |
| Power, 1.1 GHz into the load, vdd and vddo (ten cycles on transistors) | 4.267 mW | | | 16 mW (stretch 10) | loop tt 1541d08 |
| Phase-step agreement of model and settling run | 1.79 % | 3.12 % | 2.05 % | 20 % | loop CORNER 1541d08 |
| Loop bench CPU time, both runs and the fits, ngspice on one thread | 1364 s | 1209 s | 1408 s | 30 min a corner | loop CORNER 1541d08 |
| Ring range, lowest to highest | 287.9 to 888.3 MHz | 306.5 to 880.9 MHz | 295.9 to 853.6 MHz | 430 to 570 MHz | ring CORNER 1541d08 |
| Least band overlap | 92.7 MHz | 62.7 MHz | 105.8 MHz | 20 MHz | ring CORNER 1541d08 |
| Band drift margin, -40 to 125 C both ways (project's row; open at fast) | 0.159 V | 0.034 V | -0.858 V | 0 V | drift CORNER 1541d08 |
| Loop bandwidth, lowest and highest of ÷9 to ÷11 (model) | 3.17 to 3.22 MHz | 2.37 to 2.49 MHz | 3.09 to 3.17 MHz | 2 to 4.5 MHz | model CORNER 1541d08 |
| Phase margin, worst ratio (model) | 56.49° | 58.39° | 58.26° | at least 50° | model CORNER 1541d08 |
| Reference spur at the ring, worst ratio (model) | −54.5 dBc | −59.4 dBc | −48.7 dBc | −35 dBc | model CORNER 1541d08 |
| Lock from reset, RTL around the model | 12.26 us | 12.26 us | 12.26 us | 30 us | model CORNER 1541d08 |
| Random jitter, 10 kHz to 25 MHz, estimate (open) | | 119.9 ps | | 15 ps | model slow 1541d08 |
| Duty after trim, even and odd cycles over 8 mismatch samples (open) | 46.870 to 53.775 % | 46.890 to 54.220 % | 47.358 to 52.967 % | 48 to 52 % | duty CORNER 1541d08 |
| Period step after trim, 8 mismatch samples (stretch, open) | 33.0 to 125.7 ps | 32.6 to 132.6 ps | 35.1 to 124.0 ps | 20 ps | duty CORNER 1541d08 |
| Largest duty trim step between adjacent codes, 8 mismatch samples (project's row) | 0.738 % | 0.633 % | 0.570 % | 0.8 % | duty CORNER 1541d08 |
| Logic bench: failed cases, unknown outputs after reset | 0, 0 | | | 0, 0 | logic 1541d08 |
| Routed logic: routing and DRC violations; worst setup and hold slack of slow and fast | 0; 4.542 ns; 0.085 ns | | | 0; at least 0 ns; at least 0 ns | flow 1541d08 |
| Ring's total lag behind a vctrl step (model fit) | 3.46 ns | 4.20 ns | 2.18 ns | | model CORNER 1541d08 |
| Drawn vco: ring range, lowest to highest (extracted) | 257.7 to 634.0 MHz | 276.0 to 639.3 MHz | 262.7 to 615.1 MHz | 430 to 570 MHz | vco ring CORNER 1541d08 |
| Drawn vco: least band overlap (extracted) | 84.9 MHz | 59.8 MHz | 94.0 MHz | 20 MHz | vco ring CORNER 1541d08 |
| Drawn vco: area, DRC, LVS | 19400 um², no violation, 326 devices and 12 ports match | | | zero errors, match | vco 1541d08 |

Runs marked 1541d08 are the benches of signoff/filar_twin.toml (`python -m filar.loop`, `filar.ring`, `filar.drift`, `filar.modelbench`, `filar.duty`, `filar.logic`, `filar.flow`) as `signoff run signoff/filar_twin.toml` ran them in `bash .ci/run` on a fresh clone of commit 1541d08 with an empty HOME, on 2026-12-25. The jitter is an estimate from the ring's impulse sensitivity and .noise, never a noisy transient (datasheet, Jitter estimate). The duty bench runs each corner's eight mismatch samples, and the datasheet's section Duty cycle after trim describes them.

The loop bench closes the loop in the specification's two runs (doc/loop.md). Lock, the tail left and the agreement come from the settling run, whose pump, filter and PFD are transistors and whose ring and divider are a stand-in fitted at the corner. The count, the correction's sign and the power come from ten reference cycles with every block on transistors. The settling run's lock error has a resolution of about 20 ps: at tt it read 11.52 ps on commit d7864d9, 0.22 ps on 67d64a3 and 0.67 ps here, where the ring's fitted curve differs by under 0.02 % (the note Settling run: integration of the stand-in's divider edge).

Runs "vco ring CORNER 1541d08" and "vco 1541d08" are the ring bench and the DRC, LVS and extraction checks of signoff/vco.toml, which judges the drawn vco alone on its extracted netlist (capacitance only), in the same CI run. DRC found no violation, LVS matched, the layout fault was caught, and the ring rows held at every corner.

### CI time and CPU

`bash .ci/run` on a fresh clone of commit 83065ea with an empty HOME took 38 min 14 s of wall time (2294 s) on 8 cores on 2026-12-25 and passed, with 266 min 51 s of user CPU in all. That is under the 60 minutes aimed at and over the specification's 30, so CI time stays open in signoff/pending. Commit 83065ea changes only text against 1541d08, and every spec row of both configurations, at every corner and sample, came out as in the run on 1541d08, so the results table above keeps naming that run. The drop in time is the machine's, not the check's: the same decks took about half the CPU of the run on 1541d08 (the ring bench at tt 299 s against 628 s). pytest passed (375 cases, ending 30 minutes in). The drawn vco's configuration ended SIGNOFF PASS 35 minutes in, its spec check 2058 s. The whole design's configuration ended SIGNOFF OPEN 38 minutes in, every failure (duty, jitter, ring_drift_fast) on the pending list, its spec check in 1592 s and its faults, three of three caught, in 664 s after it.

CPU time of each bench in that run, ngspice on one thread, with the machine fully loaded:

| Bench | tt | slow | fast |
|---|---|---|---|
| ring (schematic, one paused run) | 299 s | 269 s | 350 s |
| drift (two paused runs) | 406 s | 380 s | 462 s |
| duty, a mismatch sample | 199 to 255 s | 182 to 237 s | 194 to 213 s |
| model | 530 s | 680 s | 581 s |
| loop (both runs and the fits) | 674 s | 616 s | 699 s |
| vco ring (extracted, one paused run, alike fingers merged) | 524 s | 513 s | 579 s |
| ring under the band fault | 306 s | 250 s | 280 s |
| model under the filter fault | 449 s | 614 s | 494 s |

The flow bench took 334 s of CPU.

The run before, on 1541d08, on a machine that ran the same decks about twice as slowly:

`bash .ci/run` on a fresh clone of commit 1541d08 with an empty HOME took 81 min 38 s of wall time (4898 s) on 8 cores on 2026-12-25 and passed. That is under CI's hard limit of 120 minutes and over the 60 minutes aimed at, so it stays open in signoff/pending. pytest passed (375 cases, ending 65 minutes in at nice 8). The whole design's configuration ended SIGNOFF OPEN, every failure (duty, jitter, ring_drift_fast) on the pending list, its spec check in 3354 s and its faults, three of three caught, in 1487 s after it. The drawn vco's configuration ended SIGNOFF PASS 74 minutes in (DRC, LVS, extraction, its ring rows at every corner and its layout fault), its spec check 4369 s at nice 10.

Two changes since the run on 67d64a3 below move the check's CPU. The band bank's switches are 1.8 um a unit (the note Band bank hold and its load on the ring), so band 0 runs faster on the schematic (853.6 to 888.3 MHz against 802.6 to 829.5 MHz), and a ring run, whose step is a fixed share of the period, takes more points. The drawn vco's ring bench merges the extracted netlist's alike fingers (the note Alike fingers of the extracted vco), which cut its CPU by 18 % at tt in a run beside two to four others, and here it took 1095 to 1235 s against 1163 to 1365 s. Every schematic bench took 5 to 20 % more CPU than in the run on 67d64a3, the duty samples among them (380 to 538 s against 345 to 393 s), which the faster band 0 explains only in part; how fast the machine itself ran against the day before was not measured. The duty samples and the model bench's ring search stay the largest parts, and most of a ring level's time is the 40 ns that the ring takes to settle after a step of vctrl, which the bias's control follower sets (the note Ring lag trace). A stronger follower current alone does not shorten it, because it starves the control mirror at the top of the window (the note Ring settling and the control follower's current), so the cut lies in the bias rebuild, or in a shorter settle on the present bias once tt, every band and the halves rule at fast are checked (that note).

CPU time of each bench in that run, ngspice on one thread, with the machine fully loaded:

| Bench | tt | slow | fast |
|---|---|---|---|
| ring (schematic, one paused run) | 628 s | 558 s | 746 s |
| drift (two paused runs) | 884 s | 811 s | 1003 s |
| duty, a mismatch sample | 411 to 538 s | 380 to 511 s | 404 to 442 s |
| model | 1075 s | 1428 s | 1162 s |
| loop (both runs and the fits) | 1364 s | 1209 s | 1408 s |
| vco ring (extracted, one paused run, alike fingers merged) | 1134 s | 1095 s | 1235 s |
| ring under the band fault | 686 s | 578 s | 648 s |
| model under the filter fault | 1030 s | 1352 s | 1116 s |

The flow bench took 718 s of CPU.

The run before, on 67d64a3:

`bash .ci/run` on a fresh clone of commit 67d64a3 with an empty HOME took 72 min 45 s of wall time (4365 s) on 8 cores on 2026-12-25 and passed, on the machine that took 120 min 58 s on commit a06bb7a the evening before. That is under CI's hard limit of 120 minutes and over the 60 minutes aimed at, so it stays open in signoff/pending. pytest passed (369 cases, ending 59 minutes in at nice 8). The whole design's configuration ended SIGNOFF OPEN, every failure (duty, jitter, ring_drift_fast) on the pending list, its spec check in 2912 s and its faults, three of three caught, in 1398 s after it. The drawn vco's configuration ended SIGNOFF PASS (DRC, LVS, extraction, its ring rows at every corner and its layout fault), its spec check 4213 s at nice 10 beside the other two, and it ended 71 minutes in, about as the faults did.

Three cuts brought the check's CPU down from about 55,000 s:

- The loop bench runs the specification's two-run fallback (doc/loop.md): 1148 to 1252 s a corner against 3221 to 3460 s.
- The decks that time the ring alone, and the duty chain, carry the divider's input inverter with its clock net as their load instead of the whole divider (the note Ring runs with the divider's input stage as their load). The ring runs take about 40 % less CPU with the same frequencies to 0.1 MHz.
- The duty bench presets its detector runs from settled levels and times one control level (the note The duty bench's cost a sample), so a sample takes 345 to 393 s against 596 to 675 s.

CPU time of each bench in that run, ngspice on one thread, with the machine fully loaded:

| Bench | tt | slow | fast |
|---|---|---|---|
| ring (schematic, one paused run) | 610 s | 509 s | 634 s |
| drift (two paused runs) | 747 s | 746 s | 966 s |
| duty, a mismatch sample | 366 to 378 s | 345 to 350 s | 353 to 393 s |
| model | 1088 s | 1324 s | 1119 s |
| loop (both runs and the fits) | 1194 s | 1148 s | 1252 s |
| vco ring (extracted, one paused run) | 1214 s | 1163 s | 1365 s |
| ring under the band fault | 606 s | 540 s | 613 s |
| model under the filter fault | 1053 s | 1255 s | 1077 s |

The flow bench took 687 s of CPU. The faults' 23 minutes are bounded by the model bench at slow under the filter fault, and the next cuts are there and in the drawn vco's ring bench, whose extracted ring runs take twice the schematic's CPU.

On the same machine on 2026-12-24 evening, `bash .ci/run` on a fresh clone of commit a06bb7a (the flow added, the ring's total lag in the model) took 120 min 58 s of wall time (7258 s) on 8 cores and failed. That machine ran the same decks about twice as slowly as the one behind every other time in this section: the ring bench at tt on unchanged code took 880 s of CPU against 434 s, a duty sample about 707 s against 342 s, the model bench 1461 to 1731 s against 690 to 861 s, and the loop bench 3167 to 3488 s a corner against 1374 to 1493 s, over the specification's 30 minutes a corner. At that speed the check's CPU, an estimated 55,000 s, does not fit in an hour on 8 cores, and the cuts above were made for it. In that run pytest passed (349 cases, ending 96 minutes in), the drawn vco's configuration ended SIGNOFF PASS (DRC, LVS, extraction, its ring rows at every corner and its layout fault), and the whole design's configuration ended SIGNOFF FAIL only because the flow bench, at nice 5 among every other run, was stopped by its 30-minute time-out while routing, so its three rows gave no value. Its other failures (duty, jitter, ring_drift_fast) are on the pending list, and its three faults were caught. The flow bench now runs at the normal priority with a 120-minute time-out, and alone on a fresh clone of commit 99bda12 it met its three rows in 6 min 34 s (515 s of CPU); the whole check has not been run again on that commit. Each bench's CPU in that run: the ring bench 868 to 1062 s, the drift bench 1228 to 1558 s, the model bench 1674 to 2087 s, the loop bench 3221 to 3460 s and a duty sample 596 to 675 s.

The rest of this section is the run before it, on the faster machine.

`bash .ci/run` on the fresh clone of b61e8fd took 56 min 31 s of wall time on the machine's 8 cores, under the 60 minutes aimed at, against 66 min 38 s on commit 1fce412 earlier the same day and 116 min 21 s on commit 00f0fbe: about 30 s of set-up and the netlists and layout, then pytest (303 cases, 3186 s at the lowest priority), signoff/filar_twin.toml (spec check 2455 s, faults 904 s) and signoff/vco.toml (spec check 3197 s at a low priority) side by side. filar_twin.toml ended with SIGNOFF OPEN, every failure on the pending list, and vco.toml with SIGNOFF PASS. Every run of the whole design's check started at once under the bench priorities (Use, make check): the model bench ended 17 to 21 minutes in, the ring bench 25 to 29, the loop runs 29 to 31, the drift bench 33 to 37 and the 24 duty samples 40 to 41.5 minutes in; the faults then took 15 minutes, where the model bench at slow under the filter fault is the longest run, and the drawn vco's ring bench ended beside them, 52 to 54 minutes in. The ring runs' windows now come from the runs themselves (doc/notes/ring-session-windows.md), which cut the ring bench's CPU by 15 to 22 % and the model bench's by 6 to 14 % against attempt 4, with every figure within the digits in the table above but those marked in doc/attempts.md (CI within an hour). CPU time of each bench, ngspice on one thread, with the machine fully loaded:

| Bench | tt | slow | fast |
|---|---|---|---|
| ring (schematic, one paused run) | 434 s | 394 s | 477 s |
| drift (two paused runs) | 589 s | 591 s | 771 s |
| duty, a mismatch sample | 342 to 349 s | 320 to 324 s | 335 to 364 s |
| model | 690 s | 861 s | 709 s |
| loop | 1493 s | 1374 s | 1448 s |
| vco ring (extracted, one paused run) | 844 s | 805 s | 922 s |
| ring under the band fault | 448 s | 398 s | 445 s |
| model under the filter fault | 665 s | 845 s | 700 s |

Block figures at each corner, and the drawn vco, are in the datasheet (doc/datasheet.md).

## Use

You need the kit ihp-sg13g2 under PDK_ROOT (default /opt/pdk), xschem, ngspice 45, Magic 8.3, a Python with the klayout module (PYTHON_EXE, default /opt/eda/bin/python3), Icarus Verilog 13 and `signoff`, the project's sign-off command, Yosys with read_slang for `make synth`, and the OpenROAD flow scripts (FLOW_HOME, default /opt/orfs/flow), OpenSTA and KLayout for `make flow`. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the closed loop at the typical corner in its two runs. It builds the netlists and a Python environment, prints lock_error_ps, lock_tail_ps and agreement_pct from the settling run, and divide_ratio_seen, ring_correction_pct, vctrl_correction_mv and power_mw from the ten transistor cycles, and writes its plot to build/run/lock_transient.png:

    make sim

`make plots` makes the same run and redraws the committed doc/lock_transient.png.

Draw the vco in Magic from the kit's device generators (layout/*.tcl) into build/layout/vco.gds, and redraw the committed picture of it, doc/vco_layout.png:

    make layout
    make layout-plot

Run every test: the netlists and the layout, then pytest and `signoff run` on each configuration in signoff/ side by side, each part's output kept in its own log under build/check. Each part's log is printed as soon as that part ends, with the time and whether it passed, so a run stopped by a time-out still shows the parts that finished; the pending list comes last. The whole design's configuration gets a job for each of its runs (CHECK_CORES in the Makefile), so that all of them start at once and its three loop runs, the longest, do not wait behind the 24 duty samples. The bench commands in signoff/filar_twin.toml give the loop, model and flow benches the normal priority, the ring, drift and logic benches nice 5 and the duty samples nice 10. pytest runs at nice 8 and the drawn vco's configuration at nice 10 (CHECK_NICE), on the cores that the whole design's configuration leaves idle, most of all while its faults run. A priority changes only when a run gets the CPU, never what it computes. The target fails if any part fails.

    make check

Run the logic bench (the reset test and the cocotb cases around the model), or map the logic onto the kit's standard cells and print the cell count:

    make logic
    make synth

Run the logic through the kit's OpenROAD flow on two cores, from the RTL to a routed GDS checked with the platform's KLayout deck, and time it in OpenSTA at the slow and fast Liberty corners (everything is written under build/flow). `make flow-plot` then redraws the committed doc/flow_layout.png from its GDS:

    make flow
    make flow-plot

Run the duty bench's nominal sample at a corner, with the driver's supply 5 % above and below vdd, or with the trim search closed on transistors:

    make duty CORNER=tt
    make duty-supplies
    make duty-closed

Block benches run one at a time, for example `make bench BENCH=div CORNER=slow`, or at a crossing of the corners with `python -m filar.bench bench/div.spice --corner slow --at temp=-40`. The ring bench's plain run takes the same fields, as in `python -m filar.ring --corner slow --at res=bcs --at cap=bcs`, since `signoff sim --at` sets vdd, temp and parameters but not the passive corners. `make swaps` reruns the behavioural loop with the blocks moved to transistors one at a time, and `make acquisition CORNER=slow` checks the divider behind the ring's fastest and a release of vc_hold after a long up pulse. Their results are recorded in doc/loop.md.

## Folders

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file |
| spice/ | vco.spice and filar_twin.spice, the levels above the leaves |
| layout/ | the vco drawn in Magic (one script a cell), its GDS step and its plot |
| bench/ | ngspice decks, the bump-and-line load, the behavioural stand-ins |
| filar/ | Python: ngspice runs, edge measurement, the loop bench, tuning curves, the model, the logic bench |
| rtl/ | the sequencer logic in SystemVerilog |
| flow/ | the logic's configuration for the kit's OpenROAD flow, its constraints and the timing script |
| tb/ | the reset test and the cocotb bench of the logic |
| signoff/ | configuration, the locked limits, the pending list |
| tests/ | pytest cases, their inputs (tests/cases) and the planted faults (tests/faults) |
| doc/ | datasheet, design review, design notes, plots |
