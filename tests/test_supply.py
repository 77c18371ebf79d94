# ----------------------------------------------------------------------
# test_supply.py   Known answers for the supply-noise measurement
# ----------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from gendramclock import cases, supply
from gendramclock.supply import MeasurementError

CARRIER  = 1.6e9            # Hz, ck_i
START    = 40e-9            # s, the sine's start
CASES    = Path(__file__).parent / "cases" / "loop_typical.json"


def edge_train(frequency, amplitude, phase, periods, carrier=CARRIER, drift=0.0, jitter=0.0, seed=3):
    """Edge times of a clock whose edges move by amplitude cos(2 pi f t + phase),
    from START over the given ripple periods with a little margin."""
    rng = np.random.default_rng(seed)
    nominal = np.arange(START - 2e-9, START + periods / frequency + 2e-9, 1 / carrier)
    moved = nominal + amplitude * np.cos(2 * math.pi * frequency * nominal + phase)
    moved += drift * (nominal - START) ** 2 + jitter * rng.standard_normal(nominal.size)
    return moved


def loop_parameters():
    pset = cases.load(CASES)
    parameters, _ = cases.calibrated_loop(cases.table_probe(pset), 32, pset)
    return parameters


# ----------------------------------------------------------------------
# Edge fit
# ----------------------------------------------------------------------
@pytest.mark.parametrize("frequency, periods", [(1e6, 1), (10e6, 5), (100e6, 20)])
def test_known_amplitude_and_phase(frequency, periods):
    edges = edge_train(frequency, 2e-12, 0.7, periods, jitter=50e-15)
    fit = supply.phase_modulation(edges, frequency, START, periods)
    assert abs(fit.amplitude) == pytest.approx(2e-12, rel=0.02)
    assert np.angle(fit.amplitude) == pytest.approx(0.7, abs=0.02)
    assert fit.residual_s == pytest.approx(50e-15, rel=0.1)


def test_mean_period_is_taken_up():
    edges = edge_train(10e6, 1e-12, 0.0, 5, carrier=1.6e9 * 1.004)
    fit = supply.phase_modulation(edges, 10e6, START, 5)
    assert abs(fit.amplitude) == pytest.approx(1e-12, rel=0.01)


def test_quadratic_drift_needs_degree_two():
    # 3 ps of drift over the microsecond
    edges = edge_train(1e6, 1e-12, 0.3, 1, drift=3e-12 / 1e-6 ** 2)
    line = supply.phase_modulation(edges, 1e6, START, 1, degree=1)
    quadratic = supply.phase_modulation(edges, 1e6, START, 1, degree=2)
    assert abs(abs(line.amplitude) - 1e-12) > 0.2e-12
    assert abs(quadratic.amplitude) == pytest.approx(1e-12, rel=0.01)


def test_no_modulation_gives_the_jitter_floor():
    edges = edge_train(1e6, 0.0, 0.0, 1, jitter=100e-15)
    fit = supply.phase_modulation(edges, 1e6, START, 1)
    assert abs(fit.amplitude) < 20e-15


def test_modulation_wider_than_a_period():
    # 450 ps on a 3.2 GHz ring at 1 MHz, as a 10 mV AVDD sine can give
    edges = edge_train(1e6, 450e-12, 1.2, 1, carrier=3.2e9)
    fit = supply.phase_modulation(edges, 1e6, START, 1)
    assert abs(fit.amplitude) == pytest.approx(450e-12, rel=1e-3)
    assert np.angle(fit.amplitude) == pytest.approx(1.2, abs=1e-3)


def test_missing_edge_does_not_shift_the_count():
    edges = edge_train(10e6, 2e-12, 0.0, 5)
    edges = np.delete(edges, 400)
    fit = supply.phase_modulation(edges, 10e6, START, 5)
    assert abs(fit.amplitude) == pytest.approx(2e-12, rel=0.02)


def test_too_short_record_fails():
    edges = edge_train(1e6, 2e-12, 0.0, 1)
    short = edges[edges < START + 0.6e-6]
    with pytest.raises(MeasurementError, match="do not cover"):
        supply.phase_modulation(short, 1e6, START, 1)


def test_part_of_a_period_fails():
    edges = edge_train(1e6, 2e-12, 0.0, 1)
    with pytest.raises(MeasurementError, match="whole number"):
        supply.phase_modulation(edges, 1e6, START, 0.5)


def test_aliased_ripple_fails():
    fb = edge_train(100e6, 2e-12, 0.0, 20, carrier=100e6)
    with pytest.raises(MeasurementError, match="alias"):
        supply.phase_modulation(fb, 100e6, START, 20)


# ----------------------------------------------------------------------
# Spur, jitter and floor
# ----------------------------------------------------------------------
def test_sideband_of_one_picosecond():
    # index 2 pi 1.6 GHz 1 ps = 0.01005 rad, sideband near index / 2
    assert supply.sideband_dbc(1e-12, CARRIER) == pytest.approx(20 * math.log10(math.pi * 1.6e-3), abs=0.01)
    assert supply.sideband_dbc(1e-12, CARRIER) == pytest.approx(-45.97, abs=0.01)


def test_sideband_beyond_the_carrier():
    # index 2 rad: J1 = 0.5767, J0 = 0.2239
    amplitude = 2.0 / (2 * math.pi * CARRIER)
    assert supply.sideband_dbc(amplitude, CARRIER) == pytest.approx(20 * math.log10(0.5767 / 0.2239), abs=0.01)


def test_rms_jitter_of_a_sine():
    assert supply.rms_jitter(complex(0, 2e-12)) == pytest.approx(2e-12 / math.sqrt(2))


def test_floor_margin():
    assert supply.stands_above(1e-12, 0.3e-12)
    assert not supply.stands_above(1e-12, 0.4e-12)


# ----------------------------------------------------------------------
# Locked loop
# ----------------------------------------------------------------------
def test_ring_modulation_is_held_down_in_band():
    p = loop_parameters()
    error, closed = supply.loop_transfers(p, 10e3)
    assert abs(error) < 0.01
    assert closed == pytest.approx(1.0, abs=0.01)


def test_feedback_delay_reaches_the_output_in_band():
    p = loop_parameters()
    locked = supply.locked_modulation(p, 10e3, ring=0j, output=0j, feedback=1e-12 + 0j)
    assert locked == pytest.approx(-1e-12, abs=0.01e-12)


def test_reference_delay_reaches_the_output_in_band():
    p = loop_parameters()
    locked = supply.locked_modulation(p, 10e3, ring=0j, output=0j, feedback=0j, reference=1e-12 + 0j)
    assert locked == pytest.approx(1e-12, abs=0.01e-12)


def test_feedback_and_reference_together_cancel():
    p = loop_parameters()
    locked = supply.locked_modulation(p, 1e6, ring=0j, output=0j, feedback=1e-12 + 0j, reference=1e-12 + 0j)
    assert abs(locked) < 1e-18


def test_output_delay_passes_unfiltered():
    p = loop_parameters()
    for frequency in (10e3, 1e6, 10e6):
        locked = supply.locked_modulation(p, frequency, ring=0j, output=1e-12 + 0j, feedback=0j)
        assert locked == pytest.approx(1e-12)


def test_ring_modulation_passes_far_above_the_loop():
    p = loop_parameters()
    locked = supply.locked_modulation(p, 100e6, ring=1e-12 + 0j, output=1e-12 + 0j)
    assert abs(locked) == pytest.approx(1e-12, rel=0.01)


def test_feedback_is_needed_below_half_the_reference():
    with pytest.raises(ValueError):
        supply.locked_modulation(loop_parameters(), 10e6, ring=0j, output=0j)


def test_pushing_slope():
    assert supply.pushing([2.375, 2.5, 2.625], [3.196e9, 3.2e9, 3.204e9]) == pytest.approx(32e6)
    with pytest.raises(MeasurementError):
        supply.pushing([2.5], [3.2e9])


# ----------------------------------------------------------------------
# Mean current
# ----------------------------------------------------------------------
def test_mean_over_whole_cycles_of_a_pulse_train():
    # 1 mA pulses 2 ns wide every 10 ns on 3 mA, on uneven steps
    rng = np.random.default_rng(5)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(1e-12, 9e-12, 40000))))
    t = t[t <= 100e-9]
    values = 3e-3 + 1e-3 * (np.mod(t, 10e-9) < 2e-9)
    assert supply.mean_over(t, values, 13e-9, 63e-9) == pytest.approx(3.2e-3, rel=1e-3)


def test_mean_over_outside_the_record_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        supply.mean_over(t, np.ones_like(t), 5e-9, 11e-9)
