"""Flow bench: the sequencer logic through the kit's OpenROAD flow and its timing at two corners"""

import json
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RUN = ROOT / "flow" / "run.sh"
STAGE = Path("ihp-sg13g2") / "filar_logic" / "base"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def route_violations(report_path, log_path):
    """Markers in the detailed router's DRC report, checked against the count in its log."""
    markers = 0
    for number, line in enumerate(read_text(report_path).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            markers += 1
        elif not (line[0].isspace() and markers):
            raise FlowError(f"{report_path}:{number}: unparsed line {line!r}")

    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", read_text(log_path))
    if not counts:
        raise FlowError(f"{log_path}: no final count of violations from the detailed router")
    if int(counts[-1]) != markers:
        raise FlowError(f"the router's log counts {counts[-1]} violations, its report {markers}")
    return markers


def antenna_violations(log_path):
    """Nets that break the antenna rule in the router's last check."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", read_text(log_path))
    if not counts:
        raise FlowError(f"{log_path}: no antenna check after routing")
    return int(counts[-1])


def gds_violations(database_path, log_path):
    """Markers in the KLayout DRC database of the final GDS, checked against its log's count."""
    try:
        root = ElementTree.fromstring(read_text(database_path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{database_path}: unreadable DRC database ({error})") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.findtext("top-cell") != "filar_logic":
        raise FlowError(f"{database_path}: not a KLayout DRC database of filar_logic")
    markers = len(items.findall("item"))

    counts = re.findall(r"^Number of DRC errors: (\d+)$", read_text(log_path), re.MULTILINE)
    if len(counts) != 1:
        raise FlowError(f"{log_path}: no single count of DRC errors")
    if int(counts[0]) != markers:
        raise FlowError(f"the DRC log counts {counts[0]} errors, its database {markers}")
    return markers


def corner_timing(path):
    """(corner, setup slack, hold slack) in ns from one corner's timing report."""
    patterns = {
        "corner": r"\S+",
        "liberty": r"\S+",
        "constraints": r"clean|warnings",
        "setup_slack_ns": r"-?\d+\.\d+",
        "hold_slack_ns": r"-?\d+\.\d+",
        "unchecked_endpoints": r"\d+",
        "endpoints": r"\d+",
        "unchecked": r"(max|min) \S+",
    }
    fields = {}
    unchecked = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        key, _, value = line.strip().partition(" ")
        if key not in patterns or not re.fullmatch(patterns[key], value):
            raise FlowError(f"{path}:{number}: unparsed line {line!r}")
        if key == "unchecked":
            unchecked.append(value)
        elif key in fields:
            raise FlowError(f"{path}:{number}: {key} given twice")
        else:
            fields[key] = value

    missing = {"corner", "liberty", "constraints", "setup_slack_ns", "hold_slack_ns",
               "unchecked_endpoints", "endpoints"} - set(fields)
    if missing:
        raise FlowError(f"{path}: no {', '.join(sorted(missing))}")
    if fields["constraints"] != "clean":
        raise FlowError(f"{path}: check_setup warns about the constraints, see its log")
    if int(fields["unchecked_endpoints"]) != len(unchecked):
        raise FlowError(f"{path}: {fields['unchecked_endpoints']} unchecked endpoints announced, "
                        f"{len(unchecked)} listed")
    if unchecked:
        raise FlowError(f"{path}: endpoints other than the synchronisers' first stages go "
                        f"unchecked: {', '.join(unchecked)}")
    if int(fields["endpoints"]) == 0:
        raise FlowError(f"{path}: no endpoint was timed")
    return fields["corner"], float(fields["setup_slack_ns"]), float(fields["hold_slack_ns"])


def worst_slacks(paths):
    """Worst setup and hold slack over the corners' reports, which must cover every corner."""
    timings = [corner_timing(path) for path in paths]
    corners = sorted(corner for corner, _, _ in timings)
    if corners != sorted(CORNERS):
        raise FlowError(f"timing reports cover the corners {corners}, not {sorted(CORNERS)}")
    return min(setup for _, setup, _ in timings), min(hold for _, _, hold in timings)


def block_figures(metrics_path):
    """Cell count, cell area and utilisation of the routed block from the flow's final metrics."""
    try:
        metrics = json.loads(read_text(metrics_path))
        return (int(metrics["finish__design__instance__count__stdcell"]),
                float(metrics["finish__design__instance__area__stdcell"]),
                float(metrics["finish__design__instance__utilization"]))
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{metrics_path}: no block figures ({error})") from error


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    # Run the flow without a time-out of its own
    # The bench's time-out in the sign-off configuration is the only one, so that a slower
    # machine cannot stop the flow here before that limit.
    print("flow: running flow/run.sh", flush=True)
    try:
        ran = subprocess.run(["bash", str(RUN)], cwd=ROOT)
    except OSError as error:
        print(f"flow: the flow could not run: {error}", file=sys.stderr)
        return 1
    cpu = children_cpu()
    if ran.returncode != 0:
        print(f"flow: flow/run.sh exited with {ran.returncode}", file=sys.stderr)
        return 1

    try:
        logs = WORK / "logs" / STAGE
        reports = WORK / "reports" / STAGE
        routing = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
        antenna = antenna_violations(logs / "5_2_route.log")
        gds = gds_violations(reports / "6_drc.lyrdb", logs / "6_drc.log")
        setup, hold = worst_slacks([WORK / f"timing_{corner}.rpt" for corner in CORNERS])
        cells, area, utilisation = block_figures(logs / "6_report.json")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    violations = routing + antenna + gds
    print(f"flow: {routing} routing, {antenna} antenna and {gds} GDS DRC violations", flush=True)
    print(f"flow: {cells} cells, {area:.0f} um2 of cells, {100 * utilisation:.1f} % of the core, "
          f"{cpu:.0f} s of CPU", flush=True)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {area:.1f}")
    print(f"utilisation_pct = {100 * utilisation:.1f}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
