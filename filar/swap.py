"""Behavioural loop with chosen blocks swapped for transistors"""

import argparse
import re
import resource
import shutil
import sys
from pathlib import Path

from filar import corners, edges, ngspice

BENCH = ngspice.ROOT / "bench"
BLOCKS = ("pfd", "cp", "lpf", "vco", "div", "drv", "dcd")
VCO_PARTS = ("vco_stage", "vco_bias", "vco_bank", "vco_buffer", "vco_doubler")
CYCLES = 20
PHASE_STEP = 1e-9
REFERENCE_START = re.compile(r"^(vref ref_src vss pulse\(0 \{vdd\} )(\S+)( .*)$", re.M)

# Internal nodes of the transistor filter preset with vctrl
LPF_PRESET = {"xlpf.c1_top": 0.55}
VCO_KICK = {"xvco.x_p": "vdd", "xvco.x_n": "vdd-0.5"}


def transistor_cells(blocks):
    parts = []
    for block in blocks:
        names = VCO_PARTS if block == "vco" else (block,)
        for name in names:
            path = ngspice.NETLIST_DIR / f"{name}.spice"
            if not path.exists():
                raise ngspice.SimulationError(f"{path} is missing; run make netlist")
            parts.append(path.read_text())
        if block == "vco":
            parts.append((ngspice.HAND_SPICE / "vco.spice").read_text())
    return "\n".join(parts) + "\n"


def swapped_deck(blocks, vdd):
    """Return the behavioural loop deck with the chosen blocks taken from the cells."""
    deck = (BENCH / "behavioural_loop.spice").read_text()
    for block in blocks:
        deck = deck.replace(f".include behavioural/{block}.spice\n", "")

    # Relax the step once no XSPICE bridge senses a loop edge
    # The bridges of the behavioural pfd and div see an edge only at the next time point, so
    # they need 2 ps; transistor blocks need 50 steps an output cycle.
    if {"pfd", "div"} <= set(blocks):
        deck = deck.replace(".tran 2p 1.5u 0 2p", ".tran 18p 1.5u 0 18p")

    # Preset the transistor filter's inner node and kick the transistor ring
    presets = []
    if "lpf" in blocks:
        deck = deck.replace(" v(xlpf.zero)=0.55", "")
        presets += [f"v({node})={value}" for node, value in LPF_PRESET.items()]
    if "pfd" in blocks:
        presets += ["v(up)=0", "v(dn)=0"]
    if "vco" in blocks:
        presets += [f"v({node})={value.replace('vdd', str(vdd))}" for node, value in VCO_KICK.items()]
    if presets:
        deck = re.sub(r"^(\.ic .*)$", lambda match: match.group(1) + " " + " ".join(presets), deck,
                      count=1, flags=re.M)
    return deck


def align_reference(deck, run_dir, vdd):
    """Start the reference 1 ns ahead of the first divider edge that a run without it gives."""
    if not REFERENCE_START.search(deck):
        raise ngspice.SimulationError("the behavioural deck has no reference source line to move")
    start = REFERENCE_START.sub(lambda match: match.group(1) + "1" + match.group(3), deck)
    start = re.sub(r"^\.tran (\S+) 1\.5u 0 (\S+)$", r".tran \1 60n 0 \2", start, flags=re.M)
    ngspice.run(start, run_dir, name="start")
    waves = edges.read_wrdata(run_dir / "behavioural_loop.txt")
    rising = edges.crossings(waves["time"], waves["v(fb)"], vdd / 2)
    usable = rising[rising > PHASE_STEP + 2e-9]
    if usable.size == 0:
        raise ngspice.SimulationError("start run: the divider gave no edge in 60 ns")

    # Allow for the source's half ramp and the kit buffer
    delay = usable[0] - PHASE_STEP - 65e-12
    return REFERENCE_START.sub(lambda match: match.group(1) + f"{delay:.6e}" + match.group(3), deck)


def run(blocks, corner, run_dir):
    unknown = set(blocks) - set(BLOCKS)
    if unknown:
        raise ngspice.SimulationError(f"unknown blocks {sorted(unknown)}")
    vdd = corners.corner(corner)["vdd"]
    cells = run_dir.parent / f"{run_dir.name}-cells.spice"
    run_dir.parent.mkdir(parents=True, exist_ok=True)
    cells.write_text(transistor_cells(blocks))
    ngspice.prepare(run_dir, corner=corner, netlist=cells)
    shutil.rmtree(run_dir / "behavioural", ignore_errors=True)
    shutil.copytree(BENCH / "behavioural", run_dir / "behavioural")

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    deck = align_reference(swapped_deck(blocks, vdd), run_dir, vdd)
    ngspice.run(deck, run_dir, name="behavioural_loop")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    waves = edges.read_wrdata(run_dir / "behavioural_loop.txt")
    ref = edges.crossings(waves["time"], waves["v(ref_in)"], vdd / 2)
    feedback = edges.crossings(waves["time"], waves["v(fb)"], vdd / 2)
    first = edges.phase_errors(ref, feedback)[0]
    print(f"swap: first reference edge {first * 1e12:.0f} ps ahead of the divider", flush=True)
    return edges.lock_error(ref, feedback, CYCLES), cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", help="comma-separated blocks on transistors, or 'none'")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", type=Path)
    args = parser.parse_args(argv)

    blocks = [] if args.blocks == "none" else args.blocks.split(",")
    name = "-".join(blocks) or "none"
    run_dir = args.run or ngspice.ROOT / "build" / "run" / "swap" / f"{name}-{args.corner}"
    print(f"swap: {', '.join(blocks) or 'no block'} on transistors at {args.corner} in {run_dir}", flush=True)
    try:
        error, cpu = run(blocks, args.corner, run_dir)
    except (ngspice.SimulationError, edges.WaveformError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    print(f"swap {name} {args.corner}: lock error {error * 1e12:.2f} ps over the last {CYCLES} "
          f"reference cycles, ngspice CPU {cpu:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
