# ----------------------------------------------------------------------
# test_tuning.py   Band figures and calibration choices
# ----------------------------------------------------------------------
import pytest

from gendramclock import tuning


def law(f0=2.2e9, step=0.02, kvco=0.14):
    return lambda band, vdiff: f0 * (1 + step) ** band * (1 + kvco * vdiff)


def table_of(probe, extra=()):
    points = {(b, v): probe(b, v) for b in range(32) for v in (-0.5, -0.25, 0.0, 0.25, 0.5)}
    points.update(extra)
    return points


def test_band_figures_known_law():
    figures = tuning.band_figures(table_of(law()))
    assert figures["fmin_ghz"] == pytest.approx(2.2 * (1 - 0.035))
    assert figures["fmax_ghz"] == pytest.approx(2.2 * 1.02 ** 31 * 1.035)
    # top of a band at +0.5 V against the bottom of the next at -0.5 V
    assert figures["overlap_pct"] == pytest.approx((1.07 / (1.02 * 0.93) - 1) * 100)


def test_overlap_takes_the_least_pair_in_either_order():
    probe = law()
    low_first = table_of(probe)
    low_first[(3, 0.5)] = low_first[(4, -0.5)] * 1.01
    assert tuning.band_figures(low_first)["overlap_pct"] == pytest.approx(1.0)
    low_last = table_of(probe)
    low_last[(29, 0.5)] = low_last[(30, -0.5)] * 1.01
    assert tuning.band_figures(low_last)["overlap_pct"] == pytest.approx(1.0)


def test_clamp_point_sets_highest_frequency():
    figures = tuning.band_figures(table_of(law(), {(31, 0.7): 4.4e9}))
    assert figures["fmax_all_ghz"] == pytest.approx(4.4)


def test_nominal_gain_gives_code_21():
    choice = tuning.calibrate(law(kvco=0.12), 32)
    assert choice["icp_code"] == 21
    assert choice["kvco_rel"] == pytest.approx(0.12, rel=0.03)


def test_higher_gain_trims_pump_down():
    assert tuning.calibrate(law(kvco=0.15), 32)["icp_code"] < 21
    assert tuning.calibrate(law(kvco=0.09), 32)["icp_code"] > 21


def test_chosen_band_and_control_hit_target():
    probe = law()
    for n in (24, 28, 32):
        choice = tuning.calibrate(probe, n)
        assert probe(choice["band"], choice["vdiff"]) == pytest.approx(n * 100e6, rel=1e-6)
        assert abs(choice["vdiff"]) < 0.25


def test_target_outside_band_fails():
    with pytest.raises(tuning.CalibrationError):
        tuning.calibrate(law(f0=3.5e9), 24)
