"""Loop bench: band choice, lock and power figures, inputs"""

import numpy as np
import pytest

from filar import edges, loop, ngspice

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
    assert loop.choose_band(at_hold, 11) == 1

    # Band 1 is 5.8 counts fast, band 2 is 0.6 counts slow
    at_hold = ring([640, 600, 545, 470, 425, 390, 360, 330])
    assert loop.choose_band(at_hold, 11) == 2


def test_band_search_asks_only_for_the_bands_it_visits():
    # Bits 4 and 2 are dropped, bit 1 kept; then band 1 and band 2 are counted
    at_hold = ring([640, 587, 510, 470, 425, 390, 360, 330])
    loop.choose_band(at_hold, 11)
    assert at_hold.asked == {1, 2, 4}

    # Every band too slow: the three bits and band 0
    at_hold = ring([500, 480, 460, 440, 420, 400, 380, 360])
    loop.choose_band(at_hold, 11)
    assert at_hold.asked == {0, 1, 2, 4}


def test_band_search_at_the_ends():
    print("every band too fast, then every band too slow")
    assert loop.choose_band(ring([900, 860, 820, 780, 740, 700, 660, 620]), 11) == 7
    assert loop.choose_band(ring([500, 480, 460, 440, 420, 400, 380, 360]), 11) == 0


def test_band_search_follows_the_ratio():
    at_hold = ring([587, 519, 466, 422, 388, 357, 331, 308])
    assert loop.choose_band(at_hold, 11) == 1
    assert loop.choose_band(at_hold, 9) == 2


class curve:
    """A falling tuning curve, f = f0 - k (vctrl - v0), noting each run's control voltage and bound."""

    def __init__(self, f0_mhz, slope_mhz_per_v, v0=0.5):
        self.f0, self.slope, self.v0 = f0_mhz * 1e6, slope_mhz_per_v * 1e6, v0
        self.runs = []

    def __call__(self, run_dir, vdd, band, vctrl, nsel, slowest=None, deck=None):
        self.runs.append((vctrl, slowest))
        return self.f0 - self.slope * (vctrl - self.v0)


def test_lock_voltage_lands_on_the_target_from_either_side(monkeypatch):
    # 540 MHz at 0.5 V falling 340 MHz/V: 550 MHz lies at 0.4706 V, on the low side
    ring_curve = curve(540, 340)
    monkeypatch.setattr(loop, "ring_frequency", ring_curve)
    vctrl = loop.lock_voltage(None, VDD, 1, 2, TARGET_MHZ * 1e6, (0.5, ring_curve(None, VDD, 1, 0.5, 2)))
    assert vctrl == pytest.approx(0.5 - 10 / 340, abs=1e-4)
    assert ring_curve.runs[1][0] == 0.3
    # The secant runs end early, bounded by the bracket's slower end
    assert all(slowest == pytest.approx(540e6) for _, slowest in ring_curve.runs[2:])

    # 560 MHz at 0.5 V: 550 MHz lies at 0.5294 V, on the high side
    ring_curve = curve(560, 340)
    monkeypatch.setattr(loop, "ring_frequency", ring_curve)
    vctrl = loop.lock_voltage(None, VDD, 1, 2, TARGET_MHZ * 1e6, (0.5, ring_curve(None, VDD, 1, 0.5, 2)))
    assert vctrl == pytest.approx(0.5 + 10 / 340, abs=1e-4)
    assert ring_curve.runs[1][0] == pytest.approx(VDD - 0.4)


def test_lock_voltage_fails_where_the_band_misses_the_target(monkeypatch):
    # 500 MHz at 0.5 V falling 100 MHz/V reaches only 520 MHz at the window's low end, 0.3 V
    ring_curve = curve(500, 100)
    monkeypatch.setattr(loop, "ring_frequency", ring_curve)
    with pytest.raises(ngspice.SimulationError, match="does not reach"):
        loop.lock_voltage(None, VDD, 1, 2, TARGET_MHZ * 1e6, (0.5, 500e6))


def write_loop_data(path, ref_edges, fb_edges, i_vdd, i_vddo, stop=loop.STOP, step=20e-12):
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

    columns = [time, clock(ref_edges), clock(fb_edges), np.full_like(time, 0.5),
               np.zeros_like(time), np.zeros_like(time),
               np.full_like(time, i_vdd), np.full_like(time, i_vddo)]
    header = "time v(ref_in) v(fb_clk) v(xdut.vctrl) v(xdut.up) v(xdut.dn) i(vdd) i(vddo)"
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row)
                                              for row in zip(*columns)) + "\n")


def test_judge_reads_the_largest_error_of_the_last_cycles_and_the_power(tmp_path):
    ref = np.arange(1e-9, loop.STOP - 10e-9, loop.REF_PERIOD)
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
    ref = np.arange(1e-9, loop.STOP - 10e-9, loop.REF_PERIOD)
    lag = np.full_like(ref, 10e-12)
    lag[-5] = -70e-12
    write_loop_data(tmp_path / "loop.dat", ref, ref + lag, i_vdd=-1e-3, i_vddo=-2e-3)
    lock_error, power = loop.judge(tmp_path, VDD)
    assert lock_error == pytest.approx(70e-12, abs=1e-12)
    assert power == pytest.approx(3.6e-3, rel=1e-3)


def test_judge_fails_on_a_short_run(tmp_path):
    ref = np.arange(1e-9, 200e-9, loop.REF_PERIOD)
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
