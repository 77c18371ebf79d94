# ----------------------------------------------------------------------
# test_jitter.py   Known answers for the jitter arithmetic
# ----------------------------------------------------------------------
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import run_ngspice
from gendramclock import jitter
from gendramclock.jitter import MeasurementError

CARRIER = 3.2e9
PERIOD  = 1 / CARRIER


# ----------------------------------------------------------------------
# Integration to rms jitter
# ----------------------------------------------------------------------
def test_flat_profile_integrates_to_known_jitter():
    # L = -100 dBc/Hz flat, S_phi = 2e-10 rad^2/Hz, over 10 kHz to 50 MHz
    f = np.geomspace(1e3, 5e7, 12)
    density = np.full_like(f, 2e-10)
    expected = math.sqrt(2e-10 * (5e7 - 1e4)) / (2 * math.pi * CARRIER)
    assert jitter.rms_jitter(f, density, CARRIER) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(4.9727e-12, rel=1e-4)


def test_power_law_profile_is_exact_on_a_coarse_grid():
    # S_phi = A / f^2 integrates to A (1/f1 - 1/f2)
    f = np.geomspace(1e3, 5e7, 6)
    density = 4e-2 / f ** 2
    expected = math.sqrt(4e-2 * (1 / 1e4 - 1 / 5e7)) / (2 * math.pi * CARRIER)
    assert jitter.rms_jitter(f, density, CARRIER) == pytest.approx(expected, rel=1e-9)


def test_one_over_f_segment():
    f = np.array([1e4, 5e7])
    assert jitter.integrate_power_law(f, 1e-3 / f) == pytest.approx(1e-3 * math.log(5e3), rel=1e-9)


def test_dbc_is_half_of_phase_density():
    assert jitter.dbc_per_hz(2e-10) == pytest.approx(-100.0)


def test_band_not_covered_fails():
    f = np.geomspace(2e4, 5e7, 20)
    with pytest.raises(MeasurementError):
        jitter.rms_jitter(f, np.ones_like(f) * 1e-12, CARRIER)


def test_garbled_profile_fails():
    f = np.geomspace(1e3, 5e7, 20)
    density = np.ones_like(f) * 1e-12
    density[5] = np.nan
    with pytest.raises(MeasurementError):
        jitter.rms_jitter(f, density, CARRIER)
    with pytest.raises(MeasurementError):
        jitter.rms_jitter(f[::-1], np.ones_like(f), CARRIER)
    with pytest.raises(MeasurementError):
        jitter.rms_jitter(f, -np.ones_like(f), CARRIER)
    with pytest.raises(MeasurementError):
        jitter.rms_jitter([], [], CARRIER)


# ----------------------------------------------------------------------
# ISF to phase noise
# ----------------------------------------------------------------------
def sinusoid(points, amplitude, mean=0.0, offset=0.0):
    phases = (np.arange(points) + offset) / points
    return phases, mean + amplitude * np.cos(2 * np.pi * phases)


def test_sinusoidal_isf_terms():
    phases, gamma = sinusoid(24, 3e14, mean=1e13)
    rms, dc = jitter.isf_terms(phases, gamma)
    assert rms == pytest.approx(math.sqrt(3e14 ** 2 / 2 + 1e13 ** 2), rel=0.01)
    assert dc == pytest.approx(1e13, rel=0.01)


def test_white_noise_through_sinusoidal_isf():
    # S_phi = Gamma_rms^2 S_i / (2 pi f)^2, Gamma_rms^2 = Gamma0^2 / 2
    grid = (np.arange(256) + 0.5) / 256
    gamma = 1e14 * np.cos(2 * np.pi * grid)
    f = np.array([1e6])
    density = jitter.ring_phase_noise(f, gamma, np.full(256, 1e-24), np.zeros(256))
    assert density[0] == pytest.approx(0.5e28 * 1e-24 / (2 * math.pi * 1e6) ** 2, rel=1e-6)
    assert density[0] == pytest.approx(1.2665e-10, rel=1e-3)


def test_flicker_upconverts_only_through_the_mean():
    grid = (np.arange(256) + 0.5) / 256
    f = np.array([1e4, 1e5])
    pure = jitter.ring_phase_noise(f, 1e14 * np.cos(2 * np.pi * grid), np.zeros(256), np.full(256, 1e-17))
    assert np.all(pure < 1e-12 * 1e-17 * 1e28 / (2 * math.pi * f) ** 2)
    offset = jitter.ring_phase_noise(f, 2e13 + 1e14 * np.cos(2 * np.pi * grid), np.zeros(256),
                                     np.full(256, 1e-17))
    expected = (2e13) ** 2 * 1e-17 / f / (2 * math.pi * f) ** 2
    assert offset == pytest.approx(expected, rel=1e-6)


def test_noise_that_follows_the_isf_adds_flicker():
    # Noise present only where the ISF is positive gives a mean of the
    # effective ISF, so flicker reaches the phase.
    grid = (np.arange(256) + 0.5) / 256
    gamma = 1e14 * np.cos(2 * np.pi * grid)
    flicker = np.where(gamma > 0, 1e-17, 0.0)
    density = jitter.ring_phase_noise(np.array([1e4]), gamma, np.zeros(256), flicker)
    mean = np.mean(gamma * np.sqrt(flicker))
    assert mean == pytest.approx(1e14 * math.sqrt(1e-17) / math.pi, rel=1e-3)
    assert density[0] == pytest.approx(mean ** 2 / 1e4 / (2 * math.pi * 1e4) ** 2, rel=1e-9)


def test_mismatched_isf_and_noise_fail():
    with pytest.raises(MeasurementError):
        jitter.ring_phase_noise(np.array([1e6]), np.ones(256), np.ones(128), np.ones(256))
    with pytest.raises(MeasurementError):
        jitter.ring_phase_noise(np.array([1e6]), np.ones(256), -np.ones(256), np.ones(256))


def test_gap_in_phases_fails():
    phases = np.array([0.0, 0.1, 0.2, 0.6, 0.7])
    with pytest.raises(MeasurementError):
        jitter.isf_terms(phases, np.ones(5))


# ----------------------------------------------------------------------
# ISF from crossing times
# ----------------------------------------------------------------------
def synthetic_runs(gamma_of, charge, kicks=24, spacing=2):
    """Crossings of an ideal ring and of the same ring with kicks, each kick
    moving every later crossing by -gamma q T / 2 pi."""
    reference = np.arange(4, 4 + 2 * (kicks * spacing + 8)) * PERIOD / 2
    kick_times = np.array([(3 + k * spacing + k / kicks) * PERIOD for k in range(kicks)]) + 1e-13
    phases = np.mod(kick_times / PERIOD, 1.0)
    shifts = -gamma_of(phases) * charge * PERIOD / (2 * np.pi)
    kicked = reference.copy()
    for time, shift in zip(kick_times, shifts):
        kicked[reference > time] += shift
    return reference, kicked, kick_times, phases


def test_isf_recovered_from_crossings():
    def gamma_of(x):
        return 2e14 * np.sin(2 * np.pi * x + 0.3) + 3e13

    reference, kicked, times, phases = synthetic_runs(gamma_of, 1.2e-16)
    gamma = jitter.isf_from_crossings(reference, kicked, times, 1.2e-16, PERIOD)
    assert gamma == pytest.approx(gamma_of(phases), rel=1e-6, abs=1e6)
    rising = reference[::2]
    assert jitter.kick_phases(rising, times) == pytest.approx(phases, abs=1e-9)


def test_later_crossing_is_a_negative_isf():
    reference, kicked, times, _ = synthetic_runs(lambda x: np.full_like(x, -1e14), 1e-16)
    assert np.all(kicked[-1] > reference[-1])
    gamma = jitter.isf_from_crossings(reference, kicked, times, 1e-16, PERIOD)
    assert np.all(gamma < 0)
    assert gamma == pytest.approx(np.full(times.size, -1e14), rel=1e-6)


def test_twice_the_charge_halves_the_isf():
    reference, kicked, times, _ = synthetic_runs(lambda x: np.full_like(x, 1e14), 1e-16)
    gamma = jitter.isf_from_crossings(reference, kicked, times, 2e-16, PERIOD)
    assert gamma == pytest.approx(np.full(times.size, 0.5e14), rel=1e-6)


def test_slipped_or_garbled_crossings_fail():
    reference, kicked, times, _ = synthetic_runs(lambda x: np.full_like(x, 1e14), 1e-16)
    with pytest.raises(MeasurementError):
        jitter.isf_from_crossings(reference, kicked[:-1], times, 1e-16, PERIOD)
    garbled = kicked.copy()
    garbled[10] = np.inf
    with pytest.raises(MeasurementError):
        jitter.isf_from_crossings(reference, garbled, times, 1e-16, PERIOD)
    with pytest.raises(MeasurementError):
        jitter.isf_from_crossings(reference, kicked, times, 0.0, PERIOD)
    with pytest.raises(MeasurementError):
        jitter.kick_phases(reference[::2], np.array([reference[-1] + PERIOD]))


def test_crossings_of_a_sine():
    t = np.linspace(0, 4 * PERIOD, 4001)
    times, senses = jitter.crossings(t, np.sin(2 * np.pi * CARRIER * t + 0.1))
    rising = times[senses > 0]
    assert np.diff(rising) == pytest.approx(np.full(rising.size - 1, PERIOD), rel=1e-5)
    assert rising[0] == pytest.approx((1 - 0.1 / (2 * np.pi)) * PERIOD, rel=1e-5)


# ----------------------------------------------------------------------
# Device noise and other sources
# ----------------------------------------------------------------------
def test_white_and_flicker_fit():
    f = np.geomspace(1e3, 1e8, 51)
    white, flicker = jitter.fit_white_flicker(f, 1e-23 + 1e-17 / f)
    assert white == pytest.approx(1e-23, rel=1e-3)
    assert flicker == pytest.approx(1e-17, rel=1e-3)


def test_fit_of_garbled_noise_fails():
    f = np.geomspace(1e3, 1e8, 51)
    with pytest.raises(MeasurementError):
        jitter.fit_white_flicker(f, -np.ones_like(f))
    with pytest.raises(MeasurementError):
        jitter.fit_white_flicker(f[:2], np.ones(2))


def test_frequency_noise_to_phase():
    assert jitter.frequency_to_phase(np.array([1e6]), np.array([1e4])) == pytest.approx([1e-8])


def test_edge_jitter_of_a_buffer():
    # 1 mV rms at the output over a flat 1 GHz band, gain 4, 1 V/ns input
    f = np.linspace(0, 1e9, 1001)
    onoise = np.full_like(f, 1e-3 / math.sqrt(1e9))
    inoise = onoise / np.where(f > 5e8, 4.0, 2.0)
    assert jitter.edge_jitter(f, inoise, onoise, 1e9) == pytest.approx(1e-3 / (4 * 1e9), rel=1e-6)


def test_edge_jitter_without_gain_fails():
    f = np.linspace(0, 1e9, 11)
    with pytest.raises(MeasurementError):
        jitter.edge_jitter(f, np.ones_like(f), np.full_like(f, 0.5), 1e9)
    with pytest.raises(MeasurementError):
        jitter.edge_jitter(f, np.ones_like(f), np.ones_like(f) * 2, 0.0)


def test_held_edge_takes_the_crossing_in_either_order():
    # 1e-17 V^2/Hz at the crossing over 0.55 / 200 ps, 4.8 V/ns
    f = np.geomspace(1e3, 1e10, 71)
    crossing = (f, np.full_like(f, math.sqrt(1e-17)), np.full_like(f, 1e-3 * math.sqrt(1e-17)))
    aside = (f, np.full_like(f, math.sqrt(4e-17)), np.full_like(f, 1e-5 * math.sqrt(4e-17)))
    expected = math.sqrt(1e-17 * 0.55 / 200e-12) / 4.8e9
    assert jitter.held_edge_jitter([crossing, aside], 4.8e9, 200e-12) == pytest.approx(expected, rel=1e-9)
    assert jitter.held_edge_jitter([aside, crossing], 4.8e9, 200e-12) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(MeasurementError):
        jitter.held_edge_jitter([], 4.8e9, 200e-12)


def test_spectrum_file_cut_short_fails(tmp_path):
    path = tmp_path / "cut.txt"
    path.write_text("".join(f" {f:.6e}  {1e-12:.6e}\n" for f in np.geomspace(1e3, 1e9, 40)))
    f, values = jitter.read_spectrum(path, 40)
    assert f.size == 40 and values[0, 0] == pytest.approx(1e-12)
    with pytest.raises(MeasurementError):
        jitter.read_spectrum(path, 61)
    path.write_text(path.read_text()[:-20])
    with pytest.raises(MeasurementError):
        jitter.read_spectrum(path, 40)
    with pytest.raises(MeasurementError):
        jitter.read_spectrum(tmp_path / "missing.txt", 40)


# ----------------------------------------------------------------------
# Operating point from the end of a supply ramp
# ----------------------------------------------------------------------
RAMP_DECK = """\
* ramp seed test raw generator
.subckt ladder top out
r1 top mid 500
r2 mid out 500
r3 out 0   2k
.ends
vsup  sup 0 dc 3 pwl(0 0 1u 3)
xl    sup out ladder
cout  out 0 10p
.control
set num_threads=1
tran 10n 20u 0 10n uic
write ramp.raw
.endc
.end
"""


@pytest.fixture(scope="module")
def ramp_raw(tmp_path_factory):
    return run_ngspice(tmp_path_factory.mktemp("ramp"), RAMP_DECK) / "ramp.raw"


def test_final_voltages_of_a_ladder(ramp_raw):
    # 3 V over 3 kohm: 2.5 V inside the subcircuit, 2 V at its output
    nodes = jitter.final_voltages(ramp_raw, 20e-6)
    assert nodes["sup"] == pytest.approx(3.0, abs=1e-6)
    assert nodes["xl.mid"] == pytest.approx(2.5, abs=1e-4)
    assert nodes["out"] == pytest.approx(2.0, abs=1e-4)
    assert not any("vsup" in name or "branch" in name for name in nodes)


def test_final_voltages_of_a_short_or_cut_run_fail(ramp_raw, tmp_path):
    with pytest.raises(MeasurementError, match="ends at"):
        jitter.final_voltages(ramp_raw, 40e-6)
    cut = tmp_path / "cut.raw"
    cut.write_bytes(ramp_raw.read_bytes()[:-100])
    with pytest.raises(MeasurementError):
        jitter.final_voltages(cut, 20e-6)
    with pytest.raises(MeasurementError, match="missing"):
        jitter.final_voltages(tmp_path / "missing.raw", 20e-6)


# ----------------------------------------------------------------------
# Shares and the record
# ----------------------------------------------------------------------
def test_budget_split_adds_to_the_plan():
    budget = [3.0, 2.5, 1.0, 1.0, 1.0, 0.5, 0.5, 0.5]
    assert jitter.root_sum(budget) == pytest.approx(math.sqrt(19), rel=1e-12)
    assert jitter.root_sum(budget) == pytest.approx(4.36, abs=0.005)


def test_lines_share_is_their_root_sum():
    assert jitter.root_sum([0.6, 0.8]) == pytest.approx(1.0, rel=1e-12)
    assert jitter.root_sum([0.0, 0.7]) == pytest.approx(0.7, rel=1e-12)


def test_garbled_shares_fail():
    with pytest.raises(MeasurementError):
        jitter.root_sum([1.0, float("nan")])
    with pytest.raises(MeasurementError):
        jitter.root_sum([1.0, -0.5])
    with pytest.raises(MeasurementError):
        jitter.root_sum([])


def test_white_coefficient_of_a_sinusoidal_isf():
    # rms^2 of a sine is half its peak^2, and S_phi = c / f^2 with c = mean(G^2 i^2) / (2 pi)^2
    grid = (np.arange(256) + 0.5) / 256
    gamma = 1e14 * np.sin(2 * np.pi * grid)
    white = np.full_like(grid, 4e-24)
    expected = 0.5e28 * 4e-24 / (2 * math.pi) ** 2
    assert jitter.white_coefficient(gamma, white) == pytest.approx(expected, rel=1e-9)
    f = np.array([1e6])
    assert jitter.ring_phase_noise(f, gamma, white, np.zeros_like(grid))[0] == pytest.approx(expected / 1e12, rel=1e-9)


def test_white_coefficient_of_mismatched_grids_fails():
    with pytest.raises(MeasurementError):
        jitter.white_coefficient(np.ones(4), np.ones(5))
    with pytest.raises(MeasurementError):
        jitter.white_coefficient(np.ones(4), -np.ones(4))


SOURCES = ("mixer", "delay", "vg", "vm")


def record(shares):
    f = [1e3, 1e6, 5e7]
    return {"rj_ps": jitter.root_sum(list(shares.values())), "shares": shares, "carrier_hz": 3.2e9,
            "frequency_hz": f, "shaped": {name: [1e-12] * 3 for name in shares},
            "free_running": {name: [1e-9] * 3 for name in shares}}


def test_record_reads_back(tmp_path):
    path = tmp_path / "jitter.json"
    path.write_text(json.dumps(record({"mixer": 3.0, "delay": 2.5, "vg": 0.6, "vm": 0.8})))
    assert jitter.read_record(path, SOURCES)["rj_ps"] == pytest.approx(math.sqrt(16.25), rel=1e-12)


def test_missing_or_garbled_record_fails(tmp_path):
    path = tmp_path / "jitter.json"
    with pytest.raises(MeasurementError, match="missing"):
        jitter.read_record(path, SOURCES)
    good = json.dumps(record({"mixer": 3.0, "delay": 2.5, "vg": 0.6, "vm": 0.8}))
    path.write_text(good[:-40])
    with pytest.raises(MeasurementError):
        jitter.read_record(path, SOURCES)
    path.write_text(json.dumps(record({"mixer": 3.0, "delay": 2.5, "vg": 0.6})))
    with pytest.raises(MeasurementError, match="vm"):
        jitter.read_record(path, SOURCES)
    edited = record({"mixer": 3.0, "delay": 2.5, "vg": 0.6, "vm": 0.8})
    edited["rj_ps"] = 3.0
    path.write_text(json.dumps(edited))
    with pytest.raises(MeasurementError, match="add to"):
        jitter.read_record(path, SOURCES)
    edited = record({"mixer": 3.0, "delay": 2.5, "vg": 0.6, "vm": 0.8})
    edited["shaped"]["vg"] = [1e-12, float("nan"), 1e-12]
    path.write_text(json.dumps(edited))
    with pytest.raises(MeasurementError):
        jitter.read_record(path, SOURCES)
    edited["shaped"]["vg"] = [1e-12] * 2
    path.write_text(json.dumps(edited))
    with pytest.raises(MeasurementError, match="grid"):
        jitter.read_record(path, SOURCES)


# ----------------------------------------------------------------------
# Ring cells read from the vco as placed
# ----------------------------------------------------------------------
SCALED_VCO = """\
.subckt vco avdd avss vctrl_p vctrl_m iptat vco_p vco_m
+ bypass
xmix  avdd avss n3_p n3_m n6_p n6_m mx_p mx_m vctrl_p vctrl_m vgf vmf vco_mixer
xd1   avdd avss mx_m mx_p n1_p n1_m vgf vmf vco_delay
xd2a  avdd avss n1_p n1_m n2_p n2_m vgf vmf vco_delay  $ first of three copies
xd2b  avdd avss n1_p n1_m n2_p n2_m vgf vmf vco_delay
xd2c  avdd avss n1_p n1_m
+     n2_p n2_m vgf vmf vco_delay
xd3   avdd avss n2_p n2_m n3_p n3_m vgf vmf vco_delay
xd4   avdd avss n3_p n3_m n4_p n4_m vgf vmf vco_delay
xd5   avdd avss n4_p n4_m n5_p n5_m vgf vmf vco_delay_small w=6u
xd6   avdd avss n5_p n5_m n6_p n6_m vgf vmf vco_delay
xq_r  rep avdd rt avss npn13G2 Nx=1
.ends vco
"""

CELL_PORTS = {"vco_delay": ["avdd", "avss", "in_p", "in_m", "out_p", "out_m", "vg", "vt"],
              "vco_delay_small": ["avdd", "avss", "in_p", "in_m", "out_p", "out_m", "vg", "vt"],
              "vco_mixer": ["avdd", "avss", "s_p", "s_m", "l_p", "l_m", "out_p", "out_m",
                            "vctrl_p", "vctrl_m", "vg", "vt"]}


@pytest.fixture
def bench():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import jitter as module
    return module


def test_parallel_copies_all_drive_their_node(bench):
    ring = bench.ring_cells(SCALED_VCO, CELL_PORTS.get)
    nodes = ring["nodes"]
    assert [cell["name"] for cell in nodes["n2"]["drivers"]] == ["xd2a", "xd2b", "xd2c"]
    assert [cell["name"] for cell in nodes["n2"]["loads"]] == ["xd3"]
    assert nodes["n5"]["drivers"][0]["cell"] == "vco_delay_small"
    assert nodes["n5"]["drivers"][0]["params"] == "w=6u"
    assert [cell["name"] for cell in nodes["mx"]["loads"]] == ["xd1"]
    assert "vgf" in bench.held_nets(ring) and "bypass" not in bench.held_nets(ring)


def test_kick_follows_the_driving_current(bench):
    currents = bench.kick_currents({"n2": 3e-4, "n5": 1e-4, "mx": 5e-4})
    assert currents["n2"] == pytest.approx(3 * currents["n5"], rel=1e-12)
    assert currents["n5"] == pytest.approx(bench.KICK_SHARE * 1e-4, rel=1e-12)


def test_opened_copies_keep_their_size_and_supply(bench):
    ring = bench.ring_cells(SCALED_VCO, CELL_PORTS.get)
    voltages = {f"v(xvco.{net})": [1.0] for net in bench.held_nets(ring)}
    tag, block, supplies = bench.cell_block("n5", 0, ring["nodes"]["n5"], ring["ports"], voltages)
    assert supplies == ["vn5k00_s0"]
    assert f"{tag}_s0 0 {tag}_n4_p {tag}_n4_m {tag}_p {tag}_m {tag}_vgf {tag}_vmf vco_delay_small w=6u" in block
    tag, block, supplies = bench.cell_block("n2", 0, ring["nodes"]["n2"], ring["ports"], voltages)
    assert len(supplies) == 3 and block.count(" vco_delay") == 4


def test_a_node_without_its_cells_fails(bench):
    with pytest.raises(bench.ngspice.SimulationError, match="n5"):
        bench.ring_cells(SCALED_VCO.replace("n5_p n5_m vgf", "n7_p n7_m vgf"), CELL_PORTS.get)
