"""Phase-domain model: open loop, margins and the time-domain loop"""

import math

import numpy as np
import pytest

from filar import model


def plan_fit(**changes):
    """The plan's loop: Icp 20 uA, R 31 kOhm, C1 15 pF, C2 0.2 pF, 330 MHz/V at 550 MHz."""
    volts = np.linspace(0.0, 1.2, 13)
    values = dict(icp_up=20e-6, icp_dn=20e-6, resistor=31e3, c1=15e-12, c2=0.2e-12,
                  curves={0: (volts, 550e6 - 330e6 * (volts - 0.5))}, hold_voltage=0.5,
                  window=(0.3, 0.8))
    values.update(changes)
    return model.LoopFit(**values)


def test_filter_has_its_zero_and_pole():
    fit = plan_fit()
    zero = 1 / (2 * math.pi * fit.resistor * fit.c1)
    assert zero == pytest.approx(0.342e6, rel=0.01)
    # Far below the zero the filter is the total capacitance, far above the pole it is C2
    low = model.filter_impedance(2j * math.pi * 1e3, fit)
    high = model.filter_impedance(2j * math.pi * 1e9, fit)
    assert abs(low) * 2 * math.pi * 1e3 * (fit.c1 + fit.c2) == pytest.approx(1, rel=0.01)
    assert abs(high) * 2 * math.pi * 1e9 * fit.c2 == pytest.approx(1, rel=0.02)


def test_bandwidth_and_margin_of_the_plan():
    print("plan loop: about 3 MHz and 66 degrees; 55 degrees at 4.2 MHz with 1 ns and a 50 MHz pole")
    bandwidth, margin = model.bandwidth_and_margin(plan_fit(), 330e6, 11)
    assert bandwidth == pytest.approx(2.92e6, rel=0.03)
    assert margin == pytest.approx(66.4, abs=1.0)

    slowed = plan_fit(edge_delay=1e-9, vco_pole_hz=50e6)
    bandwidth, margin = model.bandwidth_and_margin(slowed, 330e6 * 1.4, 11)
    assert bandwidth == pytest.approx(4.04e6, rel=0.03)
    assert margin == pytest.approx(55.7, abs=1.0)


def test_bandwidth_follows_the_gain_over_the_ratio():
    low, _ = model.bandwidth_and_margin(plan_fit(), 330e6, 11)
    high, _ = model.bandwidth_and_margin(plan_fit(), 330e6, 9)
    assert 1.1 < high / low < 1.35


def test_curve_extends_along_its_end_slopes():
    fit = plan_fit()
    assert fit.frequency(0, 0.5) == pytest.approx(550e6)
    assert fit.frequency(0, 1.4) == pytest.approx(550e6 - 330e6 * 0.9)
    assert fit.kvco(0, 0.5) == pytest.approx(330e6)
    assert fit.lock_voltage(0, 517e6) == pytest.approx(0.6, abs=1e-4)
    assert fit.lock_voltage(0, 700e6) is None


def test_late_feedback_is_pulled_in():
    print("a feedback edge 1 ns late settles to under 20 ps within 75 reference cycles")
    loop = model.TimeDomainLoop(plan_fit(), band=0, ndiv=11, vctrl=0.5, phase_error=1e-9)
    errors = loop.run(75)
    assert errors[0] == pytest.approx(1e-9, rel=0.05)
    assert errors[5] < 0.1e-9
    assert np.max(np.abs(errors[-20:])) < 20e-12


def test_early_feedback_is_pulled_in_from_the_other_side():
    loop = model.TimeDomainLoop(plan_fit(), band=0, ndiv=11, vctrl=0.5, phase_error=-1e-9)
    errors = loop.run(75)
    assert errors[0] == pytest.approx(-1e-9, rel=0.05)
    assert errors[5] > -0.1e-9
    assert np.max(np.abs(errors[-20:])) < 20e-12


def test_weaker_pump_settles_more_slowly():
    strong = model.TimeDomainLoop(plan_fit(), band=0, ndiv=11, vctrl=0.5, phase_error=1e-9).run(12)
    weak = model.TimeDomainLoop(plan_fit(icp_up=10e-6, icp_dn=10e-6), band=0, ndiv=11, vctrl=0.5,
                                phase_error=1e-9).run(12)
    assert weak[3] > 2 * strong[3] > 0


def test_hold_keeps_vctrl_and_opens_the_pump():
    loop = model.TimeDomainLoop(plan_fit(), band=0, ndiv=11, vctrl=0.7, phase_error=3e-9)
    for _ in range(5):
        edges_in_period = loop.advance(vc_hold=True)
    assert loop.vctrl == pytest.approx(0.5)
    assert len(edges_in_period) == 1
    # The ring at 0.5 V runs 50 MHz after division by 11
    assert loop.feedback_edges[-1] - loop.feedback_edges[-2] == pytest.approx(20e-9, rel=1e-3)


def test_comparator_reads_the_duty_against_the_threshold():
    fit = plan_fit(duty_by_code=[48.0 + 0.3 * code for code in range(16)], duty_threshold=50.4)
    loop = model.TimeDomainLoop(fit)
    assert [loop.comp_out(code) for code in (7, 8, 9)] == [0, 0, 1]


def test_fit_survives_a_round_trip(tmp_path):
    fit = plan_fit(duty_by_code=[50.0] * 16, edge_delay=0.4e-9)
    model.save_fit(fit, tmp_path / "fit.json")
    again = model.load_fit(tmp_path / "fit.json")
    assert again.frequency(0, 0.62) == pytest.approx(fit.frequency(0, 0.62))
    assert again.edge_delay == fit.edge_delay and again.window == fit.window


def test_fit_with_a_missing_field_fails(tmp_path):
    path = tmp_path / "fit.json"
    model.save_fit(plan_fit(), path)
    text = path.read_text().replace('"resistor"', '"resistance"')
    path.write_text(text)
    with pytest.raises(TypeError):
        model.load_fit(path)


def test_spur_of_the_plan():
    print("1.5 fC a period at 330 MHz/V through the plan's filter: about -43 dBc")
    spur = model.reference_spur_dbc(plan_fit(), 330e6, 1.5e-15)
    sideband = 330e6 * 2 * 1.5e-15 * 50e6 * abs(model.filter_impedance(2j * math.pi * 50e6, plan_fit())) / 100e6
    assert spur == pytest.approx(20 * math.log10(sideband), abs=0.01)
    assert spur == pytest.approx(-43.1, abs=0.3)


def test_spur_grows_6_db_with_twice_the_charge_and_falls_behind_the_pole():
    single = model.reference_spur_dbc(plan_fit(), 330e6, 0.5e-15)
    assert model.reference_spur_dbc(plan_fit(), 330e6, -1.0e-15) - single == pytest.approx(6.02, abs=0.01)
    behind = model.reference_spur_dbc(plan_fit(vco_pole_hz=50e6), 330e6, 0.5e-15)
    assert single - behind == pytest.approx(3.01, abs=0.01)


def pfd_fit():
    """A ring that vctrl cannot move, so that each period's charge is the PFD's alone."""
    volts = np.array([0.0, 1.2])
    return plan_fit(icp_up=20e-6, icp_dn=15e-6, curves={0: (volts, np.array([550e6, 550e6]))},
                    edge_delay=1.2e-9, reset_pulse=0.43e-9)


def charge_a_period(fit, phase_error, periods=4):
    """Net charge into the filter a reference period in fC, counted between the reference edges."""
    half = fit.ref_period / 2
    loop = model.TimeDomainLoop(fit, band=0, ndiv=11, vctrl=0.5, phase_error=phase_error, lead=half)
    loop.advance(duration=half)
    stored = lambda: fit.c1 * loop.vc1 + fit.c2 * loop.vctrl
    loop.advance()
    before = stored()
    for _ in range(periods):
        loop.advance()
    assert loop.phase_errors()[-1] == pytest.approx(phase_error, abs=1e-12)
    return (stored() - before) / periods * 1e15


@pytest.mark.parametrize("phase_error", [0.8e-9, 0.2e-9, 1.6e-9])
def test_late_divider_gets_up_current_for_the_error_and_one_reset_pulse(phase_error):
    fit = pfd_fit()
    charge = charge_a_period(fit, phase_error)
    expected = (fit.icp_dn * fit.reset_pulse - fit.icp_up * (phase_error + fit.reset_pulse)) * 1e15
    print(f"divider {phase_error * 1e9:.1f} ns late: {charge:+.2f} fC a period, {expected:+.2f} fC expected")
    assert charge == pytest.approx(expected, rel=0.01)
    assert charge < 0


@pytest.mark.parametrize("phase_error", [-0.8e-9, -0.2e-9, -1.6e-9])
def test_late_reference_gets_down_current_for_the_error_and_one_reset_pulse(phase_error):
    fit = pfd_fit()
    charge = charge_a_period(fit, phase_error)
    expected = (fit.icp_dn * (-phase_error + fit.reset_pulse) - fit.icp_up * fit.reset_pulse) * 1e15
    print(f"reference {-phase_error * 1e9:.1f} ns late: {charge:+.2f} fC a period, {expected:+.2f} fC expected")
    assert charge == pytest.approx(expected, rel=0.01)
    assert charge > 0


def test_error_under_the_edge_delay_is_not_cut_to_one_reset_pulse():
    print("a divider 0.8 ns late, under the 1.2 ns edge delay, pulls in twice as hard as one 0.4 ns late")
    fit = pfd_fit()
    late = charge_a_period(fit, 0.8e-9) - charge_a_period(fit, 0.0)
    less = charge_a_period(fit, 0.4e-9) - charge_a_period(fit, 0.0)
    assert late == pytest.approx(2 * less, rel=0.01)
    assert late == pytest.approx(-fit.icp_up * 0.8e-9 * 1e15, rel=0.01)


def test_ring_answers_vctrl_after_its_lag():
    fit = plan_fit(vco_delay=3e-9)
    history = lambda at: 0.6 if at < -2e-9 else 0.5
    loop = model.TimeDomainLoop(fit, band=0, ndiv=11, vctrl=0.5, history=history)
    assert loop.frequency() == pytest.approx(fit.frequency(0, 0.6))
    loop.advance(duration=0.5e-9)
    assert loop.frequency() == pytest.approx(fit.frequency(0, 0.6))
    loop.advance(duration=1e-9)
    assert loop.frequency() == pytest.approx(fit.frequency(0, 0.5))


def test_ring_pole_starts_from_the_history_it_answers():
    fit = plan_fit(vco_delay=1e-9, vco_pole_hz=100e6)
    settled = model.TimeDomainLoop(fit, band=0, ndiv=11, vctrl=0.5)
    assert settled.vring == pytest.approx(0.5)
    # A step 1 ns before the start reaches the ring at the start, through the pole
    stepped = model.TimeDomainLoop(fit, band=0, ndiv=11, vctrl=0.5, history=lambda at: 0.6 if at < -1e-9 else 0.5)
    assert stepped.vring == pytest.approx(0.6, abs=0.01)
    stepped.advance(duration=2e-9)
    assert stepped.vring - 0.5 == pytest.approx(0.1 * math.exp(-2 * math.pi * 100e6 * 2e-9), rel=0.05)


def test_open_loop_carries_the_lag_and_pole():
    bare = model.open_loop(3e6, plan_fit(), 330e6, 11)
    late = model.open_loop(3e6, plan_fit(vco_delay=4.7e-9), 330e6, 11)
    assert math.degrees(np.angle(bare / late)) == pytest.approx(360 * 3e6 * 4.7e-9, abs=0.01)
    assert abs(late) == pytest.approx(abs(bare), rel=1e-9)
    assert model.bandwidth_and_margin(plan_fit(), 330e6, 11)[1] - model.bandwidth_and_margin(
        plan_fit(vco_delay=4.7e-9), 330e6, 11)[1] == pytest.approx(360 * 2.92e6 * 4.7e-9, rel=0.05)

    slowed = model.open_loop(3e6, plan_fit(vco_delay=3.5e-9, vco_pole_hz=150e6), 330e6, 11)
    expected = 360 * 3e6 * 3.5e-9 + math.degrees(math.atan(3e6 / 150e6))
    assert math.degrees(np.angle(bare / slowed)) == pytest.approx(expected, abs=0.01)
    assert abs(slowed) == pytest.approx(abs(bare) / math.hypot(1, 3e6 / 150e6), rel=1e-6)
