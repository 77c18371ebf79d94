# ----------------------------------------------------------------------
# tuning.py   Oscillator tuning figures and calibration choices
# ----------------------------------------------------------------------
import math

import numpy as np

BITS           = 6
BANDS          = 1 << BITS
FREF           = 100e6
CAL_VDIFF      = 0.25        # cal_lo and cal_hi, differential volts
RANGE_VDIFF    = 0.5         # usable control, differential volts
CLAMP_VDIFF    = 0.7         # clamps at 1.2 and 1.9 V
KVCO_NOMINAL   = 0.12        # relative gain per volt that code 21 serves in continuous time
ICP_NOMINAL    = 220e-6
ICP_STEP       = 10e-6
ICP_CODES      = 32
TRIM_SAMPLED   = 0.965       # trim constant against its continuous-time value
KVCO_FLOOR     = 0.09        # least chord that the gain count accepts
SEARCH_CYCLES  = 32
NEIGHBOUR_CYCLES = 128
GAIN_CYCLES    = 256
PRESCALE       = 8           # every count runs on VCO/8
K_HALF         = 37.68       # half-mode trim constant, from the sampled model


class CalibrationError(RuntimeError):
    pass


class TuningError(ValueError):
    pass


# ----------------------------------------------------------------------
# Frequency over a window
# ----------------------------------------------------------------------
def window_frequency(t, v, start, end):
    """Frequency in Hz of v about zero between start and end, from both
    crossing directions over whole periods.

    Half periods are counted in pairs, so a duty cycle away from 50% does
    not bias the figure. At least one whole period must lie in the window.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size != v.size or t.size < 2:
        raise TuningError("time and trace differ in length or are empty")
    if start < t[0] or end > t[-1] + 1e-15 or end <= start:
        raise TuningError(f"window {start * 1e9:.3f} to {end * 1e9:.3f} ns lies outside the record")
    inside = (t >= start) & (t <= end)
    edges = crossings(t[inside], v[inside]) if inside.sum() >= 2 else np.empty(0)
    halves = (edges.size - 1) // 2 * 2
    if halves < 2:
        raise TuningError(f"fewer than one whole period between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    return float(halves / 2 / (edges[-1] - edges[-1 - halves]))


def crossings(t, v):
    """Zero crossings of v in time order, interpolated between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size != v.size or t.size < 2:
        raise TuningError("time and trace differ in length or are empty")
    k = np.flatnonzero(np.signbit(v[:-1]) != np.signbit(v[1:]))
    return t[k] + (0.0 - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def cycle_frequencies(t, v, start, end, cycles):
    """End times and frequencies in Hz of consecutive windows of whole
    cycles of v about zero, from the first crossing after start to end."""
    if cycles < 1:
        raise TuningError("a window holds at least one cycle")
    edges = crossings(t, v)
    edges = edges[(edges >= start) & (edges <= end)]
    halves = 2 * cycles
    count = (edges.size - 1) // halves
    if count < 1:
        raise TuningError(f"fewer than {cycles} cycles between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    bounds = edges[:count * halves + 1:halves]
    return bounds[1:], cycles / np.diff(bounds)


def settling_time(ends, frequencies, step, final, tolerance):
    """Time from step until the window frequencies stay within tolerance
    (a fraction) of their mean over the last `final` seconds.

    The figure runs to the end of the first window that stays within, so it
    errs long. A record whose last excursion reaches the final span, or
    whose final span is not flat, fails.
    """
    ends = np.asarray(ends, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if ends.size != frequencies.size or ends.size < 2:
        raise TuningError("window times and frequencies differ in length or are too few")
    if not np.all(np.isfinite(frequencies)) or not np.all(frequencies > 0):
        raise TuningError("a window frequency is not a positive number")
    if not np.all(np.diff(ends) > 0) or ends[0] < step:
        raise TuningError("windows must follow the step in time order")
    final_start = ends[-1] - final
    tail = ends > final_start
    if tail.sum() < 2 or tail.all():
        raise TuningError(f"final span of {final * 1e9:.1f} ns holds {tail.sum()} of {ends.size} windows")
    settled = frequencies[tail].mean()

    # A slow drift can stay within tolerance over the final span and still
    # be far from its end value, so the span must be flat to half of it.
    halves = np.array_split(frequencies[tail], 2)
    creep = abs(halves[1].mean() - halves[0].mean()) / settled
    if creep > tolerance / 2:
        raise TuningError(f"frequency still creeps by {creep * 100:.3f}% across the final span")
    outside = np.flatnonzero(np.abs(frequencies - settled) > tolerance * settled)
    first = 0 if outside.size == 0 else outside[-1] + 1
    if ends[first - 1 if first else 0] >= final_start:
        raise TuningError(f"frequency still moves by over {tolerance * 100:.2f}% "
                          f"{(ends[first - 1] - step) * 1e9:.1f} ns after the step, inside the final span")
    return float(ends[first] - step)

def band_figures(table):
    """Coverage and gain figures from a tuning table {(band, vdiff): frequency in Hz}.

    Every band needs its frequency at 0, +/- CAL_VDIFF and +/- RANGE_VDIFF.
    Kvco is the chord over +/- CAL_VDIFF relative to the band's centre,
    in percent a differential volt.
    """
    needed = (-RANGE_VDIFF, -CAL_VDIFF, 0.0, CAL_VDIFF, RANGE_VDIFF)
    missing = [(band, vdiff) for band in range(BANDS) for vdiff in needed if (band, vdiff) not in table]
    if missing:
        raise TuningError(f"{len(missing)} tuning points missing, first band {missing[0][0]} "
                          f"at {missing[0][1]:+.2f} V")
    if any(not value > 0 for value in table.values()):
        raise TuningError("a tuning point is not a positive frequency")

    centre = [table[(band, 0.0)] for band in range(BANDS)]
    overlaps, steps, halfspans, kvcos = [], [], [], []
    for band in range(BANDS):
        low, high = table[(band, -RANGE_VDIFF)], table[(band, RANGE_VDIFF)]
        halfspans.append(min(high - centre[band], centre[band] - low) / centre[band] * 100.0)
        chord = table[(band, CAL_VDIFF)] - table[(band, -CAL_VDIFF)]
        kvcos.append(chord / (2 * CAL_VDIFF) / centre[band] * 100.0)
        if band < BANDS - 1:
            bottom = table[(band + 1, -RANGE_VDIFF)]
            overlaps.append((high - bottom) / bottom * 100.0)
            lower, upper = sorted((centre[band], centre[band + 1]))
            steps.append((upper - lower) / lower * 100.0)
    return {
        "fmin_ghz": table[(0, -CAL_VDIFF)] / 1e9,
        "fmax_ghz": table[(BANDS - 1, CAL_VDIFF)] / 1e9,
        "overlap_pct": min(overlaps),
        "fmax_all_ghz": max(table.values()) / 1e9,
        "step_pct": max(steps),
        "halfspan_pct": min(halfspans),
        "kvco_min_pct": min(kvcos),
        "kvco_max_pct": max(kvcos),
    }


def nearest_band(table, target):
    """Band whose frequency at zero control lies nearest the target."""
    centres = {band: f for (band, vdiff), f in table.items() if vdiff == 0.0}
    if not centres:
        raise TuningError("no band has a point at zero control")
    return min(centres, key=lambda band: abs(centres[band] - target))


def bisect_band(probe, target):
    """Band whose frequency at zero control lies nearest the target, probe(band) giving Hz.

    The frequency must rise with the band code, as the search assumes.
    """
    low, high = 0, BANDS - 1
    f_low, f_high = probe(low), probe(high)
    if not f_low < f_high:
        raise TuningError("frequency does not rise from the lowest band to the highest")
    if target <= f_low:
        return low
    if target >= f_high:
        return high
    while high - low > 1:
        middle = (low + high) // 2
        f_middle = probe(middle)
        if f_middle <= target:
            low, f_low = middle, f_middle
        else:
            high, f_high = middle, f_middle
    return low if target - f_low <= f_high - target else high


def drift_percent(reference, moved):
    """Size of the frequency change from reference to moved, in percent of reference."""
    if not reference > 0 or not moved > 0:
        raise TuningError("drift needs two positive frequencies")
    return abs(moved - reference) / reference * 100.0


def gain_constant(n_nominal=32, half=False):
    """K of the pump trim, icp = round(K N / count) - 1.

    In continuous time KVCO_NOMINAL would give ICP_NOMINAL. The sampled
    loop runs faster, so K is TRIM_SAMPLED of that value (40.76). Half mode
    takes K_HALF, which puts the nominal half-mode loop at 3.96 MHz.
    """
    if half:
        return K_HALF
    target = n_nominal * FREF
    count = KVCO_NOMINAL * 2 * CAL_VDIFF * target / PRESCALE * GAIN_CYCLES / FREF
    return TRIM_SAMPLED * (ICP_NOMINAL / ICP_STEP) * count / n_nominal


def vco_count(frequency, cycles):
    """VCO/8 edges counted over `cycles` reference periods."""
    return math.floor(frequency / PRESCALE / FREF * cycles)


def carrier_ratio(n, half=False):
    """Oscillator frequency over FREF: N, or N + 0.5 in half mode."""
    return n + 0.5 if half else n


def calibrate(probe, n, half=False):
    """Band, gain and pump code that the sequencer picks, probe(band, vdiff) giving Hz."""
    ratio = carrier_ratio(n, half)
    target = ratio * FREF

    # binary search, one probe a bit
    band = 0
    for bit in reversed(range(BITS)):
        trial = band | (1 << bit)
        if vco_count(probe(trial, 0.0), SEARCH_CYCLES) <= vco_count(target, SEARCH_CYCLES):
            band = trial

    # band choice, the nearer of the band and the next one up
    if band < BANDS - 1:
        goal = vco_count(target, NEIGHBOUR_CYCLES)
        here = vco_count(probe(band, 0.0), NEIGHBOUR_CYCLES)
        above = vco_count(probe(band + 1, 0.0), NEIGHBOUR_CYCLES)
        if abs(above - goal) < abs(here - goal):
            band += 1

    # gain count and its checks, all made before the division
    f_lo = probe(band, -CAL_VDIFF)
    f_hi = probe(band, CAL_VDIFF)
    count_lo = vco_count(f_lo, GAIN_CYCLES)
    count_hi = vco_count(f_hi, GAIN_CYCLES)
    goal = vco_count(target, GAIN_CYCLES)
    if not count_lo <= goal <= count_hi:
        raise CalibrationError(
            f"target {target / 1e9:.4f} GHz outside band {band} "
            f"({f_lo / 1e9:.4f} to {f_hi / 1e9:.4f} GHz at cal_lo and cal_hi)")
    count = count_hi - count_lo
    if count < PRESCALE * 2 * ratio * KVCO_FLOOR:
        raise CalibrationError(f"gain count {count} below {PRESCALE * 2 * ratio * KVCO_FLOOR:.1f}")
    icp_code = round(gain_constant(half=half) * ratio / count) - 1
    if not 0 <= icp_code < ICP_CODES:
        raise CalibrationError(f"pump code {icp_code} outside 0 to {ICP_CODES - 1}")

    f_mid = probe(band, 0.0)
    vdiff = control_for(target, (-CAL_VDIFF, 0.0, CAL_VDIFF), (f_lo, f_mid, f_hi))
    return {
        "band": band,
        "icp_code": icp_code,
        "kvco_rel": (f_hi - f_lo) / (2 * CAL_VDIFF) / target,
        "vdiff": vdiff,
    }


def control_for(target, vdiffs, frequencies):
    """Differential control that gives target, from a quadratic through three points."""
    a, b, c = np.polyfit(vdiffs, frequencies, 2)
    roots = np.roots([a, b, c - target])
    real = [r.real for r in roots if abs(r.imag) < 1e-12 and -CLAMP_VDIFF <= r.real <= CLAMP_VDIFF]
    if not real:
        raise CalibrationError(f"no control voltage gives {target / 1e9:.4f} GHz")
    return min(real, key=abs)
