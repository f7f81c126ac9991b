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
| Lock error, last 20 reference cycles (transistor loop) | 8.97 ps | 44.09 ps | 30.43 ps | 100 ps | loop CORNER |
| Power, 1.1 GHz into the load, vdd and vddo (transistor loop) | 4.30 mW | | | 16 mW (stretch 10) | loop tt |
| Phase-step agreement of model and transistors (open) | 28.85 % | 27.99 % | 45.01 % | 20 % | loop CORNER |
| Loop bench CPU time, ngspice on one thread | 1161 s | 1048 s | 1135 s | 20 min planned | loop CORNER |
| Ring range, lowest to highest | 287.7 to 838.5 MHz | 305.6 to 841.4 MHz | 295.7 to 830.3 MHz | 430 to 570 MHz | ring CORNER |
| Least band overlap | 92.7 MHz | 64.9 MHz | 103.0 MHz | 20 MHz | ring CORNER |
| Band drift margin, -40 to 125 C both ways (project's row; open at fast) | 0.123 V | 0.051 V | -0.645 V | 0 V | ring CORNER |
| Loop bandwidth, lowest and highest of ÷9 to ÷11 (model) | 3.14 to 3.20 MHz | 2.49 to 2.50 MHz | 3.09 to 3.11 MHz | 2 to 4.5 MHz | model CORNER |
| Phase margin, worst ratio (model) | 60.0° | 61.3° | 60.5° | at least 50° | model CORNER |
| Reference spur at the ring, worst ratio (model) | −53.9 dBc | −59.3 dBc | −48.8 dBc | −35 dBc | model CORNER |
| Lock from reset, RTL around the model | 12.26 us | 12.26 us | 12.26 us | 30 us | model CORNER |
| Random jitter, 10 kHz to 25 MHz, estimate (open) | | 117.8 ps | | 15 ps | model slow |
| Duty after trim, even and odd cycles over 8 mismatch samples (open) | 47.714 to 52.749 % | 47.065 to 53.674 % | 48.233 to 52.322 % | 48 to 52 % | duty CORNER |
| Period step after trim, 8 mismatch samples (stretch, open) | 29.4 to 91.2 ps | 38.5 to 119.8 ps | 21.1 to 83.0 ps | 20 ps | duty CORNER |
| Logic bench: failed cases, unknown outputs after reset | 0, 0 | | | 0, 0 | logic |
| Drawn vco: ring range, lowest to highest (extracted) | 258.5 to 609.6 MHz | 273.4 to 601.8 MHz | 263.7 to 606.5 MHz | 430 to 570 MHz | vco ring CORNER |
| Drawn vco: least band overlap (extracted) | 84.8 MHz | 60.4 MHz | 92.7 MHz | 20 MHz | vco ring CORNER |
| Drawn vco: area, DRC, LVS | 19400 um², no violation, 306 devices and 12 ports match | | | zero errors, match | vco |

Runs "loop CORNER", "ring CORNER", "model CORNER" and "duty CORNER" are the loop, ring, model and duty benches of signoff/filar_twin.toml (`python -m filar.loop`, `python -m filar.ring`, `python -m filar.modelbench`, `python -m filar.duty`) as `signoff run signoff/filar_twin.toml` ran them in `bash .ci/run` on a fresh clone of commit 4c601c9 with an empty HOME, on 2026-12-23. That run passed pytest (226 cases), and its spec check read 12 of 19 items passed, every other item on signoff/pending, in 2819 s; its three faults were caught in 1515 s, and the verdict was SIGNOFF OPEN. The whole of `bash .ci/run` took about 117 minutes on the machine's 8 cores, and it failed at its last configuration, signoff/vco.toml, as the next paragraph says. The ring bench took 1208, 964 and 1139 s of ngspice at tt, slow and fast, the model bench 518, 747 and 639 s, and the duty bench 338 to 463 s a mismatch sample. The model bench fits the model from block benches at the corner, and the datasheet's section Loop model describes the fits (its tables there come from earlier runs on the same bias, named with their commits). The duty bench runs each corner's eight mismatch samples, and the datasheet's section Duty cycle after trim lists every sample. Run "logic" is the logic bench (`python -m filar.logic`), the RTL in Icarus around the model with fits typed from the datasheet. The jitter is an estimate from the ring's impulse sensitivity and .noise, never a noisy transient (datasheet, Jitter estimate).

Runs "vco ring CORNER" and "vco" are the ring bench and the DRC, LVS and extraction checks of signoff/vco.toml, which judges the drawn vco alone on its extracted netlist (capacitance only), in the same CI run. In that run DRC found no violation, LVS matched 306 devices and 12 ports and the layout fault was caught, but the ring rows failed, because the ring bench listed the divider, driver, pump and filter, which have no layout, so signoff did not judge them on the extracted vco. Commit 123d067 gives the bench the vco alone and lets the ring bench take those blocks from their schematics. On a fresh clone of 123d067 with an empty HOME, pytest passed (226 cases) and `signoff run signoff/vco.toml` gave SIGNOFF PASS, with the ring rows above on the extracted vco (1800, 1446 and 1742 s of ngspice at tt, slow and fast). A whole `bash .ci/run` on 123d067 was not run; the filar_twin figures are from the run on 4c601c9, whose inputs 123d067 changes only in filar/ring.py, where the added blocks are skipped when the netlist already holds them. The whole design's benches still run the vco's schematic (signoff/pending, vco-layout-in-benches).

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
