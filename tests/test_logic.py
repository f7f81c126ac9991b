"""Logic bench: reset test and result reading"""

import pytest

from filar import logic
from filar.sequence import RTL, SimulationError

RESULTS = """<?xml version='1.0' encoding='utf-8'?>
<testsuites name="cocotb tests"><testsuite name="test_logic" tests="3">
<testcase classname="test_logic" name="lock_tt_ratio_9" time="1.2"></testcase>
<testcase classname="test_logic" name="band_edge" time="1.1"><failure message="AssertionError: band 2, expected 3" /></testcase>
<testcase classname="test_logic" name="overrides" time="0.5"></testcase>
</testsuite></testsuites>
"""


def test_unknown_outputs_reads_the_count():
    print("reset log with 3 unknown bits")
    log = "reset test: 510 checks of 21 output bits\nreset test: 3 unknown output bits\n"
    assert logic.unknown_outputs(log) == 3


@pytest.mark.parametrize("log", ["", "reset test: 510 checks of 21 output bits\n",
                                 "reset test: x unknown output bits\n",
                                 "reset test: 0 unknown output bits\nreset test: 1 unknown output bits\n"])
def test_unknown_outputs_rejects_a_missing_or_garbled_count(log):
    with pytest.raises(SimulationError):
        logic.unknown_outputs(log)


def test_case_results_mark_the_failed_case(tmp_path):
    print("three cases, the middle one failed")
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert logic.case_results(path) == [("lock_tt_ratio_9", None),
                                        ("band_edge", "AssertionError: band 2, expected 3"),
                                        ("overrides", None)]


def test_case_results_reject_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(SimulationError):
        logic.case_results(tmp_path / "missing.xml")
    path = tmp_path / "garbled.xml"
    path.write_text(RESULTS[:200])
    with pytest.raises(SimulationError):
        logic.case_results(path)


def test_every_case_is_declared():
    cases = logic.declared_cases()
    print(f"{len(cases)} cases declared in tb/test_logic.py")
    assert {"band_edge", "trim_cannot_converge", "slow_slip_sets_lost_lock", "ring_too_slow",
            "auto_relock"} <= set(cases)


def test_reset_test_passes_on_the_rtl(tmp_path):
    print("reset test on the RTL as it is")
    assert logic.run_reset_test(tmp_path) == 0


def test_reset_test_catches_a_flip_flop_without_reset(tmp_path):
    print("reset test on a copy whose comp_clk flip-flop has lost its reset")
    copies = []
    for path in RTL:
        text = path.read_text()
        if path.name == "filar_sequencer.sv":
            lines = text.splitlines(keepends=True)
            index = next(number for number, line in enumerate(lines) if "comp_clk     <= 1'b0;" in line)
            text = "".join(lines[:index] + lines[index + 1:])
        copy = tmp_path / path.name
        copy.write_text(text)
        copies.append(copy)
    assert logic.run_reset_test(tmp_path / "run", sources=copies) >= 1


def test_main_fails_when_the_reset_test_is_missing(tmp_path, monkeypatch, capsys):
    print("the reset bench moved away: the command must exit non-zero before the cases")
    monkeypatch.setattr(logic, "RESET_BENCH", tmp_path / "missing_tb.sv")
    assert logic.main(["--work", str(tmp_path)]) != 0
    assert "reset test" in capsys.readouterr().err


def test_case_notes_follow_their_case():
    print("two cases, one lock time each, and a slip count in the second")
    log = ("0.00ns INFO running test_logic.lock_tt_ratio_9 (1/2)\n"
           "13630.00ns INFO RUN after 13.54 us: cycle 680: RUN\n"
           "14910.00ns INFO running test_logic.slow_slip_sets_lost_lock (2/2)\n"
           "28480.00ns INFO RUN after 13.48 us: cycle 677: RUN\n"
           "31000.00ns INFO lost_lock after 102 cycles of the slip\n")
    assert logic.case_notes(log) == {
        "lock_tt_ratio_9": ["RUN after 13.54 us"],
        "slow_slip_sets_lost_lock": ["RUN after 13.48 us", "lost_lock after 102 cycles of the slip"]}
