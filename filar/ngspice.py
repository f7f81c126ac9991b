"""Run folders and batch runs of ngspice"""

import os
import re
import shutil
import subprocess
from pathlib import Path

from filar import corners

ROOT = corners.ROOT
NETLIST_DIR = ROOT / "build" / "netlist"
HAND_SPICE = ROOT / "spice"
KIT = "ihp-sg13g2"


class SimulationError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    if not (Path(root) / KIT).is_dir():
        raise SimulationError(f"kit {KIT} not found under {root}")
    return Path(root)


def stdcell_library():
    return kit_root() / KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def spiceinit_text():
    """Return the kit's OSDI set-up with one solver thread."""
    osdi = kit_root() / KIT / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1"]
    for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        lines.append(f"osdi '{osdi / (model + '.osdi')}'")
    return "\n".join(lines) + "\n"


def subckt_names(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}


def instance_models(text):
    """Return the last field of every X line, a superset of the subcircuits used."""
    names = set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX":
            plain = [field for field in fields[1:] if "=" not in field]
            if plain:
                names.add(plain[-1].lower())
    return names


def kit_cells(text):
    """Return the kit standard cells that text uses but does not define."""
    library = stdcell_library().read_text()
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends.*?$", library, re.I | re.M | re.S):
        blocks[match.group(1).lower()] = match.group(0)

    defined = subckt_names(text)
    wanted = sorted(name for name in instance_models(text) if name in blocks and name not in defined)
    out = []

    # Pull in cells that the kit cells themselves use
    while wanted:
        name = wanted.pop()
        if name in defined:
            continue
        defined.add(name)
        out.append(blocks[name])
        wanted.extend(sorted(n for n in instance_models(blocks[name]) if n in blocks and n not in defined))
    return "\n".join(out) + ("\n" if out else "")


# Kit devices whose subcircuit passes m to its device, with their count of nets
# cap_cmim takes no m, so its units always stay apart.
MULTIPLIED_DEVICES = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4,
                      "rppd": 3, "rsil": 3, "rhigh": 3}


def joined_lines(text):
    """Return the lines of a netlist with each continuation line joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def multiplier(text, line):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"m is no number: {line.strip()}") from None
    if value <= 0:
        raise ValueError(f"m is not positive: {line.strip()}")
    return value


def merge_alike(text):
    """Return the netlist with alike kit devices merged, and the count of instances removed.

    Within each subcircuit, instances of a device in MULTIPLIED_DEVICES with the same nets and
    every other parameter written alike become the first of them, with m the sum of theirs.
    Parameters are compared as written, so 0.19p and 190f keep two instances apart. This is the
    same circuit only without per-device mismatch, where every alike instance draws its own.
    """
    lines = joined_lines(text)
    first, totals, members = {}, {}, {}
    scope = None
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            scope = fields[1].lower() if len(fields) > 1 else ""
            continue
        if word.startswith(".ends"):
            scope = None
            continue
        if word[0] != "x":
            continue

        # Split the nets from the parameters
        nets = [field.lower() for field in fields[1:] if "=" not in field]
        device = nets[-1] if nets else ""
        if device not in MULTIPLIED_DEVICES:
            continue
        parameters = fields[1 + len(nets):]
        if len(nets) != MULTIPLIED_DEVICES[device] + 1 or any("=" not in field for field in parameters):
            raise ValueError(f"garbled {device} instance: {line.strip()}")
        values = {}
        for field in parameters:
            name, _, value = field.partition("=")
            name = name.lower()
            if not name or not value or "=" in value or name in values:
                raise ValueError(f"garbled {device} instance: {line.strip()}")
            values[name] = value.lower()
        count = multiplier(values.pop("m", "1"), line)

        # Keep the first alike instance and add each later one's m to it
        key = (scope, tuple(nets), tuple(sorted(values.items())))
        if key in first:
            totals[first[key]] += count
            members[index] = first[key]
        else:
            first[key] = index
            totals[index] = count
            members[index] = index

    # Write the summed m on each instance that took others in
    grown = {kept for index, kept in members.items() if index != kept}
    out = []
    for index, line in enumerate(lines):
        if members.get(index, index) != index:
            continue
        if index in grown:
            count = totals[index]
            fields = [field for field in line.split() if field.partition("=")[0].lower() != "m"]
            line = " ".join(fields + [f"m={count:.12g}"])
        out.append(line)
    removed = len(members) - len(first)
    return "\n".join(out) + ("\n" if text.endswith("\n") else ""), removed


def signoff_environment(names):
    """Return the settings of a signoff run; raise when one is unset or names a missing file."""
    for name in names:
        if not os.environ.get(name):
            raise SimulationError(f"${name} is not set; run through signoff or give --corner")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name in names and not Path(os.environ[name]).is_file():
            raise SimulationError(f"${name} names a missing file: {os.environ[name]}")
    return {name: os.environ[name] for name in names}


def project_cells():
    """Return the netlists of every leaf schematic and the hand-written levels above them."""
    if not NETLIST_DIR.is_dir():
        raise SimulationError(f"{NETLIST_DIR} is missing; run make netlist")
    parts = []
    for path in sorted(NETLIST_DIR.glob("*.spice")):
        parts.append(path.read_text())
    for name in ("vco.spice", "filar_twin.spice"):
        path = HAND_SPICE / name
        if path.exists():
            parts.append(path.read_text())
    return "\n".join(parts)


def prepare(run_dir, corner=None, header=None, netlist=None, extra=(), overrides=None):
    """Fill a run folder with .spiceinit, header.spice and cells.spice.

    A signoff run passes its own header and netlist files; a plain run names a corner
    and takes every netlist that make netlist wrote.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(spiceinit_text())

    if header is not None:
        header_text = Path(header).read_text()
    elif corner is not None:
        header_text = corners.header(corner, kit_root(), overrides)
    else:
        raise SimulationError("prepare needs a corner or a header")
    (run_dir / "header.spice").write_text(header_text)

    cells = Path(netlist).read_text() if netlist is not None else project_cells()
    for path in extra:
        text = Path(path).read_text()
        if not subckt_names(text) & subckt_names(cells):
            cells += "\n" + text
    (run_dir / "cells.spice").write_text(cells)
    shutil.copy(ROOT / "bench" / "load.spice", run_dir / "load.spice")
    return run_dir


def bench_run(name, corner=None, suffix="", extra=()):
    """Prepare a bench's run folder; return it with vdd, the divide ratio and the corner's name.

    A plain run names its corner and works under build/run. A signoff run takes the header,
    netlist, folder and settings of its corner and sample from the SIGNOFF_* variables.
    """
    if corner:
        table = corners.corner(corner)
        run_dir = prepare(ROOT / "build" / "run" / f"{name}-{corner}{suffix}", corner=corner, extra=extra)
        return run_dir, table["vdd"], int(table["params"]["ndiv"]), corner
    settings = signoff_environment(
        ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_NDIV"))
    run_dir = prepare(Path(settings["SIGNOFF_DIR"]) / name, header=settings["SIGNOFF_HEADER"],
                      netlist=settings["SIGNOFF_NETLIST"], extra=extra)
    return (run_dir, float(settings["SIGNOFF_VDD"]), int(float(settings["SIGNOFF_NDIV"])),
            os.environ.get("SIGNOFF_CORNER", ""))


def single_pass(deck_text):
    """Return the deck with its control block ending in quit.

    In batch mode ngspice runs the netlist's analysis again after a control block that ran it,
    whenever the deck holds an .op or a .meas line, unless the block quits: such a deck costs
    twice its simulation time and prints every measure twice. A block that runs no analysis
    leaves the run to batch mode and is kept as it is.
    """
    blocks = list(re.finditer(r"^\.control\b.*?^\.endc\b", deck_text, re.I | re.M | re.S))
    if not blocks:
        return deck_text
    last = blocks[-1]
    if re.search(r"^\s*(quit|exit)\b", last.group(0), re.I | re.M):
        return deck_text
    if not any(re.search(r"^\s*(run|tran|ac|op|dc|noise)\b", block.group(0), re.I | re.M) for block in blocks):
        return deck_text
    end = last.end() - len(".endc")
    return deck_text[:end] + "quit\n" + deck_text[end:]


ERROR_PATTERNS = (r"^\s*Error\b", r"error on line", r"could not find", r"timestep too small",
                  r"simulation\(s\) aborted")


def add_kit_cells(run_dir, deck_text):
    """Append to the run folder's cells the kit cells that the deck or the cells use."""
    cells_file = Path(run_dir) / "cells.spice"
    cells = cells_file.read_text()
    missing = kit_cells(cells + "\n" + deck_text)
    if missing:
        cells_file.write_text(cells + "\n" + missing)


def check_log(text, deck):
    """Raise on the first ngspice error in a log."""
    # A singular matrix that gmin stepping resolves is only a warning
    for pattern in ERROR_PATTERNS:
        match = re.search(pattern, text, re.I | re.M)
        if match:
            line = text[max(0, match.start() - 200): match.end() + 200].strip()
            raise SimulationError(f"{deck}: ngspice reported an error: {line}")


def run(deck_text, run_dir, name="deck"):
    """Run one deck in batch mode and return its log; raise on any ngspice error.

    A run has no clock-time limit: a machine's speed must not decide a result. Each deck
    bounds its own work by its stop time and largest step, and ngspice ends a transient
    whose step collapses with "timestep too small", which raises here.
    """
    run_dir = Path(run_dir)
    deck = run_dir / f"{name}.spice"
    deck.write_text(single_pass(deck_text))
    add_kit_cells(run_dir, deck_text)
    log = run_dir / f"{name}.log"
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=run_dir, env=env, capture_output=True, text=True,
    )
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited {result.returncode}; see {log}")
    check_log(text, deck)
    return text


class Session:
    """One transient in ngspice's pipe mode, paused between phases so that sources can change.

    The deck holds its .tran line and no control block. Each advance runs the transient on to
    just past a time and writes the record so far; between advances a PWL source can be given
    a longer list of points. Every answer of ngspice is checked as a batch log is, and the
    whole log is kept in the run folder.
    """

    MARK = "session-mark"

    def __init__(self, deck_text, run_dir, name):
        self.run_dir = Path(run_dir)
        self.deck = self.run_dir / f"{name}.spice"
        self.deck.write_text(deck_text)
        add_kit_cells(self.run_dir, deck_text)
        self.log = self.run_dir / f"{name}.log"
        self.log.write_text("")
        self.started = False
        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(
            ["ngspice", "-p", self.deck.name], cwd=self.run_dir, env=env, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command("set wr_singlescale", "set wr_vecnames")

    def command(self, *lines):
        """Send lines, wait until ngspice has handled them and return its answer."""
        self.process.stdin.write("\n".join(lines) + f"\necho {self.MARK}\n")
        self.process.stdin.flush()
        answer = []
        for line in self.process.stdout:
            if line.strip() == self.MARK:
                break
            answer.append(line)
        else:
            self.process.wait()
            self._keep(answer)
            raise SimulationError(f"{self.deck}: ngspice ended with {self.process.returncode} "
                                  f"during {lines[0]!r}; see {self.log}")
        self._keep(answer)
        check_log("".join(answer), self.deck)
        return "".join(answer)

    def _keep(self, answer):
        with self.log.open("a") as handle:
            handle.write("".join(answer))

    def advance(self, until, data, vectors):
        """Run on to the first time point past until; write the record so far to data."""
        text = self.command(f"stop when time > {until:.6e}", "resume" if self.started else "run",
                            "delete all", f"wrdata {data} {' '.join(vectors)}")
        if "condition met" not in text:
            raise SimulationError(f"{self.deck}: the transient ended before {until:.4g} s; see {self.log}")
        self.started = True
        return text

    def close(self):
        """End ngspice and check its last words and exit status."""
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        rest = self.process.stdout.read()
        self._keep([rest])
        self.process.wait()
        check_log(rest, self.deck)
        if self.process.returncode != 0:
            raise SimulationError(f"{self.deck}: ngspice exited {self.process.returncode}; see {self.log}")

    def set_pwl(self, source, points):
        """Give a PWL source a new list of (time, value) points from time zero."""
        values = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
        self.command(f"alter @{source}[pwl] = [ {values} ]")

    def __enter__(self):
        return self

    def kill(self):
        """Stop ngspice if it still runs, as after an error."""
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        for stream in (self.process.stdin, self.process.stdout):
            if not stream.closed:
                stream.close()

    def __exit__(self, kind, error, trace):
        self.kill()
        return False


def measures(log_text):
    """Return every 'name = value' measure line of a log; a failed measure raises."""
    values = {}
    for line in log_text.splitlines():
        failed = re.match(r"^\s*(\w+)\s*=?\s*failed", line, re.I)
        if failed or re.search(r"measure\s+\w+\s+failed|^\s*\.meas.*\bfailed", line, re.I):
            raise SimulationError(f"measure failed: {line.strip()}")
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*(targ=.*|from=.*|at=.*)?$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values
