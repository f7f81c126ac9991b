"""Ring range bench: every band at both ends of the control window"""

import argparse
import resource
import sys
from pathlib import Path

from filar import edges, loop, ngspice

BANDS = range(8)
LOAD_RATIO = 11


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="plain run at this corner, outside signoff")
    args = parser.parse_args(argv)

    if args.corner:
        vdd = ngspice.corners.corner(args.corner)["vdd"]
        run_dir = ngspice.ROOT / "build" / "run" / f"ring-range-{args.corner}"
        ngspice.prepare(run_dir, corner=args.corner)
    else:
        try:
            settings = ngspice.signoff_environment(
                ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"))
        except ngspice.SimulationError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        vdd = float(settings["SIGNOFF_VDD"])
        run_dir = Path(settings["SIGNOFF_DIR"]) / "ring"
        ngspice.prepare(run_dir, header=settings["SIGNOFF_HEADER"], netlist=settings["SIGNOFF_NETLIST"])

    low, high = loop.control_window(vdd)
    nsel = LOAD_RATIO - 9
    fastest, slowest = [], []
    try:
        for band in BANDS:
            fastest.append(loop.ring_frequency(run_dir, vdd, band, low, nsel))
            slowest.append(loop.ring_frequency(run_dir, vdd, band, high, nsel))
            print(f"ring: band {band}: {fastest[-1] / 1e6:.1f} MHz at {low:.2f} V, "
                  f"{slowest[-1] / 1e6:.1f} MHz at {high:.2f} V", flush=True)
    except (ngspice.SimulationError, edges.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    f_low, f_high, overlap = range_figures(fastest, slowest)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"ring: ngspice CPU time {cpu:.0f} s on one thread", flush=True)
    print(f"f_low_mhz = {f_low / 1e6:.2f}")
    print(f"f_high_mhz = {f_high / 1e6:.2f}")
    print(f"overlap_mhz = {overlap / 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
