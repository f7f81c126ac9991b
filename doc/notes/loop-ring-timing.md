# Lock voltage measured before the ring had settled

With the reworked buffers, the loop bench read 253 ps at tt, 507 ps at slow and 134 ps at fast over the last 20 reference cycles: the loops were still pulling in at 1.5 us (loop bench at each corner, build/run/loop-CORNER). The settled vctrl lay 80 to 100 mV from the preset lock voltage at every corner (0.456 V against 0.540 V at tt), so the loop started from a frequency error of about 5 % as well as the 1 ns phase step, and the phase error first grew to 10 ns at tt.

The ring deck that finds the lock voltage powers the IP up over 1 ns, like the loop itself, and timed the ring from its 5th to its 13th edge, about 8 to 25 ns after the ramp. The ring's bias settles within about 25 ns, and before that the ring runs up to 6 % fast: band 1 at 0.5 V reads 567 MHz at 10 ns and 535 MHz from 25 ns on (build/run/lead/ringdrift), and at 0.456 V the deck gives 583 MHz early and 550 MHz late, which is where the loop settled (build/run/lead/ringlate). With the first buffers the early error was small enough that the preset agreed with the settled vctrl within 3 mV.

The ring deck now times 16 periods from 40 ns on. The tuning bench (bench/ring.spice) starts from a DC operating point with a kicked ring, so its bias is settled from the start and its figures stand.
