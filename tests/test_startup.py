# ----------------------------------------------------------------------
# test_startup.py   Bias start-up time from a supply ramp
# ----------------------------------------------------------------------
import numpy as np
import pytest

from gendramclock import startup

T = np.linspace(0.0, 12e-6, 12001)
SUPPLY = np.clip(T / 1e-6, 0.0, 1.0) * 2.5


def sink(final=20e-6, start=1e-6, tau=0.3e-6):
    return np.where(T < start, 0.0, final * (1 - np.exp(-(T - start) / tau)))


def test_supply_time_at_90_percent():
    assert startup.supply_time(T, SUPPLY) == pytest.approx(0.9e-6, abs=2e-9)


def test_known_exponential():
    # within 2% after ln(50) time constants
    expected = 1e-6 + 0.3e-6 * np.log(50) - 0.9e-6
    assert startup.startup_time(T, SUPPLY, [sink()]) == pytest.approx(expected, abs=3e-9)


def test_slowest_sink_sets_the_time_in_either_order():
    fast, slow = sink(tau=0.2e-6), sink(tau=0.6e-6)
    expected = 1e-6 + 0.6e-6 * np.log(50) - 0.9e-6
    assert startup.startup_time(T, SUPPLY, [fast, slow]) == pytest.approx(expected, abs=3e-9)
    assert startup.startup_time(T, SUPPLY, [slow, fast]) == pytest.approx(expected, abs=3e-9)


def test_overshoot_counts_until_it_returns():
    current = sink() + np.where((T > 3e-6) & (T < 4e-6), 1e-6, 0.0)
    assert startup.startup_time(T, SUPPLY, [current]) == pytest.approx(4e-6 - 0.9e-6, abs=3e-9)


def test_dead_sink_fails():
    with pytest.raises(startup.StartupError):
        startup.startup_time(T, SUPPLY, [np.zeros_like(T)])


def test_unsettled_record_fails():
    with pytest.raises(startup.StartupError):
        startup.startup_time(T, SUPPLY, [sink(tau=3e-6)])


def test_supply_that_never_rises_fails():
    with pytest.raises(startup.StartupError):
        startup.startup_time(T, np.zeros_like(T), [sink()])


def test_truncated_trace_fails():
    with pytest.raises(startup.StartupError):
        startup.startup_time(T, SUPPLY, [sink()[:-10]])


def test_no_sinks_fails():
    with pytest.raises(startup.StartupError):
        startup.startup_time(T, SUPPLY, [])
