# ----------------------------------------------------------------------
# test_division.py   Known answers for the division ratio checks
# ----------------------------------------------------------------------
import numpy as np
import pytest

from gendramclock import division
from gendramclock.division import MeasurementError

PERIOD    = 1.25e-9    # s, 800 MHz
HIGH      = 1.2        # V
THRESHOLD = 0.6        # V
EDGE      = 60e-12     # s
DELAY     = 150e-12    # s, clock to output


# ----------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------
def time_axis(clocks, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(3e-12, 12e-12, int(clocks * PERIOD / 3e-12) + 1)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= clocks * PERIOD]


def square(t, rises, falls, high=HIGH, low=0.0):
    """Trapezoid wave crossing mid-level at the given rise and fall times."""
    v = np.zeros_like(t)
    for rise, fall in zip(rises, falls):
        v += np.clip((t - rise + EDGE / 2) / EDGE, 0, 1)
        v -= np.clip((t - fall + EDGE / 2) / EDGE, 0, 1)
    return low + (high - low) * v


def clock(t, clocks):
    rises = PERIOD / 2 + PERIOD * np.arange(clocks)
    return rises, square(t, rises, rises + PERIOD / 2)


def divided(t, clock_rises, pattern):
    """Output that rises DELAY after the clock edges whose index starts each
    period of `pattern`, a list of period lengths in clocks, high for half."""
    rises, falls = [], []
    index = 0
    for length in pattern:
        if index + length > clock_rises.size:
            break
        rises.append(clock_rises[index] + DELAY)
        falls.append(clock_rises[index + length // 2] + DELAY)
        index += length
    return square(t, rises, falls)


# ----------------------------------------------------------------------
# Known ratios
# ----------------------------------------------------------------------
@pytest.mark.parametrize("ratio", [2, 6, 7, 8])
def test_right_ratio_passes_and_neighbours_fail(ratio):
    clocks = 16 + 3 * 2 * ratio + 2
    t = time_axis(clocks)
    rises, clk = clock(t, clocks)
    out = divided(t, rises, [ratio] * 30)
    assert division.divides_by(t, clk, out, ratio, THRESHOLD, levels=(0, HIGH))
    for wrong in (ratio - 1, ratio + 1, 2 * ratio, ratio // 2):
        assert not division.divides_by(t, clk, out, wrong, THRESHOLD, levels=(0, HIGH))


def test_counts_per_period():
    t = time_axis(60)
    rises, clk = clock(t, 60)
    out = divided(t, rises, [6, 6, 7, 8, 8])
    edges, counts = division.clocks_per_period(t, clk, out, THRESHOLD)
    assert list(counts) == [6, 6, 7, 8]
    assert edges[0] == pytest.approx(rises[0] + DELAY, abs=1e-13)


def test_lock_up_that_clears_in_time_passes():
    clocks = 16 + 3 * 6 + 2
    t = time_axis(clocks)
    rises, clk = clock(t, clocks)
    out = divided(t, rises, [2] * 5 + [6] * 10)
    assert division.divides_by(t, clk, out, 6, THRESHOLD)


def test_lock_up_that_lasts_fails():
    clocks = 16 + 3 * 6 + 2
    t = time_axis(clocks)
    rises, clk = clock(t, clocks)
    out = divided(t, rises, [2] * 10 + [6] * 10)
    assert not division.divides_by(t, clk, out, 6, THRESHOLD)


def test_periods_of_2_3_3_fail_ratio_8():
    clocks = 16 + 3 * 8 + 2
    t = time_axis(clocks)
    rises, clk = clock(t, clocks)
    out = divided(t, rises, [2, 3, 3] * 10)
    assert not division.divides_by(t, clk, out, 8, THRESHOLD)


def test_stuck_output_fails():
    clocks = 16 + 3 * 8 + 2
    t = time_axis(clocks)
    _, clk = clock(t, clocks)
    assert not division.divides_by(t, clk, np.full_like(t, HIGH), 8, THRESHOLD)
    assert not division.divides_by(t, clk, np.zeros_like(t), 8, THRESHOLD)


def test_runt_output_fails_only_with_levels():
    clocks = 16 + 3 * 6 + 2
    t = time_axis(clocks)
    rises, clk = clock(t, clocks)
    out = 0.45 + 0.25 * divided(t, rises, [6] * 10) / HIGH
    assert division.divides_by(t, clk, out, 6, THRESHOLD)
    assert not division.divides_by(t, clk, out, 6, THRESHOLD, levels=(0, HIGH))


def test_differential_output_about_zero():
    clocks = 16 + 3 * 2 + 2
    t = time_axis(clocks)
    rises, clk = clock(t, clocks)
    out = divided(t, rises, [2] * 20) / HIGH * 0.6 - 0.3
    clk_diff = clk / HIGH * 0.6 - 0.3
    assert division.divides_by(t, clk_diff, out, 2, 0.0, levels=(-0.3, 0.3))
    assert not division.divides_by(t, clk_diff, np.full_like(t, 0.01), 2, 0.0)


def test_cml_clock_into_cmos_output_needs_its_own_threshold():
    clocks = 16 + 3 * 1 + 2
    t = time_axis(clocks)
    rises, clk = clock(t, clocks)
    clk_diff = clk / HIGH * 0.6 - 0.3
    out = square(t, rises + DELAY, rises + DELAY + PERIOD / 2) - 0.05
    assert division.divides_by(t, clk_diff, out, 1, 0.0, levels=(0, HIGH), output_threshold=THRESHOLD)
    out_by_2 = divided(t, rises, [2] * 40) - 0.05
    assert not division.divides_by(t, clk_diff, out_by_2, 1, 0.0, output_threshold=THRESHOLD)


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------
def test_short_record_raises():
    clocks = 16 + 2 * 8
    t = time_axis(clocks)
    rises, clk = clock(t, clocks)
    out = divided(t, rises, [8] * 10)
    with pytest.raises(MeasurementError):
        division.divides_by(t, clk, out, 8, THRESHOLD)


def test_missing_clock_raises():
    clocks = 60
    t = time_axis(clocks)
    rises, _ = clock(t, clocks)
    out = divided(t, rises, [6] * 10)
    with pytest.raises(MeasurementError):
        division.divides_by(t, np.zeros_like(t), out, 6, THRESHOLD)


def test_garbled_trace_raises():
    clocks = 60
    t = time_axis(clocks)
    rises, clk = clock(t, clocks)
    out = divided(t, rises, [6] * 10)
    out[len(out) // 2] = np.nan
    with pytest.raises(MeasurementError):
        division.divides_by(t, clk, out, 6, THRESHOLD)
    with pytest.raises(MeasurementError):
        division.divides_by(t, clk, out[:-5], 6, THRESHOLD)
