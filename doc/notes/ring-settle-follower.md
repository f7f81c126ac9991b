# Ring settling and the control follower's current

Every ring run waits RING_START (55 ns) after power-up before it times its first level, and LEVEL_SETTLE (40 ns) after each step of vctrl. The note Ring lag trace puts the long settling of a large step on the control follower M32, whose gate node follow_gate is discharged by the 0.5 uA of M33 alone. This note measures what a stronger M33 buys. M33 and its twin M39 were given 2, 4 and 8 times their current, and each time the steps, the ring's window ends, the bias's AC response and supply current, and the ring's noise were run again.

The answer is that raising M33 alone buys little and soon costs more. The follower itself gets faster, as expected, but the control current that reaches the tail reference is what the control resistor R13 passes less the follower's current. A larger M33 starves the shunt M34, its copy M35 and the control mirror M36 near the top of the window, where the resistor's current is smallest. The mirror then settles slowly, the ring's gain falls and the window's top clips. At 2 times a step inside the window settles about 4 ns sooner at slow while the start from power-up takes 5 ns longer, and at 4 and 8 times both waits grow. The design as it stands already settles well inside both waits.

## How the runs were made

Each variant is the schematic of one commit on this branch, netlisted with `make netlist` into a tree of its own so that the runs could share the machine:

| M33 and M39 | Current | Schematic |
|---|---|---|
| m=1 | 0.5 uA (the design) | 3ec333b |
| m=2 | about 1 uA | 2677a6c |
| m=4 | about 2 uA | de0c49b |
| m=8 | about 4 uA | 0bf19a0 |

The three experiment commits change only the m of M33 and M39, and the last commit of the branch returns the schematic to that of 3ec333b. Every run is the schematic at the slow corner (ss, 1.14 V, 125 C) or the fast corner (ff, 1.26 V, −40 C), one ngspice thread a run, three runs at a time, on 2026-12-25.

The steps were run with the commands of the note Ring lag trace, and a step down beside them:

```
python -m filar.steptrace --corner slow --band 0 --before 0.3 --after 0.8 --stop 135
python -m filar.steptrace --corner slow --band 0 --before 0.8 --after 0.3 --stop 135
python -m filar.steptrace --corner slow --band 2 --before 0.586 --after 0.546
```

The step across the window to its real top was run as well, for the design and 2 times only, at slow (0.3 to 0.74 V) and fast (0.3 to 0.86 V) with `python -m filar.steptrace --corner C --band 0 --before 0.3 --after TOP --stop 135`.

Note that the large step ends 60 mV above the slow corner's window, whose top is vdd − 0.4 V (0.74 V). It is kept so that the figures compare with that note's.

The window's ends (band 0 at 0.3 V, band 7 at the window's top, as the ring bench times them) were run by a probe script that runs `ringtime.ring_deck` from power-up to 140 ns at one level, times the level with `ringtime.timed_level` from RING_START over 8 and 16 periods, and then finds the earliest start from which every timing window in the next 10 ns passes both the halves rule (0.05 %) and lies within 0.05 % of the last 16 periods of the run. The same search was applied to the steps' own step.dat, from the step on. A wait that this search gives is the shortest that RING_START or LEVEL_SETTLE could be at that level, with no margin.

The AC response and the supply currents come from bench/ring_bias_ac.spice at vctrl 0.55 V, run by hand with a DC sweep of vctrl from 0.3 to 0.8 V added and the bias on a supply source of its own.

## Steps at slow

The lock-point step (band 2, 0.586 to 0.546 V):

| M33 | Ring (MHz) | Step (MHz) | Ring lag (ns) | Model's fit (ns) | Most wrong way | follow lag (ns) | follow_gate lag (ns) | control lag (ns) |
|---|---|---|---|---|---|---|---|---|
| m=1 | 567.11 | +13.23 | 4.65 | 4.64 | −8.8 % | 1.75 | 2.51 | 3.12 |
| m=2 | 566.99 | +12.89 | 4.11 | 4.11 | −5.3 % | 1.07 | 1.96 | 2.64 |
| m=4 | 566.23 | +11.90 | 4.05 | 4.19 | −1.8 % | 0.78 | 2.11 | 3.00 |
| m=8 | 561.32 | +9.27 | 4.99 | refused | 0.0 % | 0.37 | 3.13 | 5.36 |

The design's own runs repeat the ring lags of the note Ring lag trace within 0.03 ns, but the lock-point step's ring reads −8.8 % at its most wrong way against that note's −7.5 %. At 8 times the model's step fit refuses the run because the ring still drifts by 1.11 MHz in the 10 ns before the step, 65 ns after power-up. The follower's own lag falls with its current as expected, but the control node, which the starved mirror drives, gains it back. The ring's gain at the lock point falls by 30 % at 8 times.

The large step up (band 0, 0.3 to 0.8 V):

| M33 | Ring at 0.3 V (MHz) | Step (MHz) | Ring lag (ns) | Most wrong way | follow lag (ns) | follow_gate lag (ns) | control lag (ns) |
|---|---|---|---|---|---|---|---|
| m=1 | 880.88 | −205.33 | 16.93 | −38.5 % | 14.43 | 16.58 | 17.37 |
| m=2 | 878.52 | −193.14 | 9.84 | −32.4 % | 7.32 | 9.73 | 10.88 |
| m=4 | 872.78 | −157.92 | 4.93 | −26.3 % | 3.50 | 6.17 | 8.75 |
| m=8 | 840.84 | −92.42 | −1.23 | −21.2 % | 1.35 | 4.01 | 8.88 |

The slewing part of the lag shrinks with M33's current, but the step itself shrinks with it. At 0.8 V and 4 times, follow_gate sits at 65 mV in the settled state (31 mV at 8 times, 188 mV on the design), so the shunt M34 is nearly off and the control mirror carries almost nothing. The control node then creeps for tens of nanoseconds (at 8 times it still moves by 9.6 mV from 100 to 133 ns), and the 8 times run's lag of −1.23 ns is no lag at all but a ring still drifting by 13 MHz at the end of the record. The wrong-way start falls from 38 to 21 % of the step.

The large step down (band 0, 0.8 to 0.3 V) has a lag of 3.44 to 3.61 ns and at most a 1.1 % wrong-way start in every variant, since the falling vctrl turns M32 on and follow_gate is charged through it.

## Settling of the ring

Earliest wait with 8-period windows, after the step or after power-up, from the halves rule and from the settled frequency (the later of the two):

| Level | m=1 | m=2 | m=4 | m=8 |
|---|---|---|---|---|
| step up, band 0, 0.3 to 0.8 V, slow | 32.0 ns | 34.0 ns | 44.5 ns | not within the 58 ns recorded |
| step up, band 0, 0.3 to 0.74 V, slow | 26.3 ns | 22.3 ns | not run | not run |
| step up, band 0, 0.3 to 0.86 V, fast | 23.5 ns | 12.3 ns | not run | not run |
| step down, band 0, 0.8 to 0.3 V, slow | 7.3 ns | 19.3 ns | 35.0 ns | 46.3 ns |
| power-up, band 0, 0.3 V, slow | 36.5 ns | 36.8 ns | 41.5 ns | 78.8 ns |
| power-up, band 7, 0.74 V, slow | 36.0 ns | 41.3 ns | 55.3 ns | 99.3 ns |
| power-up, band 0, 0.3 V, fast | 37.8 ns | 43.0 ns | 43.3 ns | 64.5 ns |
| power-up, band 7, 0.86 V, fast | 31.8 ns | 35.8 ns | 52.5 ns | 68.8 ns |

The step figures for 4 and 8 times are lower bounds, because the settled frequency they are judged against is the last 16 periods of a record that still drifts.

From these, the shortest waits at no margin are:

| M33 | LEVEL_SETTLE, steps inside the window (now 40 ns) | LEVEL_SETTLE, step to 0.8 V at slow | RING_START (now 55 ns) |
|---|---|---|---|
| m=1 | 26.3 ns | 32.0 ns | 37.8 ns |
| m=2 | 22.3 ns | 34.0 ns | 43.0 ns |
| m=4 | not run | 44.5 ns | 55.3 ns |
| m=8 | not run | over 58 ns | 99.3 ns |

The design as it stands settles a step across the window in 26.3 ns at slow and 23.5 ns at fast, so LEVEL_SETTLE has about 14 ns of margin, and RING_START about 17 ns. Those margins are worth more than any current of M33. At 2 times a step inside the window gains 4 ns at slow, but the ring's range and gain shrink (below) and the start from power-up loses 5 ns. Only band 0 was stepped, and the tt corner was not run, so a shorter LEVEL_SETTLE needs those checked first (the ring bench steps vctrl in band 2 and band 6).

On the fast corner with 8 periods, the halves of a settled ring scatter by up to ±0.075 % from window to window (band 0 at 0.3 V, 853.6 MHz, windows started every 2.5 ns from 40 to 130 ns), against the rule's 0.05 %. The halves rule passes at 55 ns on this run, but a window moved by a nanosecond or two can fail it with the ring settled. The ring's own differential output at the same level, in the step deck's first 65 ns, keeps its halves within 0.011 % for every window started from 40 to 55 ns, so the scatter lies in the timing of clk1x. A shorter RING_START or LEVEL_SETTLE moves every window, so any change of either should be checked at fast for this before it is taken.

## Ring frequency at the window's ends

Each level timed from 55 ns over 8 periods, as the ring bench times it:

| Level | m=1 | m=2 | m=4 | m=8 |
|---|---|---|---|---|
| band 0, 0.3 V, slow | 880.92 MHz | 878.55 MHz | 872.85 MHz | not settled at 55 ns (842.94 MHz at 140 ns) |
| band 7, 0.74 V, slow | 306.47 MHz | 308.44 MHz | 316.75 MHz | not settled at 55 ns (332.19 MHz at 140 ns) |
| band 0, 0.3 V, fast | 853.63 MHz | 849.68 MHz | 843.08 MHz | 828.98 MHz |
| band 7, 0.86 V, fast | 295.86 MHz | 295.69 MHz | 304.56 MHz | not settled at 55 ns (325.47 MHz at 140 ns) |

The range narrows at both ends. The top end's rise (band 7 is 10.3 MHz faster at 4 times on slow) is the clipping of the window's top. At the bottom end vbn is 5.7 mV lower at 8 times on slow (0.5257 against 0.5314 V), so the twin M39 to M41 does not return all that the larger follower current takes from the control current. The slow corner's vbn moves by 29.1 mV from 0.3 to 0.75 V on the design, 28.0 mV at 2 times, 24.0 mV at 4 times and 14.3 mV at 8 times, where it hardly moves above 0.55 V.

## Bias response and current

| M33 | vbp bandwidth, slow | vbp bandwidth, fast | vbp gain from vctrl at 1 MHz, slow |
|---|---|---|---|
| m=1 | 184.6 MHz | 396.3 MHz | −21.39 dB |
| m=2 | 203.4 MHz | 430.1 MHz | −21.60 dB |
| m=4 | 160.8 MHz | 429.8 MHz | −22.26 dB |
| m=8 | 94.9 MHz | 303.6 MHz | −29.20 dB |

Only 2 times widens the bias's bandwidth at slow. At 4 and 8 times the starved control mirror narrows it, and at 8 times the gain falls by 7.8 dB.

The bias's own supply current falls as M33 rises, because the control current into the tail reference falls by more than the follower and its twin add. The four cells and four buffers of the deck follow the tail reference. Currents at slow:

| M33 | Bias at 0.3 V | Bias at 0.55 V | Bias at 0.75 V | Bias, cells and buffers at 0.55 V |
|---|---|---|---|---|
| m=1 | 412.4 uA | 365.2 uA | 330.4 uA | 1390.1 uA |
| m=2 | 407.1 uA | 360.7 uA | 328.0 uA | 1385.0 uA |
| m=4 | 399.3 uA | 354.5 uA | 330.2 uA | 1376.5 uA |
| m=8 | 382.2 uA | 346.0 uA | 337.9 uA | 1358.9 uA |

Power is therefore no cost of a stronger follower. At 0.75 V and 8 times the control current is close to zero, so there the bias draws the 7 uA that M33 and M39 add.

## Ring noise

The ring's noise was estimated at slow with `python -m filar.noise --corner slow --fit FIT --band 2 --vctrl V`, where FIT is the fit of tests/cases/fit_slow_loads.json with its band curve replaced by a line through the lock-point step's two ring frequencies of that variant, and V is where that line gives 550 MHz. Each run checks that the ring runs within 1 % of 550 MHz at V.

| M33 | V | Ring at 1 MHz | Thermal part | Flicker bound | Gamma_rms | Ring's gain | Jitter estimate | CPU |
|---|---|---|---|---|---|---|---|---|
| m=1 | 0.638 V | −68.3 dBc/Hz | −75.7 dBc/Hz | −69.1 dBc/Hz | 0.553 | 331 MHz/V | 114.8 ps | 316 s |
| m=2 | 0.639 V | −68.2 dBc/Hz | −75.8 dBc/Hz | −69.1 dBc/Hz | 0.583 | 322 MHz/V | 117.1 ps | 367 s |
| m=4 | 0.641 V | −68.3 dBc/Hz | −75.8 dBc/Hz | −69.1 dBc/Hz | 0.460 | 298 MHz/V | 123.4 ps | 338 s |
| m=8 | 0.635 V | −69.4 dBc/Hz | −77.4 dBc/Hz | −70.1 dBc/Hz | 0.851 | 232 MHz/V | 129.5 ps | 341 s |

The ring's own noise at 1 MHz does not change up to 4 times. The 8 times figure is not taken as a gain: that ring is not settled at 55 ns at slow, and its Gamma_rms of 0.851 lies far from the others, so it was probably still settling while it was kicked. The jitter estimate grows with M33 although the ring's own figures do not, because the ring's gain falls while the fit's pump and filter stay as they are.

Note that the ring deck reaches 550 MHz in band 2 at about 0.638 V, where the note Ring lag trace gives 0.566 V as the lock point at slow. That note's runs came before the band bank's switches were narrowed to 1.8 um a unit, which made every band faster and so moves its lock voltage up, but the difference was not traced here.

## What the rebuild can take from this

The follower's current cannot rise on its own, because it is subtracted from the control current. A stronger follower needs the control current kept at the window's top, for example by taking the follower's current from a source that the shunt does not have to supply, or by a lower R13 and R14 with the slope brought back elsewhere. The other changes that the note Ring lag trace lists (a smaller shunt, a cascoded or smaller M32, a fast control mirror) stand.

Each nanosecond cut from a wait saves the ring deck's CPU for that nanosecond. The probe runs above took 71 to 90 s of CPU for 140 ns at slow and 81 to 150 s at fast (three runs sharing the machine), which is 0.5 to 1.1 s a nanosecond, so each 10 ns cut from LEVEL_SETTLE saves about 5 to 11 s of CPU on every level after a vctrl step, and each 10 ns cut from RING_START the same on every run. A LEVEL_SETTLE of 30 ns on the design as it stands would save about 5 to 11 s a level, where 2 times M33 would add about 2 to 4 s more to that, and 4 times would cost about 2 to 5 s a level against the design's 40 ns.
