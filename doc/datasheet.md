# FILAR-TWIN datasheet

FILAR-TWIN multiplies a 50 MHz reference by 9, 10 or 11 in a four-stage differential ring and forwards twice the ring rate, 0.9 to 1.1 GHz, to a bump. The doubled clock is the exclusive-OR of the ring's quadrature taps X and Y, each taken through a duty-cycle-balanced differential-to-single-ended buffer. The AND of the same taps clocks the divider, so both taps carry equal loads. A duty-cycle detector compares the RC average of the output with a reference on the driver's own supply, and a four-bit trim in the X buffer sets the output duty cycle after lock.

All figures in this sheet come from the schematic: kit transistors, kit resistors and capacitors, with estimated wire loads (cparasitic) on the nets between cells. The exceptions are the drawn vco's ring figures in the section Layout of the vco, which come from its extracted layout. Each figure names the run that made it. A run named `bench NAME CORNER` is `make bench BENCH=NAME CORNER=CORNER`. `loop CORNER`, `model CORNER`, `ring CORNER`, `drift CORNER` and `duty CORNER` are those benches of signoff/filar_twin.toml at that corner, and `vco ring CORNER` is the ring bench of signoff/vco.toml.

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

The loop bench closes the loop at each corner in the specification's two runs (loop.md), because the whole transistor loop, run until its phase step has settled, takes over 30 minutes a corner. The settling run has the PFD, pump and filter on transistors and the ring with its divider as a behavioural stand-in fitted at the corner. It starts at the lock voltage, takes a 1 ns phase step at about 200 ns and runs 3.5 us. Lock and the model's agreement come from it. The ten-cycle run has every block on transistors and runs ten reference cycles from lock with the reference stepped 1 ns ahead at its fifth edge. The count, the correction's sign and power come from it. Run: `loop CORNER` on commit d7864d9 (2026-12-25), schematic, the three corners side by side.

| Figure | Run | tt | slow | fast |
|---|---|---|---|---|
| Output frequency (GHz) | | 1.1 | 1.1 | 0.9 |
| Band chosen, lock voltage (V) | ring runs | 2, 0.5357 | 2, 0.5656 | 4, 0.5540 |
| Largest phase error, last 20 reference cycles (ps) | settling | 11.52 | 5.49 | 13.71 |
| Step's tail left in those cycles, from the model (ps) | settling | 0.15 | 0.53 | 0.03 |
| Phase-step agreement of model and transistors (%) | settling | 1.53 | 4.29 | 1.80 |
| Ring cycles in each divider cycle | ten-cycle | 11 | 11 | 9 |
| Ring frequency change after a 1 ns reference lead (%) | ten-cycle | +1.801 | +1.086 | +2.110 |
| vctrl change after a 1 ns reference lead (mV) | ten-cycle | −26.92 | −21.57 | −31.49 |
| Power of vdd and vddo (mW) | ten-cycle | 4.330 | 3.794 | 4.657 |
| ngspice CPU time of the bench (s) | all | 1339 | 1307 | 1421 |

## Loop model

The phase-domain model (filar/model.py) is fitted at each corner from block benches on the corner's schematics, and nothing in it is a design constant. The model bench of signoff/filar_twin.toml (`python -m filar.modelbench`) runs the fits of filar/fit.py in one run folder, writes the fit as fit.json there, and prints the loop's figures at divide ratios 9, 10 and 11. Each ratio is judged at the lock point that the band search picks at that corner: the search is replayed on the ring's frequency at the hold voltage, and the lock voltage and Kvco come from the measured curve of the chosen band. The row figures are the worst of the three ratios (the lowest and highest bandwidth, the lowest margin, the highest spur).

| Parameter | How it is measured |
|---|---|
| Icp up and down | PFD and pump at both ends and the middle of the control window and at each lock voltage, vctrl held by a source that reads the current, in the middle of 4 ns up and dn pulses |
| Net charge in phase, reset pulse | the same run, ref and fb in phase, the pump current integrated over one reference period (cp-charge-tail.md) and the up pulse's width |
| R, C1, C2 | AC current into vctrl of the lpf cell loaded by the pump and the vco's bias cell, Z(s) fitted from 10 kHz to 50 MHz (model-filter-fit.md) |
| Ring curve f(vctrl) | the ring timed in one paused transient (ringtime.RingSession), each level as the ring bench times it: at the hold voltage in every band that the searches visit, at the window's end for the first chosen band, and at one point per chosen band placed so that the chord's slope is the curve's slope at the lock voltage |
| Edge delay | ref source to ref_in, ref_in to up and fb to dn in the PFD, ring tap to clk1x through the buffer and AND, clk1x to fb_clk, from ring-like taps at the corner's ratio |
| Lag of the ring behind vctrl | a 40 mV step of vctrl at 65 ns in the ring deck at the chosen band and lock voltage, the ring's phase (its zero crossings) fitted by one line before the step and one from 10 ns to 32 ns after it; the lag is where the lines meet (ring-lag-trace.md). The AC response of vbp is printed as well and used nowhere |
| Duty by trim code, detector threshold | buffers, doubler, driver, load and detector behind ring-like taps, the trim stepped through its 16 codes in one transient; the threshold is the output duty at which the mean of clk_out meets the detector's reference divider |

Bandwidth is the unity-gain frequency of L(s) = Icp Z(s) (Kvco/N)/s · exp(−s (Tref/2 + td + tr)), read with the pump currents at the lock voltage, where td is the edge delay and tr is the ring's lag behind vctrl. The ring answers vctrl late, mostly because of the control follower in the vco's bias, and its first periods after a step move the wrong way (ring-lag-trace.md). A step cannot tell a dead time from a pole, while their sum is stable, so the model carries one total lag as a pure delay. The fits in the tables below, made before this change, split it into a dead time and a pole. The lags and figures of the runs that carry it are given after the tables. The reference spur at the ring is 20 log10(Kvco q |Z(j2π fref)| / |1 + j fref/fp|), where q is the larger of the net charge in phase at the lock voltage and the charge that the worst up/down difference over the window leaves in one reset pulse. The lock time is the sequencer RTL in Icarus around the time-domain model with this fit, from reset to RUN at the corner's own ratio (filar/sequence.py). The jitter is the estimate of the section Jitter estimate, made with this fit at slow only.

Run: the model bench of signoff/filar_twin.toml (`model CORNER`) in `bash .ci/run` on a fresh clone of commit 8baab94 with an empty HOME (2026-12-24), schematic. The figures come from the model, fitted from the schematic. That run still timed the ring in separate runs. In the CI run on commit 1fce412 (2026-12-24), with the ring search in one paused transient, the figures moved by at most 0.2 % (Kvco at tt), the worst phase margin at tt read 56.84° against 56.88°, and the jitter 124.36 against 124.39 ps (model-paused-ring.md). In the CI run on commit b61e8fd (2026-12-24), whose paused runs take their later windows from the run itself (ring-session-windows.md), the bandwidths moved by at most 0.004 MHz, the phase margins by at most 0.02° (56.83° at tt), the spur at fast to −48.54 dBc and the jitter to 124.33 ps.

| Fitted parameter | tt | slow | fast |
|---|---|---|---|
| Icp up / dn at the lock voltage of the corner's ratio (uA) | 19.08 / 18.79 (÷11) | 16.20 / 15.71 (÷11) | 22.48 / 22.10 (÷9) |
| Worst up/down mismatch over the window (%) | +3.02 | +4.25 | +3.28 |
| R, C1, C2 (kOhm, pF, pF) | 31.71, 14.94, 0.297 | 34.52, 16.45, 0.369 | 28.42, 13.43, 0.277 |
| Z(s) against the measured impedance, largest error to 50 MHz (%) | 5.8 | 4.1 | 7.3 |
| Hold voltage (V) | 0.532 | 0.507 | 0.558 |
| Edge delay (ps): total; reference buffer, PFD, divider, tap to AND | 1186; 105, 254, 691, 137 | 1605; 148, 358, 777, 322 | 1436; 75, 178, 727, 456 |
| Reset pulse (ps) | 426 | 609 | 306 |
| Dead time (ns) and pole (MHz) from vctrl to the ring, fitted before the total lag replaced them | 2.82, 314 | 2.19, 63 | 2.15, 13857 |
| Pole of vbp from its AC response, lowest over the lock voltages, printed only (MHz) | 303 | 177 | 394 |
| Output duty at trim code 0, 8, 15 (%) | 45.73, 49.84, 53.54 | 46.01, 50.14, 53.71 | 46.87, 50.11, 53.05 |
| Detector threshold in output duty (%) | 50.52 | 50.57 | 50.42 |

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Band, lock voltage (V), Kvco (MHz/V) at ÷9 | 4, 0.523, 309 | 4, 0.542, 261 | 4, 0.554, 287 | |
| Band, lock voltage (V), Kvco (MHz/V) at ÷10 | 3, 0.516, 340 | 3, 0.536, 290 | 3, 0.554, 314 | |
| Band, lock voltage (V), Kvco (MHz/V) at ÷11 | 2, 0.535, 372 | 2, 0.566, 316 | 2, 0.546, 347 | |
| Bandwidth at ÷9, ÷10, ÷11 (MHz) | 3.18, 3.15, 3.13 | 2.46, 2.45, 2.44 | 3.14, 3.09, 3.11 | 2 to 4.5 |
| Phase margin at ÷9, ÷10, ÷11 (°) | 56.9, 57.1, 57.2 | 58.2, 58.2, 58.3 | 58.4, 58.7, 58.6 | at least 50 |
| Reference spur at the ring, worst ratio (dBc) | −54.2 | −61.3 | −48.5 | at most −35 |
| Lock time from reset (us), corner's ratio | 12.26 (÷11) | 12.26 (÷11) | 12.26 (÷9) | at most 30 |
| Random jitter, 10 kHz to 25 MHz, estimate (ps rms) | | 124.391 | | at most 15 |
| ngspice CPU time of the bench (s) | 802 | 977 | 836 | |

Bandwidth, phase margin, spur and lock time meet their limits at every corner. The slow corner's lowest bandwidth is 2.44 MHz at ÷11, 22 % above its 2 MHz limit. The jitter row is made by the same bench at slow. Its figure is 124.391 ps rms against at most 15 ps, so the row stays open (vco-bias-noise.md). The tap-to-AND delay reads 456 ps at fast against 137 ps at tt and 322 ps at slow, and it is carried into the fit as measured, since its cause has not been traced. At slow the duty steps by 0.77 % from code 0 to 1 and by 0.37 % from code 1 to 2, where its other steps lie between 0.45 and 0.53 %.

The runs of 2026-12-22 that these tables replace (commits cea789e, a6984cf and 602c0e8) fitted no dead time. Since then the fit has carried it, which costs phase margin (model-pfd-reset.md), and the band bank has gained its pull-ups (vco-bank-off-state.md). Against those runs, the search picks a band one code higher at every ratio and corner. The lowest bandwidth fell from 3.32, 2.80 and 3.33 MHz to 3.13, 2.44 and 3.09 MHz at tt, slow and fast, the lowest phase margin from 58.9, 59.2 and 59.4° to 56.9, 58.2 and 58.4°, and the lock time at tt from 13.54 to 12.26 us. The jitter estimate read 117.8 ps in the CI run on commit 4c601c9 (2026-12-23).

The bench took 802, 977 and 836 s of ngspice CPU at tt, slow and fast, over the 12 minutes planned for it at every corner, in a CI run whose benches ran side by side on the machine's eight cores. The slow corner's time includes the jitter estimate, and the log does not give the estimate's own share.

### Total lag of the ring

The runs below carry the ring's total lag in place of the dead time and pole (`signoff sim signoff/filar_twin.toml model --corner CORNER`, 2026-12-24, schematic, one corner at a time on a machine shared with other runs, on commit 9a9d640 at tt, e5294a6 at slow and 0558cae at fast, whose changes to the step fit only add options to its deck and move code). The figures come from the model, fitted from the schematic.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Lag of the ring behind vctrl (ns) | 3.288 | 4.645 | 2.139 | |
| Bandwidth at ÷9, ÷10, ÷11 (MHz) | 3.190, 3.153, 3.133 | 2.457, 2.451, 2.437 | 3.140, 3.092, 3.106 | 2 to 4.5 |
| Phase margin at ÷9, ÷10, ÷11 (°) | 56.87, 57.11, 57.24 | 58.22, 58.27, 58.38 | 58.45, 58.70, 58.63 | at least 50 |
| Reference spur at the ring, worst ratio (dBc) | −54.08 | −59.17 | −48.54 | at most −35 |
| Lock time from reset (us), corner's ratio | 12.26 | 12.26 | 12.26 | at most 30 |
| Random jitter, 10 kHz to 25 MHz, estimate (ps rms) | | 124.288 | | at most 15 |
| ngspice CPU time of the bench (s) | 1461 | 1731 | 1537 | |

The lag at slow is the 4.7 ns that the sum of the old dead time and 1/ωp gave. Against the tables above, the bandwidths moved by at most 0.01 MHz and the phase margins by at most 0.1°, since near 3 MHz a pure delay costs about the phase of a dead time and pole of the same sum. The spur at slow rose from −61.3 to −59.2 dBc, because the 63 MHz pole fitted there no longer filters the reference. The bench's CPU time was about twice the 690, 861 and 709 s of the CI run on commit b61e8fd. Only the step run changed, and it took 119, 131 and 144 s at tt, slow and fast. Its transient now runs to 97 ns against 55 ns, which at the same cost a nanosecond puts about 52, 57 and 62 s of each run on the change, about 4 % of the bench. This estimate was not checked by running the old step deck beside the new one. The other decks are the same as in the CI run, so the rest is put down to the machine's load, which these runs did not measure.

The planted bug tests/faults/lpf_c1_quarter.patch draws C1 at a quarter of its size, and its [[fault]] entry expects the phase_margin row to fail. In the same CI run signoff applied it to a copy of commit 8baab94 and ran the model bench at every corner, and its fault check passed all three faults. The phase margin fell to 38.6 to 40.8°, under its 50° limit at every corner, while the bandwidth stayed within its limits.

| Figure, model bench under lpf_c1_quarter | tt | slow | fast |
|---|---|---|---|
| Fitted C1 (pF), unpatched in brackets | 3.73 (14.94) | 4.12 (16.45) | 3.34 (13.43) |
| Phase margin at ÷9, ÷10, ÷11 (°) | 40.5, 40.5, 40.6 | 40.8, 40.8, 40.8 | 38.6, 38.7, 38.6 |
| Bandwidth, lowest to highest (MHz) | 3.24 to 3.29 | 2.48 to 2.50 | 3.30 to 3.34 |
| Reference spur at the ring, worst ratio (dBc) | −54.3 | −61.3 | −48.7 |
| ngspice CPU time of the bench (s) | 728 | 914 | 758 |

The slow run under the fault also made the jitter estimate, 124.269 ps rms.

## Jitter estimate

Random jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is built from simulated sensitivities and device noise, and the jitter of a noiseless transient is never given as random jitter. The estimate is made by `jitter_estimate` in filar/noise.py, which the model bench calls with its own fit, and from the command line:

    python -m filar.noise --corner slow --fit tests/cases/fit_slow_datasheet.json --plot doc/phase_noise.png

It is made in four steps, all at the corner's lock point.

1. Impulse sensitivity. One transient of the loop bench's ring deck (vco with the divider, driver and load, vctrl from the bench at the lock voltage) injects 24 charge kicks of ±0.5 fC, each 10 ps long, into x_p. The kicks are five ring periods apart and their phases are spread over the cycle. Lines fitted to the rising crossings of x_p − x_n before each kick, and from two periods after it, give the phase step, and the step over the charge is the ISF in rad/C. The node's capacitance comes from the voltage step of the first kick, and Γ is normalised by the swing charge (capacitance times swing). Every ring node has the same ISF, delayed by the node's own phase in the cycle.
2. Device noise. The ring is frozen at 16 points of one cycle of the same transient: bench sources hold the eight ring nodes at their voltages there, while the bias, the tails and the buffers find their own operating point. The current in each source is then the node's short-circuit noise current, which is what the ISF weights. Each .noise run outputs the sum of those currents, each weighted by its node's ISF at that point, so noise that reaches several nodes at once (the bias, a differential pair) adds with its signs. The noise decks use the sparse solver, because KLU breaks .noise in ngspice 45.
3. Ring phase noise. The white part is the cycle mean of the weighted density over (2πf)², which is Hajimiri's Γ_rms term. The flicker part takes, for each device, the cycle mean of its weighted amplitude, which is Hajimiri's Γ_dc term. .noise gives no sign, so the mean of the magnitude is used, and the flicker part is an upper bound. It is exact for a device whose weighted amplitude never falls near zero over the cycle, because such an amplitude keeps its sign, and the run prints the share of the bound that comes from such devices.
4. Loop. The pump's output noise comes from .noise with up and dn both on at the lock voltage, gated by the reset pulse's share of the reference period (the white density times the share, the flicker density times its square). The filter resistor's 4kTR at the corner's temperature enters as a current at the pump output. The reference is the kit buffer that drives ref_in, held at its trip point, with its noise referred to its input and divided by the slope of the bench's 50 ps edge. Each source is shaped by the phase-domain model's noise transfers, the ring's by 1/(1 + L), and the sum is integrated from 10 kHz to 25 MHz. The output's time jitter equals the ring's.

The estimate leaves out the noise of the divider, the PFD, the tap buffers, the doubler and the driver, supply noise, and the off-chip source behind the reference buffer. The model bench makes the estimate with its own fit, and that is the row's figure: 124.391 ps rms at slow, at divide by 11, from the model bench in `bash .ci/run` on a fresh clone of commit 8baab94 with an empty HOME (2026-12-24), schematic. The command-line run above uses tests/cases/fit_slow_datasheet.json, typed from the slow column of an earlier version of this sheet: the pump currents at 0.55 V, the reset pulse, the hold voltage, band 2 as a straight line through its lock voltage of 0.518 V at 284 MHz/V, and R, C1 and C2 at their nominal values from the lpf section, with no edge delay and no pole from vctrl to the ring.

The table below gives the ring's impulse sensitivity and noise from the first run of the command above, on the first ring bias: `python -m filar.noise --corner slow --fit tests/cases/fit_slow_datasheet.json --plot doc/phase_noise.png`, schematic, on commit eb5800b (2026-12-22). It took 254 s of ngspice CPU on one thread and 291 s in all. An earlier run on commit 12c6630 that day gave the same figures in 187 s of ngspice CPU, so the machine's load moves the CPU time by about a third. That run's jitter and its parts by source are row 0 of the jitter table in doc/attempts.md, and the bias has changed since.

| Figure (slow, band 2, vctrl 0.518 V, divide by 11) | Estimate |
|---|---|
| Ring frequency in the kicked transient (MHz) | 549.6 |
| Ring node capacitance, swing, swing charge | 61.4 fF, 0.371 V, 22.8 fC |
| Γ_rms, Γ_dc of a ring node | 0.490, +0.183 |
| Free-running ring at 1 MHz, at the ring (dBc/Hz) | −67.9 (thermal −74.4, flicker bound −69.0) |
| Share of the flicker bound whose sign is certain, at 1 MHz | 90 % |

Outside the estimate's own run, a second transient with kicks of ±1 fC gave Γ_rms 0.491 and Γ_dc +0.184, and 8 or 32 bias points in place of 16 moved the ring's thermal and flicker figures at 1 MHz by under 0.3 dB (probe scripts at slow, 2026-12-22).

In the CI run on commit 8baab94 the model bench's own estimate read the ring at 549.9 MHz, a ring node of 82.3 fF with a swing of 0.326 V, Γ_rms 0.521 and Γ_dc +0.188, and the free-running ring at −68.3 dBc/Hz at 1 MHz (thermal −75.8, flicker bound −69.2), with 90 % of the flicker bound from devices whose sign is certain. Devices of the bias gave the six largest shares of the ring's noise at 1 MHz, M14 alone 50 %.

The row's 124.391 ps misses the specification's 15 ps by a factor of 8.3. Most of the ring's noise comes from its bias, whose noise reaches all four tails at once through vbp and vbn, and review finding R19 found that no sizing or filter inside the present bias topology closes the gap (vco-bias-noise.md). In the first run the filter resistor and the pump stay within the plan's budget for them (doc/attempts.md, jitter, row 0). phase_noise.png shows each source of that first run at the output (6 dB above the ring) with the free-running ring. It has not been redrawn on the present bias, so it does not show the row's 124.391 ps.

## Duty cycle after trim

The duty bench (filar/duty.py) measures the duty row and the period_step stretch row on the ring with its buffers and doubler, the divider's input stage (bench/load.spice), the driver into the bump-and-line load and the detector, one mismatch sample a run. Each sample gets the kit's mismatch models and its own fixed seed, and runs these steps:

1. The detector runs alone on a clock of set duty from a kit buffer on vddo, strobed through a kit buffer 80 ns after its filters start. A short run calibrates the buffer's shift of the average at 50 % and sets the bracket, a second one reads the shift at the bracket's middle, and five runs then bisect the average duty at which comp_out turns to 1. Each run presets the filters from the shift read at the nearest set duty so far, so that they start within about 0.01 % of their final level.
2. One transient of the chain holds vctrl at the pump's hold voltage and steps the band from 0 up, 14 ns a band after the bias has settled, and times the ring over the whole periods of the last 11 ns of each. From band 4 on, the run pauses after each band and replays the band search on the bands timed so far, and it times the next band only when the search asks for it.
3. A second transient starts from power-up in the chosen band at the lock voltage that the band's frequency at the hold voltage and a relative gain of 0.6 per volt predict, and times the ring from 45 to 55 ns in two halves that must agree within 0.2 %. A level whose halves disagree is timed over the next 10 ns, at most twice (control_retimed counts these). When the lock voltage that this frequency and the same gain give lies more than 0.04 V from the predicted one, six levels across the control window follow in the same transient, the lock voltage is read from a monotone cubic through them, and the bench prints control_wide = 1.
4. In the same transient vctrl steps to that lock voltage, and 10 ns later the trim steps from code 0 to 15, 7.5 ns a code, through kit buffers driven by PWL sources with 50 ps edges. The last 5 ns of each code give the mean duty of the even and the odd output cycles and the average duty, which is the mean level of clk_out over whole cycles as a share of vddo (what the detector's filter sees).
5. The four-bit search is replayed on the average duty of each code against the threshold. From code 8 and the top bit down, a bit is kept when the average lies below the threshold.
6. The transient runs on at the chosen code. When the output's frequency over the trim steps lies more than 0.05 % from the target, vctrl steps once more by the relative gain with the code, and the run waits 10 ns rather than 2.5 ns. From then on the bench prints the worst even and the worst odd cycle of 24, both as duty_pct, and the largest difference of adjacent output periods, rising edge to rising edge or falling to falling (period_step_ps).

The bench leads both transients through ngspice's pipe mode. It stops a run after each phase, reads the record and gives the PWL sources of vctrl and the trim their next changes, 0.1 ns after the stop.

The kit draws each device's mismatch in netlist order, so the ring, the divider's input stage and the driver are the first instances of every chain deck and keep one draw through the runs of a sample. The detector is the first instance of the threshold deck, and its offset is taken from there (duty-mismatch-draw-order.md). The bench also prints the largest step between adjacent codes, the duty range left above and below the chosen code, the output frequency and ngspice's CPU time. You can run one sample outside signoff with `python -m filar.duty --corner tt`, which uses the typical models without mismatch.

In the CI run below, made when the lock voltage came from a pair of levels, it put the output within 0.10 % of the target while the trim steps (1100.1 to 1101.1 MHz against 1100 MHz at tt and slow, 900.2 to 900.6 MHz against 900 MHz at fast), which the bench prints. No sample needed the six levels or timed a level again (control_wide and control_retimed read 0 in all 24 samples). The six-level staircase that the bench used before gave 1098.2 to 1101.6 MHz and 899.4 to 900.7 MHz in the CI run on commit f39eb65 (2026-12-23). The duty error of a tap is a fixed share of the period, so such an offset moves the duty by under 0.01 %.

### Results

Run: the duty bench of signoff/filar_twin.toml (`duty CORNER`) in `bash .ci/run` on a fresh clone of commit 8baab94 with an empty HOME (2026-12-24), eight samples (seeds 1 to 8) at each corner, schematic. The output is the one at the chosen code, taken over an even number of periods.

| Corner, sample | Band, lock voltage (V) | Output (MHz) | Threshold (% of vddo) | Code | Even / odd duty (%) | Period step (ps) | Largest trim step (%) | Range left up / down (%) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt 1 | 3, 0.517 | 1099.7 | 50.191 | 9 | 48.144 / 51.643 | 63.5 | 0.513 | 2.95 / 4.43 | 293 |
| tt 2 | 2, 0.493 | 1100.0 | 50.543 | 3 | 53.923 / 46.991 | 126.0 | 0.534 | 5.78 / 1.45 | 301 |
| tt 3 | 3, 0.471 | 1099.7 | 50.437 | 8 | 49.106 / 51.540 | 43.6 | 0.522 | 3.45 / 3.91 | 303 |
| tt 4 | 1, 0.478 | 1099.5 | 50.339 | 10 | 48.555 / 51.272 | 74.5 | 0.651 | 3.09 / 5.95 | 294 |
| tt 5 | 1, 0.515 | 1099.4 | 50.491 | 11 | 49.382 / 51.531 | 40.0 | 0.619 | 2.28 / 6.03 | 292 |
| tt 6 | 1, 0.488 | 1099.9 | 50.387 | 3 | 48.435 / 51.812 | 60.9 | 0.648 | 6.61 / 1.58 | 292 |
| tt 7 | 3, 0.571 | 1099.5 | 50.337 | 9 | 48.507 / 52.242 | 67.3 | 0.609 | 3.05 / 4.21 | 299 |
| tt 8 | 1, 0.599 | 1099.4 | 50.434 | 11 | 49.554 / 50.686 | 32.6 | 0.621 | 2.31 / 6.32 | 302 |
| slow 1 | 3, 0.522 | 1099.9 | 50.212 | 9 | 52.045 / 48.030 | 72.5 | 0.492 | 2.86 / 3.99 | 278 |
| slow 2 | 2, 0.487 | 1100.4 | 50.574 | 1 | 46.713 / 54.050 | 133.5 | 0.501 | 6.26 / 0.47 | 278 |
| slow 3 | 3, 0.428 | 1100.0 | 50.449 | 8 | 51.272 / 49.362 | 34.7 | 0.508 | 3.33 / 3.55 | 277 |
| slow 4 | 1, 0.508 | 1099.6 | 50.331 | 11 | 51.786 / 48.865 | 94.0 | 0.591 | 2.28 / 5.86 | 277 |
| slow 5 | 1, 0.535 | 1099.7 | 50.550 | 11 | 48.490 / 52.133 | 65.9 | 0.545 | 2.14 / 5.52 | 261 |
| slow 6 | 1, 0.565 | 1100.3 | 50.402 | 1 | 48.690 / 52.066 | 61.4 | 0.642 | 7.39 / 0.48 | 257 |
| slow 7 | 3, 0.539 | 1100.0 | 50.359 | 8 | 47.255 / 53.228 | 108.6 | 0.552 | 3.37 / 3.50 | 259 |
| slow 8 | 1, 0.586 | 1099.3 | 50.461 | 12 | 49.614 / 50.647 | 32.5 | 0.562 | 1.62 / 6.13 | 272 |
| fast 1 | 5, 0.516 | 899.6 | 50.178 | 10 | 51.350 / 48.830 | 55.7 | 0.441 | 1.96 / 3.86 | 304 |
| fast 2 | 4, 0.590 | 899.9 | 50.529 | 2 | 53.068 / 47.481 | 123.0 | 0.463 | 5.23 / 0.81 | 314 |
| fast 3 | 5, 0.555 | 899.9 | 50.418 | 7 | 49.043 / 51.236 | 48.0 | 0.521 | 3.24 / 2.70 | 312 |
| fast 4 | 3, 0.538 | 899.6 | 50.348 | 10 | 51.477 / 49.143 | 77.5 | 0.530 | 2.50 / 4.85 | 293 |
| fast 5 | 3, 0.608 | 899.8 | 50.478 | 10 | 51.361 / 49.469 | 41.6 | 0.549 | 2.38 / 4.41 | 299 |
| fast 6 | 2, 0.595 | 900.0 | 50.370 | 5 | 49.114 / 51.578 | 54.1 | 0.560 | 4.61 / 2.30 | 288 |
| fast 7 | 5, 0.587 | 899.8 | 50.325 | 7 | 49.206 / 51.067 | 40.4 | 0.490 | 3.01 / 2.66 | 331 |
| fast 8 | 4, 0.504 | 899.6 | 50.425 | 11 | 49.599 / 50.970 | 33.8 | 0.473 | 1.74 / 4.75 | 295 |

The duty row fails at every corner. Three of the sixteen cycles at tt, seven at slow and two at fast lie outside 48 to 52 %, and the worst is 54.050 % (slow sample 2, whose even cycles read 46.713 %). Every search ends where it should on its figures, and each sample's mean of even and odd cycles lies within 0.46 % of 50 %. The even and odd cycles are split by up to 7.3 % of duty, from the tap buffers' input offset, which the trim cannot reach (duty-tap-mismatch.md), and the period step reads 32.5 to 133.5 ps against the 20 ps stretch row. The detector's threshold lies between 50.178 and 50.574 % of vddo, moved from its design value of 50.4 % by the mismatch of the reference divider and the comparator. The largest step between adjacent codes is 0.441 to 0.651 %, under the 0.8 % to which the detector's half-step offset turns truncation into rounding. The range left on the far side of the chosen code falls to 0.47 % (slow sample 2, code 1) and 0.48 % (slow sample 6, code 1), so a sample with a larger offset would reach the end of the trim. A sample costs 257 to 331 s of one-thread ngspice, against the plan's 6 minutes. The chosen band moves from 1 to 3 between samples at tt because the ring's frequency itself moves by up to 15 % over mismatch (vco-mismatch-spread.md).

Against the CI run on commit f39eb65 (2026-12-23), every sample kept its detector threshold and chose another trim code. The worst cycle moved from 53.674 to 54.050 %, the period step's range from 21.1 to 119.8 ps then to 32.5 to 133.5 ps now, and a sample's CPU time from 306 to 368 s then to 257 to 331 s now.

The table comes from the bench before its cost was cut. On the shared machine of 2026-12-25, tt samples 1 and 2 and slow sample 2 took 498, 509 and 466 s of one-thread ngspice on commit 34ea653 (`python -m filar.duty` with the settings that signoff gives each sample), against 650, 639 and 592 s on commit cad2644, and every figure agreed within its resolution but slow sample 2's threshold, which moved by one bisection step (50.573 to 50.519 %) with its code unchanged (the note The duty bench's cost a sample).

### Driver supply apart from vdd

`make duty-supplies` runs the bench at tt without mismatch with vddo 5 % above and 5 % below vdd. The ring runs on vdd alone, so one band search serves both cases.

Run: `make duty-supplies CORNER=tt` on commit 31a8d31 (2026-12-22), schematic, typical models without mismatch. Band 2 at 0.528 V, output 1100.7 MHz while the trim steps.

| Figure | vddo 1.26 V (+5 %) | vddo 1.14 V (-5 %) |
|---|---|---|
| Detector threshold (% of vddo) | 50.383 | 50.395 |
| Codes tried, final code | 8 12 10 11, 10 | 8 4 6 7, 7 |
| Even / odd duty at the final code (%) | 50.216 / 50.215 | 50.227 / 50.233 |
| Period step (ps) | 0.14 | 0.50 |
| Largest trim step (%) | 0.570 | 0.556 |
| Range left up / down (%) | 2.69 / 5.27 | 4.28 / 3.67 |

The detector's threshold moves by 0.012 % of vddo between the two supplies, because its reference divider sits on vddo. The duty at code 8 reads 49.12 % with vddo 5 % high and 50.74 % with it 5 % low, and the search takes it back to within 0.25 % of 50 % in both, with at least 2.69 % of range left. The run cost 532 s of one-thread ngspice.

### Closed trim search

`make duty-closed` runs the search on transistors at tt without mismatch, with the detector in the loop, in one transient of 1.5 us. The sequencer's search is stood in for by XSPICE digital logic: one flip-flop a bit, set at its trial and clocked two reference cycles after the strobe with the inverse of comp_out, driving the trim pins through bridges with 50 ps edges and kit buffers. Each bit gets 16 reference cycles of settling, a strobe from a kit buffer, and its decision, as in the TRIM state. Run: `make duty-closed CORNER=tt` on commit 31a8d31 (2026-12-22), schematic.

| Figure | Value |
|---|---|
| Band, lock voltage | 2, 0.528 V |
| comp_out at the decisions of codes 8, 12, 10, 9 | 0, 1, 1, 0 |
| Final code | 9 |
| Even / odd duty after the search (%) | 50.499 / 50.507 |
| Period step after the search (ps) | 0.46 |
| Output frequency (MHz) | 1100.0 |
| ngspice CPU time, whole run (s) | 1902 |

The search settles on code 9 at 50.50 %, inside the duty row, where the detector's threshold of about 50.4 % puts it. The closed run costs 1902 s of one-thread ngspice, most of it in the 1.5 us transient, which is why CI replays the search on the stepped codes instead.

## Corner crossings

The corners pair slow devices with hot, low supply and slow passives, and fast devices with cold, high supply and fast passives. The specification's ranges also allow the crossings below, at which each block's shortest bench was run once outside CI on the schematic (2026-12-22). The div, pfd_cp, drv and dcd benches ran as `python -m filar.bench bench/NAME.spice --corner CORNER --at FIELD=VALUE` on commit 2f1a882's blocks, which these benches share with the present schematic. The doubler bench ran the same way with the deck of commit 493f3e1, and the ring as `python -m filar.ring --corner CORNER --at FIELD=VALUE` with the bench of commit 9de33bb, both on the schematic of commit 6853909. The ring runs through its plain command because `signoff sim --at` sets vdd, temp and parameters but not the passive corners. At the passive crossings the ring and doubler runs keep the corner's own supply and temperature (ss at 1.14 V and 125 C, ff at 1.26 V and -40 C).

| Bench, figure | ss, 1.14 V, -40 C | ff, 1.14 V, 125 C | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|
| div: ratios 9, 10, 11 at 550 MHz and 1 GHz | exact | exact | exact | exact |
| pfd_cp: reset pulse (ps) | 591 | 390 | 597 | 311 |
| pfd_cp: up/down mismatch over the window (%) | -2.2 to 0.9 | -8.8 to -2.8 | -4.4 to 2.3 | -3.3 to 0.2 |
| pfd_cp: net charge in phase, 0.3 V to top (fC) | 0.04 to 0.44 | -0.37 to 0.71 | -0.95 to 0.24 | 0.88 to 1.15 |
| drv: rise less fall, vddo at vdd, +5 %, -5 % (ps) | 0.4, 1.0, -0.4 | -4.0, -3.6, -4.5 | -0.2, 0.2, -0.7 | -0.4, -0.1, -0.7 |
| drv: slowest 10-90 % edge (ps) | 86.1 | 68.7 | 94.8 | 50.1 |
| dcd: threshold in duty (%) | 50.455 | 50.416 | 50.445 | 50.435 |
| ring: f_low, f_high, least overlap (MHz) | 322.8, 884.0, 68.2 | 419.5, 987.7, 59.1 | 460.0, 1120.5, 81.8 | 206.7, 630.9, 72.6 |
| ring: drift margin (V) | 0.051 | -0.159 | -0.039 | -0.519 |
| doubler: spread of the four transitions into clk2x (ps) | 0.06 | 8.93 | 4.79 | 2.33 |
| doubler: clk2x duty, even / odd cycles (%) | 49.98 / 49.98 | 50.97 / 50.97 | 50.51 / 50.51 | 50.24 / 50.24 |
| doubler: tap to clk2x, X rising (ps) | 932 | 517 | 726 | 524 |
| doubler: trim steps, least to greatest (% of duty) | 0.61 to 0.89 | 0.37 to 0.40 | 0.42 to 0.43 | 0.59 to 0.60 |
| doubler: trim range to code 0, to code 15 (% of duty) | 5.47, 5.90 | 3.02, 2.73 | 3.39, 3.01 | 4.70, 4.16 |

The div, pfd_cp, drv and dcd benches work at every crossing. The ring misses its range row with ss devices and bcs passives. There band 7 at the top of the window runs at 460.0 MHz, above the 430 MHz limit, so divide by 9 finds no band and the drift margin reads -0.039 V. The ring's frequency follows 1/(R·C) of the passives, which move it 1.33 to 1.51 times from wcs to bcs at ss, and the corners pair the passives with devices that move it the other way (ring-passive-crossing.md). At the opposite crossing the range holds, but band 0 reaches only 630.9 MHz, under the 713 MHz that leaves room for the layout's 20 %. On the drawn vco this crossing fails. Band 0 at 0.3 V runs under 500 MHz, so divide by 10 and 11 find no band (review finding R22). Band 0 read 493.0 MHz in a run of the extracted vco outside CI, timed from a supply ramp with vctrl held at 0.3 V and loaded by the top level's divider, driver and detector; the project's commands do not run the extracted vco at the passive crossings.

With ff devices the band drift row misses at both crossings, by 0.159 V at 1.14 V and 125 C and by 0.519 V with wcs passives. The cause is the one that the fast corner shows under ring_drift in signoff/pending: at ff and 125 C the replica loses its swing at low tail current and the ring runs fast. At ff, 1.14 V and 125 C band 7 also reaches 419.5 MHz, under 430 MHz but without the 20 % that the layout will take, and the pump's up and down currents differ by up to 8.8 %, over the plan's 5 %.

The doubler works at every crossing. Hot, its X edges reach clk2x sooner than its Y edges, by 8.9 ps at ff, 1.14 V and 125 C and 4.8 ps with ss devices and bcs passives, against the plan's 3 ps. Each tap's two edges pass alike, so this moves the mean duty (by 0.97 % at 550 MHz) and not the even and odd cycles, and the trim takes it out, since it reaches 3.02 % towards code 0 there (doubler-hot-offset.md). At ss, 1.14 V and -40 C the step from code 14 to 15 is 0.89 % of duty, over the 0.8 % up to which the detector's threshold turns truncation into rounding. Its tap-to-clk2x path of 932 ps there is longer than half the ring period, which the bench once misread (doubler-bench-edge-search.md). These cases stand under corner-crossings in signoff/pending.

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

R is four rppd strips of 1 × 29.9 um (31.0 kOhm), C1 four cap_cmim of 50 × 50 um (15.0 pF) and C2 one cap_cmim of 10 × 9.9 um (0.15 pF). With the vco's vctrl load and the wiring, the model bench's fit reads C2 as 0.297, 0.369 and 0.277 pF at tt, slow and fast (section Loop model), above the planned 0.20 pF.

### vco

The ring's range, Kvco and the vco's power come from the tuning bench (`python -m filar.tuning --corner CORNER`, bench/ring.spice), which times every band at six control voltages with the buffers, doubler, divider and driver as loads. The table's runs were made on the schematic at commit 6853909 on 2026-12-22 and took 706, 633 and 728 s of ngspice CPU at tt, slow and fast. Their tables made tuning_curves.png. The ring bench of the configuration (`ring CORNER`) times every band at both ends of the window in one run a corner from power-up, with the band code switched through kit buffers within the run, and every timed level in two halves that must agree within 0.05 % (ring-one-run-curves.md). Its figures agree within 0.05 % with the earlier bench's eight runs a corner. Band drift is a bench of its own (`drift CORNER`, filar/drift.py), which replays the band search at one temperature end and holds its band at the other, timing each point in one paused transient a temperature end (drift-paused-run.md). The second table gives both benches' figures. The fastest the ring can run, band 0 with vctrl at ground, comes from `make acquisition CORNER=CORNER` (bench/acquisition.spice) on commit 6853909 on 2026-12-22.

| Figure | tt | slow | fast |
|---|---|---|---|
| Lowest frequency, band 7 at vdd - 0.4 V (MHz) | 287.6 | 305.6 | 295.7 |
| Highest frequency, band 0 at 0.3 V (MHz) | 822.8 | 825.3 | 813.7 |
| Least overlap of adjacent bands (MHz) | 93.1 | 65.1 | 103.5 |
| Band 0 at vctrl = 0 (MHz) | 950.4 | 908.8 | 945.3 |
| Kvco at the band whose midpoint is nearest 550 MHz (MHz/V) | 376 (band 2, 543.9 MHz) | 325 (band 2, 561.3 MHz) | 337 (band 2, 546.9 MHz) |
| Kvco in the lock region over its centre value | 0.94 to 1.00 | 0.96 to 1.03 | 1.00 to 1.05 |
| vco power, band 4 at 0.5 V (mW) | 2.47 | 2.16 | 3.05 |

The range exceeds the 400 to 610 MHz that the plan asks of the schematic at every corner. The vco draws more than the plan's 1.5 mW because four full buffers load the ring, two of them dummies that keep the nodes evenly loaded, and because the reworked tail reference and the re-centred bank run the ring at more current (the same bench gave 1.80 mW at tt before the rework). The replica bias followed vctrl with a bandwidth of 240 MHz or more on the earlier bias (bench/ring_bias_ac.spice), and that bench has not been rerun on the present one.

Run: the ring and drift benches of signoff/filar_twin.toml (`ring CORNER`, `drift CORNER`) in `bash .ci/run` on a fresh clone of commit 1541d08 with an empty HOME (2026-12-25), schematic, with the band bank's switches at 1.8 um a unit and its pull-ups. With the 2.4 um switches (CI on commit 8baab94, 2026-12-24) the same benches read 287.6 to 829.6 MHz at tt, 305.6 to 823.7 MHz at slow and 295.7 to 802.6 MHz at fast, least overlaps of 93.6, 63.8 and 107.4 MHz, and drift margins of 0.122, 0.053 and −0.726 V. In the CI run on commit 1fce412 (2026-12-24), with the drift points timed in paused runs, the drift margins read 0.1224, 0.0521 and −0.7261 V. In the CI run on commit b61e8fd (2026-12-24), with the ring bench in one paused run and every paused run's later windows taken from the run itself (ring-session-windows.md), the ring's least overlap read 93.55 MHz at tt and 107.47 MHz at fast, f_low 287.59 MHz at tt, every other range figure as on 8baab94, and the drift margin at slow 0.0520 V.

| Figure, ring and drift benches | tt | slow | fast | Limit |
|---|---|---|---|---|
| Lowest frequency, band 7 at vdd - 0.4 V (MHz) | 287.9 | 306.5 | 295.9 | at most 430 |
| Highest frequency, band 0 at 0.3 V (MHz) | 888.3 | 880.9 | 853.6 | at least 570 |
| Least overlap of adjacent bands (MHz) | 92.7 | 62.7 | 105.8 | at least 20 |
| Band drift margin, band chosen at -40 C or 125 C, locked at the other (V) | 0.159 | 0.034 | -0.858 | at least 0 |
| Ring at 125 C against -40 C, each band the drift bench timed at both, at the hold voltage (%) | -3.5 to +1.2 | -6.0 to -5.2 | +31.6 to +33.9 | |
| ngspice CPU time, ring / drift (s) | 628 / 884 | 558 / 811 | 746 / 1003 | |

With the 2.4 um switches the ring bench gave the tuning bench's lowest frequencies to 0.1 MHz, and highest frequencies 0.8 % above the tuning bench's at tt, 0.2 % below at slow and 1.4 % below at fast; the tuning bench was not run on the 1.8 um switches, which raise band 0 by 6 to 7 %. The band drift row holds at tt and slow and stays open at fast. There the ring runs 32 to 34 % faster at 125 C than at -40 C, and the band chosen cold at divide by 11 locks hot at 1.718 V, 0.858 V beyond the window (vco-bias-temperature.md gives the cause; the narrower switches cost 0.13 V of it, vco-bank-hold-load.md). At tt and slow that note's own runs gave +1.3 to +2.9 % and -4.9 to -5.0 % from -40 to 125 C, where the drift bench's bands now read -3.5 to +1.2 % and -6.0 to -5.2 %.

Under the planted fault tests/faults/band_bit_swapped.patch, which drives the bank's bit 2 switches from the band0 code line, the same ring bench read the least overlap as -117.2, -181.4 and -80.5 MHz at tt, slow and fast, so band_overlap fails as the fault's [[fault]] entry expects. The bench took 540, 505 and 481 s of ngspice CPU under the fault.

### Band switching

Each band bit switches a cap_cmim between a ring node and a switch node, and an nmos switch (1.8 um a unit, in two fingers with the drain between them) pulls the switch node to vss while the bit is high. While the bit is low a pmos pull-up (0.3 um by 2 um), gated by the same bit, holds the switch node at vdd, so the node's level no longer depends on the bits switched before (review finding R21, doc/notes/vco-bank-off-state.md).

The pull-up's on channel puts its gate on the switch node, and so on the ring (review finding R39, vco-bank-hold-load.md). The off bank's load bench (`make bench BENCH=bank_load CORNER=CORNER`, bench/bank_load.spice) drives both ring nodes of one bank in antiphase at 500 MHz, 0.2 V under vdd, with every bit low through kit buffers. It reads the bank's admittance into one ring node and that of a reference with the same capacitors, switches and wire load, whose switch nodes are held at the bank's own levels through 1 H, so the difference is the pull-ups' load. Each run covers -40 and 125 C.

| Figure, schematic, -40 C / 125 C | tt | slow | fast |
|---|---|---|---|
| Capacitance the three pull-ups add to a ring node (fF) | 8.46 / 7.23 | 8.08 / 7.02 | 8.73 / 7.40 |
| Loss the pull-ups add to a ring node (uS) | 33.3 / 21.8 | 31.8 / 20.1 | 33.7 / 22.9 |
| Off bank on a ring node, fixed load included (fF) | 26.64 / 25.46 | 27.53 / 26.52 | 25.64 / 24.36 |
| Off bank's loss on a ring node (uS) | 33.4 / 22.0 | 31.9 / 20.3 | 33.8 / 23.0 |

Run: `make bench BENCH=bank_load CORNER=CORNER` on the schematic of commit 542964b (2026-12-25). The switch nodes sit within 6 mV of vdd in every run. On the bank with 2.4 um switches a copy of the deck, with its reference switches at those widths, read 6.19 to 7.59 fF and 18.1 to 30.0 uS added by the pull-ups and 28.14 to 31.76 fF of off bank (run by hand, not kept). The load is over the 1 fF aimed at, and gated minimum pmos diodes that added about 1 fF in the same bench did not settle the switch node within the ring bench's waits (vco-bank-hold-load.md).

The band-switching bench (`python -m filar.bench bench/band_switch.spice --corner CORNER`) runs the vco with its buffers, doubler, divider on clk1x and the driver with its bump-and-line load on clk2x, vctrl at the hold voltage that the pump's own divider gives, and the band code through kit buffers. In one transient it steps the code through 0, 4, 2, 3, 4, 6, 5, 7, 1 every 85 ns and times eight ring periods 50 ns after each step. It then times every band from power-up in a run of its own, at the same 50 ns, and prints both frequencies of every step and the largest difference. The search steps every 32 reference periods (640 ns), so the bench's 50 ns is the harder case.

| Figure (schematic) | tt | slow | fast |
|---|---|---|---|
| Largest difference, floating off nodes (%) | 1.80 | 1.94 | 1.73 |
| Least difference after a bit turned off, floating off nodes (%) | 0.19 | 0.19 | 0.18 |
| Band 4 after band 3, floating off nodes (MHz, against power-up) | 442.03 (444.97) | 453.89 (457.05) | 453.49 (456.49) |
| Largest difference, gated pull-ups (%) | 0.015 | 0.033 | 0.013 |
| Band 4 after band 3, gated pull-ups (MHz, against power-up) | 447.32 (447.37) | 459.24 (459.19) | 448.68 (448.74) |
| Largest difference, gated pull-ups, 1.8 um switches (%) | | 0.033 | |
| Band 4 after band 3, gated pull-ups, 1.8 um switches (MHz, against power-up) | | 469.58 (469.52) | |

With floating off nodes, every step after a bit turned off ran slow, most of all band 1 after band 7, where two bits turned off at once. The runs on floating nodes were made on commit 9ff6d22 (the bench on the bank before the pull-ups) and those with the pull-ups on the schematic of commit d58313f, on 2026-12-23. At slow the staircase runs 0.009 % fast even at band 7, where no bit is off, so about a third of the slow figure is the power-up run's own settling at 50 ns, not the bank.

The rows with 1.8 um switches come from `make bench BENCH=band_switch CORNER=slow` on the schematic of commit 542964b (2026-12-25). The largest difference is again band 1 after band 7, and band 7 reads 0.009 % fast.

### Buffers and doubler

Each buffer is two mirror-image differential-to-single-ended halves on a fixed tail from the ring's bias, giving true and complement outputs. The trim legs are binary capacitor steps on the X buffer's mirror node; a higher code removes capacitance and moves both X edges earlier. The doubler's XOR and XNOR halves take X and Y edges through mirror-image devices. Runs: `bench doubler CORNER`, ring-like taps at 550 MHz with the ring's own bias.

| Figure | tt | slow | fast |
|---|---|---|---|
| Spread of the four transitions into clk2x (ps) | 0.79 | 4.18 | 2.70 |
| clk2x duty, even / odd cycles (%) | 50.07 / 50.07 | 50.44 / 50.44 | 50.28 / 50.28 |
| Tap to clk2x, X rising (ps) | 616 | 762 | 492 |
| Trim step, code 8 to 9 (% of duty) | 0.54 | 0.50 | 0.51 |
| Trim range to code 0, to code 15 (% of duty) | 4.27, 3.75 | 3.99, 3.54 | 4.03, 3.59 |

The figures come from runs of 2026-12-22 with the deck of commit 493f3e1 on the schematic of commit 6853909, whose ring bias feeds the buffers more current than the earlier one did. The trim steps lie between 0.49 and 0.54 % at every measured code and corner, inside the 0.3 to 0.8 % that the detector's threshold turns into rounding. On the drawn vco the trim's steps and range are smaller, and its step falls under 0.3 %, so the search no longer rounds there. In a run of the extracted vco outside CI at tt, band 1 at the pump's hold voltage, the step from code 8 to 9 read 0.30 % and the range 2.18 % to code 0 and 1.96 % to code 15, against 0.72 % and 5.42 % on the schematic in the same run. A run at fast and 450 MHz on the earlier bias gave code 14 at about 3.45 % (doubler-trim-capacitor.md). At slow the four transitions spread by 4.2 ps, 1.2 ps over the plan's 3 ps, with the X edges ahead as at the hot crossings (doubler-hot-offset.md). The buffers draw about 235 uA each at tt, and four of them load the ring (two on the taps, two dummies), which is most of the vco's power.

Each output's duty over mismatch comes from the probe deck bench/buffer_mismatch.spice, run as `python -m filar.mismatch bench/buffer_mismatch.spice --corner CORNER --seeds 12 --param swing=S --param cin_added=0`, with the ring node's swing S of 0.5 V at tt and 0.39 V at slow. It drives one X buffer at code 8 and one Y buffer from ring-like taps, with the doubler behind them, under the kit's mismatch sections with seeds 1 to 12. On this schematic (commit 2f1a882, 2026-12-22) the duty sigma of the four outputs is 0.88 to 1.28 % at tt and 1.04 to 1.65 % at slow, against the 0.2 % a tap that the duty budget allows. A buffer resized for offset (every offset-bearing device at L = 0.26 um, three times the tail current) gave 0.31 to 0.44 % at tt and 0.42 to 0.58 % at slow, still over the budget, and adds about 40 fF to each ring node, which halves the ring's frequency until the ring is re-centred. It is recorded in doc/attempts.md and buffer-offset.md and is not taken yet.

### div

Runs: `bench div CORNER`. Ratios 9, 10 and 11 count right at 550 MHz and 1.0 GHz at every corner, from power-up within two output periods. The divider counts right up to 1.4 GHz at slow, 2.0 GHz at tt and at least 2.5 GHz at fast. Power is 75 to 79 uW at tt and 550 MHz. Behind the ring's fastest (band 0 with vctrl at ground, 950.4, 908.8 and 945.3 MHz at tt, slow and fast), with the real buffers and AND, it counts exactly 9, 10 and 11 at every corner (`make acquisition CORNER=CORNER`, schematic, commit 6853909, 2026-12-22).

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


## Layout of the vco

The vco is the one block drawn so far, in Magic from the kit's device generators (`make layout`, layout/*.tcl), 19400 um² in all. The ring row runs along the top with its stages in the folded order 1, 4, 2, 3, the bias sits beside it, the four buffers sit under the stages that they load and the doubler under the middle, so that the X and Y paths are mirror images (doc/notes/vco-layout.md, vco-slice.md). vco_layout.png shows the cell.

The band pull-ups sit in one column under c1 in each half of the stage cell, so the area did not change. Their first drawing, with the gate bar below only, failed DRC with 24 pSD.i errors, one at each pull-up, and each pull-up now has a gate bar at both ends (layout-pullup-implant.md). Every off switch node sits in series with its cap_cmim, and on the drawn ring 0.5 fF more on each of them costs 0.8 % of band 0 (vco-bank-hold-load.md). The band switches are therefore drawn at 1.8 um a unit, switches 1 and 0 in two fingers with the drain between them and switch 2 with its drain on the middle stripe, so that less junction and stripe coupling sits on the switch nodes. The figures below include the pull-ups and these switches.

| Cell | Size (um) | Devices |
|---|---|---|
| vco_cell (stage and band bank) | 26.0 x 20.45 | 27 |
| vco_ring (four cells and the ring's wiring) | 104.0 x 31.85 | 108 |
| vco_bias | 70.2 x 57.9 | 54 |
| vco_buffer | 19.2 x 16.3 | 30 |
| vco_doubler | 25.64 x 20.3 | 48 |
| vco | 19400 um² | 330 |

signoff/vco.toml judges the drawn vco alone on its extracted netlist (capacitance only): DRC with no violation, LVS matched and the ring rows at every corner. The extracted ring's highest frequency (band 0 at the window's low end) falls to 0.72 to 0.73 of the schematic's, since every ring node carries about twice the schematic's estimate of its wiring (37 fF on X and Y, 33 fF on S2 and S4).

| Figure, drawn vco (extracted) | tt | slow | fast | Limit |
|---|---|---|---|---|
| Lowest frequency (MHz) | 257.7 | 276.0 | 262.7 | at most 430 |
| Highest frequency (MHz) | 634.0 | 639.3 | 615.2 | at least 570 |
| Least band overlap (MHz) | 84.9 | 59.8 | 94.1 | at least 20 |
| Highest frequency over the schematic's | 0.714 | 0.726 | 0.721 | |
| ngspice CPU time of the ring bench (s) | 1096 | 1042 | 1234 | |

Run: `signoff sim signoff/vco.toml ring --corner CORNER` on commit 542964b (2026-12-25), extracted, each corner alone with one ngspice thread, and `signoff run -j 2 signoff/vco.toml` on the same commit, which ended SIGNOFF PASS with DRC, LVS and the extraction clean and its layout fault (tests/faults/layout_band_via.patch) caught by LVS. The whole run read the same figures and took 1181, 1108 and 1340 s of ngspice CPU for the ring at tt, slow and fast, two benches at a time. The ratio row divides by the highest frequencies of the schematic's ring bench (`signoff sim signoff/filar_twin.toml ring --corner CORNER`) on the same commit, 888.27, 880.92 and 853.60 MHz at tt, slow and fast, which the narrower switches raised from 829.6, 823.7 and 802.6 MHz. With 2.4 um switches, bits 0 and 1 in one finger (CI on commit 8baab94, 2026-12-24) the extracted ring read 257.5 to 599.7 MHz at tt, 275.3 to 604.2 MHz at slow and 262.6 to 585.2 MHz at fast, with least overlaps of 85.4, 61.1 and 95.2 MHz. On commit 123d067 (2026-12-23), before the pull-ups, it read 258.5 to 609.6 MHz at tt, 273.4 to 601.8 MHz at slow and 263.7 to 606.5 MHz at fast. The rest of this datasheet still comes from the schematic with the 2.4 um switches, because the whole design's benches do not run the drawn vco yet and were not rerun with the narrower switches.

## Start-up sequence

The sequencer logic (rtl/, top module filar_logic) runs the loop from reset to lock and then watches it. It is synthesisable SystemVerilog for sg13g2_stdcell, clocked by ref_in. Every flip-flop has an asynchronous reset, and the release of rst_n reaches each clock domain through two flip-flops. fb_clk drives an 8-bit Gray counter in its own domain, which the reference domain samples through two flip-flops, so a count over any window is exact to ±1. comp_out passes through two flip-flops as well.

### Ports

| Port | Direction | Function |
|---|---|---|
| ref_in | in | 50 MHz reference, which clocks everything except the fb_clk counter |
| rst_n | in | asynchronous reset, active low, whose release takes two ref_in edges |
| fb_clk | in | divider output, counted on its rising edges |
| comp_out | in | detector decision |
| address[1:0], write_data[7:0], write_enable | in | register bus, written at the rising edge of ref_in |
| read_data[7:0] | out | register at address, combinational from flip-flops |
| band[2:0] | out | band code |
| trim[3:0] | out | trim code |
| nsel[1:0] | out | divide ratio |
| vc_hold | out | holds vctrl and opens the pump |
| comp_clk | out | comparator strobe, one reference cycle high |

### Registers

| Address | Register | Bits | Reset | Function |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 auto_relock, 3:2 nsel, 4 band override, 5 trim override | 0x05 (enabled, divide by 10) | start and modes |
| 1 | BAND | 2:0 | 4 | the band forced by the override when written, the band driven when read |
| 2 | TRIM | 3:0 | 8 | the trim forced by the override when written, the trim driven when read |
| 3 | STATUS | 0 locked, 1 lost_lock, 2 lock_fail, 3 band_fail, 4 trim_fail, 7:5 state | 0 | result of the sequence (writing 1 to bit 1 clears lost_lock) |

The state field reads 0 to 4 for BIAS, BAND, LOCK, TRIM and RUN. nsel code 3 is reserved (the divider divides by 10 there). A write to CTRL that changes nsel, or one that clears enable, restarts the sequence from BIAS, and while enable is 0 the sequence waits in BIAS. Since the reset value of CTRL is enabled at divide-by-10, the sequence starts by itself after reset. You should write CTRL at least two reference cycles after releasing rst_n, because a write earlier than that is lost in the reset synchroniser.

### Sequence

| State | Action | Reference cycles |
|---|---|---|
| BIAS | vc_hold set, band 4, trim 8 | 32 |
| BAND | 3-bit search from the top bit. Each step counts fb_clk over 32 cycles after 4 cycles of settling, and the bit is kept while the count exceeds 32 (the ring is too fast). The last band still too fast (b, or 6 when b is 7) and the next slower band are then counted over 64 cycles each, and the band whose count is nearer 64 is kept, the faster one on a tie | 244 |
| LOCK | vc_hold released, then back-to-back windows of 64 cycles. A window qualifies when its count is 63 to 65 and the running difference of the fb_clk and reference counts since the first window of the current attempt is within ±1. Locked after 4 successive qualifying windows, lock_fail after 8 windows without that | 256 to 512 |
| TRIM | 4-bit search from code 8. Each step has 16 cycles of settling and a comp_clk strobe, and the synchronised comp_out is read two cycles after the strobe. The bit is kept when comp_out is 0. A search that ends at 0 takes one more strobe at code 0 | 76, or 95 |
| RUN | loss-of-lock watch | |

A failed window restarts qualification, and the running difference starts again from zero at the next window. Once locked, the difference is never cleared. It runs on through TRIM and RUN, and in RUN it is checked at every reference cycle. When it leaves ±1, locked is cleared and lost_lock is set, and lost_lock stays set until it is written. A ring that is 1 % off its target therefore sets lost_lock within 100 to 300 reference cycles, while each of its 64-cycle windows still reads 64 or 65. With auto_relock set, the sequence restarts at BAND with vc_hold set, keeping the trim until TRIM searches again.

No state waits without a limit, and the sequence always reaches RUN with its flags set. When LOCK ends without lock, lock_fail is set, band_fail is set as well if the band is 0 or 7, TRIM is skipped and the trim stays at 8. The sequence then stays in RUN, even with auto_relock set, until nsel is written, enable is cleared or rst_n is asserted. A trim search that ends at code 15 sets trim_fail, because the legs reach the required range by code 14, and one that ends at code 0 sets trim_fail when the extra strobe still reads 1. With the band override set, BAND is skipped and the forced band is driven from BIAS on. With the trim override set, TRIM is skipped and the forced trim is driven.

### Synthesis

`make synth` maps the logic onto sg13g2_stdcell with Yosys (read_slang, abc, the typical 1.2 V, 25 C Liberty) and prints the cell count. It gives 725 cells, 116 of them flip-flops (sg13g2_dfrbpq_1), and 11673 um² of cell area (2026-12-22, commit 0634618). The netlist and the statistics are written to build/synth/.

### Logic bench

The logic bench (`make logic`, or bench logic of signoff/filar_twin.toml, `python -m filar.logic`) runs a reset test and then every case of tb/test_logic.py in Icarus under cocotb. The reset test drives the RTL from time zero with every flip-flop unknown, asserts rst_n before any clock edge and again between edges while the sequence runs, and checks all 21 output bits at 510 points. The cases close the logic's loops around the time-domain model of filar/model.py: at each reference edge the bench reads band, trim, nsel, vc_hold and comp_clk, runs the model for one reference period, drives fb_clk's rising edges at the times that the model gives, and drives comp_out a nanosecond after each strobe with the model's decision at the strobed code. The model's filter has no supply rails, so the bench clamps vctrl between ground and vdd (logic-model-rails.md). The fits are typed from this datasheet's block figures at tt, slow and fast (tests/cases/fits/), and the cases that need a different ring or trim table scale or shift them.

| Case | Condition | Result |
|---|---|---|
| lock_tt_ratio_9, _10, _11 | tt fit at each ratio | locked in bands 2, 1 and 0, trim 8, RUN after 13.54, 13.48 and 12.26 us |
| lock_slow_ratio_11, lock_fast_ratio_9 | each corner's own ratio | locked in band 2, trim 8, RUN after 12.26 us |
| band_edge | band 3 at the hold voltage 1 % slow of 500 MHz, band 2 about 9 % fast | band 3 kept, locked |
| trim_final_code_0, _14, _15 | threshold between codes 0 and 1, 14 and 15, above 15 | codes 0, 14 and 15, trim_fail only at 15 |
| trim_cannot_converge, comparator_stuck_low | comparator reads 1 at every code, or 0 at every code | code 0 with trim_fail after the extra strobe, or code 15 with trim_fail |
| slow_slip_sets_lost_lock | ring stuck 1 % fast in RUN | lost_lock after 102 cycles, state stays RUN |
| ring_too_slow, ring_too_fast | every band 40 % slow at divide-by-11; 2.5 times fast at divide-by-9 | lock_fail and band_fail at bands 0 and 7, RUN 793 cycles after reset |
| nsel_write_in_run, enable_clear_in_run | divide-by-11 written in RUN; enable cleared for 100 cycles, then set | restart from BIAS, locked again |
| auto_relock | ring stuck 1 % fast in RUN with auto_relock | BAND again, locked again, lost_lock held until it is written |
| reset_in_every_state, nsel_write_in_every_state | rst_n asserted, or nsel written, in each of the five states | every output at its reset value (nsel as written), locked after the last |
| overrides | band 1 and trim 5 forced | both searches skipped, locked, registers read back |

At tt and divide-by-11, bands 0 and 1 count 67.8 and 60.4 at the hold voltage, within one count of each other, so the bench accepts either there. The loop bench on transistors chose band 1 in earlier runs and chooses band 2 in the section Closed loop. Each case also checks that the settled phase error stays under 0.5 ns (4 to 15 ps here) and that no output was unknown. Every case passes, and the reset test finds no unknown output bit (failures = 0, unknown_outputs = 0). The run was `signoff sim signoff/filar_twin.toml logic --corner tt` on 2026-12-22 (commit 4679969), and `python -m filar.logic` on the same commit took 45 s of CPU. The logic bench in `bash .ci/run` on a fresh clone of commit 8baab94 with an empty HOME (2026-12-24) passed every case with the lock times above, and its reset test found no unknown output bit. The lock times come from the model with these typed fits, not from the model bench's fits, which give the lock-time row.

Each case was also run once, outside CI, on a copy of the RTL of commit b8080e3 with a bug planted for it (2026-12-22): the pair comparison left out (band_edge), the running difference cleared every 64 cycles in RUN (slow_slip_sets_lost_lock), no limit on LOCK (ring_too_slow), no extra strobe at code 0 (trim_cannot_converge), no trim_fail at 15 (trim_final_code_15), no restart on an nsel write, lost_lock cleared on relock (auto_relock), the band bit kept on the wrong sense (lock_tt_ratio_10), enable ignored, and the overrides ignored. Each named case failed on its copy. The fault of signoff/filar_twin.toml keeps the trim bit on the wrong sense, and 16 of the 20 cases fail on it (`python -m filar.logic` on a patched copy of commit 4679969, 2026-12-22, and the fault check of the same CI run on commit 8baab94).

### Routed logic

`make flow` takes the RTL through the kit's OpenROAD flow on two cores, platform ihp-sg13g2: synthesis with the slang front end, floor plan, placement, clock tree, routing and the final GDS, all under build/flow. The flow repairs timing at the slow and fast Liberty corners together. The final GDS is then checked with the platform's KLayout deck, and an OpenSTA script (flow/timing.tcl) times the routed netlist with its extracted parasitics at one Liberty corner at a time, slow_1p08V_125C and then fast_1p32V_m40C, with propagated clocks and a 5 % derate early and late. The flow bench of signoff/filar_twin.toml runs the same script and prints route_violations, setup_slack_ns and hold_slack_ns, each the worst of the two corners.

The constraints are in flow/filar_logic.sdc. ref_in is clocked at 50 MHz. fb_clk is clocked at the ring's highest band-0 frequency at any corner, 829.6 MHz at tt in the ring bench of the CI run on commit b61e8fd, divided by 9, which gives a period of 10.849 ns. comp_clk leaves as a register output of the ref_in domain, so the comparator's strobe needs no clock of its own. The register interface and the outputs have 4 ns of external delay on ref_in. Three crossings are declared, and nothing else is cut. These crossings are the Gray count into fb_sync's first stage (bounded to one fb_clk period), comp_out into comp_sync_stage's first stage, and rst_n into the two registers of each reset synchroniser (both bounded to 5 ns). Only their hold checks are removed. The timing script fails a corner if any other endpoint lacks a check or if check_setup warns.

| Figure | Value |
|---|---|
| Standard cells | 1083 (116 flip-flops, 22 clock buffers, 16 clock inverters, 89 timing-repair buffers) |
| Cell area | 15778 um² |
| Core and die | 41062 um² core, 57706 um² die (about 240 um square) |
| Utilisation | 38.4 % of the core |
| Routing violations | 0 after the detailed router's fourth pass (405, 114, 83, 0) |
| Antenna violations | 0 nets |
| KLayout DRC, density rules left out | 0 |

| Corner | Setup slack | Worst setup path | Hold slack | Worst hold path |
|---|---|---|---|---|
| slow_1p08V_125C | 4.542 ns | rst_n to fb_counter's reset synchroniser, against its 5 ns bound | 0.242 ns | write_data[4] to band_override |
| fast_1p32V_m40C | 4.812 ns | the same path | 0.085 ns | fb_sync.out[7] to sequencer.fb_previous[7] |

Within the clock domains at the slow corner, the worst setup path of fb_clk is the counter's carry from count[0] to count[7] (8.903 ns of slack), and that of ref_in runs from address[0] to read_data[4] (10.616 ns). The worst hold path of fb_clk, from count[1] to gray[0], has 0.353 ns of slack at slow and 0.117 ns at fast. The deck's density rules are left out because a block this small cannot meet them on its own (design note "Density rules on the routed logic alone"). Run by hand on the same GDS with them, the deck reports one error for each of its 15 density rules and nothing else.

These figures come from flow/run.sh, the script of `make flow`, as run by the flow bench (`signoff sim signoff/filar_twin.toml flow`) on commit 53835e8 (2026-12-24). That run met the rows flow_route, flow_setup and flow_hold and took 691 s of CPU and 8 min 48 s of wall time on two cores, most of it in detailed routing, with the machine shared by other runs. flow_layout.png shows the routed block. It was drawn from that run's GDS by `make flow-plot` (layout/plot.py, the klayout module under PYTHON_EXE).

## Plots

The plots are generated and committed with their generators. lock_transient.png is redrawn by `make plots` (filar/loop.py at tt); `make sim` writes its plot under build/run/ instead. It shows the loop bench's settling run at tt (ring and divider behavioural, the PFD, pump and filter on transistors) with the model started from its state at the 1 ns step. The committed copy was drawn by `make plots` on commit 439dd95 (2026-12-25), which was stopped once the plot was written, during its ten-cycle run. The same settling run, by `make plots` on commit bfef43a, whose loop bench is that of 439dd95 apart from the plot's title and legend, printed 11.52 ps of lock error, 0.15 ps of tail and 1.53 % of agreement, as in the section Closed loop. tuning_curves.png is written by `python -m filar.tuning --replot` from the tables of the three tuning runs. phase_noise.png is written by the jitter estimate's command above at slow, and the committed copy comes from its run on commit eb5800b, on the first ring bias. vco_layout.png is drawn from build/layout/vco.gds by `make layout-plot` (layout/plot.py, the klayout module under PYTHON_EXE) after `make layout` on commit 542964b.

## Open items

Rows of the specification that are not met or not built yet are listed in signoff/pending, which `make check` prints.
