"""Ring range figures"""

import re

import pytest

from filar import ngspice, ring, ringtime


def test_range_figures_from_the_window_ends():
    fastest = [690, 615, 554, 503]
    slowest = [512, 455, 410, 372]
    f_low, f_high, overlap = ring.range_figures(fastest, slowest)
    assert (f_low, f_high) == (372, 690)
    # Overlaps: 615 - 512 = 103, 554 - 455 = 99, 503 - 410 = 93
    assert overlap == 93


def test_least_overlap_is_found_wherever_it_lies():
    print("the narrowest overlap first, then last")
    assert ring.range_figures([700, 520, 470], [510, 450, 400])[2] == 10
    assert ring.range_figures([700, 620, 452], [510, 450, 400])[2] == 2


def test_bands_that_do_not_meet_give_a_negative_overlap():
    assert ring.range_figures([700, 480], [600, 400])[2] == -120


def test_too_few_bands_fail():
    with pytest.raises(ValueError):
        ring.range_figures([700], [600])
    with pytest.raises(ValueError):
        ring.range_figures([700, 600], [600])


def test_signoff_run_without_its_files_fails(fails_without_signoff_inputs):
    fails_without_signoff_inputs(ring.main, {"SIGNOFF_VDD": "1.2"})


def edges(first, second, last):
    return {"t_first": first, "t_second": second, "t_last": last}


def test_periods_are_counted_from_the_first_period():
    periods, span = ringtime.timed_periods(edges(40e-9, 42e-9, 72.02e-9), 73e-9, "here")
    assert periods == 16
    assert span == pytest.approx(32.02e-9)


def test_a_slow_ring_gives_few_periods_not_many():
    print("a 4 ns ring in a run that stops at 73 ns")
    periods, _ = ringtime.timed_periods(edges(40e-9, 44e-9, 72e-9), 73e-9, "here")
    assert periods == 8


def test_a_ring_that_stops_fails_plainly():
    with pytest.raises(ngspice.SimulationError, match="stopped"):
        ringtime.timed_periods(edges(40e-9, 42e-9, 50e-9), 110e-9, "at band 7")


def test_edges_out_of_order_or_missing_fail():
    with pytest.raises(ngspice.SimulationError, match="order"):
        ringtime.timed_periods(edges(42e-9, 40e-9, 72e-9), 73e-9, "here")
    with pytest.raises(ngspice.SimulationError, match="t_last"):
        ringtime.timed_periods({"t_first": 40e-9, "t_second": 42e-9}, 73e-9, "here")


def fake_ring(period, runs, tmp_path):
    """Return a stand-in for ngspice.run: a ring of this period from 40 ns to each run's stop."""
    def run(deck, run_dir, name="deck"):
        stop = float(re.search(r"^\.tran \S+ (\S+)", deck, re.M).group(1))
        runs.append(stop)
        first = 40e-9 + period / 4
        last = first + period * ((stop - first) // period)
        log = f"t_first = {first:e}\nt_second = {first + period:e}\nt_last = {last:e}\n"
        (tmp_path / f"{name}.log").write_text(log)
        return log
    return run


def test_a_ring_too_slow_for_the_stop_time_is_run_again_longer(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(ngspice, "run", fake_ring(5e-9, runs, tmp_path))
    frequency = ringtime.ring_frequency(tmp_path, 1.2, 7, 0.8, 2)
    print(f"stop times {runs}")
    assert len(runs) == 2
    assert runs[1] > runs[0]
    assert frequency == pytest.approx(200e6)


def test_a_fast_ring_takes_one_run(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(ngspice, "run", fake_ring(1e-9, runs, tmp_path))
    assert ringtime.ring_frequency(tmp_path, 1.2, 0, 0.3, 2) == pytest.approx(1e9)
    assert runs == [ringtime.RING_STOP]


def test_a_ring_with_no_edge_after_settling_fails_plainly(monkeypatch, tmp_path):
    def run(deck, run_dir, name="deck"):
        (tmp_path / f"{name}.log").write_text("Error: measure  t_first  when(WHEN) : out of interval\n")
        raise ngspice.SimulationError("ngspice reported an error")
    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(ngspice.SimulationError, match="the ring stopped"):
        ringtime.ring_frequency(tmp_path, 1.2, 7, 0.8, 2)


def linear_band(temp, band, vctrl, drift=0.0):
    """A ring that falls 300 MHz/V from 700 MHz at 0.3 V, 9 % slower in each higher band."""
    scale = (1 + drift * (temp - 27) / 165) * 0.91 ** band
    return (700e6 - 300e6 * (vctrl - 0.3)) * scale


def test_lock_estimate_on_a_line_and_beyond_it():
    assert ring.lock_estimate(0.5, 640e6, 0.3, 700e6, 670e6) == pytest.approx(0.4)
    print("a target past the edge lies beyond the window")
    assert ring.lock_estimate(0.5, 640e6, 0.3, 700e6, 730e6) == pytest.approx(0.2)
    with pytest.raises(ngspice.SimulationError):
        ring.lock_estimate(0.5, 640e6, 0.3, 640e6, 650e6)


def test_a_ring_without_drift_keeps_every_band_inside_the_window():
    holds = {-40.0: 0.5, 125.0: 0.5}
    rows = ring.drift_margins(linear_band, holds, (0.3, 0.8))
    assert len(rows) == 6
    for ndiv, start, end, band, lock, margin in rows:
        assert linear_band(end, band, lock) == pytest.approx(ndiv * 50e6)
        assert margin > 0
    # Divide by 11: band 1 runs 582 MHz at hold and band 2 530 MHz, and 530 is nearer 550
    assert {row[3] for row in rows if row[0] == 11} == {2}


def test_drift_moves_the_lock_voltage_the_right_way():
    holds = {-40.0: 0.5, 125.0: 0.5}
    fixed = {row[:2]: row[4] for row in ring.drift_margins(linear_band, holds, (0.3, 0.8))}
    rows = ring.drift_margins(lambda t, b, v: linear_band(t, b, v, drift=0.1), holds, (0.3, 0.8))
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
    rows = ring.drift_margins(lambda t, b, v: linear_band(t, b, v, drift=0.6), holds, (0.3, 0.8))
    print("least margin", min(row[5] for row in rows))
    assert min(row[5] for row in rows) < 0


def test_the_temperature_is_replaced_in_a_copy(tmp_path):
    for name in (".spiceinit", "cells.spice", "load.spice"):
        (tmp_path / name).write_text("* " + name)
    (tmp_path / "header.spice").write_text("* corner tt\n.temp 27\n.param vdd=1.2\n")
    folder = ring.temperature_folder(tmp_path, -40)
    assert ".temp -40\n" in (folder / "header.spice").read_text()
    assert ring.header_temperature(tmp_path) == 27
    assert ring.header_temperature(folder) == -40
    (tmp_path / "header.spice").write_text("* no temperature\n")
    with pytest.raises(ngspice.SimulationError):
        ring.temperature_folder(tmp_path, 125)


def test_crossing_fields_need_a_plain_corner():
    print("--at outside a plain run, then a garbled field")
    with pytest.raises(SystemExit):
        ring.main(["--at", "res=bcs"])
    with pytest.raises(SystemExit):
        ring.main(["--corner", "slow", "--at", "res"])


def test_crossing_with_an_unknown_field_fails_before_any_run():
    assert ring.main(["--corner", "slow", "--at", "voltage=1.0"]) == 2
