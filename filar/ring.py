"""Ring range bench: every band at both ends of the control window, and band drift"""

import argparse
import re
import resource
import sys
from pathlib import Path

from filar import edges, ngspice, plan, ringtime

BANDS = range(8)
LOADS = ("div", "drv", "cp", "lpf")
LOAD_RATIO = 11
RATIOS = (9, 10, 11)
TEMPERATURE_ENDS = (-40.0, 125.0)

# Early stop for runs whose frequency a neighbour bounds
# A ring below its bound is run again for longer, so a bound costs time, not accuracy. The next
# band is at least 0.8 of this one at the same vctrl, a band's slow end at least 0.6 of its fast
# end, and a band at another temperature at least 0.75 of its slow end here. Eight periods give
# the range and drift figures within 0.1 %.
NEXT_BAND = 0.8
BAND_SPAN = 0.6
OTHER_TEMPERATURE = 0.75
PERIODS = 8


def range_figures(fastest, slowest):
    """Return f_low, f_high and the least overlap of adjacent bands.

    fastest[b] is band b at the low end of the window and slowest[b] at the high end; a higher
    band is slower. The overlap of bands b and b + 1 is the slower band's highest frequency less
    the faster band's lowest.
    """
    if len(fastest) != len(slowest) or len(fastest) < 2:
        raise ValueError("need both window ends of at least two bands")
    overlaps = [fastest[band + 1] - slowest[band] for band in range(len(fastest) - 1)]
    return min(slowest), max(fastest), min(overlaps)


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="plain run at this corner, outside signoff")
    parser.add_argument("--at", action="append", default=[], metavar="FIELD=VALUE",
                        help="with --corner, replace a field of the corner, e.g. res=bcs")
    args = parser.parse_args(argv)
    if args.at and not args.corner:
        parser.error("--at needs --corner")
    try:
        overrides = ngspice.corners.parse_overrides(args.at)
    except ValueError as error:
        parser.error(str(error))

    if args.corner:
        vdd = overrides.get("vdd", ngspice.corners.corner(args.corner)["vdd"])
        run_dir = ngspice.ROOT / "build" / "run" / f"ring-range-{ngspice.corners.label(args.corner, overrides)}"
        try:
            ngspice.prepare(run_dir, corner=args.corner, overrides=overrides)
        except KeyError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
    else:
        try:
            settings = ngspice.signoff_environment(
                ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"))
        except ngspice.SimulationError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        vdd = float(settings["SIGNOFF_VDD"])
        run_dir = Path(settings["SIGNOFF_DIR"]) / "ring"
        # Take the loads and sources from their schematics when the configuration gives the
        # vco alone; in the whole design's configuration they are there already.
        ngspice.prepare(run_dir, header=settings["SIGNOFF_HEADER"], netlist=settings["SIGNOFF_NETLIST"],
                        extra=[ngspice.NETLIST_DIR / f"{name}.spice" for name in LOADS])

    low, high = plan.control_window(vdd)
    nsel = LOAD_RATIO - 9
    fastest, slowest = [], []
    measured = {}
    try:
        # Range at the corner's own temperature
        own = header_temperature(run_dir)
        for band in BANDS:
            bound = NEXT_BAND * fastest[-1] if fastest else None
            fastest.append(ringtime.ring_frequency(run_dir, vdd, band, low, nsel, slowest=bound,
                                               periods=PERIODS))
            slowest.append(ringtime.ring_frequency(run_dir, vdd, band, high, nsel,
                                               slowest=BAND_SPAN * fastest[-1], periods=PERIODS))
            measured[(own, band, round(low, 4))] = fastest[-1]
            measured[(own, band, round(high, 4))] = slowest[-1]
            print(f"ring: band {band}: {fastest[-1] / 1e6:.1f} MHz at {low:.2f} V, "
                  f"{slowest[-1] / 1e6:.1f} MHz at {high:.2f} V", flush=True)

        # Band drift between the temperature ends
        folders, holds = {}, {}
        for temp in TEMPERATURE_ENDS:
            folders[temp] = run_dir if temp == own else temperature_folder(run_dir, temp)
            holds[temp] = ringtime.hold_voltage(folders[temp], vdd)
            print(f"ring: hold voltage {holds[temp]:.3f} V at {temp:g} C", flush=True)

        def frequency(temp, band, vctrl):
            key = (temp, band, round(vctrl, 4))
            if key not in measured:
                # A point of this band at a higher vctrl is slower, so it bounds this one
                slower = [f for (t, b, v), f in measured.items() if t == temp and b == band and v >= key[2]]
                bound = max(slower) if slower else OTHER_TEMPERATURE * slowest[band]
                measured[key] = ringtime.ring_frequency(folders[temp], vdd, band, vctrl, nsel,
                                                    slowest=bound, periods=PERIODS)
                print(f"ring: {temp:g} C, band {band}: {measured[key] / 1e6:.1f} MHz at {vctrl:.3f} V",
                      flush=True)
            return measured[key]

        rows = drift_margins(frequency, holds, (low, high))
    except (ngspice.SimulationError, edges.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for ndiv, start, end, band, lock, margin in rows:
        print(f"ring: divide by {ndiv}, band {band} chosen at {start:g} C locks at {lock:.3f} V "
              f"at {end:g} C, {margin * 1e3:.0f} mV inside the window", flush=True)
    f_low, f_high, overlap = range_figures(fastest, slowest)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"ring: ngspice CPU time {cpu:.0f} s on one thread", flush=True)
    print(f"f_low_mhz = {f_low / 1e6:.2f}")
    print(f"f_high_mhz = {f_high / 1e6:.2f}")
    print(f"overlap_mhz = {overlap / 1e6:.2f}")
    print(f"drift_margin_v = {min(row[5] for row in rows):.4f}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
