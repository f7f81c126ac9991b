# Band bank switch nodes left floating

## What was seen

A staircase of band codes in one transient read the ring 0.18 to 1.94 % slower after a bit turned off than the same band timed from power-up (bench/band_switch.spice on the schematic, tt, slow and fast). Band 4 after band 3 ran at 442.0 MHz at tt against 445.0 MHz from power-up, and band 1 after band 7 was 1.80 % slow.

## Cause

An off switch node had no DC path. From power-up it rose with the ring's common mode through its capacitor, which reverse-biased the switch's drain junction. After the bit had been on, it was left near vss, so the ring's swing forward-biased that junction on every low half-cycle and its capacitance grew. Every other bench times the bank from power-up, so none showed it, but the band search toggles bits.

## Fix

Each switch node gets a pmos pull-up to vdd, gated by its own bit, so it is on exactly while the switch is off. At 0.3 um by 2 um (the generator does not draw a 0.15 um finger clean) it is near 100 kOhm, and it settles the node well within the 50 ns that the bench allows. With the pull-ups the same staircase agreed with the power-up runs within 0.015 % at tt, 0.033 % at slow and 0.013 % at fast, and about 0.01 % of the slow figure is common to band 7, which has no bit off. Their gate, tied to the node through the channel, loads the ring by 3.7 to 7 fF, so a gated pmos diode holds the node now (vco-bank-hold-load.md).
