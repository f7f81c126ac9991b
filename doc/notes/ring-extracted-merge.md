# Alike fingers of the extracted vco

Magic writes every finger of a drawn device as an instance of its own, so the extracted vco (the netlist that `signoff run signoff/vco.toml` writes to build/signoff/vco/netlists/vco.spice) holds 647 kit device instances, and PSP is evaluated for each. Only 515 of them differ in their nets or in any parameter: 130 nMOS and 2 pMOS instances repeat another exactly, mostly the fingers of the tails, mirrors and buffer dummies.

The ring bench (filar/ring.py, and the drift bench through the same run folder set-up) therefore merges alike instances before its run. Within each subcircuit, instances of a kit MOS or resistor with the same nets and every other parameter written alike become the first of them, with m the sum of theirs. The kit's MOS subcircuits pass m to PSP as mult, and its resistors to the r3_cmc device, so the merged netlist is the same circuit. cap_cmim takes no m, so its units stay apart. A merge holds only without per-device mismatch, where each finger draws its own offsets, so a header that loads the kit's mismatch sections keeps every instance. A line that cannot be read fails the bench.

The schematics hold no alike MOS or resistor instance, so the whole design's ring and drift benches run the same netlist as before (the bench prints 0 instances merged). The only exact duplicates in build/netlist are the filter's four 50 um MIM units (lpf), which stay as they are.

## Ring bench at tt

Both runs were made on 2026-12-25 with `signoff sim signoff/vco.toml ring --corner tt -j 1`, into build/signoff/vring_tt_old (commit f492279) and build/signoff/vring_tt_new (the merge of commit fc76ab5), with two to four other ngspice runs on the machine.

| Run | f_low_mhz | f_high_mhz | overlap_mhz | ngspice CPU |
|---|---|---|---|---|
| Every instance (f492279) | 257.48 | 599.76 | 85.40 | 1076 s |
| Merged (fc76ab5) | 257.48 | 599.74 | 85.39 | 880 s |

The merge cuts the run's CPU by 18 %. Every band's line agrees to its printed 0.1 MHz but band 0, which reads 599.7 MHz at 0.3 V and 434.3 MHz at 0.8 V against 599.8 and 434.2 MHz. f_high moves by 0.02 MHz (33 ppm) and the overlap by 0.01 MHz.

These moves are below the figures' own resolution. The merged circuit is exactly the same, and only the equations' count and order change, which moves the time step that the integration picks. Two control runs of the same extracted netlist with its instance lines in reverse order (the bench run by hand with the SIGNOFF_* settings of the runs above) show how far order alone moves the figures:

| Run | f_low_mhz | f_high_mhz | overlap_mhz | Band lines against the run above | ngspice CPU |
|---|---|---|---|---|---|
| Every instance, reversed | 257.48 | 599.77 | 85.40 | every band the same | 1150 s |
| Merged, reversed | 257.48 | 599.74 | 85.40 | band 2 at 0.3 V 499.3 against 499.2 MHz, band 6 at 0.3 V 379.2 against 379.3 MHz | 899 s |

At half the bench's step (10 ps in place of 20 ps, both the step and the largest step of the ring deck, the bench otherwise as above and run by hand from commit fc76ab5 on the original instance order), the two netlists agree to every printed digit: f_low 257.51 MHz, f_high 600.05 MHz, overlap 85.44 MHz and each band's line alike, in 1996 s of CPU for every instance and 1581 s merged. The 20 ps step itself moves f_high by 0.3 MHz against that, so the merge's 0.02 MHz lies well within the figures' own resolution, and order alone moves them about as far.
