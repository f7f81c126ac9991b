"""Ring range figures"""

import re

import numpy as np
import pytest

from filar import edges, ngspice, ring, ringtime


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


def steady(period, start=40e-9, count=17):
    return [start + period * index for index in range(count)]


def test_a_settled_ring_is_timed_over_whole_periods():
    print("17 edges of a 2 ns ring give 16 periods, 15 give 14")
    frequency, _ = ringtime.timed_level(steady(2e-9), 40e-9, 73e-9, 16, "here")
    assert frequency == pytest.approx(500e6)
    frequency, _ = ringtime.timed_level(steady(2e-9, count=15), 40e-9, 69e-9, 14, "here")
    assert frequency == pytest.approx(500e6)


def test_edges_outside_the_window_are_not_counted():
    rises = steady(1e-9, start=20e-9, count=20) + steady(2e-9, start=40e-9)
    frequency, _ = ringtime.timed_level(sorted(set(rises)), 40e-9, 73e-9, 16, "here")
    assert frequency == pytest.approx(500e6)


def test_a_ring_still_settling_fails_its_halves():
    print("each period 0.02 % longer than the one before: the halves differ by 0.16 %")
    rises = [40e-9]
    for index in range(16):
        rises.append(rises[-1] + 2e-9 * 1.0002 ** index)
    with pytest.raises(ngspice.SimulationError, match="not settled"):
        ringtime.timed_level(rises, 40e-9, 73e-9, 16, "here")

    print("the same drift in the other direction")
    with pytest.raises(ngspice.SimulationError, match="not settled"):
        ringtime.timed_level([rises[0] + rises[-1] - time for time in reversed(rises)], 40e-9, 73e-9, 16,
                             "here")


def test_a_settled_ring_with_a_little_timing_noise_passes():
    rises = [time + (1e-13 if index % 2 else -1e-13) for index, time in enumerate(steady(2e-9))]
    frequency, _ = ringtime.timed_level(rises, 39e-9, 73e-9, 16, "here")
    assert frequency == pytest.approx(500e6, rel=1e-4)


def test_a_slow_ring_asks_for_a_longer_window_with_its_period():
    print("a 4 ns ring in a 33 ns window")
    frequency, first = ringtime.timed_level(steady(4e-9, count=9), 40e-9, 73e-9, 16, "here")
    assert frequency is None
    assert first == pytest.approx(4e-9)


def test_a_ring_that_stops_fails_plainly():
    with pytest.raises(ngspice.SimulationError, match="stopped"):
        ringtime.timed_level(steady(2e-9, count=6), 40e-9, 110e-9, 16, "at band 7")
    with pytest.raises(ngspice.SimulationError, match="stopped"):
        ringtime.timed_level([41e-9], 40e-9, 110e-9, 16, "at band 7")


def test_the_level_schedule_and_the_control_steps():
    steps, windows, stop = ringtime.level_schedule([20e-9, 30e-9])
    assert steps == [0.0, pytest.approx(75e-9)]
    assert windows[0] == (pytest.approx(55e-9), pytest.approx(75e-9))
    assert windows[1] == (pytest.approx(115e-9), pytest.approx(145e-9))
    assert stop == pytest.approx(145e-9)
    source = ringtime.control_steps([0.3, 0.8], steps)
    assert source == "pwl(0 0.300000 7.500000e-08 0.300000 7.505000e-08 0.800000)"


def fake_ring(curve, runs, tmp_path, settled=30e-9):
    """Return a stand-in for ngspice.run: a ring whose frequency follows vctrl, written as a wave.

    curve(vctrl) gives the frequency. The ring starts at 5 ns 20 % fast and settles by settled.
    """
    def run(deck, run_dir, name="deck"):
        stop = float(re.search(r"^\.tran \S+ (\S+)", deck, re.M).group(1))
        source = re.search(r"^vctrl vctrl 0 (.*)$", deck, re.M).group(1)
        wave = re.search(r"^wrdata (\S+) v\(clk1x\)$", deck, re.M).group(1)
        runs.append((stop, source))
        time = np.arange(0, stop, 10e-12)
        if source.startswith("pwl("):
            values = [float(field) for field in source[4:-1].split()]
            vctrl = np.interp(time, values[0::2], values[1::2])
        else:
            vctrl = np.full_like(time, float(source))
        frequency = curve(vctrl) * (1 + 0.2 * np.clip((settled - time) / (settled - 5e-9), 0, 1))
        frequency[time < 5e-9] = 0
        phase = np.cumsum(frequency) * 10e-12 + 0.123
        clock = 0.6 - 0.6 * np.cos(2 * np.pi * phase)
        rows = "\n".join(f"{t:.6e} {v:.6f}" for t, v in zip(time, clock))
        (tmp_path / wave).write_text(f"time v(clk1x)\n{rows}\n")
        return ""
    return run


def falling_curve(vctrl):
    """900 MHz at 0.3 V falling 600 MHz/V"""
    return 900e6 - 600e6 * (np.asarray(vctrl) - 0.3)


def test_one_run_times_both_ends_of_the_window(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(ngspice, "run", fake_ring(falling_curve, runs, tmp_path))
    at_low, at_high = ringtime.ring_curve(tmp_path, 1.2, 0, [0.3, 0.8], 2, bounds=[800e6, 500e6],
                                          periods=8)
    print(f"{at_low / 1e6:.2f} and {at_high / 1e6:.2f} MHz in runs {runs}")
    assert len(runs) == 1
    assert at_low == pytest.approx(900e6, rel=1e-4)
    assert at_high == pytest.approx(600e6, rel=1e-4)


def test_a_level_too_slow_for_its_bound_is_run_again_longer(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(ngspice, "run", fake_ring(falling_curve, runs, tmp_path))
    at_low, at_high = ringtime.ring_curve(tmp_path, 1.2, 0, [0.3, 0.8], 2, bounds=[800e6, 900e6],
                                          periods=8)
    print(f"stop times {[stop for stop, _ in runs]}")
    assert len(runs) == 2
    assert runs[1][0] > runs[0][0]
    assert at_high == pytest.approx(600e6, rel=1e-4)


def test_a_start_too_short_for_the_ring_fails_its_halves(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(ngspice, "run", fake_ring(falling_curve, runs, tmp_path))
    monkeypatch.setattr(ringtime, "RING_START", 10e-9)
    monkeypatch.setattr(ringtime, "RERUNS", 0)
    with pytest.raises(ngspice.SimulationError, match="not settled"):
        ringtime.ring_curve(tmp_path, 1.2, 0, [0.3, 0.8], 2, bounds=[800e6, 500e6], periods=8)


def test_one_level_keeps_the_old_call_form(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(ngspice, "run", fake_ring(falling_curve, runs, tmp_path))
    assert ringtime.ring_frequency(tmp_path, 1.2, 0, 0.5, 2, slowest=700e6) == pytest.approx(780e6, rel=1e-4)
    assert runs[0][1] == "0.5"


def test_a_garbled_or_missing_wave_fails(monkeypatch, tmp_path):
    def garbled(deck, run_dir, name="deck"):
        (tmp_path / f"{name}.dat").write_text("time v(clk1x)\n0 0.1\n1e-11 high\n")
        return ""
    monkeypatch.setattr(ngspice, "run", garbled)
    with pytest.raises(edges.WaveformError, match="not a number"):
        ringtime.ring_frequency(tmp_path, 1.2, 0, 0.5, 2)
    monkeypatch.setattr(ngspice, "run", lambda deck, run_dir, name="deck": "")
    with pytest.raises(edges.WaveformError, match="no such"):
        ringtime.ring_frequency(tmp_path, 1.2, 1, 0.5, 2)


def test_a_ring_with_no_edge_in_its_window_fails_plainly(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(ngspice, "run", fake_ring(lambda vctrl: 0 * vctrl, runs, tmp_path))
    with pytest.raises(ngspice.SimulationError, match="the ring stopped"):
        ringtime.ring_frequency(tmp_path, 1.2, 7, 0.8, 2)


def test_crossing_fields_need_a_plain_corner():
    print("--at outside a plain run, then a garbled field")
    with pytest.raises(SystemExit):
        ring.main(["--at", "res=bcs"])
    with pytest.raises(SystemExit):
        ring.main(["--corner", "slow", "--at", "res"])


def test_crossing_with_an_unknown_field_fails_before_any_run():
    assert ring.main(["--corner", "slow", "--at", "voltage=1.0"]) == 2


def test_a_level_still_settling_is_run_again_with_a_longer_lead_in(monkeypatch, tmp_path):
    print("a ring that settles only by 80 ns: the 55 ns start fails its halves, 95 ns passes")
    runs = []
    monkeypatch.setattr(ngspice, "run", fake_ring(falling_curve, runs, tmp_path, settled=80e-9))
    frequency = ringtime.ring_frequency(tmp_path, 1.2, 0, 0.3, 2, slowest=800e6, periods=8)
    assert frequency == pytest.approx(900e6, rel=2e-4)
    assert len(runs) == 2
    assert runs[1][0] == pytest.approx(runs[0][0] + ringtime.SETTLE_EXTENSION)


def test_a_level_that_never_settles_fails_after_its_reruns(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(ngspice, "run", fake_ring(falling_curve, runs, tmp_path, settled=400e-9))
    with pytest.raises(ngspice.SimulationError, match="not settled"):
        ringtime.ring_frequency(tmp_path, 1.2, 0, 0.3, 2, slowest=800e6, periods=8)
    assert len(runs) == ringtime.RERUNS + 1
