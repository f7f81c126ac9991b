"""Block fits: filter, pump and edge delays from known answers"""

import math

import numpy as np
import pytest

from filar import fit

VDD = 1.2


def test_filter_fit_recovers_its_values():
    print("Z(s) of 31 kOhm, 15 pF and 0.2 pF, fitted back")
    impedance = fit.filter_model(fit.FILTER_FREQUENCIES, 31e3, 15e-12, 0.2e-12)
    resistor, c1, c2 = fit.fit_filter(fit.FILTER_FREQUENCIES, impedance)
    assert resistor == pytest.approx(31e3, rel=0.01)
    assert c1 == pytest.approx(15e-12, rel=0.01)
    assert c2 == pytest.approx(0.2e-12, rel=0.01)


def test_filter_fit_tells_a_quarter_c1_from_the_full_one():
    impedance = fit.filter_model(fit.FILTER_FREQUENCIES, 31e3, 3.75e-12, 0.3e-12)
    resistor, c1, c2 = fit.fit_filter(fit.FILTER_FREQUENCIES, impedance)
    assert c1 == pytest.approx(3.75e-12, rel=0.01)
    assert resistor == pytest.approx(31e3, rel=0.01)
    assert c2 == pytest.approx(0.3e-12, rel=0.01)


def test_filter_fit_refuses_bad_impedance():
    impedance = fit.filter_model(fit.FILTER_FREQUENCIES, 31e3, 15e-12, 0.2e-12)
    with pytest.raises(fit.FitError):
        fit.fit_filter(fit.FILTER_FREQUENCIES[:4], impedance[:4])
    garbled = impedance.copy()
    garbled[3] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_filter(fit.FILTER_FREQUENCIES, garbled)
    with pytest.raises(fit.FitError):
        fit.fit_filter(fit.FILTER_FREQUENCIES, impedance[::-1])


def test_impedance_needs_every_point_and_loses_the_bench_resistor():
    frequencies = [1e4, 1e6]
    values = {"zr0": 0.0, "zi0": -1e6, "zr1": 100.0}
    with pytest.raises(fit.FitError):
        fit.read_impedance(values, frequencies)
    values["zi1"] = -1e4
    measured = complex(0.0, -1e6)
    own = fit.read_impedance(values, frequencies, dc_resistor=1e9)
    assert 1 / own[0] == pytest.approx(1 / measured - 1e-9)


def pump_values(up, dn, charge=0.3e-15, pulse=426e-12, index=0):
    return {f"sink{index}": -up, f"source{index}": dn, f"charge{index}": charge, f"pulse{index}": pulse}


def test_pump_reads_currents_with_the_sink_as_up():
    print("up sinks 19.5 uA out of vctrl, dn sources 18.9 uA into it")
    pump = fit.read_pump(pump_values(19.5e-6, 18.9e-6), [0.8])
    point = pump.points[0]
    assert point.up == pytest.approx(19.5e-6)
    assert point.dn == pytest.approx(18.9e-6)
    assert point.mismatch == pytest.approx(0.6 / 19.2, rel=1e-6)
    assert pump.reset_pulse == pytest.approx(426e-12)


def test_pump_refuses_a_missing_or_dead_current():
    values = pump_values(19e-6, 19e-6)
    del values["charge0"]
    with pytest.raises(fit.FitError):
        fit.read_pump(values, [0.5])
    with pytest.raises(fit.FitError):
        fit.read_pump(pump_values(-1e-9, 19e-6), [0.5])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_mismatch_keeps_its_sign_in_either_order(order):
    points = [fit.PumpPoint(0.3, 18.8e-6, 19.0e-6, 0.9e-15), fit.PumpPoint(0.8, 19.5e-6, 18.9e-6, 0.1e-15)]
    pump = fit.PumpFit([points[index] for index in order], 426e-12)
    assert pump.worst_mismatch() == pytest.approx(0.6 / 19.2, rel=1e-6)
    negative = [fit.PumpPoint(0.3, 18.0e-6, 19.0e-6, 0.0), fit.PumpPoint(0.8, 19.2e-6, 19.0e-6, 0.0)]
    pump = fit.PumpFit([negative[index] for index in order], 426e-12)
    assert pump.worst_mismatch() == pytest.approx(-1.0 / 18.5, rel=1e-6)


def test_pump_interpolates_inside_its_levels_only():
    pump = fit.PumpFit([fit.PumpPoint(0.8, 20e-6, 19e-6, 0.2e-15),
                        fit.PumpPoint(0.3, 18e-6, 19e-6, 1.0e-15)], 426e-12)
    middle = pump.at(0.55)
    assert middle.up == pytest.approx(19e-6)
    assert middle.net_charge == pytest.approx(0.6e-15)
    with pytest.raises(fit.FitError):
        pump.at(0.9)


def test_pump_levels_span_the_window_and_keep_the_extra_ones():
    levels = fit.pump_levels(1.2, [0.455, 0.552, 0.61, 0.612])
    assert levels == pytest.approx([0.3, 0.455, 0.55, 0.61, 0.8])


def clock(time, rises, width, low=0.0, high=VDD, edge=40e-12):
    """Trapezoid clock with its rising crossings of mid-level at the given times."""
    signal = np.full_like(time, low)
    for rise in rises:
        up = np.clip((time - (rise - edge / 2)) / edge, 0, 1)
        down = np.clip((time - (rise + width - edge / 2)) / edge, 0, 1)
        signal += (high - low) * (up - down)
    return signal


def delay_wave(reference_buffer=100e-12, pfd=250e-12, divider=700e-12, and_gate=190e-12):
    time = np.arange(0, 60e-9, 2e-12)
    period = 1 / 550e6
    taps = np.arange(1e-9, 58e-9, period)
    clk1x = taps + period / 4 + and_gate
    feedback = clk1x[[10, 21]] + divider
    source = np.array([5e-9, 25e-9, 45e-9])
    reference = source + reference_buffer
    lag = reference + 3e-9
    return {
        "time": time,
        "v(xp)": clock(time, taps, period / 2),
        "v(xn)": clock(time, taps + period / 2, period / 2),
        "v(yp)": clock(time, taps + period / 4, period / 2),
        "v(yn)": clock(time, taps + 3 * period / 4, period / 2),
        "v(clk1x)": clock(time, clk1x, period / 4),
        "v(fb_clk)": clock(time, feedback, 5e-9),
        "v(src_ref)": clock(time, source, 10e-9),
        "v(ref_in)": clock(time, reference, 10e-9),
        "v(lag)": clock(time, lag, 10e-9),
        "v(up_probe)": clock(time, reference + pfd, 1e-9),
        "v(dn_probe)": clock(time, lag + pfd, 0.4e-9),
    }


def test_path_delays_read_each_stage():
    print("known stage delays of 100, 250, 700 and 190 ps")
    parts = fit.path_delays(delay_wave(), VDD)
    assert parts["reference_buffer"] == pytest.approx(100e-12, abs=2e-12)
    assert parts["pfd"] == pytest.approx(250e-12, abs=2e-12)
    assert parts["divider"] == pytest.approx(700e-12, abs=2e-12)
    assert parts["and"] == pytest.approx(190e-12, abs=2e-12)


def test_path_delays_refuse_a_dead_divider_and_a_delay_that_is_no_gate():
    wave = delay_wave()
    wave["v(fb_clk)"] = np.zeros_like(wave["time"])
    with pytest.raises(fit.FitError):
        fit.path_delays(wave, VDD)
    with pytest.raises(fit.FitError):
        fit.path_delays(delay_wave(reference_buffer=2.5e-9), VDD)


def test_latest_before_takes_the_nearest_earlier_cause():
    assert fit.latest_before([0.0, 1.0, 2.0], [1.3, 2.4]) == pytest.approx(0.35)
    with pytest.raises(fit.FitError):
        fit.latest_before([5.0], [1.0])


def test_filter_model_matches_the_loop_model():
    from filar import model
    values = dict(icp_up=20e-6, icp_dn=20e-6, resistor=31e3, c1=15e-12, c2=0.2e-12,
                  curves={0: ([0.3, 0.8], [600e6, 450e6])}, hold_voltage=0.5, window=(0.3, 0.8))
    loop_fit = model.LoopFit(**values)
    s = 2j * math.pi * 3e6
    assert fit.filter_model(3e6, 31e3, 15e-12, 0.2e-12) == pytest.approx(model.filter_impedance(s, loop_fit))


def test_pole_fit_finds_a_single_pole():
    print("single pole at 346 MHz")
    magnitude = 0.08 / np.sqrt(1 + (fit.POLE_FREQUENCIES / 346e6) ** 2)
    assert fit.fit_pole(fit.POLE_FREQUENCIES, magnitude) == pytest.approx(346e6, rel=0.02)
    doubled = 0.08 / np.sqrt(1 + (fit.POLE_FREQUENCIES / 692e6) ** 2)
    assert fit.fit_pole(fit.POLE_FREQUENCIES, doubled) == pytest.approx(692e6, rel=0.02)


def test_pole_fit_refuses_a_flat_or_garbled_response():
    with pytest.raises(fit.FitError):
        fit.fit_pole(fit.POLE_FREQUENCIES, np.full(fit.POLE_FREQUENCIES.size, 0.05))
    garbled = 0.08 / np.sqrt(1 + (fit.POLE_FREQUENCIES / 346e6) ** 2)
    garbled[5] = np.nan
    with pytest.raises(fit.FitError):
        fit.fit_pole(fit.POLE_FREQUENCIES, garbled)


def doubled_clock(duty_even, duty_odd, period=0.9e-9, cycles=12):
    """Output clock whose even and odd cycles have their own duty cycles, in percent."""
    time = np.arange(0, cycles * period, 1e-12)
    rises = np.arange(cycles) * period + 0.1e-9
    signal = np.zeros_like(time)
    for index, rise in enumerate(rises):
        duty = duty_even if index % 2 == 0 else duty_odd
        signal[(time >= rise) & (time < rise + duty / 100 * period)] = VDD
    return time, signal, rises


def test_duty_by_code_averages_even_and_odd_cycles():
    print("even cycles at 52 %, odd at 49 %: 50.5 % by crossings and by mean")
    time, signal, rises = doubled_clock(52.0, 49.0)
    crossing, mean = fit.duty_by_code(time, signal, VDD / 2, VDD, [rises[0] - 0.05e-9, rises[5] - 0.05e-9],
                                      3 * 0.9e-9)
    assert crossing == pytest.approx([50.5, 50.5], abs=0.1)
    assert mean == pytest.approx([50.5, 50.5], abs=0.1)


def test_duty_by_code_refuses_a_window_without_two_cycles():
    time, signal, rises = doubled_clock(50.0, 50.0)
    with pytest.raises(fit.FitError):
        fit.duty_by_code(time, signal, VDD / 2, VDD, [rises[0] - 0.05e-9], 1.5 * 0.9e-9)


def test_threshold_maps_the_reference_onto_the_output_duty():
    crossing = [49.0, 50.0, 51.0]
    mean = [48.8, 49.8, 50.8]
    assert fit.threshold_in_duty(crossing, mean, 50.4) == pytest.approx(50.6)
    with pytest.raises(fit.FitError):
        fit.threshold_in_duty(crossing, mean, 52.0)
    with pytest.raises(fit.FitError):
        fit.threshold_in_duty([51.0, 50.0, 49.0], mean, 50.4)


def test_lock_point_on_a_parabola():
    print("f = 550 MHz - 300 MHz/V (v - 0.5) - 100 MHz/V^2 (v - 0.5)^2")
    curve = lambda v: 550e6 - 300e6 * (v - 0.5) - 100e6 * (v - 0.5) ** 2
    points = [(v, curve(v)) for v in (0.3, 0.53, 0.6)]
    lock, kvco = fit.lock_point(points, 530e6)
    exact = 0.5 + (-300e6 + math.sqrt(300e6 ** 2 + 4 * 100e6 * 20e6)) / (2 * 100e6)
    assert lock == pytest.approx(exact, abs=2e-3)
    assert kvco == pytest.approx(300e6 + 200e6 * (lock - 0.5), rel=1e-3)


def test_lock_point_on_a_chord_and_its_limits():
    lock, kvco = fit.lock_point([(0.6, 500e6), (0.4, 560e6)], 530e6)
    assert lock == pytest.approx(0.5)
    assert kvco == pytest.approx(300e6)
    lock, _ = fit.lock_point([(0.4, 560e6), (0.6, 500e6)], 506e6)
    assert lock == pytest.approx(0.58)
    with pytest.raises(fit.FitError):
        fit.lock_point([(0.4, 560e6), (0.6, 500e6)], 400e6)
    with pytest.raises(fit.FitError):
        fit.lock_point([(0.4, 500e6), (0.6, 560e6)], 530e6)
    with pytest.raises(fit.FitError):
        fit.lock_point([(0.4, 500e6)], 500e6)


class CurveSession:
    """A stand-in for the ring's paused run that reads each level off a curve and keeps what
    was asked, with its bound."""

    def __init__(self, curve):
        self.curve, self.asked, self.opened, self.closed = curve, [], 0, False

    def __call__(self, run_dir, vdd, nsel, name="ring_session"):
        self.opened += 1
        return self

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        return False

    def frequency(self, band, vctrl, slowest=None):
        self.asked.append((band, vctrl, slowest))
        return self.curve(band, vctrl)

    def close(self):
        self.closed = True


def linear_bands(band, vctrl):
    return (640e6 - 330e6 * (vctrl - 0.5)) / 1.09 ** band


def test_ring_search_finds_each_ratio_on_linear_bands(monkeypatch, tmp_path):
    print("eight linear bands 9 % apart, 330 MHz/V at band 0; each ratio lands on its nearest band")
    session = CurveSession(linear_bands)
    monkeypatch.setattr(fit.ringtime, "RingSession", session)
    ring = fit.ring_search(tmp_path, 1.2, 0.5, (9, 10, 11), log=lambda text: None)
    assert session.opened == 1 and session.closed
    for ndiv in (9, 10, 11):
        band = ring.bands[ndiv]
        exact = 0.5 + (640e6 - ndiv * 50e6 * 1.09 ** band) / 330e6
        assert ring.locks[ndiv] == pytest.approx(exact, abs=1e-4)
        assert ring.kvco[ndiv] == pytest.approx(330e6 / 1.09 ** band, rel=1e-3)
        assert abs(linear_bands(band, 0.5) / (ndiv * 50e6) - 1) < 0.09
    assert ring.bands[9] > ring.bands[10] > ring.bands[11]
    for band, (volts, hertz) in ring.curves.items():
        assert len(volts) >= 2 and np.all(np.diff(hertz) < 0)


def step_crossings(frequency, jump, lag, tau=0.0, step_at=65e-9, stop=97e-9, offset=0.13):
    """Zero crossings, half a cycle apart, of a ring whose frequency steps after a dead time
    and through a pole, their lags adding to lag."""
    time = np.linspace(2e-9, stop, 400001)
    late = np.maximum(time - step_at - (lag - tau), 0.0)
    excess = late - (tau * -np.expm1(-late / tau) if tau > 0 else 0.0)
    phase = offset + frequency * time + jump * excess
    halves = np.arange(math.ceil(2 * phase[0]), math.floor(2 * phase[-1]) + 1) / 2
    return np.interp(halves, phase, time)


@pytest.mark.parametrize("lag", [0.8e-9, 2.3e-9, 4.7e-9, 8.0e-9])
def test_step_fit_returns_its_lag(lag):
    crossings = step_crossings(450e6, 12e6, lag)
    found, frequency, jump = fit.fit_step(crossings, 65e-9, 55e-9)
    print(f"lag {lag * 1e9:.1f} ns: found {found * 1e9:.3f} ns")
    assert found == pytest.approx(lag, abs=0.02e-9)
    assert frequency == pytest.approx(450e6, rel=1e-4)
    assert jump == pytest.approx(12e6, rel=0.01)


@pytest.mark.parametrize("delay, tau", [(2.2e-9, 1.5e-9), (0.5e-9, 2.0e-9), (3.5e-9, 1.2e-9)])
def test_step_fit_sums_a_dead_time_and_a_pole(delay, tau):
    crossings = step_crossings(540e6, 15e6, delay + tau, tau)
    found, _, jump = fit.fit_step(crossings, 65e-9, 55e-9)
    print(f"dead time {delay * 1e9:.1f} ns and 1/wp {tau * 1e9:.1f} ns: lag {found * 1e9:.3f} ns")
    assert found == pytest.approx(delay + tau, rel=0.02)
    assert jump == pytest.approx(15e6, rel=0.01)


def test_step_fit_tells_a_doubled_lag_and_keeps_a_slowing_ring():
    short = fit.fit_step(step_crossings(450e6, 12e6, 2.35e-9), 65e-9, 55e-9)[0]
    long = fit.fit_step(step_crossings(450e6, 12e6, 4.7e-9), 65e-9, 55e-9)[0]
    assert long / short == pytest.approx(2.0, rel=0.02)
    lag, _, jump = fit.fit_step(step_crossings(550e6, -15e6, 3.5e-9), 65e-9, 55e-9)
    assert jump == pytest.approx(-15e6, rel=0.01)
    assert lag == pytest.approx(3.5e-9, abs=0.02e-9)


def test_step_fit_refuses_garbled_short_or_unsettled_steps():
    crossings = step_crossings(450e6, 12e6, 3.5e-9)
    shuffled = crossings.copy()
    shuffled[[-20, -19]] = shuffled[[-19, -20]]
    with pytest.raises(fit.FitError, match="out of order"):
        fit.fit_step(shuffled, 65e-9, 55e-9)
    holed = crossings.copy()
    holed[25] = np.nan
    with pytest.raises(fit.FitError, match="not finite"):
        fit.fit_step(holed, 65e-9, 55e-9)
    doubled = np.concatenate([[1.5e-9, 1.5e-9], crossings])
    assert fit.fit_step(doubled, 65e-9, 55e-9)[0] == pytest.approx(3.5e-9, abs=0.02e-9)
    with pytest.raises(fit.FitError, match="crossings before"):
        fit.fit_step(crossings[crossings < 72e-9], 65e-9, 55e-9)
    with pytest.raises(fit.FitError, match="record ends"):
        fit.fit_step(crossings[crossings < 85e-9], 65e-9, 55e-9)
    with pytest.raises(fit.FitError, match="too little"):
        fit.fit_step(step_crossings(450e6, 0.0, 3.5e-9), 65e-9, 55e-9)

    # A ring still settling before the step, as at 32 ns at slow
    time = np.linspace(2e-9, 97e-9, 400001)
    settling = (450e6 * time + 12e6 * np.maximum(time - 68e-9, 0.0)
                - 60e6 * 25e-9 * np.exp(-time / 25e-9))
    drifting = np.interp(np.arange(math.ceil(2 * settling[0]), math.floor(2 * settling[-1]) + 1) / 2,
                         settling, time)
    with pytest.raises(fit.FitError, match="drifts"):
        fit.fit_step(drifting, 65e-9, 55e-9)

    # A ring whose frequency ramps on never settles after its step
    phase = 450e6 * time + 0.5 * 1e15 * np.maximum(time - 65e-9, 0.0) ** 2
    ramp = np.interp(np.arange(math.ceil(2 * phase[0]), math.floor(2 * phase[-1]) + 1) / 2, phase, time)
    with pytest.raises(fit.FitError):
        fit.fit_step(ramp, 65e-9, 55e-9)


def test_step_deck_steps_the_ring_runs_vctrl_source():
    deck = fit.step_deck(1.2, 2, 0.53, 2, probes=("xvco.vbp",))
    assert "vctrl vctrl 0 pwl(0 0.5500 6.5000e-08 0.5500 6.5050e-08 0.5100)" in deck
    assert ".tran 20p 9.7e-08 0 20p" in deck or "9.7e-08" in deck
    assert ".meas" not in deck and "wrdata step.dat v(xvco.x_p) v(xvco.x_n) v(xvco.vbp)" in deck
    assert deck.count("xvco ") == 1 and deck.rstrip().endswith(".end")


def test_ring_search_ends_the_band_runs_by_the_slower_bands(monkeypatch, tmp_path):
    session = CurveSession(linear_bands)
    monkeypatch.setattr(fit.ringtime, "RingSession", session)
    fit.ring_search(tmp_path, 1.2, 0.5, (9, 10, 11), log=lambda text: None)
    asked = {(band, round(vctrl, 4)): slowest for band, vctrl, slowest in session.asked}
    at_hold = {band: slowest for (band, vctrl), slowest in asked.items() if vctrl == 0.5}
    print("bound of each band's run at the hold voltage: " + ", ".join(
        f"band {band} {'none' if bound is None else f'{bound / 1e6:.1f} MHz'}" for band, bound in sorted(at_hold.items())))
    assert at_hold[4] is None
    assert any(bound is not None for bound in at_hold.values())
    for band, bound in at_hold.items():
        slower = [linear_bands(other, 0.5) for other in at_hold if other > band
                  and (other, 0.5) in asked]
        if bound is not None:
            assert bound <= linear_bands(band, 0.5)
            assert bound in slower
