"""Loop bench: band choice, lock and power figures, comparison with the model, inputs"""

import re
import shutil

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


def test_lock_voltage_times_the_ring_in_a_given_session(monkeypatch):
    # The bench's paused ring run stands in for a run a point, with the same bounds
    def no_run(*args, **kwargs):
        raise AssertionError("a ring run of its own was started")

    monkeypatch.setattr(ringtime, "ring_frequency", no_run)
    ring_curve = curve(540, 340)
    session = lambda band, vctrl, slowest=None: ring_curve(None, VDD, band, vctrl, 2, slowest)
    vctrl, points = ringtime.lock_voltage(None, VDD, 1, 2, TARGET_MHZ * 1e6, (0.5, 540e6), ring=session)
    assert vctrl == pytest.approx(0.5 - 10 / 340, abs=1e-4)
    assert ring_curve.runs[0] == (0.3, pytest.approx(540e6))
    assert points[0] == (0.5, 540e6) and len(points) == len(ring_curve.runs) + 1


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

    lock_error, power = loop.judge(tmp_path, VDD)
    print(f"lock error {lock_error * 1e12:.2f} ps, power {power * 1e3:.3f} mW")
    assert lock_error == pytest.approx(52e-12, abs=1e-12)
    assert power == pytest.approx(3.6e-3, rel=1e-3)


def test_judge_sees_an_early_divider_as_large_as_a_late_one(tmp_path):
    ref = np.arange(1e-9, loop.STOP - 10e-9, plan.REF_PERIOD)
    lag = np.full_like(ref, 10e-12)
    lag[-5] = -70e-12
    write_loop_data(tmp_path / "loop.dat", ref, ref + lag, i_vdd=-1e-3, i_vddo=-2e-3)
    lock_error, power = loop.judge(tmp_path, VDD)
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

def decaying(cycles, amplitude, final, tau=3.0):
    """A phase-error response ringing down to a final value."""
    index = np.arange(cycles)
    return final + amplitude * np.exp(-index / tau) * np.cos(index / 2)


def test_agreement_is_the_largest_difference_over_the_step_in_either_order():
    ref = 45e-9 + plan.REF_PERIOD * np.arange(45)
    run = decaying(45, 1e-9, 18e-12)
    model = decaying(45, 0.9e-9, -5e-12)
    share = loop.agreement(ref, run, ref, model)
    print(f"run against a model 10 % low: {share * 100:.2f} %")
    assert share == pytest.approx(0.10, abs=2e-3)

    # The step is the run's, so the order matters
    assert loop.agreement(ref, model, ref, run) == pytest.approx(0.1 / 0.9, abs=2e-3)


def test_agreement_sees_a_swapped_sign():
    ref = 45e-9 + plan.REF_PERIOD * np.arange(45)
    run = decaying(45, 1e-9, 18e-12)
    model = decaying(45, -1e-9, 18e-12)
    assert loop.agreement(ref, run, ref, model) == pytest.approx(2.0, abs=0.01)


def test_agreement_fails_on_missing_or_misaligned_responses():
    ref = 45e-9 + plan.REF_PERIOD * np.arange(45)
    run = decaying(45, 1e-9, 18e-12)
    with pytest.raises(edges.WaveformError, match="reference cycles"):
        loop.agreement(ref, run, ref[:-3], run[:-3])
    with pytest.raises(edges.WaveformError, match="miss"):
        loop.agreement(ref, run, ref + plan.REF_PERIOD, run)
    with pytest.raises(edges.WaveformError, match="one error"):
        loop.agreement(ref, run[:-1], ref, run)
    with pytest.raises(edges.WaveformError, match="only"):
        loop.agreement(ref[:10], run[:10], ref[:10], run[:10])

    # A run already settled at the comparison's start holds no step to compare
    flat = np.full(45, 18e-12)
    with pytest.raises(edges.WaveformError, match="too small"):
        loop.agreement(ref, flat, ref, flat)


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


def test_model_response_with_the_rings_dead_time_starts_on_its_error():
    # The ring still answers a vctrl 20 mV low before the start, so its divider phase is corrected
    slowed = typed_fit()
    slowed.vco_delay, slowed.vco_pole_hz = 3.5e-9, 150e6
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
    share, tail, response = loop.compare(tmp_path, VDD, typed_fit(), 1, 11, 40e-9)
    print(f"model against itself: {share * 100:.2f} %, tail {tail * 1e12:.2f} ps")
    assert share < 0.01
    assert response["ref"][0] == pytest.approx(45e-9, abs=1e-12)
    assert response["errors"][0] == pytest.approx(1e-9, abs=5e-12)

    share = loop.compare(tmp_path, VDD, typed_fit(icp=38e-6), 1, 11, 40e-9)[0]
    print(f"model with twice the pump current: {share * 100:.2f} %")
    assert share > 0.3


def test_compare_catches_a_pump_of_the_wrong_sign(tmp_path):
    model_run_file(tmp_path, typed_fit(), 1e-9, 0.455, 0.455)

    # The reversed loop runs away, so its edges may even slip a cycle, which fails the comparison
    try:
        share = loop.compare(tmp_path, VDD, typed_fit(icp=-19e-6), 1, 11, 40e-9)[0]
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
        loop.compare(tmp_path, VDD, typed_fit(), 1, 11, 40e-9)


class blocks:
    """Block fits that return fixed figures, noting the control voltage of each."""

    def __init__(self, up=19.1e-6, dn=18.9e-6):
        self.up, self.dn, self.asked = up, dn, []
        self.parts = {"reference_buffer": 60e-12, "pfd": 250e-12, "divider": 210e-12, "and": 100e-12}

    def pump(self, run_dir, vdd, levels):
        self.asked.append(("pump", tuple(levels)))
        point = fit.PumpPoint(levels[0], self.up, self.dn, 0.3e-15)
        return fit.PumpFit([point], 426e-12)

    def loop_filter(self, run_dir, vdd, vctrl):
        self.asked.append(("filter", vctrl))
        return 31.0e3, 15.0e-12, 0.2e-12

    def edge_delay(self, run_dir, vdd, nsel, vctrl):
        self.asked.append(("delay", vctrl))
        return 0.62e-9, dict(self.parts)

    def ring_step(self, run_dir, vdd, band, vctrl, nsel):
        self.asked.append(("step", band, vctrl))
        return 3.5e-9, 150e6


def test_fit_takes_the_curve_from_the_ring_runs_and_the_blocks_at_the_lock_voltage(monkeypatch):
    fake = blocks()
    for name in ("pump", "edge_delay", "ring_step"):
        monkeypatch.setattr(fit, name, getattr(fake, name))
    monkeypatch.setattr(loop, "filter_fit", fake.loop_filter)
    result, parts = loop.loop_fit(None, VDD, 2, 0.532, 1, [(0.532, 525e6), (0.3, 600e6), (0.455, 550e6)], 0.455)
    assert parts == fake.parts
    assert fake.asked == [("pump", (0.455,)), ("filter", 0.455), ("delay", 0.455), ("step", 1, 0.455)]
    assert list(result.curves[1][0]) == [0.3, 0.455, 0.532]
    assert result.frequency(1, 0.455) == pytest.approx(550e6)
    assert (result.icp_up, result.icp_dn) == (19.1e-6, 18.9e-6)
    assert (result.resistor, result.c1, result.c2) == (31.0e3, 15.0e-12, 0.2e-12)
    assert (result.edge_delay, result.reset_pulse) == (0.62e-9, 426e-12)
    assert (result.vco_delay, result.vco_pole_hz) == (3.5e-9, 150e6)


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

    # The stand-in needs the divider's own delay
    monkeypatch.setattr(loop, "filter_fit", fake.loop_filter)
    del fake.parts["divider"]
    with pytest.raises(ngspice.SimulationError, match="no divider part"):
        loop.loop_fit(None, VDD, 2, 0.532, 1, [(0.532, 525e6), (0.3, 600e6)], 0.455)


# Judged window and the model's tail in it

def test_agreement_takes_its_final_values_from_the_judged_window():
    # The run settles to 18 ps by edge 20 and then drifts; the window of edges 20 to 29 sees 18 ps
    ref = 45e-9 + plan.REF_PERIOD * np.arange(45)
    run = decaying(45, 1e-9, 18e-12)
    run[30:] += 40e-12
    model = decaying(45, 1e-9, 18e-12)
    window = (ref[20], ref[29])
    assert loop.agreement(ref, run, ref, model, window) == pytest.approx(0.04, abs=2e-3)
    with pytest.raises(edges.WaveformError, match="empty"):
        loop.agreement(ref, run, ref, model, (ref[29], ref[20]))


def test_window_tail_is_the_models_distance_from_its_own_final_value():
    ref = 45e-9 + plan.REF_PERIOD * np.arange(200)
    model = -10e-12 - 183e-12 * np.exp(-np.arange(200) / 30.0)
    window = (ref[60], ref[79])
    tail = loop.window_tail(ref, model, window)
    assert tail == pytest.approx(183e-12 * np.exp(-2.0), rel=1e-3)

    # Either sign of tail reads the same
    assert loop.window_tail(ref, -model, window) == pytest.approx(tail, rel=1e-9)


def test_window_tail_fails_on_a_model_still_moving_or_too_short():
    ref = 45e-9 + plan.REF_PERIOD * np.arange(120)
    slow = 183e-12 * np.exp(-np.arange(120) / 100.0)
    with pytest.raises(edges.WaveformError, match="still moves"):
        loop.window_tail(ref, slow, (ref[60], ref[79]))
    flat = np.zeros(120)
    with pytest.raises(edges.WaveformError, match="past the judged window"):
        loop.window_tail(ref, flat, (ref[95], ref[110]))
    garbled = flat.copy()
    garbled[3] = np.nan
    with pytest.raises(edges.WaveformError, match="finite"):
        loop.window_tail(ref, garbled, (ref[20], ref[39]))


# Ring and divider stand-in

def test_stand_in_curve_keeps_the_measured_points_and_the_end_slopes():
    volts = np.array([0.3, 0.5285, 0.532])
    hertz = np.array([624.26e6, 550.0e6, 548.86e6])
    curve_volts, curve_hertz = loop.stand_in_curve(volts, hertz)
    assert curve_volts.size == curve_hertz.size == loop.CURVE_POINTS
    assert np.all(np.diff(curve_volts) > 0)
    for volt, frequency in zip(volts, hertz):
        assert np.interp(volt, curve_volts, curve_hertz) == pytest.approx(frequency, rel=1e-12)

    # Beyond the ends the curve goes on along the end slopes, as the model's does
    model = typed_fit()
    model.curves = {2: (volts, hertz)}
    for volt in (0.1, 0.42, 0.53, 0.7, 0.9):
        assert np.interp(volt, curve_volts, curve_hertz) == pytest.approx(model.frequency(2, volt), rel=1e-9)


def test_stand_in_curve_fails_on_a_bad_curve():
    with pytest.raises(ngspice.SimulationError, match="rising"):
        loop.stand_in_curve([0.5, 0.3], [550e6, 600e6])
    with pytest.raises(ngspice.SimulationError, match="two or more"):
        loop.stand_in_curve([0.5], [550e6])
    with pytest.raises(ngspice.SimulationError, match="not positive"):
        loop.stand_in_curve([0.3, 0.5], [550e6, np.nan])
    with pytest.raises(ngspice.SimulationError, match="takes"):
        loop.stand_in_curve(np.linspace(0.3, 0.8, 7), np.linspace(600e6, 500e6, 7))


def test_stand_in_edge_width_gives_the_edge_time():
    # 10 to 90 % of tanh(x / w) spans 2 atanh(0.8) w of the cosine, which moves at
    # sin(5 pi / 11) 2 pi 50 MHz at its rising crossing
    width = loop.stand_in_width(11, 60e-12)
    assert width == pytest.approx(60e-12 * np.sin(5 * np.pi / 11) * 2 * np.pi * 50e6 / 2.1972, rel=1e-4)
    assert loop.stand_in_width(11, 120e-12) == pytest.approx(2 * width, rel=1e-12)


def test_stand_in_line_enters_the_fit_as_parameters():
    model = typed_fit()
    line = loop.stand_in_line(model, 1, 11, 3.65e-9, 80e-15)
    assert line.startswith("xring vctrl fb_clk vdd 0 ringdiv ndiv=11 lag=3.650000e-09 cin=8.000000e-14 ")
    assert re.search(r" v(\d)=0\.300000 f\1=0\.600375000 ", line)
    assert "f8=" in line and "f9=" not in line


# Ten-cycle run

def ring_and_divider(ndiv, ring_period=1 / 550e6, cycles=10, skip=None):
    ring = 5e-9 + ring_period * np.arange(ndiv * cycles + 1)
    feedback = ring[::ndiv] + 0.3e-9
    if skip is not None:
        feedback = np.delete(ring[::ndiv], skip) + 0.3e-9
    return ring, feedback[:-1]


def test_divider_counts_are_the_ring_cycles_of_each_divider_cycle():
    ring, feedback = ring_and_divider(11)
    assert loop.divider_counts(ring, feedback) == [11] * 9
    assert loop.divide_ratio(ring, feedback) == pytest.approx(11.0, rel=1e-9)

    # A divider that drops an edge counts 22 there
    ring, feedback = ring_and_divider(11, skip=4)
    assert loop.divider_counts(ring, feedback) == [11, 11, 11, 22, 11, 11, 11, 11]
    assert loop.divide_ratio(ring, feedback) == pytest.approx(99 / 8, rel=1e-9)
    ring, feedback = ring_and_divider(9)
    assert loop.divider_counts(ring, feedback) == [9] * 9


def test_divider_counts_fail_without_edges_to_count():
    ring, feedback = ring_and_divider(11)
    with pytest.raises(edges.WaveformError, match="two or more"):
        loop.divider_counts(ring, feedback[:1])
    with pytest.raises(edges.WaveformError, match="start before"):
        loop.divider_counts(ring[20:], feedback)
    with pytest.raises(edges.WaveformError, match="too few"):
        loop.divide_ratio(ring[:1], feedback)


def speeding_ring(step_at, before=550e6, after=556e6, stop=120e-9):
    """Ring edges at one frequency, then at another from step_at; vctrl 30 mV lower after it."""
    first = np.arange(0.0, step_at, 1 / before)
    second = first[-1] + 1 / after * np.arange(1, int((stop - first[-1]) * after) + 1)
    time = np.linspace(0.0, stop, 12001)
    vctrl = np.where(time < step_at, 0.53, 0.50)
    return time, vctrl, np.concatenate([first, second])


def test_correction_reads_the_ring_and_vctrl_on_either_side_of_the_stepped_edge():
    ref = 1e-9 + plan.REF_PERIOD * np.arange(6)
    time, vctrl, ring = speeding_ring(ref[3])
    (f_before, v_before), (f_after, v_after) = loop.correction(time, vctrl, ring, ref, 3)
    assert f_before == pytest.approx(550e6, rel=1e-6)
    assert f_after == pytest.approx(556e6, rel=1e-4)
    assert v_before == pytest.approx(0.53, abs=1e-4)
    assert v_after == pytest.approx(0.50, abs=1e-4)
    with pytest.raises(edges.WaveformError, match="whole reference cycle"):
        loop.correction(time, vctrl, ring, ref, 5)
    with pytest.raises(edges.WaveformError, match="ring edges"):
        loop.correction(time, vctrl, ring[:5], ref, 3)


def good_ten_cycles(**changes):
    result = {"counts": [11] * 9, "ratio": 11.0, "ring_shift": 0.011, "vctrl_shift": -0.03,
              "error_at_step": 1.0e-9, "error_last": 0.3e-9, "power": 4.3e-3}
    result.update(changes)
    return result


def test_correction_faults_catch_a_wrong_count_or_sign():
    assert loop.correction_faults(good_ten_cycles(), 11) == []
    assert "not 11" in loop.correction_faults(good_ten_cycles(counts=[11, 11, 10, 11]), 11)[0]
    assert "speed up" in loop.correction_faults(good_ten_cycles(ring_shift=-0.011), 11)[0]
    assert "discharge" in loop.correction_faults(good_ten_cycles(vctrl_shift=0.03), 11)[0]
    assert "grew" in loop.correction_faults(good_ten_cycles(error_last=1.2e-9), 11)[0]

    # Counts from a divide by 9 are wrong for a divide by 11, and the other way round
    assert loop.correction_faults(good_ten_cycles(counts=[9] * 9), 11)
    assert not loop.correction_faults(good_ten_cycles(counts=[9] * 9), 9)
    assert loop.correction_faults(good_ten_cycles(counts=[11] * 9), 9)


def test_cycle_power_averages_whole_reference_cycles():
    time = np.linspace(0.0, 240e-9, 24001)
    # 2 mA on vdd, with a 10 mA spike of 1 ns in every reference cycle, and 1 mA on vddo
    spike = (np.mod(time, plan.REF_PERIOD) < 1e-9) * 10e-3
    power = loop.cycle_power(time, [-(2e-3 + spike), np.full_like(time, -1e-3)], VDD, 230e-9, 8)
    assert power == pytest.approx(VDD * (3e-3 + 10e-3 / 20), rel=2e-3)
    with pytest.raises(edges.WaveformError, match="does not hold"):
        loop.cycle_power(time, [np.zeros_like(time)], VDD, 150e-9, 8)


def test_stand_in_runs_its_divider_at_the_curves_frequency_over_the_ratio(tmp_path):
    # Band 1 at 0.7 V: 550 - 325 x 0.245 = 470.375 MHz, on the curve's last fitted segment,
    # so fb runs at a period of 11 / 470.375 MHz, with its first edge where the phase is preset
    model = typed_fit()
    shutil.copy(loop.STAND_IN, tmp_path / loop.STAND_IN.name)
    (tmp_path / "cells.spice").write_text("* no cells\n")
    deck = f"""* stand-in at a fixed vctrl
.include {loop.STAND_IN.name}
vdd vdd 0 1.2
vctrl vctrl 0 0.7
{loop.stand_in_line(model, 1, 11, 3.65e-9, 80e-15)}
.ic v(xring.phase)=-0.25
.tran 50p 120n 0 50p
.control
run
set wr_singlescale
set wr_vecnames
wrdata fb.dat v(fb_clk)
.endc
.end
"""
    ngspice.run(deck, tmp_path, name="stand_in")
    wave = edges.read_wrdata(tmp_path / "fb.dat")
    rising = edges.crossings(wave["time"], wave["v(fb_clk)"], VDD / 2, "rising")
    period = 11 / 470.375e6
    print(f"stand-in divider edges {rising * 1e9} ns")
    assert np.diff(rising) == pytest.approx(np.full(rising.size - 1, period), rel=1e-3)
    assert rising[0] == pytest.approx(0.25 * period + 20e-12, abs=30e-12)
