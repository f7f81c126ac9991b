"""Flow bench: reading the router's and the timing script's reports"""

import shutil

import pytest

from filar import flow

CASES = flow.ROOT / "tests" / "cases"


def test_route_violations_counts_the_markers():
    print("two markers, log ending on 2")
    assert flow.route_violations(CASES / "flow_drc_two.rpt", CASES / "flow_route_two.log") == 2


def test_route_violations_reads_an_empty_report_as_clean():
    print("empty report, log ending on 0 after a count of 3")
    assert flow.route_violations(CASES / "flow_drc_clean.rpt", CASES / "flow_route_zero.log") == 0


@pytest.mark.parametrize("report, log", [
    ("flow_drc_two.rpt", "flow_route_zero.log"),
    ("flow_drc_clean.rpt", "flow_route_two.log"),
    ("flow_drc_garbled.rpt", "flow_route_two.log"),
    ("no_such_report.rpt", "flow_route_zero.log"),
    ("flow_drc_clean.rpt", "flow_drc_clean.rpt"),
])
def test_route_violations_rejects_a_missing_garbled_or_disagreeing_report(report, log):
    print(f"{report} against {log}")
    with pytest.raises(flow.FlowError):
        flow.route_violations(CASES / report, CASES / log)


def test_antenna_violations_take_the_last_check():
    print("antenna checks of 3 and then 1 net")
    assert flow.antenna_violations(CASES / "flow_route_two.log") == 1
    assert flow.antenna_violations(CASES / "flow_route_zero.log") == 0


@pytest.mark.parametrize("log", ["flow_drc_clean.rpt", "no_such_route.log"])
def test_antenna_violations_reject_a_log_without_the_check(log):
    print(f"antenna count from {log}")
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(CASES / log)


def test_gds_violations_count_the_markers():
    print("two markers against a count of 2, none against 0")
    assert flow.gds_violations(CASES / "flow_gds_two.lyrdb", CASES / "flow_gds_two.log") == 2
    assert flow.gds_violations(CASES / "flow_gds_clean.lyrdb", CASES / "flow_gds_zero.log") == 0


@pytest.mark.parametrize("database, log", [
    ("flow_gds_two.lyrdb", "flow_gds_zero.log"),
    ("flow_gds_clean.lyrdb", "flow_gds_two.log"),
    ("flow_gds_garbled.lyrdb", "flow_gds_two.log"),
    ("flow_gds_other.lyrdb", "flow_gds_two.log"),
    ("no_such_database.lyrdb", "flow_gds_zero.log"),
    ("flow_gds_clean.lyrdb", "flow_route_zero.log"),
    ("flow_drc_two.rpt", "flow_gds_two.log"),
])
def test_gds_violations_reject_a_missing_garbled_or_disagreeing_database(database, log):
    print(f"{database} against {log}")
    with pytest.raises(flow.FlowError):
        flow.gds_violations(CASES / database, CASES / log)


def test_corner_timing_reads_the_slacks():
    assert flow.corner_timing(CASES / "flow_timing_fast.rpt") == ("fast", 4.75, -0.062)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slacks_pick_each_worst_in_either_order(order):
    print(f"corners in the order {order}")
    setup, hold = flow.worst_slacks([CASES / f"flow_timing_{corner}.rpt" for corner in order])
    assert setup == 1.25
    assert hold == -0.062


@pytest.mark.parametrize("names", [
    ["flow_timing_slow.rpt", "flow_timing_garbled.rpt"],
    ["flow_timing_slow.rpt", "flow_timing_cut.rpt"],
    ["flow_timing_warned.rpt", "flow_timing_slow.rpt"],
    ["flow_timing_slow.rpt", "no_such_report.rpt"],
    ["flow_timing_slow.rpt"],
    ["flow_timing_slow.rpt", "flow_timing_slow.rpt"],
])
def test_worst_slacks_reject_a_missing_garbled_cut_warned_or_lone_corner(names):
    print(f"reports {names}")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks([CASES / name for name in names])


def test_corner_timing_rejects_a_truncated_report(tmp_path):
    truncated = tmp_path / "timing_slow.rpt"
    truncated.write_text("\n".join((CASES / "flow_timing_slow.rpt").read_text().splitlines()[:3]))
    with pytest.raises(flow.FlowError):
        flow.corner_timing(truncated)


def test_block_figures_read_the_metrics(tmp_path):
    assert flow.block_figures(CASES / "flow_metrics.json") == (1083, 15778.0, 0.384252)
    broken = tmp_path / "6_report.json"
    shutil.copy(CASES / "flow_drc_two.rpt", broken)
    with pytest.raises(flow.FlowError):
        flow.block_figures(broken)
