"""Behavioural loop lock"""

import resource
import shutil

import numpy as np

from filar import corners, edges, ngspice

BENCH = ngspice.ROOT / "bench"
CYCLES = 20
REFERENCE_PERIOD = 20e-9

# Bound the error by the loop's own settling tail
# The slow closed-loop pole (-2.48 Mrad/s for 20 uA, 31 kOhm, 15 pF, 330 MHz/V, N = 11) leaves
# 11.9 ps of the 1 ns step at the first judged cycle; 3 ps covers the bridges' sampling.
SETTLED_ERROR = 15e-12


def test_behavioural_loop_locks(tmp_path):
    run_dir = tmp_path / "behavioural_loop"

    # Prepare a run folder with the stand-ins and no transistor cells
    cells = tmp_path / "no_cells.spice"
    cells.write_text("* no transistor cells\n")
    ngspice.prepare(run_dir, corner="tt", netlist=cells)
    shutil.copytree(BENCH / "behavioural", run_dir / "behavioural")

    # Run the loop
    print(f"running the behavioural loop in {run_dir}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ngspice.run((BENCH / "behavioural_loop.spice").read_text(), run_dir, name="behavioural_loop")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"ngspice CPU time {cpu:.1f} s", flush=True)

    # Measure the rising edges at mid-supply
    waves = edges.read_wrdata(run_dir / "behavioural_loop.txt")
    level = corners.corner("tt")["vdd"] / 2
    ref = edges.crossings(waves["time"], waves["v(ref_in)"], level)
    fb = edges.crossings(waves["time"], waves["v(fb)"], level)
    assert ref.size > CYCLES + 1

    # Check the phase error and the fb period over the last cycles
    error = edges.lock_error(ref, fb, CYCLES)
    settled = fb[fb > ref[-CYCLES - 1] + REFERENCE_PERIOD / 2]
    periods = edges.periods(settled)
    worst_period = edges.farthest(periods, REFERENCE_PERIOD)
    print(f"lock error {error * 1e12:.2f} ps over the last {CYCLES} reference cycles")
    print(f"fb period {np.mean(periods) * 1e9:.5f} ns mean, {worst_period * 1e9:.5f} ns worst "
          f"of {periods.size}")
    assert periods.size >= CYCLES - 1
    assert abs(worst_period - REFERENCE_PERIOD) < 1e-3 * REFERENCE_PERIOD
    assert error < SETTLED_ERROR
