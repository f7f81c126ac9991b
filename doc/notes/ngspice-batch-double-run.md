# Decks that simulated twice in batch mode

In batch mode (`ngspice -b`) ngspice runs the netlist's analysis once more after a .control block that has already run it, whenever the deck holds an .op or a .meas line, unless the block ends with quit. Such a deck costs twice its simulation time and prints its measures twice. A probe deck with a .tran line, a .meas line and `run` in its control block reported two analyses, and the same deck with quit at the end of the block reported one, with the same measure.

## Fix

filar.ngspice.run ends the last control block of every deck with quit when that block runs an analysis and does not quit already (ngspice.single_pass). A block that only sets options and leaves the run to batch mode is kept as it is. tests/test_ngspice.py runs a transient with a measure and a control run through ngspice and requires one analysis and the right measure.

## Logs read

One log of each kind of deck was read for its count of "Doing analysis" lines, from `signoff sim signoff/filar_twin.toml loop --corner fast` and `model --corner slow` on commit c367cfb and `signoff sim signoff/filar_twin.toml ring --corner tt,slow,fast` on commit 094e473 with the fix, and from `python -m filar.duty --corner slow` on the same day.

| Deck | Analyses with the fix | Without quit |
|---|---|---|
| hold (pump's hold point, .op) | 1 | 2 |
| ring runs, start run, loop run | 1 | 1 |
| fit_pump, fit_filter, fit_delay, fit_step, fit_pole, fit_trim, fit_detector | 1 | 1 (pump, filter, delay and step rerun without quit) |
| isf | 1 | not rerun |
| frozen ring noise, pump noise | 2 (an .op and a .noise, both asked for) | not rerun |
| reference noise | 3 (a dc sweep to find the trip point, an .op there and a .noise, each asked for) | not rerun |
| duty chain, threshold and hold decks | 1 | not rerun |

Only the hold deck ran twice. It is a single operating point, so the fix saves little time, but it also keeps every later deck with an .op or a .meas line from doing the same.
