"""Ring range figures"""

import pytest

from filar import ring


def test_range_figures_from_the_window_ends():
    fastest = [690, 615, 554, 503]
    slowest = [512, 455, 410, 372]
    f_low, f_high, overlap = ring.range_figures(fastest, slowest)
    assert (f_low, f_high) == (372, 690)
    # Overlaps: 615 - 512 = 103, 554 - 455 = 99, 503 - 410 = 93
    assert overlap == 93


def test_least_overlap_is_found_wherever_it_lies():
    print("the narrowest overlap first, then last")
    assert ring.range_figures([700, 520, 470], [510, 450, 400])[2] == 10
    assert ring.range_figures([700, 620, 452], [510, 450, 400])[2] == 2


def test_bands_that_do_not_meet_give_a_negative_overlap():
    assert ring.range_figures([700, 480], [600, 400])[2] == -120


def test_too_few_bands_fail():
    with pytest.raises(ValueError):
        ring.range_figures([700], [600])
    with pytest.raises(ValueError):
        ring.range_figures([700, 600], [600])


def test_signoff_run_without_its_files_fails(fails_without_signoff_inputs):
    fails_without_signoff_inputs(ring.main, {"SIGNOFF_VDD": "1.2"})
