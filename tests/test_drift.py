"""Band drift figures"""

import pytest

from filar import drift, ngspice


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


def test_a_point_is_bounded_by_its_neighbours_and_run_once(monkeypatch, tmp_path):
    calls = []

    def ring_frequency(run_dir, vdd, band, vctrl, nsel, slowest=None, periods=16):
        calls.append((band, vctrl, slowest))
        return linear_band(27, band, vctrl)
    monkeypatch.setattr(drift.ringtime, "ring_frequency", ring_frequency)
    points = drift.RingPoints({27.0: tmp_path}, 1.2, 2)
    points(27.0, 2, 0.5)
    points(27.0, 2, 0.5)
    points(27.0, 3, 0.5)
    points(27.0, 3, 0.3)
    print(calls)
    assert len(calls) == 3
    assert calls[0][2] == drift.SLOWEST_RING
    # Band 3 at 0.5 V is bounded by band 2 there, band 3 at 0.3 V by itself at 0.5 V
    assert calls[1][2] == pytest.approx(0.8 * linear_band(27, 2, 0.5))
    assert calls[2][2] == pytest.approx(linear_band(27, 3, 0.5))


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
