"""Ring tuning curves: run the ring bench, tabulate and plot"""

import argparse
import csv
import re
import resource
import sys
from pathlib import Path

from filar import ngspice

DECK = ngspice.ROOT / "bench" / "ring.spice"
LOCK_SPAN = 0.084
POINT = re.compile(r"^point band (\S+) vctrl (\S+) f_mhz (\S+) power_mw (\S+)", re.M)


def parse_points(log_text):
    """Return (band, vctrl, f_mhz, power_mw) rows from the bench log."""
    rows = [(int(float(b)), float(v), float(f), float(p)) for b, v, f, p in POINT.findall(log_text)]
    if not rows:
        raise ngspice.SimulationError("the ring bench printed no tuning points")
    return rows


def band_curves(rows):
    curves = {}
    for band, vctrl, freq, _ in rows:
        curves.setdefault(band, []).append((vctrl, freq))
    for points in curves.values():
        points.sort()
    return curves


def span_slopes(points):
    """Return (v_mid, f_mid, slope) over spans of two intervals, about 0.2 V.

    A single 0.1 V interval carries the few-MHz error of a two-period count, which is
    a tenth of the slope; the wider span halves it.
    """
    spans = []
    for (va, fa), (vb, fb) in zip(points, points[2:]):
        spans.append(((va + vb) / 2, (fa + fb) / 2, (fa - fb) / (vb - va)))
    return spans


def kvco_spread(curves):
    """Return the centre slope of every band and the least and greatest ratio of a slope
    inside a lock region to its band's centre slope."""
    centres, ratios = {}, []
    for band, points in curves.items():
        window = [(v, f) for v, f in points if v >= 0.3]
        fmid = (window[0][1] + window[-1][1]) / 2
        spans = span_slopes(window)
        if not spans:
            continue
        centre = min(spans, key=lambda span: abs(span[1] - fmid))[2]
        centres[band] = centre
        low, high = fmid * (1 - LOCK_SPAN), fmid * (1 + LOCK_SPAN)
        ratios += [slope / centre for _, freq, slope in spans if low <= freq <= high]
    if not ratios:
        raise ngspice.SimulationError("no slope inside a lock region")
    return centres, min(ratios), max(ratios)


def write_csv(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "f_mhz", "power_mw"])
        writer.writerows(rows)


def read_csv(path):
    with open(path, newline="") as handle:
        rows = [(int(r["band"]), float(r["vctrl_v"]), float(r["f_mhz"]), float(r["power_mw"]))
                for r in csv.DictReader(handle)]
    if not rows:
        raise ValueError(f"{path} holds no tuning points")
    return rows


def plot(panels, path):
    """Plot one panel of tuning curves for every (title, curves) pair."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes_row = plt.subplots(1, len(panels), figsize=(3.6 * len(panels), 3.6), dpi=80,
                                    sharey=True, squeeze=False)
    for axes, (title, curves) in zip(axes_row[0], panels):
        top = max(v for points in curves.values() for v, _ in points)
        for band in sorted(curves):
            vctrl, freq = zip(*curves[band])
            axes.plot(vctrl, freq, marker="o", markersize=2.5, linewidth=1, label=f"band {band}")
        for edge in (0.3, top):
            axes.axvline(edge, color="0.4", linestyle="--", linewidth=0.8)
        axes.set_xlim(0.25, top + 0.05)
        axes.axhspan(430, 570, color="tab:green", alpha=0.08, zorder=0)
        axes.set_xlabel("vctrl (V)")
        axes.set_title(f"{title}, window dashed", fontsize=9)
        axes.grid(True, linewidth=0.3)
    axes_row[0][0].set_ylabel("ring frequency (MHz)")
    axes_row[0][0].legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", type=Path, help="run folder (default build/run/ring-CORNER)")
    parser.add_argument("--extra", type=Path, action="append", default=[],
                        help="subcircuit file added when the netlists lack its cells")
    parser.add_argument("--plot", type=Path, help="PNG of the tuning curves")
    parser.add_argument("--temp", type=float, help="temperature in C instead of the corner's own")
    parser.add_argument("--replot", type=Path, nargs="+", metavar="CSV",
                        help="plot these tables, one panel each, and run nothing")
    args = parser.parse_args(argv)

    # Plot earlier tables only
    if args.replot:
        if not args.plot:
            parser.error("--replot needs --plot")
        panels = [(path.stem.replace("tuning-", "").replace("_", " "), band_curves(read_csv(path)))
                  for path in args.replot]
        for path in args.replot:
            centres, low, high = kvco_spread(band_curves(read_csv(path)))
            print(f"{path.stem}: kvco_ratio_min = {low:.3g}, kvco_ratio_max = {high:.3g}")
        plot(panels, args.plot)
        print(f"plot {args.plot}")
        return 0

    run_dir = args.run or ngspice.ROOT / "build" / "run" / f"ring-{args.corner}"
    print(f"ring bench at {args.corner} in {run_dir}", flush=True)
    print("running 49 transients (band 0 at zero control, then 8 bands by 6 control points)", flush=True)
    ngspice.prepare(run_dir, corner=args.corner, extra=args.extra)
    label = args.corner
    if args.temp is not None:
        header = run_dir / "header.spice"
        text = re.sub(r"^\.temp .*$", f".temp {args.temp:g}", header.read_text(), flags=re.M)
        header.write_text(text)
        label = f"{args.corner} at {args.temp:g} C"
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        log = ngspice.run(DECK.read_text(), run_dir, name="ring")
        rows = parse_points(log)
        values = ngspice.measures(log)
    except ngspice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    elapsed = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start

    # Tabulate
    curves = band_curves(rows)
    table = run_dir / f"tuning-{label.replace(' ', '_')}.csv"
    write_csv(rows, table)
    voltages = sorted({vctrl for _, vctrl, _, _ in rows})
    print("band " + " ".join(f"{v:7.2f}" for v in voltages))
    for band in sorted(curves):
        freqs = dict(curves[band])
        print(f"{band:4d} " + " ".join(f"{freqs[v]:7.1f}" if v in freqs else "      -" for v in voltages))

    # Slopes over the lock regions
    centres, low, high = kvco_spread(curves)
    for band, slope in centres.items():
        values[f"kvco_centre_b{band}"] = slope
    values["kvco_ratio_min"] = low
    values["kvco_ratio_max"] = high
    values["cpu_s"] = elapsed

    wanted = ("f_low_mhz", "f_high_mhz", "overlap_mhz", "f_vc0_mhz", "power_mw", "kvco_ratio_min",
              "kvco_ratio_max", "cpu_s")
    for name in wanted + tuple(sorted(n for n in values if n.startswith(("kvco_centre_b", "hold_b", "fmid_b")))):
        print(f"{name} = {values[name]:.6g}")

    if args.plot:
        plot([(label, curves)], args.plot)
        print(f"plot {args.plot}")
    print(f"table {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
