# The extracted ring at slow failed its two-halves check

In CI on commit 5ba424a the drawn vco's ring bench failed at slow: band 0 at 0.3 V, timed from 55 ns after power-up, read halves of 602.642 and 604.006 MHz, 0.23 % apart against the 0.05 % that the check allows. The schematic passes from 55 ns at every corner, and the extracted ring passed at tt and fast.

## Cause

The extracted ring carries about twice the schematic's capacitance on its nodes and on vbn (vco-layout.md), and at slow its bias comes up more slowly from the supply ramp, so the ring was still speeding up when its first level was timed.

## Fix

The check stays as it is. A level whose halves disagree is run again with a lead-in 40 ns longer, at most twice, and the bench fails if it is still settling then (filar/ringtime.py, RERUNS and SETTLE_EXTENSION, commit ce06456; tests in tests/test_ring.py).

`signoff sim signoff/vco.toml ring --corner slow` on commit ce06456 (2026-12-23) then met the ring rows on the extracted vco: 275.31 to 604.19 MHz with 61.15 MHz of least overlap. Every band's first level needed one longer lead-in there (band 0 two), so the bench took 2044 s of ngspice CPU, against 1446 s for the old bench's 16 runs from 40 ns. The ring's start on the drawn vco is worth shortening with the rebuilt bias, whose slow part is precharged.
