# ----------------------------------------------------------------------
# ring_noise.py   Transient cross-check of the ring's jitter estimate
# ----------------------------------------------------------------------
import argparse
import json
import math
import resource
import sys
from pathlib import Path

import numpy as np

from gendramclock import jitter, measure, ngspice

sys.path.insert(0, str(Path(__file__).resolve().parent))
import jitter as estimate  # noqa: E402

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------
SETTLE         = 10e-9          # ring start and line settling, left out
CYCLES         = 1000           # periods measured
STEP           = 1.5e-12        # about 200 steps a cycle
HOLD           = 3e-12          # sample-and-hold step ts of every source
SEED           = 4021
PERIOD_SPREAD  = 0.1            # largest period error of a sound record
ACCUMULATED    = 16             # cycles of the accumulated-jitter figure
SLOPE_SPANS    = (4, 32)        # spans of the accumulated-jitter slope, in cycles

# ----------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------
OFFSET         = 1e6            # Hz
FLOOR_MARGIN   = 10.0           # dB, noisy over quiet period jitter
AGREEMENT      = 3.0            # dB, transient against estimate
WHITE_LOW      = 300e3          # Hz, lower end of the estimate's white fit

RECORD_FIELDS  = ("point", "carrier_hz", "frequency_hz", "free_running", "isf", "kicked_nodes", "corner", "run")


class CrossCheckError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Period measurement
# ----------------------------------------------------------------------
def periods(t, v, settle=SETTLE, cycles=CYCLES):
    """The first `cycles` periods of v's rising zero crossings after settle.

    A record with fewer cycles, a time axis that does not rise, values
    that are not finite, or a period off the median by more than
    PERIOD_SPREAD (a lost or extra crossing) is refused.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size != v.size:
        raise measure.MeasurementError("time and trace differ in length")
    if not np.all(np.diff(t) > 0):
        raise measure.MeasurementError("time does not rise through the record")
    times, senses = jitter.crossings(t, v)
    rising = times[(senses > 0) & (times >= settle)]
    if rising.size < cycles + 1:
        raise measure.MeasurementError(f"{rising.size} rising crossings after {settle * 1e9:g} ns, "
                                       f"{cycles + 1} needed")
    lengths = np.diff(rising[:cycles + 1])
    median = np.median(lengths)
    worst = np.max(np.abs(lengths / median - 1))
    if worst > PERIOD_SPREAD:
        raise measure.MeasurementError(f"a period is {worst * 100:.0f}% off the median, the record is garbled")
    return lengths


def period_jitter(lengths):
    return float(np.std(lengths, ddof=1))


def accumulated_jitter(lengths, cycles):
    """Rms of the time error over `cycles` periods, overlapping spans."""
    spans = np.convolve(lengths, np.ones(cycles), mode="valid")
    return float(np.std(spans, ddof=1))


def accumulated_slope(lengths, spans=SLOPE_SPANS):
    """Growth of the accumulated variance a cycle, fitted over spans.

    Crossing noise that does not accumulate (white phase noise at the
    observed node) adds the same variance to every span, so the slope
    holds only the frequency noise.
    """
    cycles = np.arange(spans[0], spans[1] + 1)
    variances = np.array([accumulated_jitter(lengths, count) ** 2 for count in cycles])
    slope, _ = np.polyfit(cycles, variances, 1)
    return float(slope)


def phase_noise_dbc(sigma, frequency, offset=OFFSET, cycles=1):
    """L(offset) of white frequency noise from its jitter over `cycles` periods."""
    return 10 * math.log10(sigma ** 2 / cycles * frequency ** 3 / offset ** 2)


# ----------------------------------------------------------------------
# Estimate record
# ----------------------------------------------------------------------
def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise CrossCheckError(f"{path}: missing")
    record = json.loads(path.read_text())
    missing = [field for field in RECORD_FIELDS if field not in record]
    if missing:
        raise CrossCheckError(f"{path}: no field " + ", ".join(missing))
    for field in ("band", "vdiff"):
        if field not in record["point"]:
            raise CrossCheckError(f"{path}: point has no {field}")
    if record["corner"] != "typical":
        raise CrossCheckError(f"{path}: the estimate ran at {record['corner']}, not typical")
    return record


def white_at_offset(f, density, offset=OFFSET):
    """S_phi at offset of the 1/f^2 part, fitted as f^2 S = white + flicker / f."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    band = f >= WHITE_LOW
    white, _ = jitter.fit_white_flicker(f[band], f[band] ** 2 * density[band])
    return white / offset ** 2


def cell_densities(record):
    """White differential current density of every ring group at each
    bias point, as the estimate fitted it from its own .noise spectra."""
    densities = {}
    for node in estimate.RING_NODES:
        values = np.array(record["kicked_nodes"][node]["white_a2_per_hz"], dtype=float)
        if values.size != estimate.NOISE_POINTS or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise CrossCheckError(f"the estimate's white density of {node} is garbled")
        densities[node] = values
    return densities


def stationary_white(record, densities, offset=OFFSET):
    """The estimate's white cell term with each density flattened over the
    cycle, as the transient's sources are."""
    total = 0.0
    for node, spec in estimate.RING_NODES.items():
        _, gamma = jitter.resample_periodic(record["isf"][node]["phase"], record["isf"][node]["gamma"])
        total += spec["count"] * np.mean(gamma ** 2) * np.mean(densities[node])
    return total / (2 * np.pi * offset) ** 2


# ----------------------------------------------------------------------
# Line noise
# ----------------------------------------------------------------------
def line_densities(estimate_folder):
    """White current density into each line at the node that the cells see,
    from the input-referred spectrum of the estimate's own line run."""
    rows = estimate.noise_rows(estimate.FIT_LOW, estimate.FIT_HIGH, 5)
    densities = {}
    for line in estimate.LINES:
        f, spectrum = jitter.read_spectrum(Path(estimate_folder) / "lines" / f"line_{line}.txt", rows)
        densities[line] = jitter.fit_white_flicker(f, spectrum[:, 0] ** 2)[0]
    return densities


# ----------------------------------------------------------------------
# Transient
# ----------------------------------------------------------------------
def source_lines(cells, lines, quiet):
    """One trrandom current a node, sigma = sqrt(S / (2 ts))."""
    def source(name, plus, minus, density):
        sigma = 0.0 if quiet else math.sqrt(density / (2 * HOLD))
        return f"{name:<8} {plus:<11} {minus:<11} trrandom(2 {HOLD:.3e} 0 {sigma:.5e} 0)"

    rows = [source("in_mx", "xvco.mx_m", "xvco.mx_p", np.mean(cells["mx"]))]
    for stage in range(1, 7):
        group = "n2" if stage <= 3 else "n5"
        rows.append(source(f"in_n{stage}", f"xvco.n{stage}_m", f"xvco.n{stage}_p", np.mean(cells[group])))
    for line, node in estimate.LINES.items():
        rows.append(source(f"in_{line}", "0", f"xvco.{node}", lines[line]))
    return "\n".join(rows)


def transient(corner, folder, point, cells, lines, quiet):
    name = "quiet" if quiet else "noisy"
    period = 1 / estimate.CARRIER
    stop = SETTLE + (CYCLES + 4) * period * 1.03
    deck = estimate.fill("ring_noise.sp", corner, point, noise=source_lines(cells, lines, quiet),
                         seed=SEED, step=STEP, stop=stop, raw=f"{name}.raw")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ngspice.run(deck, Path(folder) / name, name)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    t, traces = measure.read_raw(Path(folder) / name / f"{name}.raw", ["v(vco_p)", "v(vco_m)"])
    return periods(t, traces["v(vco_p)"] - traces["v(vco_m)"], SETTLE, CYCLES), cpu


# ----------------------------------------------------------------------
# Cross-check
# ----------------------------------------------------------------------
def cross_check(estimate_folder, folder):
    estimate_folder = Path(estimate_folder)
    record = read_record(estimate_folder / "jitter.json")
    corner = estimate.typical_corner(Path(folder) / "corner")
    point = record["point"]

    cells = cell_densities(record)
    lines = line_densities(estimate_folder)
    noisy, noisy_cpu = transient(corner, folder, point, cells, lines, quiet=False)
    quiet, quiet_cpu = transient(corner, folder, point, cells, lines, quiet=True)

    frequency = 1 / float(np.mean(noisy))
    sigma_noisy = period_jitter(noisy)
    sigma_quiet = period_jitter(quiet)
    margin = 20 * math.log10(sigma_noisy / sigma_quiet) if sigma_quiet > 0 else math.inf
    l_transient = phase_noise_dbc(sigma_noisy, frequency)
    l_accumulated = phase_noise_dbc(accumulated_jitter(noisy, ACCUMULATED), frequency, cycles=ACCUMULATED)
    l_slope = 10 * math.log10(accumulated_slope(noisy) * frequency ** 3 / OFFSET ** 2)

    f = np.array(record["frequency_hz"])
    free = record["free_running"]
    white = white_at_offset(f, sum(np.array(values) for values in free.values()))
    l_estimate = jitter.dbc_per_hz(white)
    cells_white = sum(white_at_offset(f, free[group]) for group in ("delay", "mixer"))

    figures = {
        "band": point["band"],
        "vdiff_v": point["vdiff"],
        "frequency_noisy_hz": frequency,
        "frequency_quiet_hz": 1 / float(np.mean(quiet)),
        "sigma_p_noisy_fs": sigma_noisy * 1e15,
        "sigma_p_quiet_fs": sigma_quiet * 1e15,
        "floor_margin_db": margin,
        "l_transient_dbc": l_transient,
        "l_estimate_dbc": float(l_estimate),
        "difference_db": l_transient - float(l_estimate),
        "l_accumulated_dbc": l_accumulated,
        "l_slope_dbc": l_slope,
        "l_estimate_cells_dbc": float(jitter.dbc_per_hz(cells_white)),
        "l_estimate_cells_stationary_dbc": float(jitter.dbc_per_hz(stationary_white(record, cells))),
        "cpu_noisy_s": noisy_cpu,
        "cpu_quiet_s": quiet_cpu,
    }
    for node, values in cells.items():
        figures[f"white_{node}_a2_per_hz"] = float(np.mean(values))
    for line, value in lines.items():
        figures[f"white_{line}_a2_per_hz"] = value
    figures["estimate_run"] = record["run"]
    (Path(folder) / "ring_noise.json").write_text(json.dumps(figures, indent=1))
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("estimate", help="folder of the estimate's jitter.json at typical")
    parser.add_argument("folder", help="run folder")
    args = parser.parse_args()

    figures = cross_check(args.estimate, args.folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")

    failures = []
    if not figures["floor_margin_db"] >= FLOOR_MARGIN:
        failures.append(f"floor margin {figures['floor_margin_db']:.1f} dB, {FLOOR_MARGIN:g} dB needed")
    if not abs(figures["difference_db"]) <= AGREEMENT:
        failures.append(f"transient and estimate differ by {figures['difference_db']:.2f} dB")
    for failure in failures:
        print(f"ring noise cross-check failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"ring noise cross-check failed: {error}", file=sys.stderr)
        sys.exit(1)
