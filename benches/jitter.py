# ----------------------------------------------------------------------
# jitter.py   Random jitter estimate and phase noise by source
# ----------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from gendramclock import jitter, measure, ngspice, tuning

sys.path.insert(0, str(Path(__file__).resolve().parent))
import oscillator  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------
N_RATIO        = 32
CARRIER        = N_RATIO * tuning.FREF
PERIOD         = 1 / CARRIER

# ----------------------------------------------------------------------
# Impulse sensitivity run
# ----------------------------------------------------------------------
SETTLE         = 2.0e-9         # ring start-up before the first kick
KICKS          = 20             # kicks a node, spread over one cycle
KICK_SPACING   = 2              # cycles between kicks
KICK_CURRENT   = 20e-6          # A, 0.12 fC, about 1 ps of shift
KICK_EDGE      = 2e-12
KICK_FLAT      = 4e-12
KICK_CHARGE    = KICK_CURRENT * (KICK_FLAT + KICK_EDGE)
LINEAR_PHASES  = (0.0, 0.25)    # a kick, its double and the kick again, in adjacent slots
TAIL_TIME      = 1.0e-9
ISF_STEP       = 1.5e-12        # about 200 steps a cycle

# Ring nodes kicked and the cells whose noise they carry. n2 stands for the
# three outputs that both paths share (n1 to n3), n5 for the three of the
# long path alone (n4 to n6).
RING_NODES = {
    "n2": {"group": "delay", "count": 3, "cell": "vco_delay", "inputs": ("n1_p", "n1_m")},
    "n5": {"group": "delay", "count": 3, "cell": "vco_delay", "inputs": ("n4_p", "n4_m")},
    "mx": {"group": "mixer", "count": 1, "cell": "vco_mixer",
           "inputs": ("n3_p", "n3_m", "n6_p", "n6_m")},
}
LINES = ("vm", "vg")

# ----------------------------------------------------------------------
# Sensitivity runs
# ----------------------------------------------------------------------
SENSE_SETTLE   = 2.0e-9
SENSE_WINDOW   = 1.5e-9
SENSE_STEP     = 4e-12
REFERENCE_STEP = 0.02           # relative change of the reference current
LINE_CURRENT   = 2e-6           # A drawn from a tail line

# ----------------------------------------------------------------------
# Noise analyses
# ----------------------------------------------------------------------
NOISE_POINTS   = 12             # bias points over the cycle
FIT_LOW        = 1e3            # Hz, white and flicker fit range
FIT_HIGH       = 1e8
GRID           = np.geomspace(1e3, tuning.FREF / 2, 95)
PUMP_ON_TIME   = 0.6e-9         # both pump switches on in lock, set by the pfd reset delay
REF_EDGE       = 200e-12        # 10-90 edge of the REFCLK source
PAD_POINTS     = np.linspace(0.30, 0.90, 25)
CML_COMMON     = 1.40
SINK_LEVEL     = 1.2            # V, about the vco's reference input

RAMP_TIME      = 1e-6           # supply ramp of the bias and pump noise deck
RAMP_STOP      = 12e-6
RAMP_STEP      = 2e-9

SOURCES = ("ring", "bias", "pump", "rz", "reference", "dividers")
BUDGET_PS = {"ring": 1.5, "bias": 1.0, "pump": 2.0, "rz": 0.5, "reference": 1.5, "dividers": 1.0}
BOLTZMANN = 1.380649e-23


# ----------------------------------------------------------------------
# Deck helpers
# ----------------------------------------------------------------------
def band_pins():
    """Band pins of the vco, most significant first, from its subcircuit line."""
    text = (ROOT / "spice" / "vco.sp").read_text()
    match = re.search(r"^\.subckt\s+vco\s+(.*?)^(?!\+)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ngspice.SimulationError("spice/vco.sp holds no .subckt vco line")
    ports = match.group(1).replace("\n+", " ").split()
    pins = [port for port in ports if re.fullmatch(r"band\d+", port)]
    if not pins:
        raise ngspice.SimulationError("the vco has no band pins")
    return pins


def band_sources(band, dvdd):
    lines = []
    for pin in band_pins():
        bit = int(pin[4:])
        lines.append(f"v{pin:<6} {pin:<6} 0  {dvdd if band >> bit & 1 else 0.0}")
    return "\n".join(lines)


def fill(template, corner, point, **fields):
    text = (ROOT / "benches" / template).read_text()
    return text.format(header=corner["header"], netlist=corner["netlist"], root=ROOT,
                       vdd=corner["vdd"], dvdd=corner["dvdd"],
                       vctrl_p=1.55 + point["vdiff"] / 2, vctrl_m=1.55 - point["vdiff"] / 2,
                       bands=band_sources(point["band"], corner["dvdd"]),
                       band_pins=" ".join(band_pins()),
                       iptat=oscillator.ptat_current(corner), **fields)


def pulse_train(times, current):
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {current:.4e}",
                   f"{start + KICK_EDGE + KICK_FLAT:.6e} {current:.4e}",
                   f"{start + 2 * KICK_EDGE + KICK_FLAT:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


NODE_LINE = re.compile(r"^\s*(\S+) = ([-+0-9.eE]+)$")


def run_noise(template, corner, point, folder, name, analyses, ramp=False, **fields):
    """Operating point first, then the noise analyses from that point.

    Every noise analysis solves the operating point again from scratch, which
    needs gmin stepping in these decks, so the whole solution of a first run
    is given to the second as a .nodeset. With ramp, the first run is a
    supply ramp from zero and its last point is that solution.
    """
    if ramp:
        step = f"{RAMP_STEP:.3e}"
        deck = fill(template, corner, point, nodeset="", ramp=RAMP_TIME,
                    analyses=f"tran {step} {RAMP_STOP:.4e} 0 {step} uic\nwrite {name}_ramp.raw", **fields)
        ngspice.run(deck, folder, f"{name}_ramp")
        nodes = jitter.final_voltages(Path(folder) / f"{name}_ramp.raw", RAMP_STOP)
        # internal nodes of the compact models cannot be set
        values = [f"+ v({node})={value:.6g}" for node, value in nodes.items() if "#" not in node]
        fields["ramp"] = RAMP_TIME
    else:
        deck = fill(template, corner, point, nodeset="", analyses="op\nprint all", **fields)
        log = ngspice.run(deck, folder, f"{name}_op")
        values = []
        for line in log.split("No. of Data Rows")[-1].splitlines():
            match = NODE_LINE.match(line)
            if match and "#" not in match.group(1) and not match.group(1).startswith(("i(", "@")):
                values.append(f"+ v({match.group(1)})={float(match.group(2)):.6g}")
    if len(values) < 10:
        raise ngspice.SimulationError(f"{folder}: the operating point gave {len(values)} nodes")
    nodeset = ".nodeset\n" + "\n".join(values)
    ngspice.run(fill(template, corner, point, nodeset=nodeset, analyses="op\n" + analyses, **fields), folder, name)


def noise_rows(low, high, per_decade):
    return int(round(math.log10(high / low) * per_decade)) + 1


# ----------------------------------------------------------------------
# Point for 3.2 GHz
# ----------------------------------------------------------------------
def operating_point(corner, folder, probe=None):
    """Band and control that the calibration picks for N_RATIO, from the
    caller's probe(band, vdiff) where it has one, so no band is run twice."""
    cache = {}

    # Each band is run once at all three calibration controls, because a
    # run costs about as much for three levels as for one.
    def own_probe(band, vdiff):
        if (band, vdiff) not in cache:
            points = [(band, level) for level in (-tuning.CAL_VDIFF, 0.0, tuning.CAL_VDIFF)]
            cache.update(oscillator.frequencies(points, corner, Path(folder) / "probe"))
        return cache[(band, vdiff)]

    probe = probe or own_probe

    choice = tuning.calibrate(probe, N_RATIO)
    return {"band": choice["band"], "vdiff": float(choice["vdiff"]), "kvco_rel": choice["kvco_rel"]}


# ----------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------
def kick_plan():
    """Node, time and charge of every kick."""
    plan = []
    slot = 0
    for node in RING_NODES:
        for index in range(KICKS):
            plan.append((node, SETTLE + (slot * KICK_SPACING + index / KICKS) * PERIOD, KICK_CHARGE))
            slot += 1
        # a spare slot, so that a whole period follows the group's last kick
        slot += 1
    for phase in LINEAR_PHASES:
        for scale in (1, 2, 1):
            plan.append(("linear", SETTLE + (slot * KICK_SPACING + phase) * PERIOD, scale * KICK_CHARGE))
            slot += 1
    return plan, SETTLE + slot * KICK_SPACING * PERIOD + TAIL_TIME


def kick_sources(plan):
    lines = []
    for node in RING_NODES:
        for scale in (1, 2):
            times = [time for name, time, charge in plan
                     if (name == node or name == "linear" and node == "n2") and charge == scale * KICK_CHARGE]
            if times:
                lines.append(f"ik_{node}_{scale} xvco.{node}_m xvco.{node}_p "
                              f"{pulse_train(times, scale * KICK_CURRENT)}")
    return "\n".join(lines)


def isf_runs(corner, folder, point):
    plan, stop = kick_plan()
    saves = ["v(vco_p)", "v(vco_m)", "v(i_p)", "v(i_m)"] + [f"v(xvco.{line})" for line in LINES]
    for spec in RING_NODES.values():
        saves += [f"v(xvco.{node})" for node in spec["inputs"]]
    saves = sorted(set(saves))

    def isf_run(name, kicks):
        deck = fill("isf.sp", corner, point, kicks=kicks, save=" ".join(saves),
                    step=ISF_STEP, stop=stop, raw=f"{name}.raw")
        ngspice.run(deck, Path(folder) / "isf", name)
        return measure.read_raw(Path(folder) / "isf" / f"{name}.raw", saves)

    # the two runs are independent and go side by side as ngspice.SideBySide allows
    with ngspice.SideBySide() as jobs:
        jobs_by_name = {name: jobs.submit(isf_run, name, kicks)
                        for name, kicks in (("unkicked", "* none in this run"), ("kicked", kick_sources(plan)))}
    runs = {name: job.result() for name, job in jobs_by_name.items()}
    return plan, runs, saves


def isf_from_runs(plan, runs):
    t0, unkicked = runs["unkicked"]
    t1, kicked = runs["kicked"]
    reference, senses = jitter.crossings(t0, unkicked["v(vco_p)"] - unkicked["v(vco_m)"])
    shifted, _ = jitter.crossings(t1, kicked["v(vco_p)"] - kicked["v(vco_m)"])
    rising = reference[senses > 0]
    period = float(np.median(np.diff(rising)))

    times = np.array([time + KICK_EDGE + KICK_FLAT / 2 for _, time, _ in plan])
    charges = np.array([charge for _, _, charge in plan])
    gamma = jitter.isf_from_crossings(reference, shifted, times, charges, period)
    phases = jitter.kick_phases(rising, times)

    result = {"period_s": period, "frequency_hz": 1 / period, "nodes": {}}
    nodes = np.array([name for name, _, _ in plan])
    for node in RING_NODES:
        mask = nodes == node
        rms, mean = jitter.isf_terms(phases[mask], gamma[mask])
        result["nodes"][node] = {"phase": phases[mask].tolist(), "gamma": gamma[mask].tolist(),
                                 "rms": rms, "dc": mean}

    # Linearity of n2 at twice the charge, where its ISF is larger. The ring
    # runs a little off the nominal period, so the kicks drift by up to 1% of
    # a cycle between slots, and the double kick is compared with the mean of
    # the single kicks on either side of it.
    triples = np.flatnonzero(nodes == "linear").reshape(-1, 3)
    single_gamma = (gamma[triples[:, 0]] + gamma[triples[:, 2]]) / 2
    double_gamma = gamma[triples[:, 1]]
    at = int(np.argmax(np.abs(single_gamma)))
    error = abs(double_gamma[at] / single_gamma[at] - 1)
    result["linearity"] = {"phase": float(phases[triples[at, 1]]), "single": float(single_gamma[at]),
                           "double": float(double_gamma[at]), "error": float(error)}
    if error > jitter.LINEAR_LIMIT:
        raise measure.MeasurementError(f"ISF at twice the kick differs by {error * 100:.1f}%, "
                                       "the kick is not small enough")

    # node voltages at the noise points, over the last whole cycle
    start = rising[-3]
    local = rising[-2] - rising[-3]
    point_times = start + (np.arange(NOISE_POINTS) / NOISE_POINTS) * local
    result["noise_phase"] = (np.arange(NOISE_POINTS) / NOISE_POINTS).tolist()
    result["voltages"] = {name: np.interp(point_times, t0, trace).tolist() for name, trace in unkicked.items()}

    # slope of the quadrature outputs at their crossing, which stands for every CML clock edge
    quad = unkicked["v(i_p)"] - unkicked["v(i_m)"]
    slopes = np.gradient(quad, t0)
    edges = measure.rising_edges(t0, quad, 0.0)
    result["cml_slew_v_per_s"] = float(np.median(np.interp(edges[-4:], t0, slopes)))
    return result


# ----------------------------------------------------------------------
# Frequency sensitivity
# ----------------------------------------------------------------------
def sensitivity_runs(corner, folder, point):
    """Frequency and line voltages with the reference current and each tail
    line moved by a small DC step."""
    iptat = oscillator.ptat_current(corner)
    cases = {
        "base": "* none in this run",
        "reference": f"iref_step ib_vco 0 {iptat * REFERENCE_STEP:.5e}",
        "vm": f"iline xvco.vm 0 {LINE_CURRENT:.4e}",
        "vg": f"iline xvco.vg 0 {LINE_CURRENT:.4e}",
    }
    saves = ["v(vco_p)", "v(vco_m)"] + [f"v(xvco.{line})" for line in LINES]
    figures = {}
    for name, step in cases.items():
        deck = fill("isf.sp", corner, point, kicks=step, save=" ".join(saves),
                    step=SENSE_STEP, stop=SENSE_SETTLE + SENSE_WINDOW, raw=f"{name}.raw")
        ngspice.run(deck, Path(folder) / "sense", name)
        t, traces = measure.read_raw(Path(folder) / "sense" / f"{name}.raw", saves)
        window = t >= SENSE_SETTLE
        figures[name] = {"f": measure.frequency(t[window], (traces["v(vco_p)"] - traces["v(vco_m)"])[window])}
        for line in LINES:
            figures[name][line] = float(np.mean(traces[f"v(xvco.{line})"][window]))

    base = figures["base"]
    result = {"frequency_hz": base["f"],
              "df_di_ref": (figures["reference"]["f"] - base["f"]) / (iptat * REFERENCE_STEP)}
    for line in LINES:
        change = figures[line][line] - base[line]
        if abs(change) < 1e-4:
            raise measure.MeasurementError(f"{line} moved by {change * 1e3:.3f} mV for "
                                           f"{LINE_CURRENT * 1e6:g} uA, too little to give a slope")
        result[f"df_dv_{line}"] = (figures[line]["f"] - base["f"]) / change
    return result


# ----------------------------------------------------------------------
# Ring and tail-line noise
# ----------------------------------------------------------------------
def cell_block(node, index, spec, voltages):
    tag = f"{node}k{index:02d}"
    lines = [f"* {node}, point {index}"]
    for pin in spec["inputs"]:
        lines.append(f"v{tag}_{pin} {tag}_{pin} 0 {voltages[f'v(xvco.{pin})'][index]:.6f}")
    lines.append(f"v{tag}_vg {tag}_vg 0 {voltages['v(xvco.vg)'][index]:.6f}")
    lines.append(f"v{tag}_vm {tag}_vm 0 {voltages['v(xvco.vm)'][index]:.6f}")
    inputs = " ".join(f"{tag}_{pin}" for pin in spec["inputs"])
    if spec["cell"] == "vco_mixer":
        lines.append(f"x{tag} avdd 0 {inputs} {tag}_op {tag}_om vctrl_p vctrl_m {tag}_vg {tag}_vm vco_mixer")
    else:
        lines.append(f"x{tag} avdd 0 {inputs} {tag}_op {tag}_om {tag}_vg {tag}_vm vco_delay")
    lines.append(f"xl{tag} avdd 0 {tag}_op {tag}_om {tag}_lp {tag}_lm {tag}_vg {tag}_vm vco_delay")
    lines.append(f"ii{tag} {tag}_om {tag}_op dc 0 ac 1")
    return tag, "\n".join(lines)


def noise_analysis(output, source, name, plot, column, low=1e3, high=1e9, per_decade=10):
    return (f"noise {output} {source} dec {per_decade} {low:g} {high:g}\n"
            f"setplot noise{plot}\n"
            f"wrdata {name}.txt {column}")


def ring_noise(corner, folder, point, isf):
    # One deck a ring node, because every analysis solves the whole deck's
    # operating point again and the opened cells do not interact.
    run_folder = Path(folder) / "noise"
    tags = []
    for node, spec in RING_NODES.items():
        blocks, analyses = [], []
        for index in range(NOISE_POINTS):
            tag, block = cell_block(node, index, spec, isf["voltages"])
            blocks.append(block)
            tags.append((node, index, tag))
            analyses.append(noise_analysis(f"v({tag}_op,{tag}_om)", f"ii{tag}", tag, 1 + 2 * index,
                                           "inoise_spectrum", FIT_LOW, FIT_HIGH, 5))
        run_noise("noise_points.sp", corner, point, run_folder, f"noise_points_{node}", "\n".join(analyses),
                  cells="\n".join(blocks))

    # The whole vco has its own deck, because its operating point is slow to
    # solve and every analysis solves it again.
    analyses = [noise_analysis(f"v(xvt.{line})", f"iv{line[1]}", f"line_{line}", 1 + 2 * index,
                               "onoise_spectrum", FIT_LOW, FIT_HIGH, 5) for index, line in enumerate(LINES)]
    analyses.append(noise_analysis("v(xvf.fg)", "iib", "filter", 1 + 2 * len(LINES),
                                   "inoise_spectrum onoise_spectrum"))
    run_noise("noise_lines.sp", corner, point, run_folder, "noise_lines", "\n".join(analyses))

    rows = noise_rows(FIT_LOW, FIT_HIGH, 5)
    cells = {node: {"white": np.zeros(NOISE_POINTS), "flicker": np.zeros(NOISE_POINTS)} for node in RING_NODES}
    for node, index, tag in tags:
        f, values = jitter.read_spectrum(run_folder / f"{tag}.txt", rows)
        white, flicker = jitter.fit_white_flicker(f, values[:, 0] ** 2)
        cells[node]["white"][index] = white
        cells[node]["flicker"][index] = flicker
    lines = {}
    for line in LINES:
        f, values = jitter.read_spectrum(run_folder / f"line_{line}.txt", rows)
        lines[line] = np.interp(np.log(GRID), np.log(f), values[:, 0] ** 2)
    return cells, lines


def ring_phase_noise(isf, cells, lines, sense):
    """Free-running S_phi of the ring's own devices, by group."""
    phases = np.array(isf["noise_phase"])
    groups = {"delay": np.zeros_like(GRID), "mixer": np.zeros_like(GRID)}
    for node, spec in RING_NODES.items():
        grid, gamma = jitter.resample_periodic(isf["nodes"][node]["phase"], isf["nodes"][node]["gamma"])
        _, white = jitter.resample_periodic(phases, cells[node]["white"], grid.size)
        _, flicker = jitter.resample_periodic(phases, cells[node]["flicker"], grid.size)
        groups[spec["group"]] += spec["count"] * jitter.ring_phase_noise(GRID, gamma, white, flicker)

    # The lines are summed in power. Their noise is partly correlated through
    # the replica, so the sum is on the high side.
    for line in LINES:
        groups[f"line {line}"] = jitter.frequency_to_phase(GRID, sense[f"df_dv_{line}"] ** 2 * lines[line])
    return groups


# ----------------------------------------------------------------------
# Bias, pump and edges
# ----------------------------------------------------------------------
def source_noise(corner, folder, point, p, isf):
    icp_code = int(round(p.icp_a / tuning.ICP_STEP)) - 1
    if not 0 <= icp_code <= 31:
        raise measure.MeasurementError(f"pump current {p.icp_a * 1e6:.1f} uA has no code")
    icp_pins = [f"icp{bit}" for bit in range(4, -1, -1)]
    icp = "\n".join(f"v{pin:<6} {pin:<6} 0  {corner['dvdd'] if icp_code >> int(pin[3:]) & 1 else 0.0}"
                    for pin in icp_pins)

    analyses = [noise_analysis("v(ib_noise)", "vsink", "bias", 1, "onoise_spectrum"),
                noise_analysis("v(outp,outm)", "iip", "pump", 3, "inoise_spectrum")]

    run_folder = Path(folder) / "sources"
    run_noise("noise_sources.sp", corner, point, run_folder, "noise_sources", "\n".join(analyses), ramp=True,
              icp=icp, icp_pins=" ".join(icp_pins), sink_level=SINK_LEVEL)

    rows = noise_rows(1e3, 1e9, 10)
    # The core's sink noise and the filter's own noise, referred to the
    # vco's reference input, both pass the filter's shape.
    f, values = jitter.read_spectrum(run_folder / "bias.txt", rows)
    sink = values[:, 0] ** 2
    f, values = jitter.read_spectrum(Path(folder) / "noise" / "filter.txt", rows)
    filter_input, gain = values[:, 0] ** 2, values[:, 2] / values[:, 0]
    bias_current = np.interp(np.log(GRID), np.log(f), sink + filter_input)
    shape = np.interp(np.log(GRID), np.log(f), gain / gain[0]) ** 2

    f, values = jitter.read_spectrum(run_folder / "pump.txt", rows)
    pump_current = np.interp(np.log(GRID), np.log(f), values[:, 0] ** 2)

    return {"bias_current": bias_current, "bias_shape": shape, "pump_current": pump_current, "icp_code": icp_code}


def edge_noise(corner, folder, point, isf):
    """Timing noise of one REFCLK edge at the receiver and one fb edge at the buffer."""
    analyses = [f"alter vpad dc = {level:.4f}\n"
                + noise_analysis("v(rx_noise)", "vpad", f"pad{index}", 1 + 2 * index,
                                 "inoise_spectrum onoise_spectrum", 1e3, 1e10)
                for index, level in enumerate(PAD_POINTS)]
    analyses.append(noise_analysis("v(d4c)", "vinp", "buffer", 1 + 2 * len(PAD_POINTS),
                                   "inoise_spectrum onoise_spectrum", 1e3, 1e11))
    run_folder = Path(folder) / "edges"
    run_noise("noise_edges.sp", corner, point, run_folder, "noise_edges", "\n".join(analyses),
              pad=PAD_POINTS[0], cml_common=CML_COMMON, hold=corner["dvdd"] / 2)

    rows = noise_rows(1e3, 1e10, 10)
    spectra = []
    for index in range(len(PAD_POINTS)):
        f, values = jitter.read_spectrum(run_folder / f"pad{index}.txt", rows)
        spectra.append((f, values[:, 0], values[:, 2]))
    pad = jitter.held_edge_jitter(spectra, 0.8 * corner["dvdd"] / REF_EDGE, REF_EDGE)

    f, values = jitter.read_spectrum(run_folder / "buffer.txt", noise_rows(1e3, 1e11, 10))
    buffer = jitter.edge_jitter(f, values[:, 0], values[:, 2], isf["cml_slew_v_per_s"])
    return {"pad_jitter_s": pad, "cml_jitter_s": buffer}


# ----------------------------------------------------------------------
# Loop shaping
# ----------------------------------------------------------------------
def transfers(p):
    """Magnitude of each noise transfer of the loop model on GRID.

    Each source's unit is the loop model's own: reference phase, differential
    pump current, one side's Rz voltage, free-running phase and frequency
    deviation. The ends are checked against those units.
    """
    from gendramclock import loop

    shapes = {source: np.abs(np.asarray(loop.noise_transfer(p, source, GRID), dtype=complex))
              for source in ("ref", "pump", "rz", "vco", "bias")}
    if not 0.8 < shapes["ref"][0] / p.n < 1.25:
        raise measure.MeasurementError(f"ref transfer at {GRID[0]:g} Hz is {shapes['ref'][0]:.3g}, "
                                       f"not N = {p.n} as taken here")
    if not 0.8 < shapes["vco"][-1] < 1.25:
        raise measure.MeasurementError(f"vco transfer at {GRID[-1]:g} Hz is {shapes['vco'][-1]:.3g}, "
                                       "not 1 as taken here")
    if not 0.8 < shapes["bias"][-1] * GRID[-1] < 1.25:
        raise measure.MeasurementError(f"bias transfer at {GRID[-1]:g} Hz is {shapes['bias'][-1]:.3g}, "
                                       "not 1 / f as taken here")
    return shapes


def shaped_sources(free, sources, sense, p, shapes, temp=27.0):
    fref = p.fref_hz
    duty = PUMP_ON_TIME * fref
    out = {}
    out["ring"] = jitter.shaped(sum(free.values()), shapes["vco"])
    bias_frequency = sense["df_di_ref"] ** 2 * sources["bias_current"] * sources["bias_shape"]
    out["bias"] = jitter.shaped(bias_frequency, shapes["bias"])
    out["pump"] = jitter.shaped(duty * sources["pump_current"], shapes["pump"])
    out["rz"] = jitter.shaped(np.full_like(GRID, 2 * 4 * BOLTZMANN * (temp + 273.15) * p.rz_ohm), shapes["rz"])

    # Edge timing noise sampled once a reference cycle is white up to fref / 2.
    def edge_phase(sigma):
        return np.full_like(GRID, (2 * np.pi * fref) ** 2 * sigma ** 2 / (fref / 2))

    out["reference"] = jitter.shaped(edge_phase(sources["pad_jitter_s"]), shapes["ref"])
    out["dividers"] = jitter.shaped(edge_phase(sources["cml_jitter_s"]), shapes["ref"])
    return out


# ----------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------
def estimate(corner, folder, p, probe=None):
    """Random jitter estimate at 3.2 GHz: {"rj_ps": total, "shares": {source: ps}}.

    probe(band, vdiff) gives the oscillator's frequency for the calibration
    where the caller has already measured it. A failed simulation or
    calibration is raised as a MeasurementError, so that a caller that
    reports missing figures can report this one.
    """
    try:
        return run_estimate(corner, Path(folder) / "jitter", p, probe)
    except (ngspice.SimulationError, tuning.CalibrationError) as error:
        raise measure.MeasurementError(f"jitter estimate: {error}") from error


def run_estimate(corner, folder, p, probe=None):
    point = operating_point(corner, folder, probe)
    plan, runs, _ = isf_runs(corner, folder, point)
    isf = isf_from_runs(plan, runs)
    sense = sensitivity_runs(corner, folder, point)
    cells, lines = ring_noise(corner, folder, point, isf)
    free = ring_phase_noise(isf, cells, lines, sense)
    sources = source_noise(corner, folder, point, p, isf)
    sources.update(edge_noise(corner, folder, point, isf))
    shapes = transfers(p)
    shaped = shaped_sources(free, sources, sense, p, shapes, corner["temp"])

    carrier = isf["frequency_hz"]
    shares = {source: jitter.rms_jitter(GRID, shaped[source], carrier) * 1e12 for source in SOURCES}
    total = sum(shaped.values())
    rj_ps = jitter.rms_jitter(GRID, total, carrier) * 1e12

    ring_parts = {name: jitter.rms_jitter(GRID, jitter.shaped(values, shapes["vco"]), carrier) * 1e12
                  for name, values in free.items()}
    record = {
        "kind": "estimate from the impulse sensitivity function and .noise, never a transient",
        "ring_parts_ps": ring_parts, "loop": {key: getattr(p, key) for key in
                                              ("icp_a", "kvco_hz_per_v", "n", "rz_ohm", "c1_f", "c2_f",
                                               "pump_gain_ratio", "fref_hz")},
        "corner": corner["corner"], "run": os.environ.get("JITTER_RUN", str(folder)),
        "point": point, "carrier_hz": carrier, "rj_ps": rj_ps, "shares": shares,
        "budget_ps": BUDGET_PS, "linearity": isf["linearity"],
        "isf": {node: {key: value for key, value in data.items()} for node, data in isf["nodes"].items()},
        "sensitivity": sense, "pad_jitter_s": sources["pad_jitter_s"], "cml_jitter_s": sources["cml_jitter_s"],
        "frequency_hz": GRID.tolist(),
        "free_running": {name: values.tolist() for name, values in free.items()},
        "shaped": {name: values.tolist() for name, values in shaped.items()},
    }
    (folder / "jitter.json").write_text(json.dumps(record, indent=1))
    return {"rj_ps": rj_ps, "shares": shares, "ring_parts_ps": ring_parts}


# ----------------------------------------------------------------------
# Stand-alone run and plot
# ----------------------------------------------------------------------
def parameters():
    """The nominal loop at N = 32, for a run outside the model bench."""
    from gendramclock import loop

    return loop.LoopParameters(icp_a=196e-6, pump_gain_ratio=1.0, kvco_hz_per_v=0.135 * CARRIER, n=N_RATIO,
                               rz_ohm=3.6e3, c1_f=100e-12, c2_f=2.5e-12, fref_hz=tuning.FREF)


def typical_corner(folder):
    """The typical corner for a run by hand, written as signoff writes it."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    libraries = (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
                 ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt"))
    header = ["* typical"] + [f".lib {kit / name} {section}" for name, section in libraries]
    header += [f".include {kit / 'sg13g2_bondpad.lib'}", ".temp 27", ".param vdd=2.5", ".param dvdd=1.2"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    cells = ("bias_ptat", "refclk_rx", "pfd", "chargepump", "loopfilter", "vco_delay", "vco_mixer",
             "vco_band_dac", "div2_quad", "div2", "cml2cmos", "tspc_div678")
    (folder / "cells.spice").write_text("".join(f".include {ROOT / 'spice' / cell}.sp\n" for cell in cells))
    return {"header": folder / "header.spice", "netlist": folder / "cells.spice", "folder": folder,
            "vdd": 2.5, "dvdd": 1.2, "corner": "typical", "temp": 27.0, "res": "typ"}


def plot(record_path, image):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    record = json.loads(Path(record_path).read_text())
    f = np.array(record["frequency_hz"])
    figure, axes = plt.subplots(figsize=(8, 5))
    total = np.zeros_like(f)
    for source in SOURCES:
        values = np.array(record["shaped"][source])
        total += values
        axes.semilogx(f, jitter.dbc_per_hz(values), label=f"{source} ({record['shares'][source]:.2f} ps)")
    axes.semilogx(f, jitter.dbc_per_hz(total), "k", linewidth=2, label=f"total ({record['rj_ps']:.2f} ps)")
    free = sum(np.array(values) for values in record["free_running"].values())
    axes.semilogx(f, jitter.dbc_per_hz(free), "k:", linewidth=1, label="ring, free-running")
    axes.axvspan(jitter.BAND_LOW, jitter.BAND_HIGH, color="0.93", zorder=0)
    # The free-running ring passes 0 dBc/Hz near 1 kHz, where L(f) no longer
    # holds, so the axis stops well below that.
    axes.set_ylim(-180, -40)
    axes.set_xlabel("Offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise at {record['carrier_hz'] / 1e9:.3f} GHz, {record['corner']}, estimate\n"
                   f"run {record['run']}", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, title="rms jitter 10 kHz to 50 MHz", title_fontsize=8)
    figure.tight_layout()
    figure.savefig(image, dpi=110, metadata={"Description": "Generated by make phase-noise "
                                                           "(benches/jitter.py --plot) from " + record["run"]})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", nargs=2, metavar=("RECORD", "IMAGE"))
    parser.add_argument("--typical", metavar="FOLDER", help="run by hand at the typical corner")
    args = parser.parse_args()
    if args.plot:
        plot(*args.plot)
        return

    corner = typical_corner(args.typical) if args.typical else ngspice.corner_from_environment()
    result = estimate(corner, corner["folder"], parameters())
    print("# random jitter is an estimate from the ISF and .noise, nominal loop parameters")
    print(f"rj_ps = {result['rj_ps']:.4f}")
    for name, value in result["shares"].items():
        print(f"rj_{name}_ps = {value:.4f}")
    for name, value in result["ring_parts_ps"].items():
        print(f"rj_ring_{name.replace(' ', '_')}_ps = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"jitter estimate failed: {error}", file=sys.stderr)
        sys.exit(1)
