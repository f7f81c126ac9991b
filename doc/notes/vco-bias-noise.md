# Ring phase noise from the bias and the loads

The jitter estimate at slow (`python -m filar.noise --corner slow --fit tests/cases/fit_slow_datasheet.json`, schematic, 2026-12-22) gives 134 ps rms at the output against the specification's 15 ps. The free-running ring is at −67.9 dBc/Hz at 1 MHz, where the plan's budget assumed −106 dBc/Hz. Even the ring's thermal noise alone gives 74 ps, so the miss does not depend on the flicker bound of the estimate.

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

The ring's noise from 2 to 25 MHz must fall by about 19 dB for 15 ps. No fix is made yet. The following changes each act on a named contributor:
- Lengthen the replica's devices (M11 to M14) and the core's, at equal W/L, to cut their flicker noise, keeping the replica loop faster than 100 MHz at slow.
- Filter the fixed part of the tail reference (the core's gate node, which carries no control signal) with a cap_cmim, so that the core's noise stops at a low corner frequency.
- Run the tail reference diode and mirrors at lower gm/I, so that a given noise voltage on vbn moves less tail current.
- Lengthen the cells' loads (M4 to M7 of vco_stage) beyond the minimum 0.13 um where the ring's range allows, for their flicker noise.

The bias reference that holds the ring's frequency over temperature replaces the core, and the same estimate must be run on it.
