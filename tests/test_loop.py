"""Loop bench: band choice, lock and power figures, comparison with the model, inputs"""

import math

import numpy as np
import pytest

from filar import edges, fit, loop, ngspice, plan, ringtime
from filar.model import LoopFit

VDD = 1.2
TARGET_MHZ = 550.0


class ring:
    """The ring's frequency at the hold voltage by band, noting the bands asked for."""

    def __init__(self, frequencies_mhz):
        self.frequencies = [value * 1e6 for value in frequencies_mhz]
        self.asked = set()

    def __call__(self, band):
        self.asked.add(band)
        return self.frequencies[band]


def test_band_search_keeps_the_nearer_of_the_last_fast_band_and_the_next():
    # Band 1 is 4.3 counts fast over 64 cycles, band 2 is 4.7 counts slow
    at_hold = ring([640, 587, 510, 470, 425, 390, 360, 330])
    assert plan.choose_band(at_hold, 11) == 1

    # Band 1 is 5.8 counts fast, band 2 is 0.6 counts slow
    at_hold = ring([640, 600, 545, 470, 425, 390, 360, 330])
    assert plan.choose_band(at_hold, 11) == 2


def test_band_search_asks_only_for_the_bands_it_visits():
    # Bits 4 and 2 are dropped, bit 1 kept; then band 1 and band 2 are counted
    at_hold = ring([640, 587, 510, 470, 425, 390, 360, 330])
    plan.choose_band(at_hold, 11)
    assert at_hold.asked == {1, 2, 4}

    # Every band too slow: the three bits and band 0
    at_hold = ring([500, 480, 460, 440, 420, 400, 380, 360])
    plan.choose_band(at_hold, 11)
    assert at_hold.asked == {0, 1, 2, 4}


def test_band_search_at_the_ends():
    print("every band too fast, then every band too slow")
    assert plan.choose_band(ring([900, 860, 820, 780, 740, 700, 660, 620]), 11) == 7
    assert plan.choose_band(ring([500, 480, 460, 440, 420, 400, 380, 360]), 11) == 0


def test_band_search_follows_the_ratio():
    at_hold = ring([587, 519, 466, 422, 388, 357, 331, 308])
    assert plan.choose_band(at_hold, 11) == 1
    assert plan.choose_band(at_hold, 9) == 2


def test_a_band_run_ends_by_the_nearest_slower_band():
    known = {4: 394e6, 2: 472e6}
    assert ringtime.slower_band(known, 1) == 472e6
    assert ringtime.slower_band(known, 3) == 394e6
    assert ringtime.slower_band(known, 4) is None
    assert ringtime.slower_band({}, 4) is None


class curve:
    """A falling tuning curve, f = f0 - k (vctrl - v0), noting each run's control voltage and bound."""

    def __init__(self, f0_mhz, slope_mhz_per_v, v0=0.5):
        self.f0, self.slope, self.v0 = f0_mhz * 1e6, slope_mhz_per_v * 1e6, v0
        self.runs = []

    def __call__(self, run_dir, vdd, band, vctrl, nsel, slowest=None):
        self.runs.append((vctrl, slowest))
        return self.f0 - self.slope * (vctrl - self.v0)


def test_lock_voltage_lands_on_the_target_from_either_side(monkeypatch):
    # 540 MHz at 0.5 V falling 340 MHz/V: 550 MHz lies at 0.4706 V, on the low side
    ring_curve = curve(540, 340)
    monkeypatch.setattr(ringtime, "ring_frequency", ring_curve)
    vctrl, _ = ringtime.lock_voltage(None, VDD, 1, 2, TARGET_MHZ * 1e6, (0.5, ring_curve(None, VDD, 1, 0.5, 2)))
    assert vctrl == pytest.approx(0.5 - 10 / 340, abs=1e-4)
    assert ring_curve.runs[1][0] == 0.3
    # The runs end early, bounded by the bracket's slower end
    assert all(slowest == pytest.approx(540e6) for _, slowest in ring_curve.runs[1:])

    # 560 MHz at 0.5 V: 550 MHz lies at 0.5294 V, on the high side
    ring_curve = curve(560, 340)
    monkeypatch.setattr(ringtime, "ring_frequency", ring_curve)
    vctrl, _ = ringtime.lock_voltage(None, VDD, 1, 2, TARGET_MHZ * 1e6, (0.5, ring_curve(None, VDD, 1, 0.5, 2)))
    assert vctrl == pytest.approx(0.5 + 10 / 340, abs=1e-4)
    assert ring_curve.runs[1] == (pytest.approx(VDD - 0.4), None)


def test_lock_voltage_fails_where_the_band_misses_the_target(monkeypatch):
    # 500 MHz at 0.5 V falling 100 MHz/V reaches only 520 MHz at the window's low end, 0.3 V
    ring_curve = curve(500, 100)
    monkeypatch.setattr(ringtime, "ring_frequency", ring_curve)
    with pytest.raises(ngspice.SimulationError, match="does not reach"):
        ringtime.lock_voltage(None, VDD, 1, 2, TARGET_MHZ * 1e6, (0.5, 500e6))


def test_bias_presets_follow_the_rail_of_each_bypass_capacitor():
    bias = {"vbn": 0.356, "vbcn": 0.618, "ota_out": 0.646, "vbp": 0.730, "vbcp": 0.394}
    terms = ringtime.bias_presets(bias, VDD)
    print(" ".join(terms))
    assert "v(xdut.xcp.vbn)=0.3560" in terms
    assert "v(xdut.xcp.vbp)=-0.4700" in terms
    assert "v(xdut.xcp.vbcp)=-0.8060" in terms

    # The deck presets the filter and the dump node at the lock voltage as well
    deck = loop.loop_deck(VDD, 1, 2, 0.455, 17e-9, 100e-9, bias=bias)
    ic = next(line for line in deck.splitlines() if line.startswith(".ic"))
    assert "v(xdut.xlpf.c1_top)=0.4550" in ic and "v(xdut.xcp.vdump)=0.4550" in ic
    assert "v(xdut.xcp.vbcn)=0.6180" in ic


def test_power_up_kick_is_the_filter_charge_over_its_capacitance():
    # C1 5.6 mV high and vctrl 30 mV high: (15 pF x 5.6 mV + 0.2 pF x 30 mV) / 15.2 pF
    kick = loop.power_up_kick(0.455, 0.485, 0.4606, 15e-12, 0.2e-12)
    assert kick == pytest.approx(5.921e-3, abs=1e-6)
    assert loop.power_up_kick(0.455, 0.425, 0.4494, 15e-12, 0.2e-12) == pytest.approx(-kick, abs=1e-6)


def write_loop_data(path, ref_edges, fb_edges, i_vdd, i_vddo, stop=loop.STOP, step=20e-12, vctrl=0.5, vc1=0.5):
    """Write a wrdata file of square clocks with rising edges at the given times."""
    time = np.arange(0.0, stop + step / 2, step)

    def clock(rising, ramp=50e-12, width=5e-9):
        # Linear 50 ps edges centred on each given time, so interpolation finds them exactly
        level = np.zeros_like(time)
        for centre in rising:
            up = np.clip((time - centre) / ramp + 0.5, 0.0, 1.0)
            down = np.clip((time - centre - width) / ramp + 0.5, 0.0, 1.0)
            level += VDD * (up - down)
        return level

    columns = [time, clock(ref_edges), clock(fb_edges), np.full_like(time, vctrl), np.full_like(time, vc1),
               np.zeros_like(time), np.zeros_like(time),
               np.full_like(time, i_vdd), np.full_like(time, i_vddo)]
    header = "time v(ref_in) v(fb_clk) v(xdut.vctrl) v(xdut.xlpf.c1_top) v(xdut.up) v(xdut.dn) i(vdd) i(vddo)"
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row)
                                              for row in zip(*columns)) + "\n")


def test_judge_reads_the_largest_error_of_the_last_cycles_and_the_power(tmp_path):
    ref = np.arange(1e-9, loop.STOP - 10e-9, plan.REF_PERIOD)
    lag = np.zeros_like(ref)
    lag[-loop.JUDGED_CYCLES:] = 37e-12
    lag[-3] = -52e-12
    lag[-loop.JUDGED_CYCLES - 1] = 400e-12
    write_loop_data(tmp_path / "loop.dat", ref, ref + lag, i_vdd=-2e-3, i_vddo=-1e-3)

    lock_error, power, window = loop.judge(tmp_path, VDD)
    print(f"lock error {lock_error * 1e12:.2f} ps, power {power * 1e3:.3f} mW")
    assert lock_error == pytest.approx(52e-12, abs=1e-12)
    assert power == pytest.approx(3.6e-3, rel=1e-3)
    assert window == pytest.approx((ref[-loop.JUDGED_CYCLES], ref[-1]), abs=1e-12)


def test_judge_sees_an_early_divider_as_large_as_a_late_one(tmp_path):
    ref = np.arange(1e-9, loop.STOP - 10e-9, plan.REF_PERIOD)
    lag = np.full_like(ref, 10e-12)
    lag[-5] = -70e-12
    write_loop_data(tmp_path / "loop.dat", ref, ref + lag, i_vdd=-1e-3, i_vddo=-2e-3)
    lock_error, power, _ = loop.judge(tmp_path, VDD)
    assert lock_error == pytest.approx(70e-12, abs=1e-12)
    assert power == pytest.approx(3.6e-3, rel=1e-3)


def test_judge_fails_on_a_short_run(tmp_path):
    ref = np.arange(1e-9, 200e-9, plan.REF_PERIOD)
    write_loop_data(tmp_path / "loop.dat", ref, ref, i_vdd=-1e-3, i_vddo=-1e-3, stop=220e-9)
    with pytest.raises(ngspice.SimulationError):
        loop.judge(tmp_path, VDD)


def test_judge_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(edges.WaveformError):
        loop.judge(tmp_path, VDD)
    (tmp_path / "loop.dat").write_text("time v(ref_in) v(fb_clk)\n0 0 0\n1e-9 1.2 garbled\n")
    with pytest.raises(edges.WaveformError):
        loop.judge(tmp_path, VDD)


def test_signoff_run_without_its_files_fails(fails_without_signoff_inputs):
    fails_without_signoff_inputs(loop.main, {"SIGNOFF_VDD": "1.2", "SIGNOFF_NDIV": "11"})


# Comparison with the model

# The last 20 of 45 reference edges from 45 ns
WINDOW = (545e-9, 925e-9)


def decaying(cycles, amplitude, final, tau=3.0):
    """A phase-error response ringing down to a final value."""
    index = np.arange(cycles)
    return final + amplitude * np.exp(-index / tau) * np.cos(index / 2)


def test_agreement_is_the_largest_difference_over_the_step_in_either_order():
    ref = 45e-9 + plan.REF_PERIOD * np.arange(45)
    run = decaying(45, 1e-9, 18e-12)
    model = decaying(45, 0.9e-9, -5e-12)
    share = loop.agreement(ref, run, ref, model, WINDOW)
    print(f"run against a model 10 % low: {share * 100:.2f} %")
    assert share == pytest.approx(0.10, abs=2e-3)

    # The step is the run's, so the order matters
    assert loop.agreement(ref, model, ref, run, WINDOW) == pytest.approx(0.1 / 0.9, abs=2e-3)


def test_agreement_sees_a_swapped_sign():
    ref = 45e-9 + plan.REF_PERIOD * np.arange(45)
    run = decaying(45, 1e-9, 18e-12)
    model = decaying(45, -1e-9, 18e-12)
    assert loop.agreement(ref, run, ref, model, WINDOW) == pytest.approx(2.0, abs=0.01)


def test_agreement_fails_on_missing_or_misaligned_responses():
    ref = 45e-9 + plan.REF_PERIOD * np.arange(45)
    run = decaying(45, 1e-9, 18e-12)
    with pytest.raises(edges.WaveformError, match="reference cycles"):
        loop.agreement(ref, run, ref[:-3], run[:-3], WINDOW)
    with pytest.raises(edges.WaveformError, match="miss"):
        loop.agreement(ref, run, ref + plan.REF_PERIOD, run, WINDOW)
    with pytest.raises(edges.WaveformError, match="one error"):
        loop.agreement(ref, run[:-1], ref, run, WINDOW)
    with pytest.raises(edges.WaveformError, match="only"):
        loop.agreement(ref[:10], run[:10], ref[:10], run[:10], WINDOW)

    # A run already settled at the comparison's start holds no step to compare
    flat = np.full(45, 18e-12)
    with pytest.raises(edges.WaveformError, match="too small"):
        loop.agreement(ref, flat, ref, flat, WINDOW)


def test_agreement_takes_each_final_value_from_the_judged_window():
    # Both responses are flat in the window and step by 40 ps after it, the model's 60 ps low
    ref = 45e-9 + plan.REF_PERIOD * np.arange(45)
    window = (ref[20], ref[29])
    run = np.concatenate([np.linspace(1e-9, 0.0, 20), np.zeros(10), np.full(15, 40e-12)]) + 18e-12
    model = run - 60e-12
    share = loop.agreement(ref, run, ref, model, window)
    print(f"finals from cycles 20 to 29: {share * 100:.2f} %")
    assert share == pytest.approx(0.0, abs=1e-9)

    # Over the last 20 cycles the run would lose a different final value than in the window
    model[-15:] += 20e-12
    assert loop.agreement(ref, run, ref, model, window) == pytest.approx(20e-12 / 1e-9, rel=1e-6)


def test_agreement_fails_on_an_empty_or_missed_window():
    ref = 45e-9 + plan.REF_PERIOD * np.arange(45)
    run = decaying(45, 1e-9, 18e-12)
    with pytest.raises(edges.WaveformError, match="empty"):
        loop.agreement(ref, run, ref, run, (WINDOW[1], WINDOW[0]))
    with pytest.raises(edges.WaveformError, match="judged window"):
        loop.agreement(ref, run, ref, run, (2e-6, 3e-6))


def settling(edges_at, amplitude, final, start=0.0, tau=500e-9):
    """A model response settling exponentially from start."""
    return final + amplitude * np.exp(-(edges_at - start) / tau)


def test_window_tail_is_the_models_distance_from_its_final_value():
    # 400 cycles past the window: -183 ps e^(-t/500 ns) - 10 ps, judged from 1.0 to 1.38 us
    at = plan.REF_PERIOD * np.arange(500)
    window = (1.0e-6, 1.38e-6)
    tail = loop.window_tail(at, settling(at, -183e-12, -10e-12), window)
    print(f"tail in the window {tail * 1e12:.2f} ps")
    assert tail == pytest.approx(183e-12 * np.exp(-2.0), rel=1e-6)

    # A tail of the other sign, and a rising one whose worst is the window's last cycle
    assert loop.window_tail(at, settling(at, 90e-12, 34e-12), window) == pytest.approx(
        90e-12 * np.exp(-2.0), rel=1e-6)
    rising = np.where(at <= 1.38e-6, -6e-12 * (at / 1.38e-6) ** 4, 0.0) + 20e-12
    assert loop.window_tail(at, rising, window) == pytest.approx(6e-12, rel=1e-6)


def test_window_tail_fails_on_a_model_short_of_its_final_value_or_garbled():
    at = plan.REF_PERIOD * np.arange(500)
    window = (1.0e-6, 1.38e-6)
    with pytest.raises(edges.WaveformError, match="past the judged window"):
        loop.window_tail(at[:80], settling(at[:80], -183e-12, -10e-12), window)
    with pytest.raises(edges.WaveformError, match="still moves"):
        loop.window_tail(at, settling(at, -183e-12, -10e-12, tau=5e-6), window)
    garbled = settling(at, -183e-12, -10e-12)
    garbled[60] = np.nan
    with pytest.raises(edges.WaveformError, match="finite"):
        loop.window_tail(at, garbled, window)
    with pytest.raises(edges.WaveformError, match="finite"):
        loop.window_tail(at[:-1], settling(at, -183e-12, -10e-12), window)
    with pytest.raises(edges.WaveformError, match="empty"):
        loop.window_tail(at, settling(at, -183e-12, -10e-12), (1.38e-6, 1.0e-6))


def typed_fit(icp=19e-6):
    # Band 1 at tt: 550 MHz at 0.455 V, falling 325 MHz/V
    volts = np.array([0.3, 0.455, 0.532])
    return LoopFit(icp_up=icp, icp_dn=icp, resistor=31e3, c1=15e-12, c2=0.2e-12,
                   curves={1: (volts, 550e6 - 325e6 * (volts - 0.455))}, hold_voltage=0.532,
                   window=(0.3, 0.8), reset_pulse=426e-12)


def test_model_response_starts_on_the_runs_edge_with_its_error():
    edges_at, errors = loop.model_response(typed_fit(), 1, 11, 45e-9, 1e-9, 0.455, 0.455, 30)
    assert edges_at[0] == pytest.approx(45e-9, abs=1e-12)
    assert np.diff(edges_at) == pytest.approx(np.full(edges_at.size - 1, plan.REF_PERIOD), abs=1e-12)
    assert errors[0] == pytest.approx(1e-9, abs=5e-12)

    # A reference that leads lowers vctrl, so the ring speeds up and the error falls
    assert abs(errors[-1]) < 0.1 * errors[0]


def test_model_response_with_the_rings_lag_starts_on_its_error():
    # The ring still answers a vctrl 20 mV low before the start, so its divider phase is corrected
    slowed = typed_fit()
    slowed.ring_lag = 4.6e-9
    history = lambda at: 0.435 if at < 34e-9 else 0.455
    edges_at, errors = loop.model_response(slowed, 1, 11, 45e-9, 1e-9, 0.455, 0.455, 30, history)
    assert edges_at[0] == pytest.approx(45e-9, abs=1e-12)
    assert errors[0] == pytest.approx(1e-9, abs=5e-12)
    assert abs(errors[-1]) < 0.1 * errors[0]


def test_reference_steps_ahead_from_its_first_edge_after_the_step_time():
    source = loop.reference_source(VDD, 40e-9, 190e-9, (100e-9, 1e-9))
    points = [float(value) for value in source.split("pwl(")[1].rstrip(")").replace("+", " ").split()]
    times, levels = points[0::2], points[1::2]
    rises = [at for at, level, before in zip(times[1:], levels[1:], levels) if level > before]
    starts = np.array(rises) - 50e-12
    expected = [40e-9, 60e-9, 80e-9, 99e-9, 119e-9, 139e-9, 159e-9, 179e-9]
    assert starts == pytest.approx(expected, abs=1e-15)
    assert np.all(np.diff(times) > 0)
    assert loop.stepped_edge(40e-9, (100e-9, 1e-9)) == pytest.approx(99e-9, abs=1e-15)
    assert loop.stepped_edge(40e-9, (101e-9, 1e-9)) == pytest.approx(119e-9, abs=1e-15)
    assert "pulse(" in loop.reference_source(VDD, 40e-9, 200e-9)


# The last 20 of the model run's 46 reference edges from 45 ns
MODEL_WINDOW = (565e-9, 945e-9)


def model_run_file(path, fit, start_error, vctrl, vc1):
    """Write a run whose edges after 40 ns are the model's own, from a state at 45 ns."""
    model_edges, model_errors = loop.model_response(fit, 1, 11, 45e-9, start_error, vctrl, vc1, 46)
    ref = np.concatenate([[5e-9, 25e-9], model_edges])
    fb = np.concatenate([[5.5e-9, 25.5e-9], model_edges + model_errors])
    write_loop_data(path / "loop.dat", ref, fb, i_vdd=-1e-3, i_vddo=-1e-3, stop=ref[-1] + 10e-9,
                    vctrl=vctrl, vc1=vc1)


def test_compare_finds_its_own_model_and_catches_a_doubled_current(tmp_path):
    # The run is the model itself from a 1 ns step with C1 20 mV high
    model_run_file(tmp_path, typed_fit(), 1e-9, 0.475, 0.475)
    share, tail, response = loop.compare(tmp_path, VDD, typed_fit(), 1, 11, 40e-9, MODEL_WINDOW)
    print(f"model against itself: {share * 100:.2f} %, tail left {tail * 1e12:.2f} ps")
    assert share < 0.01

    # The tail is the model's distance from where it ends 4 us later, in the last 20 cycles
    _, errors = loop.model_response(typed_fit(), 1, 11, 45e-9, 1e-9, 0.475, 0.475, 246)
    assert abs(errors[-1] - errors[-2]) < 0.1e-12
    assert tail == pytest.approx(np.max(np.abs(errors[26:46] - errors[-1])), abs=0.5e-12)
    assert tail == pytest.approx(abs(errors[26] - errors[-1]), abs=0.5e-12)
    assert response["ref"][0] == pytest.approx(45e-9, abs=1e-12)
    assert response["errors"][0] == pytest.approx(1e-9, abs=5e-12)

    share = loop.compare(tmp_path, VDD, typed_fit(icp=38e-6), 1, 11, 40e-9, MODEL_WINDOW)[0]
    print(f"model with twice the pump current: {share * 100:.2f} %")
    assert share > 0.3


def test_compare_catches_a_pump_of_the_wrong_sign(tmp_path):
    model_run_file(tmp_path, typed_fit(), 1e-9, 0.455, 0.455)

    # The reversed loop runs away, so its edges may even slip a cycle, which fails the comparison
    try:
        share = loop.compare(tmp_path, VDD, typed_fit(icp=-19e-6), 1, 11, 40e-9, MODEL_WINDOW)[0]
    except edges.WaveformError as error:
        print(f"model with the pump reversed: {error}")
        return
    print(f"model with the pump reversed: {share * 100:.0f} %")
    assert share > 1.0


def test_compare_fails_without_the_filter_node(tmp_path):
    model_run_file(tmp_path, typed_fit(), 1e-9, 0.455, 0.455)
    data = tmp_path / "loop.dat"
    lines = data.read_text().splitlines()
    data.write_text("\n".join(" ".join(line.split()[:4] + line.split()[5:]) for line in lines) + "\n")
    with pytest.raises(KeyError):
        loop.compare(tmp_path, VDD, typed_fit(), 1, 11, 40e-9, MODEL_WINDOW)


class blocks:
    """Block fits that return fixed figures, noting the control voltage of each."""

    def __init__(self, up=19.1e-6, dn=18.9e-6):
        self.up, self.dn, self.asked = up, dn, []

    def pump(self, run_dir, vdd, levels):
        self.asked.append(("pump", tuple(levels)))
        point = fit.PumpPoint(levels[0], self.up, self.dn, 0.3e-15)
        return fit.PumpFit([point], 426e-12)

    def loop_filter(self, run_dir, vdd, vctrl):
        self.asked.append(("filter", vctrl))
        return 31.0e3, 15.0e-12, 0.2e-12

    def edge_delay(self, run_dir, vdd, nsel, vctrl):
        self.asked.append(("delay", vctrl))
        return 0.62e-9, {"reference_buffer": 0.14e-9, "pfd": 0.48e-9}

    def ring_step(self, run_dir, vdd, band, vctrl, nsel):
        self.asked.append(("step", band, vctrl))
        return 4.6e-9


def test_fit_takes_the_curve_from_the_ring_runs_and_the_blocks_at_the_lock_voltage(monkeypatch):
    fake = blocks()
    for name in ("pump", "edge_delay", "ring_step"):
        monkeypatch.setattr(fit, name, getattr(fake, name))
    monkeypatch.setattr(loop, "filter_fit", fake.loop_filter)
    result, buffer = loop.loop_fit(None, VDD, 2, 0.532, 1, [(0.532, 525e6), (0.3, 600e6), (0.455, 550e6)], 0.455)
    assert buffer == 0.14e-9
    assert fake.asked == [("pump", (0.455,)), ("filter", 0.455), ("delay", 0.455), ("step", 1, 0.455)]
    assert list(result.curves[1][0]) == [0.3, 0.455, 0.532]
    assert result.frequency(1, 0.455) == pytest.approx(550e6)
    assert (result.icp_up, result.icp_dn) == (19.1e-6, 18.9e-6)
    assert (result.resistor, result.c1, result.c2) == (31.0e3, 15.0e-12, 0.2e-12)
    assert (result.edge_delay, result.reset_pulse) == (0.62e-9, 426e-12)
    assert (result.ring_lag, result.vco_pole_hz) == (4.6e-9, math.inf)


def test_fit_fails_on_one_point_of_the_curve_or_a_failed_block(monkeypatch):
    fake = blocks()
    for name in ("pump", "edge_delay", "ring_step"):
        monkeypatch.setattr(fit, name, getattr(fake, name))
    monkeypatch.setattr(loop, "filter_fit", fake.loop_filter)
    with pytest.raises(ngspice.SimulationError, match="two needed"):
        loop.loop_fit(None, VDD, 2, 0.532, 1, [(0.532, 525e6)], 0.455)

    def no_filter(run_dir, vdd, vctrl):
        raise fit.FitError("filter impedance: point 3 not measured")

    monkeypatch.setattr(loop, "filter_fit", no_filter)
    with pytest.raises(ngspice.SimulationError, match="block fit"):
        loop.loop_fit(None, VDD, 2, 0.532, 1, [(0.532, 525e6), (0.3, 600e6)], 0.455)

    # An edge-delay fit without the reference buffer's part
    monkeypatch.setattr(loop, "filter_fit", fake.loop_filter)
    monkeypatch.setattr(fit, "edge_delay", lambda run_dir, vdd, nsel, vctrl: (0.62e-9, {"pfd": 0.48e-9}))
    with pytest.raises(ngspice.SimulationError, match="reference buffer"):
        loop.loop_fit(None, VDD, 2, 0.532, 1, [(0.532, 525e6), (0.3, 600e6)], 0.455)
