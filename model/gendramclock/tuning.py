# ----------------------------------------------------------------------
# tuning.py   Oscillator tuning figures and calibration choices
# ----------------------------------------------------------------------
import math

import numpy as np

BANDS          = 32
FREF           = 100e6
CAL_VDIFF      = 0.25        # cal_lo and cal_hi, differential volts
RANGE_VDIFF    = 0.5         # usable control, differential volts
CLAMP_VDIFF    = 0.7         # clamps at 1.2 and 1.9 V
KVCO_NOMINAL   = 0.12        # relative gain per volt that code 21 serves
ICP_NOMINAL    = 220e-6
ICP_STEP       = 10e-6
SEARCH_CYCLES  = 64
NEIGHBOUR_CYCLES = 128
GAIN_CYCLES    = 256
GAIN_PRESCALE  = 8           # gain count runs on VCO/8


class CalibrationError(RuntimeError):
    pass


def band_figures(table):
    """Coverage figures from a tuning table {(band, vdiff): frequency in Hz}."""
    fmin = table[(0, -CAL_VDIFF)]
    fmax = table[(BANDS - 1, CAL_VDIFF)]
    overlaps = []
    for band in range(BANDS - 1):
        top = table[(band, RANGE_VDIFF)]
        bottom = table[(band + 1, -RANGE_VDIFF)]
        overlaps.append((top - bottom) / bottom * 100.0)
    return {
        "fmin_ghz": fmin / 1e9,
        "fmax_ghz": fmax / 1e9,
        "overlap_pct": min(overlaps),
        "fmax_all_ghz": max(table.values()) / 1e9,
    }


def gain_constant(n_nominal=32):
    """K of the pump trim, icp = round(K N / count) - 1, so that KVCO_NOMINAL gives ICP_NOMINAL."""
    target = n_nominal * FREF
    count = KVCO_NOMINAL * 2 * CAL_VDIFF * target / GAIN_PRESCALE * GAIN_CYCLES / FREF
    return (ICP_NOMINAL / ICP_STEP) * count / n_nominal


def fb_count(frequency, n, cycles):
    return math.floor(frequency / n / FREF * cycles)


def calibrate(probe, n):
    """Band, gain and pump code that the sequencer picks, probe(band, vdiff) giving Hz."""
    target = n * FREF

    band = 0
    for bit in reversed(range(5)):
        trial = band | (1 << bit)
        if fb_count(probe(trial, 0.0), n, SEARCH_CYCLES) <= SEARCH_CYCLES:
            band = trial

    if band < BANDS - 1:
        here = fb_count(probe(band, 0.0), n, NEIGHBOUR_CYCLES)
        above = fb_count(probe(band + 1, 0.0), n, NEIGHBOUR_CYCLES)
        if abs(above - NEIGHBOUR_CYCLES) < abs(here - NEIGHBOUR_CYCLES):
            band += 1

    f_lo = probe(band, -CAL_VDIFF)
    f_hi = probe(band, CAL_VDIFF)
    if not f_lo <= target <= f_hi:
        raise CalibrationError(
            f"target {target / 1e9:.4f} GHz outside band {band} "
            f"({f_lo / 1e9:.4f} to {f_hi / 1e9:.4f} GHz at cal_lo and cal_hi)")

    count_lo = math.floor(f_lo / GAIN_PRESCALE / FREF * GAIN_CYCLES)
    count_hi = math.floor(f_hi / GAIN_PRESCALE / FREF * GAIN_CYCLES)
    count = count_hi - count_lo
    icp_code = min(max(round(gain_constant() * n / count) - 1, 0), 31)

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
