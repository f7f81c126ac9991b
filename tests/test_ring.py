"""Ring range figures"""

import re

import numpy as np
import pytest

from filar import edges, fit, ngspice, ring, ringtime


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
    steps, windows, stop = ringtime.level_schedule([20e-9, 30e-9], [55e-9, 40e-9])
    assert steps == [0.0, pytest.approx(75e-9)]
    assert windows[0] == (pytest.approx(55e-9), pytest.approx(75e-9))
    assert windows[1] == (pytest.approx(115e-9), pytest.approx(145e-9))
    assert stop == pytest.approx(145e-9)
    source = ringtime.control_steps([0.3, 0.8], steps)
    assert source == "pwl(0 0.300000 7.500000e-08 0.300000 7.505000e-08 0.800000)"


def fake_ring(curve, runs, tmp_path, settled=30e-9):
    """Return a stand-in for ngspice.run: a ring whose frequency follows vctrl, written as a wave.

    curve(vctrl) gives the frequency. The ring starts at 5 ns 20 % fast and settles by settled.
    Each run is kept as its stop time and vctrl source.
    """
    decks = []
    bank = fake_bank_ring(lambda vctrl, band: curve(vctrl), decks, tmp_path, settled=settled)

    def run(deck, run_dir, name="deck"):
        bank(deck, run_dir, name)
        runs.append((decks[-1][0], re.search(r"^vctrl vctrl 0 (.*)$", deck, re.M).group(1)))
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
    print("the second run holds the slow level alone")
    assert runs[1][1] == "0.8"
    assert at_low == pytest.approx(900e6, rel=1e-4)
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


def test_each_level_waits_for_what_changed_before_it():
    levels = [(0, 0.3), (1, 0.3), (1, 0.8), (0, 0.8)]
    waits = ringtime.lead_ins(levels)
    assert waits == [ringtime.RING_START, ringtime.BAND_SETTLE, ringtime.LEVEL_SETTLE, ringtime.RELEASE_SETTLE[0]]
    steps, windows, stop = ringtime.level_schedule([10e-9] * 4, waits)
    assert windows[1][0] == pytest.approx(65e-9 + ringtime.BAND_SETTLE)
    assert stop == pytest.approx(55e-9 + 40e-9 + ringtime.BAND_SETTLE + ringtime.RELEASE_SETTLE[0] + 40e-9)


def test_a_switch_that_turns_a_bit_off_waits_for_the_heaviest_one():
    print("3 to 4 turns bits 0 and 1 off, 4 to 3 bit 2, 3 to 7 none, 7 to 5 bit 1")
    waits = ringtime.lead_ins([(3, 0.3), (4, 0.3), (3, 0.3), (7, 0.3), (5, 0.3)])
    assert waits[1:] == [ringtime.RELEASE_SETTLE[1], ringtime.RELEASE_SETTLE[2], ringtime.BAND_SETTLE,
                         ringtime.RELEASE_SETTLE[1]]
    assert ringtime.BAND_SETTLE < ringtime.RELEASE_SETTLE[0] < ringtime.RELEASE_SETTLE[1] < ringtime.RELEASE_SETTLE[2]


def test_a_level_that_changes_nothing_or_a_missing_wait_fails():
    with pytest.raises(ValueError, match="repeats"):
        ringtime.lead_ins([(0, 0.3), (0, 0.3)])
    with pytest.raises(ValueError):
        ringtime.level_schedule([10e-9, 10e-9], [55e-9])


def test_the_one_run_visits_every_band_at_both_ends():
    levels, bounds = ring.schedule(0.3, 0.8)
    assert sorted(levels) == sorted((band, vctrl) for band in range(8) for vctrl in (0.3, 0.8))
    assert levels[0] == (0, 0.3)
    print("bit 2 never turns off, and vctrl steps twice")
    assert all(not (before & 4 and not after & 4) for (before, _), (after, _) in zip(levels, levels[1:]))
    assert sum(a[1] != b[1] for a, b in zip(levels, levels[1:])) == 2
    bound = dict(zip(levels, bounds))
    print("band 7 at the high end is the slowest point, band 0 at the low end the fastest")
    assert bound[7, 0.8] == min(bounds) == ring.SLOWEST_RING
    assert bound[0, 0.3] == max(bounds) == pytest.approx(ring.SLOWEST_RING * ring.BAND_SPAN * ring.WINDOW_SPAN)
    assert bound[7, 0.3] == pytest.approx(ring.SLOWEST_RING * ring.WINDOW_SPAN)
    assert bound[0, 0.8] == pytest.approx(ring.SLOWEST_RING * ring.BAND_SPAN)


def test_the_one_run_is_sorted_into_curves_in_either_order():
    frequencies = {(band, vctrl): (900e6 if vctrl == 0.3 else 600e6) / (1 + 0.1 * band)
                   for band in range(8) for vctrl in (0.3, 0.8)}
    levels, _ = ring.schedule(0.3, 0.8)
    for order in (levels, list(reversed(levels))):
        fastest, slowest = ring.curves(order, [frequencies[level] for level in order], 0.3, 0.8)
        assert fastest == [frequencies[band, 0.3] for band in range(8)]
        assert slowest == [frequencies[band, 0.8] for band in range(8)]


def test_a_one_run_with_a_missing_or_stray_level_fails():
    levels, _ = ring.schedule(0.3, 0.8)
    values = [500e6] * len(levels)
    with pytest.raises(ValueError, match="one frequency"):
        ring.curves(levels, values[:-1], 0.3, 0.8)
    with pytest.raises(ValueError, match="no level for band 7 at 0.300 V"):
        ring.curves(levels[:-1], values[:-1], 0.3, 0.8)
    with pytest.raises(ValueError, match="not a new window end"):
        ring.curves(levels[:-1] + [(1, 0.8)], values, 0.3, 0.8)
    with pytest.raises(ValueError, match="not a new window end"):
        ring.curves(levels[:-1] + [(0, 0.5)], values, 0.3, 0.8)


def deck_band(deck, time):
    """Return the band code that a deck drives at each time, from its band pins' sources."""
    pins = re.search(r"^xvco vctrl (\S+) (\S+) (\S+) ", deck, re.M).groups()
    code = np.zeros_like(time)
    for bit, net in enumerate(pins):
        source = re.search(rf"^v{net} src_{net} 0 pwl\((.*)\)$", deck, re.M)
        if source:
            values = [float(field) for field in source.group(1).split()]
            level = np.interp(time, values[0::2], values[1::2]) > 0.6
        else:
            level = np.full(time.shape, net == "code_high")
        code = code + (level << bit)
    return code


def fake_bank_ring(curve, runs, tmp_path, settled=30e-9, switch_settle=3e-9):
    """Return a stand-in for ngspice.run: a ring whose frequency follows vctrl and the band code.

    curve(vctrl, band) gives the frequency. The ring starts at 5 ns 20 % fast and settles by
    settled. After each band switch it runs 2 % slow and recovers by switch_settle.
    """
    def run(deck, run_dir, name="deck"):
        stop = float(re.search(r"^\.tran \S+ (\S+)", deck, re.M).group(1))
        source = re.search(r"^vctrl vctrl 0 (.*)$", deck, re.M).group(1)
        wave = re.search(r"^wrdata (\S+) v\(clk1x\)$", deck, re.M).group(1)
        runs.append((stop, deck))
        time = np.arange(0, stop, 10e-12)
        if source.startswith("pwl("):
            values = [float(field) for field in source[4:-1].split()]
            vctrl = np.interp(time, values[0::2], values[1::2])
        else:
            vctrl = np.full_like(time, float(source))
        band = deck_band(deck, time)
        since = np.full_like(time, np.inf)
        for switch in time[1:][np.diff(band) != 0]:
            since[time >= switch] = time[time >= switch] - switch
        frequency = curve(vctrl, band) * (1 + 0.2 * np.clip((settled - time) / (settled - 5e-9), 0, 1))
        frequency *= 1 - 0.02 * np.clip(1 - since / switch_settle, 0, 1)
        frequency[time < 5e-9] = 0
        phase = np.cumsum(frequency) * 10e-12 + 0.123
        clock = 0.6 - 0.6 * np.cos(2 * np.pi * phase)
        rows = "\n".join(f"{t:.6e} {v:.6f}" for t, v in zip(time, clock))
        (tmp_path / wave).write_text(f"time v(clk1x)\n{rows}\n")
        return ""
    return run


def bank_curve(vctrl, band):
    """900 MHz at 0.3 V falling 600 MHz/V, each band's period 10 % of band 0's longer"""
    return falling_curve(vctrl) / (1 + 0.1 * np.asarray(band))


def test_one_run_times_every_band_in_either_order(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(ngspice, "run", fake_bank_ring(bank_curve, runs, tmp_path))
    ascending = [(0, 0.3), (1, 0.3), (2, 0.3), (2, 0.8), (1, 0.8), (0, 0.8)]
    for levels in (ascending, list(reversed(ascending))):
        frequencies = ringtime.ring_levels(tmp_path, 1.2, levels, 2, bounds=[400e6] * 6, periods=8)
        print(", ".join(f"band {band} {value / 1e6:.2f} MHz" for (band, _), value in zip(levels, frequencies)))
        for (band, vctrl), frequency in zip(levels, frequencies):
            assert frequency == pytest.approx(bank_curve(vctrl, band), rel=2e-4)
    assert len(runs) == 2
    deck = runs[0][1]
    assert "xbuf_band2 band2 src_band2 vbench 0 sg13g2_buf_1" in deck
    assert re.search(r"^xvco vctrl band0 band1 band2 ", deck, re.M)


def test_a_band_switch_still_settling_gets_a_longer_lead_in(monkeypatch, tmp_path):
    print("a switch that settles in 15 ns against a 10 ns wait: the level is run again alone, 40 ns later")
    runs = []
    monkeypatch.setattr(ngspice, "run", fake_bank_ring(bank_curve, runs, tmp_path, switch_settle=15e-9))
    monkeypatch.setattr(ringtime, "BAND_SETTLE", 10e-9)
    levels = [(0, 0.3), (1, 0.3)]
    frequencies = ringtime.ring_levels(tmp_path, 1.2, levels, 2, bounds=[700e6, 700e6], periods=8)
    assert len(runs) == 2
    window = ringtime.level_duration(700e6, 8)
    assert runs[1][0] == pytest.approx(ringtime.RING_START + ringtime.SETTLE_EXTENSION + window)
    assert "xbuf_band0" not in runs[1][1]
    assert frequencies[0] == pytest.approx(bank_curve(0.3, 0), rel=2e-4)
    assert frequencies[1] == pytest.approx(bank_curve(0.3, 1), rel=2e-4)


def test_a_one_run_level_too_slow_for_its_bound_is_run_again_longer(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(ngspice, "run", fake_bank_ring(bank_curve, runs, tmp_path))
    levels = [(0, 0.3), (7, 0.3)]
    frequencies = ringtime.ring_levels(tmp_path, 1.2, levels, 2, bounds=[800e6, 800e6], periods=8)
    assert len(runs) == 2
    assert frequencies[1] == pytest.approx(bank_curve(0.3, 7), rel=2e-4)


def test_the_bench_reports_figures_from_one_run(monkeypatch, tmp_path, capsys):
    sessions = []
    monkeypatch.setattr(ngspice, "Session", FakeSession(bank_curve, sessions, tmp_path))
    monkeypatch.setattr(ring, "bench_folder", lambda argv, description, name, plain: (tmp_path, 1.2))
    assert ring.main([]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert len(sessions) == 1 and sessions[0].closed
    print(figures)
    assert float(figures["f_high_mhz"]) == pytest.approx(900.0, rel=2e-4)
    assert float(figures["f_low_mhz"]) == pytest.approx(600.0 / 1.7, rel=2e-4)
    # Least overlap between bands 6 and 7: 900 / 1.7 - 600 / 1.6
    assert float(figures["overlap_mhz"]) == pytest.approx(900 / 1.7 - 600 / 1.6, rel=2e-3)


class FakeSession:
    """A stand-in for ngspice.Session on the ring deck: each advance writes the wave of
    fake_bank_ring from time zero up to the pause, with the sources as last set."""

    def __init__(self, curve, sessions, tmp_path, settled=30e-9):
        self.runs = []
        self.bank = fake_bank_ring(curve, self.runs, tmp_path, settled=settled)
        self.sessions = sessions

    def __call__(self, deck, run_dir, name):
        self.deck, self.until = deck, []
        self.sessions.append(self)
        return self

    def set_pwl(self, source, points):
        text = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
        line = re.compile(rf"^({source} \S+ 0 )pwl\(.*\)$", re.M)
        assert line.search(self.deck), f"no pwl source {source}"
        self.deck = line.sub(lambda match: f"{match.group(1)}pwl({text})", self.deck)

    def advance(self, until, data, vectors):
        self.until.append(until)
        deck = re.sub(r"^\.tran (\S+) \S+", rf".tran \g<1> {until + 0.05e-9:.6e}", self.deck, flags=re.M)
        self.bank(deck + f"\nwrdata {data} v(clk1x)\n", None)

    def close(self):
        self.closed = True

    def kill(self):
        pass


def windows_follow_the_session_rule(session, periods):
    """Check that each level's window holds its periods, and that a later level's is no longer
    than the periods at the fastest ring before it or its periods and a half at its own, within
    3 % for the first period that sets it."""
    for index, ((begin, end), frequency) in enumerate(zip(session.windows, session.timed)):
        assert (end - begin) * frequency >= periods
        if index:
            longest = max((periods + 1) / max(session.timed[:index]),
                          (periods + 1.5) * ringtime.SESSION_MARGIN / frequency * 1.03)
            assert end - begin <= longest * (1 + 1e-9)


def test_a_paused_run_times_the_levels_that_a_search_asks_for(monkeypatch, tmp_path):
    print("one paused run: band 4 at 0.5 V, then band 2, band 3, band 2 at 0.8 V, as a search asks")
    sessions = []
    monkeypatch.setattr(ngspice, "Session", FakeSession(bank_curve, sessions, tmp_path))
    levels = [(4, 0.5), (2, 0.5), (3, 0.5), (2, 0.8), (2, 0.8)]
    with ringtime.RingSession(tmp_path, 1.2, 2) as session:
        frequencies = [session.frequency(band, vctrl, slowest=300e6) for band, vctrl in levels]
        session.close()
    for (band, vctrl), frequency in zip(levels, frequencies):
        assert frequency == pytest.approx(bank_curve(vctrl, band), rel=2e-4)
    assert len(sessions) == 1 and sessions[0].closed
    # Each level starts after the last one's pause: 55 ns from power-up, 60 ns for a switch
    # that turns band 4's bit off, 12 ns for one that turns bits on, 40 ns for a vctrl step
    windows = session.windows
    assert windows[0] == pytest.approx((55e-9, 55e-9 + ringtime.level_duration(300e6, ringtime.RING_PERIODS)))
    for (_, last), (begin, _), wait in zip(windows, windows[1:], (60e-9, 12e-9, 40e-9, 0.0)):
        assert begin - last == pytest.approx(wait, abs=0.2e-9)
    # Band 2 (650 MHz) has the window of 17 periods at band 4 (557 MHz); band 3 (600 MHz) and
    # band 2 at 0.8 V (500 MHz), slower than band 2 before them, are timed on to 17.5 of theirs
    lengths = [end - begin for begin, end in windows]
    periods = ringtime.RING_PERIODS
    assert lengths[1] == pytest.approx((periods + 1) / bank_curve(0.5, 4), rel=1e-3)
    assert lengths[2] == pytest.approx((periods + 1.5) * ringtime.SESSION_MARGIN / bank_curve(0.5, 3), rel=0.01)
    assert lengths[3] == pytest.approx((periods + 1.5) * ringtime.SESSION_MARGIN / bank_curve(0.8, 2), rel=0.01)
    windows_follow_the_session_rule(session, periods)


def test_a_paused_level_still_settling_is_timed_again_later_in_the_same_run(monkeypatch, tmp_path):
    print("a ring that settles only by 80 ns: timed from 55 ns it fails its halves, from 95 ns it passes")
    sessions = []
    monkeypatch.setattr(ngspice, "Session", FakeSession(falling_curve_bank, sessions, tmp_path, settled=80e-9))
    with ringtime.RingSession(tmp_path, 1.2, 2, periods=8) as session:
        assert session.frequency(0, 0.3, slowest=800e6) == pytest.approx(900e6, rel=2e-4)
    window = ringtime.level_duration(800e6, 8)
    assert sessions[0].until == pytest.approx([55e-9 + window, 95e-9 + window])


def linear_bank(vctrl, band):
    """640 MHz at 0.5 V falling 330 MHz/V, each band 9 % slower than the one below"""
    return (640e6 - 330e6 * (np.asarray(vctrl) - 0.5)) / 1.09 ** np.asarray(band)


def test_the_model_ring_search_times_its_levels_in_one_paused_run(monkeypatch, tmp_path):
    print("ring search on linear bands: ten levels in one run, in the search's order, band 4 at the hold voltage once")
    fakes, opened = [], []
    monkeypatch.setattr(ngspice, "Session", FakeSession(linear_bank, fakes, tmp_path))

    class Recorded(ringtime.RingSession):
        def __init__(self, *args, **kwargs):
            super().__init__(*args, **kwargs)
            opened.append(self)

    monkeypatch.setattr(ringtime, "RingSession", Recorded)
    search = fit.ring_search(tmp_path, 1.2, 0.5, (9, 10, 11), log=lambda text: None)
    order = [(4, 0.5), (6, 0.5), (5, 0.5), (2, 0.5), (3, 0.5), (1, 0.5), (4, 0.8), (4, 0.54), (3, 0.4545),
             (2, 0.4185)]
    assert len(fakes) == 1 and fakes[0].closed
    assert len(opened) == 1 and opened[0].levels == order
    assert len(fakes[0].until) >= len(order)
    windows_follow_the_session_rule(opened[0], ringtime.RING_PERIODS)
    assert search.bands == {9: 4, 10: 3, 11: 2}
    for (band, vctrl), frequency in search.measured.items():
        assert frequency == pytest.approx(linear_bank(vctrl, band), rel=2e-4)


def falling_curve_bank(vctrl, band):
    return falling_curve(vctrl) + 0 * np.asarray(band)


def test_a_paused_level_that_never_settles_fails_after_its_retimes(monkeypatch, tmp_path):
    sessions = []
    monkeypatch.setattr(ngspice, "Session", FakeSession(falling_curve_bank, sessions, tmp_path, settled=400e-9))
    with pytest.raises(ngspice.SimulationError, match="not settled"):
        with ringtime.RingSession(tmp_path, 1.2, 2, periods=8) as session:
            session.frequency(0, 0.3, slowest=800e6)
    assert len(sessions[0].until) == ringtime.RERUNS + 1


def test_a_paused_level_too_slow_for_its_bound_is_timed_on_longer(monkeypatch, tmp_path):
    print("a ring at 300 MHz timed with a bound of 800 MHz: its window is lengthened by its first period")
    sessions = []
    monkeypatch.setattr(ngspice, "Session", FakeSession(lambda vctrl, band: 300e6 + 0 * vctrl, sessions, tmp_path))
    with ringtime.RingSession(tmp_path, 1.2, 2, periods=8) as session:
        assert session.frequency(0, 0.3, slowest=800e6) == pytest.approx(300e6, rel=2e-4)
    assert len(sessions[0].until) == 2
    assert sessions[0].until[1] - 55e-9 == pytest.approx(9.5 / 300e6 * ringtime.SESSION_MARGIN, rel=0.02)


def test_a_paused_run_with_a_garbled_wave_fails(monkeypatch, tmp_path):
    class Garbled(FakeSession):
        def advance(self, until, data, vectors):
            (tmp_path / data).write_text("time v(clk1x)\n0 x\n")
    monkeypatch.setattr(ngspice, "Session", Garbled(bank_curve, [], tmp_path))
    with pytest.raises(ValueError):
        with ringtime.RingSession(tmp_path, 1.2, 2) as session:
            session.frequency(0, 0.3)
