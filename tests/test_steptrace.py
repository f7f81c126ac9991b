"""Step trace: node lags and wrong-way starts from known answers"""

import math

import numpy as np
import pytest

from filar import steptrace

STEP_AT = 65e-9
PERIOD = 1.84e-9


def node(delay=0.0, tau=0.0, dip=0.0, ripple=0.0, change=-0.04, stop=97e-9, dip_peak=1.5e-9):
    """A node that steps by change after a dead time and through a pole, with a wrong-way dip
    that peaks dip_peak after the step and a ripple at the ring's frequency."""
    time = np.arange(40e-9, stop, 2e-12)
    late = np.maximum(time - STEP_AT - delay, 0.0)
    share = np.where(late > 0, 1 - (np.exp(-late / tau) if tau > 0 else 0.0), 0.0)
    after = np.maximum(time - STEP_AT, 0.0)
    share -= dip * (after / dip_peak) * np.exp(1 - after / dip_peak)
    values = 0.5 + change * share + ripple * np.sin(2 * math.pi * time / PERIOD)
    return time, values


@pytest.mark.parametrize("delay, tau", [(0.0, 2.0e-9), (2.2e-9, 0.0), (1.5e-9, 1.2e-9)])
def test_node_lag_is_its_dead_time_plus_its_time_constant(delay, tau):
    time, values = node(delay, tau, ripple=3e-3)
    change, lag, wrong = steptrace.node_lag(time, values, STEP_AT, PERIOD, STEP_AT + 10e-9)
    print(f"dead time {delay * 1e9:.1f} ns and tau {tau * 1e9:.1f} ns: lag {lag * 1e9:.3f} ns")
    assert lag == pytest.approx(delay + tau, abs=0.03e-9)
    assert change == pytest.approx(-0.04, rel=0.01)
    assert wrong == pytest.approx(0.0, abs=1e-3)


def test_node_lag_doubles_and_counts_a_wrong_way_start():
    _, short, _ = steptrace.node_lag(*node(1.0e-9, 1.0e-9), STEP_AT, PERIOD, STEP_AT + 10e-9)
    _, long, _ = steptrace.node_lag(*node(2.0e-9, 2.0e-9), STEP_AT, PERIOD, STEP_AT + 10e-9)
    assert long / short == pytest.approx(2.0, rel=0.02)

    # A dip of 20 % of the change peaking at 1.5 ns adds e times 1.5 ns times its share; the
    # ring period's average takes about 6 % off its depth
    change, lag, wrong = steptrace.node_lag(*node(3.0e-9, 0.0, dip=0.2, change=0.013), STEP_AT, PERIOD,
                                            STEP_AT + 10e-9)
    print(f"dip of 20 %: lag {lag * 1e9:.3f} ns, most wrong way {wrong:+.1%}")
    assert change == pytest.approx(0.013, rel=0.01)
    assert wrong == pytest.approx(-0.2 * 0.94, abs=0.01)
    assert lag == pytest.approx(3.0e-9 + 0.2 * math.e * 1.5e-9, abs=0.05e-9)

    # A falling node's dip goes up
    _, _, falling = steptrace.node_lag(*node(3.0e-9, 0.0, dip=0.2, change=-0.013), STEP_AT, PERIOD,
                                       STEP_AT + 10e-9)
    assert falling == pytest.approx(wrong, abs=1e-3)


def test_node_lag_refuses_a_short_or_garbled_trace_and_skips_a_still_node():
    time, values = node(1.0e-9, 1.0e-9)
    with pytest.raises(steptrace.TraceError, match="must run"):
        steptrace.node_lag(time[time < 80e-9], values[time < 80e-9], STEP_AT, PERIOD, STEP_AT + 10e-9)
    holed = values.copy()
    holed[100] = np.nan
    with pytest.raises(steptrace.TraceError, match="not finite"):
        steptrace.node_lag(time, holed, STEP_AT, PERIOD, STEP_AT + 10e-9)
    with pytest.raises(steptrace.TraceError, match="not finite"):
        steptrace.node_lag(time, values[:-1], STEP_AT, PERIOD, STEP_AT + 10e-9)
    change, lag, wrong = steptrace.node_lag(time, np.full_like(time, 0.5), STEP_AT, PERIOD, STEP_AT + 10e-9)
    assert change == pytest.approx(0.0) and lag is None and wrong is None


def test_node_lag_leaves_a_change_under_its_ripple_untimed():
    # A wobble far below the ring's frequency survives the period's average
    time, values = node(1.0e-9, 1.0e-9, change=-2e-3)
    wobble = 1e-3 * np.sin(2 * math.pi * time / 7.3e-9)
    change, lag, _ = steptrace.node_lag(time, values + wobble, STEP_AT, PERIOD, STEP_AT + 20e-9)
    assert lag is None and abs(change) < 5e-3
    _, lag, _ = steptrace.node_lag(time, values + 0.05 * wobble, STEP_AT, PERIOD, STEP_AT + 20e-9)
    assert lag == pytest.approx(2.0e-9, abs=0.3e-9)


def ring_crossings(frequency, jump, lag, stop=97e-9):
    time = np.linspace(40e-9, stop, 400001)
    phase = frequency * time + jump * np.maximum(time - STEP_AT - lag, 0.0)
    return np.interp(np.arange(math.ceil(2 * phase[0]), math.floor(2 * phase[-1]) + 1) / 2, phase, time)


@pytest.mark.parametrize("lag", [2.3e-9, 4.7e-9, 13.5e-9])
def test_ring_lag_takes_a_lag_of_any_length(lag):
    found, frequency, jump = steptrace.ring_lag(ring_crossings(543e6, -60e6, lag, 125e-9), STEP_AT, 55e-9, 115e-9)
    print(f"lag {lag * 1e9:.1f} ns: found {found * 1e9:.3f} ns")
    assert found == pytest.approx(lag, abs=0.02e-9)
    assert (frequency, jump) == (pytest.approx(543e6, rel=1e-4), pytest.approx(-60e6, rel=0.01))


def test_ring_lag_refuses_garbled_short_or_still_rings():
    crossings = ring_crossings(543e6, 12.7e6, 4.7e-9)
    shuffled = crossings.copy()
    shuffled[[-5, -4]] = shuffled[[-4, -5]]
    with pytest.raises(steptrace.fit.FitError, match="out of order"):
        steptrace.ring_lag(shuffled, STEP_AT, 55e-9, 87e-9)
    holed = crossings.copy()
    holed[30] = np.inf
    with pytest.raises(steptrace.fit.FitError, match="not finite"):
        steptrace.ring_lag(holed, STEP_AT, 55e-9, 87e-9)
    with pytest.raises(steptrace.fit.FitError, match="crossings before"):
        steptrace.ring_lag(crossings[crossings < 88e-9], STEP_AT, 55e-9, 87e-9)
    with pytest.raises(steptrace.fit.FitError, match="too little"):
        steptrace.ring_lag(ring_crossings(543e6, 0.0, 4.7e-9), STEP_AT, 55e-9, 87e-9)


def test_ring_wrong_way_reads_a_slower_first_period():
    frequency, jump = 543e6, 12.7e6
    time = np.linspace(40e-9, 97e-9, 200001)
    after = np.maximum(time - STEP_AT, 0.0)
    late = np.maximum(after - 2e-9, 0.0)
    rate = frequency + jump * np.where(late > 0, 1 - np.exp(-late / 1e-9), 0.0) \
        - 0.1 * jump * (after / 1e-9) * np.exp(1 - after / 1e-9)
    phase = np.concatenate([[0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(time))])
    crossings = np.interp(np.arange(0, math.floor(2 * phase[-1]) + 1) / 2, phase, time)
    wrong = steptrace.ring_wrong_way(crossings, STEP_AT, frequency, jump)
    print(f"ring dips by {wrong:+.1%} of its step")
    assert -0.1 < wrong < -0.03
    with pytest.raises(steptrace.TraceError, match="no ring period"):
        steptrace.ring_wrong_way(crossings[crossings < STEP_AT], STEP_AT, frequency, jump)


def wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows))


def ring_columns(frequency=543e6, jump=12.7e6, lag=3.0e-9):
    time = np.arange(0.0, 97e-9, 5e-12)
    phase = frequency * time + jump * np.maximum(time - STEP_AT - lag, 0.0)
    swing = 0.1 * np.sin(2 * math.pi * phase)
    columns = {"time": time, "v(xvco.x_p)": 0.9 + swing, "v(xvco.x_n)": 0.9 - swing}
    for number, name in enumerate(steptrace.BIAS_NODES):
        late = np.maximum(time - STEP_AT - 0.5e-9 * number, 0.0)
        columns[f"v({name})"] = 0.5 + 0.01 * np.minimum(late / 1e-9, 1.0)
    return columns


def test_trace_times_every_node_of_a_run(monkeypatch, tmp_path):
    written = {}

    def run(deck, run_dir, name):
        written["deck"] = deck
        wrdata(tmp_path / "step.dat", ring_columns())

    monkeypatch.setattr(steptrace.ngspice, "run", run)
    lag, figures = steptrace.trace(tmp_path, 1.2, 0, 0.55, 2, size=-0.5, stop=97e-9, log=print)
    assert "pwl(0 0.3000" in written["deck"] and "0.8000)" in written["deck"]
    assert ".tran 20p 9.7e-08" in written["deck"]
    assert lag == pytest.approx(3.0e-9, abs=0.05e-9)
    for number, name in enumerate(steptrace.BIAS_NODES):
        change, node_lag, wrong = figures[name]
        assert change == pytest.approx(0.01, rel=0.01)
        assert node_lag == pytest.approx(0.5e-9 * number + 0.5e-9, abs=0.03e-9)

    # Read the same run again without ngspice
    written.clear()
    assert steptrace.trace(tmp_path, 1.2, 0, 0.55, 2, simulate=False, log=print)[0] == pytest.approx(lag)
    assert not written


def test_trace_fails_on_a_missing_run_or_node(monkeypatch, tmp_path):
    monkeypatch.setattr(steptrace.ngspice, "run", lambda deck, run_dir, name: None)
    with pytest.raises(steptrace.edges.WaveformError, match="no such"):
        steptrace.trace(tmp_path, 1.2, 2, 0.566, 2, log=lambda text: None)

    columns = ring_columns()
    del columns["v(xvco.vbp)"]
    monkeypatch.setattr(steptrace.ngspice, "run", lambda deck, run_dir, name: wrdata(tmp_path / "step.dat", columns))
    with pytest.raises(steptrace.TraceError, match="xvco.vbp"):
        steptrace.trace(tmp_path, 1.2, 2, 0.566, 2, log=lambda text: None)
