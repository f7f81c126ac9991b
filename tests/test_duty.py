"""Duty bench: cycle duty, period step, trim search replay, threshold search"""

import re

import numpy as np
import pytest

from filar import duty, edges

SUPPLY = 1.2
PERIOD = 1e-9
EDGE = 40e-12


def clock(highs, lows, start=0.2e-9):
    """Return a trapezoid clock with the given high and low times, crossing mid-supply exactly.

    Extra samples at uneven times make the crossings come from interpolation.
    """
    corners = [(0.0, 0.0)]
    time = start
    for high, low in zip(highs, lows):
        corners += [(time - EDGE / 2, 0.0), (time + EDGE / 2, SUPPLY)]
        time += high
        corners += [(time - EDGE / 2, SUPPLY), (time + EDGE / 2, 0.0)]
        time += low
    corners += [(time - EDGE / 2, 0.0), (time + EDGE / 2, SUPPLY), (time + 0.3e-9, SUPPLY)]
    corner_time, corner_value = np.array(corners).T
    generator = np.random.default_rng(3)
    samples = np.union1d(corner_time, generator.uniform(0.0, corner_time[-1], 40 * len(corners)))
    return samples, np.interp(samples, corner_time, corner_value)


def split_clock(even_pct, odd_pct, cycles, period_even=PERIOD, period_odd=PERIOD):
    highs, lows = [], []
    for index in range(cycles):
        period = period_even if index % 2 == 0 else period_odd
        high = period * (even_pct if index % 2 == 0 else odd_pct) / 100
        highs.append(high)
        lows.append(period - high)
    return clock(highs, lows)


# Cycle duty

def test_segment_duty_keeps_even_and_odd_cycles_apart():
    print("even cycles 52 %, odd 47 %")
    time, signal = split_clock(52.0, 47.0, 12)
    even, odd, average = duty.segment_duty(time, signal, SUPPLY, 0.0, time[-1])
    assert even == pytest.approx(52.0, abs=1e-6)
    assert odd == pytest.approx(47.0, abs=1e-6)
    # Symmetric edges put the mean level exactly at the crossing duty
    assert average == pytest.approx(49.5, abs=1e-3)


def test_segment_duty_of_an_inverted_clock_reads_the_complement():
    time, signal = split_clock(52.0, 47.0, 12)
    even, odd, average = duty.segment_duty(time, SUPPLY - signal, SUPPLY, 0.0, time[-1])
    # Inverted cycles run from one falling edge to the next: 0.48 ns high in 0.95 ns, 0.53 in 1.05
    assert sorted([even, odd]) == pytest.approx([100 * 0.53 / 1.05, 100 * 0.48 / 0.95], abs=1e-6)
    assert average == pytest.approx(50.5, abs=1e-3)


def test_segment_duty_uses_only_its_window():
    print("40 % for six cycles, then 60 %")
    highs = [0.4e-9] * 6 + [0.6e-9] * 6
    time, signal = clock(highs, [PERIOD - high for high in highs])
    late = duty.segment_duty(time, signal, SUPPLY, 6.3e-9, time[-1])
    assert late == pytest.approx((60.0, 60.0, 60.0), abs=1e-3)
    early = duty.segment_duty(time, signal, SUPPLY, 0.0, 6.1e-9)
    assert early == pytest.approx((40.0, 40.0, 40.0), abs=1e-3)


def test_segment_duty_labels_cycles_from_its_origin():
    print("a window that starts on an odd cycle keeps the record's labels")
    time, signal = split_clock(52.0, 47.0, 12)
    origin = 0.2e-9
    even, odd, _ = duty.segment_duty(time, signal, SUPPLY, 1.1e-9, time[-1], origin=origin)
    assert (even, odd) == pytest.approx((52.0, 47.0), abs=1e-6)
    even, odd, _ = duty.segment_duty(time, signal, SUPPLY, 1.1e-9, time[-1])
    assert (even, odd) == pytest.approx((47.0, 52.0), abs=1e-6)


def test_segment_duty_fails_without_whole_cycles():
    time, signal = split_clock(50.0, 50.0, 12)
    with pytest.raises(duty.DutyError):
        duty.segment_duty(time, signal, SUPPLY, 1.1e-9, 2.0e-9)
    with pytest.raises(duty.DutyError):
        duty.segment_duty(time, np.zeros_like(time), SUPPLY, 0.0, time[-1])


def test_average_level_fails_outside_the_record():
    time, signal = split_clock(50.0, 50.0, 4)
    with pytest.raises(duty.DutyError):
        duty.average_level(time, signal, 0.0, time[-1] + 1e-9)


# Output figures

def test_output_figures_of_a_split_clock():
    print("periods of 1.02 and 0.98 ns alternate, duty 51 % and 49 %")
    time, signal = split_clock(51.0, 49.0, 20, period_even=1.02e-9, period_odd=0.98e-9)
    even, odd, step, frequency = duty.output_figures(time, signal, SUPPLY, 0.0)
    assert even == pytest.approx(51.0, abs=1e-6)
    assert odd == pytest.approx(49.0, abs=1e-6)
    assert step == pytest.approx(40e-12, abs=1e-15)
    assert frequency == pytest.approx(1e9, rel=1e-3)


def test_output_figures_see_a_period_step_in_the_falling_edges_alone():
    print("rising edges every 1 ns, high for 0.52 and 0.48 ns in turn")
    time, signal = split_clock(52.0, 48.0, 20)
    _, _, step, _ = duty.output_figures(time, signal, SUPPLY, 0.0)
    # Falling edges 0.96 and 1.04 ns apart in turn
    assert step == pytest.approx(80e-12, abs=1e-15)


def test_output_figures_pick_the_cycle_farthest_from_half_in_either_order():
    for first, second in ((50.5, 52.5), (52.5, 50.5)):
        print(f"even cycles alternate {first} % and {second} %")
        highs, lows = [], []
        for index in range(16):
            value = {0: first, 2: second}.get(index % 4, 49.0)
            highs.append(PERIOD * value / 100)
            lows.append(PERIOD - highs[-1])
        time, signal = clock(highs, lows)
        even, odd, _, _ = duty.output_figures(time, signal, SUPPLY, 0.0)
        assert even == pytest.approx(52.5, abs=1e-6)
        assert odd == pytest.approx(49.0, abs=1e-6)


def test_output_frequency_takes_whole_pairs_of_periods():
    print("periods of 1.1 and 0.9 ns alternate; a window from an odd edge holds an odd count of them")
    time, signal = split_clock(50.0, 50.0, 21, period_even=1.1e-9, period_odd=0.9e-9)
    for start in (0.0, 0.5e-9, 1.5e-9):
        assert duty.output_figures(time, signal, SUPPLY, start)[3] == pytest.approx(1e9, rel=1e-4)


def test_cycle_start_keeps_the_labels_of_its_origin():
    time, signal = split_clock(52.0, 47.0, 20)
    origin = 0.2e-9
    for after, first in ((3.0e-9, 4.2e-9), (4.0e-9, 4.2e-9), (4.3e-9, 6.2e-9)):
        print(f"counting from after {after * 1e9:.1f} ns starts at the even edge {first * 1e9:.1f} ns")
        start = duty.cycle_start(time, signal, SUPPLY, origin, after)
        assert first - 1e-9 < start < first
        even, odd, _, _ = duty.output_figures(time, signal, SUPPLY, start)
        assert (even, odd) == pytest.approx((52.0, 47.0), abs=1e-6)


def test_cycle_start_fails_past_the_record():
    time, signal = split_clock(52.0, 47.0, 6)
    with pytest.raises(duty.DutyError):
        duty.cycle_start(time, signal, SUPPLY, 0.2e-9, time[-1])


def test_output_figures_fail_on_a_flat_output():
    time = np.linspace(0.0, 20e-9, 2001)
    with pytest.raises(edges.WaveformError):
        duty.output_figures(time, np.full_like(time, SUPPLY), SUPPLY, 0.0)


# Search replay

def line(start, step):
    return [start + step * code for code in range(duty.CODES)]


def test_search_ends_on_the_highest_code_below_threshold():
    # 47.0 % at code 0 rising 0.7 % a code: code 4 gives 49.8 %, code 5 50.5 %
    code, tried = duty.search(line(47.0, 0.7), 50.45)
    assert (code, tried) == (4, [8, 4, 6, 5])
    # A threshold just above code 5's duty keeps it
    assert duty.search(line(47.0, 0.7), 50.55)[0] == 5


def test_search_follows_a_falling_start():
    # 53 % at code 0: only code 0 lies below
    assert duty.search(line(53.0, 0.7)[:1] + line(50.6, 0.7)[1:], 50.45) == (0, [8, 4, 2, 1])


def test_search_at_the_ends_of_the_range():
    print("every code below threshold, then every code above")
    assert duty.search(line(40.0, 0.6), 50.45)[0] == 15
    assert duty.search(line(51.0, 0.6), 50.45)[0] == 0


def test_search_fails_on_a_short_table():
    with pytest.raises(duty.DutyError):
        duty.search(line(47.0, 0.7)[:15], 50.45)


def test_trim_figures_find_the_largest_step_wherever_it_lies():
    small_first = [47.0 + 0.6 * code for code in range(8)] + [52.0 + 0.6 * code for code in range(8)]
    largest, room_up, room_down = duty.trim_figures(small_first, 5)
    assert largest == pytest.approx(52.0 - 47.0 - 0.6 * 7)
    assert room_up == pytest.approx(small_first[15] - small_first[5])
    assert room_down == pytest.approx(small_first[5] - 47.0)

    big_first = [47.0, 48.5] + [48.5 + 0.6 * code for code in range(1, 15)]
    assert duty.trim_figures(big_first, 5)[0] == pytest.approx(1.5)


def test_trim_figures_see_a_falling_step():
    table = line(47.0, 0.7)
    table[9] = table[8] - 0.9
    assert duty.trim_figures(table, 8)[0] == pytest.approx(table[10] - table[9])


# Threshold search

class comparator:
    """comp_out is 1 above a threshold of average duty; the clock's average runs above its set duty."""

    def __init__(self, threshold_pct, skew_pct):
        self.threshold, self.skew = threshold_pct, skew_pct
        self.asked = []

    def __call__(self, set_duty):
        self.asked.append(set_duty)
        average = 100 * set_duty + self.skew
        return average, int(average > self.threshold)


def test_threshold_search_lands_within_its_resolution():
    for threshold, skew in ((50.43, 0.12), (50.05, -0.3), (50.95, 0.0)):
        print(f"threshold {threshold} %, clock skew {skew} %")
        found = duty.bisect_threshold(comparator(threshold, skew), 0.496, 0.512, 5)
        assert found == pytest.approx(threshold, abs=1.6 / 32)


def test_nearest_shift_takes_the_closest_set_duty():
    print("shifts read at 50 %, 52.4 % and 52.8 % of set duty")
    shifts = {0.5: -2.65, 0.524: -2.40, 0.528: -2.43}
    assert duty.nearest_shift(shifts, 0.525) == pytest.approx(-2.40)
    assert duty.nearest_shift(shifts, 0.527) == pytest.approx(-2.43)
    assert duty.nearest_shift(shifts, 0.51) == pytest.approx(-2.65)
    # The same readings given in the other order pick alike
    assert duty.nearest_shift(dict(reversed(list(shifts.items()))), 0.525) == pytest.approx(-2.40)
    assert duty.nearest_shift(dict(reversed(list(shifts.items()))), 0.527) == pytest.approx(-2.43)


class detector_runs:
    """Stands in for the detector's runs: the clock buffer's shift of the average changes with
    the set duty, and comp_out reads 1 above the threshold."""

    def __init__(self, threshold, flat=False):
        self.threshold, self.flat, self.runs = threshold, flat, []

    @staticmethod
    def shift(set_duty):
        return -2.65 + 8.5 * (set_duty - 0.5)

    def run(self, deck, run_dir, name="deck"):
        high, period = (float(value) for value in re.search(r"pulse\(\S+ \S+ \S+ \S+ \S+ (\S+) (\S+)\)", deck).groups())
        preset = float(re.search(r"v\(xdcd\.avg\)=(\S+)", deck).group(1)) / SUPPLY
        stop = float(re.search(r"^\.tran \S+ (\S+)", deck, re.M).group(1))
        set_duty = (high + duty.EDGE) / period
        self.runs.append((name, set_duty, preset, stop))

    def read(self, path):
        name, set_duty, preset, stop = self.runs[-1]
        average = 100 * set_duty + self.shift(set_duty)
        cycles = int(stop / PERIOD) + 2
        if self.flat:
            time = np.linspace(0.0, stop + 2e-9, 50)
            signal = np.zeros_like(time)
        else:
            time, signal = clock([PERIOD * average / 100] * cycles, [PERIOD * (1 - average / 100)] * cycles)
        comp = np.full_like(time, SUPPLY if average > self.threshold else 0.0)
        return {"time": time, "v(clk_out)": signal, "v(comp_out)": comp}


def test_detector_threshold_presets_the_filters_from_the_nearest_shift(monkeypatch, tmp_path):
    print("threshold 50.55 %, the buffer's shift 0.26 % smaller at 53 % than at 50 %")
    runs = detector_runs(50.55)
    monkeypatch.setattr(duty.ngspice, "run", runs.run)
    monkeypatch.setattr(duty.edges, "read_wrdata", runs.read)
    found = duty.detector_threshold(tmp_path, SUPPLY, SUPPLY, 1 / PERIOD)
    assert found == pytest.approx(50.55, abs=1.6 / 32)
    calibrations = [run for run in runs.runs if "calibration" in run[0]]
    searches = [run for run in runs.runs if "calibration" not in run[0]]
    assert len(calibrations) == 2 and len(searches) == duty.THRESHOLD_STEPS
    assert all(stop == pytest.approx(duty.DECISION) for _, _, _, stop in searches)
    # The first search run sits at the second calibration's set duty and starts settled
    assert searches[0][1] == pytest.approx(calibrations[1][1])
    for _, set_duty, preset, _ in searches:
        average = set_duty + runs.shift(set_duty) / 100
        assert abs(preset - average) < 4e-4
    # The shift read at 50 % alone would have missed the first run's average by 0.2 %
    first = searches[0][1]
    assert abs(runs.shift(first) - runs.shift(0.5)) > 0.2


def test_detector_threshold_fails_on_a_flat_clock(monkeypatch, tmp_path):
    runs = detector_runs(50.55, flat=True)
    monkeypatch.setattr(duty.ngspice, "run", runs.run)
    monkeypatch.setattr(duty.edges, "read_wrdata", runs.read)
    with pytest.raises(duty.DutyError, match="too few clock cycles"):
        duty.detector_threshold(tmp_path, SUPPLY, SUPPLY, 1 / PERIOD)


def test_nearest_shift_fails_without_a_calibration():
    with pytest.raises(duty.DutyError):
        duty.nearest_shift({}, 0.52)


def test_threshold_search_fails_outside_the_bracket():
    with pytest.raises(duty.DutyError):
        duty.bisect_threshold(comparator(52.5, 0.0), 0.496, 0.512, 5)
    with pytest.raises(duty.DutyError):
        duty.bisect_threshold(comparator(49.0, 0.0), 0.496, 0.512, 5)


# Stimulus

def test_trim_sources_follow_the_code():
    text = duty.trim_sources(1.2, [(0.0, 0), (10e-9, 5)])
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert "1.005000e-08 1.2" in lines["vtrim0"]
    assert lines["vtrim1"].endswith("pwl(0 0)")
    assert "1.005000e-08 1.2" in lines["vtrim2"]
    assert lines["vtrim3"].endswith("pwl(0 0)")


def test_control_source_steps_between_levels():
    text = duty.control_source([(0.0, 0.3), (50e-9, 0.5)])
    assert text == "vctrl vctrl 0 pwl(0 0.3000 5.000000e-08 0.3000 5.005000e-08 0.5000)"


# Ring staircase

def square(frequencies, hold, step=2e-12):
    """Return a square wave whose frequency changes every hold, with its phase kept."""
    time = np.arange(0.0, hold * len(frequencies), step)
    rate = np.array(frequencies)[np.minimum((time // hold).astype(int), len(frequencies) - 1)]
    phase = np.cumsum(rate) * step
    return time, np.where(np.sin(2 * np.pi * phase + 0.4) > 0, SUPPLY, 0.0)


def test_level_frequencies_time_each_window_alone():
    print("levels at 550, 300 and 700 MHz, each timed apart")
    time, signal = square([550e6, 300e6, 700e6], 12e-9)
    windows = [(3e-9, 12e-9), (15e-9, 24e-9), (27e-9, 36e-9)]
    found = duty.level_frequencies(time, signal, SUPPLY / 2, windows)
    assert found == pytest.approx([550e6, 300e6, 700e6], rel=2e-3)


def test_level_frequencies_time_a_slow_level_over_one_period():
    print("a 230 MHz level gives two rising edges in 9 ns")
    time, signal = square([230e6], 12e-9)
    assert duty.level_frequencies(time, signal, SUPPLY / 2, [(3e-9, 12e-9)]) == pytest.approx([230e6], rel=2e-3)


def test_level_frequencies_fail_on_a_stopped_ring():
    time, signal = square([550e6], 12e-9)
    signal[time > 5e-9] = 0.0
    with pytest.raises(duty.DutyError, match="stopped"):
        duty.level_frequencies(time, signal, SUPPLY / 2, [(3e-9, 12e-9)])


def test_crossing_voltage_reads_a_straight_curve_exactly():
    controls = np.linspace(0.3, 0.8, 6)
    frequencies = 700e6 - 300e6 * (controls - 0.3)
    assert duty.crossing_voltage(controls, frequencies, 550e6) == pytest.approx(0.8, abs=1e-9)
    assert duty.crossing_voltage(controls, frequencies, 610e6) == pytest.approx(0.6, abs=1e-9)


def test_crossing_voltage_follows_a_bent_curve():
    controls = np.linspace(0.3, 0.8, 6)
    frequencies = 400e6 + 1.2e9 * (0.9 - controls) ** 2
    exact = 0.9 - np.sqrt((550e6 - 400e6) / 1.2e9)
    assert duty.crossing_voltage(controls, frequencies, 550e6) == pytest.approx(exact, abs=3e-3)


def test_crossing_voltage_fails_outside_the_curve_or_on_a_rise():
    controls = np.linspace(0.3, 0.8, 6)
    frequencies = 700e6 - 300e6 * (controls - 0.3)
    with pytest.raises(duty.DutyError, match="misses"):
        duty.crossing_voltage(controls, frequencies, 720e6)
    with pytest.raises(duty.DutyError, match="misses"):
        duty.crossing_voltage(controls, frequencies, 540e6)
    bent = frequencies.copy()
    bent[3] = bent[2] + 1e6
    with pytest.raises(duty.DutyError, match="slow"):
        duty.crossing_voltage(controls, bent, 600e6)


def test_signoff_run_without_its_files_fails(fails_without_signoff_inputs):
    fails_without_signoff_inputs(duty.main, {"SIGNOFF_VDD": "1.2", "SIGNOFF_NDIV": "11"})


def test_a_garbled_supply_scale_fails():
    with pytest.raises(SystemExit):
        duty.main(["--corner", "tt", "--vddo-scale", "high"])


def test_a_supply_scale_under_signoff_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    assert duty.main(["--vddo-scale", "1.05"]) == 2
    assert "plain runs" in capsys.readouterr().err


# Bracket levels and settle

def test_bracket_levels_centre_on_the_expected_lock_voltage():
    print("a band 2 % slow at 0.5 V moves the centre down by 0.02 / 0.6 V")
    levels = duty.bracket_levels(1.2, 0.5, 539e6, 550e6)
    centre = 0.5 + (539 / 550 - 1) / duty.RELATIVE_GAIN
    assert levels == pytest.approx([centre - duty.BRACKET_STEP, centre + duty.BRACKET_STEP])
    fast = duty.bracket_levels(1.2, 0.5, 561e6, 550e6)
    assert sum(fast) / 2 > 0.5 > sum(levels) / 2


def test_bracket_levels_stay_inside_the_control_window():
    low, high = duty.plan.control_window(1.2)
    assert duty.bracket_levels(1.2, 0.35, 400e6, 550e6)[0] == pytest.approx(low)
    assert duty.bracket_levels(1.2, 0.75, 700e6, 550e6)[-1] == pytest.approx(high)


def test_level_times_from_the_start_and_within_a_run():
    switches, windows = duty.level_times(40e-9, 3, 20e-9, 10e-9, from_start=True)
    assert switches == pytest.approx([0.0, 60e-9, 80e-9])
    assert np.ravel(windows) == pytest.approx([50e-9, 60e-9, 70e-9, 80e-9, 90e-9, 100e-9])
    switches, windows = duty.level_times(123e-9, 2, 14e-9, 7e-9)
    assert switches == pytest.approx([123e-9, 137e-9])
    assert list(windows[1]) == pytest.approx([144e-9, 151e-9])


class ring_record:
    """Stands in for the paused chain: the ring runs at a frequency for each 5 ns block from zero."""

    def __init__(self, blocks):
        self.vdd, self.now, self.controls = SUPPLY, 0.0, []
        self.time, self.signal = square(blocks, 5e-9, step=0.1e-12)

    def set_control(self, levels):
        self.controls += levels

    def advance(self, until):
        if until > self.time[-1]:
            raise AssertionError("the record ends before the pause")
        self.now = until + duty.SWITCH_GAP
        return {"time": self.time, "v(clk1x)": self.signal}


def test_control_levels_time_a_steady_pair():
    print("560 MHz until 55 ns and 540 MHz after, the second level set at 55.1 ns")
    chain = ring_record([560e6] * 11 + [540e6] * 6)
    frequencies, retimed = duty.control_levels(chain, [0.46, 0.54], 1, from_start=True)
    assert frequencies == pytest.approx([560e6, 540e6], rel=2e-3)
    assert retimed == 0
    assert [time for time, _ in chain.controls] == pytest.approx([55.1e-9])


def test_control_levels_time_a_settling_level_again():
    print("the first level moves by 0.5 % while its first window is timed, then holds")
    blocks = [560e6] * 9 + [562.8e6] + [560e6] * 11
    chain = ring_record(blocks)
    frequencies, retimed = duty.control_levels(chain, [0.46], 1, from_start=True)
    assert retimed == 1
    assert frequencies == pytest.approx([560e6], rel=2e-3)


def test_control_levels_fail_on_a_level_that_never_settles():
    blocks = [560e6 + 3e6 * index for index in range(30)]
    with pytest.raises(duty.DutyError, match="not settled"):
        duty.control_levels(ring_record(blocks), [0.46], 1, from_start=True)


def test_lock_estimate_follows_the_relative_gain():
    print("a ring 1.2 % fast at 0.50 V wants 0.02 V more at 0.6 a volt; 1.2 % slow, 0.02 V less")
    assert duty.lock_estimate(0.50, 556.6e6, 550e6) == pytest.approx(0.52, abs=1e-9)
    assert duty.lock_estimate(0.50, 543.4e6, 550e6) == pytest.approx(0.48, abs=1e-9)
    assert duty.lock_estimate(0.47, 550e6, 550e6) == pytest.approx(0.47, abs=1e-12)


def test_lock_estimate_fails_without_a_frequency():
    for frequency in (0.0, -550e6, float("nan")):
        with pytest.raises(duty.DutyError):
            duty.lock_estimate(0.50, frequency, 550e6)


def test_crossing_voltage_outside_the_levels_says_unbracketed():
    with pytest.raises(duty.Unbracketed):
        duty.crossing_voltage([0.46, 0.54], [560e6, 552e6], 550e6)
    with pytest.raises(duty.Unbracketed):
        duty.crossing_voltage([0.46, 0.54], [560e6, 552e6], 561e6)
    print("a pair that brackets the target gives the straight line's crossing")
    assert duty.crossing_voltage([0.46, 0.54], [560e6, 552e6], 555e6) == pytest.approx(0.51, abs=1e-9)


# Trim table

def staircase_clock(duty_by_code, begin, hold, period=0.9e-9):
    """Return a clock that holds each code's duty from begin + code * hold, code 0 also before."""
    highs, lows, time = [], [], 0.2e-9
    while time < begin + len(duty_by_code) * hold + 2 * period:
        code = min(max(int((time - begin) // hold), 0), len(duty_by_code) - 1)
        highs.append(period * duty_by_code[code] / 100)
        lows.append(period - highs[-1])
        time += period
    return clock(highs, lows)


def test_code_table_reads_each_code_from_its_own_window():
    print("duty 45 % at code 0, rising 0.6 % a code, codes stepped from 12.3 ns")
    table = [45.0 + 0.6 * code for code in range(duty.CODES)]
    time, signal = staircase_clock(table, 12.3e-9, duty.CODE_HOLD)
    found, frequency, origin = duty.code_table(time, signal, SUPPLY, 12.3e-9)
    assert 12.3e-9 < origin < 12.3e-9 + 0.9e-9
    assert [average for _, _, average in found] == pytest.approx(table, abs=1e-3)
    assert [even for even, _, _ in found] == pytest.approx(table, abs=1e-6)
    assert frequency == pytest.approx(1 / 0.9e-9, rel=1e-3)


def test_code_table_fails_without_the_steps():
    time, signal = staircase_clock([50.0] * duty.CODES, 12.3e-9, duty.CODE_HOLD)
    with pytest.raises(duty.DutyError):
        duty.code_table(time, signal, SUPPLY, time[-1] + 1e-9)


# Trim schedule of the paused run

class recorder:
    def __init__(self):
        self.sources = {}

    def set_pwl(self, source, points):
        self.sources[source] = list(np.ravel(points))


def test_chain_steps_each_trim_pin_only_where_its_bit_changes():
    chain = object.__new__(duty.Chain)
    chain.vdd, chain.codes, chain.session, chain.until = 1.2, [(0.0, 8)], recorder(), 5e-9
    chain.set_code([(10e-9, 0), (20e-9, 5)])
    sources = chain.session.sources
    assert sources["vtrim3"] == pytest.approx([0.0, 1.2, 10e-9, 1.2, 10e-9 + duty.EDGE, 0.0])
    assert sources["vtrim0"] == pytest.approx([0.0, 0.0, 20e-9, 0.0, 20e-9 + duty.EDGE, 1.2])
    assert sources["vtrim1"] == pytest.approx([0.0, 0.0])
    assert sources["vtrim2"] == pytest.approx([0.0, 0.0, 20e-9, 0.0, 20e-9 + duty.EDGE, 1.2])


def test_chain_appends_control_levels_with_their_edges():
    chain = object.__new__(duty.Chain)
    chain.controls, chain.session = [(0.0, 0.46)], recorder()
    chain.set_control([(60e-9, 0.50), (80e-9, 0.54)])
    assert chain.session.sources["vctrl"] == pytest.approx(
        [0.0, 0.46, 60e-9, 0.46, 60e-9 + duty.EDGE, 0.50, 80e-9, 0.50, 80e-9 + duty.EDGE, 0.54])


def test_chain_replaces_the_rest_of_a_staircase():
    print("a band staircase cut short after band 4 by band 1 from 110.1 ns")
    chain = object.__new__(duty.Chain)
    chain.vdd, chain.session = 1.2, recorder()
    chain.bands = [(0.0, 0)] + [(40e-9 + 14e-9 * band, band) for band in range(1, 8)]
    chain.until = 40e-9 + 14e-9 * 5
    chain.set_band([(110.1e-9, 1)])
    assert [band for _, band in chain.bands] == [0, 1, 2, 3, 4, 1]
    # band2 rose at 96 ns and falls again with the pin that band 1 leaves low
    assert chain.session.sources["vband2"] == pytest.approx(
        [0.0, 0.0, 96e-9, 0.0, 96e-9 + duty.EDGE, 1.2, 110.1e-9, 1.2, 110.1e-9 + duty.EDGE, 0.0])


# Band search on the bands timed so far

def test_band_search_waits_for_the_bands_it_asks_for():
    hold = [784.6e6, 686.3e6, 612.6e6, 543.5e6, 510.0e6, 448.2e6, 414.9e6, 378.4e6]
    for ndiv in (9, 11):
        chosen = duty.plan.choose_band(lambda band: hold[band], ndiv)
        answers = [duty.band_search(hold[:count], ndiv) for count in range(1, 9)]
        print(f"divide by {ndiv}: band {chosen}, answers {answers}")
        assert answers[-1] == chosen
        assert all(answer in (None, chosen) for answer in answers)
        assert answers[:4] == [None] * 4
    # 550 MHz lies between bands 3 and 4, so band 5 is never needed
    assert duty.band_search(hold[:5], 11) == 3
    # 450 MHz lies at band 5, and band 6 is needed to rule it out
    assert duty.band_search(hold[:6], 9) is None
    assert duty.band_search(hold[:7], 9) == 5


def test_chain_keeps_every_change_given_before_its_first_pause():
    chain = object.__new__(duty.Chain)
    chain.vdd, chain.codes, chain.session, chain.until = 1.2, [(0.0, 0)], recorder(), None
    chain.set_code([(40e-9 + 6e-9 * code, code) for code in range(1, 16)])
    assert [code for _, code in chain.codes] == list(range(16))
    assert len(chain.session.sources["vtrim0"]) == 2 + 4 * 15
