"""Ring range bench: each band at both ends of the control window"""

import argparse
import resource
import sys
from pathlib import Path

from filar import edges, ngspice, plan, ringtime

BANDS = range(8)
LOADS = ("div", "drv", "cp", "lpf")
LOAD_RATIO = 11

# Early stop for levels whose frequency a neighbour bounds
# A ring below its bound is run again for longer, so a bound costs time, not accuracy. The next
# band is at least 0.8 of this one at the same vctrl, and the slowest point of the three
# corners (band 7 at slow) reads 305.6 MHz, so 250 MHz bounds a band with no neighbour run yet.
# Eight periods give the range and drift figures within 0.1 %.
NEXT_BAND = 0.8
SLOWEST_RING = 250e6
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


def bench_folder(argv, description, name, plain):
    """Parse a ring bench's arguments and prepare its run folder; return it and vdd.

    A plain run names a corner and works under build/run; a signoff run takes its corner from
    the SIGNOFF_* variables. name is the signoff run's folder and plain the plain run's. Returns an exit code instead where the arguments name no corner
    that can run.
    """
    parser = argparse.ArgumentParser(description=description)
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
        run_dir = ngspice.ROOT / "build" / "run" / f"{plain}-{ngspice.corners.label(args.corner, overrides)}"
        try:
            ngspice.prepare(run_dir, corner=args.corner, overrides=overrides)
        except KeyError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        return run_dir, vdd
    try:
        settings = ngspice.signoff_environment(
            ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"))
    except ngspice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    run_dir = Path(settings["SIGNOFF_DIR"]) / name

    # Take the loads and sources from their schematics when the configuration gives the
    # vco alone; in the whole design's configuration they are there already.
    ngspice.prepare(run_dir, header=settings["SIGNOFF_HEADER"], netlist=settings["SIGNOFF_NETLIST"],
                    extra=[ngspice.NETLIST_DIR / f"{cell}.spice" for cell in LOADS])
    return run_dir, float(settings["SIGNOFF_VDD"])


def main(argv=None):
    folder = bench_folder(argv, __doc__, "ring", "ring-range")
    if isinstance(folder, int):
        return folder
    run_dir, vdd = folder

    low, high = plan.control_window(vdd)
    nsel = LOAD_RATIO - 9
    fastest, slowest = [], []
    try:
        # Each band's curve in one run, the low end of the window first
        for band in BANDS:
            bounds = [SLOWEST_RING, SLOWEST_RING]
            if fastest:
                bounds = [max(NEXT_BAND * fastest[-1], SLOWEST_RING), max(NEXT_BAND * slowest[-1], SLOWEST_RING)]
            at_low, at_high = ringtime.ring_curve(run_dir, vdd, band, [low, high], nsel, bounds=bounds,
                                                  periods=PERIODS)
            fastest.append(at_low)
            slowest.append(at_high)
            print(f"ring: band {band}: {at_low / 1e6:.1f} MHz at {low:.2f} V, "
                  f"{at_high / 1e6:.1f} MHz at {high:.2f} V", flush=True)
    except (ngspice.SimulationError, edges.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    f_low, f_high, overlap = range_figures(fastest, slowest)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"ring: ngspice CPU time {cpu:.0f} s on one thread", flush=True)
    print(f"f_low_mhz = {f_low / 1e6:.2f}")
    print(f"f_high_mhz = {f_high / 1e6:.2f}")
    print(f"overlap_mhz = {overlap / 1e6:.2f}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
