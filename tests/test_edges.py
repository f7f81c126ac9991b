"""Edge measurement cases"""

from pathlib import Path

import numpy as np
import pytest

from filar import edges
from filar.edges import WaveformError

CASES = Path(__file__).parent / "cases"
HIGH = 1.2
EDGE = 20e-12


def clock(rises, falls, stop, edge=EDGE, extra=200):
    """Return a trapezoid clock crossing HIGH/2 exactly at the given times.

    Samples are added at uneven times between the corners, so that the crossings are
    found by interpolation and not read off a sample.
    """
    corners = [(0.0, HIGH if falls[0] < rises[0] else 0.0)]
    for t in rises:
        corners += [(t - edge / 2, 0.0), (t + edge / 2, HIGH)]
    for t in falls:
        corners += [(t - edge / 2, HIGH), (t + edge / 2, 0.0)]
    corners.sort()
    corners.append((stop, corners[-1][1]))
    corner_time, corner_value = np.array(corners).T

    generator = np.random.default_rng(7)
    time = np.union1d(corner_time, generator.uniform(0.0, stop, extra * len(corners)))
    return time, np.interp(time, corner_time, corner_value)


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


# Crossings

def test_crossings_of_a_40_percent_clock():
    print("1 GHz clock, 40 % duty")
    rises = 0.1e-9 + 1e-9 * np.arange(10)
    falls = rises + 0.4e-9
    time, signal = clock(rises, falls, 10.2e-9)

    assert np.allclose(edges.crossings(time, signal, HIGH / 2, "rising"), rises, rtol=0, atol=1e-16)
    assert np.allclose(edges.crossings(time, signal, HIGH / 2, "falling"), falls, rtol=0, atol=1e-16)
    both = edges.crossings(time, signal, HIGH / 2, "both")
    assert np.allclose(both, np.sort(np.concatenate([rises, falls])), rtol=0, atol=1e-16)


def test_crossing_away_from_mid_level():
    print("quarter level on a 20 ps ramp")
    time, signal = clock([1e-9], [2e-9], 3e-9)
    rising = edges.crossings(time, signal, HIGH / 4, "rising")
    falling = edges.crossings(time, signal, HIGH / 4, "falling")
    assert rising == pytest.approx([1e-9 - 5e-12], abs=1e-16)
    assert falling == pytest.approx([2e-9 + 5e-12], abs=1e-16)


def test_crossing_rejects_an_unknown_edge():
    with pytest.raises(ValueError):
        edges.crossings([0, 1], [0, 1], 0.5, "up")


def test_crossing_rejects_unequal_lengths():
    with pytest.raises(WaveformError):
        edges.crossings([0, 1, 2], [0, 1], 0.5)


# Periods

def test_periods_of_a_1_ghz_clock():
    print("1 GHz periods")
    rises = 0.1e-9 + 1e-9 * np.arange(10)
    time, signal = clock(rises, rises + 0.5e-9, 10.2e-9)
    values = edges.periods(edges.crossings(time, signal, HIGH / 2))
    assert values.size == 9
    assert np.allclose(values, 1e-9, rtol=0, atol=1e-16)


def test_period_steps_keep_their_sign():
    print("periods alternating 990 and 1010 ps")
    rises = np.cumsum([0.1e-9] + [0.99e-9, 1.01e-9] * 4)
    time, signal = clock(rises, rises + 0.45e-9, rises[-1] + 1e-9)
    steps = edges.period_steps(edges.crossings(time, signal, HIGH / 2))
    assert steps[0] == pytest.approx(20e-12, abs=1e-16)
    assert steps[1] == pytest.approx(-20e-12, abs=1e-16)
    assert edges.largest_magnitude(steps) == pytest.approx(20e-12, abs=1e-16)


def test_periods_need_two_edges():
    with pytest.raises(WaveformError):
        edges.periods([1e-9])


# Duty cycle

def test_duty_of_a_40_percent_clock():
    print("duty of a 40 % clock")
    rises = 0.1e-9 + 1e-9 * np.arange(11)
    time, signal = clock(rises, rises + 0.4e-9, 11.2e-9)
    even, odd = edges.duty_cycles(time, signal, HIGH / 2)
    assert even.size == 5 and odd.size == 5
    assert np.allclose(even, 40.0, rtol=0, atol=1e-6)
    assert np.allclose(odd, 40.0, rtol=0, atol=1e-6)


def test_duty_starting_high():
    print("duty of a 40 % clock whose record starts high")
    rises = 0.6e-9 + 1e-9 * np.arange(6)
    falls = np.concatenate([[0.2e-9], rises + 0.4e-9])
    time, signal = clock(rises, falls, 6.4e-9)
    even, odd = edges.duty_cycles(time, signal, HIGH / 2)
    assert np.allclose(np.concatenate([even, odd]), 40.0, rtol=0, atol=1e-6)


@pytest.mark.parametrize("first, second", [(48.0, 52.0), (52.0, 48.0)])
def test_duty_of_even_and_odd_cycles(first, second):
    print(f"even cycles {first} %, odd cycles {second} %")
    rises = 0.1e-9 + 1e-9 * np.arange(13)
    high = np.where(np.arange(13) % 2 == 0, first, second) * 1e-11
    time, signal = clock(rises, rises + high, 13.2e-9)
    even, odd = edges.duty_cycles(time, signal, HIGH / 2)
    assert even.size == 6 and odd.size == 6
    assert np.allclose(even, first, rtol=0, atol=1e-6)
    assert np.allclose(odd, second, rtol=0, atol=1e-6)


def test_duty_needs_two_rising_edges():
    time, signal = clock([1e-9], [1.5e-9], 3e-9)
    with pytest.raises(WaveformError):
        edges.duty_cycles(time, signal, HIGH / 2)


# Phase error

@pytest.mark.parametrize("delay", [37e-12, -37e-12])
def test_phase_error_sign(delay):
    print(f"fb shifted by {delay * 1e12:+.0f} ps")
    ref_rises = 1e-9 + 20e-9 * np.arange(8)
    time, ref = clock(ref_rises, ref_rises + 10e-9, 170e-9)
    fb_rises = ref_rises + delay
    fb_time, fb = clock(fb_rises, fb_rises + 9e-9, 170e-9)
    common = np.union1d(time, fb_time)
    ref = np.interp(common, time, ref)
    fb = np.interp(common, fb_time, fb)
    time = common

    errors = edges.phase_errors(edges.crossings(time, ref, HIGH / 2),
                                edges.crossings(time, fb, HIGH / 2))
    assert errors.size == 8
    assert np.allclose(errors, delay, rtol=0, atol=1e-15)


def test_phase_error_takes_the_nearest_edge():
    print("fb edges 3 ns late, then 12 ns late")
    ref = 20e-9 * np.arange(1, 6)
    assert np.allclose(edges.phase_errors(ref, ref + 3e-9), 3e-9, rtol=0, atol=1e-18)
    errors = edges.phase_errors(ref, ref + 12e-9)
    assert errors[0] == pytest.approx(12e-9, abs=1e-18)
    assert np.allclose(errors[1:], -8e-9, rtol=0, atol=1e-18)


def test_phase_error_needs_both_clocks():
    with pytest.raises(WaveformError):
        edges.phase_errors([1e-9, 2e-9], [])


def test_lock_error_over_the_last_cycles():
    print("lock error over the last 4 of 8 cycles")
    ref = 20e-9 * np.arange(1, 9)
    error = np.array([900, -300, 100, -40, 7, -9, 3, 1]) * 1e-12
    assert edges.lock_error(ref, ref + error, 4) == pytest.approx(9e-12, abs=1e-18)
    assert edges.lock_error(ref, ref + error, 5) == pytest.approx(40e-12, abs=1e-18)
    with pytest.raises(WaveformError):
        edges.lock_error(ref, ref + error, 9)


# Worst values

@pytest.mark.parametrize("values", [[3.0, -7.0, 5.0], [5.0, -7.0, 3.0], [-7.0, 5.0, 3.0]])
def test_largest_magnitude_in_any_order(values):
    assert edges.largest_magnitude(values) == 7.0


@pytest.mark.parametrize("values", [[48.6, 51.2, 50.1], [50.1, 51.2, 48.6]])
def test_farthest_in_any_order(values):
    assert edges.farthest(values, 50.0) == pytest.approx(48.6)


@pytest.mark.parametrize("values", [[49.0, 51.0], [51.0, 49.0]])
def test_farthest_tie_in_any_order(values):
    assert edges.farthest(values, 50.0) == 51.0


def test_worst_of_nothing():
    with pytest.raises(WaveformError):
        edges.largest_magnitude([])
    with pytest.raises(WaveformError):
        edges.farthest([], 50.0)


# Waveform files

def test_read_a_good_file():
    waves = edges.read_wrdata(CASES / "wrdata_good.txt")
    assert list(waves) == ["time", "v(ref_in)", "v(fb)"]
    assert waves["time"].size == 5
    assert edges.crossings(waves["time"], waves["v(ref_in)"], 0.6) == pytest.approx([15e-12])
    assert edges.crossings(waves["time"], waves["v(fb)"], 0.6, "falling") == pytest.approx([20e-12])


def test_read_what_was_written(tmp_path):
    print("round trip of a 40 % clock")
    rises = 0.1e-9 + 1e-9 * np.arange(5)
    time, signal = clock(rises, rises + 0.4e-9, 5.2e-9, extra=5)
    path = tmp_path / "clock.txt"
    write_wrdata(path, {"time": time, "v(clk)": signal})
    waves = edges.read_wrdata(path)
    even, odd = edges.duty_cycles(waves["time"], waves["v(clk)"], HIGH / 2)
    assert np.allclose(np.concatenate([even, odd]), 40.0, rtol=0, atol=1e-4)


@pytest.mark.parametrize("name, message", [
    ("wrdata_missing.txt", "no such"),
    ("wrdata_empty.txt", "empty"),
    ("wrdata_garbled.txt", ":4: not a number"),
    ("wrdata_short_column.txt", ":4: 2 fields"),
    ("wrdata_time_backwards.txt", ":4: time goes back"),
    ("wrdata_no_header.txt", "must start with time"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(WaveformError, match=message):
        edges.read_wrdata(CASES / name)


def test_header_without_data_fails(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time v(ref_in)\n")
    with pytest.raises(WaveformError, match="no data"):
        edges.read_wrdata(path)
