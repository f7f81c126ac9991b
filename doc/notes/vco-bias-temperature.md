# Band drift over temperature

## What was seen

At a fixed band and vctrl the ring moved 23 to 59 % between -40 and 125 C. The ring bench at tt gave band 0 at 665.6, 682.0 and 816.9 MHz at -40, 27 and 125 C with vctrl at 0.3 V, and 425.3, 505.1 and 674.8 MHz at 0.8 V. A band chosen cold left the control window after a few tens of kelvin of warming, so the live clock would have to stop for a new band search.

## Cause

Both parts of the old tail reference rose with temperature. The constant-gm core gives a current that goes as the inverse of the mobility, and the PMOS V-to-I stage gave (vdd - vctrl - Vsg)/R, whose Vsg falls by about 0.13 V over the range. At tt and vctrl 0.55 V the reference rose from 32.8 to 52.3 uA between -40 and 125 C.

A reference that follows 1/R alone does not cure this, because the ring does not run at the swing that the replica sets. At a fixed tail reference of 38 uA (tt, band 0, a probe deck with the reference diode fed from an ideal source) the ring ran 918.6, 764.3 and 705.0 MHz at -40, 27 and 125 C. Its low level reached only 0.87 V at -40 C and 0.72 V at 125 C against the replica's 0.70 V, so the swing, and with it the frequency, depends on the devices' speed as well as on the current. At ss the same probe fell 23 % between 27 and 125 C, and at ff and 125 C the ring stopped, since the replica's diode alone carries the small current at less than the set swing and the amplifier drives vbp towards vdd. With a supply-ratio reference and no other part, the ring still ran 15 % faster at -40 C than at 27 C (tt, band 0, vctrl 0.55 V).

## Fix

The tail reference of vco_bias is now the sum of three currents into M9:

| Part | Devices | Current at tt, 27 C | Temperature behaviour |
|---|---|---|---|
| Supply ratio | R5 to R8 (vdd/4), amplifier M24 to M28, M29 on R9 to R12, mirror M30 and M31 | about 2 x vdd/4 over 29 kOhm | follows 1/R of rppd |
| Constant-gm share | M8 from the core, 8.5 um | about a third of the total | rises with temperature |
| Control | R13 with follower M32 and shunt M34, mirror M35 to M37; twin R14, M38 to M41 at vdd/2 | (vdd/2 - vctrl)/R13 | follows 1/R of rppd |

The follower M32 runs at the fixed current of M33, so its Vsg is constant, and the twin at vdd/2 takes the same Vsg back out, so the control slope is 1/R13 and no threshold enters it. The constant-gm share offsets the ring's own slowing when hot, which the supply-ratio part alone leaves. A cold-only correction of the swing reference (an excess of the supply-ratio current over a constant-gm current) held tt within 1 % at mid window, but it overcorrected at ss and let the ring stop at ff and 125 C, so it was not kept.

The new bias raised the ring's current, so the band bank was re-centred: the unit grew from 7.8 to 11.8 fF with its switch from 1.6 to 2.4 um, and a fixed 8 fF cap_cmim on each ring node holds band 0 near 750 MHz.

## What remains

At the hold voltage the ring now moves +1.3 to +2.9 % from -40 to 125 C at tt and -4.9 to -5.0 % at slow (ss, 1.14 V), and the band drift row holds with 0.123 V at tt and 0.051 V at slow. At ff it still runs 32 % faster at 125 C than at -40 C and tunes only 8 % across the window when hot: the tail current at the top of the window is too small for the replica's diode to hold the swing, so the swing shrinks as the current falls and the frequency hardly moves. The drift row reads -0.645 V there. A cure needs either more tail current at ff and 125 C than every other corner wants, or a swing reference that follows the load's own drop rather than a fixed fraction of vdd; neither was tried on the ring bench. doc/attempts.md lists the figures of each attempt.
