"""Jitter estimate: ISF, phase noise, loop shaping and integration"""

import math

import numpy as np
import pytest

from filar import model, noise

CASES = noise.ngspice.ROOT / "tests" / "cases"


def datasheet_fit(**changes):
    fit = model.load_fit(CASES / "fit_slow_datasheet.json")
    for name, value in changes.items():
        setattr(fit, name, value)
    return fit


def test_sinusoidal_isf_gives_hajimiri_white_phase_noise():
    print("Gamma = cos, q = 40 fC, 10 pA/rtHz into one node: -94.03 dBc/Hz at 1 MHz")
    swing_charge, density = 40e-15, 1e-22
    phases = 2 * math.pi * np.arange(16) / 16
    sensitivity = np.cos(phases) / swing_charge
    offsets = np.array([1e5, 1e6, 1e7])
    white = [np.full(3, (value ** 2) * density) for value in sensitivity]
    ring_white, ring_flicker = noise.ring_phase_density(offsets, white, [{} for _ in phases])
    assert noise.ssb_dbc(ring_white[1]) == pytest.approx(-94.025, abs=0.01)
    assert noise.ssb_dbc(ring_white[0]) - noise.ssb_dbc(ring_white[1]) == pytest.approx(20, abs=0.01)
    assert np.all(ring_flicker == 0)

    # Gamma_rms and Gamma_dc of the same ISF, sampled as finely as the kicks
    samples = 2 * math.pi * np.arange(noise.KICKS) / noise.KICKS
    rms, dc = noise.isf_figures(noise.periodic(samples, np.cos(samples) / swing_charge), swing_charge)
    assert rms == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert dc == pytest.approx(0, abs=1e-3)


def test_flicker_takes_the_cycle_mean_of_the_amplitude():
    print("flicker: a constant ISF passes it whole, a cosine ISF gets the bound (2/pi)^2")
    offsets = np.array([1e4, 1e6])
    flicker = 1e-18 / offsets
    phases = 2 * math.pi * np.arange(32) / 32
    zero = [np.zeros(2) for _ in phases]

    steady = [{"m1": (0.3e13) ** 2 * flicker} for _ in phases]
    _, ring_flicker = noise.ring_phase_density(offsets, zero, steady)
    expected = (0.3e13) ** 2 * flicker / (2 * math.pi * offsets) ** 2
    assert ring_flicker == pytest.approx(expected, rel=1e-9)

    swinging = [{"m1": (1e13 * math.cos(phase)) ** 2 * flicker} for phase in phases]
    _, bound = noise.ring_phase_density(offsets, zero, swinging)
    ratio = bound / ((1e13) ** 2 * flicker / (2 * math.pi * offsets) ** 2)
    assert ratio == pytest.approx((2 / math.pi) ** 2, rel=0.01)

    # Two devices add as powers
    both = [{"m1": point["m1"], "m2": point["m1"]} for point in steady]
    _, doubled = noise.ring_phase_density(offsets, zero, both)
    assert doubled == pytest.approx(2 * expected, rel=1e-9)


def synthetic_edges(period, kicks, sensitivity, count=200):
    """Edges of a ring whose phase steps by sensitivity(phase) * charge at each kick,
    the phase counted from the last edge before the kick."""
    edges = np.arange(count) * period
    for time, charge in kicks:
        last = edges[edges < time][-1]
        phase = 2 * math.pi * (time - last) / period
        edges[edges > time] -= sensitivity(phase) * charge * period / (2 * math.pi)
    return edges


def test_kicks_recover_a_known_isf_and_its_sign():
    print("kicks of +-0.5 fC recover 1e13*cos(phase) + 0.2e13 rad/C within 0.5 %")
    period = 1.818e-9
    sensitivity = lambda phase: 1e13 * math.cos(phase) + 0.2e13
    kicks = [((10 + 5 * index + 0.05 + index / 24) * period, 0.5e-15 * (-1) ** index)
             for index in range(24)]
    edges = synthetic_edges(period, kicks, sensitivity)
    phases, values = noise.kick_response(edges, [k[0] for k in kicks], [k[1] for k in kicks])
    expected = np.array([sensitivity(phase) for phase in phases])
    spread = 2 * math.pi * (np.array([0.05 + index / 24 for index in range(24)]) % 1)
    assert phases == pytest.approx(spread, abs=0.02)
    assert values == pytest.approx(expected, rel=5e-3, abs=1e10)

    # A kick that delays the edges reads as negative sensitivity
    late = synthetic_edges(period, kicks, lambda phase: -sensitivity(phase))
    phases, negative = noise.kick_response(late, [k[0] for k in kicks], [k[1] for k in kicks])
    expected = np.array([-sensitivity(phase) for phase in phases])
    assert negative == pytest.approx(expected, rel=5e-3, abs=1e10)


def test_kicks_without_settled_edges_fail():
    period = 1.8e-9
    edges = np.arange(20) * period
    with pytest.raises(noise.NoiseError):
        noise.kick_response(edges, [5.1 * period, 6.1 * period], [1e-15, 1e-15])
    with pytest.raises(noise.NoiseError):
        noise.kick_response(edges[:3], [1.5 * period], [1e-15])
    with pytest.raises(noise.NoiseError):
        noise.kick_response(edges, [5.1 * period], [0.0])


def test_periodic_interpolation_wraps_and_sorts():
    function = noise.periodic([3.0, 1.0, 5.0], [30.0, 10.0, 50.0])
    assert function(2.0) == pytest.approx(20.0)
    assert function(2.0 + 2 * math.pi) == pytest.approx(20.0)
    wrap = 5.0 + (1.0 + 2 * math.pi - 5.0) / 2
    assert function(wrap) == pytest.approx(30.0)


def test_integration_of_known_spectra():
    print("a/f^2 over 10 kHz to 25 MHz integrates to a (1/f1 - 1/f2)")
    offsets = noise.offset_grid()
    density = 1e-6 / offsets ** 2
    assert noise.integrate(offsets, density) == pytest.approx(1e-6 * (1 / 10e3 - 1 / 25e6), rel=1e-4)
    flat = np.full_like(offsets, 1e-14)
    assert noise.integrate(offsets, flat) == pytest.approx(1e-14 * (25e6 - 10e3), rel=1e-6)

    # 1e-14 rad^2/Hz flat at 550 MHz: sqrt(2.499e-7) rad over 2 pi 550 MHz
    jitter = noise.jitter_seconds(offsets, flat, 550e6)
    assert jitter == pytest.approx(math.sqrt(1e-14 * 24.99e6) / (2 * math.pi * 550e6), rel=1e-6)
    assert jitter == pytest.approx(0.1447e-12, rel=1e-3)


def test_integration_rejects_bad_spectra():
    offsets = noise.offset_grid()
    with pytest.raises(noise.NoiseError):
        noise.integrate(offsets, np.ones(offsets.size - 1))
    with pytest.raises(noise.NoiseError):
        noise.integrate(offsets[offsets < 1e7], np.ones(np.count_nonzero(offsets < 1e7)))
    bad = np.ones_like(offsets)
    bad[3] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.integrate(offsets, bad)
    with pytest.raises(noise.NoiseError):
        noise.integrate(offsets[::-1], np.ones_like(offsets))


def test_filter_resistor_noise_at_the_pump_output():
    print("resistor: 4kTR (w C1)^2 far below the zero, 4kT/R far above it")
    fit = datasheet_fit()
    kelvin = 398.15
    low, high = noise.resistor_current_density([1e3, 1e9], fit, kelvin)
    four_kt = 4 * noise.BOLTZMANN * kelvin
    assert low == pytest.approx(four_kt * fit.resistor * (2 * math.pi * 1e3 * fit.c1) ** 2, rel=1e-3)
    assert high == pytest.approx(four_kt / fit.resistor, rel=1e-3)


def test_pump_gating_and_reference_floor():
    assert noise.gated_current_density(1e-24, 1e-22, 0.03) == pytest.approx(0.03e-24 + 0.0009e-22)
    with pytest.raises(noise.NoiseError):
        noise.gated_current_density(1e-24, 1e-22, 0.0)

    # Independent 1 ps edges at 50 MHz: (2 pi 50 MHz 1 ps)^2 over 0 to 25 MHz
    floor = noise.reference_phase_density(1e-12, 50e6)
    assert floor * 25e6 == pytest.approx((2 * math.pi * 50e6 * 1e-12) ** 2, rel=1e-9)


def test_loop_passes_the_ring_above_its_bandwidth_and_the_pump_below():
    fit = datasheet_fit()
    offsets = np.array([1e4, 1e8])
    ones = np.ones(2)
    shaped = noise.closed_loop(offsets, fit, 284e6, 11, ones, ones * 0, ones, ones, ones)
    assert shaped["ring thermal"][0] < 1e-4
    assert shaped["ring thermal"][1] == pytest.approx(1, rel=0.05)
    assert shaped["pump"][0] == pytest.approx((2 * math.pi * 11 / fit.icp) ** 2, rel=0.01)
    assert shaped["reference"][0] == pytest.approx(121, rel=0.01)
    assert shaped["pump"][1] < 1e-3 * shaped["pump"][0]


def test_noise_rawfile_splits_into_devices():
    names, data = noise.read_raw(CASES / "noise_small_rawfile.txt")
    frequency, total, white, flicker = noise.split_contributions(names, data)
    assert frequency == pytest.approx([1e3, 1e6])
    assert set(white) == {"n.x1.m1.nsg13_lv_nmos", "n.x1.r1.nr1"}
    assert set(flicker) == {"n.x1.m1.nsg13_lv_nmos"}
    assert flicker["n.x1.m1.nsg13_lv_nmos"] == pytest.approx([3e-12, 3e-15])
    assert white["n.x1.m1.nsg13_lv_nmos"] == pytest.approx([2e-15, 2e-15])
    assert white["n.x1.r1.nr1"] == pytest.approx([1e-15, 1e-15])


def test_missing_or_garbled_noise_input_fails(tmp_path, monkeypatch):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "missing.raw")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(CASES / "noise_truncated_rawfile.txt")
    names, data = noise.read_raw(CASES / "noise_small_rawfile.txt")
    with pytest.raises(noise.NoiseError):
        noise.split_contributions([name.replace("onoise_spectrum", "other") for name in names], data)

    # A header without a temperature, and a fit without a reset pulse
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    (tmp_path / "header.spice").write_text("* corner nokit\n.param vdd=1.2\n")
    with pytest.raises(noise.NoiseError):
        noise.corner_kelvin(tmp_path)
    with pytest.raises(noise.NoiseError):
        noise.jitter_estimate(tmp_path, 1.14, datasheet_fit(reset_pulse=0.0), 2, 0.518, 11)
    with pytest.raises(noise.NoiseError):
        noise.jitter_estimate(tmp_path, 1.14, datasheet_fit(), 5, 0.518, 11)


def test_lock_point_nearest_the_hold_voltage_in_either_order():
    volts = np.array([0.3, 0.74])
    near = (volts, 550e6 - 300e6 * (volts - 0.50))
    far = (volts, 550e6 - 300e6 * (volts - 0.65))
    for curves in ({0: near, 1: far}, {0: far, 1: near}):
        fit = datasheet_fit(curves=curves, hold_voltage=0.507)
        band, vctrl = noise.choose_lock_point(fit, 11)
        assert curves[band] is near
        assert vctrl == pytest.approx(0.50, abs=1e-4)


def test_corner_temperature_from_header_or_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    header = tmp_path / "header.spice"
    header.write_text("* corner slow\n.temp 125\n")
    assert noise.corner_kelvin(tmp_path) == pytest.approx(398.15)
    header.write_text("* corner cold\n.options reltol=1e-4 temp=-40\n")
    assert noise.corner_kelvin(tmp_path) == pytest.approx(233.15)
    header.write_text("* corner from the environment\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.corner_kelvin(tmp_path) == pytest.approx(300.15)


def test_flicker_bound_is_certain_only_where_the_amplitude_keeps_its_sign():
    offsets = np.array([1e6])
    phases = 2 * math.pi * np.arange(16) / 16
    steady = [{"bias": np.array([(2 + math.cos(phase)) ** 2]), "pair": np.array([math.cos(phase) ** 2])}
              for phase in phases]
    share = noise.steady_flicker_share(offsets, steady)
    bias = np.mean([2 + math.cos(phase) for phase in phases]) ** 2
    pair = np.mean([abs(math.cos(phase)) for phase in phases]) ** 2
    assert share == pytest.approx(bias / (bias + pair), rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.steady_flicker_share(offsets, [{} for _ in phases])
