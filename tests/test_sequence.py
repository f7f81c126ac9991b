"""Lock time of the sequencer RTL around the model"""

from pathlib import Path

import pytest

from filar import model, sequence

FITS = Path(__file__).parent / "cases" / "fits"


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
