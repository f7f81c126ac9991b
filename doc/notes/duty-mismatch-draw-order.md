# The duty bench's ring ran off its target

The first duty run at tt over eight mismatch samples (`signoff sim signoff/filar_twin.toml duty --corner tt`, commit 4b63edf, 2026-12-22) found each sample's band and lock voltage with the loop bench's ring deck and then measured the duty in its own chain deck. The output in the chain ran at 946 to 1152 MHz against the 1100 MHz target, up to 14 % off.

The kit draws a device's mismatch when ngspice expands the netlist, one instance after another from the seed. The same seed in two decks therefore gives the same draw only to the instances that the decks place in the same order with nothing different ahead of them. The loop bench's ring deck and the chain deck differ ahead of the ring, so the ring of the chain was a different sample from the ring that had been searched. A probe of the detector's reference level in .op showed the rule: 0.6029 V with seed 1 in two decks that differed only after the detector, 0.6035 V with one kit buffer placed ahead of it, and 0.6059 V with seed 2.

The ring runs of the band and lock-voltage search were then moved onto the chain deck itself, at code 8 with only the sources changed (loop.ring_frequency and loop.lock_voltage take a deck builder), and the detector stays the first instance of every deck so that the threshold runs see the same detector. Note that the ring's frequency at a fixed band and vctrl moves by several percent between mismatch draws at tt, which the band search absorbs but which narrows the room that the band plan leaves for temperature drift.

The ring runs on the chain deck cost about 120 s each, six or seven a sample, so the ring, divider and driver now come first in every chain deck and the detector after them. A deck that differs only after the IP's blocks draws them alike, which a run at tt with seed 1 showed: band 1 at the hold voltage read 681.6 MHz in the bench's staircase and 681.9 MHz in a separate ring run, against 620.9 and 621.2 MHz without mismatch (development runs, 2026-12-22). The detector's draw in the chain is then not the one of the threshold deck, which is why its offset is taken from the threshold deck alone.
