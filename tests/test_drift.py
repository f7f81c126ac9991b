"""Band drift figures"""

from pathlib import Path

import pytest
from test_ring import FakeSession, bank_curve

from filar import drift, ngspice, ringtime


def linear_band(temp, band, vctrl, drift=0.0):
    """A ring that falls 300 MHz/V from 700 MHz at 0.3 V, 9 % slower in each higher band."""
    scale = (1 + drift * (temp - 27) / 165) * 0.91 ** band
    return (700e6 - 300e6 * (vctrl - 0.3)) * scale


def test_lock_estimate_on_a_line_and_beyond_it():
    assert drift.lock_estimate(0.5, 640e6, 0.3, 700e6, 670e6) == pytest.approx(0.4)
    print("a target past the edge lies beyond the window")
    assert drift.lock_estimate(0.5, 640e6, 0.3, 700e6, 730e6) == pytest.approx(0.2)
    with pytest.raises(ngspice.SimulationError):
        drift.lock_estimate(0.5, 640e6, 0.3, 640e6, 650e6)


def test_a_ring_without_drift_keeps_every_band_inside_the_window():
    holds = {-40.0: 0.5, 125.0: 0.5}
    rows = drift.drift_margins(linear_band, holds, (0.3, 0.8))
    assert len(rows) == 6
    for ndiv, start, end, band, lock, margin in rows:
        assert linear_band(end, band, lock) == pytest.approx(ndiv * 50e6)
        assert margin > 0
    # Divide by 11: band 1 runs 582 MHz at hold and band 2 530 MHz, and 530 is nearer 550
    assert {row[3] for row in rows if row[0] == 11} == {2}


def test_drift_moves_the_lock_voltage_the_right_way():
    holds = {-40.0: 0.5, 125.0: 0.5}
    fixed = {row[:2]: row[4] for row in drift.drift_margins(linear_band, holds, (0.3, 0.8))}
    rows = drift.drift_margins(lambda t, b, v: linear_band(t, b, v, drift=0.1), holds, (0.3, 0.8))
    for ndiv, start, end, band, lock, margin in rows:
        print(f"divide by {ndiv}, {start} C to {end} C: band {band}, {lock:.3f} V")
        # A hotter ring runs faster here, so it needs a higher vctrl
        if end > start:
            assert lock > fixed[(ndiv, start)] - 0.05
    hot = [row for row in rows if row[2] == 125.0]
    cold = [row for row in rows if row[2] == -40.0]
    assert min(r[4] for r in hot) > max(r[4] for r in cold) - 0.3


def test_a_band_that_misses_the_target_gives_a_negative_margin():
    holds = {-40.0: 0.5, 125.0: 0.5}
    rows = drift.drift_margins(lambda t, b, v: linear_band(t, b, v, drift=0.6), holds, (0.3, 0.8))
    print("least margin", min(row[5] for row in rows))
    assert min(row[5] for row in rows) < 0


def test_the_worst_margin_is_found_in_either_direction():
    print("the cold start's row worst, then the hot start's")
    rows = [(9, -40.0, 125.0, 2, 0.45, 0.031), (9, 125.0, -40.0, 2, 0.70, 0.102)]
    assert drift.worst_margin(rows)[5] == 0.031
    rows = [(9, -40.0, 125.0, 2, 0.45, 0.102), (9, 125.0, -40.0, 2, 0.79, 0.012)]
    assert drift.worst_margin(rows)[1] == 125.0
    with pytest.raises(ValueError):
        drift.worst_margin([])


def test_drift_one_way_only_gives_the_worst_row_that_way():
    holds = {-40.0: 0.5, 125.0: 0.5}
    for sign in (1, -1):
        rows = drift.drift_margins(lambda t, b, v: linear_band(t, b, v, drift=0.3 * sign), holds, (0.3, 0.8))
        worst = drift.worst_margin(rows)
        print(f"drift {0.3 * sign:+.1f}: worst row {worst}")
        assert worst[5] == min(row[5] for row in rows)
        assert all(worst[5] <= row[5] for row in rows)


class RecordedSession:
    """A stand-in for ringtime.RingSession that gives linear_band at its folder's temperature."""

    def __init__(self, calls, temperatures):
        self.calls, self.temperatures = calls, temperatures

    def __call__(self, run_dir, vdd, nsel, name="ring_session", periods=16):
        self.temp, self.periods = self.temperatures[run_dir], periods
        return self

    def frequency(self, band, vctrl, slowest=None):
        self.calls.append((self.temp, band, vctrl, slowest))
        return linear_band(self.temp, band, vctrl)


def test_a_point_asked_twice_is_run_once_and_every_point_bounded_by_the_slowest_ring(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(drift.ringtime, "RingSession", RecordedSession(calls, {tmp_path: 27.0}))
    points = drift.RingPoints({27.0: tmp_path}, 1.2, 2)
    points(27.0, 2, 0.5)
    points(27.0, 2, 0.5)
    points(27.0, 3, 0.5)
    points(27.0, 3, 0.3)
    print(calls)
    assert [call[:3] for call in calls] == [(27.0, 2, 0.5), (27.0, 3, 0.5), (27.0, 3, 0.3)]
    assert all(call[3] == drift.SLOWEST_RING for call in calls)


def test_each_temperature_end_is_timed_in_its_own_paused_run(monkeypatch, tmp_path):
    print("-40 C and 125 C asked alternately: two paused runs, a point asked twice timed once")
    folders = {temp: tmp_path / f"temp{temp:+.0f}" for temp in drift.TEMPERATURE_ENDS}
    sessions = []

    # Start a fake paused run whose ring runs 10 % faster at 125 C than at -40 C
    def start(deck, run_dir, name):
        temp = next(temp for temp, folder in folders.items() if folder == Path(run_dir))
        curve = lambda vctrl, band: linear_band(temp, band, vctrl, drift=0.1)
        return FakeSession(curve, sessions, Path(run_dir))(deck, run_dir, name)
    for folder in folders.values():
        folder.mkdir()
    monkeypatch.setattr(ngspice, "Session", start)

    asked = [(-40.0, 2, 0.5), (125.0, 2, 0.5), (-40.0, 2, 0.5), (-40.0, 3, 0.5), (125.0, 2, 0.3)]
    with drift.RingPoints(folders, 1.2, 2) as points:
        figures = [points(*point) for point in asked]
        points.close()
    for (temp, band, vctrl), figure in zip(asked, figures):
        assert figure == pytest.approx(linear_band(temp, band, vctrl, drift=0.1), rel=2e-4)
    assert len(sessions) == 2 and all(session.closed for session in sessions)

    # Time band 2 at -40 C once, then band 3 after a 12 ns switch, timed on from the window of
    # band 2's periods to its own periods and a half
    cold = points.sessions[-40.0].windows
    assert cold[0] == pytest.approx((55e-9, 55e-9 + ringtime.level_duration(drift.SLOWEST_RING, drift.PERIODS)))
    assert cold[1][0] - cold[0][1] == pytest.approx(12e-9, abs=0.2e-9)
    assert cold[1][1] - cold[1][0] == pytest.approx(
        (drift.PERIODS + 1.5) * ringtime.SESSION_MARGIN / linear_band(-40.0, 3, 0.5, drift=0.1), rel=0.01)
    assert len(sessions[0].until) == 3
    # At 125 C band 2 at 0.3 V is faster than at 0.5 V, so the first window holds its periods
    assert len(sessions[1].until) == 2


def test_a_failed_point_kills_both_paused_runs(monkeypatch, tmp_path):
    killed = []

    class Failing(FakeSession):
        def advance(self, until, data, vectors):
            if len(self.sessions) == 2:
                raise ngspice.SimulationError("ngspice ended")
            super().advance(until, data, vectors)

        def kill(self):
            killed.append(self)
    sessions = []
    monkeypatch.setattr(ngspice, "Session",
                        lambda deck, run_dir, name: Failing(bank_curve, sessions, tmp_path)(deck, run_dir, name))
    with pytest.raises(ngspice.SimulationError):
        with drift.RingPoints({-40.0: tmp_path, 125.0: tmp_path}, 1.2, 2) as points:
            points(-40.0, 2, 0.5)
            points(125.0, 2, 0.5)
    assert len(sessions) == 2 and killed == sessions


def test_the_temperature_is_replaced_in_a_copy(tmp_path):
    for name in (".spiceinit", "cells.spice", "load.spice"):
        (tmp_path / name).write_text("* " + name)
    (tmp_path / "header.spice").write_text("* corner tt\n.temp 27\n.param vdd=1.2\n")
    folder = drift.temperature_folder(tmp_path, -40)
    assert ".temp -40\n" in (folder / "header.spice").read_text()
    assert drift.header_temperature(tmp_path) == 27
    assert drift.header_temperature(folder) == -40
    (tmp_path / "header.spice").write_text("* no temperature\n")
    with pytest.raises(ngspice.SimulationError):
        drift.temperature_folder(tmp_path, 125)
    with pytest.raises(ngspice.SimulationError):
        drift.header_temperature(tmp_path)


def test_signoff_run_without_its_files_fails(fails_without_signoff_inputs):
    fails_without_signoff_inputs(drift.main, {"SIGNOFF_VDD": "1.2"})


def test_crossing_fields_need_a_plain_corner():
    with pytest.raises(SystemExit):
        drift.main(["--at", "res=bcs"])
    assert drift.main(["--corner", "slow", "--at", "voltage=1.0"]) == 2
