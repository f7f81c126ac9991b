"""Lag of the vco's bias nodes behind a vctrl step"""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

from filar import edges, fit, ngspice

BIAS_NODES = ("xvco.xbias.follow", "xvco.xbias.follow_gate", "xvco.xbias.control", "xvco.vbn",
              "xvco.xbias.replica_tail", "xvco.xbias.amp_tail", "xvco.xbias.amp_mirror", "xvco.vbp",
              "xvco.xbias.replica", "xvco.vbn_buffer", "xvco.xstage1.tail")
TRACE_STEP = 5e-12
WRONG_WAY_SPAN = 5e-9
SETTLED_SPAN = 10e-9
QUIET_SPAN = 8e-9
LEAST_CHANGE = 1e-4
LEAST_OVER_RIPPLE = 4.0


class TraceError(ValueError):
    pass


def node_lag(time, values, step_at, period, settled_from):
    """Return a node's change, its lag behind a step at step_at, and its most wrong-way share.

    The node is averaged over one ring period first, which keeps the lag, the integral of
    (1 - share of the final change) from the step on. The final value is the mean from
    settled_from to the record's end; the wrong-way share is the most negative share in the
    first WRONG_WAY_SPAN after the step, zero when it never goes the wrong way. A change under
    LEAST_CHANGE, or under LEAST_OVER_RIPPLE times what the average still swings in the
    QUIET_SPAN before the step, is not timed: lag and share are None.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size != values.size or not np.all(np.isfinite(values)) or not np.all(np.isfinite(time)):
        raise TraceError("a trace holds a value that is not finite or a time without a value")
    first = step_at - QUIET_SPAN - period
    if time[0] > first or time[-1] < settled_from + SETTLED_SPAN:
        raise TraceError(f"the trace must run from {first * 1e9:.1f} ns to "
                         f"{(settled_from + SETTLED_SPAN) * 1e9:.1f} ns")

    # Average over a ring period on an even grid
    grid = np.arange(first, time[-1], TRACE_STEP)
    width = max(int(round(period / TRACE_STEP)), 1)
    even = np.interp(grid, time, values)
    smooth = np.convolve(even, np.ones(width) / width, mode="same")
    valid = (grid >= grid[0] + period) & (grid <= grid[-1] - period)

    # Share of the final change
    before = np.mean(even[(grid < step_at) & (grid >= step_at - period)])
    final = np.mean(even[grid >= settled_from])
    change = final - before
    quiet = smooth[valid & (grid < step_at - period)]
    if abs(change) < max(LEAST_CHANGE, LEAST_OVER_RIPPLE * (quiet.max() - quiet.min())):
        return float(change), None, None
    share = (smooth - before) / change
    lag = float(np.trapezoid((grid[valid] >= step_at) - share[valid], grid[valid]))
    early = valid & (grid >= step_at) & (grid <= step_at + WRONG_WAY_SPAN)
    return float(change), lag, float(min(np.min(share[early]), 0.0))


def ring_wrong_way(crossings, step_at, frequency, jump):
    """Most wrong-way share of the step in the ring's period-by-period frequency after the step."""
    times = np.asarray(crossings, dtype=float)
    periods = times[2:] - times[:-2]
    middles = (times[2:] + times[:-2]) / 2
    early = (middles > step_at) & (middles <= step_at + WRONG_WAY_SPAN)
    if not np.any(early):
        raise TraceError("no ring period after the step")
    share = (1 / periods[early] - frequency) / jump
    return float(min(np.min(share), 0.0))


def ring_lag(crossings, step_at, fit_from, settled_from):
    """Return the ring's lag behind a step, its frequency before it and its frequency step.

    The phase lines of the model's step fit are drawn from fit_from to the step and from
    settled_from on. Unlike that fit this takes a lag of any length, as a large step slews
    the bias for tens of nanoseconds.
    """
    *_, before, after = fit.step_lines(crossings, step_at, fit_from, settled_from)
    return fit.lines_lag(before, after, step_at), float(before[0]), float(after[0] - before[0])


def trace(run_dir, vdd, band, vctrl, nsel, size=fit.STEP_SIZE, stop=fit.STEP_STOP, simulate=True, log=print):
    """Run the step deck with the bias nodes saved; return the ring's lag and each node's figures.

    vctrl is the middle of the step and size its fall, negative for a rise. Without simulate
    the run folder's step.dat is read again.
    """
    if simulate:
        deck = fit.step_deck(vdd, band, vctrl, nsel, probes=BIAS_NODES, size=size, stop=stop)
        ngspice.run(deck, run_dir, name="step_trace")
    wave = edges.read_wrdata(Path(run_dir) / "step.dat")
    missing = [node for node in BIAS_NODES if f"v({node})" not in wave]
    if missing:
        raise TraceError(f"step.dat holds no trace of {', '.join(missing)}")
    step_at = fit.STEP_AT + fit.STEP_EDGE / 2
    settled_from = wave["time"][-1] - SETTLED_SPAN
    crossings = edges.crossings(wave["time"], wave["v(xvco.x_p)"] - wave["v(xvco.x_n)"], 0.0, "both")
    lag, frequency, jump = ring_lag(crossings, step_at, fit.STEP_FIT_FROM, settled_from)
    log(f"ring: {frequency / 1e6:.2f} MHz, {jump / 1e6:+.2f} MHz at the step, lag {lag * 1e9:.2f} ns, "
        f"most wrong way {ring_wrong_way(crossings, step_at, frequency, jump):+.1%}")

    # Print the model's own fit of the same run beside it
    try:
        log(f"  the model's step fit: lag {fit.fit_step(crossings, step_at, fit.STEP_FIT_FROM)[0] * 1e9:.2f} ns")
    except fit.FitError as error:
        log(f"  the model's step fit does not take this run: {error}")

    figures = {}
    for node in BIAS_NODES:
        change, node_delay, wrong = node_lag(wave["time"], wave[f"v({node})"], step_at, 1 / frequency,
                                             settled_from)
        figures[node] = (change, node_delay, wrong)
        if node_delay is None:
            log(f"  {node:<24} {change * 1e3:+8.3f} mV, too little to time")
        else:
            log(f"  {node:<24} {change * 1e3:+8.3f} mV, lag {node_delay * 1e9:5.2f} ns, "
                f"most wrong way {wrong:+.1%}")
    return lag, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--before", type=float, required=True, help="vctrl before the step (V)")
    parser.add_argument("--after", type=float, required=True, help="vctrl after the step (V)")
    parser.add_argument("--stop", type=float, default=fit.STEP_STOP * 1e9, help="end of the run (ns)")
    parser.add_argument("--read", action="store_true", help="read the run folder's step.dat again, no ngspice")
    args = parser.parse_args(argv)

    try:
        run_dir, vdd, ndiv, _ = ngspice.bench_run("step_trace", args.corner, suffix=f"-b{args.band}")
        print(f"step trace: corner {args.corner}, band {args.band}, vctrl {args.before:.4f} to {args.after:.4f} V "
              f"at {fit.STEP_AT * 1e9:.0f} ns, run to {args.stop:.0f} ns, in {run_dir}", flush=True)
        trace(run_dir, vdd, args.band, (args.before + args.after) / 2, ndiv - 9, size=args.before - args.after,
              stop=args.stop * 1e-9, simulate=not args.read, log=lambda text: print(text, flush=True))
    except (ngspice.SimulationError, edges.WaveformError, fit.FitError, TraceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
