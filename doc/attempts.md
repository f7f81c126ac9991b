# Attempts at missed limits

Each attempt at a limit that a run missed, with what changed, the figure and the run that gave it. The lock row was met at every corner on the second attempt, and the loop bench came back within 30 minutes a corner on its second attempt.

## lock (every corner), loop bench

| Attempt | Change | tt | slow | fast | Run |
|---|---|---|---|---|---|
| 1 | reworked buffers, tapered AND, pump start-ups; ring timed 8 to 25 ns after power-up | 252.9 ps | 506.9 ps | 133.7 ps | loop bench at each corner, 2026-12-21 |
| 2 | ring timed over 16 periods from 40 ns, after its bias has settled (loop-ring-timing.md) | 15.9 ps | 41.5 ps | 35.7 ps | loop bench at each corner, 2026-12-21 |

The lock figures now read 18.1, 33.8 and 34.6 ps (CI on commit 7bf5c66, 2026-12-22): the bench presets vctrl within 0.05 % of the target frequency where the figures above came from a preset within 0.2 % (loop-bench-cost.md); the circuits did not change.

## Loop bench within 30 minutes a corner (review finding R6, the specification's closed-loop paragraph)

| Attempt | Change | tt | slow | fast | Run |
|---|---|---|---|---|---|
| 0 | the bench as it was: all eight bands and both window ends measured, one kit buffer a code | 2059 s alone; 1970 s in CI | 1837 s in CI | 2021 s in CI | `python -m filar.loop --corner tt` and CI on commit e4f1554, 2026-12-22 |
| 1 | only the searched bands measured; lock voltage bracketed from the hold point, its secant runs ended early; static codes on two shared buffers | 1566 s alone (lock error 22.25 ps) | | | `python -m filar.loop --corner tt`, 2026-12-22 |
| 2 | lock voltage to 0.05 % instead of 0.2 % | 1619 s in CI | 1389 s in CI | 1557 s in CI | CI on commit 7bf5c66, 2026-12-22 |

The CPU times are ngspice's on one thread as the bench prints them; "in CI" means with six bench runs sharing the machine. Each attempt changes the bench, never the IP. The main 1.5 us run, an estimated 1250 s of the 1619 s at tt, is most of what remains, so the margin at tt is 10 %; doc/notes/loop-bench-cost.md has the analysis.

## jitter (slow), model estimate

Every figure is the schematic estimate of `python -m filar.noise --corner slow --fit FIT` (ISF and .noise, never a noisy transient), made on 2026-12-22 on the commit named. The ring range is at slow, over all eight bands at both ends of the control window, from the range part of `python -m filar.ring --corner slow` (its sixteen ring runs, by a probe script for attempts 4 and 5, the whole bench on commit 5ab6eaa for attempt 2). Each fit from attempt 2 on is the datasheet's slow fit with the band's curve replaced by a line through two ring runs of the loop bench's ring deck near 550 MHz, because the lock band and voltage moved. The ring's gain at the lock point was 372 MHz/V within 2 %, except for attempt 4 on the merged bias.

| Attempt | Change | Estimate | Ring at 1 MHz | Ring range at slow | Run |
|---|---|---|---|---|---|
| 0 | the estimate as first built, on the first bias; no change to the design | 134.1 ps (ring thermal 73.8 ps alone, flicker bound 111.9 ps alone) | −67.9 dBc/Hz | not run here | fit tests/cases/fit_slow_datasheet.json, commit eb5800b |
| 2 | the temperature-stable bias (supply-ratio tail reference on rppd), no change of the noise work; band 1 at 0.594 V | 109.4 ps (thermal 59.5, flicker 91.8) | −68.0 dBc/Hz | 269.6 to 771.2 MHz, overlap 68.9 MHz | fit tests/cases/fit_slow_bias.json, commit 5914dfb (bias of 9105de8) |
| 3 | replica loads M13 and M14 at 12/0.52 um, replica tail M11 at 8/0.52 um and pair M12 at 8/0.26 um, each at its old W/L | none: the ring stops at slow | none | none: the ring stops in band 0 at 0.30 V | commit fd6f4d1 |
| 4 | cell loads M4 to M7 at 12/0.26 um and replica loads M13 and M14 at 6/0.26 um, each at its old W/L; band 0 at 0.456 V | 75.7 ps (thermal 53.3, flicker 53.6) | −71.7 dBc/Hz | 233.6 to 610.7 MHz, overlap 67.7 MHz | fit tests/cases/fit_slow_loads.json as first typed, commit a4752b7 (design of 1e326ec) |
| 4, merged | attempt 4 on the bias with the constant-gm share M8 at 8.5 um (512e7a7), after attempt 5 was reverted; band 1 at 0.432 V, 343 MHz/V | 82.7 ps (thermal 56.2, flicker 60.6) | −71.3 dBc/Hz | 265.9 to 673.5 MHz, overlap 67.5 MHz | fit tests/cases/fit_slow_loads.json, commit c77f9ba |
| 5 | attempt 4, then the tail reference diode M9, the replica tail M11, the amplifier tail M15, the buffer copy M20 and the cells' tails M1 at 0.52 um with their old W, so gm/I falls; band 0 at 0.586 V | 77.1 ps (thermal 58.2, flicker 50.4) | −71.8 dBc/Hz | 257.6 to 658.7 MHz, overlap 67.9 MHz | fit tests/cases/fit_slow_tails.json, commit 2a7000a (with the constant-gm share M8 at 8.5 um from 512e7a7) |

Attempt 1 made no change and no estimate. The devices that set the noise were read from the estimate's split by device, and the changes of vco-bias-noise.md were prepared from it.

In attempt 3 the replica no longer copies the cells. Its 0.52 um loads need about 60 mV more gate drive than the cells' 0.13 um loads at equal W/L, so the amplifier lowers vbp to 0.416 V and the cells' low level rises to 0.889 V against the replica's 0.636 V (operating point of the bias and four cells at slow, vctrl 0.55 V). The swing falls to about 0.25 V and the ring stops. The change was reverted in d8fbea5. The replica's loads can be lengthened only together with the cells' loads, which attempt 4 does.

Attempt 4 cuts the estimate by 3.2 dB. The ring node's capacitance rises from 72 to 105 fF, so the ring at band 0 and 0.30 V falls from 771 to 611 MHz, just above the 610 MHz that the schematic must reach. The current drawn by the bias and four cells stays at 826 uA (slow, vctrl 0.55 V), so power does not change. The replica bias still follows vctrl to 115 MHz on vbp (bench/ring_bias_ac.spice at slow, by hand). The longer loads add about 40 um² of gate area in the cells and the replica.

Attempt 5 gives no gain. The noise of M9 and M11 falls, but the constant-gm core (M3 and M4, 19 % of the ring's noise at 1 MHz) now leads, with the larger constant-gm share merged from the bias work. The bias and four cells draw 883 uA, 7 % more, and vbp still follows vctrl to 111 MHz. The change was reverted in 5c77896.

A cap_cmim filter on the fixed part of the tail reference was not run. The core's gate node (gate_p, which drives M8) and the supply-ratio mirror's gate (ratio, which drives M31) carry no control signal, so a filter there leaves the response from vctrl intact. To cut noise from 3 to 25 MHz the filter's corner must lie near 1 MHz, a time constant of about 160 ns, and every ring, noise and loop bench times the ring 40 ns after the supply ramp, so none would give a true figure without a start-up precharge of the filter. The filter would remove at most the core's and the supply-ratio path's share, about 20 % of the ring's noise at 1 MHz in attempt 5, which is 1 dB.

On the bias as it now stands, with the larger constant-gm share, the longer loads give 82.7 ps, and band 0 at slow reaches 673.5 MHz, so the cost in range is smaller there. The row stays unmet. The best estimate is 75.7 ps (attempt 4), five times the specification's 15 ps. Even the ring's thermal part alone gives 53 ps, and most of it is white noise of the replica bias that reaches all four cells at once through vbp and vbn, so no further lengthening of devices can close the gap (vco-bias-noise.md).
