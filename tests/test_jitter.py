# ----------------------------------------------------------------------
# test_jitter.py   Known answers for the jitter arithmetic
# ----------------------------------------------------------------------
import math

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
