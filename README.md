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
| Lock error at tt, last 20 reference cycles | 19.2 ps | 100 ps | loop tt |
| Power at tt, 1.1 GHz into the load (vdd and vddo) | 3.10 mW | 16 mW (stretch 10) | loop tt |
| Loop bench CPU time at tt, ngspice on one core | 703 s | 30 min | loop tt |
| Ring range at tt, slow, fast (schematic target 400 to 610 MHz) | 273.6 to 691.4, 327.4 to 786.0, 267.1 to 670.1 MHz | 430 to 570 MHz | ring tt, slow, fast |
| Least band overlap at tt, slow, fast | 76.1, 57.4, 90.9 MHz | 20 MHz | ring tt, slow, fast |

Run "loop tt" is `make sim`, the loop bench of signoff/filar_twin.toml at tt (`python -m filar.loop --corner tt`), made on 2026-12-21 on the schematics of the commit that added these figures; doc/loop.md gives its steps and lock_transient.png its transient. Runs "ring CORNER" are `python -m filar.tuning --corner CORNER` (bench/ring.spice) on the same day; the ring rows of the specification are still judged only once the configuration has a ring bench, so they stay on the pending list.

Block figures at each corner are in the datasheet (doc/datasheet.md).

## Use

You need the kit ihp-sg13g2 under PDK_ROOT (default /opt/pdk), xschem, ngspice 45 and `signoff`, the project's sign-off command. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the closed loop at the typical corner. It builds the netlists and a Python environment, prints lock_error_ps and power_mw, and writes doc/lock_transient.png:

    make sim

Run every test: the netlists, pytest, `signoff run` on each configuration in signoff/, and the pending list:

    make check

Block benches run one at a time, for example `make bench BENCH=ring CORNER=slow`.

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
