# FILAR-TWIN datasheet

FILAR-TWIN multiplies a 50 MHz reference by 9, 10 or 11 in a four-stage differential ring and forwards twice the ring rate, 0.9 to 1.1 GHz, to a bump. The doubled clock is the exclusive-OR of the ring's quadrature taps X and Y, each taken through a duty-cycle-balanced differential-to-single-ended buffer. The AND of the same taps clocks the divider, so both taps carry equal loads. A duty-cycle detector compares the RC average of the output with a reference on the driver's own supply, and a four-bit trim in the X buffer sets the output duty cycle after lock.

All figures in this sheet come from the schematic: kit transistors, kit resistors and capacitors, with estimated wire loads (cparasitic) on the nets between cells. None comes from an extracted layout yet. Each figure names the run that made it. A run named `bench NAME CORNER` is `make bench BENCH=NAME CORNER=CORNER`, and `loop CORNER` is the loop bench of signoff/filar_twin.toml at that corner.

## Operation

The loop locks the divided ring (fb_clk) to ref_in. The ring's frequency falls as vctrl rises, so the pump discharges vctrl while the reference leads (up) and charges it while the divider leads (dn). The band code picks one of eight capacitance steps on every ring node; a higher code lowers the frequency. vc_hold opens the pump and holds vctrl at half the supply, which is where the band search counts the ring.

## Ports

| Port | Direction | Function |
|---|---|---|
| ref_in | in | 50 MHz reference, from a standard-cell buffer |
| band2..band0 | in | band code; a higher code lowers the ring frequency |
| trim3..trim0 | in | X-buffer legs; code 8 matches the fixed legs of the Y buffer; a higher code raises the duty cycle |
| nsel1..nsel0 | in | divide ratio 9, 10, 11 for codes 0, 1, 2 (code 3 divides by 10) |
| vc_hold | in | opens the pump and holds vctrl at 0.5·vdd |
| comp_clk | in | comparator strobe; the rising edge decides |
| comp_out | out | 1 when the output duty cycle is above 50.4 % |
| fb_clk | out | divider output |
| clk_out | out | forwarded clock into the bump and line |
| vdd, vddo, vss | supply | core and driver supplies, 1.2 V ± 5 % each, independent |

## Closed loop

The loop bench runs the whole deck on transistors at a corner from the band that the search would choose, with vctrl preset at the lock voltage and the reference 1 ns ahead of the divider, for 1.5 us (loop.md). Runs: `loop CORNER`, in CI on commit 7bf5c66 (2026-12-22).

| Figure | tt | slow | fast |
|---|---|---|---|
| Output frequency (GHz) | 1.1 | 1.1 | 0.9 |
| Band chosen, lock voltage (V) | 1, 0.455 | 2, 0.518 | 2, 0.594 |
| Largest phase error, last 20 reference cycles (ps) | 18.1 | 33.8 | 34.6 |
| Power of vdd and vddo (mW) | 3.75 | 3.39 | 3.77 |

## Duty cycle after trim

The duty bench (`duty` in signoff/filar_twin.toml, filar/duty.py) judges the duty row and the period_step stretch row on the ring with its buffers and doubler, the divider, the driver into the bump-and-line load and the detector, one mismatch sample a run. Each sample gets the kit's mismatch models and its own fixed seed, and runs these steps:

1. The band search is replayed at the pump's hold voltage, and the lock voltage of the chosen band is found within 0.5 % of the target, with the loop bench's functions. vctrl then comes from a bench source.
2. One transient steps the trim from code 0 to 15, 7.5 ns a code, through kit buffers driven by PWL sources with 50 ps edges. The last 5 ns of each code give the mean duty of the even and the odd output cycles and the average duty, which is the mean level of clk_out over whole cycles as a share of vddo (what the detector's filter sees).
3. The detector runs alone on a clock of set duty from a kit buffer on vddo, strobed through a kit buffer 200 ns after its filters start. A short run calibrates the buffer's shift of the average, and five runs then bisect the average duty at which comp_out turns to 1.
4. The four-bit search is replayed on the average duty of each code against that threshold. From code 8 and the top bit down, a bit is kept when the average lies below the threshold.
5. A run at the chosen code prints the worst even and the worst odd cycle, both as duty_pct, and the largest difference of adjacent output periods, rising edge to rising edge or falling to falling (period_step_ps).

The kit draws each device's mismatch in netlist order, so every run of a sample that contains the ring uses one chain deck with only its sources changed, and the detector is the first instance of both that deck and the threshold deck (duty-mismatch-draw-order.md). The bench also prints the largest step between adjacent codes, the duty range left above and below the chosen code, the output frequency and ngspice's CPU time. You can run one sample outside signoff with `python -m filar.duty --corner tt`, which uses the typical models without mismatch.

### Results at tt

Run: `signoff sim signoff/filar_twin.toml duty --corner tt -j 1` on commit 99ef4f4 (2026-12-22), with the row's eight samples (seeds 1 to 8), schematic. The table lists the samples that finished.

| Sample | Band, lock voltage (V) | Output (MHz) | Threshold (% of vddo) | Code | Even / odd duty (%) | Period step (ps) | Largest trim step (%) | Range left up / down (%) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 1, 0.450 | 1098.4 | 50.191 | 6 | 49.917 / 49.449 | 25.7 | 0.837 | 6.90 / 4.45 | 877 |
| 2 | 2, 0.502 | 1097.6 | 50.543 | 10 | 48.832 / 51.819 | 53.9 | 0.713 | 3.35 / 6.46 | 813 |
| 3 | 0, 0.381 | 1098.1 | 50.437 | 9 | 51.901 / 49.157 | 50.0 | 0.833 | 4.25 / 6.62 | 943 |
| 4 | 0, 0.579 | 1096.8 | 50.339 | 8 | 51.652 / 47.989 | 66.5 | 0.998 | 5.38 / 6.30 | 833 |

The duty row fails at tt: sample 4's odd cycles read 47.989 %, under the 48 % limit, after a correct search. Over the 4 samples that were run every cycle lies between 47.989 and 51.901 %, and the worst is 47.989 %. The run was stopped after 4 of its eight samples at the end of the working session, so the row at tt over eight samples, and the slow and fast corners, are still to be run. The even and odd cycles differ by up to 3.66 % of duty after trim, which the trim cannot reach, and the period step reads 25.7 to 66.5 ps against the 20 ps stretch row (duty-tap-mismatch.md). The detector's threshold lies between 50.191 and 50.543 % of vddo, moved from its design value of 50.4 % by the mismatch of the reference divider and the comparator (with seed 1 the reference alone sits at 50.24 % of vddo in .op). The largest step between adjacent codes reaches 0.998 %, above the 0.8 % to which the detector's half-step offset turns truncation into rounding, and at least 3.35 % of range is left on either side of the chosen code. These figures come from the tap buffers and ring bias before their rework for mismatch and temperature, which the project has since merged.

A sample costs 813 to 943 s of one-thread ngspice on this machine, against the plan's 2.5 minutes. Most of it goes to the six or seven ring runs of the band and lock-voltage search, each of which takes about 120 s on the chain deck against about 50 s on the loop bench's ring deck. The cause of that difference has not been found. At this cost the 24 samples of CI take about 5.5 CPU-hours.

### Driver supply apart from vdd

`make duty-supplies` runs the bench at tt without mismatch with vddo 5 % above and 5 % below vdd. The ring runs on vdd alone, so one band search serves both cases.

This target has not been run yet. The CPU time of the session went to the closed search and to the rerun at tt that the fault in duty-mismatch-draw-order.md called for, with one ngspice process at a time. The detector's reference divider sits on vddo so that the threshold follows the driver's supply, and this run is the check of that.

### Closed trim search

`make duty-closed` runs the search on transistors at tt without mismatch, with the detector in the loop, in one transient of 1.5 us. The sequencer's search is stood in for by XSPICE digital logic: one flip-flop a bit, set at its trial and clocked two reference cycles after the strobe with the inverse of comp_out, driving the trim pins through bridges with 50 ps edges and kit buffers. Each bit gets 16 reference cycles of settling, a strobe from a kit buffer, and its decision, as in the TRIM state. Run: `make duty-closed` on commit b2f9196 (2026-12-22), schematic.

| Figure | Value |
|---|---|
| Band, lock voltage | 1, 0.458 V |
| comp_out at the decisions of codes 8, 12, 10, 9 | 0, 1, 1, 1 |
| Final code | 8 |
| Even / odd duty after the search (%) | 49.865 / 49.886 |
| Period step after the search (ps) | 0.52 |
| Output frequency (MHz) | 1098.5 |
| ngspice CPU time, whole run (s) | 1800 |

The search settles on code 8 at 49.87 %, inside the duty row. A development run of the replay at tt without mismatch (band 1, 0.455 V, on the bench before commit 4b63edf) read code 9 at an average duty 0.010 % below its threshold of 50.388 %, so the closed search and that replay differ only in a decision that lies within 0.01 % of the threshold. The closed run cost 1800 s, about 1500 s of it in the 1.5 us transient, which is why CI replays the search instead.

## Blocks

### pfd and cp

The PFD is two kit reset flip-flops with D tied high and an AND with one inverter in the reset path. The pump steers two cascoded mirrors, biased from a reference that copies vdd/4 across rppd so that Icp·R holds over the resistor corner, between vctrl and a dump node that a follower holds at vctrl. Runs: `bench pfd_cp tt` after the start-up change; slow and fast from the same deck before it.

| Figure | tt | slow | fast |
|---|---|---|---|
| Reset pulse (ps) | 426 | 609 | 305 |
| Icp up / dn at 0.55 V (uA) | 19.1 / 18.9 | 16.8 / 16.4 | 23.7 / 23.4 |
| Up/down mismatch over the window (%) | -2.9 to 0.6 | -4.2 to 1.7 | -3.0 to 0.2 |
| Net charge a cycle in phase, 0.3 V / 0.55 V / top (fC) | 0.64 / 0.33 / 0.16 | 0.36 / -0.35 / -0.61 | 0.93 / 0.73 / 0.59 |
| Hold voltage (V) | 0.531 | 0.507 | 0.558 |
| Pump static current (uA) | 82 | 69 | 101 |

The reset pulse is longer than the 150 to 250 ps of the plan's budget at every corner, because the kit flip-flop's own reset path takes about 330 ps at tt (pfd-reset-pulse.md). There is no dead zone. The net charge in phase is above the 0.3 fC aim except at tt's upper window, and it sets a static phase offset of up to 40 ps (cp-net-charge.md).

### lpf

R is four rppd strips of 1 × 29.9 um (31.0 kOhm), C1 four cap_cmim of 50 × 50 um (15.0 pF) and C2 one cap_cmim of 10 × 9.9 um (0.15 pF), which with the ring's vctrl load and wiring makes the planned 0.20 pF.

### vco

The ring's range comes from the ring bench of the configuration (`ring CORNER`, every band at both ends of the control window, with the buffers, doubler, divider and driver as loads). The fastest the ring can run, band 0 with vctrl at ground, comes from `bench acquisition CORNER`. Kvco and the vco's power come from the tuning bench (`python -m filar.tuning --corner CORNER`, bench/ring.spice, six control voltages a band), whose runs on the final schematics made tuning_curves.png. It reads the same range within 2 %.

| Figure | tt | slow | fast |
|---|---|---|---|
| Lowest frequency, band 7 at vdd - 0.4 V (MHz) | 268.2 | 320.1 | 263.0 |
| Highest frequency, band 0 at 0.3 V (MHz) | 682.0 | 781.3 | 661.5 |
| Least overlap of adjacent bands (MHz) | 73.7 | 56.1 | 88.5 |
| Band 0 at vctrl = 0 (MHz) | 784.8 | 861.9 | 759.4 |
| Kvco at the band nearest 550 MHz (MHz/V) | 325 (band 1) | 284 (band 2) | 346 (band 0) |
| Kvco in the lock region over its centre value | 0.94 to 1.05 | 0.86 to 1.04 | 1.00 to 1.05 |
| vco power, band 4 at 0.5 V (mW) | 1.80 | 1.76 | 2.12 |

The range exceeds the 400 to 610 MHz that the plan asks of the schematic at every corner. The vco draws more than the plan's 1.5 mW because four full buffers load the ring, two of them dummies that keep the nodes evenly loaded. The replica bias follows vctrl with a bandwidth of 240 MHz or more (bench/ring_bias_ac.spice). At a fixed band and vctrl the ring runs about 40 % faster at 125 C than at -40 C (tt process), more than a band spans, so a large temperature change after calibration calls for a new band search (vco-ring.md). The figures in this table were taken with the first buffers. The resized buffers (buffer-offset.md) draw about 1.7 mW more in all four and add about 40 fF to each ring node, which nearly doubles the node's capacitance. With them, band 0 at vctrl = 0 runs at 407 MHz at tt and 464 MHz at slow, against 785 and 862 MHz before, so the whole tuning range falls by about half until the ring is re-centred for that load. These two figures come from a working copy of bench/acquisition.spice that times clk1x edges 10 to 20 of one 120 ns run (ratio 11, 2026-12-22, commit de0cd2c). The ring bench at slow (`signoff sim signoff/filar_twin.toml ring --corner slow`, 2026-12-22, the same commit) reads 421 MHz for band 0 at 0.30 V against 781 MHz before, and fails in band 7 at 0.74 V, where the ring no longer gives 17 clk1x edges within its run.

### Buffers and doubler

Each buffer is two mirror-image differential-to-single-ended halves on a fixed tail from the ring's bias, giving true and complement outputs. The trim legs are binary capacitor steps on the X buffer's mirror node; a higher code removes capacitance and moves both X edges earlier. The doubler's XOR and XNOR halves take X and Y edges through mirror-image devices. Runs: `make bench BENCH=doubler CORNER=...` (bench/doubler.spice), ring-like taps at 550 MHz with the ring's own bias, on the schematic of commit de0cd2c and the bench of commit e7a5f80, 2026-12-22.

| Figure | tt | slow | fast |
|---|---|---|---|
| Spread of the four transitions into clk2x (ps) | 0.82 | 8.21 | 0.08 |
| clk2x duty, even / odd cycles (%) | 50.07 / 50.07 | 50.87 / 50.87 | 50.00 / 50.00 |
| Trim step, codes 0 to 1, 7 to 9 and 14 to 15 (% of duty) | 0.68 to 0.72 | 0.57 to 0.63 | 0.64 to 0.67 |
| Trim range up to code 15 (% of duty) | 4.96 | 4.31 | 4.63 |
| Supply current of one buffer (uA) | 550 | 516 | 674 |

At fast and 450 MHz (the same deck with fring = 450e6) the steps are 0.52 to 0.55 % and code 14 reaches 3.22 %. Every step the bench measures, and the mean step from code 0 to 15, lies within 0.3 to 0.8 % at each corner, and the range reaches ±3 % by code 14. The four transitions spread by 8.2 ps at slow, over the plan's 3 ps. The spread lies between the X and the Y paths (294 against 303 ps from the doubler inputs), not between rising and falling edges, so it moves the mean duty, which the trim removes, and leaves the even and odd cycles equal. The ring node model of the bench carries 110 fF, 40 fF less than before, because the buffer's input now adds that much and the ring is re-centred to keep its swing (tap 0.70 to 1.18 V at tt).

Each output's duty over mismatch comes from the probe deck bench/buffer_mismatch.spice, run as `python -m filar.mismatch bench/buffer_mismatch.spice --corner CORNER --seeds 12 --param swing=S --param cin_added=C`. It drives one X buffer at code 8 and one Y buffer from ring-like taps, with the doubler and its loads behind them, and the kit's mismatch sections with seeds 1 to 12. The swing S is the ring node's low-to-high swing, 0.5 V at tt and 0.39 V at slow. C is the input capacitance the buffer adds beyond the first design's (0 for the first design, 42 fF now), which the re-centred ring absorbs.

| Figure, 12 seeds | tt, before | tt, after | slow, before | slow, after |
|---|---|---|---|---|
| Duty sigma of x, xb, y, yb, least to largest (%) | 0.88 to 1.28 | 0.31 to 0.44 | 1.04 to 1.65 | 0.42 to 0.58 |
| Duty sigma of the X and Y pairs as the doubler sees them (%) | 0.92 / 1.18 | 0.28 / 0.38 | 1.03 / 1.50 | 0.44 / 0.55 |
| Input capacitance at the ring node (fF) | 8.5 | 47.0 | 9.0 | 51.8 |

"Before" is the schematic of commit 2f1a882, run on 2026-12-22 with C = 0, and "after" that of commit de0cd2c. The duty budget allows each tap 0.2 %, and the buffer does not meet that (buffer-offset.md). A hand estimate agrees. A pair device of 9/0.26 um has 3.9 mV·um / √2.34 um² = 2.5 mV of threshold sigma, and at slow an output moves (by the sensitivity deck of buffer-offset.md) 0.09 to 0.11 % of duty per mV of a pair device in its own half and 0.06 to 0.08 % per mV in the other half, which gives about 0.45 % from the pairs alone. The input capacitance grows by about 39 fF at tt and 43 fF at slow on every ring node, since the two idle buffers load stages 2 and 4 alike.

### div

Runs: `bench div CORNER`. Ratios 9, 10 and 11 count right at 550 MHz and 1.0 GHz at every corner, from power-up within two output periods. The divider counts right up to 1.4 GHz at slow, 2.0 GHz at tt and at least 2.5 GHz at fast. Power is 75 to 79 uW at tt and 550 MHz. Behind the ring's fastest, with the real buffers and AND (`bench acquisition CORNER`), it counts exactly 9, 10 and 11 at every corner. That run was made with the first buffers. With the resized ones, bench/acquisition.spice fails at slow (2026-12-22, commit de0cd2c), because the slower ring leaves its sixth divider edge beyond the 120 ns run. In the working copy above the divider counts 11 at tt and slow.

### drv

Runs: `bench drv CORNER`, into the bump-and-line load at 1.1 GHz.

| Figure | tt | slow | fast |
|---|---|---|---|
| Rise / fall, 10 to 90 % (ps) | 62.7 / 60.7 | 86.4 / 86.6 | 45.6 / 46.0 |
| Rise less fall, vddo at vdd, +5 %, -5 % (ps) | 2.0 / 2.2 / 1.6 | -0.2 / 0.2 / -0.8 | -0.4 / -0.1 / -0.7 |
| vddo power with the load (mW) | 1.50 | 1.33 | 1.68 |

The chain draws about 0.7 mW beside the load's 0.8 mW, over the plan's 0.3 mW, because the output stage must meet 100 ps edges at slow (drv-chain-power.md).

### dcd

Runs: `bench dcd CORNER`, with clk_out at 1.1 GHz and a single strobe after the filters settle.

| Figure | tt | slow | fast |
|---|---|---|---|
| Reference (% of vddo) | 50.400 | 50.400 | 50.400 |
| Threshold in duty (%) | 50.448 | 50.458 | 50.434 |
| Ripple at the strobe (mV) | 0.040 | 0.033 | 0.069 |

The comparator's offset sigma is 0.77 mV over 24 mismatch samples at tt (a probe deck outside CI). Strobes 20 ns apart disturb each other near the threshold, so the trim search strobes once every 16 reference cycles (dcd-strobe-memory.md).


## Start-up sequence

The sequencer logic is not built yet. It will run the states below from reset, clocked by ref_in, and the analog blocks above are sized for them.

| State | Action |
|---|---|
| BIAS | vc_hold set, band 4, trim 8, for 32 reference cycles |
| BAND | binary search from the top bit over 32-cycle counts of fb_clk, keeping a bit while the ring is too fast; then bands b and b+1 are counted over 64 cycles and the nearer is kept |
| LOCK | vc_hold released; locked after 4 successive 64-cycle windows within ±1; lock_fail after 8 windows without that |
| TRIM | 4-bit search on comp_out, one strobe every 16 reference cycles |
| RUN | loss-of-lock watch |

Two rules come from the review of the plan. The lock detector keeps the running difference between the fb_clk count and the reference count from the start of lock qualification through RUN, and clears locked (setting lost_lock) when it leaves ±1, so that a slow slip of under one count a window is still caught. The trim legs reach the required ±3 % of duty by code 14 at every corner, and a search that ends at code 15 reports trim out of range (trim_fail), so that the extra strobe is never taken as the only evidence.

## Plots

Both plots are generated and committed with their generators. lock_transient.png is written by `make sim` (filar/loop.py at tt); the committed copy was drawn by the same code (filar.loop.judge) from the data of the loop bench at tt in CI on commit 7bf5c66. tuning_curves.png is written by `python -m filar.tuning --replot` from the tables of the three tuning runs.

## Open items

Rows of the specification that are not met or not built yet are listed in signoff/pending, which `make check` prints.
