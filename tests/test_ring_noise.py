# ----------------------------------------------------------------------
# test_ring_noise.py   Period measurement of the ring noise cross-check
# ----------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ring_noise  # noqa: E402
from gendramclock.jitter import MeasurementError  # noqa: E402

CARRIER = 3.2e9
PERIOD  = 1 / CARRIER
SIGMA   = 1e-12
SAMPLES = 256                   # samples a period


def clock(periods, settle=2e-9):
    """A sampled sine whose rising zero crossings end the given periods."""
    edges = settle + np.concatenate(([0.0], np.cumsum(periods)))
    t = np.arange(0.0, edges[-1] + PERIOD, PERIOD / SAMPLES)
    inside = (t >= edges[0]) & (t <= edges[-1])
    index = np.searchsorted(edges, t[inside], side="right") - 1
    index = np.minimum(index, len(periods) - 1)
    phase = np.zeros_like(t)
    phase[inside] = index + (t[inside] - edges[index]) / np.diff(edges)[index]
    phase[t < edges[0]] = (t[t < edges[0]] - edges[0]) / PERIOD
    phase[t > edges[-1]] = len(periods) + (t[t > edges[-1]] - edges[-1]) / PERIOD
    return t, np.sin(2 * np.pi * phase)


@pytest.fixture
def jittered():
    generator = np.random.default_rng(17)
    periods = PERIOD + SIGMA * generator.standard_normal(1200)
    return periods, clock(periods)


# ----------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------
def test_gaussian_period_jitter_is_measured(jittered):
    periods, (t, v) = jittered
    lengths = ring_noise.periods(t, v, settle=1.9e-9, cycles=1000)
    assert lengths == pytest.approx(periods[:1000], abs=1e-14)
    assert ring_noise.period_jitter(lengths) == pytest.approx(SIGMA, rel=0.08)
    assert ring_noise.period_jitter(lengths) == pytest.approx(np.std(periods[:1000], ddof=1), rel=2e-3)


def test_white_frequency_noise_level():
    # 1 ps a period at 3.2 GHz is -74.85 dBc/Hz at 1 MHz
    assert ring_noise.phase_noise_dbc(SIGMA, CARRIER) == pytest.approx(10 * math.log10(3.2768e-8), abs=1e-9)
    assert ring_noise.phase_noise_dbc(4 * SIGMA, CARRIER, cycles=16) == pytest.approx(
        ring_noise.phase_noise_dbc(SIGMA, CARRIER), abs=1e-9)


def test_accumulated_jitter_of_independent_periods(jittered):
    periods, (t, v) = jittered
    lengths = ring_noise.periods(t, v, settle=1.9e-9, cycles=1000)
    assert ring_noise.accumulated_jitter(lengths, 16) == pytest.approx(4 * SIGMA, rel=0.25)


def test_clean_clock_has_no_period_jitter():
    t, v = clock(np.full(1100, PERIOD))
    lengths = ring_noise.periods(t, v, settle=1.9e-9, cycles=1000)
    assert ring_noise.period_jitter(lengths) < 1e-17


# ----------------------------------------------------------------------
# Garbled records
# ----------------------------------------------------------------------
def test_lost_crossings_fail(jittered):
    _, (t, v) = jittered
    v = v.copy()
    v[(t > 100e-9) & (t < 100.5e-9)] = 0.5
    with pytest.raises(MeasurementError, match="garbled"):
        ring_noise.periods(t, v, settle=1.9e-9, cycles=1000)


def test_not_finite_fails(jittered):
    _, (t, v) = jittered
    v = v.copy()
    v[5000] = np.nan
    with pytest.raises(MeasurementError):
        ring_noise.periods(t, v, settle=1.9e-9, cycles=1000)


def test_time_that_steps_back_fails(jittered):
    _, (t, v) = jittered
    t = t.copy()
    t[[4000, 4001]] = t[[4001, 4000]]
    with pytest.raises(MeasurementError, match="does not rise"):
        ring_noise.periods(t, v, settle=1.9e-9, cycles=1000)


def test_short_record_fails(jittered):
    _, (t, v) = jittered
    keep = t < 200e-9
    with pytest.raises(MeasurementError, match="rising crossings"):
        ring_noise.periods(t[keep], v[keep], settle=1.9e-9, cycles=1000)


def test_slope_ignores_crossing_noise():
    # 1 ps a period of frequency noise and 2 ps of white crossing noise
    generator = np.random.default_rng(5)
    edges = np.cumsum(PERIOD + SIGMA * generator.standard_normal(1001))
    edges += 2 * SIGMA * generator.standard_normal(edges.size)
    slope = ring_noise.accumulated_slope(np.diff(edges))
    assert ring_noise.period_jitter(np.diff(edges)) > 2.5 * SIGMA
    assert math.sqrt(slope) == pytest.approx(SIGMA, rel=0.2)
