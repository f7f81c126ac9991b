import pytest

from filar import plan

# Ring at the hold voltage at tt, band by band (MHz), with band 2 at a count of 32.08 at ÷11
BORDERLINE = {0: 655.0, 1: 600.2, 2: 551.32, 3: 494.43, 4: 447.36, 5: 410.0, 6: 380.0, 7: 350.0}


def asked(frequencies):
    bands = []

    def frequency_at_hold(band):
        bands.append(band)
        return frequencies[band] * 1e6
    return bands, frequency_at_hold


def test_a_clear_search_reaches_only_the_bands_it_visits():
    print("bands 9 % apart, every count far from the window: the search's own bands")
    frequencies = {band: 640.0 / 1.09 ** band for band in range(8)}
    for ndiv in (9, 10, 11):
        searched, at_hold = asked(frequencies)
        chosen = plan.choose_band(at_hold, ndiv)
        reached = plan.reachable_bands(asked(frequencies)[1], ndiv)
        assert set(searched) <= reached
        assert chosen in reached
        assert len(reached) <= 5


def test_a_count_within_one_of_the_window_reaches_both_branches():
    print("band 2 counts 32.08 at divide by 11: the logic may keep or clear bit 2")
    searched, at_hold = asked(BORDERLINE)
    assert plan.choose_band(at_hold, 11) == 2
    assert 1 not in searched
    reached = plan.reachable_bands(asked(BORDERLINE)[1], 11)
    assert {1, 2, 3, 4} <= reached

    # The same just under the window, 31.92 counts
    below = {**BORDERLINE, 2: 548.6}
    searched, at_hold = asked(below)
    assert plan.choose_band(at_hold, 11) == 2
    assert 3 not in searched
    assert {1, 2, 3, 4} <= plan.reachable_bands(asked(below)[1], 11)


def test_reachable_bands_asks_for_each_band_it_returns():
    requested, at_hold = asked(BORDERLINE)
    reached = plan.reachable_bands(at_hold, 11)
    assert reached <= set(requested)


def test_a_missing_band_fails():
    with pytest.raises(KeyError):
        plan.reachable_bands(asked({4: 447.36})[1], 11)


# Code pins

def test_pwl_steps_only_where_the_bit_changes():
    text = plan.pwl([(0.0, 0), (10e-9, 1), (20e-9, 1), (30e-9, 0)], 0, 1.2)
    assert text == "pwl(0 0 1.000000e-08 0 1.005000e-08 1.2 3.000000e-08 1.2 3.005000e-08 0)"


def test_band_pins_follow_their_own_name_and_width():
    text = plan.code_pins(1.2, "band", 3, [(0.0, 6), (10e-9, 1)])
    lines = {line.split()[0]: line for line in text.splitlines() if not line.startswith("*")}
    assert set(lines) == {"vband0", "xbuf_band0", "vband1", "xbuf_band1", "vband2", "xbuf_band2"}
    assert lines["vband0"].startswith("vband0 src_band0 0 pwl(0 0 1.000000e-08 0 1.005000e-08 1.2")
    assert lines["vband2"].endswith("pwl(0 1.2 1.000000e-08 1.2 1.005000e-08 0)")
    assert lines["xbuf_band1"] == "xbuf_band1 band1 src_band1 vbench 0 sg13g2_buf_1"
