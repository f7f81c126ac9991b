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
| Lock error, last 20 reference cycles (transistor loop) | 13.86 ps | 77.02 ps | 27.69 ps | 100 ps | loop CORNER |
| Power, 1.1 GHz into the load, vdd and vddo (transistor loop) | 4.298 mW | | | 16 mW (stretch 10) | loop tt |
| Phase-step agreement of model and transistors | 4.36 % | 4.88 % | 4.07 % | 20 % | loop CORNER |
| Loop bench CPU time, ngspice on one thread | 1338 s | 1224 s | 1285 s | 20 min planned | loop CORNER |
| Ring range, lowest to highest | 287.6 to 829.6 MHz | 305.6 to 823.7 MHz | 295.7 to 802.6 MHz | 430 to 570 MHz | ring CORNER |
| Least band overlap | 93.6 MHz | 63.8 MHz | 107.4 MHz | 20 MHz | ring CORNER |
| Band drift margin, -40 to 125 C both ways (project's row; open at fast) | 0.122 V | 0.053 V | -0.726 V | 0 V | drift CORNER |
| Loop bandwidth, lowest and highest of ÷9 to ÷11 (model) | 3.13 to 3.18 MHz | 2.44 to 2.46 MHz | 3.09 to 3.14 MHz | 2 to 4.5 MHz | model CORNER |
| Phase margin, worst ratio (model) | 56.9° | 58.2° | 58.4° | at least 50° | model CORNER |
| Reference spur at the ring, worst ratio (model) | −54.8 dBc | −61.3 dBc | −48.5 dBc | −35 dBc | model CORNER |
| Lock from reset, RTL around the model | 12.26 us | 12.26 us | 12.26 us | 30 us | model CORNER |
| Random jitter, 10 kHz to 25 MHz, estimate (open) | | 124.4 ps | | 15 ps | model slow |
| Duty after trim, even and odd cycles over 8 mismatch samples (open) | 47.002 to 53.927 % | 46.693 to 54.023 % | 47.466 to 53.067 % | 48 to 52 % | duty CORNER |
| Period step after trim, 8 mismatch samples (stretch, open) | 32.6 to 126.0 ps | 31.9 to 133.5 ps | 33.9 to 122.7 ps | 20 ps | duty CORNER |
| Logic bench: failed cases, unknown outputs after reset | 0, 0 | | | 0, 0 | logic |
| Drawn vco: ring range, lowest to highest (extracted) | 257.5 to 599.7 MHz | 275.3 to 604.2 MHz | 262.6 to 585.2 MHz | 430 to 570 MHz | vco ring CORNER |
| Drawn vco: least band overlap (extracted) | 85.4 MHz | 61.2 MHz | 95.2 MHz | 20 MHz | vco ring CORNER |
| Drawn vco: area, DRC, LVS | 19400 um², no violation, 330 devices and 12 ports match | | | zero errors, match | vco |

Runs "loop CORNER", "ring CORNER", "drift CORNER", "model CORNER", "duty CORNER" and "logic" are the benches of signoff/filar_twin.toml (`python -m filar.loop`, `filar.ring`, `filar.drift`, `filar.modelbench`, `filar.duty`, `filar.logic`) as `signoff run signoff/filar_twin.toml` ran them in `bash .ci/run` on a fresh clone of commit 5ba424a with an empty HOME, on 2026-12-23, except the model bench at tt, whose figures come from `signoff sim signoff/filar_twin.toml model --corner tt,slow,fast` on commit 5581be5 (slow and fast gave the CI run's figures again). In that CI run the model bench failed at tt: the logic's band search around the model reached band 1, which the fit had not timed, because band 2 counted 32.08 against the window of 32 and the logic's count is exact to ±1 only. Commit 5581be5 times every band that the search can reach with its counts one off (filar/plan.py, reachable_bands). The jitter is an estimate from the ring's impulse sensitivity and .noise, never a noisy transient (datasheet, Jitter estimate). The duty bench runs each corner's eight mismatch samples, and the datasheet's section Duty cycle after trim describes them.

Runs "vco ring CORNER" and "vco" are the ring bench and the DRC, LVS and extraction checks of signoff/vco.toml, which judges the drawn vco alone on its extracted netlist (capacitance only), in the same CI run. DRC found no violation, LVS matched, the layout fault was caught, and the ring rows held at tt and fast, but at slow band 0's first level failed its two-halves check (602.6 against 604.0 MHz): the extracted ring at slow settles more slowly than the schematic. Commit ce06456 runs such a level again with a 40 ns longer lead-in, at most twice. The slow figures in the table come from `signoff sim signoff/vco.toml ring --corner slow` on commit ce06456 (2026-12-23), where every band's first level needed one longer lead-in (band 0 two) and the bench took 2044 s of ngspice CPU, against 1446 s for the 16 runs of the old bench at slow. Every other figure of both configurations is the CI run's on 5ba424a; a whole `bash .ci/run` on the last commit was not run in the session.

### CI time and CPU

`bash .ci/run` on the fresh clone of 5ba424a took 80 min 40 s of wall time on the machine's 8 cores, against 116 min 21 s on commit 00f0fbe: 2 minutes of set-up, then pytest (259 cases, 608 s), signoff/filar_twin.toml (spec check 3142 s, faults 1665 s) and signoff/vco.toml (spec check 3420 s) side by side. Both configurations ended with SIGNOFF FAIL, on the two faults described above, and the filter fault was not judged, since the model bench's failure at tt left phase_margin failing without it. The model bench at three corners and the drawn vco's ring bench at slow, run outside CI to check the two fixes, shared the machine with its last 20 minutes. It did not come under the 60 minutes aimed at (doc/attempts.md, CI within an hour). CPU time of each bench in that run, ngspice on one thread, with the machine fully loaded:

| Bench | tt | slow | fast |
|---|---|---|---|
| ring (schematic, 8 runs) | 685 s | 613 s | 779 s |
| drift (16 to 18 runs) | 624 s | 586 s | 764 s |
| duty, a mismatch sample | 444 to 485 s | 390 to 441 s | 400 to 435 s |
| model | 699 s (commit 5581be5) | 890 s | 642 s |
| loop | 1338 s | 1224 s | 1285 s |
| vco ring (extracted, 8 runs) | 1168 s | 2044 s (commit ce06456) | 1276 s |

Block figures at each corner, and the drawn vco, are in the datasheet (doc/datasheet.md).

## Use

You need the kit ihp-sg13g2 under PDK_ROOT (default /opt/pdk), xschem, ngspice 45, Magic 8.3, a Python with the klayout module (PYTHON_EXE, default /opt/eda/bin/python3), Icarus Verilog 13 and `signoff`, the project's sign-off command, and Yosys with read_slang for `make synth`. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the closed loop at the typical corner. It builds the netlists and a Python environment, prints lock_error_ps, power_mw and agreement_pct, and writes its plot to build/run/lock_transient.png:

    make sim

`make plots` makes the same run and redraws the committed doc/lock_transient.png.

Draw the vco in Magic from the kit's device generators (layout/*.tcl) into build/layout/vco.gds, and redraw the committed picture of it, doc/vco_layout.png:

    make layout
    make layout-plot

Run every test: the netlists and the layout, then pytest and `signoff run` on each configuration in signoff/ side by side, each part's output kept in its own log under build/check and printed when all have ended, and the pending list. The target fails if any part fails. The drawn vco's configuration runs at a lower priority, so that it uses the cores that the whole design's configuration leaves idle.

    make check

Run the logic bench (the reset test and the cocotb cases around the model), or map the logic onto the kit's standard cells and print the cell count:

    make logic
    make synth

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
| tb/ | the reset test and the cocotb bench of the logic |
| signoff/ | configuration, the locked limits, the pending list |
| tests/ | pytest cases, their inputs (tests/cases) and the planted faults (tests/faults) |
| doc/ | datasheet, design review, design notes, plots |
