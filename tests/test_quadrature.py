# ----------------------------------------------------------------------
# test_quadrature.py   Known answers for I/Q spacing and duty cycle
# ----------------------------------------------------------------------
import numpy as np
import pytest

from gendramclock import quadrature
from gendramclock.quadrature import MeasurementError, Window

PERIOD    = 625e-12    # s, 1.6 GHz
HIGH      = 1.2        # V
THRESHOLD = 0.6        # V
EDGE      = 40e-12     # s, 0 to 100 %
PERIODS   = 24
WINDOW    = Window(4 * PERIOD, 20 * PERIOD)


# ----------------------------------------------------------------------
# Synthetic clocks
# ----------------------------------------------------------------------
def time_axis(periods=PERIODS, seed=5):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 9e-12, int(periods * PERIOD / 2e-12) + 1)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= periods * PERIOD]


def clock(t, delay=0.0, duty=0.5, period=PERIOD):
    """Clock whose rising mid-level crossings fall at delay + k * period, high
    for `duty` of each period, with straight edges of EDGE."""
    phase = np.mod(t - delay, period)
    rise = np.clip((phase + EDGE / 2) / EDGE, 0, 1)
    fall = np.clip((phase - duty * period + EDGE / 2) / EDGE, 0, 1)
    # the rise of the next period overlaps the end of this one
    wrap = np.clip((phase - period + EDGE / 2) / EDGE, 0, 1)
    return HIGH * (rise - fall + wrap)


def pair(angle_deg, q_duty=0.5, i_duty=0.5):
    t = time_axis()
    i = clock(t, 100e-12, i_duty)
    q = clock(t, 100e-12 + angle_deg / 360 * PERIOD, q_duty)
    return t, i, q


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------
def test_crossings_interpolated():
    t = time_axis()
    rises, falls = quadrature.crossings(t, clock(t, 130e-12, 0.4), THRESHOLD, WINDOW)
    expected = 130e-12 + PERIOD * np.arange(PERIODS)
    expected = expected[(expected >= WINDOW.start) & (expected <= WINDOW.stop)]
    assert rises == pytest.approx(expected, abs=1e-15)
    assert falls - rises[:falls.size] == pytest.approx(np.full(falls.size, 0.4 * PERIOD), abs=1e-15)


# ----------------------------------------------------------------------
# Spacing
# ----------------------------------------------------------------------
@pytest.mark.parametrize("angle", [90.0, 45.0, 37.5, 120.0, 172.0])
def test_spacing_of_known_angle(angle):
    t, i, q = pair(angle)
    assert quadrature.spacing_deg(t, i, q, THRESHOLD, WINDOW) == pytest.approx(angle, abs=0.01)


@pytest.mark.parametrize("angle", [90.0, 30.0])
def test_order_of_the_pair_sets_the_sign(angle):
    t, i, q = pair(angle)
    assert quadrature.spacing_deg(t, i, q, THRESHOLD, WINDOW) == pytest.approx(angle, abs=0.01)
    assert quadrature.spacing_deg(t, q, i, THRESHOLD, WINDOW) == pytest.approx(-angle, abs=0.01)

    t, i, q = pair(-angle)
    assert quadrature.spacing_deg(t, i, q, THRESHOLD, WINDOW) == pytest.approx(-angle, abs=0.01)
    assert quadrature.spacing_error_deg(t, i, q, THRESHOLD, WINDOW) == pytest.approx(90 + angle, abs=0.01)


def test_spacing_error_of_a_near_quadrature_pair():
    t, i, q = pair(92.5)
    assert quadrature.spacing_error_deg(t, i, q, THRESHOLD, WINDOW) == pytest.approx(2.5, abs=0.01)


def test_spacing_uses_rising_edges_of_both():
    # a falling edge of Q taken for its rising one would read 90 + 108 degrees
    t, i, q = pair(90.0, q_duty=0.3, i_duty=0.7)
    assert quadrature.spacing_deg(t, i, q, THRESHOLD, WINDOW) == pytest.approx(90.0, abs=0.01)


def test_spacing_near_half_a_period_does_not_fold():
    # delays that straddle 180 degrees average on the circle, not to 0
    t = time_axis()
    i = clock(t, 100e-12)
    q = np.where(t < 12 * PERIOD, clock(t, 100e-12 + 181 / 360 * PERIOD), clock(t, 100e-12 + 179 / 360 * PERIOD))
    assert abs(quadrature.spacing_deg(t, i, q, THRESHOLD, WINDOW)) > 179.5


@pytest.mark.parametrize("q_period", [PERIOD / 2, 2 * PERIOD, 1.05 * PERIOD])
def test_pair_at_other_frequencies_raises(q_period):
    t = time_axis()
    i = clock(t, 100e-12)
    q = clock(t, 256e-12, period=q_period)
    with pytest.raises(MeasurementError):
        quadrature.spacing_deg(t, i, q, THRESHOLD, WINDOW)


# ----------------------------------------------------------------------
# Duty cycle
# ----------------------------------------------------------------------
@pytest.mark.parametrize("duty", [0.5, 0.48, 0.4, 0.62])
def test_duty_of_known_clock(duty):
    t = time_axis()
    assert quadrature.duty_pct(t, clock(t, 70e-12, duty), THRESHOLD, WINDOW) == pytest.approx(100 * duty, abs=0.01)


def test_duty_at_another_threshold():
    # straight edges: 0.3 V below mid-level adds a quarter edge at each end
    t = time_axis()
    duty = quadrature.duty_pct(t, clock(t, 70e-12, 0.45), 0.3, WINDOW)
    assert duty == pytest.approx(100 * (0.45 + 0.5 * EDGE / PERIOD), abs=0.01)


def test_duty_of_inverted_clock_is_the_rest():
    t = time_axis()
    v = clock(t, 70e-12, 0.44)
    assert quadrature.duty_pct(t, HIGH - v, THRESHOLD, WINDOW) == pytest.approx(56.0, abs=0.01)


def test_duty_with_a_glitch_raises():
    t = time_axis()
    v = clock(t, 70e-12, 0.5)
    dip = (t > 10.2 * PERIOD) & (t < 10.25 * PERIOD)
    v[dip] = 0.0
    with pytest.raises(MeasurementError):
        quadrature.duty_pct(t, v, THRESHOLD, WINDOW)


# ----------------------------------------------------------------------
# Missing or short records
# ----------------------------------------------------------------------
def test_empty_record_raises():
    empty = np.array([])
    with pytest.raises(MeasurementError):
        quadrature.duty_pct(empty, empty, THRESHOLD, WINDOW)
    with pytest.raises(MeasurementError):
        quadrature.spacing_deg(empty, empty, empty, THRESHOLD, WINDOW)


def test_trace_shorter_than_time_axis_raises():
    t, i, q = pair(90.0)
    with pytest.raises(MeasurementError):
        quadrature.spacing_deg(t, i, q[:-10], THRESHOLD, WINDOW)
    with pytest.raises(MeasurementError):
        quadrature.duty_pct(t, i[:0], THRESHOLD, WINDOW)


def test_record_shorter_than_window_raises():
    t, i, q = pair(90.0)
    cut = t < 15 * PERIOD
    with pytest.raises(MeasurementError):
        quadrature.spacing_deg(t[cut], i[cut], q[cut], THRESHOLD, WINDOW)
    with pytest.raises(MeasurementError):
        quadrature.duty_pct(t[cut], i[cut], THRESHOLD, WINDOW)


def test_too_few_edges_raise():
    t, i, q = pair(90.0)
    short = Window(4 * PERIOD, 7.5 * PERIOD)
    with pytest.raises(MeasurementError):
        quadrature.spacing_deg(t, i, q, THRESHOLD, short)
    with pytest.raises(MeasurementError):
        quadrature.duty_pct(t, i, THRESHOLD, short)


def test_flat_or_broken_trace_raises():
    t, i, q = pair(90.0)
    with pytest.raises(MeasurementError):
        quadrature.spacing_deg(t, i, np.full(t.size, HIGH), THRESHOLD, WINDOW)
    broken = i.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        quadrature.duty_pct(t, broken, THRESHOLD, WINDOW)


def test_empty_window_raises():
    with pytest.raises(MeasurementError):
        Window(5e-9, 5e-9)


# ----------------------------------------------------------------------
# Quadrature divider check
# ----------------------------------------------------------------------
def divider_record(angle_deg, ratio=2):
    """Input clock at `ratio` times the I frequency, with I and Q following
    its edges by 30 ps."""
    t = time_axis()
    clk = clock(t, 70e-12, period=PERIOD / ratio)
    i = clock(t, 100e-12)
    q = clock(t, 100e-12 + angle_deg / 360 * PERIOD)
    return t, clk, i, q


@pytest.mark.parametrize("angle, expected", [(90.0, True), (81.0, True), (99.0, True),
                                             (79.0, False), (101.0, False), (-90.0, False)])
def test_halves_in_quadrature(angle, expected):
    t, clk, i, q = divider_record(angle)
    assert quadrature.halves_in_quadrature(t, clk, i, q, THRESHOLD, WINDOW, 10.0) is expected


def test_halves_in_quadrature_needs_division_by_two():
    t, clk, i, q = divider_record(90.0, ratio=4)
    assert not quadrature.halves_in_quadrature(t, clk, i, q, THRESHOLD, WINDOW, 10.0)
    t, clk, i, q = divider_record(90.0, ratio=1)
    assert not quadrature.halves_in_quadrature(t, clk, i, q, THRESHOLD, WINDOW, 10.0)


def test_halves_in_quadrature_with_irregular_output_fails():
    # Q rises alternately 40 and 140 degrees after I, still two clocks a period
    t, clk, i, _ = divider_record(90.0)
    angles = np.where(np.arange(-1, PERIODS) % 2, 140.0, 40.0)
    rises = 100e-12 + np.arange(-1, PERIODS) * PERIOD + angles / 360 * PERIOD
    # one lone pulse, a quarter period long, for each rise
    q = sum(clock(t, rise, duty=0.0025, period=100 * PERIOD) for rise in rises)
    assert not quadrature.halves_in_quadrature(t, clk, i, q, THRESHOLD, WINDOW, 10.0)
    with pytest.raises(MeasurementError):
        quadrature.spacing_deg(t, i, q, THRESHOLD, WINDOW)


def test_halves_in_quadrature_of_short_window_raises():
    t, clk, i, q = divider_record(90.0)
    with pytest.raises(MeasurementError):
        quadrature.halves_in_quadrature(t, clk, i, q, THRESHOLD, Window(4 * PERIOD, 7 * PERIOD), 10.0)


def test_halves_in_quadrature_of_short_record_raises():
    t, clk, i, q = divider_record(90.0)
    cut = t < 12 * PERIOD
    with pytest.raises(MeasurementError):
        quadrature.halves_in_quadrature(t[cut], clk[cut], i[cut], q[cut], THRESHOLD, WINDOW, 10.0)
