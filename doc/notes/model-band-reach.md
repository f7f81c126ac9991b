# The lock-time run reached a band that the model bench had not timed

In CI on commit 5ba424a the model bench failed at tt with "lock time run failed at ratio 11". The sequencer RTL, running its band search around the time-domain model, set band 1, and the fit held no curve for band 1 (KeyError in LoopFit.frequency).

## Cause

The model bench timed the ring at the hold voltage only in the bands that its own replay of the search visits. With the band bank's pull-ups, band 2 at tt runs at 551.32 MHz at the hold voltage, a count of 32.08 against the search window of 32 at divide by 11. The replay keeps bit 2, but the logic's count of fb_clk is exact to ±1 only, and the RTL cleared bit 2 and went on to band 1.

## Fix

plan.reachable_bands follows both branches of the search wherever a count lies within one of the window, and the model bench times every band it returns before it replays the search (commit 5581be5). At tt this adds band 1 (624.72 MHz) to the six bands already timed. tests/test_plan.py covers a clear search, a count just above and just below the window, and a missing band. `signoff sim signoff/filar_twin.toml model --corner tt,slow,fast` on 5581be5 (2026-12-23) met every model row at every corner, with 699, 829 and 666 s of ngspice CPU.
