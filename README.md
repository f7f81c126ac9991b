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

Every figure comes from the schematic (transistors of the kit with estimated wire loads), not from an extracted layout, and names the run that made it. The limits are the specification's. Rows not yet met or not yet built are listed in signoff/pending with their reasons.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Lock error at tt, last 20 reference cycles | 18.1 ps | 100 ps | loop tt |
| Lock error at slow (divide by 11), fast (divide by 9) | 33.8 ps, 34.6 ps | 100 ps | loop slow, loop fast |
| Power at tt, 1.1 GHz into the load (vdd and vddo) | 3.75 mW | 16 mW (stretch 10) | loop tt |
| Loop bench CPU time at tt, slow, fast, ngspice on one thread | 1619, 1389, 1557 s | 30 min a corner | loop tt, slow, fast |
| Ring range at tt, slow, fast | 268.2 to 682.0, 320.1 to 781.3, 263.0 to 661.5 MHz | 430 to 570 MHz | ring tt, slow, fast |
| Least band overlap at tt, slow, fast | 73.7, 56.1, 88.5 MHz | 20 MHz | ring tt, slow, fast |
| Logic bench around the model: failed cases, unknown outputs after reset | 0 of 20, 0 of 21 bits | 0, 0 | logic |
| Random jitter at slow, 10 kHz to 25 MHz, estimate from the ISF and .noise (missed) | 134.1 ps | 15 ps | noise slow |
| Loop bandwidth, worst of ÷9 to ÷11, at tt, slow, fast (model) | 3.32 to 3.38, 2.80 to 2.82, 3.33 to 3.34 MHz | 2 to 4.5 MHz | model tt, slow, fast |
| Phase margin, worst ratio, at tt, slow, fast (model) | 58.9°, 59.2°, 59.4° | at least 50° | model tt, slow, fast |
| Reference spur at the ring, worst ratio, at tt, slow, fast (model) | −53.9, −57.9, −48.2 dBc | −35 dBc | model tt, slow, fast |
| Lock from reset at tt, slow, fast (model around the RTL) | 13.54, 12.26, 12.26 us | 30 us | model tt, slow, fast |
| Random jitter at slow, model bench's own fit (missed) | 112.9 ps | 15 ps | model slow |

Run "loop CORNER" is the loop bench of signoff/filar_twin.toml at that corner (`python -m filar.loop`; `make sim` runs it at tt outside signoff), and run "ring CORNER" is its ring bench (`python -m filar.ring`), each as `signoff run signoff/filar_twin.toml` ran it in `bash .ci/run` on a fresh clone of commit 7bf5c66 with an empty HOME, on 2026-12-22. That run passed pytest (71 cases) and ended SIGNOFF OPEN with these rows met and everything else on signoff/pending; its six bench runs shared the machine's cores, and the whole of .ci/run took 36 minutes. The CPU times are those that the loop bench printed in that run. The bench of 2026-12-21 had taken 919 to 1030 s in CI that day and 2059 s at tt alone on 2026-12-22, when the machine ran the same decks about twice as slowly; doc/notes/loop-bench-cost.md gives the cause and the changes that brought it back under 30 minutes. doc/loop.md gives the loop bench's steps, and lock_transient.png is drawn from the data of that run at tt. The ring's range also exceeds the 400 to 610 MHz that the plan asks of the schematic at every corner, because layout will slow the ring.

Run "logic" is the logic bench of signoff/filar_twin.toml (`python -m filar.logic`, `make logic`), which runs the sequencer RTL in Icarus under cocotb around the time-domain model; it comes from the model with fits typed from the datasheet, not from transistors. The datasheet's "Start-up sequence" section gives its cases, run and commit.

Run "model CORNER" is the model bench of signoff/filar_twin.toml (`python -m filar.modelbench`), run as `signoff sim signoff/filar_twin.toml model --corner CORNER` on 2026-12-22 (commits cea789e at slow, a6984cf at tt, 602c0e8 at fast); it fits the phase-domain model from block benches at the corner and took 601, 730 and 699 s of ngspice CPU at tt, slow and fast. The datasheet's section Loop model gives the fits.

Run "noise slow" is `python -m filar.noise --corner slow --fit tests/cases/fit_slow_datasheet.json` on commit eb5800b (2026-12-22), 187 and 254 s of ngspice CPU in two runs, with a loop fit typed from the datasheet until the model bench makes its own; the datasheet's section Jitter estimate gives the method and the split by source.

Block figures at each corner are in the datasheet (doc/datasheet.md).

## Use

You need the kit ihp-sg13g2 under PDK_ROOT (default /opt/pdk), xschem, ngspice 45, Icarus Verilog 13 and `signoff`, the project's sign-off command, and Yosys with read_slang for `make synth`. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the closed loop at the typical corner. It builds the netlists and a Python environment, prints lock_error_ps, power_mw and agreement_pct, and writes its plot to build/run/lock_transient.png:

    make sim

`make plots` makes the same run and redraws the committed doc/lock_transient.png.

Run every test: the netlists, pytest, `signoff run` on each configuration in signoff/, and the pending list:

    make check

Run the logic bench (the reset test and the cocotb cases around the model), or map the logic onto the kit's standard cells and print the cell count:

    make logic
    make synth

Block benches run one at a time, for example `make bench BENCH=div CORNER=slow`. `make swaps` reruns the behavioural loop with the blocks moved to transistors one at a time, and `make acquisition CORNER=slow` checks the divider behind the ring's fastest and a release of vc_hold after a long up pulse. Their results are recorded in doc/loop.md.

## Folders

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file |
| spice/ | vco.spice and filar_twin.spice, the levels above the leaves |
| bench/ | ngspice decks, the bump-and-line load, the behavioural stand-ins |
| filar/ | Python: ngspice runs, edge measurement, the loop bench, tuning curves, the model, the logic bench |
| rtl/ | the sequencer logic in SystemVerilog |
| tb/ | the reset test and the cocotb bench of the logic |
| signoff/ | configuration, the locked limits, the pending list |
| tests/ | pytest cases, their inputs (tests/cases) and the planted faults (tests/faults) |
| doc/ | datasheet, design review, design notes, plots |
