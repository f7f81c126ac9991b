"""Clock edge measurements"""

from pathlib import Path

import numpy as np

EDGES = ("rising", "falling", "both")


class WaveformError(ValueError):
    pass


def read_wrdata(path):
    """Return the columns of an ngspice wrdata file, keyed by the names in its header.

    The file must be written with wr_singlescale and wr_vecnames set, so that it holds one
    header line of names and then one time column and one column a vector. Time may repeat
    (ngspice writes some event points twice) but must never go back.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")

    # Check the header
    names = lines[0][1]
    if names[0].lower() != "time":
        raise WaveformError(f"{path}: header must start with time, found {names[0]!r}")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated name in header {names}")
    if len(lines) < 2:
        raise WaveformError(f"{path}: header but no data")

    # Parse the rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} fields where the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: not a number ({error})") from None
    data = np.array(rows)
    numbers = [number for number, _ in lines[1:]]
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise WaveformError(f"{path}:{numbers[row]}: value is not finite")

    # Check time order
    backwards = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if backwards.size:
        raise WaveformError(f"{path}:{numbers[backwards[0] + 1]}: time goes back")
    return {name: data[:, column].copy() for column, name in enumerate(names)}


def crossings(time, signal, level, edge="rising"):
    """Return the times at which signal crosses level, interpolated linearly.

    A rising crossing goes from below level to level or above, and a falling one back, so
    the two always alternate.
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise WaveformError("time and signal must be one-dimensional and of equal length")

    below = signal < level
    rising = below[:-1] & ~below[1:]
    falling = ~below[:-1] & below[1:]
    if edge == "rising":
        index = np.flatnonzero(rising)
    elif edge == "falling":
        index = np.flatnonzero(falling)
    else:
        index = np.flatnonzero(rising | falling)

    # Interpolate between the samples on each side
    start, stop = signal[index], signal[index + 1]
    fraction = (level - start) / (stop - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def periods(edges):
    """Return the time from each edge to the next."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise WaveformError(f"need two edges for a period, found {edges.size}")
    return np.diff(edges)


def period_steps(edges):
    """Return each period less the one before it."""
    values = periods(edges)
    if values.size < 2:
        raise WaveformError("need two periods for a period step")
    return np.diff(values)


def duty_cycles(time, signal, level):
    """Return the duty cycles in percent of the even and of the odd cycles.

    Cycle k runs from rising edge k to rising edge k + 1, counted from the first rising edge
    in the record. The doubled clock takes alternate edges from different ring taps, so the
    two sets are kept apart.
    """
    rise = crossings(time, signal, level, "rising")
    fall = crossings(time, signal, level, "falling")
    if rise.size < 2:
        raise WaveformError(f"need two rising edges for a duty cycle, found {rise.size}")

    # Pair each cycle with its first falling edge
    following = np.searchsorted(fall, rise[:-1], side="right")
    if following[-1] >= fall.size:
        raise WaveformError("last cycle has no falling edge")
    if np.any(fall[following] > rise[1:]):
        raise WaveformError("a cycle has no falling edge")
    duty = 100.0 * (fall[following] - rise[:-1]) / np.diff(rise)
    return duty[0::2], duty[1::2]


def phase_errors(ref_edges, fb_edges):
    """Return fb less ref for each reference edge and its nearest feedback edge.

    The error is positive when fb is late.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise WaveformError(
            f"need edges of both clocks, found {ref_edges.size} ref and {fb_edges.size} fb")

    # Take the nearer of the fb edges on each side
    after = np.clip(np.searchsorted(fb_edges, ref_edges), 0, fb_edges.size - 1)
    before = np.clip(after - 1, 0, fb_edges.size - 1)
    late = fb_edges[after] - ref_edges
    early = fb_edges[before] - ref_edges
    return np.where(np.abs(early) < np.abs(late), early, late)


def largest_magnitude(values):
    """Return the largest absolute value."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise WaveformError("no values to pick the largest from")
    return float(np.max(np.abs(values)))


def farthest(values, target):
    """Return the value farthest from target; of two equally far, the higher."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise WaveformError("no values to pick the farthest from")
    distance = np.abs(values - target)
    return float(np.max(values[distance == distance.max()]))


def lock_error(ref_edges, fb_edges, cycles):
    """Return the largest phase error magnitude over the last reference cycles."""
    errors = phase_errors(ref_edges, fb_edges)
    if errors.size < cycles:
        raise WaveformError(f"need {cycles} reference cycles, found {errors.size}")
    return largest_magnitude(errors[-cycles:])
