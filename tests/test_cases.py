# ----------------------------------------------------------------------
# test_cases.py   Pump trim, model figures and parameter sets
# ----------------------------------------------------------------------
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from gendramclock import cases, loop, tuning
from gendramclock.cases import CalibrationError, MeasurementError

BANDS = tuning.BANDS


def law(f0=1.85e9, top=4.2e9, kvco=0.12, curvature=0.0):
    """Bands spaced evenly in log frequency, gain kvco per volt at the centre."""
    step = (top / f0) ** (1 / (BANDS - 1))
    return lambda band, vdiff: f0 * step ** band * (1 + kvco * vdiff + curvature * vdiff ** 2)


def parameter_set(probe=None, measured=(0, BANDS // 3, 2 * BANDS // 3, BANDS - 1), **changes):
    probe = probe or law()
    points = {(b, v): probe(b, v) for b in measured for v in cases.TABLE_VDIFF}
    table, bands = cases.band_table(points)
    pset = {
        "run": "test_cases.py synthetic set",
        "corner": "typical",
        "fref_hz": 100e6,
        "band_freq_hz": table,
        "clamp_vdiff_v": 0.7,
        "kvco_cm_hz_per_v": 1.5e8,
        "icp_a": [(code + 1) * 10e-6 for code in range(32)],
        "pump_gain_ratio": 1.0,
        "rz_ohm": 3.6e3,
        "c1_f": 100e-12,
        "c2_f": 2.5e-12,
        "static_offset_s": 0.0,
        "measured_bands": bands,
    }
    pset.update(changes)
    return pset


# ----------------------------------------------------------------------
# Trim arithmetic
# ----------------------------------------------------------------------
@pytest.mark.parametrize("count, n, code", [(61, 32, 20), (46, 24, 20), (53, 28, 21), (70, 32, 18)])
def test_trim_code(count, n, code):
    assert cases.trim_code(count, n) == code


def test_trim_constant():
    assert cases.TRIM_K == pytest.approx(40.76, abs=0.005)


@pytest.mark.parametrize("count, n", [(46, 32), (34, 24), (3000, 32), (0, 28)])
def test_trim_refuses_weak_gain_or_code_outside_range(count, n):
    with pytest.raises(CalibrationError):
        cases.trim_code(count, n)


def test_gain_count_of_nominal_gain():
    # 12 %/V over 0.5 V at 3.2 GHz on VCO/8 over 256 cycles
    assert cases.gain_count(3.2e9 * 0.97, 3.2e9 * 1.03) == pytest.approx(61, abs=1)


def test_local_gain_of_a_curved_law():
    probe = law(curvature=0.2)
    slope = cases.local_gain(probe(0, -0.25), probe(0, 0.0), probe(0, 0.25), 0.1)
    assert slope == pytest.approx(1.85e9 * (0.12 + 2 * 0.2 * 0.1), rel=1e-9)


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
@pytest.mark.parametrize("values, expected", [([3.2, 4.9], 4.9), ([4.9, 3.2], 4.9),
                                              ([3.05, 4.9], 3.05), ([4.9, 3.05], 3.05),
                                              ([5.2, 3.5], 5.2), ([3.5, 2.9], 2.9)])
def test_worst_in_window_either_order(values, expected):
    assert cases.worst_in_window(values, 3.0, 5.0) == expected


@pytest.mark.parametrize("values", [[], [4.0, float("nan")]])
def test_worst_in_window_garbled_raises(values):
    with pytest.raises(MeasurementError):
        cases.worst_in_window(values, 3.0, 5.0)


def test_trimmed_loop_near_nominal():
    probe = law()
    pset = parameter_set(probe)
    bandwidth, peaking, rows = cases.trimmed_figures(probe, pset)
    assert len(rows) == 9
    assert all(row["code"] in (19, 20, 21, 22) for row in rows)
    assert 3.6e6 < bandwidth < 4.3e6
    assert 0.8 < peaking < 1.2


def test_count_slip_moves_code_the_right_way():
    probe = law()
    pset = parameter_set(probe)
    _, low = cases.calibrated_loop(probe, 32, pset, -3)
    _, high = cases.calibrated_loop(probe, 32, pset, 3)
    assert low["code"] > high["code"]


def test_pump_surplus_moves_bandwidth_by_its_ratio():
    probe = law()
    nominal, _, _ = cases.trimmed_figures(probe, parameter_set(probe), slips=(0,), ratios=(32,))
    surplus, _, _ = cases.trimmed_figures(probe, parameter_set(probe, pump_gain_ratio=1.25),
                                          slips=(0,), ratios=(32,))
    assert surplus / nominal == pytest.approx(1.25, abs=0.06)


def test_ceiling_is_the_largest_code_and_gain():
    pset = parameter_set(law(kvco=0.15))
    gain = max(cases.band_gains(pset).values())
    assert gain == pytest.approx(0.15, rel=0.1)
    expected, _ = loop.closed_loop(loop.LoopParameters(
        icp_a=320e-6, kvco_hz_per_v=gain * 24 * 100e6, n=24,
        rz_ohm=3.6e3, c1_f=100e-12, c2_f=2.5e-12))
    assert cases.ceiling(pset) == pytest.approx(expected, rel=1e-9)
    assert 6e6 < expected < 10e6


def test_target_outside_every_band_fails_calibration():
    probe = law(f0=3.4e9, top=5.0e9)
    with pytest.raises(CalibrationError):
        cases.calibrated_loop(probe, 24, parameter_set(probe))


def test_filter_sides_take_the_mean():
    sides = {"p": {"rz_ohm": 3.5e3, "c1_f": 98e-12, "c2_f": 2.4e-12},
             "m": {"rz_ohm": 3.7e3, "c1_f": 102e-12, "c2_f": 2.6e-12}}
    assert cases.filter_sides(sides) == pytest.approx({"rz_ohm": 3.6e3, "c1_f": 100e-12, "c2_f": 2.5e-12})
    assert cases.filter_sides(sides["p"]) == sides["p"]


@pytest.mark.parametrize("values", [{}, {"p": {"rz_ohm": 3.6e3, "c1_f": 1e-10, "c2_f": 2.5e-12}},
                                    {"rz_ohm": 3.6e3, "c1_f": 1e-10, "c2_f": float("nan")},
                                    {"p": {"rz_ohm": 3.6e3, "c1_f": 1e-10, "c2_f": 2.5e-12},
                                     "m": {"rz_ohm": 3.6e3, "c1_f": 1e-10}}])
def test_filter_sides_garbled_fail(values):
    with pytest.raises(MeasurementError):
        cases.filter_sides(values)


# ----------------------------------------------------------------------
# Band table and parameter sets
# ----------------------------------------------------------------------
def test_band_table_interpolates_in_log_frequency():
    probe = law()
    table, measured = cases.band_table({(b, v): probe(b, v) for b in (0, 10, BANDS - 1)
                                        for v in cases.TABLE_VDIFF})
    assert measured == [0, 10, BANDS - 1]
    assert table[5][2] == pytest.approx(probe(5, 0.0), rel=1e-9)
    assert table[BANDS - 2][4] == pytest.approx(probe(BANDS - 2, 0.5), rel=1e-9)


def test_band_table_needs_both_ends():
    probe = law()
    points = {(b, v): probe(b, v) for b in (0, 10) for v in cases.TABLE_VDIFF}
    points[(BANDS - 1, 0.0)] = probe(BANDS - 1, 0.0)
    with pytest.raises(MeasurementError):
        cases.band_table(points)


def test_table_probe_returns_table_points():
    pset = parameter_set()
    probe = cases.table_probe(pset)
    assert probe(3, 0.25) == pset["band_freq_hz"][3][3]


def test_parameter_set_round_trip(tmp_path):
    pset = parameter_set()
    cases.write(pset, tmp_path / "set.json")
    text = (tmp_path / "set.json").read_text()
    assert text.startswith('{\n "run": ')
    loaded = cases.load(tmp_path / "set.json")
    assert loaded == {name: cases.rounded(value) for name, value in pset.items()}
    assert loaded["band_freq_hz"][7][1] == pytest.approx(pset["band_freq_hz"][7][1], rel=1e-6)


@pytest.mark.parametrize("change", [
    {"icp_a": [10e-6] * 31},
    {"rz_ohm": -3.6e3},
    {"c1_f": "100p"},
    {"static_offset_s": float("nan")},
    {"measured_bands": [0, BANDS]},
])
def test_parameter_set_garbled_field_fails(change):
    with pytest.raises(MeasurementError):
        cases.check(parameter_set(**change))


def test_parameter_set_missing_field_fails():
    pset = parameter_set()
    del pset["pump_gain_ratio"]
    with pytest.raises(MeasurementError):
        cases.check(pset)


def test_falling_band_fails():
    pset = parameter_set()
    pset["band_freq_hz"][4] = pset["band_freq_hz"][4][::-1]
    with pytest.raises(MeasurementError):
        cases.check(pset)


def test_unreadable_file_fails(tmp_path):
    (tmp_path / "cut.json").write_text(json.dumps(parameter_set())[:500])
    with pytest.raises(MeasurementError):
        cases.load(tmp_path / "cut.json")
    with pytest.raises(MeasurementError):
        cases.load(tmp_path / "absent.json")


# ----------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------
def test_figure_read():
    assert cases.figure("cases = 7\nlock_us = 14.25\n", "lock_us") == 14.25


@pytest.mark.parametrize("text", ["", "lock_us = \n", "lock_us = fast\n", "lock_us = nan\n",
                                  "lock_us = 1\nlock_us = 2\n", "block_us = 3\n"])
def test_figure_missing_or_garbled_raises(text):
    with pytest.raises(MeasurementError):
        cases.figure(text, "lock_us")


# ----------------------------------------------------------------------
# Half-integer ratio
# ----------------------------------------------------------------------
def nominal_half_loop(constant, kvco_rel=0.135, n=32):
    """Half-mode loop at the unrounded trim: code + 1 = K (N + 0.5) / count."""
    ratio = n + 0.5
    count = 16 * kvco_rel * ratio
    icp = constant * ratio / count * 10e-6
    return cases.loop_parameters(icp, kvco_rel * ratio * 100e6, n, parameter_set(), half=True)


def test_half_loop_doubles_rz_and_divides_at_50_mhz():
    p = nominal_half_loop(cases.TRIM_K_HALF)
    assert (p.n, p.rz_ohm, p.fref_hz) == (65, 7.2e3, 50e6)
    # zero and C2 pole worked by hand: 221 kHz and 9.05 MHz with Rz doubled
    assert 1 / (2 * math.pi * p.rz_ohm * p.c1_f) == pytest.approx(221e3, rel=0.005)
    assert 1 / (2 * math.pi * p.tau2) == pytest.approx(9.05e6, rel=0.005)


def test_half_loop_same_crossover_as_integer_at_equal_pump():
    # Icp Kvco Rz / N is held: 196 uA, 13.5 %/V, so 2 Icp Kvco Rz' / (2 pi N) = 2.958 MHz
    # in both modes, and |Lc| there is that of the zero and the C2 pole alone.
    integer = loop.LoopParameters(icp_a=196e-6, kvco_hz_per_v=0.135 * 3.2e9, n=32, rz_ohm=3.6e3,
                                  c1_f=100e-12, c2_f=2.5e-12)
    half = cases.loop_parameters(196e-6, 0.135 * 3.25e9, 32, parameter_set(), half=True)
    f = 2.958e6
    for p, pole in ((integer, 18.1e6), (half, 9.05e6)):
        zero = 1 / (2 * math.pi * p.rz_ohm * p.c1_f)
        by_hand = math.sqrt(1 + (zero / f) ** 2) / math.sqrt(1 + (f / pole) ** 2)
        assert abs(loop.continuous_loop(p, f)) == pytest.approx(by_hand, rel=0.01)


def test_half_constant_centres_the_sampled_loop():
    # K would put the half mode near 4.36 MHz, K_half near 3.96 MHz
    assert loop.closed_loop(nominal_half_loop(cases.TRIM_K))[0] == pytest.approx(4.36e6, rel=0.01)
    assert loop.closed_loop(nominal_half_loop(cases.TRIM_K_HALF))[0] == pytest.approx(3.96e6, rel=0.005)


def test_half_constant_matches_the_rtl():
    text = (Path(__file__).resolve().parent.parent / "rtl" / "pll_ctrl_sequencer.sv").read_text()
    held = re.search(r"K_HALF_TIMES_100\s*=\s*(\d+);", text)
    assert held, "K_HALF_TIMES_100 not found in the sequencer"
    assert int(held[1]) == round(100 * cases.TRIM_K_HALF)


@pytest.mark.parametrize("count, n, code", [(67, 32, 17), (53, 24, 16), (61, 28, 17), (36, 24, 25)])
def test_half_trim_code(count, n, code):
    # round(37.68 (N + 0.5) / count) - 1, e.g. 37.68 x 32.5 / 67 = 18.28
    assert cases.trim_code(count, n, half=True) == code


@pytest.mark.parametrize("count, n", [(35, 24), (41, 28), (46, 32), (30, 32)])
def test_half_trim_refuses_weak_gain(count, n):
    # floor 16 (N + 0.5) x 0.09: 35.28, 41.04 and 46.8
    with pytest.raises(CalibrationError):
        cases.trim_code(count, n, half=True)


def test_half_targets():
    for n, search in ((24, 98), (28, 114), (32, 130)):
        carrier = tuning.carrier_ratio(n, half=True) * tuning.FREF
        assert tuning.vco_count(carrier, 32) == search
        assert tuning.vco_count(carrier, 128) == 4 * search


def test_half_calibration_picks_the_band_of_the_half_carrier():
    probe = law()
    for n in cases.RATIOS:
        band = tuning.calibrate(probe, n, half=True)["band"]
        assert abs(probe(band, 0.0) / ((n + 0.5) * 100e6) - 1) < 0.014


@pytest.mark.parametrize("ratios", [(24, 28, 32), (32, 28, 24)])
def test_half_worst_either_order(ratios):
    pset = parameter_set()
    probe = cases.table_probe(pset)
    bandwidth, peaking, rows = cases.trimmed_figures(probe, pset, ratios=ratios, half=True)
    values = [row["bandwidth_hz"] for row in rows]
    assert len(set(values)) > 1
    assert bandwidth == cases.worst_in_window(sorted(values), *cases.BW_LIMITS)
    assert peaking == max(row["peaking_db"] for row in rows)
