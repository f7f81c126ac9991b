"""Run one plain bench deck at one corner"""

import argparse
import sys
from pathlib import Path

from filar import corners, ngspice


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", action="append", default=[], metavar="FIELD=VALUE",
                        help="replace a field of the corner, e.g. temp=-40 or res=bcs")
    parser.add_argument("--run", type=Path, help="run folder (default build/run/DECK-CORNER)")
    args = parser.parse_args(argv)

    try:
        overrides = corners.parse_overrides(args.at)
    except ValueError as error:
        parser.error(str(error))
    label = corners.label(args.corner, overrides)
    run_dir = args.run or ngspice.ROOT / "build" / "run" / f"{args.deck.stem}-{label}"
    print(f"bench {args.deck} at {label} in {run_dir}", flush=True)
    try:
        ngspice.prepare(run_dir, corner=args.corner, overrides=overrides)
    except KeyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    try:
        log = ngspice.run(args.deck.read_text(), run_dir, name=args.deck.stem)
        values = ngspice.measures(log)
    except ngspice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"run folder {run_dir}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
