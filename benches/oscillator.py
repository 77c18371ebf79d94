# ----------------------------------------------------------------------
# oscillator.py   Transistor oscillator frequency at given codes
# ----------------------------------------------------------------------
import math
import re
from pathlib import Path

from spicelib import RawRead

from gendramclock import measure, ngspice, rawfile, tuning

ROOT      = Path(__file__).resolve().parent.parent
VCO_DECK  = ROOT / "benches" / "vco.sp"
BIAS_DECK = ROOT / "benches" / "bias.sp"

START     = 0.9e-9       # ring start-up before the first window
SETTLE    = 1.65e-9      # ramp and settling before each later window
TRISE     = 50e-12       # control ramp between levels
WINDOW    = 1.1e-9       # count window at the end of each level
WINDOW_PERIODS = 2.5     # least window at a known frequency, in periods
LEVELS    = 6            # steps that the deck provides
START_VDIFF = -0.5       # control at the operating point

# Below about 27 C the operating point of ring and divider together fails
# with every stepping method. It is then seeded with the ring alone and
# the divider alone at the same corner and band, each swept in temperature
# from near 27 C with the HBT self-heating off, since Newton steps of the
# VBIC thermal nodes reach NaN when cold. The PSP noise nodes and idle DAC
# bits can leave the matrix singular, so the seed tries 1 Gohm shunts and
# both solvers in turn. The run itself keeps self-heating and no shunt.
ROOM_TEMP  = 27.0
SWEEP_STEP = 4.0
SOLVERS = (".option klu", ".option klu", "")
SEED_OPTIONS = (".option klu\n.option rshunt=1e9", ".option rshunt=1e9", ".option klu", "")
SEEDED  = (False, True, True)
_first_solver = [0]

RING_LINES    = re.compile(r"^(xvco\s|\+\s+bypass vco|iref\s|ikick\s).*\n", re.MULTILINE)
DIVIDER_LINES = re.compile(r"^(xquad\s|iquad\s|xw_ip\s|xw_im\s|xw_qp\s|xw_qm\s).*\n", re.MULTILINE)
CONTROL_LINES = re.compile(r"^tran\s.*\n(write\s.*\n)?", re.MULTILINE)
NODE_TRACE    = re.compile(r"v\(([^\s#()]+)\)", re.IGNORECASE)
DRIVEN        = re.compile(r"^(avdd|bypass|band\d|vctrl_[pm])$")
THERMAL       = re.compile(r"\.t$")
INCLUDE_LINE  = re.compile(r"^\.include\s+(\S+)\s*$", re.MULTILINE)
HBT_INSTANCE  = re.compile(r"^(x[^\n$]*\bnpn13G2\b[^\n$]*?)(\s*\$[^\n]*)?$", re.MULTILINE | re.IGNORECASE)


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
        text, count = re.subn(r"^tran\s+(\S+)\s+\S+", lambda m: f"tran {m.group(1)} {stop:.6e}",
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


_references = {}


def vco_reference(corner, folder, vdd=None, temperature=None):
    """Current of the vco's sink (iptat7) at the end of the bias ramp, run once a process."""
    key = (str(corner["header"]), str(corner["netlist"]), vdd, temperature)
    if key not in _references:
        time, traces = bias_run(corner, folder, vdd, temperature)
        current = float(traces["i(vm7)"][-1])
        if not 5e-6 < current < 60e-6:
            raise measure.MeasurementError(f"iptat7 ends at {current * 1e6:.2f} uA, the core did not start")
        _references[key] = current
    return _references[key]


def ptat_current(corner):
    """The bias core's own iptat7 current at the corner."""
    return vco_reference(corner, Path(corner["folder"]) / "bias")


# ----------------------------------------------------------------------
# Operating point seed
# ----------------------------------------------------------------------
def solved_nodes(text, folder, name, temperature):
    """Node voltages of the deck's operating point at temperature.

    The point is reached by a DC sweep of temperature from near 27 C in
    steps of SWEEP_STEP, each solution starting the next.
    """
    count = math.ceil(abs(temperature - ROOM_TEMP) / SWEEP_STEP - 1e-9)
    step = SWEEP_STEP if temperature >= ROOM_TEMP else -SWEEP_STEP
    start = temperature - step * count
    text = CONTROL_LINES.sub(f"dc temp {start:g} {temperature:g} {step:g}\nwrite {name}.raw\n", text)
    ngspice.run(text, folder, name)
    return final_nodes(Path(folder) / f"{name}.raw", temperature)


def final_nodes(path, temperature):
    """Node voltages at the last point of a temperature sweep's raw file."""
    rawfile.check_layout(path)
    try:
        raw = RawRead(path, traces_to_read=None, dialect="ngspice", verbose=False)
    except Exception as error:
        raise ngspice.SimulationError(f"{path}: {error}") from error
    plots = [plot for plot in raw.plots if plot.get_plot_name().lower().startswith("dc transfer")]
    if len(plots) != 1:
        raise ngspice.SimulationError(f"{path}: {len(plots)} DC sweeps, expected one")
    plot = plots[0]

    traces = {NODE_TRACE.fullmatch(name).group(1): name for name in plot.get_trace_names()
              if NODE_TRACE.fullmatch(name)}
    plot.read_trace_data(["temp-sweep", *traces.values()])
    sweep = plot.get_wave("temp-sweep")
    if len(sweep) == 0 or abs(sweep[-1] - temperature) > 1e-6:
        raise ngspice.SimulationError(f"{path}: the sweep stops short of {temperature:g} C")
    values = {node: float(plot.get_wave(name)[-1]) for node, name in traces.items()}
    if "vco_p" not in values or not all(math.isfinite(value) for value in values.values()):
        raise ngspice.SimulationError(f"{path} holds no operating point")
    return values


def without_self_heating(text, folder):
    """Deck text whose included cells are copies in folder with selft=0 on every HBT."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    def copy(match):
        source = Path(match.group(1))
        cells = source.read_text()
        cooled, count = HBT_INSTANCE.subn(r"\1 selft=0\2", cells)
        if not count:
            return match.group(0)
        target = folder / f"isothermal_{source.name}"
        target.write_text(cooled)
        return f".include {target}"

    return INCLUDE_LINE.sub(copy, text)


def seed(text, folder, temperature):
    """.nodeset lines from the ring alone and the divider alone at the ring's output levels."""
    isothermal = without_self_heating(text, folder)
    for options in SEED_OPTIONS:
        deck = isothermal.replace(".option method=trap", f".option method=trap\n{options}", 1)
        try:
            ring = solved_nodes(DIVIDER_LINES.sub("", deck), folder, "ring_op", temperature)
            divider_deck = RING_LINES.sub("", deck).replace(
                "\nxquad", f"\nvseed_p vco_p 0 {ring['vco_p']:.6f}\nvseed_m vco_m 0 {ring['vco_m']:.6f}\nxquad", 1)
            divider = solved_nodes(divider_deck, folder, "divider_op", temperature)
        except ngspice.SimulationError:
            continue
        nodes = {**divider, **ring}
        return "\n".join(f".nodeset v({node})={value:.6g}" for node, value in nodes.items()
                         if not DRIVEN.match(node) and not THERMAL.search(node))
    raise ngspice.SimulationError(f"{folder}: no seed converged")


# ----------------------------------------------------------------------
# Stepped-control tuning run
# ----------------------------------------------------------------------
def level_windows(count, window=WINDOW):
    """(start, end) of the count window of each control level."""
    ends = [START + window + k * (SETTLE + window) for k in range(count)]
    return [(end - window, end) for end in ends]


def band_run(band, vdiffs, corner, folder, iref, common=1.55, vdd=None, temperature=None, window=WINDOW):
    """Frequencies in Hz at one band for up to six controls stepped in one transient."""
    vdiffs = list(vdiffs)
    run = stepped_run(band, vdiffs, [0.0] * len(vdiffs), corner, folder, iref, common, vdd, temperature,
                      window)
    return dict(zip(vdiffs, run))


def solved_run(text, folder, name, temperature, method="trap"):
    """Run a filled deck from its operating point, trying the solvers in turn
    (the one that last worked first, seeded ones with the deck's own seed)."""
    order = [_first_solver[0]] + [k for k in range(len(SOLVERS)) if k != _first_solver[0]]
    nodesets = None
    for attempt in order:
        options = SOLVERS[attempt]
        try:
            if SEEDED[attempt]:
                if nodesets is None:
                    nodesets = seed(text, folder, temperature)
                options += "\n" + nodesets
            ngspice.run(text.replace(".option method=trap", f".option method={method}\n{options}"), folder, name)
        except ngspice.SimulationError:
            continue
        _first_solver[0] = attempt
        return Path(folder) / f"{name}.raw"
    raise ngspice.SimulationError(f"{folder}: no solver found the operating point of {name}")


def stepped_run(band, vdiffs, shifts, corner, folder, iref, common=1.55, vdd=None, temperature=None,
                window=WINDOW):
    """Frequencies in Hz, in order, at one band for controls and common-mode shifts stepped in one transient."""
    # The operating point converges far more often at -0.5 V than at
    # balance, so a run that starts elsewhere holds -0.5 V first, unmeasured.
    vdiffs = list(vdiffs)
    lead = [] if vdiffs and vdiffs[0] == START_VDIFF else [START_VDIFF]
    if not 1 <= len(vdiffs) <= LEVELS - len(lead):
        raise ValueError(f"one run takes 1 to {LEVELS - len(lead)} controls, not {len(vdiffs)}")
    levels = lead + vdiffs
    levels += [levels[-1]] * (LEVELS - len(levels))
    offsets = [0.0] * len(lead) + list(shifts)
    offsets += [offsets[-1]] * (LEVELS - len(offsets))
    values = {"avdd_v": vdd or corner["vdd"], "dvdd_v": corner["dvdd"], "iref": iref,
              "common": common, "band": band, "tfirst": START + window, "tlevel": SETTLE + window, "trise": TRISE}
    values.update({f"level{k + 1}": level for k, level in enumerate(levels)})
    values.update({f"shift{k + 1}": offset for k, offset in enumerate(offsets)})
    includes = dict(corner_includes(corner), **{"vco.sp": ROOT / "spice" / "vco.sp"})
    windows = level_windows(len(lead) + len(vdiffs), window)[len(lead):]
    stop = windows[-1][1]

    text = fill(VCO_DECK.read_text(), values, includes, temperature, stop)
    temperature = corner["temp"] if temperature is None else temperature

    # A neighbouring band's seed does not serve, so every band solves its own.
    solved_run(text, folder, "point", temperature)

    time, traces = measure.read_raw(Path(folder) / "point.raw", ["v(vco_p)", "v(vco_m)"])
    vdiff_out = traces["v(vco_p)"] - traces["v(vco_m)"]
    return [tuning.window_frequency(time, vdiff_out, start, end) for start, end in windows]


def common_frequencies(band, shifts, corner, folder, common=1.55):
    """Frequencies in Hz at one band and zero control, at `common` and then
    with the common mode stepped by each shift, in one transient.

    The operating point is solved at `common`, so a shifted common mode that
    has no operating point of its own still runs.
    """
    return stepped_run(band, [0.0] * (len(shifts) + 1), [0.0, *shifts], corner, Path(folder),
                       ptat_current(corner), common)


def frequencies(points, corner, folder, common=1.55):
    """Frequency in Hz of each (band, vdiff) point at the corner, one run a band.

    `common` is the control common mode in volts. The controls of a band
    are stepped in ascending order in one transient.
    """
    folder = Path(folder)
    iref = ptat_current(corner)
    by_band = {}
    for band, vdiff in points:
        by_band.setdefault(band, set()).add(vdiff)
    bands = sorted(by_band)

    def band_points(band, window):
        ordered = sorted(by_band[band])
        size = LEVELS if ordered[0] == START_VDIFF else LEVELS - 1
        result = {}
        for first in range(0, len(ordered), size):
            chunk = ordered[first:first + size]
            run = band_run(band, chunk, corner, folder / f"b{band:02d}_{first // size}",
                           iref, common, window=window)
            result.update({(band, vdiff): f for vdiff, f in run.items()})
        return result

    # Frequency rises with the band code, so the slowest point of a lower
    # band bounds this band's period and shortens its count windows. The
    # band two below is used, because the one below may still be running
    # beside this one (ngspice.SideBySide), and the windows must not depend
    # on which runs went together.
    runs = []
    with ngspice.SideBySide() as jobs:
        for index, band in enumerate(bands):
            window = WINDOW
            if index >= 2:
                slowest = min(runs[index - 2].result().values())
                window = min(WINDOW, math.ceil(WINDOW_PERIODS / slowest * 1e12) * 1e-12)
            runs.append(jobs.submit(band_points, band, window))
        result = {}
        for run in runs:
            result.update(run.result())
    return result
