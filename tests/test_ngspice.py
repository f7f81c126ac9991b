"""ngspice runner: log parsing, kit and corners"""

import numpy as np
import pytest

from filar import corners, edges, ngspice


def test_measures_reads_values_and_skips_statistics():
    log = "\n".join([
        "per                 =  2.160629e-10 targ=  4.521114e-10 trig=  2.360485e-10",
        "ivdd                =  -1.5e-03 from=  1.0e-06 to=  1.5e-06",
        "Total analysis time (seconds) = 0.0697555",
        "Stack = 0 bytes.",
    ])
    assert ngspice.measures(log) == {"per": pytest.approx(2.160629e-10), "ivdd": pytest.approx(-1.5e-3)}


def test_failed_measure_raises():
    with pytest.raises(ngspice.SimulationError):
        ngspice.measures("t_last              =  failed\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.measures(" .meas tran t_last when v(clk1x)=0.6 rise=16 failed!\n")


def test_missing_kit_fails(monkeypatch, tmp_path):
    print("a PDK_ROOT that holds only the made-up kit nokit")
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.SimulationError):
        ngspice.kit_root()


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        corners.corner("nokit_corner")


def test_corner_header_takes_the_slow_corner_apart_from_tt(tmp_path):
    slow = corners.header("slow", tmp_path)
    tt = corners.header("tt", tmp_path)
    assert "mos_ss" in slow and "res_wcs" in slow and ".temp 125" in slow and "vdd=1.14" in slow
    assert "mos_tt" in tt and ".temp 27" in tt and "ndiv=11" in tt
    assert "ndiv=9" in corners.header("fast", tmp_path)


def test_kit_cells_pulls_in_only_what_is_used():
    text = "x1 a b vdd vss sg13g2_inv_1\n.subckt own a b\nx2 a b vdd vss sg13g2_buf_1\n.ends\n"
    cells = ngspice.kit_cells(text)
    assert ".subckt sg13g2_inv_1 " in cells and ".subckt sg13g2_buf_1 " in cells
    assert "sg13g2_dfrbp_1" not in cells


def test_crossing_replaces_only_the_named_fields(tmp_path):
    print("ff with slow passives at low supply and 125 C")
    text = corners.header("fast", tmp_path, {"vdd": 1.14, "temp": 125, "res": "wcs", "cap": "wcs"})
    assert "mos_ff" in text and "res_wcs" in text and "cap_wcs" in text and "hbt_bcs" in text
    assert ".temp 125" in text and "vdd=1.14" in text and ".temp -40" not in text
    assert "ndiv=9" in text


def test_crossing_with_an_unknown_field_or_process_fails(tmp_path):
    with pytest.raises(KeyError):
        corners.header("slow", tmp_path, {"voltage": 1.0})
    with pytest.raises(KeyError):
        corners.header("slow", tmp_path, {"process": "nokit"})


def test_crossing_fields_are_read_from_the_command_line():
    print("numbers for vdd and temp, names for the passives")
    found = corners.parse_overrides(["vdd=1.14", "temp=-40", "res=bcs", "cap=bcs"])
    assert found == {"vdd": 1.14, "temp": -40.0, "res": "bcs", "cap": "bcs"}
    assert corners.label("slow", found) == "slow-vdd1.14-temp-40-resbcs-capbcs"


def test_garbled_crossing_fields_fail():
    for item in ("res", "res=", "=bcs", "vdd=high"):
        with pytest.raises(ValueError):
            corners.parse_overrides([item])


def test_a_control_block_that_runs_the_analysis_quits():
    deck = "* probe\nv1 a 0 1\n.op\n.meas op va find v(a)\n.control\nrun\nprint v(a)\n.endc\n.end\n"
    text = ngspice.single_pass(deck)
    assert text.count("quit") == 1
    assert text.index("print v(a)") < text.index("quit") < text.index(".endc")
    assert ngspice.single_pass(text) == text


def test_a_control_block_that_leaves_the_run_to_batch_mode_is_kept():
    deck = "* probe\nv1 a 0 1\n.tran 1n 10n\n.control\nset wr_singlescale\n.endc\n.end\n"
    assert ngspice.single_pass(deck) == deck
    plain = "* probe\nv1 a 0 1\n.op\n.end\n"
    assert ngspice.single_pass(plain) == plain


def test_a_deck_runs_its_analysis_once(tmp_path):
    print("a transient with a measure and a control run: ngspice must report one analysis")
    (tmp_path / "cells.spice").write_text("")
    deck = ("* single pass\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nr2 b 0 1k\n.tran 10p 2n\n"
            ".meas tran vb find v(b) at=1.5n\n.control\nrun\n.endc\n.end\n")
    log = ngspice.run(deck, tmp_path, name="once")
    assert log.count("Doing analysis") == 1
    assert ngspice.measures(log)["vb"] == pytest.approx(0.5, abs=1e-6)


def test_a_paused_run_takes_a_changed_source_from_the_pause_on(tmp_path):
    print("an RC follows a source that the run changes from 1 V to 0.5 V at 12 ns, after a pause at 10 ns")
    (tmp_path / "cells.spice").write_text("")
    deck = "* paused\nvsource a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n.tran 10p 20n 0 10p\n.end\n"
    with ngspice.Session(deck, tmp_path, "paused") as session:
        session.advance(10e-9, "part.dat", ["v(b)"])
        part = edges.read_wrdata(tmp_path / "part.dat")
        assert 10e-9 < part["time"][-1] < 10.02e-9
        session.set_pwl("vsource", [(0.0, 0.0), (1e-9, 1.0), (12e-9, 1.0), (12.05e-9, 0.5)])
        session.advance(19e-9, "whole.dat", ["v(b)"])
        session.close()
    whole = edges.read_wrdata(tmp_path / "whole.dat")
    assert whole["time"][0] == 0.0
    assert np.interp(11.9e-9, whole["time"], whole["v(b)"]) == pytest.approx(1.0, abs=1e-3)
    # One time constant after the step the RC has come 63 % of the way down
    assert np.interp(13.05e-9, whole["time"], whole["v(b)"]) == pytest.approx(0.5 + 0.5 / np.e, abs=5e-3)


def test_a_paused_run_that_ends_before_its_pause_fails(tmp_path):
    (tmp_path / "cells.spice").write_text("")
    deck = "* short\nvsource a 0 1\nr1 a 0 1k\n.tran 10p 2n\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="ended before"):
        with ngspice.Session(deck, tmp_path, "short") as session:
            session.advance(5e-9, "part.dat", ["v(a)"])


def test_a_paused_run_reports_an_ngspice_error(tmp_path):
    (tmp_path / "cells.spice").write_text("")
    deck = "* broken\nvsource a 0 1\nr1 a 0 1k\n.tran 10p 2n\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="error"):
        with ngspice.Session(deck, tmp_path, "broken") as session:
            session.command("alter @nosuch[pwl] = [ 0 1 ]")
