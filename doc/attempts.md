# Attempts at missed limits

Each attempt at a limit that a run missed, with what changed, the figure and the run that gave it. Only a change that was run counts as an attempt. A row numbered 0 gives the figure before the first attempt, and a row marked "no change" is a run that changed nothing aimed at the row; neither is counted. The lock row was met at every corner on the second attempt, and the loop bench came back within 30 minutes a corner on its second attempt. The attempts at the model's agreement and at 20 minutes a corner follow.

## lock (every corner), loop bench

| Attempt | Change | tt | slow | fast | Run |
|---|---|---|---|---|---|
| 1 | reworked buffers, tapered AND, pump start-ups; ring timed 8 to 25 ns after power-up | 252.9 ps | 506.9 ps | 133.7 ps | loop bench at each corner, 2026-12-21 |
| 2 | ring timed over 16 periods from 40 ns, after its bias has settled (loop-ring-timing.md) | 15.9 ps | 41.5 ps | 35.7 ps | loop bench at each corner, 2026-12-21 |

In CI on commit 7bf5c66 (2026-12-22) the lock figures read 18.1, 33.8 and 34.6 ps, because the bench by then preset vctrl within 0.05 % of the target frequency where the figures above came from a preset within 0.2 % (loop-bench-cost.md); the circuits did not change. The row's figures in the last CI run, on commit 4c601c9 (2026-12-23), are 8.97, 44.09 and 30.43 ps (README).

## Loop bench within 30 minutes a corner (review finding R6, the specification's closed-loop paragraph)

| Attempt | Change | tt | slow | fast | Run |
|---|---|---|---|---|---|
| 0 | the bench as it was: all eight bands and both window ends measured, one kit buffer a code | 2059 s alone; 1970 s in CI | 1837 s in CI | 2021 s in CI | `python -m filar.loop --corner tt` and CI on commit e4f1554, 2026-12-22 |
| 1 | only the searched bands measured; lock voltage bracketed from the hold point, its secant runs ended early; static codes on two shared buffers | 1566 s alone (lock error 22.25 ps) | | | `python -m filar.loop --corner tt`, 2026-12-22 |
| 2 | lock voltage to 0.05 % instead of 0.2 % | 1619 s in CI | 1389 s in CI | 1557 s in CI | CI on commit 7bf5c66, 2026-12-22 |
| 3 | the specification's two-run fallback: a 3.5 us settling run with the ring and divider fitted at the corner, and ten reference cycles on transistors; the band search and lock voltage in one paused ring run; the ring runs with the divider's input stage | 1194 s in CI | 1148 s in CI | 1252 s in CI | CI on commit 67d64a3, 2026-12-25, on a machine about twice as slow as that of attempts 0 to 2 |

The CPU times are ngspice's on one thread as the bench prints them; "in CI" means with six bench runs sharing the machine. Each attempt changes the bench, never the IP. The main 1.5 us run, an estimated 1250 s of the 1619 s at tt, is most of what remains, so the margin at tt is 10 %; doc/notes/loop-bench-cost.md has the analysis.

## jitter (slow), model estimate

Every figure is the schematic estimate of `python -m filar.noise --corner slow --fit FIT` (ISF and .noise, never a noisy transient), made on 2026-12-22 on the commit named. The ring range is at slow, over all eight bands at both ends of the control window, from the range part of `python -m filar.ring --corner slow` (its sixteen ring runs, by a probe script for attempts 3 and 4, the whole bench on commit 5ab6eaa for attempt 1). Each fit from attempt 1 on is the datasheet's slow fit with the band's curve replaced by a line through two ring runs of the loop bench's ring deck near 550 MHz, because the lock band and voltage moved. The ring's gain at the lock point was 372 MHz/V within 2 %, except for attempt 5.

| Attempt | Change | Estimate | Ring at 1 MHz | Ring range at slow | Run |
|---|---|---|---|---|---|
| 0 | the estimate as first built, on the first bias; no change to the design | 134.1 ps (ring thermal 73.8 ps, flicker bound 111.9 ps, pump 2.24 ps, filter resistor 1.99 ps, reference 0.03 ps, each alone) | −67.9 dBc/Hz | not run here | fit tests/cases/fit_slow_datasheet.json, commit eb5800b; doc/phase_noise.png was drawn by this run |
| 1 | the temperature-stable bias (supply-ratio tail reference on rppd), no change of the noise work; band 1 at 0.594 V | 109.4 ps (thermal 59.5, flicker 91.8) | −68.0 dBc/Hz | 269.6 to 771.2 MHz, overlap 68.9 MHz | fit tests/cases/fit_slow_bias.json, commit 5914dfb (bias of 9105de8) |
| 2 | replica loads M13 and M14 at 12/0.52 um, replica tail M11 at 8/0.52 um and pair M12 at 8/0.26 um, each at its old W/L | none: the ring stops at slow | none | none: the ring stops in band 0 at 0.30 V | commit fd6f4d1 |
| 3 | cell loads M4 to M7 at 12/0.26 um and replica loads M13 and M14 at 6/0.26 um, each at its old W/L; band 0 at 0.456 V | 75.7 ps (thermal 53.3, flicker 53.6) | −71.7 dBc/Hz | 233.6 to 610.7 MHz, overlap 67.7 MHz | fit tests/cases/fit_slow_loads.json as first typed, commit a4752b7 (design of 1e326ec) |
| 4 | attempt 3, then the tail reference diode M9, the replica tail M11, the amplifier tail M15, the buffer copy M20 and the cells' tails M1 at 0.52 um with their old W, so gm/I falls; band 0 at 0.586 V | 77.1 ps (thermal 58.2, flicker 50.4) | −71.8 dBc/Hz | 257.6 to 658.7 MHz, overlap 67.9 MHz | fit tests/cases/fit_slow_tails.json, commit 2a7000a (with the constant-gm share M8 at 8.5 um from 512e7a7) |
| 5 | attempt 3's loads on the bias with the constant-gm share M8 at 8.5 um (512e7a7), after attempt 4 was reverted; band 1 at 0.432 V, 343 MHz/V | 82.7 ps (thermal 56.2, flicker 60.6) | −71.3 dBc/Hz | 265.9 to 673.5 MHz, overlap 67.5 MHz | fit tests/cases/fit_slow_loads.json, commit c77f9ba |

Before attempt 1 the devices that set the noise were read from the first estimate's split by device, and the changes of vco-bias-noise.md were prepared from it; that reading changed nothing and made no estimate, so it is not counted.

In attempt 2 the replica no longer copies the cells. Its 0.52 um loads need about 60 mV more gate drive than the cells' 0.13 um loads at equal W/L, so the amplifier lowers vbp to 0.416 V and the cells' low level rises to 0.889 V against the replica's 0.636 V (operating point of the bias and four cells at slow, vctrl 0.55 V). The swing falls to about 0.25 V and the ring stops. The change was reverted in d8fbea5. The replica's loads can be lengthened only together with the cells' loads, which attempt 3 does.

Attempt 3 cuts the estimate by 3.2 dB. The ring node's capacitance rises from 72 to 105 fF, so the ring at band 0 and 0.30 V falls from 771 to 611 MHz, just above the 610 MHz that the schematic must reach. The current drawn by the bias and four cells stays at 826 uA (slow, vctrl 0.55 V), so power does not change. The replica bias still follows vctrl to 115 MHz on vbp (bench/ring_bias_ac.spice at slow, by hand). The longer loads add about 40 um² of gate area in the cells and the replica.

Attempt 4 gives no gain. The noise of M9 and M11 falls, but the constant-gm core (M3 and M4, 19 % of the ring's noise at 1 MHz) now leads, with the larger constant-gm share merged from the bias work. The bias and four cells draw 883 uA, 7 % more, and vbp still follows vctrl to 111 MHz. The change was reverted in 5c77896.

A cap_cmim filter on the fixed part of the tail reference was not run. The core's gate node (gate_p, which drives M8) and the supply-ratio mirror's gate (ratio, which drives M31) carry no control signal, so a filter there leaves the response from vctrl intact. To cut noise from 3 to 25 MHz the filter's corner must lie near 1 MHz, a time constant of about 160 ns, and every ring, noise and loop bench times the ring 40 ns after the supply ramp, so none would give a true figure without a start-up precharge of the filter. The filter would remove at most the core's and the supply-ratio path's share, about 20 % of the ring's noise at 1 MHz in attempt 4, which is 1 dB.

On the bias as it now stands, with the larger constant-gm share, the longer loads give 82.7 ps (attempt 5), and band 0 at slow reaches 673.5 MHz, so the cost in range is smaller there. The row stays unmet after five attempts. The best estimate is 75.7 ps (attempt 3), five times the specification's 15 ps, and none of the five was taken into the schematic. The row's figure on the schematic as it stands is 117.8 ps at slow, the model bench's estimate with its own fit in CI on commit 4c601c9 (2026-12-23), the same figure as in CI on commit f39eb65. Even the ring's thermal part alone gives 53 ps, and most of it is white noise of the replica bias that reaches all four cells at once through vbp and vbn, so no further lengthening of devices can close the gap (vco-bias-noise.md).

## Model agreement, loop bench (review findings R12 and R16)

agreement_pct is the largest difference of the model's and the transistors' phase-error responses, each less its final value, over the run's initial step (loop.md). The row's limit is 20 %.

| Attempt | Change | tt | slow | fast | Run |
|---|---|---|---|---|---|
| 1 | model from the run's state at the first reference edge after 40 ns, pump, filter and reset pulse typed from the datasheet | 231 % | | | `python -m filar.loop --corner tt`, 1.0 us run, 2026-12-22; the comparison of commit ad44bd7 applied afterwards to that run's data |
| 2 | pump bias preset at its operating point (loop-pump-bias-start.md), comparison from the first reference edge after 30 ns, same typed figures | 15.69 % | | | `python -m filar.loop --corner tt` on commit 7b44fbe, 0.9 us run, 2026-12-22 |
| 3 | pump, filter and edge delay from the block fits at the lock voltage, filter preset corrected for the supply ramp's kick | 24.20 % (step 535 ps) | 23.16 % (0.9 us run), 25.39 % (1.2 us run, step 900 ps) | 43.53 % (step 794 ps) | 0.9 us at slow: `python -m filar.loop --corner slow` on commit 7f83883, 2026-12-22; the rest: `signoff sim signoff/filar_twin.toml loop` on commit f9183fe, 1.2 us run, 2026-12-22 |
| 4 | model's PFD cleared after the later edge, not the later update; ring's dead time and pole fitted from a vctrl step; reference stepped 1 ns ahead at its first edge after 200 ns and the model started where its state is read (model-pfd-reset.md) | 2.57 % (step 1017 ps) | 6.73 % (step 948 ps) | 6.29 % (step 1058 ps) | `signoff sim signoff/filar_twin.toml loop --corner CORNER`, 1.2 us run, 2026-12-23, on commit 4952f4d at tt and fast and 17320b0 at slow (17320b0 changes only the step fit's order check) |

Attempt 4 meets the row at every corner. The transistors' faster pull-in of attempts 1 to 3 came from the model's PFD, which gave every error between the reset pulse and the edge delay one reset pulse of up current (review finding R26).

In attempt 1 the pump's up current was missing for the first 200 ns, so the run was no step response at all. At slow in attempt 3 the transistors pull the error in faster than the model in the first periods: from 900 ps at 46.9 ns to 573, 297 and 115 ps, where the model gives 729, 532 and 344 ps. Both then undershoot to about -180 ps (transistors) and -132 ps (model) and meet again within 2 ps after 0.8 us. In the tt run of attempt 1 the ring followed the curve of its own ring runs within 0.15 % in every divider period from the second on, and the model with these fits corrects 235 ps of a 1 ns step in its first period, which matches Icp·R·Kvco of the fits. The transistors correct about 1.5 times as much (1.4 times at tt), so the loop's proportional gain on transistors is larger than the product of the block fits. Whether the pump delivers more charge in a short pulse than its mid-pulse current says, or the ring answers a fast vctrl step more strongly than its static curve, has not been measured yet. Review finding R26 traces the gap to the model itself: its PFD clears both flip-flops one reset pulse after the later update rather than after the later edge, so every error smaller than the edge delay gets only one reset pulse of up current. In the last CI run, on commit 4c601c9 (2026-12-23), the row reads 28.85, 27.99 and 45.01 % at tt, slow and fast (README), after three attempts.

## Loop bench within 20 minutes a corner with its fit (review finding R17)

| Attempt | Change | tt | slow | fast | Run |
|---|---|---|---|---|---|
| 3 | comparison added, main run 1.0 us | 1224 s (lock error 13.10 ps) | | | `python -m filar.loop --corner tt`, 2026-12-22 |
| 4 | ring runs ended by a slower band, start run 36 ns, inverter for the counter's clock pin, pump bias preset, main run 0.9 us | 892 s (lock error 61.35 ps) | | | `python -m filar.loop --corner tt` on commit 7b44fbe, 2026-12-22 |
| 5 | block fits added, filter preset corrected for the kick | | 863 s (lock error 125.18 ps) | | `python -m filar.loop --corner slow` on commit 7f83883, 2026-12-22 |
| 6 | main run 1.2 us (tt and slow with the 36 ns start run; fast failed with it, its figure is with the 61 ns start run of commit 4094290) | 1153 s (lock error 12.42 ps) | 1133 s (lock error 65.83 ps) | 1208 s (lock error 31.41 ps) | see the results in loop.md |

| 7 | vctrl step fit added to the block fits, reference stepped at its first edge after 200 ns (main run still 1.2 us) | 1208 s (lock error 13.44 ps) | 1046 s (lock error 57.79 ps) | 1253 s (lock error 25.74 ps) | `signoff sim signoff/filar_twin.toml loop --corner CORNER`, 2026-12-23, commit 4952f4d at tt and fast, 17320b0 at slow |
| 8 | step run 55 ns instead of 64, start run 49 ns instead of 61 | | | 1214 s (lock error 25.74 ps) | `signoff sim signoff/filar_twin.toml loop --corner fast` on commit b268d0e, 2026-12-23 |

The machine was shared with other designers' runs during all of these. In attempt 7 the unchanged ring runs at tt took 220 s against 168 s in the CI run on commit f39eb65 (loop.md), and in attempt 8 the block fits at fast took 88 s against 73 s with the longer step run, so the load moved these figures by more than the changes did. Attempts 4 and 5 show the limit that the run's length sets. A 1 ns phase step leaves charge on C1, and the error's tail decays with R·C1 (0.47 us at tt, 0.57 us at slow), so at slow the error is still -125 ps at 0.5 us and -58 ps at 0.87 us. With 0.9 us the lock row fails at slow. The main run is therefore 1.2 us, which reads 65.83 ps at slow and leaves 47 s of the 20 minutes at tt. The earlier runs read lower lock errors (13.10 ps in attempt 3, 18.1 to 34.6 ps in CI with 1.5 us) from a different start: the pump's missing up current let the error grow to 2.5 ns first, and at tt the error stayed within 15 ps of zero from 0.55 us on.

## Tap duty sigma over mismatch (the duty budget's 0.2 % a tap)

Attempts 1 to 8 changed the buffer alone and were judged by a sensitivity deck in the working folder, not kept in the project, that shifts one gate by 5 mV at a time at slow with a 0.39 V ring swing and a fixed 150 fF ring node. Its prediction sums each device's sensitivity times the kit's threshold sigma for its area, for the worst output. Attempts 0 and 9 are probe runs of bench/buffer_mismatch.spice over 12 seeds (`python -m filar.mismatch`, doc/datasheet.md has the command), each giving the least and largest sigma of the four outputs.

| Attempt | Change | tt | slow | Run |
|---|---|---|---|---|
| 0 | the buffer as it was: pair 1.5/0.13 um, mirror 2/0.13 um, tail 10/0.26 um, first inverter 3/0.13 and 0.6/0.13 um | 0.88 to 1.28 % | 1.04 to 1.65 % (1.20 % predicted) | probe at tt and slow, commit 2f1a882, 2026-12-22 |
| 1 | pair 4/1 um, mirror 8/0.5 um, tail 20/0.52 um, inverters at L = 0.26 um, first current | | 2.30 % predicted | sensitivity deck, 2026-12-22 |
| 2 | pair 3/1 um alone | | 2.58 % predicted | sensitivity deck, 2026-12-22 |
| 3 | pair 12/0.25 um alone | | 2.03 % predicted | sensitivity deck, 2026-12-22 |
| 4 | every offset-bearing device at L = 0.26 um and the same W/L, first current | | 1.11 % predicted | sensitivity deck, 2026-12-22 |
| 5 | as 4 with twice the tail current, W/L and trim legs doubled | | 0.67 % predicted | sensitivity deck, 2026-12-22 |
| 6 | as 5 with four times the current, pair 12/0.26 um (3.1 um²) | | 0.54 % predicted | sensitivity deck, 2026-12-22 |
| 7 | as 5 with three times the current, pair 9/0.26 um | | 0.59 % predicted | sensitivity deck, 2026-12-22 |
| 8 | as 7 with the first inverter doubled again, or its pull-down at 0.9/0.39 um to realign the outputs | | 0.63 % and 0.82 % predicted | sensitivity deck, 2026-12-22 |
| 9 | as 7 with a narrower output pull-up and 1.25 um trim fingers (the committed buffer) | 0.31 to 0.44 % | 0.42 to 0.58 % (0.61 % predicted) | probe at tt and slow, commit de0cd2c, 2026-12-22 |

Attempt 9 was kept because four times the current bought only a tenth less sigma for another 0.6 mW and a larger ring load. The 0.2 % is not reached, and sizing alone will not reach it (buffer-offset.md).

### Attempt 10: the resized buffer with the ring re-centred for it (commit 7400e38, not taken)

The buffer of attempt 9 was put into the vco, and the ring was re-centred for its load at the same swing: each cell at twice its width and current (tail 16/0.26 um, pair 16/0.13 um, loads 12/0.13 um, so each cell is four times the replica), and the bank unit raised from 11.8 to 14.8 fF with 3 um switches. All figures are from the schematic of commit 7400e38, run on 2026-12-22 and 2026-12-23.

| Run | Figure |
|---|---|
| buffer probe at tt, 12 seeds (`python -m filar.mismatch bench/buffer_mismatch.spice --corner tt --seeds 12 --param swing=0.5 --param cin_added=38.5e-15`) | 0.38 to 0.67 % a tap (attempt 9 read 0.31 to 0.44 % on the bias before the temperature rework) |
| ring bench at tt, slow, fast (`signoff sim signoff/filar_twin.toml ring --corner C`) | f_low 349.9 / 381.3 / 349.6 MHz, f_high 805.6 / 832.4 / 770.1 MHz, least overlap 113.6 / 86.7 / 122.5 MHz, drift margin 0.123 / 0.088 / -1.05 V |
| ring at ff, 1.14 V, 125 C (`--corner fast --at temp=125 --at vdd=1.14`) | f_low 492.9 MHz, over 430 MHz, so divide by 9 finds no band (419.5 MHz before) |
| duty bench at tt, 8 samples (`signoff sim signoff/filar_twin.toml duty --corner tt -j 2`) | duty 48.572 to 52.048 %, sample 2 misses; even and odd cycles up to 2.78 % apart (4.6 % on the first buffer); period step 2.8 to 61.9 ps |
| loop bench at tt (`python -m filar.loop --corner tt`) | lock error 10.12 ps, power 7.305 mW, agreement 26.69 %, 1385 s |
| model bench at slow (`python -m filar.modelbench --corner slow`) | bandwidth 2.36 to 2.45 MHz, phase margin 61.6°, jitter estimate 120.6 ps |
| doubler bench at tt and slow | edge spread 3.56 and 9.51 ps against 3 ps |

The split of the output cycles falls by a quarter, but the duty row still misses at tt, the ring loses the ff, 1.14 V, 125 C crossing, power rises by 3 mW and the doubler's edges spread wider. The change was therefore not taken. The buffer's offset is not reached by sizing (buffer-offset.md), so the next step is an offset trim of the Y tap or a larger ring swing, with the bank's reach widened for the passive crossings (ring-passive-crossing.md).

## Band drift within ±3 % from -40 to 125 C (review finding R13)

Each row is the frequency's half-spread over -40, 27 and 125 C at a fixed band and vctrl, the worst of band 0 and band 7 at both ends of the control window unless the row says otherwise. The runs are a probe deck of the vco alone (codes and vctrl from DC sources, clk outputs on 20 and 10 fF, timed from 52 to 70 ns after a 1 ns supply ramp), run by hand with ngspice on 2026-12-22 and not kept in the project; its figures sit 20 to 30 % above the ring bench's, whose decks add the divider, the driver and the kit buffers.

| Attempt | Change | tt | slow | fast |
|---|---|---|---|---|
| 0 | constant-gm core and PMOS V-to-I (ring bench, band 0) | 23 % at 0.3 V, 59 % at 0.8 V (total move) | | |
| 1 | supply-ratio reference (vdd/4 on rppd) and resistor-set control only | band 0 at 0.55 V: +15.0 % at -40 C, -0.4 % at 125 C against 27 C | | |
| 2 | attempt 1 with a small constant-gm share and a cold-only widening of the swing reference | ±2.9 to ±4.6 % (±0.1 % at mid window) | ±9.4 to ±12.7 % | ±8.2 %, and the ring stopped at 125 C in band 7 at 0.86 V |
| 3 | supply-ratio part with a constant-gm share of about a third, no swing correction | ±4.1 to ±6.4 % | ±5.4 to ±6.7 % | ±9.6 to ±24.1 % |
| 4 | attempt 3 at 20 % less current | ±3.8 to ±6.7 % | ±6.6 to ±7.5 % | ±12 %, and ±44 % at 0.86 V, where the replica lost the swing at 125 C |
| 5 | attempt 3 with the swing reference at 0.37 vdd instead of 0.42 vdd | ±5.0 to ±7.0 % | | ±2.2 to ±10.0 %, but 1.2 to 1.3 GHz in band 0 |
| 6 | attempt 3 with the bank re-centred (unit 11.8 fF, fixed 8 fF) and the constant-gm share raised from 7 to 8.5 um; ring bench, move at the hold voltage | +1.3 to +2.9 %, drift margin 0.123 V | -4.9 to -5.0 %, drift margin 0.051 V (-0.013 V with 7 um) | +32 %, drift margin -0.645 V |
| 7 | attempt 6 with the band bank's off switch nodes held by gated diodes instead of 0.3/2 um pull-ups (with the pull-ups the fast margin had read -0.726 V); drift bench | | | band 4 +32.7 % at 0.56 V, drift margin -0.640 V |
| 8 | attempt 6 with the band bank's switches at 1.8 um a unit in two fingers, the pull-ups kept; drift bench | drift margin 0.159 V | drift margin 0.034 V | drift margin -0.858 V |

Row 6 is from `python -m filar.ring --corner CORNER` on commit 512e7a7, 2026-12-22 (slow: the same circuit applied to the run's netlist before that commit). Attempt 6 was kept (vco-bias-temperature.md). At ff and 125 C the tail current at the top of the window is too small for the replica to hold the swing, so the ring runs fast there; more current there moves every other corner, and a smaller swing makes the ring too fast. The target stays unmet after six attempts. In the last CI run, on commit 4c601c9 (2026-12-23), the ring bench's drift margin reads 0.123 V at tt, 0.051 V at slow and -0.645 V at fast (README).

Row 7 is from `signoff sim signoff/filar_twin.toml drift --corner fast -j 1` on commit 4840395 (2026-12-24), schematic, 1470 s of ngspice CPU. The hold pairs take back the 0.08 V that the pull-ups' load had cost at fast (vco-bank-hold-load.md), but the band chosen cold still locks hot at 1.500 V, 0.640 V beyond the window, so the row stays open. The hold pairs were not taken (vco-bank-hold-load.md), so the project keeps the pull-ups and their margin of -0.726 V at fast.

Row 8 is from `signoff sim signoff/filar_twin.toml drift --corner CORNER` on commit 542964b (2026-12-25), schematic, 663, 620 and 741 s of ngspice CPU. The change was aimed at the drawn vco's f_high (vco-bank-hold-load.md), not at the drift, and it costs 0.13 V at fast: band 2 chosen cold at divide by 11 locks hot at 1.718 V, and the bands chosen hot lock cold 0.116 to 0.196 V under the window.

## period_step (stretch row), duty bench

| Attempt | Change | Figures (tt unless named) | Run |
|---|---|---|---|
| no change | the first duty bench on the tap buffers before their resizing for offset | 25.7 to 66.5 ps over 4 samples | `signoff sim signoff/filar_twin.toml duty --corner tt -j 1` on commit 99ef4f4, 2026-12-22 |
| no change | the bench on the temperature-stable ring bias with the first buffer, its lock point found by two ring staircases | 51.1 to 84.2 ps (2 samples); slow 69.5 to 79.7 ps; fast 37.8 to 81.3 ps | `signoff sim signoff/filar_twin.toml duty --corner C --samples 2` on commit 31a8d31, 2026-12-22 |
| 1 | the tap buffer resized for offset, with the ring re-centred for its load (tap duty sigma, attempt 10; not taken) | 2.8 to 61.9 ps, 5 of 8 samples over 20 ps | `signoff sim signoff/filar_twin.toml duty --corner tt -j 2` on commit 7400e38, 2026-12-23 |

The two runs marked "no change" change no circuit aimed at the row, so the row has had one attempt. The step comes from the tap buffers' mismatch, which the trim cannot reach (duty-tap-mismatch.md), and the resized buffer of attempt 1 leaves five samples of eight over the row. In the last CI run, on commit 4c601c9 (2026-12-23), the step reads 29.4 to 91.2 ps at tt, 38.5 to 119.8 ps at slow and 21.1 to 83.0 ps at fast (README).

## duty, duty bench

| Attempt | Change | Figures (tt unless named) | Run |
|---|---|---|---|
| no change | the first duty bench on the tap buffers before their resizing for offset | worst cycle 47.989 % (sample 4), 4 of 8 samples run | `signoff sim signoff/filar_twin.toml duty --corner tt -j 1` on commit 99ef4f4, 2026-12-22 |
| no change | the bench on the temperature-stable ring bias with the first buffer, its lock point found by two ring staircases | 48.08 / 52.66 % (sample 2 of 2); slow 48.28 / 52.67 % (sample 2 of 2); fast 52.33 / 48.60 % (sample 2 of 2) | `signoff sim signoff/filar_twin.toml duty --corner C --samples 2` on commit 31a8d31, 2026-12-22 |
| 1 | the tap buffer resized for offset, with the ring re-centred for its load (tap duty sigma, attempt 10; not taken) | 48.572 to 52.048 % (sample 2 misses), even and odd cycles up to 2.78 % apart | `signoff sim signoff/filar_twin.toml duty --corner tt -j 2` on commit 7400e38, 2026-12-23 |

The even and odd cycles split by up to 3.66 % of duty in the first run and 4.58 % in the second, which the trim cannot reach (duty-tap-mismatch.md). Neither run changes a circuit aimed at the row: the first is the bench's first run, and the second its first run at slow and fast after the ring's bias rework. The row has therefore had one attempt. Attempt 1 cuts the split by a quarter and still misses at tt, and it was not taken for the reasons given under the tap duty sigma. In the last CI run, on commit 4c601c9 (2026-12-23), the even and odd cycles read 47.714 to 52.749 % at tt, 47.065 to 53.674 % at slow and 48.233 to 52.322 % at fast (README). Sizing the buffer cannot bring a tap under the 0.2 % that the row needs (buffer-offset.md), so the row stays open until the Y tap gets an offset trim or the ring a larger swing.

## Ring and drift CPU toward CI under 60 minutes (review finding R27)

The figures are ngspice's CPU time on one thread as each bench prints it. doc/notes/ring-one-run-curves.md has the runs and the range and drift figures, which stayed within 0.03 % (range) and 1.3 mV (drift).

| Attempt | Change | tt | slow | fast | Run |
|---|---|---|---|---|---|
| 0 | the ring bench as it was: 16 runs from a 40 ns start, then the drift replay | 1208 s | 964 s | 1139 s | CI on a fresh clone of commit 4c601c9, 2026-12-23 |
| 1 | the vco's bias preset at its operating point | no shorter start: within 0.1 % from about 42 to 52 ns against 40 ns cold | | | probe runs at tt, band 0, 0.3 V, 2026-12-23 (not taken) |
| 2 | one run a band with a 55 ns start and a 40 ns settle after the vctrl step, every level checked in two halves; drift as its own bench | ring 531 s, drift 614 s | ring 469 s, drift 499 s | ring 636 s, drift 700 s | `signoff sim signoff/filar_twin.toml ring` and `drift --corner C` on commit b5a979e, 2026-12-23 |
| 3 | every band at both window ends in one run a corner, the band code switched within the run, each switch's wait set by the heaviest bit it turns off, windows from bounds fixed before the run | ring 365 s | ring 327 s | ring 412 s | `signoff sim signoff/filar_twin.toml ring --corner C` on commit 402c7d7, 2026-12-24 |
| 4 | drift in one paused run a temperature end, each point timed when the replay asks for it | drift 560 s | drift 523 s | | `signoff sim signoff/filar_twin.toml drift --corner C -j 1` on commit e653b6e, 2026-12-24 |

Attempt 2 halves the ring bench, which the vco configuration and the band fault rerun, and the drift replay now runs only once a corner, in the whole design's configuration. The range runs themselves are barely cheaper (531 s at tt against 544 s for separate runs with the same start), because the start grew from 40 to 55 ns to pass the halves check and the ring takes about 30 ns to settle after a vctrl step.

Attempt 3 saves 27 % at every corner against attempt 2's bench run on the same day and machine (501, 450 and 565 s at tt, slow and fast, commit 4668aa9), with every figure within 0.05 %. On the extracted vco at slow it took 670 s, against 2044 s on commit ce06456, because only band 0's first level needs a longer lead-in there, and that rerun holds the one level alone.

## CI within an hour (review finding R27)

The aim is `bash .ci/run` on a fresh clone with an empty HOME in under 60 minutes on 8 cores, with room for the flow and for the loop on the drawn vco.

| Attempt | Change | Wall time | Run |
|---|---|---|---|
| 0 | pytest, signoff/filar_twin.toml and signoff/vco.toml one after another; 16 ring runs and the drift replay in the ring bench of both configurations | 116 min 21 s | CI on a fresh clone of commit 00f0fbe, 2026-12-23 |
| 1 | the three parts side by side in make check, the drawn vco's configuration at a lower priority; drift a bench of its own; one ring run a band; bounded band runs in the model bench; the hold deck no longer simulated twice | 80 min 40 s | `bash .ci/run` on a fresh clone of commit 5ba424a, 2026-12-23 |
| 2 | the model bench timing every band that the search can reach, extracted ring levels still settling run again with a longer lead-in, and the ring deck's edge measures dropped | 69 min 36 s | `bash .ci/run` on a fresh clone of commit 4668aa9, 2026-12-23 |
| 3 | the ring bench in one run a corner; the duty bench's detector runs first and its chosen band in one paused run; nine jobs for the whole design's configuration | 62 min 43 s | `bash .ci/run` on a fresh clone of commit 8baab94, 2026-12-24 |
| 4 | the ring search of the model bench and the drift points in paused runs of the ring; pytest at the lower priority | 66 min 38 s | `bash .ci/run` on a fresh clone of commit 1fce412, 2026-12-24 |
| 5 | every run of the whole design's check started at once (37 jobs) under bench priorities, loop and model highest and duty samples lowest, the drawn vco's check and pytest below them; the ring bench as one paused run, and every paused run's later windows from its own fastest ring | 56 min 31 s | `bash .ci/run` on a fresh clone of commit b61e8fd, 2026-12-24 |
| 6 | attempt 5 with the duty chain's counter flip-flop replaced by an inverter; not kept, since the tt and fast duty figures moved (duty-counter-load.md) | 56 min 34 s | `bash .ci/run` on a fresh clone of commit 93f6197, 2026-12-24 |
| 7 | the flow bench added and the ring's total lag in the model, on a machine that runs the same decks about twice as slowly; the flow bench at nice 5 with a 30-minute time-out | 120 min 58 s, and the whole design's configuration failed, since the time-out stopped the flow bench's routing | `bash .ci/run` on a fresh clone of commit a06bb7a, 2026-12-24 |
| 8 | on the machine of attempt 7: the flow bench at the normal priority; the loop bench's two-run fallback; the ring-only decks and the duty chain with the divider's input stage in place of the whole divider; the duty bench's settled detector presets and one control level | 72 min 45 s, passed | `bash .ci/run` on a fresh clone of commit 67d64a3, 2026-12-25 |
| 9 | attempt 8 with the drawn vco's alike fingers merged in its ring bench, and the band bank's switches at 1.8 um a unit, which raise band 0 on the schematic by 6 to 7 % | 81 min 38 s, passed | `bash .ci/run` on a fresh clone of commit 1541d08, 2026-12-25 |
| — | no change to the check (commit 83065ea changes only text against attempt 9), on a machine that ran the same decks in about half the CPU; not counted as an attempt | 38 min 14 s, passed | `bash .ci/run` on a fresh clone of commit 83065ea, 2026-12-25 |

In attempt 1 the whole design's spec check queued its three loop runs (1224 to 1338 s each) behind the 24 duty samples (390 to 485 s each), so they started about 28 minutes into make check and ended near 52 minutes, and its faults (the ring bench on the band fault and the model bench on the filter fault, at three corners each) ran after that on mostly idle cores. The range runs cost about as much as before: the ring needs a 55 ns start to pass its two-halves check, and about 30 ns to settle after a vctrl step, and presets of the present bias did not shorten the start (ring-one-run-curves.md). The CPU times of that run are 15 to 35 % above the same benches on a lightly loaded machine (the duty bench at slow took 337 s alone and 390 to 441 s in CI). In its last 20 minutes the machine also ran the model bench at three corners and the drawn vco's ring bench at slow, outside CI. The next steps are the duty bench's one preset transient of the plan (review finding R35), which removes three of its four starts, and a shorter loop run.

The duty bench was cut next, on the schematic (commits fab709a to f372e06). Its detector runs come first, the band run times the hold voltage from band 0 up only until the band search is decided, and one run in the chosen band, led through ngspice's pipe mode, times two control levels 0.08 V apart around the expected lock voltage, steps vctrl to the lock voltage and the trim through its codes, and runs on at the chosen code (duty-paused-runs.md). Each sample was run alone with its signoff header and netlist (`python -m filar.duty` with the SIGNOFF_ settings, up to three at once, 2026-12-24), on commit 4668aa9 before and f372e06 after. Slow sample 4 took 307 s before and 215 s after, tt sample 1 343 and 234 s, fast sample 3 337 and 254 s, and fast sample 6 342 and 231 s, so the bench saves 25 to 32 %, short of the 35 % aimed at. Every sample chose the same band and code, and the threshold is unchanged. The duty pair moved by at most 0.03 % at slow sample 4, tt sample 1 and fast sample 3 and the period step by under 1 ps, but fast sample 6 read 51.578 / 49.114 % against 51.725 / 49.137 % and 54.1 against 57.1 ps, which has not been explained. The output frequency now comes from an even number of periods, because over an odd number the alternating periods put up to 0.2 % into it (slow sample 4 read 1101.97 MHz before and 1099.68 MHz from the same record over even periods, 1099.64 MHz after). Even and odd now keep the trim table's labels, which came out the other way round at fast samples 3 and 6, with the same two values. A 6 ns trim hold saved a further 12 s but changed fast sample 6's code, 11 ns band holds moved band 4 at slow by 1.5 %, and a 7 ns control settle left the halves 0.15 % apart, so none of them was taken. With the 6 ns hold, slow sample 3 (309 s before, 202 s after) and tt sample 5 (338 and 218 s) kept their codes 8 and 11.

Attempt 2 kept no per-bench breakdown. In attempt 3 the whole design's check took 2765 s for its rows and 972 s for its faults, and the drawn vco's check 2835 s beside it at a lower priority. The ring bench and the 24 duty samples (257 to 331 s each) held the whole design's cores for 18.5 minutes before its three loop runs started. The loop runs (1414 to 1493 s of CPU each) then took 26.5 minutes, and the faults 16 minutes, where the model bench under the filter fault (728 to 914 s) is the longest run. Those three steps are the critical path, and the CPU of every bench in that run is in the README.

The ring's paused run (ringtime.RingSession) came next. It times the levels that a search asks for in one transient, each as ring_levels times it, with a band switch or a vctrl step in place of a new start. The model bench's ring search now runs in one such run, and took 891 s at slow and 756 s at tt against 977 and 802 s in attempt 3, with every ring frequency within 0.008 % (model-paused-ring.md). The drift bench runs one a temperature end, and took 560 s at tt and 523 s at slow against 705 and 653 s, with its margins within 1 mV (drift-paused-run.md). Both were run with `signoff sim signoff/filar_twin.toml BENCH --corner C -j 1` on the schematic, 2026-12-24, with up to three other runs on the machine. The loop bench's band search and lock voltage in one paused run saved only 20 s of the 295 s before its main run at tt, because its first band switch turns bit 2 off and waits 60 ns, longer than the start that it replaces. Its lock error moved from 13.86 to 14.62 ps with a lock voltage 0.07 mV lower, so it was not taken. pytest now runs at the lower priority beside the drawn vco's configuration, so that the 24 duty samples have the cores first.

Attempt 4 took four minutes longer than attempt 3. Its loop runs started 21.5 minutes into the check against 18.5, its faults took 17 minutes against 16, and the ring bench and the duty samples, whose code had not changed, took 11 to 29 % more CPU (a duty sample 312 to 395 s against 257 to 331 s), while the loop runs and the drawn vco's ring bench took within 4 % of their CPU in attempt 3. The model bench at slow took 990 s against 977 s, so the saving of its paused run did not show in CI. Whether pytest's lower priority, which left the first 20 minutes to nine ngspice runs at once, or the shared machine slowed those runs has not been measured. The critical path stays the duty samples ahead of the loop runs in the check's queue, the loop runs themselves (the main transient at tt takes 69392 time points, at the 18 ps step cap nearly everywhere; a coarser cap was not tried, because the driver's 60 ps edges already read 2 to 4 ps off at that step, drv-edge-step.md), and the model bench under the filter fault. The bench CPU times are in the README.

Attempt 5 came in under the hour. The whole design's configuration gets a job for each of its 37 runs, so that all start at once, and its bench commands set their priorities: the loop and model benches normal, the ring, drift and logic benches nice 5, the duty samples nice 10; the drawn vco's configuration runs at nice 10 and pytest at nice 15. A model of the check's queue, each run's CPU from attempt 4 shared among the running jobs by their priority weights, had given 61.3 minutes for attempt 4's set-up and 55.8 for this one. In the run the model bench ended 17 to 21 minutes in, the loop runs 29 to 31 and the duty samples 40 to 41.5, and the faults took 15 minutes, still set by the model bench at slow under the filter fault (845 s). The paused ring runs' later windows now come from the fastest ring timed so far in the run, and the ring bench is one such run (ring-session-windows.md): the ring bench took 394 to 477 s against 479 to 610 s, the band fault's 398 to 448 s against 560 to 634 s, and the model bench 690 to 861 s against 765 to 990 s. The figures that moved: the ring's least overlap 93.57 to 93.55 MHz at tt and 107.44 to 107.47 MHz at fast, f_low 287.61 to 287.59 MHz at tt, the drawn ring's f_high at slow 604.19 to 604.21 MHz, the model's bandwidths by at most 0.004 MHz and phase margins by at most 0.02°, the spur at fast −48.53 to −48.54 dBc, the jitter estimate 124.36 to 124.33 ps and the drift margin at slow 0.0521 to 0.0520 V. The loop, duty and logic figures did not move. The margin is 3.5 minutes. Two further cuts were tried and not taken. The duty chain's counter flip-flop gave way to the loop bench's inverter on commit 93f6197: CI took 56 min 34 s, the duty samples 2 to 3 % less CPU, and the tt and fast samples' figures moved by up to 0.08 % of duty and 1.0 ps of period step with the same codes, so the chain keeps the flip-flop (duty-counter-load.md). A coarser step cap on the loop deck was probed on 300 ns copies of the tt loop deck, run side by side (2026-12-24, outside the project's benches): a cap of 18.2 ps gave 17331 time points in 245 s, 36.4 ps 11351 points in 214 s and 60.6 ps 10468 points in 216 s. Halving the cap saves a third of the points but only 13 % of the CPU, since each point then takes more Newton iterations, and it would coarsen the edge times (drv-edge-step.md), so the cap stays.

Attempt 7 ran on the machine of 2026-12-24 evening, which took 880 s for the ring bench at tt that took 434 s in attempt 5 on unchanged code. Its benches' CPU in one-thread ngspice: the ring bench 868 to 1062 s, the drift bench 1228 to 1558 s, the model bench 1674 to 2087 s, the loop bench 3221 to 3460 s, and a duty sample 596 to 675 s, about 38,000 s for the whole design's rows, with the faults and the drawn vco's ring bench on top. pytest (349 cases) passed after 96 minutes at nice 8. The flow bench, at nice 5 among every other run, was still routing when its 30-minute time-out stopped it, so its three rows were not measured and the check failed. It now runs at the normal priority with a 120-minute time-out (commit 99bda12). At this machine's speed the check does not fit in an hour, nor within the 120 minutes of CI's hard limit, until the closed loop's two-run fallback and the duty bench's single preset transient cut its CPU (signoff/pending).

Attempt 9 took nine minutes longer than attempt 8. The merge of the extracted vco's alike fingers cut the drawn ring bench's CPU by 18 % at tt beside two to four other runs (1076 to 880 s, ring-extracted-merge.md), and in CI it took 1095 to 1235 s against 1163 to 1365 s. Every schematic bench took 5 to 20 % more CPU than in attempt 8: the ring bench 558 to 746 s against 509 to 634 s, the drift bench 811 to 1003 s against 746 to 966 s, a duty sample 380 to 538 s against 345 to 393 s, the model bench 1075 to 1428 s against 1088 to 1324 s and the loop bench 1209 to 1408 s against 1148 to 1252 s. The faster band 0 of the narrower band switches makes every ring run at the top of the window take more points, which accounts for part of it; the machine's own speed against attempt 8 was not measured. A larger step in pytest's behavioural loop was tried and not taken (behavioural-timestep.md). The spec check took 3354 s and the faults 1487 s, so the check is still bound by its total CPU, about 33,000 s of one-thread ngspice. Most of a ring level is the 40 ns settle after a vctrl step, which the bias's control follower sets (ring-lag-trace.md). Two, four and eight times the follower's current did not shorten it, since the control mirror then starves at the top of the window (ring-settle-follower.md), so the ring bias rebuild is the next large cut.

Attempt 8 ran on the machine of attempt 7. Its whole design's spec check took 2912 s and its faults 1398 s after it, and the drawn vco's configuration ended beside them, 71 minutes in. Against attempt 7 the loop bench took 1148 to 1252 s a corner against 3221 to 3460 s, the ring bench 509 to 634 s against 868 to 1062 s, the drift bench 746 to 966 s against 1228 to 1558 s, the model bench 1088 to 1324 s against 1674 to 2087 s, and a duty sample 345 to 393 s against 596 to 675 s. The faults are now a third of the wall time: the model bench at slow under the filter fault took 1255 s, and they wait for the spec check to end. The drawn vco's extracted ring runs took 1163 to 1365 s, twice the schematic's, at nice 10. Those are the next cuts toward 60 minutes.

