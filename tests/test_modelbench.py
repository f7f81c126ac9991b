"""Model bench: worst figures over the divide ratios and its inputs"""

import pytest

from filar import fit, modelbench


@pytest.mark.parametrize("order", [(9, 10, 11), (11, 10, 9)])
def test_worst_figures_in_either_order(order):
    values = {9: {"bandwidth": 3.9e6, "margin": 61.0, "spur": -47.0},
              10: {"bandwidth": 3.1e6, "margin": 64.0, "spur": -44.0},
              11: {"bandwidth": 2.4e6, "margin": 66.0, "spur": -49.0}}
    worst = modelbench.worst_figures({ndiv: values[ndiv] for ndiv in order})
    assert worst == {"bandwidth_low": 2.4e6, "bandwidth_high": 3.9e6, "margin": 61.0, "spur": -44.0}


def test_worst_figures_need_a_ratio():
    with pytest.raises(fit.FitError):
        modelbench.worst_figures({})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_mismatch_charge_takes_the_largest_difference_with_its_sign(order):
    points = [fit.PumpPoint(0.3, 18.8e-6, 19.0e-6, 0.0), fit.PumpPoint(0.8, 19.5e-6, 18.9e-6, 0.0)]
    pump = fit.PumpFit([points[index] for index in order], 400e-12)
    assert modelbench.pump_mismatch_charge(pump) == pytest.approx(0.6e-6 * 400e-12)


def test_model_bench_fails_without_signoff_inputs(fails_without_signoff_inputs):
    fails_without_signoff_inputs(modelbench.main, {"SIGNOFF_VDD": "1.2", "SIGNOFF_NDIV": "11"})
