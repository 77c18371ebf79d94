# ----------------------------------------------------------------------
# startup.py   Bias start-up time from a supply ramp
# ----------------------------------------------------------------------
import numpy as np

TOLERANCE    = 0.02      # share of the final current
SUPPLY_SHARE = 0.9       # supply level that starts the clock
HOLD         = 2e-6      # s, settled record needed before the end
MIN_CURRENT  = 1e-6      # A, a sink below this at the end has not started


class StartupError(RuntimeError):
    pass


def supply_time(t, supply, share=SUPPLY_SHARE):
    """First time the supply reaches `share` of its final value."""
    t = np.asarray(t, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if t.size < 2 or t.size != supply.size:
        raise StartupError("supply trace is empty or differs from the time axis")
    level = share * supply[-1]
    k = np.flatnonzero((supply[:-1] < level) & (supply[1:] >= level))
    if k.size == 0:
        raise StartupError(f"supply never crosses {level:.3f} V")
    k = k[0]
    return float(t[k] + (level - supply[k]) * (t[k + 1] - t[k]) / (supply[k + 1] - supply[k]))


def settle_time(t, current, tolerance=TOLERANCE, hold=HOLD, min_current=MIN_CURRENT):
    """Time after which the current stays within `tolerance` of its final value."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.size < 2 or t.size != current.size:
        raise StartupError("current trace is empty or differs from the time axis")
    if not np.all(np.isfinite(current)):
        raise StartupError("current trace holds values that are not finite")
    final = current[-1]
    if final < min_current:
        raise StartupError(f"final current {final * 1e6:.3f} uA, the sink has not started")
    outside = np.flatnonzero(np.abs(current - final) > tolerance * final)
    if outside.size == 0:
        return float(t[0])
    last = outside[-1]
    if last == t.size - 1:
        raise StartupError("current is outside its band at the end of the record")
    settled = float(t[last + 1])
    if settled > t[-1] - hold:
        raise StartupError(f"current settles at {settled * 1e6:.3f} us, less than "
                           f"{hold * 1e6:.1f} us before the end of the record")
    return settled


def startup_time(t, supply, currents, tolerance=TOLERANCE):
    """Seconds from the supply at 90% until every current is within tolerance of its final value."""
    if not currents:
        raise StartupError("no sink currents")
    start = supply_time(t, supply)
    return max(settle_time(t, current, tolerance) for current in currents) - start
