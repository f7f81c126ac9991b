"""Band drift bench: the band chosen at one temperature end, held at the other"""

import re
import resource
import sys
from pathlib import Path

from filar import edges, ngspice, plan, ringtime
from filar.ring import LOAD_RATIO, PERIODS, SLOWEST_RING, bench_folder

RATIOS = (9, 10, 11)
TEMPERATURE_ENDS = (-40.0, 125.0)


def lock_estimate(hold, at_hold, edge, at_edge, target):
    """Return vctrl at the target on the line through the hold point and a window edge.

    Outside the two points the line is extended, so a band that misses the target gives a
    voltage beyond the window's edge.
    """
    if at_hold == at_edge:
        raise ngspice.SimulationError("the band does not tune between the hold voltage and the edge")
    return hold + (target - at_hold) * (edge - hold) / (at_edge - at_hold)


def drift_margins(frequency, holds, window, ratios=RATIOS, ends=TEMPERATURE_ENDS):
    """Replay the band search at one temperature end and hold its band at the other.

    frequency(temp, band, vctrl) gives the ring's frequency; holds maps each temperature to the
    hold voltage there. For every ratio and both ways, the lock voltage at the second end is
    taken on the line through the hold point and the window edge on the target's side. Returns
    rows of (ratio, from, to, band, lock voltage, margin to the nearer window edge).
    """
    low, high = window
    rows = []
    for ndiv in ratios:
        target = ndiv * plan.REF_HZ
        for start, end in ((ends[0], ends[1]), (ends[1], ends[0])):
            band = plan.choose_band(lambda b: frequency(start, b, holds[start]), ndiv)
            at_hold = frequency(end, band, holds[end])
            edge = low if at_hold < target else high
            lock = lock_estimate(holds[end], at_hold, edge, frequency(end, band, edge), target)
            rows.append((ndiv, start, end, band, lock, min(lock - low, high - lock)))
    return rows


def temperature_folder(run_dir, temp):
    """Copy a prepared run folder's files into a subfolder at another temperature."""
    folder = Path(run_dir) / f"temp{temp:+.0f}"
    folder.mkdir(exist_ok=True)
    for name in (".spiceinit", "cells.spice", "load.spice"):
        (folder / name).write_text((Path(run_dir) / name).read_text())
    header = (Path(run_dir) / "header.spice").read_text()
    if not re.search(r"^\.temp ", header, re.M):
        raise ngspice.SimulationError("the header has no .temp line to replace")
    (folder / "header.spice").write_text(re.sub(r"^\.temp .*$", f".temp {temp:g}", header, flags=re.M))
    return folder


def header_temperature(run_dir):
    match = re.search(r"^\.temp\s+(\S+)", (Path(run_dir) / "header.spice").read_text(), re.M)
    if not match:
        raise ngspice.SimulationError("the header has no .temp line")
    return float(match.group(1))


class RingPoints:
    """The ring's frequency at each temperature, band and vctrl that the replay asks for.

    Each temperature end has one paused run (ringtime.RingSession) in its own folder, which
    times each point the first time the replay asks for it, in the replay's order. Only one of
    the two runs simulates at a time, and the other waits paused. No ring falls below
    SLOWEST_RING, which bounds each run's first window; the run sets the later ones.
    """

    def __init__(self, folders, vdd, nsel):
        self.folders = folders
        self.vdd = vdd
        self.nsel = nsel
        self.measured = {}
        self.sessions = {}

    def __call__(self, temp, band, vctrl):
        key = (temp, band, round(vctrl, 4))
        if key not in self.measured:
            self.measured[key] = self.session(temp).frequency(band, vctrl, slowest=SLOWEST_RING)
            print(f"drift: {temp:g} C, band {band}: {self.measured[key] / 1e6:.1f} MHz at {vctrl:.3f} V",
                  flush=True)
        return self.measured[key]

    def session(self, temp):
        if temp not in self.sessions:
            self.sessions[temp] = ringtime.RingSession(self.folders[temp], self.vdd, self.nsel,
                                                       name="ring_drift", periods=PERIODS)
        return self.sessions[temp]

    def close(self):
        """End both paused runs, checking the last words of each."""
        for session in self.sessions.values():
            session.close()

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        for session in self.sessions.values():
            session.__exit__(kind, error, trace)
        return False


def worst_margin(rows):
    """Return the row of drift_margins with the least margin."""
    if not rows:
        raise ValueError("no drift rows")
    return min(rows, key=lambda row: row[5])


def main(argv=None):
    folder = bench_folder(argv, __doc__, "drift", "ring-drift")
    if isinstance(folder, int):
        return folder
    run_dir, vdd = folder

    window = plan.control_window(vdd)
    try:
        # Hold voltage at each temperature end
        own = header_temperature(run_dir)
        folders, holds = {}, {}
        for temp in TEMPERATURE_ENDS:
            folders[temp] = run_dir if temp == own else temperature_folder(run_dir, temp)
            holds[temp] = ringtime.hold_voltage(folders[temp], vdd)
            print(f"drift: hold voltage {holds[temp]:.3f} V at {temp:g} C", flush=True)

        # Replay the band search at each end and hold its band at the other
        with RingPoints(folders, vdd, LOAD_RATIO - 9) as points:
            rows = drift_margins(points, holds, window)
            points.close()
    except (ngspice.SimulationError, edges.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for ndiv, start, end, band, lock, margin in rows:
        print(f"drift: divide by {ndiv}, band {band} chosen at {start:g} C locks at {lock:.3f} V "
              f"at {end:g} C, {margin * 1e3:.0f} mV inside the window", flush=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"drift: {len(points.measured)} levels in {len(points.sessions)} paused runs, ngspice CPU time "
          f"{cpu:.0f} s on one thread", flush=True)
    print(f"drift_margin_v = {worst_margin(rows)[5]:.4f}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
