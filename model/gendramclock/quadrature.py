# ----------------------------------------------------------------------
# quadrature.py   I/Q spacing and duty cycle of clock pairs
# ----------------------------------------------------------------------
import numpy as np

from .division import checked_trace, divides_by
from .measure import rising_edges
from .rawfile import MeasurementError

__all__ = ["MeasurementError", "Window", "crossings", "spacing_deg", "spacing_error_deg", "duty_pct",
           "halves_in_quadrature"]

MIN_PERIODS    = 4         # whole periods a window must hold
PERIOD_SPREAD  = 0.02      # largest relative gap between the I and Q mean periods
PERIOD_JITTER  = 0.1       # largest relative gap of one period from the mean
QUADRATURE_DEG = 90.0


# ----------------------------------------------------------------------
# Window and crossings
# ----------------------------------------------------------------------
class Window:
    """Time span of a record over which figures are averaged."""

    def __init__(self, start, stop):
        if not stop > start:
            raise MeasurementError(f"window from {start:g} s to {stop:g} s is empty")
        self.start = float(start)
        self.stop = float(stop)

    def check(self, t):
        t = np.asarray(t, dtype=float)
        if t.ndim != 1 or t.size < 2:
            raise MeasurementError(f"record holds {t.size} time points")
        if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
            raise MeasurementError("time axis is not finite and increasing")
        if t[0] > self.start or t[-1] < self.stop:
            raise MeasurementError(f"record from {t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns does not cover "
                                   f"the window from {self.start * 1e9:.3f} to {self.stop * 1e9:.3f} ns")
        return t


def crossings(t, v, threshold, window):
    """Rising and falling crossings of threshold inside the window, interpolated.

    Raises when the trace does not match the time axis, the window holds
    fewer than MIN_PERIODS whole periods, or a period strays from the mean,
    as a glitch or a missed edge makes it.
    """
    t = window.check(t)
    v = checked_trace("trace", v, t.size)
    try:
        rises = rising_edges(t, v, threshold)
        falls = rising_edges(t, -v, -threshold)
    except MeasurementError as error:
        raise MeasurementError(f"trace never crosses {threshold:g} V both ways ({error})") from error

    rises = rises[(rises >= window.start) & (rises <= window.stop)]
    falls = falls[(falls >= window.start) & (falls <= window.stop)]
    if rises.size < MIN_PERIODS + 1:
        raise MeasurementError(f"{rises.size} rising crossings of {threshold:g} V in the window, "
                               f"{MIN_PERIODS + 1} needed")
    periods = np.diff(rises)
    if np.any(np.abs(periods - periods.mean()) > PERIOD_JITTER * periods.mean()):
        raise MeasurementError(f"periods from {periods.min() * 1e12:.2f} to {periods.max() * 1e12:.2f} ps, "
                               f"the clock is not regular in the window")
    return rises, falls


def whole_periods(rises):
    """Mean period over the whole periods between the first and last rising crossing."""
    return (rises[-1] - rises[0]) / (rises.size - 1)


# ----------------------------------------------------------------------
# Spacing
# ----------------------------------------------------------------------
def spacing_deg(t, i, q, threshold, window):
    """Mean delay from each I rising crossing to the next Q rising crossing, in
    degrees of the I period, over the whole I periods of the window.

    The result lies in (-180, 180], so I leading Q by a quarter period gives
    +90 and Q leading I gives -90. I and Q must run at the same frequency.
    """
    i_rises, _ = crossings(t, i, threshold, window)
    q_rises, _ = crossings(t, q, threshold, window)
    period = whole_periods(i_rises)
    q_period = whole_periods(q_rises)
    if abs(q_period - period) > PERIOD_SPREAD * period:
        raise MeasurementError(f"I period {period * 1e12:.2f} ps and Q period {q_period * 1e12:.2f} ps differ")

    # each I rise up to the last one paired with the Q rise that follows it
    starts = i_rises[:-1]
    after = np.searchsorted(q_rises, starts)
    paired = after < q_rises.size
    if np.count_nonzero(paired) < MIN_PERIODS:
        raise MeasurementError(f"{np.count_nonzero(paired)} I periods have a following Q crossing in the "
                               f"window, {MIN_PERIODS} needed")
    delays = q_rises[after[paired]] - starts[paired]

    # fold on the circle so that a spread across 0 or 360 degrees averages
    angles = 2 * np.pi * delays / period
    mean = np.angle(np.mean(np.exp(1j * angles)), deg=True)
    return float(180.0 if mean <= -180.0 else mean)


def spacing_error_deg(t, i, q, threshold, window):
    """|spacing - 90| in degrees, with spacing as spacing_deg gives it."""
    return abs(spacing_deg(t, i, q, threshold, window) - QUADRATURE_DEG)


# ----------------------------------------------------------------------
# Duty cycle
# ----------------------------------------------------------------------
def duty_pct(t, v, threshold, window):
    """Time above threshold over the whole periods of the window, in percent
    of those periods, each period from one rising crossing to the next."""
    rises, falls = crossings(t, v, threshold, window)
    high = 0.0
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise MeasurementError(f"{inside.size} falling crossings in the period from "
                                   f"{begin * 1e9:.4f} ns, one expected")
        high += inside[0] - begin
    return float(100.0 * high / (rises[-1] - rises[0]))


# ----------------------------------------------------------------------
# Quadrature divider check
# ----------------------------------------------------------------------
def halves_in_quadrature(t, clock, i, q, threshold, window, tolerance_deg, levels=None):
    """True when I and Q both divide the clock by two and I leads Q by 90
    degrees within tolerance_deg over the window.

    The division is checked over the whole record as division.divides_by
    does, after its settling clocks. A record too short for either check, or
    a window too short for MIN_PERIODS output periods, raises.
    """
    t = window.check(t)
    clock = checked_trace("clock", clock, t.size)
    clock_edges = rising_edges(t, clock, threshold)
    inside = np.count_nonzero((clock_edges >= window.start) & (clock_edges <= window.stop))
    if inside < 2 * (MIN_PERIODS + 1):
        raise MeasurementError(f"{inside} clock edges in the window, {2 * (MIN_PERIODS + 1)} needed")

    for output in (i, q):
        if not divides_by(t, clock, output, 2, threshold, levels=levels):
            return False

    # the record is sound by now, so an output too irregular to measure is a failure
    try:
        return spacing_error_deg(t, i, q, threshold, window) <= tolerance_deg
    except MeasurementError:
        return False
