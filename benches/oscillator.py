# ----------------------------------------------------------------------
# oscillator.py   Transistor oscillator frequency at given codes
# ----------------------------------------------------------------------
import re
from pathlib import Path

from gendramclock import measure, ngspice, tuning

ROOT      = Path(__file__).resolve().parent.parent
VCO_DECK  = ROOT / "benches" / "vco.sp"
BIAS_DECK = ROOT / "benches" / "bias.sp"

TFIRST    = 2.3e-9       # first level, ring start-up included
TLEVEL    = 1.4e-9       # each later level, ramp and settling included
TRISE     = 50e-12       # control ramp between levels
WINDOW    = 1.0e-9       # count window at the end of each level
LEVELS    = 6            # steps that the deck provides

# The ring's operating point is found by a different solver at different
# corners, so three are tried in turn. The 1 Gohm shunt on every node is
# 1 nA at 1 V, below junction leakage.
SOLVERS = (".option klu", ".option rshunt=1e9", ".option klu rshunt=1e9")


# ----------------------------------------------------------------------
# Deck filling
# ----------------------------------------------------------------------
def fill(text, values, includes, temperature=None, stop=None):
    """Deck text with .param values, include paths, temperature and stop time replaced."""
    for name, value in values.items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=.*$", re.MULTILINE)
        if not pattern.search(text):
            raise ValueError(f"deck has no .param {name}")
        text = pattern.sub(f".param {name} = {value:.6g}", text)
    # A second .temp after the header's overrides the corner's.
    if temperature is not None:
        text, count = re.subn(r"^(\.include\s+header\.spice\s*)$", rf"\1\n.temp {temperature:g}",
                              text, flags=re.MULTILINE)
        if count != 1:
            raise ValueError("deck has no single .include header.spice")
    for name, path in includes.items():
        pattern = re.compile(rf"^\.include\s+{re.escape(name)}\s*$", re.MULTILINE)
        if not pattern.search(text):
            raise ValueError(f"deck has no .include {name}")
        text = pattern.sub(f".include {path}", text)
    if stop is not None:
        text, count = re.subn(r"^tran\s+(\S+)\s+\S+", lambda m: f"tran {m.group(1)} {stop:.4e}",
                              text, flags=re.MULTILINE)
        if count != 1:
            raise ValueError("deck has no single tran line")
    return text


def corner_includes(corner):
    return {"header.spice": corner["header"], "cells.spice": corner["netlist"]}


# ----------------------------------------------------------------------
# Bias current
# ----------------------------------------------------------------------
def bias_run(corner, folder, vdd=None, temperature=None):
    """Supply ramp of bias_ptat alone; time and sink currents (A, positive into the sink)."""
    text = fill(BIAS_DECK.read_text(),
                {"avdd_v": vdd or corner["vdd"], "dvdd_v": corner["dvdd"]},
                corner_includes(corner), temperature)
    ngspice.run(text, folder, "bias")
    names = [f"i(vm{sink})" for sink in "76543210z"]
    time, traces = measure.read_raw(Path(folder) / "bias.raw", ["v(avdd)"] + names)
    # The zero-volt meters run from the load to the sink, so a sinking
    # current reads positive.
    return time, traces


def vco_reference(corner, folder, vdd=None, temperature=None):
    """Current of the vco's sink (iptat7) at the end of the bias ramp."""
    time, traces = bias_run(corner, folder, vdd, temperature)
    current = float(traces["i(vm7)"][-1])
    if not 5e-6 < current < 60e-6:
        raise measure.MeasurementError(f"iptat7 ends at {current * 1e6:.2f} uA, the core did not start")
    return current


# ----------------------------------------------------------------------
# Stepped-control tuning run
# ----------------------------------------------------------------------
def level_windows(count):
    """(start, end) of the count window of each control level."""
    ends = [TFIRST + k * TLEVEL for k in range(count)]
    return [(end - WINDOW, end) for end in ends]


def band_run(band, vdiffs, corner, folder, iref, common=1.55, vdd=None, temperature=None):
    """Frequencies in Hz at one band for up to six controls stepped in one transient."""
    if not 1 <= len(vdiffs) <= LEVELS:
        raise ValueError(f"one run takes 1 to {LEVELS} controls, not {len(vdiffs)}")
    levels = list(vdiffs) + [vdiffs[-1]] * (LEVELS - len(vdiffs))
    values = {"avdd_v": vdd or corner["vdd"], "dvdd_v": corner["dvdd"], "iref": iref,
              "common": common, "band": band, "tfirst": TFIRST, "tlevel": TLEVEL, "trise": TRISE}
    values.update({f"level{k + 1}": level for k, level in enumerate(levels)})
    includes = dict(corner_includes(corner), **{"vco.sp": ROOT / "spice" / "vco.sp"})
    windows = level_windows(len(vdiffs))
    stop = windows[-1][1]

    for attempt, solver in enumerate(SOLVERS):
        text = fill(VCO_DECK.read_text(), values, includes, temperature, stop)
        text = text.replace(".option method=trap", f".option method=trap\n{solver}")
        try:
            ngspice.run(text, folder, "point")
            break
        except ngspice.SimulationError:
            if attempt == len(SOLVERS) - 1:
                raise

    time, traces = measure.read_raw(Path(folder) / "point.raw", ["v(vco_p)", "v(vco_m)"])
    vdiff_out = traces["v(vco_p)"] - traces["v(vco_m)"]
    return {vdiff: tuning.window_frequency(time, vdiff_out, start, end)
            for vdiff, (start, end) in zip(vdiffs, windows)}


def frequencies(points, corner, folder, common=1.55):
    """Frequency in Hz of each (band, vdiff) point at the corner, one run a band.

    `common` is the control common mode in volts. The controls of a band
    are stepped in ascending order in one transient.
    """
    folder = Path(folder)
    iref = vco_reference(corner, folder / "bias")
    by_band = {}
    for band, vdiff in points:
        by_band.setdefault(band, set()).add(vdiff)

    result = {}
    for band, vdiffs in sorted(by_band.items()):
        ordered = sorted(vdiffs)
        for first in range(0, len(ordered), LEVELS):
            chunk = ordered[first:first + LEVELS]
            run = band_run(band, chunk, corner, folder / f"b{band:02d}_{first // LEVELS}",
                           iref, common)
            result.update({(band, vdiff): f for vdiff, f in run.items()})
    return result
