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
| Duty after trim at tt, worst cycle of 4 mismatch samples (of the row's 8) | 47.989 to 51.901 % | 48 to 52 % | duty tt |
| Period step after trim at tt, 4 mismatch samples | 25.7 to 66.5 ps | 20 ps (stretch) | duty tt |
| Duty bench CPU time a sample at tt, ngspice on one thread | 813 to 943 s | 2.5 min planned | duty tt |

Run "loop CORNER" is the loop bench of signoff/filar_twin.toml at that corner (`python -m filar.loop`; `make sim` runs it at tt outside signoff), and run "ring CORNER" is its ring bench (`python -m filar.ring`), each as `signoff run signoff/filar_twin.toml` ran it in `bash .ci/run` on a fresh clone of commit 7bf5c66 with an empty HOME, on 2026-12-22. That run passed pytest (71 cases) and ended SIGNOFF OPEN with these rows met and everything else on signoff/pending; its six bench runs shared the machine's cores, and the whole of .ci/run took 36 minutes. The CPU times are those that the loop bench printed in that run. The bench of 2026-12-21 had taken 919 to 1030 s in CI that day and 2059 s at tt alone on 2026-12-22, when the machine ran the same decks about twice as slowly; doc/notes/loop-bench-cost.md gives the cause and the changes that brought it back under 30 minutes. doc/loop.md gives the loop bench's steps, and lock_transient.png is drawn from the data of that run at tt. The ring's range also exceeds the 400 to 610 MHz that the plan asks of the schematic at every corner, because layout will slow the ring.

Run "duty tt" is the duty bench (`python -m filar.duty`) as `signoff sim signoff/filar_twin.toml duty --corner tt -j 1` ran it on commit 99ef4f4 on 2026-12-22, before the tap buffers' resizing and the ring bias rework were merged; its samples and the closed trim search are in the datasheet.

Block figures at each corner are in the datasheet (doc/datasheet.md).

## Use

You need the kit ihp-sg13g2 under PDK_ROOT (default /opt/pdk), xschem, ngspice 45 and `signoff`, the project's sign-off command. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the closed loop at the typical corner. It builds the netlists and a Python environment, prints lock_error_ps and power_mw, and writes doc/lock_transient.png:

    make sim

Run every test: the netlists, pytest, `signoff run` on each configuration in signoff/, and the pending list:

    make check

Block benches run one at a time, for example `make bench BENCH=div CORNER=slow`. `make swaps` reruns the behavioural loop with the blocks moved to transistors one at a time, and `make acquisition CORNER=slow` checks the divider behind the ring's fastest and a release of vc_hold after a long up pulse. Their results are recorded in doc/loop.md.

## Folders

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file |
| spice/ | vco.spice and filar_twin.spice, the levels above the leaves |
| bench/ | ngspice decks, the bump-and-line load, the behavioural stand-ins |
| filar/ | Python: ngspice runs, edge measurement, the loop bench, tuning curves |
| signoff/ | configuration, the locked limits, the pending list |
| tests/ | pytest cases and their inputs |
| doc/ | datasheet, design review, design notes, plots |
