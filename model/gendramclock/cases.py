# ----------------------------------------------------------------------
# cases.py   Loop parameter sets, pump trim and model figures
# ----------------------------------------------------------------------
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from . import tuning
from .loop import LoopParameters, MeasurementError, closed_loop
from .tuning import CalibrationError

# ----------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------
RATIOS        = (24, 28, 32)
CEILING_RATIO = 24
TABLE_VDIFF   = (-0.5, -0.25, 0.0, 0.25, 0.5)
CODES         = 32
TRIM_K        = 0.965 * 42.24     # 22 * 16 * 0.12, at 0.965 of the continuous-time value
TRIM_K_HALF   = tuning.K_HALF
GAIN_FLOOR    = 0.09              # least chord that the gain count accepts, per volt
GAIN_CYCLES   = 256
GAIN_PRESCALE = 8
BW_LIMITS     = (3.0e6, 5.0e6)
COUNT_SLIPS   = (-1, 0, 1)

FIELDS = ("run", "corner", "fref_hz", "band_freq_hz", "clamp_vdiff_v", "kvco_cm_hz_per_v",
          "icp_a", "pump_gain_ratio", "rz_ohm", "c1_f", "c2_f", "static_offset_s",
          "measured_bands")


# ----------------------------------------------------------------------
# Calibration arithmetic
# ----------------------------------------------------------------------
def gain_count(f_lo, f_hi, fref=tuning.FREF):
    """VCO/8 count difference between cal_hi and cal_lo over 256 reference cycles."""
    def count(f):
        return math.floor(f / GAIN_PRESCALE / fref * GAIN_CYCLES)
    return count(f_hi) - count(f_lo)


def trim_code(count, n, half=False):
    """Pump code round(K N / count) - 1, with the sequencer's cal_err tests made
    before the division. Half mode takes K_half and N + 0.5."""
    ratio = tuning.carrier_ratio(n, half)
    constant = TRIM_K_HALF if half else TRIM_K
    if count < 16 * ratio * GAIN_FLOOR:
        raise CalibrationError(f"gain count {count} is below {16 * ratio * GAIN_FLOOR:.1f} at N = {ratio}")
    code = math.floor(constant * ratio / count + 0.5) - 1
    if not 0 <= code < CODES:
        raise CalibrationError(f"pump code {code} from count {count} at N = {ratio} is outside 0 to {CODES - 1}")
    return code


def loop_parameters(icp_a, kvco_hz_per_v, n, pset, half=False):
    """Sampled loop at ratio n. In half mode the PFD compares at fref / 2,
    fb divides by 2N + 1 and Rz is doubled."""
    return LoopParameters(icp_a=icp_a, kvco_hz_per_v=kvco_hz_per_v,
                          n=2 * n + 1 if half else n,
                          rz_ohm=2 * pset["rz_ohm"] if half else pset["rz_ohm"],
                          c1_f=pset["c1_f"], c2_f=pset["c2_f"],
                          pump_gain_ratio=pset["pump_gain_ratio"],
                          fref_hz=pset["fref_hz"] / 2 if half else pset["fref_hz"],
                          offset_s=pset["static_offset_s"])


def local_gain(f_lo, f_mid, f_hi, vdiff):
    """Slope in Hz/V at vdiff of the quadratic through cal_lo, 0 and cal_hi."""
    a, b, _ = np.polyfit((-tuning.CAL_VDIFF, 0.0, tuning.CAL_VDIFF), (f_lo, f_mid, f_hi), 2)
    return float(2 * a * vdiff + b)


def calibrated_loop(probe, n, pset, count_slip=0, half=False):
    """Loop that the sequencer closes at ratio n, probe(band, vdiff) giving Hz.

    The count may be slipped by a count either way, as the sequencer's own
    count can be. The oscillator gain is the local slope at the lock control,
    which is what the closed loop sees.
    """
    choice = tuning.calibrate(probe, n, half)
    band = choice["band"]
    f_lo = probe(band, -tuning.CAL_VDIFF)
    f_mid = probe(band, 0.0)
    f_hi = probe(band, tuning.CAL_VDIFF)
    count = gain_count(f_lo, f_hi, pset["fref_hz"]) + count_slip
    code = trim_code(count, n, half)
    kvco = local_gain(f_lo, f_mid, f_hi, choice["vdiff"])
    loop = loop_parameters(pset["icp_a"][code], kvco, n, pset, half)
    carrier = tuning.carrier_ratio(n, half) * pset["fref_hz"]
    return loop, {"band": band, "code": code, "count": count, "vdiff": float(choice["vdiff"]),
                  "kvco_rel": (f_hi - f_lo) / (2 * tuning.CAL_VDIFF) / carrier}


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
def worst_in_window(values, low, high):
    """The value with the least margin to the nearer edge of [low, high]."""
    values = np.array(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no bandwidth, or one that is not finite")
    margin = np.minimum(values - low, high - values)
    return float(values[np.argmin(margin)])


def trimmed_figures(probe, pset, ratios=RATIOS, slips=COUNT_SLIPS, half=False):
    """Worst bandwidth and peaking over the ratios and count slips, with each loop."""
    rows = []
    for n in ratios:
        for slip in slips:
            loop, choice = calibrated_loop(probe, n, pset, slip, half)
            bandwidth, peaking = closed_loop(loop)
            rows.append({"n": n, "slip": slip, "bandwidth_hz": bandwidth, "peaking_db": peaking,
                         **choice})
    bandwidth = worst_in_window([row["bandwidth_hz"] for row in rows], *BW_LIMITS)
    peaking = max(row["peaking_db"] for row in rows)
    return bandwidth, peaking, rows


def band_gains(pset):
    """Chord gain of each measured band over cal_lo to cal_hi, relative to its
    frequency at zero control, as the calibration defines Kvco_rel."""
    low = TABLE_VDIFF.index(-tuning.CAL_VDIFF)
    middle = TABLE_VDIFF.index(0.0)
    high = TABLE_VDIFF.index(tuning.CAL_VDIFF)
    gains = {}
    for band in pset["measured_bands"]:
        f = pset["band_freq_hz"][band]
        gains[band] = (f[high] - f[low]) / (2 * tuning.CAL_VDIFF) / f[middle]
    return gains


def ceiling(pset, n=CEILING_RATIO):
    """Highest bandwidth over every pump code and measured band at ratio n."""
    highest = 0.0
    for gain in band_gains(pset).values():
        for current in pset["icp_a"]:
            loop = LoopParameters(icp_a=current, kvco_hz_per_v=gain * n * pset["fref_hz"], n=n,
                                  rz_ohm=pset["rz_ohm"], c1_f=pset["c1_f"], c2_f=pset["c2_f"],
                                  pump_gain_ratio=pset["pump_gain_ratio"], fref_hz=pset["fref_hz"])
            highest = max(highest, closed_loop(loop)[0])
    return highest


def filter_sides(values):
    """Per-side Rz, C1 and C2, the mean of the two sides where both are given.

    The differential control sees (Zp + Zm) i, so the mean of the sides is
    what the loop sees, to first order in their mismatch.
    """
    names = ("rz_ohm", "c1_f", "c2_f")
    if set(values) == {"p", "m"}:
        sides = [values["p"], values["m"]]
    elif all(name in values for name in names):
        sides = [values]
    else:
        raise MeasurementError(f"filter values in an unknown form: {sorted(values)}")
    result = {}
    for name in names:
        numbers = [side.get(name) for side in sides]
        if not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in numbers):
            raise MeasurementError(f"{name} of the filter is missing or not a positive number")
        result[name] = float(sum(numbers) / len(numbers))
    return result


# ----------------------------------------------------------------------
# Band table
# ----------------------------------------------------------------------
def band_table(points, bands=None):
    """Frequencies of every band at TABLE_VDIFF from the fully measured bands,
    log-frequency interpolated over the band code between them."""
    bands = tuning.BANDS if bands is None else bands
    measured = sorted(band for band in {band for band, _ in points}
                      if all((band, v) in points for v in TABLE_VDIFF))
    if not measured or measured[0] != 0 or measured[-1] != bands - 1:
        raise MeasurementError(f"band table needs bands 0 and {bands - 1} at every control, "
                               f"has {measured}")
    columns = [np.exp(np.interp(np.arange(bands), measured,
                                [math.log(points[(band, v)]) for band in measured]))
               for v in TABLE_VDIFF]
    return [[float(column[band]) for column in columns] for band in range(bands)], measured


def table_probe(pset):
    """probe(band, vdiff) from a parameter set, a spline through each band's points."""
    splines = [CubicSpline(TABLE_VDIFF, row) for row in pset["band_freq_hz"]]

    def probe(band, vdiff):
        if not 0 <= band < len(splines):
            raise CalibrationError(f"band {band} outside the table")
        return float(splines[band](vdiff))
    return probe


# ----------------------------------------------------------------------
# Parameter set files
# ----------------------------------------------------------------------
def check(pset, bands=None):
    """Raise MeasurementError unless pset holds every field in its form."""
    bands = tuning.BANDS if bands is None else bands
    missing = [name for name in FIELDS if name not in pset]
    if missing:
        raise MeasurementError("parameter set lacks " + ", ".join(missing))

    def positive(value):
        return isinstance(value, (int, float)) and not isinstance(value, bool) \
            and math.isfinite(value) and value > 0

    for name in ("fref_hz", "clamp_vdiff_v", "pump_gain_ratio", "rz_ohm", "c1_f", "c2_f"):
        if not positive(pset[name]):
            raise MeasurementError(f"{name} must be a positive number, not {pset[name]!r}")
    for name in ("kvco_cm_hz_per_v", "static_offset_s"):
        if not (isinstance(pset[name], (int, float)) and math.isfinite(pset[name])):
            raise MeasurementError(f"{name} must be a finite number, not {pset[name]!r}")
    table = pset["band_freq_hz"]
    if (not isinstance(table, list) or len(table) != bands
            or any(not isinstance(row, list) or len(row) != len(TABLE_VDIFF) or not all(map(positive, row))
                   for row in table)):
        raise MeasurementError(f"band_freq_hz must hold {bands} lists of {len(TABLE_VDIFF)} frequencies")
    if any(np.any(np.diff(row) <= 0) for row in table):
        raise MeasurementError("a band's frequency does not rise with its control")
    icp = pset["icp_a"]
    if not isinstance(icp, list) or len(icp) != CODES or not all(map(positive, icp)):
        raise MeasurementError(f"icp_a must hold {CODES} positive currents")
    measured = pset["measured_bands"]
    if not isinstance(measured, list) or not measured or \
            not all(isinstance(b, int) and 0 <= b < bands for b in measured):
        raise MeasurementError("measured_bands must list band codes of the table")
    return pset


def rounded(value):
    """Floats to 7 significant digits, far below any bench's own accuracy."""
    if isinstance(value, list):
        return [rounded(item) for item in value]
    if isinstance(value, float):
        return float(f"{value:.7g}")
    return value


def write(pset, path):
    """JSON with one field a line and one band a line, fields in FIELDS order."""
    check(pset)
    lines = []
    for name in FIELDS:
        value = rounded(pset[name])
        if name == "band_freq_hz":
            rows = ",\n  ".join(json.dumps(row) for row in value)
            lines.append(f' "{name}": [\n  {rows}\n ]')
        else:
            lines.append(f" {json.dumps(name)}: {json.dumps(value)}")
    Path(path).write_text("{\n" + ",\n".join(lines) + "\n}\n")


def load(path):
    try:
        pset = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise MeasurementError(f"parameter set {path} unreadable: {error}") from error
    if not isinstance(pset, dict):
        raise MeasurementError(f"parameter set {path} is not an object")
    return check(pset)


# ----------------------------------------------------------------------
# Printed figures of other tools
# ----------------------------------------------------------------------
def figure(text, name):
    """The number printed as 'name = number' exactly once in text."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{name} printed {len(found)} times, once expected")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} = {found[0]} is not finite")
    return value


# ----------------------------------------------------------------------
# make cases
# ----------------------------------------------------------------------
def main(arguments):
    """Copy a model bench's parameter set into tests/cases, saying which run made it."""
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m gendramclock.cases RUN_FOLDER/parameters.json OUTPUT.json")
    pset = load(arguments[0])
    pset["run"] = f"generated by model/gendramclock/cases.py, the copy step of make cases, from the {pset['run']}"
    write(pset, arguments[1])


if __name__ == "__main__":
    main(sys.argv[1:])
