# ----------------------------------------------------------------------
# datasheet.py   Datasheet of the clock generator from a signoff run
# ----------------------------------------------------------------------
import argparse
import ast
import csv
import fnmatch
import json
import math
import operator
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .cases import figure as printed_figure
from .closed_loop import made_on
from .rawfile import MeasurementError

GENERATOR  = "python -m gendramclock.datasheet"
PROJECT    = "gendramclock"
REF_HZ     = 100e6
VALUES     = ["row", "where", "value", "unit", "netlist"]
NOISE      = ["supply", "frequency_mhz", "quantity", "value", "unit"]
POWER      = ["block", "supply", "current_ma", "power_mw"]
QUANTITIES = {"pushing_mhz_per_v": "MHz/V", "spur_dbc": "dBc", "jitter_ps": "ps", "locked_pm_ps": "ps",
              "free_running_pm_ps": "ps", "floor_spur_dbc": "dBc", "spur_bound_dbc": "dBc",
              "jitter_bound_ps": "ps", "locked_pm_bound_ps": "ps", "free_running_pm_bound_ps": "ps"}
SINE_COLUMNS = [("spur_dbc", "Spur (dBc)"), ("jitter_ps", "Added jitter (ps rms)"),
                ("locked_pm_ps", "Locked PM (ps peak)"), ("free_running_pm_ps", "Free-running PM (ps peak)"),
                ("floor_spur_dbc", "Floor (dBc)")]


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------
def number(value, digits=4):
    """value to at most digits significant figures, with no exponent."""
    text = f"{value:.{digits}g}"
    if "e" in text:
        decimals = max(digits - 1 - math.floor(math.log10(abs(value))), 0)
        text = f"{round(value, decimals):.{decimals}f}"
    return text


def words(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def signed(value):
    text = number(value)
    return text if value <= 0 else "+" + text


def plain(text):
    """text with the characters that reStructuredText would read as markup escaped."""
    return re.sub(r"([*`|\\]|_(?=\W|$))", r"\\\1", text)


def heading(text, rule, over=False):
    line = rule * len(text)
    return ([line] if over else []) + [text, line, ""]


def table(header, rows):
    """A simple reStructuredText table with its columns aligned."""
    rows = [[str(cell) for cell in row] for row in rows]
    if any(not row[0] for row in rows):
        raise DatasheetError("a table row has an empty first cell")
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule, *(line(row) for row in rows), rule, ""]


def tree_state(root):
    """Short commit of the tree, and whether it holds uncommitted changes."""
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        return "a tree outside git"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True).stdout.strip()
    return f"commit {result.stdout.strip()}" + (" with uncommitted changes" if dirty else "")


# ----------------------------------------------------------------------
# Inputs of a signoff run
# ----------------------------------------------------------------------
def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None


def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict) \
            or not isinstance(report.get("checks"), dict):
        raise DatasheetError(f"{path} holds no figures and checks")
    return report


def finite(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what}: {text!r} is not finite")
    return value


def read_values(path):
    """{(row, where): (value, netlist)} of a spec/values.csv."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames != VALUES:
        raise DatasheetError(f"{path}: columns {reader.fieldnames}, expected {VALUES}")
    values = {}
    for line, record in enumerate(reader, start=2):
        key = (record["row"], record["where"])
        if key in values:
            raise DatasheetError(f"{path} line {line}: {key[0]} at {key[1]} is given twice")
        values[key] = (finite(record["value"], f"{path} line {line}"), record["netlist"])
    return values


def read_pending(path):
    """{key: reason} of signoff/pending."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    entries = {}
    for line in lines:
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            entries[key] = reason.strip()
    return entries


def read_generated(path, columns):
    """(run, records) of a generated CSV whose first line names the run that made it."""
    lines = Path(path).read_text().splitlines()
    if not lines or not re.match(r"#\s*generated by\b", lines[0], re.IGNORECASE):
        raise DatasheetError(f"{path}: the first line must be a '# generated by ...' comment naming its run")
    reader = csv.DictReader(lines[1:])
    if reader.fieldnames != columns:
        raise DatasheetError(f"{path}: columns {reader.fieldnames}, expected {columns}")
    records = list(reader)
    if not records:
        raise DatasheetError(f"{path} holds no rows")
    return lines[0].lstrip("#").strip(), records


def bench_figure(folder, bench, corner, name):
    """A figure as the bench printed it in its log at one corner, or None."""
    log = Path(folder) / "spec" / bench / corner / "command.log"
    try:
        return printed_figure(log.read_text(), name)
    except (OSError, MeasurementError):
        return None


def sample_figures(folder, bench, corner, name):
    """The figures that the bench printed in the logs of a corner's mismatch samples, one for each sample
    that gave one; signoff names a sample's folder CORNER_sample_SEED."""
    samples = sorted(path for path in (Path(folder) / "spec" / bench).glob(f"{corner}_sample_*")
                     if re.fullmatch(rf"{re.escape(corner)}_sample_\d+", path.name))
    figures = [bench_figure(folder, bench, sample.name, name) for sample in samples]
    return [figure for figure in figures if figure is not None]


# ----------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------
# Figures whose source the bench's netlist does not tell: the model
# bench prints loop model figures beside its block benches', and the loop
# bench's settling run replaces the clock path by its fitted model.
FIGURE_SOURCES = {
    "model.bw_mhz":          "model, per-cycle pump transfer",
    "model.peaking_db":      "model, per-cycle pump transfer",
    "model.bw_ceiling_mhz":  "model",
    "model.rj_ps":           "model estimate",
    "model.lock_us":         "model and RTL",
    "loop.locked":           "{netlist}, both runs",
    "loop.power_mw":         "{netlist}, transistor run",
    "loop.model_error_pct":  "model against schematic",
    "loop.spur_dbc":         "schematic, settling run",
    "loop.static_phase_ps":  "schematic, settling run",
    "model.bw_half_mhz":     "model",
    "model.peaking_half_db": "model",
    "model.rj_half_ps":      "model estimate",
    "model.lock_half_us":    "model and RTL",
    "loop_half.locked":      "schematic, settling run",
    "loop_half.spur_dbc":    "schematic, settling run",
    "loop_half.fractional_spur_dbc": "schematic, settling run",
    "loop_half.static_phase_ps":     "schematic, settling run",
}
BENCH_SOURCES = {
    "model": "schematic",
    "logic": "RTL",
    "flow":  "flow",
}


@dataclass
class Row:
    name:       str
    figure:     str
    unit:       str
    low:        float | None
    high:       float | None
    corners:    list
    samples:    int
    stretch:    bool
    own:        bool
    config:     str
    source:     str = ""
    values:     dict = field(default_factory=dict)      # worst at each corner
    from_log:   list = field(default_factory=list)      # corners read from the bench's log
    given:      dict = field(default_factory=dict)      # samples read from their logs at each corner
    worst:      float | None = None
    verdict:    str = ""
    note:       int | None = None

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def key(self):
        return f"{self.config}:spec:{self.name}"

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.high is not None:
            return f"at most {self.high:g}{unit}"
        return f"at least {self.low:g}{unit}"


def margin(value, low, high):
    """Distance of value inside its limits, negative outside."""
    inside = [value - low] if low is not None else []
    inside += [high - value] if high is not None else []
    return min(inside)


def worst_of(values, low, high):
    return min(values, key=lambda value: margin(value, low, high))


@dataclass
class Configuration:
    name:     str
    corners:  list
    rows:     list
    benches:  dict
    drawn:    list
    folder:   Path
    report:   dict
    values:   dict


def load_configuration(root, path, build):
    config = read_toml(path)
    includes = config.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    limits = [read_toml(root / include) for include in includes]
    if not limits:
        raise DatasheetError(f"{path} includes no limits file")
    name = config.get("name", path.stem)
    corners = [corner for part in limits for corner in part.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{path}: its limits give no corner")

    rows = []
    for own, specs in [(False, [spec for part in limits for spec in part.get("spec", [])]),
                       (True, config.get("spec", []))]:
        for spec in specs:
            rows.append(Row(name=spec["name"], figure=spec["figure"],
                            unit=spec.get("unit", ""), low=spec.get("min"), high=spec.get("max"),
                            corners=spec.get("corners", [corner["name"] for corner in corners]),
                            samples=spec.get("samples", 0), stretch=spec.get("stretch", False),
                            own=own, config=name))

    benches = {}
    for bench in config.get("bench", []):
        cells = bench.get("cell", [])
        benches[bench["name"]] = [cells] if isinstance(cells, str) else list(cells)
    drawn = [cell["name"] for cell in config.get("cell", []) if "layout" in cell]

    folder = Path(build) / name
    return Configuration(name=name, corners=corners, rows=rows, benches=benches,
                         drawn=drawn, folder=folder, report=read_report(folder / "report.json"),
                         values=read_values(folder / "spec" / "values.csv"))


def configurations(root, build):
    paths = sorted((path for path in (root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml")),
                   key=lambda path: (path.stem != PROJECT, path.stem))
    if not paths:
        raise DatasheetError(f"{root / 'signoff'} holds no configuration")
    return [load_configuration(root, path, build) for path in paths]


def source_of(row, configuration, netlists):
    if netlists and all(netlist == "layout" for netlist in netlists):
        netlist = "extracted"
    else:
        drawn = [cell for cell in configuration.drawn if cell in configuration.benches.get(row.bench, [])]
        netlist = ", ".join(["schematic"] + [f"extracted {cell}" for cell in drawn])
    source = FIGURE_SOURCES.get(row.figure, BENCH_SOURCES.get(row.bench, netlist)).format(netlist=netlist)
    if row.samples:
        source += f", {row.samples} samples"
    return source


def verdict_of(row, report):
    spec = report["checks"].get("spec", {})
    for item in spec.get("items", []):
        if item.get("name") == row.name:
            return {"pass": "met", "fail": "unmet"}.get(item.get("status"), "not judged")
    for note in spec.get("notes", []):
        found = re.match(rf"stretch row {re.escape(row.name)}, (met|missed)\b", note)
        if found:
            return found.group(1)
    return "not judged"


def fill(row, configuration):
    """Values at each corner, the worst, source and signoff's verdict."""
    netlists = []
    for corner in row.corners:
        found = [(value, netlist) for (name, where), (value, netlist) in configuration.values.items()
                 if name == row.name and (where == corner or where.startswith(f"{corner} sample "))]
        if found:
            row.values[corner] = worst_of([value for value, _ in found], row.low, row.high)
            netlists += [netlist for _, netlist in found]
            continue
        if row.samples:
            # signoff gives a sampled row no figure when a sample gave none; the samples that did still count.
            figures = sample_figures(configuration.folder, row.bench, corner, row.figure.split(".", 1)[1])
            if len(figures) > row.samples:
                raise DatasheetError(f"{configuration.name}: {len(figures)} samples of {row.bench} at {corner} "
                                     f"print {row.figure}, and row {row.name} has {row.samples}")
            if figures:
                row.values[corner] = worst_of(figures, row.low, row.high)
                row.given[corner] = len(figures)
            continue
        value = bench_figure(configuration.folder, row.bench, corner, row.figure.split(".", 1)[1])
        if value is not None:
            row.values[corner] = value
            row.from_log.append(corner)

    if row.values and len(row.values) == len(row.corners):
        row.worst = worst_of(row.values.values(), row.low, row.high)
    reported = configuration.report["figures"].get(f"spec.{row.name}")
    if reported is not None and (row.worst is None or not math.isclose(reported, row.worst, rel_tol=1e-6)):
        raise DatasheetError(f"{configuration.name}: report.json gives {row.name} = {reported} but values.csv "
                             f"gives {row.worst}; the two are not from one run")
    row.source = source_of(row, configuration, netlists)
    row.verdict = verdict_of(row, configuration.report)
    if row.verdict == "not judged" and any(margin(value, row.low, row.high) < 0 for value in row.values.values()):
        # A row holds only at every corner and sample, so one figure outside decides it whatever the rest give.
        row.verdict = "unmet"


# ----------------------------------------------------------------------
# Section 1, the design
# ----------------------------------------------------------------------
DIAGRAM = """\
REFCLK -> refclk_rx -> ref -> pfd -> up,upb,dn,dnb -> chargepump -> outp,outm
  -> loopfilter (Rz, C1, C2, active clamps, precharge and cal, CM bleed) -> vctrl_p,vctrl_m
  -> clock_path: vco (vco_delay x6, vco_mixer, vco_band_dac, swing OTA) -> vco_p,vco_m
       -> div2_quad -> I -> cml2cmos -> ck_i        Q -> cml2cmos -> ck_q
                    -> I (follower) -> div2         Q (follower) -> dummy load
       div2 -> VCO/4 -> cml2cmos -> clk_mc
                     -> cml2cmos -> tspc_div678 -> fb -> pfd
bias_ptat feeds every AVDD block; pll_analog wires them.
pll_ctrl reads ref, fb and clk_mc and drives band, icp, nsel, pre, cal_lo, cal_hi, bypass and the resets."""

ANALOG_PORTS = [
    ("avdd",                "supply", "2.5 V, 5% either way",                     "CML blocks, bias, pump and filter"),
    ("avss",                "supply", "0 V",                                      "Analog ground"),
    ("dvdd",                "supply", "1.2 V, 5% either way",                     "PFD, dividers and buffers"),
    ("dvss",                "supply", "0 V",                                      "Digital ground"),
    ("refclk",              "in",     "DVDD swing from a 50 ohm source",          "100 MHz reference"),
    ("en",                  "in",     "DVDD, active high",                        "Bias enable"),
    ("band5 to band0",      "in",     "DVDD, static",                             "Oscillator band, 0 to 63"),
    ("icp4 to icp0",        "in",     "DVDD, static",                             "Pump current, (code + 1) x 10 uA"),
    ("nsel1, nsel0",        "in",     "DVDD, static",                             "TSPC ratio, N = 4 (6 + nsel)"),
    ("pre, cal_lo, cal_hi", "in",     "DVDD, active high, never two at once",     "Filter precharge to vcm_ref, cal to -0.25 and +0.25 V"),
    ("bypass",              "in",     "DVDD, active high",                        "Bypass of the reference low-pass filters"),
    ("pfd_rst",             "in",     "DVDD, active high",                        "Holds the PFD in reset, so the pump is off"),
    ("div_rst",             "in",     "DVDD, active high",                        "TSPC divider reset"),
    ("half",                "in",     "DVDD, static",                             "Half-integer ratio, (N + 0.5) x 100 MHz"),
    ("ck_i, ck_q",          "out",    "Rail-to-rail DVDD",                        "Quadrature clocks, VCO/2, 1.2 to 1.6 GHz"),
    ("clk_mc",              "out",    "Rail-to-rail DVDD",                        "VCO/4, 600 to 800 MHz, for the memory controller"),
    ("ref",                 "out",    "Rail-to-rail DVDD",                        "Received reference, to pll_ctrl"),
    ("fb",                  "out",    "Rail-to-rail DVDD",                        "Feedback clock, 100 MHz in lock, to pll_ctrl"),
    ("vctrl_p, vctrl_m",    "out",    "1.55 V common mode, +/- 0.5 V, clamped at 1.2 and 1.9 V",
                                                                                  "Loop filter control nodes"),
]


def expand(names):
    """Port names of a table entry: 'a, b' and 'band5 to band0'."""
    ports = []
    for part in names.split(", "):
        found = re.fullmatch(r"([a-z_]+)(\d+) to \1(\d+)", part)
        if found:
            base, first, last = found.group(1), int(found.group(2)), int(found.group(3))
            step = -1 if first > last else 1
            ports += [f"{base}{index}" for index in range(first, last + step, step)]
        else:
            ports.append(part)
    return ports


def subckt_ports(path, name):
    text = Path(path).read_text()
    found = re.search(rf"^\.subckt\s+{name}\b(.*?)^(?!\+)", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise DatasheetError(f"{path} holds no .subckt {name}")
    return [token for token in found.group(1).replace("+", " ").split() if "=" not in token]


def markdown_table(path, title):
    """Header and rows of the first table under the heading that starts with title."""
    lines = Path(path).read_text().splitlines()
    try:
        start = next(k for k, line in enumerate(lines) if line.startswith("#") and line.lstrip("# ").startswith(title))
    except StopIteration:
        raise DatasheetError(f"{path} has no section {title!r}") from None
    rows = []
    for line in lines[start + 1:]:
        if line.startswith("#"):
            break
        if line.startswith("|"):
            rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
        elif rows:
            break
    if len(rows) < 3:
        raise DatasheetError(f"{path}: section {title!r} holds no table")
    return rows[0], rows[2:]


def cycles(text):
    """REFCLK cycles of a step length such as '6 x (8 + 32)'."""
    expression = text.removeprefix("at least").strip().replace(" x ", " * ")
    operators = {ast.Add: operator.add, ast.Mult: operator.mul}

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, int):
            return node.value
        if isinstance(node, ast.BinOp) and type(node.op) in operators:
            return operators[type(node.op)](value(node.left), value(node.right))
        raise DatasheetError(f"step length {text!r} is not a count of cycles")

    try:
        return value(ast.parse(expression, mode="eval").body)
    except SyntaxError:
        raise DatasheetError(f"step length {text!r} is not a count of cycles") from None


def lock_cycles(path):
    """Cycles of the lock detector's count before lock is declared."""
    text = Path(path).read_text()
    window = re.search(r"Lock windows are (\d+) REFCLK cycles long", text)
    count = re.search(r"Lock is declared after (\d+) consecutive windows", text)
    if not (window and count):
        raise DatasheetError(f"{path} does not give the lock windows' length and count")
    return int(window.group(1)), int(count.group(1))


def design_section(root, rows):
    rtl = root / "rtl" / "README.md"
    lines = heading("1. Design", "=")
    lines += [
        "gendramclock is the clock generator of a DRAM PHY on IHP SG13G2. An integer-N charge-pump PLL locks a "
        "delay-interpolating HBT CML ring oscillator at 2.4, 2.8 or 3.2 GHz to a 100 MHz reference. A CML "
        "divide-by-2 gives quadrature clocks at 1.2 to 1.6 GHz for CK and DQS timing, and a second CML divide-by-2 "
        "gives VCO/4 for the memory controller and for the TSPC divider by 6, 7 or 8 that closes the loop, so N is "
        "24, 28 or 32. In the oscillator a three-cell short path and a six-cell long path meet in one interpolating "
        "mixer whose weight the differential control sets, and 64 tail-current codes from a linear 6-bit DAC form "
        "the bands. The logic, pll_ctrl, runs on REFCLK. It searches the bands, counts the oscillator gain between "
        "two preset control voltages, trims the pump so that Icp·Kvco/N holds the bandwidth, closes the loop and "
        "watches lock. AVDD (2.5 V) supplies the CML blocks, bias, pump and filter, and DVDD (1.2 V) the PFD, "
        "dividers, buffers and logic.", ""]

    lines += heading("1.1 Block diagram", "-")
    lines += ["The signal path is shown below. Every analog block is a hand-written ngspice subcircuit in spice/, "
              "and div2_quad is also drawn (layout/div2_quad.py).", "", "::", ""]
    lines += ["   " + line for line in DIAGRAM.splitlines()] + [""]

    # analog ports
    listed = [port for names, *_ in ANALOG_PORTS for port in expand(names)]
    top = subckt_ports(root / "spice" / "pll_analog.sp", "pll_analog")
    if sorted(listed) != sorted(top):
        raise DatasheetError(f"the port table and spice/pll_analog.sp disagree: only in the table "
                             f"{sorted(set(listed) - set(top))}, only in the netlist {sorted(set(top) - set(listed))}")
    lines += heading("1.2 Analog ports", "-")
    lines += ["The ports of pll_analog, the analog top level, are listed in the following table. Static codes are "
              "level-shifted inside the AVDD block that takes them.", ""]
    lines += table(["Port", "Direction", "Level", "Function"], ANALOG_PORTS)

    # logic ports and registers
    header, ports = markdown_table(rtl, "1. Ports")
    lines += heading("1.3 Logic ports", "-")
    lines += ["The ports of pll_ctrl are listed in the following table. Every output leaves a flop.", ""]
    lines += table(header, ports)
    header, registers = markdown_table(rtl, "6. Registers")
    lines += heading("1.4 Registers", "-")
    lines += ["The register map is given in the following table. A write to CONTROL, BAND_OVR or ICP_OVR restarts "
              "the sequence from the gap before precharge, unless reference detect is still running.", ""]
    lines += table(header, registers)

    # start-up
    header, steps = markdown_table(rtl, "2. Sequence")
    column = {name: k for k, name in enumerate(header)}
    pins = ["pre", "cal_lo", "cal_hi", "bypass", "pfd_rst"]
    window, windows = lock_cycles(rtl)
    elapsed, timed = 0, []
    for step in steps:
        length = step[column["Length"]]
        cells = [step[column["Step"]]] + [step[column[pin]] for pin in pins]
        if not length:
            timed.append(cells + ["", "", "", step[column["Action"]]])
            continue
        count = cycles(length)
        elapsed += count
        timed.append(cells + [length, f"{count / REF_HZ * 1e6:.2f}", f"{elapsed / REF_HZ * 1e6:.2f}",
                              step[column["Action"]]])
    elapsed += window * windows
    timed.append(["Lock declared", "0", "0", "0", "0", "0", f"{windows} x {window}",
                  f"{window * windows / REF_HZ * 1e6:.2f}", f"{elapsed / REF_HZ * 1e6:.2f}",
                  f"{windows} windows of exactly {window} fb edges"])

    lines += heading("1.5 Start-up", "-")
    lines += ["After reset, or after REFCLK returns from a loss, the sequencer steps through the following table. "
              "Lengths are in REFCLK cycles, times are at 100 MHz, and the last column but one is the time from "
              "reset at the end of each step. The outputs follow the sequencer state by one cycle, so every length "
              "holds at the pins. A band override skips the search and the choice, and a pump override skips the "
              "gain count and the trim.", ""]
    lines += table(["Step"] + pins + ["Cycles", "Time (us)", "End (us)", "Action"], timed)
    cold = next((row for row in rows if row.figure == "model.lock_us"), None)
    sentence = (f"Lock is therefore declared at the earliest {elapsed / REF_HZ * 1e6:.2f} us after reset, when "
                f"reference detect takes its shortest time.")
    if cold is not None and cold.worst is not None:
        sentence += (f" In the model bench's cold start, with pll_ctrl in Icarus around the loop model, lock came "
                     f"within {number(cold.worst)} us at worst over the corners and ratios (row {cold.name}).")
    lines += [sentence, ""]
    return lines


# ----------------------------------------------------------------------
# Section 2, the rows
# ----------------------------------------------------------------------
def row_cells(row, corners):
    def at(corner):
        if corner not in row.corners:
            return ""
        if corner not in row.values:
            return "not measured"
        return number(row.values[corner]) + (f" ({row.given[corner]} of {row.samples} samples)"
                                             if corner in row.given else "")

    status = row.verdict
    if row.note is not None:
        status += f", note {row.note}"
    worst = number(row.worst) if row.worst is not None else "not measured"
    if row.worst is not None and row.given:
        given = sum(row.given.get(corner, row.samples) for corner in row.corners)
        worst += f" ({given} of {row.samples * len(row.corners)} samples)"
    margin_text = signed(margin(row.worst, row.low, row.high)) if row.worst is not None else ""
    run = f"{row.config} {row.bench}" if row.values else "none"
    return [row.name, row.limit_text(), worst, *(at(corner) for corner in corners), margin_text,
            row.source, run, status]


def add_note(row, pending, notes):
    missing = [corner for corner in row.corners if corner not in row.values]
    reason = next((text for key, text in pending.items() if fnmatch.fnmatchcase(row.key, key)), None)
    text = []
    if row.values and missing:
        text.append(f"No figure was given at {words(missing)}, so signoff judged none for this row.")
    if row.from_log:
        text.append(f"The figures at {words(row.from_log)} are as the {row.bench} bench printed them in its "
                    f"log of the same run.")
    if reason:
        text.append(f"Pending: {reason}.")
    if text:
        notes.append((row.name, " ".join(text)))
        row.note = len(notes)


def power_status(row, logic_mw):
    """Status of the power row, which the loop bench judges on pll_analog alone.

    logic_mw is pll_ctrl's power from the flow, or None where the flow gave none.
    """
    if row.verdict != "met" or row.worst is None:
        return row.verdict
    status = f"met by pll_analog alone ({number(row.worst)} mW)"
    if logic_mw is None:
        return status + "; pll_ctrl's power is not given in this run"
    return (status + f"; with pll_ctrl's flow figure the clock generator draws up to "
            f"{number(row.worst + logic_mw, 3)} mW")


HALF_MODE_ROWS = ("half_", "phase_sel_", "rz_switch")


def half_mode(row):
    """True for a row of the half-integer ratio, which gets a table of its own."""
    return row.own and row.name.startswith(HALF_MODE_ROWS)


def rows_section(configurations, pending, run, build):
    corners = [corner["name"] for corner in configurations[0].corners]
    rows = [row for configuration in configurations for row in configuration.rows]
    notes = []
    logic_mw = flow_figures(configurations)[1].get("power_mw")
    for row in rows:
        if row.figure == "loop.power_mw" and not row.stretch:
            row.verdict = power_status(row, logic_mw)
        add_note(row, pending, notes)

    lines = heading("2. Performance", "=")
    verdicts = [f"{configuration.report.get('verdict', 'no verdict')} on {configuration.name}"
                for configuration in configurations]
    lines += [f"Every figure in this section comes from the run {plain(run)}, read from the signoff build folder "
              f"{build}. In that run signoff's verdict was {words(verdicts)}.", ""]
    if any(configuration.report.get("release") for configuration in configurations):
        lines += ["The run was a release check (signoff run --release), which admits no open row, so every row "
                  "that stands in signoff/pending fails it.", ""]

    lines += heading("2.1 Corners", "-")
    lines += ["The corners are given in the following table. Each row holds at every corner unless it names "
              "fewer, and the resistor, capacitor and HBT models follow the corner where it names them.", ""]
    corner_rows = []
    for corner in configurations[0].corners:
        params = corner.get("params", {})
        passives = ", ".join(corner.get(part, "typical") for part in ("res", "cap", "hbt"))
        corner_rows.append([corner["name"], corner["process"], f"{corner['vdd']:g}",
                            f"{params['dvdd']:g}" if "dvdd" in params else "", f"{corner['temp']:g}", passives])
    lines += table(["Corner", "Process", "AVDD (V)", "DVDD (V)", "Temperature (C)", "Resistor, capacitor, HBT"],
                   corner_rows)

    header = ["Row", "Limit", "Worst", *corners, "Margin", "Source", "Run", "Status"]
    lines += heading("2.2 Specification", "-")
    lines += ["Every row of the specification is given in the following table with its limit, the worst figure "
              "over the corners and the figure at each corner, in the limit's unit. Margin is the worst figure's "
              "distance from its limit, positive inside. Source is model for the sampled loop model, whose "
              "parameters come from block benches of the same run, schematic for the hand-written cells in "
              "ngspice, and extracted where the bench simulates the drawn divider's extracted netlist "
              "(capacitance only). Run names the signoff configuration and bench, and a figure with samples is "
              "the worst of that many fixed-seed mismatch samples. Where a sample gave no figure, signoff "
              "judged none for the row; the table then gives the worst of the samples that gave one, as the "
              "bench printed them in their logs of the same run, with their count. A row that signoff did not "
              "judge is unmet when one of its figures lies outside its limit.", ""]
    lines += table(header, [row_cells(row, corners) for row in rows if not row.own and not row.stretch])
    if any(row.figure in ("model.bw_mhz", "model.peaking_db") for row in rows if not row.own):
        lines += ["Under a phase offset held for a microsecond the pump delivers less charge per cycle than the model "
                  "assumes, so the transistor loop's bandwidth lies below these figures.", ""]

    lines += heading("2.3 Stretch rows", "-")
    lines += ["The stretch rows gate nothing. They are given in the following table.", ""]
    lines += table(header, [row_cells(row, corners) for row in rows if row.stretch])

    lines += heading("2.4 The project's own rows", "-")
    lines += ["The project's own rows hold the budgets that the specification's rows rest on. They are given in "
              "the following table.", ""]
    lines += table(header, [row_cells(row, corners) for row in rows
                            if row.own and not row.stretch and not half_mode(row)])

    lines += heading("2.5 Half-integer ratio", "-")
    lines += ["The half-integer ratio is a mode of the project's own beyond the specification's rows. Its rows "
              "are given in the following table.", ""]
    lines += table(header, [row_cells(row, corners) for row in rows if half_mode(row) and not row.stretch])

    lines += heading("2.6 Notes", "-")
    if notes:
        lines += ["The notes of the tables follow. A pending reason is the row's entry in signoff/pending, which "
                  "lists every row and part not met yet.", ""]
        lines += [f"{k}. {name}: {plain(text)}" for k, (name, text) in enumerate(notes, start=1)] + [""]
    else:
        lines += ["No row carries a note.", ""]

    items = [(key, reason) for key, reason in pending.items()
             if not any(fnmatch.fnmatchcase(row.key, key) for row in rows)]
    if items:
        lines += ["The parts that signoff/pending lists apart from the rows are given in the following list.", ""]
        lines += [f"- {key}: {plain(reason)}" for key, reason in items] + [""]

    shares = jitter_shares(configurations[0].folder, corners[0])
    if any(row.figure == "model.rj_ps" for row in rows):
        lines += heading("2.6 Random jitter by source", "-")
        if shares:
            lines += [f"The random-jitter estimate at {corners[0]} is split by source in the following table "
                      f"(model estimate, {configurations[0].name} model bench). Each share is integrated over the "
                      f"same band as the row, and they add in root sum of squares.", ""]
            lines += table(["Source", "Jitter (ps rms)"], shares)
        else:
            lines += [f"The model bench's log at {corners[0]} gives no split by source.", ""]
    return lines


def jitter_shares(folder, corner):
    log = Path(folder) / "spec" / "model" / corner / "command.log"
    try:
        text = log.read_text()
    except OSError:
        return []
    found = re.findall(r"^\s*rj_([a-z]+)_ps\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    return [[name, number(finite(value, str(log)))] for name, value in found]


# ----------------------------------------------------------------------
# Section 3, supply noise
# ----------------------------------------------------------------------
def supply_section(path):
    lines = heading("3. Supply-noise sensitivity", "=")
    if not Path(path).exists():
        lines += ["The supply-noise sensitivity has not been measured yet, so no figure is given for the pushing on "
                  "AVDD or for the spur and jitter that a 10 mV sine on AVDD or DVDD adds. The static supply "
                  "sensitivity of the oscillator at a fixed band is the row vco_drift_supply in section 2.", ""]
        return lines

    run, records = read_generated(path, NOISE)
    pushing, effects = [], {}
    for line, record in enumerate(records, start=3):
        where = f"{path} line {line}"
        quantity = record["quantity"]
        if quantity not in QUANTITIES:
            raise DatasheetError(f"{where}: quantity {quantity!r} is not one of {', '.join(QUANTITIES)}")
        if record["unit"] != QUANTITIES[quantity]:
            raise DatasheetError(f"{where}: {quantity} is given in {record['unit']!r}, not {QUANTITIES[quantity]}")
        value = finite(record["value"], where)
        if quantity == "pushing_mhz_per_v":
            pushing.append([record["supply"], number(value)])
            continue
        frequency = finite(record["frequency_mhz"], where)
        effects.setdefault((record["supply"], frequency), {})[quantity] = value

    lines += [f"The figures of this section were measured in the run that {path} names: {plain(run)}.", ""]
    if pushing:
        lines += ["The oscillator's pushing, at the band nearest 3.2 GHz, is given in the following table.", ""]
        lines += table(["Supply", "Pushing (MHz/V)"], pushing)
    else:
        lines += ["The oscillator's pushing has not been measured yet.", ""]
    if effects:
        lines += ["The spur at ck_i and the jitter that a 10 mV sine on each supply adds in lock are given in the "
                  "following table, with the peak phase modulation of ck_i in lock and free-running and the spur "
                  "that the same deck gives with no sine (the floor). A figure within 10 dB of its floor is given "
                  "as a bound (below).", ""]
        rows = []
        for (supply, frequency), found in sorted(effects.items()):
            row = [supply, number(frequency)]
            for name, _ in SINE_COLUMNS:
                bound = name.replace("_dbc", "_bound_dbc").replace("_ps", "_bound_ps")
                if name in found:
                    row.append(number(found[name]))
                elif bound in found:
                    row.append(f"below {number(found[bound])}")
                else:
                    row.append("not measured")
            rows.append(row)
        lines += table(["Supply", "Sine (MHz)"] + [title for _, title in SINE_COLUMNS], rows)
    else:
        lines += ["The spur and jitter added by a sine on the supplies have not been measured yet.", ""]
    return lines


# ----------------------------------------------------------------------
# Area estimate of the schematic blocks
# ----------------------------------------------------------------------
# Kit cells whose outline, less the named body layer, gives each device's
# margin for wells, heads and contacts: Activ, PolyRes and MIM. A MOS
# cell's channel runs along x, a resistor's body along y.
KIT_CELLS = {
    "sg13_lv_nmos": ("nmos",    (1, 0)),
    "sg13_lv_pmos": ("pmos",    (1, 0)),
    "sg13_hv_nmos": ("nmosHV",  (1, 0)),
    "sg13_hv_pmos": ("pmosHV",  (1, 0)),
    "rppd":         ("rppd",    (128, 0)),
    "rhigh":        ("rhigh",   (128, 0)),
    "cap_cmim":     ("cmim",    (36, 0)),
    "npn13G2":      ("npn13G2", None),
}
KIT_GDS       = "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
SOURCE_DRAIN  = (0.34e-6, 0.38e-6)     # the kit models' z1 and z2, outer and inner diffusion
WIRING        = 2.0                    # device footprints to block area
CLASSES       = {"sg13_lv_nmos": "MOS", "sg13_lv_pmos": "MOS", "sg13_hv_nmos": "MOS", "sg13_hv_pmos": "MOS",
                 "npn13G2": "npn13G2", "rppd": "resistors", "rhigh": "resistors", "cap_cmim": "cap_cmim"}
WIRE_LOAD     = "cparasitic"

READ_CELLS = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
outlines = {}
for name, body in json.loads(sys.argv[2]).items():
    cell = layout.cell(name)
    if cell is None:
        sys.exit(f"{sys.argv[1]} holds no cell {name}")
    outline = cell.dbbox()
    inner = outline
    if body:
        inner = db.Region(cell.begin_shapes_rec(layout.layer(*body))).bbox().to_dtype(layout.dbu)
    outlines[name] = [outline.width(), outline.height(), inner.width(), inner.height()]
print(json.dumps(outlines))
"""


def kit_margins(python_exe, pdk_root):
    """{model: (added to W, added to L, outline area)} in metres and square metres."""
    gds = Path(pdk_root) / KIT_GDS
    if not gds.exists():
        raise DatasheetError(f"{gds} is missing, so the area estimate cannot be made")
    cells = {cell: body for cell, body in KIT_CELLS.values()}
    try:
        result = subprocess.run([python_exe, "-c", READ_CELLS, str(gds), json.dumps(cells)],
                                capture_output=True, text=True, timeout=120)
    except OSError as error:
        raise DatasheetError(f"{python_exe} cannot read the kit cells: {error}") from None
    if result.returncode != 0:
        raise DatasheetError(f"{python_exe} cannot read the kit cells: {result.stderr.strip()}")
    outlines = json.loads(result.stdout)
    margins = {}
    for model, (cell, _) in KIT_CELLS.items():
        width, height, inner_width, inner_height = (size * 1e-6 for size in outlines[cell])
        across, along = width - inner_width, height - inner_height
        if CLASSES[model] == "MOS":
            across, along = along, across
        margins[model] = (across, along, width * height)
    return margins


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_value(text, params):
    """A SPICE number (2u, 1.5meg) or a braced expression of the instance's parameters."""
    text = text.strip().lower()
    if text.startswith("{") and text.endswith("}"):
        expression = re.sub(r"(\d+(?:\.\d*)?(?:e[+-]?\d+)?)(meg|[tgkmunpf])\b",
                            lambda m: f"({m.group(1)}*{SUFFIXES[m.group(2)]!r})", text[1:-1])
        operators = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}

        def value(node):
            if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
                return float(node.value)
            if isinstance(node, ast.Name) and node.id in params:
                return params[node.id]
            if isinstance(node, ast.BinOp) and type(node.op) in operators:
                return operators[type(node.op)](value(node.left), value(node.right))
            raise DatasheetError(f"cannot evaluate {text!r}")

        return value(ast.parse(expression, mode="eval").body)
    found = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text)
    if not found:
        raise DatasheetError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


@dataclass
class Subcircuit:
    name:      str
    defaults:  dict
    devices:   list      # (model, {parameter: text})
    instances: list      # (subcircuit, {parameter: text})


def read_subcircuits(folder):
    """Every .subckt of the .sp files in folder, by name."""
    subcircuits = {}
    for path in sorted(Path(folder).glob("*.sp")):
        statements = []
        for line in path.read_text().splitlines():
            line = line.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and statements:
                statements[-1] += " " + line[1:]
            else:
                statements.append(line)
        current = None
        for statement in statements:
            tokens = statement.split()
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                defaults = dict(token.split("=", 1) for token in tokens[2:] if "=" in token)
                current = Subcircuit(tokens[1], defaults, [], [])
                subcircuits[tokens[1]] = current
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                positional = [token for token in tokens if "=" not in token]
                params = dict(token.split("=", 1) for token in tokens if "=" in token)
                current.instances.append((positional[-1], params))
            elif current is not None:
                raise DatasheetError(f"{path}: {statement.split()[0]} is not an instance, so its area is unknown")
    for subcircuit in subcircuits.values():
        subcircuit.devices = [(model, params) for model, params in subcircuit.instances if model not in subcircuits]
        subcircuit.instances = [(model, params) for model, params in subcircuit.instances if model in subcircuits]
    return subcircuits


def footprint(model, params, margins):
    """Device footprint in square metres: its body and the kit cell's margins."""
    to_width, to_length, outline = margins[model]
    if model == "npn13G2":
        return outline * params.get("nx", 1)
    if CLASSES[model] != "MOS":
        return (params["w"] + to_width) * (params["l"] + to_length)
    fingers = params.get("ng", 1)
    outer, inner = SOURCE_DRAIN
    length = fingers * params["l"] + 2 * outer + (fingers - 1) * inner
    return (length + to_length) * (params["w"] / fingers + to_width)


def block_area(name, subcircuits, margins, values=None):
    """{class: footprint} summed over a subcircuit and everything below it."""
    subcircuit = subcircuits[name]
    scope = {key: spice_value(text, {}) for key, text in subcircuit.defaults.items()}
    scope.update(values or {})
    sums = {}
    for model, params in subcircuit.devices:
        if model == WIRE_LOAD:
            continue
        if model not in KIT_CELLS:
            raise DatasheetError(f"{name}: no footprint rule for {model}")
        numbers = {key.lower(): spice_value(text, scope) for key, text in params.items()}
        sums[CLASSES[model]] = sums.get(CLASSES[model], 0.0) + footprint(model, numbers, margins)
    for child, params in subcircuit.instances:
        below = block_area(child, subcircuits, margins, {key: spice_value(text, scope) for key, text in params.items()})
        for kind, area in below.items():
            sums[kind] = sums.get(kind, 0.0) + area
    return sums


def estimate(sums):
    """Block area from its footprints: devices with the wiring factor, plates as they are."""
    return WIRING * sum(area for kind, area in sums.items() if kind != "cap_cmim") + sums.get("cap_cmim", 0.0)


def blocks_of(name, subcircuits):
    """Leaf blocks under a level that holds no device of its own, with their counts."""
    counts = {}
    for child, _ in subcircuits[name].instances:
        below = subcircuits[child]
        if all(model == WIRE_LOAD for model, _ in below.devices) and below.instances:
            for block, count in blocks_of(child, subcircuits).items():
                counts[block] = counts.get(block, 0) + count
        else:
            counts[child] = counts.get(child, 0) + 1
    return counts


# ----------------------------------------------------------------------
# Section 4, power and area
# ----------------------------------------------------------------------
def flow_figures(configurations):
    """(log, {name: value or None}) of the flow bench at its first corner, or (None, {}) before it has run."""
    for configuration in configurations:
        logs = sorted((configuration.folder / "spec" / "flow").glob("*/command.log"))
        if logs:
            figures = {}
            for name in ("core_area_um2", "power_mw"):
                try:
                    figures[name] = printed_figure(logs[0].read_text(), name)
                except MeasurementError:
                    figures[name] = None
            return logs[0], figures
    return None, {}


def flow_sentence(log, figures, name, what, unit):
    if log is None:
        return f"The stock flow of pll_ctrl has not run yet, so its {what} is not given."
    if figures[name] is None:
        return f"The flow's log ({log}) prints no {name}, so the {what} of pll_ctrl is not measured."
    sentence = f"The flow gives pll_ctrl a {what} of {number(figures[name])} {unit} (flow bench, which times no corner of its own)."
    if name == "power_mw":
        sentence += (" It is the greater of the slow and fast libraries' figures, with every clock at its constraint's"
                     " frequency in flow/pll_ctrl.sdc of the run's commit (clk_mc at the oscillator's top frequency"
                     " over 4, as that SDC takes it), so it stands above the logic's power in lock at 3.2 GHz.")
    return sentence


def power_section(root, configurations, power_path, python_exe, pdk_root):
    lines = heading("4. Power and area", "=")
    rows = [row for configuration in configurations for row in configuration.rows]
    power = next((row for row in rows if row.figure == "loop.power_mw" and not row.stretch), None)
    log, flow = flow_figures(configurations)

    lines += heading("4.1 Power", "-")
    if power is not None:
        configuration = next(c for c in configurations if c.name == power.config)
        total = f"{number(power.worst)} mW" if power.worst is not None else "a power that was not measured"
        lines += [f"The analog top level, pll_analog, draws {total} from AVDD and DVDD at "
                  f"{words(power.corners)} and 3.2 GHz in lock (row {power.name}, {power.source}, "
                  f"{configuration.name} {power.bench} bench). pll_ctrl is not in that deck. "
                  + flow_sentence(log, flow, "power_mw", "power", "mW"), ""]
        by_corner = [[corner["name"], number(value)] for corner in configuration.corners
                     if (value := bench_figure(configuration.folder, power.bench, corner["name"], "power_mw"))
                     is not None]
        if len(by_corner) > 1:
            lines += [f"The {power.bench} bench prints this total at every corner, as in the following table, "
                      f"and the row judges it at {words(power.corners)} alone.", ""]
            lines += table(["Corner", "Power (mW)"], by_corner)

    if Path(power_path).exists():
        block_run, records = read_generated(power_path, POWER)
        table_rows, blocks, totals = [], [], []
        for line, record in enumerate(records, start=3):
            where = f"{power_path} line {line}"
            watts = finite(record["power_mw"], where)
            if record["block"] == "total":
                current = finite(record["current_ma"], where) if record["current_ma"] else None
                totals.append((record["supply"], current, watts, where))
                continue
            current = finite(record["current_ma"], where)
            blocks.append((record["supply"], watts))
            table_rows.append([record["block"], record["supply"], number(current), number(watts)])

        # the file's own totals must be the sum of its lines, to 0.1%
        for supply, current, watts, where in totals:
            parts = sum(value for name, value in blocks if name in supply.split("+"))
            if abs(parts - watts) > 1e-3 * abs(watts):
                raise DatasheetError(f"{where}: total {watts} mW on {supply}, but its lines sum to {parts:.4f}")
            table_rows.append(["total", supply, "" if current is None else number(current), number(watts)])
        if not totals:
            table_rows.append(["Sum", "", "", number(sum(value for _, value in blocks))])
        lines += [f"The power of each block is given in the following table, as measured in the run that "
                  f"{power_path} names: {plain(block_run)}.", ""]
        lines += table(["Block", "Supply", "Current (mA)", "Power (mW)"], table_rows)
    else:
        lines += ["The split of the power by block has not been measured yet.", ""]

    lines += heading("4.2 Area", "-")
    drawn = {}
    for configuration in configurations:
        for name, value in configuration.report["figures"].items():
            if name.endswith(".area_um2"):
                drawn[name.removesuffix(".area_um2")] = (value, configuration)
    sentences = []
    for cell, (value, configuration) in drawn.items():
        checks = configuration.report["checks"]
        passed = [check.upper() for check in ("drc", "lvs") if checks.get(check, {}).get("status") == "pass"]
        sentences.append(f"The drawn {cell} occupies {number(value)} um2 ({cell}.area_um2 of the "
                         f"{configuration.name} configuration, from its layout)"
                         + (f", and passed {' and '.join(passed)} in this run." if passed else "."))
    sentences.append(flow_sentence(log, flow, "core_area_um2", "core area", "um2"))
    lines += [" ".join(sentences), ""]

    margins = kit_margins(python_exe, pdk_root)
    subcircuits = read_subcircuits(root / "spice")
    blocks = blocks_of("pll_analog", subcircuits)
    kinds = ["MOS", "npn13G2", "resistors", "cap_cmim"]
    estimate_rows, total = [], 0.0
    for block, count in blocks.items():
        sums = block_area(block, subcircuits, margins)
        each = estimate(sums)
        total += count * each
        estimate_rows.append([block, count, *(number(round(sums.get(kind, 0.0) * 1e12)) for kind in kinds),
                              number(round(each * 1e12)), number(round(count * each * 1e12))])
    estimate_rows.append(["Sum", "", "", "", "", "", "", number(round(total * 1e12))])
    lines += ["The area of each schematic block in spice/ is estimated from its devices by the following rules, "
              "and the figures are estimates, not layout.", "",
              f"- A MOS device of n fingers counts its diffusion, n·L + 2·z1 + (n - 1)·z2 long and W/n wide, with "
              f"the kit models' z1 = {SOURCE_DRAIN[0] * 1e6:g} um and z2 = {SOURCE_DRAIN[1] * 1e6:g} um.",
              "- An rppd or rhigh resistor counts its W x L body, and a cap_cmim its W x L plate.",
              "- Each body is enlarged on both axes by the margin around it in the kit's own cell (sg13g2_pr), which "
              "holds the wells, the resistor heads and the plate's enclosure.",
              "- An npn13G2 counts the outline of the kit's cell, Nx times.",
              f"- The MOS, npn13G2 and resistor footprints are multiplied by {WIRING:g} for wiring and spacing, and "
              f"the capacitor footprints are added as they are.",
              "- Wire loads (cparasitic) take no area.", "",
              "The margins read from the kit's cells are given in the following table.", ""]
    lines += table(["Device", "Kit cell", "Added to W (um)", "Added to L (um)", "Outline (um2)"],
                   [[model, KIT_CELLS[model][0], *(["", ""] if model == "npn13G2" else
                                                   [number(to_width * 1e6), number(to_length * 1e6)]),
                     number(outline * 1e12)] for model, (to_width, to_length, outline) in margins.items()])
    lines += ["The estimate of each block is given in the following table, in um2, with the footprints of each "
              "kind of device before the wiring factor.", ""]
    lines += table(["Block", "Count", *kinds, "Each", "Total"], estimate_rows)
    for cell, (value, _) in drawn.items():
        if cell in blocks:
            sums = block_area(cell, subcircuits, margins)
            each = estimate(sums)
            lines += [f"For {cell} the rule gives {number(round(each * 1e12))} um2 against the {number(value)} um2 "
                      f"drawn.", ""]
    return lines


# ----------------------------------------------------------------------
# Section 5, plots
# ----------------------------------------------------------------------
def parameter_runs(root):
    runs = []
    for path in sorted((root / "tests" / "cases").glob("loop_*.json")):
        try:
            runs.append(json.loads(path.read_text()).get("run", ""))
        except json.JSONDecodeError:
            raise DatasheetError(f"{path} cannot be read") from None
    return runs


def plots_section(root):
    runs = parameter_runs(root)
    plots = [
        ("tuning_curves.png", "Oscillator tuning over the 64 bands at typical (schematic, extracted div2_quad). "
                              "Drawn by make plots from a vco bench run, which its title names."),
        ("lock_transient.png", "Phase error and control from the preset at 3.2 GHz and typical, settling run with "
                               "the fitted clock path and transistor run. Drawn by make plots from a loop bench "
                               "run, which its title names."),
        ("phase_noise.png", "Phase-noise estimate at 3.2 GHz and typical by source, with the free-running ring "
                            "(model estimate). Drawn by make phase-noise, whose run its title names."),
        ("closed_loop.png", "Closed-loop response of the sampled model with the pump trimmed, at each corner and "
                            "ratio (model). Drawn by make closed-loop-plot from the parameter sets "
                            f"tests/cases/loop_*.json, which make cases copies from the model bench at each corner, "
                            f"on {words(made_on(runs)) if runs else 'no commit yet'}."),
        ("div2_quad_layout.png", "Layout of div2_quad, drawn by make layout-plot from the GDS that make layout "
                                 "writes from layout/div2_quad.py."),
    ]
    lines = heading("5. Plots", "=")
    lines += ["The plots are generated files in doc/, each drawn from a named run.", ""]
    for number_, (name, caption) in enumerate(plots, start=1):
        if (root / "doc" / name).exists():
            lines += [f".. figure:: {name}", "   :width: 90%", "", f"   Figure {number_}. {plain(caption)}", ""]
        else:
            lines += [f"Figure {number_}, doc/{name}, has not been drawn yet. {plain(caption)}", ""]
    return lines


# ----------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------
def render(root, build, run, python_exe, pdk_root, supply_noise=None, power_by_block=None):
    if not run or not run.strip():
        raise DatasheetError("the run that made the figures must be named (RUN)")
    root = Path(root)
    supply_noise = root / "doc" / "supply_noise.csv" if supply_noise is None else Path(supply_noise)
    power_by_block = root / "doc" / "power_by_block.csv" if power_by_block is None else Path(power_by_block)

    found = configurations(root, build)
    pending = read_pending(root / "signoff" / "pending")
    for configuration in found:
        for row in configuration.rows:
            fill(row, configuration)
    rows = [row for configuration in found for row in configuration.rows]

    lines = [f".. Generated by {GENERATOR} at {tree_state(root)} from {build}, the run {run}; do not edit.",
             ".. ----------------------------------------------------------------------",
             ".. datasheet.rst   Datasheet of the gendramclock clock generator",
             ".. ----------------------------------------------------------------------", ""]
    lines += heading("gendramclock datasheet", "=", over=True)
    lines += design_section(root, rows)
    lines += rows_section(found, pending, run, build)
    lines += supply_section(supply_noise)
    lines += power_section(root, found, power_by_block, python_exe, pdk_root)
    lines += plots_section(root)
    while lines and not lines[-1]:
        lines.pop()
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write the datasheet from a signoff build folder.")
    parser.add_argument("output")
    parser.add_argument("--build", default="build/signoff", help="signoff build folder of the run")
    parser.add_argument("--run", default="", help="name of the run that made the build folder")
    parser.add_argument("--root", default=".", help="the project's root")
    parser.add_argument("--python-exe", default=os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"),
                        help="Python with the klayout module, for the kit's cells")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    options = parser.parse_args(arguments)
    try:
        text = render(options.root, options.build, options.run, options.python_exe, options.pdk_root)
    except (DatasheetError, MeasurementError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    print(f"{options.output} written from {options.build}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
