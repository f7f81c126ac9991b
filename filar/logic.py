"""Logic bench: reset test and cocotb cases of the sequencer around the model"""

import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from filar.sequence import RTL, ROOT, SimulationError, run_cocotb

RESET_BENCH = ROOT / "tb" / "reset_tb.sv"
CASES = ROOT / "tb" / "test_logic.py"
TEST_MODULE = "test_logic"
RESET_STOP = 120


def unknown_outputs(log):
    """Count of unknown output bits from the reset test's log; raise when the line is missing."""
    found = re.findall(r"^reset test: (\d+) unknown output bits\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError("the reset test printed no single count of unknown output bits")
    return int(found[0])


def case_results(path):
    """(name, message) for each case in a cocotb results file, message None when it passed."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise SimulationError(f"cannot read the bench results {path}: {error}") from error
    cases = []
    for case in root.iter("testcase"):
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        message = None if failure is None else (failure.get("message") or "failed")
        cases.append((case.get("name"), message))
    return cases


def case_notes(log):
    """Lock times and slip counts that each case logged, by case name."""
    notes = {}
    case = None
    for line in log.splitlines():
        started = re.search(r"running test_logic\.(\w+)", line)
        if started:
            case = started.group(1)
            continue
        found = re.search(r"(RUN after [0-9.]+ (us|cycles)|lost_lock after \d+ cycles of the slip)", line)
        if found and case:
            notes.setdefault(case, []).append(found.group(1))
    return notes


def declared_cases(path=CASES):
    """Names of the cocotb tests declared in the bench's module."""
    return re.findall(r"^@cocotb\.test\(\)\s*\nasync def (\w+)", path.read_text(), re.MULTILINE)


def run_reset_test(work_dir, sources=RTL):
    """Compile and run the reset test in Icarus; return the count of unknown output bits."""
    work_dir.mkdir(parents=True, exist_ok=True)
    image = work_dir / "reset_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
               str(RESET_BENCH), *map(str, sources)]
    try:
        built = subprocess.run(command, capture_output=True, text=True, timeout=RESET_STOP)
        if built.returncode != 0:
            raise SimulationError(f"iverilog failed on the reset test:\n{built.stderr}")
        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             timeout=RESET_STOP, cwd=work_dir)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"the reset test could not run: {error}") from error
    (work_dir / "reset.log").write_text(ran.stdout + ran.stderr)
    print(ran.stdout, end="")
    if ran.returncode != 0:
        raise SimulationError(f"vvp exited with {ran.returncode} on the reset test")
    return unknown_outputs(ran.stdout)


def run_bench(work_dir):
    """Run every case of tb/test_logic.py; return the names of the failed cases."""
    declared = declared_cases()
    run_cocotb(TEST_MODULE, work_dir)
    cases = case_results(work_dir / f"{TEST_MODULE}.xml")
    log = work_dir / f"{TEST_MODULE}.log"
    notes = case_notes(log.read_text(errors="replace")) if log.is_file() else {}
    names = [name for name, _ in cases]
    if sorted(names) != sorted(declared):
        missing = sorted(set(declared) - set(names))
        raise SimulationError(f"the bench ran {len(names)} of {len(declared)} cases; missing {missing}")
    failed = []
    for name, message in cases:
        detail = "; ".join(notes.get(name, []))
        print(f"case {name}: {'pass' if message is None else 'FAIL'}" + (f" ({detail})" if detail else ""))
        if message is not None:
            print(f"    {message.splitlines()[0] if message.strip() else 'failed'}")
            failed.append(name)
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="run folder (default $SIGNOFF_DIR or build/logic)")
    args = parser.parse_args(argv)
    work = args.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work = work.resolve()

    try:
        print("== reset test (Icarus)", flush=True)
        unknown = run_reset_test(work / "reset")
        print(f"== logic bench ({len(declared_cases())} cases, cocotb and Icarus around the model)",
              flush=True)
        failed = run_bench(work / "bench")
    except SimulationError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    if failed:
        print(f"failed cases: {', '.join(failed)}")
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
