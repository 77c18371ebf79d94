# ----------------------------------------------------------------------
# test_plant.py   Logic bench plant: reader, filter, pump sign
# ----------------------------------------------------------------------
import copy
import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import plant  # noqa: E402

KVCO_REL = 0.135
F_TARGET = 3.2e9


def parameter_set(bands=64):
    row = [F_TARGET * (1 + KVCO_REL * v) for v in plant.VDIFF_POINTS]
    return {
        "corner": "typical", "run": "flat test table", "fref_hz": 100e6,
        "band_freq_hz": [list(row) for _ in range(bands)], "clamp_vdiff_v": 0.7,
        "kvco_cm_hz_per_v": 1e8, "icp_a": [(code + 1) * 10e-6 for code in range(32)],
        "pump_gain_ratio": 1.0, "rz_ohm": 3600.0, "c1_f": 100e-12, "c2_f": 2.5e-12,
        "static_offset_s": 0.0, "measured_bands": [0, 63],
    }


# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------
def test_reader_accepts_a_whole_set(tmp_path):
    path = tmp_path / "loop_typical.json"
    path.write_text(json.dumps(parameter_set()))
    assert plant.load_parameters(path)["corner"] == "typical"


@pytest.mark.parametrize("change", ["missing", "unknown", "bands32", "icp31", "flat_band", "clamp"])
def test_reader_rejects_a_bad_set(change):
    data = parameter_set()
    if change == "missing":
        del data["c2_f"]
    elif change == "unknown":
        data["c3_f"] = 1e-12
    elif change == "bands32":
        data = parameter_set(bands=32)
    elif change == "icp31":
        data["icp_a"] = data["icp_a"][:31]
    elif change == "flat_band":
        data["band_freq_hz"][5] = [F_TARGET] * 5
    elif change == "clamp":
        data["clamp_vdiff_v"] = 0.3
    with pytest.raises(plant.ParameterError):
        plant.check_parameters(data)


def test_reader_rejects_garbled_json(tmp_path):
    path = tmp_path / "loop_typical.json"
    path.write_text(json.dumps(parameter_set())[:-40])
    with pytest.raises(plant.ParameterError):
        plant.load_parameters(path)


def test_reader_rejects_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        plant.load_parameters(tmp_path / "loop_typical.json")


# ----------------------------------------------------------------------
# Filter and pump
# ----------------------------------------------------------------------
def test_filter_charge_settles_on_both_capacitors():
    side = plant.Filter(3600.0, 100e-12, 2.5e-12, 0.7)
    current, width = 100e-6, 1e-9
    side.evolve(current, width)
    side.evolve(0.0, 1e-6)
    expected = 2 * current * width / (100e-12 + 2.5e-12)
    assert side.vdiff() == pytest.approx(expected, rel=1e-6)


def test_filter_clamps_the_control():
    side = plant.Filter(3600.0, 100e-12, 2.5e-12, 0.7)
    side.evolve(320e-6, 1e-6)
    assert side.vdiff() == pytest.approx(0.7)


def control_after(relative, periods=60):
    loop = plant.Plant(parameter_set())
    loop.set_drift(0.0, 0.0, relative)
    outputs = {"nsel": 2, "band": 10, "icp": 18, "pre": 0, "cal_lo": 0, "cal_hi": 0,
               "bypass": 0, "pfd_rst": 0, "div_rst": 0}
    for k in range(periods):
        loop.step(k * loop.period, outputs)
    return loop.vdiff()


def test_pump_sign_follows_the_frequency_error():
    # A slow oscillator lets fb fall behind, so the pump must raise vdiff
    slow, exact, fast = control_after(-0.01), control_after(0.0), control_after(0.01)
    assert slow > exact + 0.02
    assert fast < exact - 0.02


def test_nominal_bandwidth_from_the_loop_model():
    params = parameter_set()
    bandwidth, peaking = plant.closed_loop_bandwidth(params, 10, 0.0, 18, 32)
    assert 3.5e6 < bandwidth < 4.5e6
    assert 0.5 < peaking < 1.5
    double, _ = plant.closed_loop_bandwidth(params, 10, 0.0, 31, 32)
    assert double > 1.4 * bandwidth


# ----------------------------------------------------------------------
# Half-integer ratio
# ----------------------------------------------------------------------
def fb_rises(half, cycles=100, carrier=3.25e9):
    params = parameter_set()
    params["band_freq_hz"] = [[carrier * (1 + KVCO_REL * v) for v in plant.VDIFF_POINTS]] * 64
    loop = plant.Plant(params)
    outputs = {"nsel": 2, "half": half, "band": 10, "icp": 18, "pre": 0, "cal_lo": 0, "cal_hi": 0,
               "pfd_rst": 1, "div_rst": 0}
    rises = []
    for k in range(cycles):
        edges, _ = loop.step(k * 10e-9, outputs)
        rises += [time for time, level in edges if level == 1]
    return rises, loop


def test_half_mode_divides_by_2n_plus_1():
    # 3.25 GHz over 65 is 50 MHz, over 32 it is 101.5625 MHz, from a divider
    # started at 0 and counted to 1 us
    rises, loop = fb_rises(half=1)
    assert len(rises) == 49
    assert rises[-1] - rises[-2] == pytest.approx(20e-9, rel=1e-6)
    assert loop.filter.tau == pytest.approx(2 * 3600.0 * 100e-12 * 2.5e-12 / 102.5e-12, rel=1e-9)
    rises, loop = fb_rises(half=0)
    assert len(rises) == 101
    assert loop.filter.tau == pytest.approx(3600.0 * 100e-12 * 2.5e-12 / 102.5e-12, rel=1e-9)


def half_control_after(relative, periods=120):
    params = parameter_set()
    params["band_freq_hz"] = [[3.25e9 * (1 + KVCO_REL * v) for v in plant.VDIFF_POINTS]] * 64
    loop = plant.Plant(params)
    loop.set_drift(0.0, 0.0, relative)
    outputs = {"nsel": 2, "half": 1, "band": 10, "icp": 18, "pre": 0, "cal_lo": 0, "cal_hi": 0,
               "bypass": 0, "pfd_rst": 0, "div_rst": 0}
    for k in range(periods):
        loop.step(k * loop.period, outputs)
    return loop.vdiff()


def test_half_mode_pump_sign_at_50_mhz():
    # Compared at every REFCLK edge, a 50 MHz fb would drive the control to
    # its clamp whatever the oscillator's error
    slow, exact, fast = half_control_after(-0.01), half_control_after(0.0), half_control_after(0.01)
    assert slow > exact + 0.02
    assert fast < exact - 0.02
    assert abs(exact) < 0.5
