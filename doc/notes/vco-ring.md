# Ring oscillator

The vco is a four-stage differential ring of symmetric-load cells in the 1.2 V devices of SG13G2. Each cell (vco_stage) has an NMOS pair on an NMOS tail, and each load is a diode-connected PMOS in parallel with an equal PMOS whose gate is at vbp. The frequency falls as vctrl rises, and a higher band code adds capacitance and lowers the frequency. The level above the leaves is spice/vco.spice.

## Ports

| Cell | Ports |
|---|---|
| vco | vctrl band0 band1 band2 trim0 trim1 trim2 trim3 clk2x clk1x vdd vss |
| vco_stage | inp inn outp outn vbn vbp vdd vss |
| vco_bias | vctrl vbn vbp vbn_buffer vdd vss |
| vco_bank | p n band0 band1 band2 vss |

The X tap is the output of stage 1 (x_p, x_n) and the Y tap the output of stage 3 (y_p, y_n), two cell delays or a quarter period apart. The X buffer takes trim0 to trim3, and the Y buffer takes code 8 tied to the rails. Stages 2 and 4 carry idle buffers at code 8, so every ring node sees the same load, and every node pair carries one bank.

## Bias

The tail reference diode M9 takes three currents. A supply-ratio part copies vdd/4 from a divider of four rppd units (R5 to R8) onto the set resistor R9 to R12 through an amplifier (M24 to M28) and the pass device M29, as the pump's bias does, and the mirror M30 and M31 passes about twice that current to M9. A constant-gm share (M8, from the core M1 to M4 on R1 of 10 kOhm) adds about a third of the total and rises with temperature, which offsets the ring's own slowing when hot. The control part is (vdd/2 - vctrl)/R13: the PMOS follower M32 runs at the fixed current of M33, so the shunt M34 carries what R13 passes beyond it, and a twin at vdd/2 (R14, M38 to M41) takes the same current and Vsg back out of M9, so the slope is set by R13 alone. The ring tails are three times M9. doc/notes/vco-bias-temperature.md gives the reasons for this split.

A replica half cell (M11 to M14) and an amplifier (M15 to M19) set vbp so that the replica's low level equals a reference at 0.58 vdd, which puts the ring's low level about 0.5 V below vdd. The start-up devices M5 to M7 pull the core out of its zero-current state and turn off once the core carries current; the reference amplifier's tail comes from the core, so it starts with it.

The buffers draw their bias from vbn_buffer, a copy of vbn from its own diode, so that their tail gates stay off the control path. The first buffers had long tail devices of several picofarads, which on vbn itself put a pole near 10 MHz there (vco-buffer-bias-load.md); the present tails are 10 um by 0.26 um a half and load vbn_buffer far less.

## Band bank

Each bit switches a cap_cmim from the ring node to ground through an NMOS. The unit is 11.8 fF with a 2.4 um switch, and bits 1 and 2 hold two and four units. A fixed 8 fF cap_cmim on each node sets band 0.

## Results

The figures in this section were made with the first tap buffers and the constant-gm bias; the datasheet holds those of the final schematics.

The figures below are from schematics with estimated wire loads, on the ring bench (bench/ring.spice, run by `python -m filar.tuning --corner CORNER`). The bench loads clk1x with the divider at 11 and clk2x with the output driver into the bump-and-line load, and it drives the codes through kit buffers and vctrl through 1 kOhm and 0.2 pF.

| Figure | tt | slow | fast |
|---|---|---|---|
| f_low_mhz | 273.6 | 327.4 | 267.1 |
| f_high_mhz | 691.4 | 786.0 | 670.1 |
| overlap_mhz | 76.1 | 57.4 | 90.9 |
| f_vc0_mhz (band 0, vctrl 0) | 794.2 | 865.2 | 770.0 |
| hold voltage (V) | 0.530 | 0.506 | 0.554 |
| Kvco at the band nearest 550 MHz (MHz/V) | 335 (band 1, 535 MHz) | 289 (band 2, 563 MHz) | 324 (band 1, 515 MHz) |
| Kvco in the lock region over centre value | 0.94 to 1.04 | 0.86 to 1.04 | 1.00 to 1.05 |
| power_mw (band 4, vctrl 0.5 V) | 1.25 | 1.17 | 1.51 |
| CPU time (s) | 494 | 421 | 376 |

The hold voltage is the vctrl that splits a band's span evenly. It differs by less than 2 mV between bands at one corner. Kvco is taken over 0.2 V spans, and the lock region is the part of a band within 8.4% of its midpoint frequency. Power covers the whole vco (ring, bias, four buffers and the doubler).

The constant-gm core raises the current with temperature. At the tt process and vctrl 0.53 V, band 1 runs at 482 MHz at -40 C, 534 MHz at 27 C and 678 MHz at 125 C, and band 2 at 433, 482 and 614 MHz. A band chosen cold therefore moves by about 40% when hot, far more than one band spans, so the band must be searched again after a large temperature change.

The replica loop is checked by bench/ring_bias_ac.spice, an AC run of the bias with its four cells held in the split state and the four buffers on vbn_buffer. bench/ring_step.spice ramps the supply from zero, so the start-up circuit must act, and then steps vctrl by 0.1 V.

| Figure | tt | slow | fast |
|---|---|---|---|
| vbp bandwidth from vctrl (MHz) | 326 | 362 | 240 |
| vbn loss at 100 MHz (dB) | 0.09 | 0.07 | 0.10 |
| ring running after the supply ramp (ns) | 3.0 | 5.8 | 3.4 |
| ring low level, oscillating (V) | 0.73 | 0.75 | 0.74 |

## Limits

At the slow corner the amplifier's output is near the bottom of its range with vbp near 0.50 V, so the replica settles about 20 mV below its reference (0.49 V below vdd). The oscillating ring does not reach that level within a half period at 460 MHz, and its lowest point is 0.39 V below vdd, just outside the 0.4 to 0.6 V aimed at. The ring bench takes about 7 to 10 s a point, 420 to 500 s a corner, mainly for the divider and the buffers. The vbn_buffer node charges the buffers' tail gates in about 20 ns after power-up, so the first measurement of the step bench at the slow corner (20 ns to 27 ns) is taken before the buffers have settled.
