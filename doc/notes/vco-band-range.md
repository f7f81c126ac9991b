# Band bank too narrow for the corner spread

## What was seen

With a bank unit of 4.9 fF and a 1 um switch per unit, band 0 at vctrl = 0.3 V and band 7 at vctrl = vdd - 0.4 V gave 461 to 936 MHz at the slow corner and 336 to 739 MHz at the fast corner. The slow corner missed the 400 MHz lower end of the schematic range.

## Cause

The constant-gm reference gives more current when hot, and the ring runs about 20% faster at the slow corner than at typical at a fixed code. The fixed-code spread between the slow and fast corners (1.37) times the ratio asked for at one corner (610 / 400) needs a tuning ratio of 2.09 at every corner, and the bank with the control window gave 2.03.

## Fix

The unit was raised to 7.8 fF with a 1.6 um switch per unit, so that band 7 carries about twice the capacitance of band 0. The ring bench then spanned 274 to 691 MHz at tt, 327 to 786 MHz at slow and 267 to 670 MHz at fast, with steps between bands of 7% to 12%. The bank was re-centred again for the temperature-stable bias, with a unit of 11.8 fF and a 2.4 um switch (vco-bias-temperature.md).
