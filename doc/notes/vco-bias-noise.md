# Ring phase noise from the bias and the loads

The jitter row reads 117.8 ps rms at slow against the specification's 15 ps, the model bench's estimate with its own fit in CI on commit 4c601c9 (2026-12-23), on the schematic. The first estimate, on the first bias, whose tail reference was a constant-gm core, put the free-running ring at −67.9 dBc/Hz at 1 MHz, where the plan's budget assumed −106 dBc/Hz, and the ring's thermal noise alone already missed the row, so the miss does not depend on the flicker bound of the estimate (row 0 of the jitter table in doc/attempts.md, commit eb5800b). The attempts of the Fix section are the rows numbered 1 to 5 of that table.

## Cause

The bias dominates. At 1 MHz the largest contributors to the ISF-weighted noise of the ring nodes are all in vco_bias:

| Device | Role | Share of the ring's noise at 1 MHz |
|---|---|---|
| M14 | replica load, gate at vbp (3/0.13 um) | 43.0 % |
| M4 | core PMOS diode | 11.0 % |
| M11 | replica tail | 8.1 % |
| M13 | replica diode load | 5.9 % |
| M9 | tail reference diode, vbn | 4.4 % |
| M3 | core PMOS | 3.5 % |

vbn and vbp drive the tails and loads of all four stages, so their noise moves every stage at once and adds coherently in the phase, through the ISF's mean (Γ_dc of a node is +0.18). The control path is weak by design, and the bias is strong beside it. A .noise probe of the frozen deck at one bias point at slow gives a gain of only 0.051 from vctrl to vbn, and the noise at vbn referred to vctrl is 0.98 uV/√Hz at 1 MHz. At the ring's 284 MHz/V that alone is 277 Hz/√Hz of frequency noise, or −74 dBc/Hz at 1 MHz. This check does not use the ISF and covers vbn alone, so it leaves out the replica's noise on vbp. The estimate gives −68.3 dBc/Hz for the whole bias, and the check confirms its order of size. The replica's devices run at the minimum length of 0.13 um, so their flicker noise is high, and the loop's 2 MHz bandwidth cannot remove noise between 2 and 25 MHz.

The ring's cells are not quiet enough on their own either. Taking vco_bias as noiseless in the same .noise runs (a probe script at slow that drops its devices from the sums, 2026-12-22) leaves the ring at −78.8 dBc/Hz at 1 MHz and the estimate at 37.7 ps. About 85 % of the cells' noise at 1 MHz is then the flicker noise of the loads' vbp-gated halves (M5 and M7 of vco_stage, 6/0.13 um). Their weighted amplitude passes near zero in the cycle, so this part is the upper bound of the estimate and the true figure may be lower.

## Fix

The ring's noise from 2 to 25 MHz must fall by about 19 dB for 15 ps. Four changes were prepared, each aimed at a named contributor, and three were run on the temperature-stable bias, which is itself attempt 1 of the jitter table in attempts.md. The three are attempts 2 to 4, and attempt 5 is attempt 3's loads on the later bias.

On that bias, with no change for noise (attempt 1), the estimate is 109.4 ps and the replica's devices still lead: M14 gives 48.9 % of the ring's noise at 1 MHz, M11 8.9 % and M13 5.7 %, then the constant-gm core's M4 (4.6 %) and the tail reference diode M9 (4.0 %).

- The replica's loads cannot be lengthened alone. At 0.52 um and equal W/L they need about 60 mV more gate drive than the cells' loads, so the cells' low level rises from 0.64 to 0.89 V and the ring stops.
- The cells' loads and the replica's loads lengthened together to 0.26 um, at equal W/L, bring the estimate to 75.7 ps and the ring to −71.7 dBc/Hz at 1 MHz (attempt 3). The replica's M14 falls to 18.8 %. The cost is range: the ring node grows from 72 to 105 fF, and band 0 at slow reaches only 611 MHz, where the schematic needs 610 MHz. On the bias with the larger constant-gm share (M8 at 8.5 um) the same loads give 82.7 ps (attempt 5), and band 0 reaches 673.5 MHz at slow. This change is recorded but not taken into the schematic (section Status).
- Lower gm/I in the tail mirrors (M9, M11, M15, M20 and the cells' tails at 0.52 um, same W) removes M9 from the leading devices but gives 77.1 ps (attempt 4), because the constant-gm core (M3 and M4) then leads with 19 %. It was reverted.
- A cap_cmim filter on the core's gate and the supply-ratio mirror's gate was not run. It needs a corner near 1 MHz, and the benches time the ring 40 ns after power-up, so it also needs a precharge at start-up. It would remove about 1 dB.

The remaining noise is mostly white and comes from the replica loop (M14, M11, M13 and the amplifier's M19) and the tail reference, whose noise reaches all four cells at once through vbp and vbn. Lengthening devices cuts only their flicker noise, and the thermal part alone is 53 ps. Closing the row needs a change of the bias architecture rather than of sizes: a fixed share of the tail current from a reference filtered well below 1 MHz, with only the small control share unfiltered, and a load bias on vbp that is filtered in the same way rather than set by a wideband replica loop. Both cost the replica's tracking of vctrl, which the loop's phase margin relies on, so that trade must be worked out in the loop model first.

## Status

The longer loads of attempts 3 and 5 are recorded and not taken into the schematic. They move the ring's range, the lock points and the loop at every corner, and those have not been run on them. The schematic keeps the minimum-length loads, and the model bench's estimate on it is 117.8 ps at slow (CI on commit 4c601c9, 2026-12-23). Review finding R19 confirmed the estimate by a separate reckoning of the bias as frequency noise, and the split bias of review findings R19 and R32 replaces the present bias; it is not built yet.
