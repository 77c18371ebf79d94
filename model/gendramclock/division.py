# ----------------------------------------------------------------------
# division.py   Division ratio checks on simulated clocks
# ----------------------------------------------------------------------
import numpy as np

from .measure import rising_edges
from .rawfile import MeasurementError

__all__ = ["MeasurementError", "clocks_per_period", "divides_by"]

SETTLE_CLOCKS = 16       # input clock edges allowed before the ratio must hold
CHECK_PERIODS = 2        # output periods that must then hold it
SWING_SHARE   = 0.1      # each period must come this close to both levels


def checked_trace(name, values, size):
    values = np.asarray(values, dtype=float)
    if values.shape != (size,):
        raise MeasurementError(f"{name} has {values.size} points against {size} time points")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds values that are not finite")
    return values


def clocks_per_period(t, clock, output, threshold, start=0.0, output_threshold=None):
    """Output rising edges from `start` on, and the clock rising edges counted in
    each output period between them (from one output edge up to the next)."""
    if output_threshold is None:
        output_threshold = threshold
    clock_edges = rising_edges(t, clock, threshold)
    output_edges = rising_edges(t, output, output_threshold)
    output_edges = output_edges[output_edges >= start]
    counts = np.searchsorted(clock_edges, output_edges[1:]) - np.searchsorted(clock_edges, output_edges[:-1])
    return output_edges, counts


def divides_by(t, clock, output, ratio, threshold, levels=None,
               settle_clocks=SETTLE_CLOCKS, periods=CHECK_PERIODS, output_threshold=None):
    """True when every output period that starts after the first `settle_clocks`
    clock edges spans exactly `ratio` clock edges, and at least `periods` of
    them fit in the record.

    threshold applies to the clock, and to the output unless
    output_threshold is given (a CML clock into a CMOS output).
    levels = (low, high) also asks each of those periods to reach within 10%
    of both levels, so that a runt output fails. A record too short to hold
    the settling clocks and the periods raises MeasurementError, because it
    cannot show a failure either way.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise MeasurementError("time axis is not finite and increasing")
    clock = checked_trace("clock", clock, t.size)
    output = checked_trace("output", output, t.size)
    if ratio < 1 or int(ratio) != ratio:
        raise MeasurementError(f"ratio {ratio} is not a positive whole number")

    clock_edges = rising_edges(t, clock, threshold)
    # the first whole period may begin up to one ratio after the settling clocks
    needed = settle_clocks + (periods + 1) * ratio + 1
    if clock_edges.size < needed:
        raise MeasurementError(f"{clock_edges.size} clock edges, {needed} needed "
                               f"for {periods} periods of {ratio} after {settle_clocks}")
    start = clock_edges[settle_clocks - 1] if settle_clocks > 0 else t[0]

    try:
        output_edges, counts = clocks_per_period(t, clock, output, threshold, start, output_threshold)
    except MeasurementError:
        return False
    if counts.size < periods or np.any(counts != ratio):
        return False

    if levels is not None:
        low, high = levels
        margin = SWING_SHARE * (high - low)
        for begin, end in zip(output_edges[:-1], output_edges[1:]):
            inside = (t >= begin) & (t < end)
            if output[inside].max() < high - margin or output[inside].min() > low + margin:
                return False
    return True
