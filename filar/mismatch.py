"""Mismatch samples of one deck"""

import argparse
import math
import re
import sys
from pathlib import Path

from filar import corners, ngspice

# Sections that carry no mismatch in the kit
PLAIN_SECTIONS = ("dio_",)


def mismatch_header(corner_name, kit_root, seed, params=()):
    """Return a corner's header with the kit's mismatch sections and a fixed seed."""
    if seed < 1:
        raise ValueError(f"seed must be 1 or more, not {seed}")
    lines = []
    for line in corners.header(corner_name, kit_root).splitlines():
        match = re.match(r"^(\.lib\s+\S+\s+)(\S+)$", line)
        if match and not match.group(2).startswith(PLAIN_SECTIONS):
            line = f"{match.group(1)}{match.group(2)}_mismatch"
        lines.append(line)
    if not any(re.search(r"cornerMOSlv\.lib\s+mos_\w+_mismatch$", line) for line in lines):
        raise ValueError(f"corner {corner_name} gives no MOS section to sample")
    lines.append(f".option seed={seed}")
    for name, value in params:
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


def parse_param(text):
    match = re.fullmatch(r"([A-Za-z]\w*)=([-+0-9.eE]+)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"expected NAME=NUMBER, not {text!r}")
    return match.group(1), match.group(2)


def statistics(samples):
    """Return the mean and sample standard deviation of every figure that all samples print."""
    if len(samples) < 2:
        raise ValueError(f"need two or more samples, got {len(samples)}")
    names = set(samples[0])
    for index, sample in enumerate(samples):
        if set(sample) != names:
            missing = sorted(names.symmetric_difference(sample))
            raise ValueError(f"sample {index + 1} differs in its figures: {', '.join(missing)}")
    table = {}
    for name in sorted(names):
        values = [sample[name] for sample in samples]
        mean = sum(values) / len(values)
        variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
        table[name] = (mean, math.sqrt(variance))
    return table


def worst_sigma(table, names):
    """Return the name and sigma of the widest spread among names."""
    missing = [name for name in names if name not in table]
    if missing:
        raise ValueError(f"no figure {', '.join(missing)}")
    name = max(names, key=lambda name: table[name][1])
    return name, table[name][1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, default=12, help="samples, seeds 1 to N")
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--param", type=parse_param, action="append", default=[])
    parser.add_argument("--figures", nargs="*", default=[], help="figures to summarise (default every one)")
    parser.add_argument("--worst", nargs="*", default=[], help="figures whose widest sigma is printed")
    parser.add_argument("--run", type=Path, help="folder of the run folders")
    args = parser.parse_args(argv)

    if not args.deck.is_file():
        print(f"error: no deck {args.deck}", file=sys.stderr)
        return 1
    if args.seeds < 2:
        print(f"error: a sigma needs two or more seeds, not {args.seeds}", file=sys.stderr)
        return 1

    # Run each seed in its own folder, one after the other
    base = args.run or ngspice.ROOT / "build" / "run" / f"{args.deck.stem}-{args.corner}"
    deck_text = args.deck.read_text()
    samples = []
    for seed in range(args.first_seed, args.first_seed + args.seeds):
        run_dir = base / f"seed{seed}"
        print(f"sample {seed} of {args.deck} at {args.corner} in {run_dir}", flush=True)
        try:
            ngspice.prepare(run_dir, corner=args.corner)
            (run_dir / "header.spice").write_text(
                mismatch_header(args.corner, ngspice.kit_root(), seed, args.param))
            values = ngspice.measures(ngspice.run(deck_text, run_dir, name=args.deck.stem))
        except (ngspice.SimulationError, ValueError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        if not values:
            print(f"error: sample {seed} printed no figures", file=sys.stderr)
            return 1
        print(f"  seed {seed}: " + ", ".join(f"{name} {value:.6g}" for name, value in values.items()), flush=True)
        samples.append(values)

    # Summarise the figures asked for, and the widest spread among the outputs
    try:
        table = statistics(samples)
        unknown = [name for name in args.figures if name not in table]
        if unknown:
            raise ValueError(f"no figure {', '.join(unknown)} in the samples")
        worst = worst_sigma(table, args.worst) if args.worst else None
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, (mean, sigma) in table.items():
        if args.figures and name not in args.figures:
            continue
        print(f"{name}_mean = {mean:.6g}")
        print(f"{name}_sigma = {sigma:.6g}")
    if worst:
        print(f"worst_sigma = {worst[1]:.6g}")
        print(f"widest spread in {worst[0]}")
    print(f"samples = {len(samples)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
