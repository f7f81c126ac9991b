"""Ring range bench: each band at both ends of the control window"""

import argparse
import re
import resource
import sys
from pathlib import Path

from filar import edges, ngspice, plan, ringtime

BANDS = range(8)
LOADS = ("div", "drv", "cp", "lpf")
LOAD_RATIO = 11

# Slowest ring
# A ring below its bound is timed on for longer, so a bound costs time, not accuracy. The
# slowest point of the corners (band 7 at the high end, 257.5 MHz on the extracted vco at tt)
# is above 250 MHz. Eight periods give the range and drift figures within 0.1 %.
SLOWEST_RING = 250e6
PERIODS = 8

# Bounds of the one run
# The run pauses after each level (ringtime.RingSession): the first level's window comes from
# its bound, and each later level's from the fastest ring timed so far, timed on from the pause
# where that holds too few periods. The bounds below are laid out before the run from the
# band plan alone. Each bank unit adds the same capacitance, so the period grows by a fixed
# step a band. Band 0 runs 1.91 to 2.13 times as fast as band 7 at the high end on the
# schematic, and the drawn ring's wiring leaves 1.59 to 1.73 on the extracted vco, so
# BAND_SPAN is 1.5. The low end runs 1.27 to 1.43 times as fast as the high end on both, so
# WINDOW_SPAN is 1.2.
BAND_SPAN = 1.5
WINDOW_SPAN = 1.2

# Order of the one run
# A switch that turns a bit off waits for that bit's node to rise through its pull-up, and bit 2's
# four units take 51 ns at slow, longer than a step of vctrl. The bands without bit 2 are
# therefore timed at both ends of the window before the bands with it, so bit 2 never turns off,
# and each group of four turns one bit off at each end. vctrl steps up once and down once.
RUN_ORDER = (("low", (0, 1, 3, 2)), ("high", (2, 3, 1, 0, 4, 5, 7, 6)), ("low", (6, 4, 5, 7)))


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


def band_bound(band, at_low_end):
    """Return the frequency that the band's ring cannot fall below at one end of the window."""
    last = BANDS[-1]
    bound = SLOWEST_RING * BAND_SPAN / (1 + (BAND_SPAN - 1) * band / last)
    return bound * WINDOW_SPAN if at_low_end else bound


def schedule(low, high):
    """Return the (band, vctrl) levels of the one run, in RUN_ORDER, and each level's bound."""
    levels = [(band, low if end == "low" else high) for end, bands in RUN_ORDER for band in bands]
    bounds = [band_bound(band, vctrl == low) for band, vctrl in levels]
    return levels, bounds


def curves(levels, frequencies, low, high):
    """Sort the one run's frequencies into each band's at the low and the high end of the window."""
    if len(levels) != len(frequencies):
        raise ValueError("need one frequency for each level")
    found = {}
    for (band, vctrl), frequency in zip(levels, frequencies):
        if vctrl not in (low, high) or (band, vctrl) in found:
            raise ValueError(f"level band {band} at {vctrl:.3f} V is not a new window end")
        found[band, vctrl] = frequency
    try:
        return [found[band, low] for band in BANDS], [found[band, high] for band in BANDS]
    except KeyError as missing:
        raise ValueError(f"no level for band {missing.args[0][0]} at {missing.args[0][1]:.3f} V") from None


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
    run_dir.mkdir(parents=True, exist_ok=True)

    # Merge alike fingers of the extracted vco
    # Magic writes every finger of a drawn device as an instance of its own, and PSP is
    # evaluated for each. Alike instances are merged into one with m, which is the same circuit
    # only while no sample draws per-device mismatch, so a header with mismatch keeps them.
    try:
        netlist = merged_netlist(settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], run_dir)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # Take the loads and sources from their schematics when the configuration gives the
    # vco alone; in the whole design's configuration they are there already.
    ngspice.prepare(run_dir, header=settings["SIGNOFF_HEADER"], netlist=netlist,
                    extra=[ngspice.NETLIST_DIR / f"{cell}.spice" for cell in LOADS])
    return run_dir, float(settings["SIGNOFF_VDD"])


def has_mismatch(header_text):
    """Return whether a header loads any of the kit's mismatch model sections."""
    return re.search(r"^\s*\.lib\s+\S+\s+\S*mismatch\b", header_text, re.I | re.M) is not None


def merged_netlist(header, netlist, run_dir):
    """Write the netlist with alike devices merged to the run folder and return its path.

    Under a header with mismatch the netlist is returned as it is.
    """
    if has_mismatch(Path(header).read_text()):
        print("ring: the header draws mismatch, so every device instance is kept", flush=True)
        return Path(netlist)
    text, removed = ngspice.merge_alike(Path(netlist).read_text())
    print(f"ring: {removed} alike device instances merged into others with m", flush=True)
    merged = Path(run_dir) / "merged_netlist.spice"
    merged.write_text(text)
    return merged


def main(argv=None):
    folder = bench_folder(argv, __doc__, "ring", "ring-range")
    if isinstance(folder, int):
        return folder
    run_dir, vdd = folder

    low, high = plan.control_window(vdd)
    nsel = LOAD_RATIO - 9
    levels, bounds = schedule(low, high)
    try:
        # Every band at both window ends in one run
        print(f"ring: {len(levels)} levels in one run, every band at {low:.2f} and {high:.2f} V", flush=True)
        with ringtime.RingSession(run_dir, vdd, nsel, name="ring_bands", periods=PERIODS) as session:
            frequencies = [session.frequency(band, vctrl, slowest=bound)
                           for (band, vctrl), bound in zip(levels, bounds)]
            session.close()
    except (ngspice.SimulationError, edges.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    fastest, slowest = curves(levels, frequencies, low, high)
    for band in BANDS:
        print(f"ring: band {band}: {fastest[band] / 1e6:.1f} MHz at {low:.2f} V, "
              f"{slowest[band] / 1e6:.1f} MHz at {high:.2f} V", flush=True)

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
