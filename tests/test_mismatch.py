"""Mismatch sample statistics and headers"""

import math

import pytest

from filar import mismatch


def test_statistics_gives_mean_and_sample_sigma():
    print("two samples 1 and 3: mean 2, sample sigma root 2")
    table = mismatch.statistics([{"duty": 1.0, "cin": 50.0}, {"duty": 3.0, "cin": 50.0}])
    assert table["duty"] == pytest.approx((2.0, math.sqrt(2.0)), rel=1e-9)
    assert table["cin"] == pytest.approx((50.0, 0.0))


def test_statistics_of_a_known_spread():
    print("values 49, 50, 51, 50: sigma of the sample is 0.8165")
    samples = [{"duty": value} for value in (49.0, 50.0, 51.0, 50.0)]
    mean, sigma = mismatch.statistics(samples)["duty"]
    assert mean == pytest.approx(50.0)
    assert sigma == pytest.approx(math.sqrt(2.0 / 3.0), rel=1e-9)


def test_statistics_refuses_a_sample_without_a_figure():
    print("a sample that lost a figure must fail")
    with pytest.raises(ValueError, match="duty"):
        mismatch.statistics([{"duty": 1.0, "cin": 2.0}, {"cin": 2.0}])


def test_statistics_refuses_a_single_sample():
    with pytest.raises(ValueError):
        mismatch.statistics([{"duty": 1.0}])


@pytest.mark.parametrize("order", [("x", "xb"), ("xb", "x")])
def test_worst_sigma_picks_the_widest_in_either_order(order):
    print(f"widest spread among {order}")
    table = {"x": (50.0, 0.3), "xb": (49.0, 0.5)}
    assert mismatch.worst_sigma(table, list(order)) == ("xb", 0.5)


def test_worst_sigma_refuses_an_unknown_figure():
    with pytest.raises(ValueError, match="yb"):
        mismatch.worst_sigma({"x": (50.0, 0.3)}, ["x", "yb"])


def test_header_takes_the_mismatch_sections_and_the_seed(tmp_path):
    print("slow corner header with seed 7 and a swing of 0.39 V")
    text = mismatch.mismatch_header("slow", tmp_path, 7, [("swing", "0.39")])
    assert "cornerMOSlv.lib mos_ss_mismatch" in text
    assert "cornerRES.lib res_wcs_mismatch" in text
    assert "cornerCAP.lib cap_wcs_mismatch" in text
    assert "cornerDIO.lib dio_ss\n" in text
    assert "_mismatch_mismatch" not in text
    assert ".option seed=7" in text and ".param swing=0.39" in text
    assert ".temp 125" in text


def test_header_refuses_seed_zero(tmp_path):
    with pytest.raises(ValueError):
        mismatch.mismatch_header("tt", tmp_path, 0)


def test_garbled_parameter_is_refused():
    import argparse
    with pytest.raises(argparse.ArgumentTypeError):
        mismatch.parse_param("swing0.39")
    assert mismatch.parse_param("swing=0.39") == ("swing", "0.39")


def test_missing_deck_fails(tmp_path, capsys):
    print("a deck that is not there must fail before any run")
    assert mismatch.main([str(tmp_path / "missing.spice"), "--seeds", "12"]) != 0
    assert "no deck" in capsys.readouterr().err


def test_one_seed_fails(tmp_path, capsys):
    deck = tmp_path / "deck.spice"
    deck.write_text("* empty\n.end\n")
    assert mismatch.main([str(deck), "--seeds", "1"]) != 0
    assert "two or more" in capsys.readouterr().err


def test_header_without_a_mos_section_fails(monkeypatch, tmp_path):
    print("a corner header that names no MOS library must not run unsampled")
    monkeypatch.setattr(mismatch.corners, "header", lambda name, root: ".temp 27\n.param vdd=1.2\n")
    with pytest.raises(ValueError, match="MOS"):
        mismatch.mismatch_header("tt", tmp_path, 1)
