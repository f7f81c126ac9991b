# Ring too fast with slow devices and fast passives

## What was seen

At ss, 1.14 V and 125 C with the bcs resistor and capacitor corners, band 7 at the top of the control window runs at 460.0 MHz, above the 430 MHz that the range row asks for. Divide by 9 (450 MHz) then lies below every band, and the band drift figure reads -0.039 V because band 7 would lock 39 mV above the window. The whole range moves up by 1.33 to 1.51 times against the slow corner (460.0 to 1120.5 MHz, against 305.6 to 841.4 MHz with wcs passives in the ring bench at slow of the CI run on commit 7516b7d). Run: `python -m filar.ring --corner slow --at res=bcs --at cap=bcs` on the schematic of commit 6853909 (2026-12-22).

The opposite crossing, ff at 1.26 V and -40 C with wcs passives, covers the range (206.7 to 630.9 MHz). Its band 0 at 0.3 V is 630.9 MHz, under the 713 MHz (570 MHz over 0.8) that the schematic keeps at its fastest corner for the layout's loss.

## Cause

The ring's frequency follows 1/(R·C) of the kit's passives by design. The tail reference is a fraction of vdd across rppd, so the cell current goes as 1/R, and most of each ring node's capacitance is cap_cmim (the band bank and the fixed 8 fF) or cparasitic, which follow the cap corner. From wcs to bcs, R falls by 18 % and C by up to 18 %, which alone gives about 1.49 times.

The devices, supply and temperature move the ring the other way. With wcs passives, band 0 at 0.3 V runs 841.4 MHz at the slow corner's ss, 1.14 V and 125 C and 630.9 MHz at the fast corner's ff, 1.26 V and -40 C. The two corners pair slow devices with slow passives and fast devices with fast passives, so the two shifts partly cancel there. At the crossings they add. Band 0 at 0.3 V then spreads from 630.9 to 1120.5 MHz over all the cases run, 1.78 times, and the bank, centred on the three corners, leaves band 7 above 430 MHz at the ss and bcs crossing.

## Fix

None is in the design yet. The schematic alone would meet the range at both crossings if the bank's frequencies were scaled by 0.90 to 0.93, since 630.9/460.0 is 1.37 against the 1.33 that 570/430 needs. With the layout's loss kept in hand, band 0 at 0.3 V must reach 713 MHz at the ff and wcs crossing while band 7 at the window's top stays under 430 MHz at the ss and bcs crossing. That ratio of 1.66 asks for about 21 % more span from the bank. Either change moves every ring figure at tt, slow and fast, the lock points and the loop model's fits, so it was not tried on the ring bench. The case is listed under corner-crossings in signoff/pending.
