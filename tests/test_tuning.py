# ----------------------------------------------------------------------
# test_tuning.py   Band figures, drift and calibration choices
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from gendramclock import tuning

CONTROLS = (-0.5, -0.25, 0.0, 0.25, 0.5)


def law(f0=1.8e9, step=0.0135, kvco=0.135):
    return lambda band, vdiff: f0 * (1 + step) ** band * (1 + kvco * vdiff)


def table_of(probe, extra=()):
    points = {(b, v): probe(b, v) for b in range(tuning.BANDS) for v in CONTROLS}
    points.update(extra)
    return points


# ----------------------------------------------------------------------
# Band figures
# ----------------------------------------------------------------------
def test_band_figures_known_law():
    figures = tuning.band_figures(table_of(law()))
    assert figures["fmin_ghz"] == pytest.approx(1.8 * (1 - 0.135 * 0.25))
    assert figures["fmax_ghz"] == pytest.approx(1.8 * 1.0135 ** 63 * (1 + 0.135 * 0.25))
    # top of a band at +0.5 V against the bottom of the next at -0.5 V
    assert figures["overlap_pct"] == pytest.approx((1.0675 / (1.0135 * 0.9325) - 1) * 100)
    assert figures["step_pct"] == pytest.approx(1.35)
    assert figures["halfspan_pct"] == pytest.approx(6.75)
    assert figures["kvco_min_pct"] == pytest.approx(13.5)
    assert figures["kvco_max_pct"] == pytest.approx(13.5)


def test_overlap_takes_the_least_pair_in_either_order():
    probe = law()
    low_first = table_of(probe)
    low_first[(3, 0.5)] = low_first[(4, -0.5)] * 1.01
    assert tuning.band_figures(low_first)["overlap_pct"] == pytest.approx(1.0)
    low_last = table_of(probe)
    low_last[(61, 0.5)] = low_last[(62, -0.5)] * 1.01
    assert tuning.band_figures(low_last)["overlap_pct"] == pytest.approx(1.0)


def test_step_takes_the_largest_in_either_order():
    for band in (2, 60):
        table = table_of(law())
        table[(band + 1, 0.0)] = table[(band, 0.0)] * 1.05
        assert tuning.band_figures(table)["step_pct"] == pytest.approx(5.0)


def test_falling_step_counts_by_its_size():
    # a fall at the top code, where no rise follows it
    table = table_of(law())
    table[(63, 0.0)] = table[(62, 0.0)] / 1.2
    assert tuning.band_figures(table)["step_pct"] == pytest.approx(20.0)


def test_halfspan_takes_the_shorter_side():
    for vdiff, scale in ((0.5, 1.04), (-0.5, 0.97)):
        table = table_of(law())
        table[(10, vdiff)] = table[(10, 0.0)] * scale
        assert tuning.band_figures(table)["halfspan_pct"] == pytest.approx(abs(scale - 1) * 100)


def test_kvco_least_and_greatest_over_bands():
    table = table_of(law())
    centre = table[(5, 0.0)]
    table[(5, 0.25)], table[(5, -0.25)] = centre * 1.03, centre * 0.97
    centre = table[(50, 0.0)]
    table[(50, 0.25)], table[(50, -0.25)] = centre * 1.04, centre * 0.96
    figures = tuning.band_figures(table)
    assert figures["kvco_min_pct"] == pytest.approx(12.0)
    assert figures["kvco_max_pct"] == pytest.approx(16.0)


def test_clamp_point_sets_highest_frequency():
    figures = tuning.band_figures(table_of(law(), {(63, 0.7): 6.0e9}))
    assert figures["fmax_all_ghz"] == pytest.approx(6.0)


def test_missing_point_fails():
    table = table_of(law())
    del table[(40, 0.25)]
    with pytest.raises(tuning.TuningError):
        tuning.band_figures(table)


def test_band_table_of_32_fails():
    table = {(b, v): law()(b, v) for b in range(32) for v in CONTROLS}
    with pytest.raises(tuning.TuningError):
        tuning.band_figures(table)


def test_zero_frequency_fails():
    table = table_of(law())
    table[(7, 0.0)] = 0.0
    with pytest.raises(tuning.TuningError):
        tuning.band_figures(table)


# ----------------------------------------------------------------------
# Drift
# ----------------------------------------------------------------------
def test_nearest_band_to_target():
    table = table_of(law())
    band = tuning.nearest_band(table, 3.2e9)
    assert band == round(math.log(3.2 / 1.8) / math.log(1.0135))


def test_drift_is_a_size_in_both_directions():
    assert tuning.drift_percent(3.2e9, 3.264e9) == pytest.approx(2.0)
    assert tuning.drift_percent(3.2e9, 3.136e9) == pytest.approx(2.0)


def test_drift_of_a_missing_frequency_fails():
    with pytest.raises(tuning.TuningError):
        tuning.drift_percent(3.2e9, 0.0)


# ----------------------------------------------------------------------
# Frequency in a window
# ----------------------------------------------------------------------
def sine(frequency, duty=0.5, stop=5e-9, points=5001):
    t = np.linspace(0.0, stop, points)
    phase = (t * frequency) % 1.0
    # a duty cycle away from 50% moves the falling crossing only
    v = np.where(phase < duty, np.sin(np.pi * phase / duty), -np.sin(np.pi * (phase - duty) / (1 - duty)))
    return t, v


def test_window_frequency_known_sine():
    t, v = sine(3.2e9)
    assert tuning.window_frequency(t, v, 1e-9, 2e-9) == pytest.approx(3.2e9, rel=1e-4)


def test_window_frequency_ignores_duty_cycle():
    t, v = sine(1.7e9, duty=0.4)
    assert tuning.window_frequency(t, v, 2e-9, 3e-9) == pytest.approx(1.7e9, rel=1e-4)


def test_window_frequency_short_window_fails():
    t, v = sine(1.5e9)
    with pytest.raises(tuning.TuningError):
        tuning.window_frequency(t, v, 1e-9, 1.5e-9)


def test_window_outside_record_fails():
    t, v = sine(3.2e9)
    with pytest.raises(tuning.TuningError):
        tuning.window_frequency(t, v, 4.5e-9, 5.5e-9)


# ----------------------------------------------------------------------
# Band settling
# ----------------------------------------------------------------------
def chirp(law, stop=200e-9, step=2e-12):
    """Sine whose frequency follows law(t), integrated to phase."""
    t = np.arange(0.0, stop, step)
    f = law(t)
    phase = np.concatenate(([0.0], np.cumsum((f[1:] + f[:-1]) / 2 * np.diff(t))))
    return t, np.sin(2 * np.pi * phase)


def test_cycle_frequencies_known_sine():
    t, v = sine(3.2e9, stop=20e-9, points=40001)
    ends, frequencies = tuning.cycle_frequencies(t, v, 1e-9, 19e-9, 4)
    assert frequencies == pytest.approx(np.full(frequencies.size, 3.2e9), rel=1e-5)
    assert np.diff(ends) == pytest.approx(np.full(ends.size - 1, 4 / 3.2e9), rel=1e-4)


def test_cycle_frequencies_too_short_fails():
    t, v = sine(1.5e9)
    with pytest.raises(tuning.TuningError):
        tuning.cycle_frequencies(t, v, 1e-9, 3e-9, 4)


def test_settling_from_known_windows():
    ends = np.arange(1, 101) * 1e-9
    frequencies = np.full(ends.size, 3.2e9)
    frequencies[29] *= 1.003
    assert tuning.settling_time(ends, frequencies, 0.0, 20e-9, 0.002) == pytest.approx(31e-9)


def test_settling_of_a_quiet_record_is_its_first_window():
    ends = 5e-9 + np.arange(1, 41) * 1e-9
    assert tuning.settling_time(ends, np.full(ends.size, 2e9), 5e-9, 10e-9, 0.002) == pytest.approx(1e-9)


def test_settling_of_a_known_exponential():
    step, tau, f0, f1 = 10e-9, 12e-9, 2.4e9, 3.2e9

    def law(t):
        return np.where(t < step, f0, f1 + (f0 - f1) * np.exp(-(t - step) / tau))

    t, v = chirp(law)
    ends, frequencies = tuning.cycle_frequencies(t, v, step, t[-1], 4)
    settle = tuning.settling_time(ends, frequencies, step, 30e-9, 0.002)
    # the window's mean lags the instantaneous frequency by up to one window
    expected = tau * math.log((f1 - f0) / (0.002 * f1))
    assert expected <= settle <= expected + 2 * 4 / f1


def test_record_that_never_settles_fails():
    def law(t):
        return 3.2e9 * (1 + 0.005 * np.sin(2 * np.pi * t / 40e-9))

    t, v = chirp(law)
    ends, frequencies = tuning.cycle_frequencies(t, v, 5e-9, t[-1], 4)
    with pytest.raises(tuning.TuningError):
        tuning.settling_time(ends, frequencies, 5e-9, 20e-9, 0.002)


def test_slow_ramp_that_never_settles_fails():
    ends = np.arange(1, 101) * 1e-9
    frequencies = 3.2e9 * (1 + 1.5e-4 * np.arange(ends.size))
    with pytest.raises(tuning.TuningError):
        tuning.settling_time(ends, frequencies, 0.0, 20e-9, 0.002)


def test_final_span_longer_than_record_fails():
    ends = np.arange(1, 11) * 1e-9
    with pytest.raises(tuning.TuningError):
        tuning.settling_time(ends, np.full(ends.size, 3.2e9), 0.0, 20e-9, 0.002)


# ----------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------
def test_trim_constant():
    assert tuning.gain_constant() == pytest.approx(0.965 * 42.24)


def test_nominal_gain_gives_code_20():
    # 12 %/V gives code 21 in continuous time, one lower with the sampled constant
    choice = tuning.calibrate(law(kvco=0.12), 32)
    assert choice["icp_code"] == 20
    assert choice["kvco_rel"] == pytest.approx(0.12, rel=0.03)


def test_higher_gain_trims_pump_down():
    assert tuning.calibrate(law(kvco=0.15), 32)["icp_code"] < 20
    assert tuning.calibrate(law(kvco=0.10), 32)["icp_code"] > 20


def test_chosen_band_and_control_hit_target():
    probe = law()
    for n in (24, 28, 32):
        choice = tuning.calibrate(probe, n)
        assert 0 <= choice["band"] < tuning.BANDS
        assert probe(choice["band"], choice["vdiff"]) == pytest.approx(n * 100e6, rel=1e-6)
        assert abs(choice["vdiff"]) < 0.1


def test_search_reaches_the_top_bit():
    # the target lies in the upper half of the codes, so band5 must be set
    choice = tuning.calibrate(law(), 32)
    assert choice["band"] >= 32


def test_target_outside_band_fails():
    with pytest.raises(tuning.CalibrationError):
        tuning.calibrate(law(f0=3.5e9), 24)


def test_weak_control_fails_before_trim():
    with pytest.raises(tuning.CalibrationError, match="gain count"):
        tuning.calibrate(law(kvco=0.06), 24)


def test_dead_control_fails():
    with pytest.raises(tuning.CalibrationError):
        tuning.calibrate(law(kvco=0.0), 32)


def test_bisect_finds_nearest_band_either_side():
    probe = law()
    for target in (2.5e9, 3.2e9, 3.9e9):
        expected = tuning.nearest_band(table_of(probe), target)
        assert tuning.bisect_band(lambda band: probe(band, 0.0), target) == expected


def test_bisect_clamps_at_the_ends():
    probe = lambda band: law()(band, 0.0)
    assert tuning.bisect_band(probe, 1.0e9) == 0
    assert tuning.bisect_band(probe, 9.0e9) == tuning.BANDS - 1


def test_bisect_of_a_falling_code_fails():
    with pytest.raises(tuning.TuningError):
        tuning.bisect_band(lambda band: 4e9 - band * 1e7, 3.2e9)
