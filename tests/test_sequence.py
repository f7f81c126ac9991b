"""Lock time of the sequencer RTL around the model"""

from pathlib import Path

import pytest

from filar import model, sequence

FITS = Path(__file__).parent / "cases" / "fits"


def test_railed_loop_holds_vctrl_at_ground():
    print("every band 40 % slow at divide-by-11: the model alone pulls vctrl below ground, the railed one stops there")
    fit = model.load_fit(FITS / "tt.json")
    fit.curves = {band: (volts, hertz * 0.6) for band, (volts, hertz) in fit.curves.items()}
    free = model.TimeDomainLoop(fit, band=0, ndiv=11)
    railed = sequence.RailedLoop(fit, band=0, ndiv=11)
    for _ in range(300):
        free.advance()
        railed.advance()
    assert free.vctrl < -0.2
    assert railed.vctrl == pytest.approx(0.0, abs=0.01) and railed.vc1 == pytest.approx(0.0, abs=0.01)
    assert railed.frequency() < 0.9 * 550e6


def test_railed_loop_holds_vctrl_at_the_supply():
    print("every band 2.5 times fast at divide-by-9: the railed loop stops at 1.2 V")
    fit = model.load_fit(FITS / "tt.json")
    fit.curves = {band: (volts, hertz * 2.5) for band, (volts, hertz) in fit.curves.items()}
    railed = sequence.RailedLoop(fit, band=7, ndiv=9)
    for _ in range(300):
        railed.advance()
    assert railed.vctrl == pytest.approx(1.2, abs=0.01) and railed.vc1 == pytest.approx(1.2, abs=0.01)
    assert railed.frequency() > 1.1 * 450e6


def test_lock_time_at_tt(tmp_path):
    print("lock time at tt and divide-by-11: BIAS, BAND, about five LOCK windows and TRIM, 11 to 15 us")
    fit = model.load_fit(FITS / "tt.json")
    micro = sequence.lock_time_us(fit, 11, tmp_path)
    assert 11.0 < micro < 15.0


def test_lock_time_raises_without_lock(tmp_path):
    print("a ring 40 % slow reaches RUN with lock_fail, which is no lock time")
    fit = model.load_fit(FITS / "tt.json")
    fit.curves = {band: (volts, hertz * 0.6) for band, (volts, hertz) in fit.curves.items()}
    with pytest.raises(sequence.SimulationError, match="without lock"):
        sequence.lock_time_us(fit, 11, tmp_path)


def test_lock_time_raises_when_the_bench_fails(tmp_path):
    fit = model.load_fit(FITS / "tt.json")
    print("an empty trim table stops the bench at its first strobe")
    fit.duty_by_code = []
    with pytest.raises(sequence.SimulationError):
        sequence.lock_time_us(fit, 10, tmp_path)


def test_lock_time_rejects_a_ratio_out_of_range(tmp_path):
    with pytest.raises(ValueError):
        sequence.lock_time_us(model.load_fit(FITS / "tt.json"), 12, tmp_path)
