# ----------------------------------------------------------------------
# power_by_block.py   Supply current of each block in lock
# ----------------------------------------------------------------------
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from gendramclock import measure, ngspice, supply, tuning

import loop_bench

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = ROOT / "signoff" / "gendramclock.toml"
LEVELS  = ("pll_analog", "clock_path")
SUPPLY_PINS = ("avdd", "dvdd")

LOOP_POWER_MW  = 27.10           # loop bench power_mw at typical, CI-2 (clean clone of ace5715)
TARGET         = loop_bench.N_RATIO * tuning.FREF
SETTLE_CYCLES  = 3               # reference cycles after the PFD release, left out
WINDOW_CYCLES  = 5               # reference cycles averaged
KCL_TOLERANCE  = 1e-6            # share of the supply current the blocks may miss


class PowerError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------
def leaf_cells():
    with open(CONFIG, "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def typical_corner(run, folder):
    """Corner of a signoff run folder at typical, with every leaf cell.

    The run's cells.spice holds its bench's cells as signoff gives them,
    the drawn divider extracted among them. The leaf cells it lacks are
    included from their schematics.
    """
    corner = loop_bench.corner_from_run(run)
    if corner["corner"] != "typical":
        raise PowerError(f"{run} is a run at {corner['corner']}, not at typical")
    cells = Path(corner["netlist"]).read_text()
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", cells, re.MULTILINE | re.IGNORECASE)}
    missing = [cell for cell in leaf_cells() if cell.lower() not in defined]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(cells + "".join(f".include {ROOT / 'spice' / cell}.sp\n" for cell in missing))
    print(f"cells from {run}, from the schematics: {', '.join(missing) or 'none'}", file=sys.stderr)
    return dict(corner, netlist=netlist, folder=folder)


def commit_line():
    """The commit, or the working tree of it when files differ from it."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD")
    changed = [line for line in git("status", "--porcelain").splitlines()
               if not line[3:].startswith(("doc/power_by_block.csv", "doc/supply_noise.csv"))]
    return f"working tree of {head}" if changed else head


# ----------------------------------------------------------------------
# Netlist with a source a block
# ----------------------------------------------------------------------
def subckt_ports():
    """Port list of every subcircuit in spice/, by name."""
    ports = {}
    for path in (ROOT / "spice").glob("*.sp"):
        text = re.sub(r"\n\+", " ", path.read_text())
        for name, pins in re.findall(r"^\.subckt\s+(\S+)([^\n]*)", text, re.MULTILINE | re.IGNORECASE):
            ports[name.lower()] = [pin.lower() for pin in pins.split() if "=" not in pin]
    return ports


def statements(text):
    """Lines of a netlist with their continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def split_supplies(text, ports):
    """Subcircuit text with each leaf instance's supply pins behind a 0 V source of its own.

    Returns the text and {source name: (instance, cell, pin)}.
    """
    lines, sources = [], {}
    for line in statements(text):
        fields = line.split()
        cell = fields[-1].lower() if fields else ""
        if fields and fields[0].lower() == ".ends":
            lines += [f"{source} {pin} {pin}_{instance} 0" for source, (instance, _, pin) in sources.items()]
        if not (fields and fields[0].lower().startswith("x") and cell in ports and cell not in LEVELS):
            lines.append(line)
            continue

        instance, nodes = fields[0].lower(), fields[1:-1]
        if len(nodes) != len(ports[cell]):
            raise PowerError(f"{instance} gives {len(nodes)} nodes to {cell}, which has {len(ports[cell])} ports")
        for index, pin in enumerate(ports[cell]):
            if pin in SUPPLY_PINS:
                if nodes[index].lower() != pin:
                    raise PowerError(f"{instance} ties its {pin} pin to {nodes[index]}")
                nodes[index] = f"{pin}_{instance}"
                sources[f"v{pin}_{instance}"] = (instance, cell, pin)
        lines.append(" ".join([fields[0], *nodes, fields[-1]]))
    return "\n".join(lines) + "\n", sources


def split_netlist(folder):
    """Run-time copies of pll_analog.sp and clock_path.sp with a source a block and supply.

    Returns {level: copy path} and {current trace: (block, supply)}.
    """
    ports = subckt_ports()
    copies, traces, found = {}, {}, []
    prefixes = {"pll_analog": "xpll", "clock_path": "xpll.xclock"}
    for level in LEVELS:
        text, sources = split_supplies((ROOT / "spice" / f"{level}.sp").read_text(), ports)
        copies[level] = Path(folder) / f"{level}_by_block.sp"
        copies[level].write_text(text)
        found += sorted({(instance, cell) for instance, cell, _ in sources.values()})
        for source, (instance, cell, pin) in sources.items():
            traces[f"i(v.{prefixes[level]}.{source})"] = (instance, cell, pin.upper())

    # repeated cells are named after their instance
    cells = [cell for _, cell in found]
    repeated = {cell for cell in cells if cells.count(cell) > 1}
    named = {}
    for trace, (instance, cell, supply_name) in traces.items():
        block = f"{cell}_{instance.rsplit('_', 1)[-1]}" if cell in repeated else cell
        named[trace] = (block, supply_name)
    missing = set(leaf_cells()) - set(cells) - {"vco_delay", "vco_mixer", "vco_band_dac"}
    if missing:
        raise PowerError(f"no supply source for {', '.join(sorted(missing))}")
    return copies, named


def power_deck(text, copies, traces):
    """The filled transistor deck on the split copies, saving every block current."""
    for level, path in copies.items():
        text, count = re.subn(rf"^\.include \S*/spice/{level}\.sp$", f".include {path}", text, flags=re.MULTILINE)
        if count != 1:
            raise PowerError(f"the transistor deck does not include {level}.sp once")
    save = ".save " + " ".join(traces)
    text, count = re.subn(r"^(\.tran .*)$", lambda m: f"{save}\n{m.group(1)}", text, flags=re.MULTILINE)
    if count != 1:
        raise PowerError("the transistor deck has no single .tran line")
    return text


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
def lock_point(corner):
    """Preset, start state, seed, solver and the control that gives 3.2 GHz on the whole deck.

    These are the loop bench's own steps up to its transistor run. The
    whole deck's ring is probed at the calibration's control, and the
    fitted law, scaled to it, gives the control for N fref.
    """
    folder = corner["folder"]
    choice, points = loop_bench.preset(corner)
    start = loop_bench.supply_ramp(corner, choice)
    choice = dict(choice, common=(start["vctrl_p"] + start["vctrl_m"]) / 2)
    seed = loop_bench.clock_seed(corner["corner"])
    (_, _, ring_hz, _), options = loop_bench.with_solvers("start probe", lambda options: loop_bench.start_probe(
        loop_bench.TRANSISTOR_DECK, corner, choice, choice["vdiff"], folder / "probe_preset", start, seed=seed,
        options=options))

    probe_law = loop_bench.fitted_law(points)
    law = dict(probe_law, f0=probe_law["f0"] * ring_hz / loop_bench.law_frequency(probe_law, choice["vdiff"]))
    controls = (-tuning.CAL_VDIFF, 0.0, tuning.CAL_VDIFF)
    vdiff = tuning.control_for(TARGET, controls, [loop_bench.law_frequency(law, v) for v in controls])

    # the first fb edge at that control sets the reference for zero error
    timing, _, ring_hz, _ = loop_bench.start_probe(loop_bench.TRANSISTOR_DECK, corner, choice, vdiff,
                                                   folder / "probe_lock", start, seed=seed, options=options)
    ref_delay = timing[0] + loop_bench.PHASE_ERROR
    print(f"lock point: band {choice['band']}, pump code {choice['icp_code']}, control {vdiff:+.4f} V about "
          f"{choice['common']:.4f} V, ring {ring_hz / 1e9:.5f} GHz, {options}", file=sys.stderr)
    return {"choice": choice, "start": start, "seed": seed, "options": options, "vdiff": vdiff,
            "timing": (ref_delay, timing[1]), "ring_hz": ring_hz}


def power_run(corner, point):
    """Whole transistor deck in lock with a source a block, averaged over whole reference cycles."""
    folder = corner["folder"] / "power"
    folder.mkdir(parents=True, exist_ok=True)
    copies, traces = split_netlist(folder)
    ref_delay, pfd_release = point["timing"]
    stop = ref_delay + (SETTLE_CYCLES + WINDOW_CYCLES + 0.5) * loop_bench.REF_PERIOD
    values = loop_bench.run_values(point["choice"], point["vdiff"], point["timing"], stop, loop_bench.VCO_STEP)

    # The sources add branches, so the solver that served the probes may
    # fail here. The others follow it.
    def attempt(options):
        text = loop_bench.fill(loop_bench.TRANSISTOR_DECK, corner, values,
                               control=loop_bench.TRANSIENT.format(raw="power.raw"),
                               state=loop_bench.start_state(point["start"], values, point["seed"]),
                               options=options)
        ngspice.run(power_deck(text, copies, traces), folder, "power")

    solvers = [point["options"]] + [options for options in ngspice.SOLVERS if options != point["options"]]
    _, options = ngspice.with_solvers("power run", attempt, solvers)
    print(f"power run solved with '{options}'", file=sys.stderr)

    names = [loop_bench.REF, "v(fb)", "v(xpll.xclock.vco_p)", "v(xpll.xclock.vco_m)", "i(vavdd)", "i(vdvdd)", *traces]
    time, waves = measure.read_raw(folder / "power.raw", names)
    half = corner["dvdd"] / 2

    # window of whole reference cycles
    ref_edges = measure.rising_edges(time, waves[loop_bench.REF], half)
    ref_edges = ref_edges[ref_edges > pfd_release]
    if ref_edges.size < SETTLE_CYCLES + WINDOW_CYCLES + 1:
        raise PowerError(f"{ref_edges.size} reference edges after the PFD release, "
                         f"{SETTLE_CYCLES + WINDOW_CYCLES + 1} needed")
    begin, end = ref_edges[SETTLE_CYCLES], ref_edges[SETTLE_CYCLES + WINDOW_CYCLES]

    # lock in the window
    edges, errors = measure.phase_errors(time, waves[loop_bench.REF], waves["v(fb)"], half)
    inside = (edges >= begin) & (edges <= end)
    fb_edges = measure.rising_edges(time, waves["v(fb)"], half)
    fb_count = np.count_nonzero((fb_edges >= begin - loop_bench.REF_PERIOD / 2) &
                                (fb_edges < end - loop_bench.REF_PERIOD / 2))
    vco = waves["v(xpll.xclock.vco_p)"] - waves["v(xpll.xclock.vco_m)"]
    span = (time >= begin) & (time <= end)
    ring_hz = measure.frequency(time[span], vco[span])

    rows = []
    for trace, (block, supply_name) in traces.items():
        current = supply.mean_over(time, waves[trace], begin, end)
        volts = corner["vdd"] if supply_name == "AVDD" else corner["dvdd"]
        rows.append((block, supply_name, current, current * volts))
    totals = {}
    for name, source, volts in (("AVDD", "i(vavdd)", corner["vdd"]), ("DVDD", "i(vdvdd)", corner["dvdd"])):
        current = -supply.mean_over(time, waves[source], begin, end)
        blocks = sum(row[2] for row in rows if row[1] == name)
        if abs(blocks - current) > KCL_TOLERANCE * abs(current):
            raise PowerError(f"the {name} blocks draw {blocks * 1e3:.6f} mA, the source delivers {current * 1e3:.6f} mA")
        totals[name] = (current, current * volts)
    return {"rows": rows, "totals": totals, "window": (begin, end), "errors": errors[inside],
            "fb_count": int(fb_count), "ring_hz": ring_hz}


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------
BLOCK_ORDER = ("bias_ptat", "refclk_rx", "half_div2_ref", "pfd", "chargepump", "loopfilter", "vco", "div2_quad",
               "div2", "phase_sel", "cml2cmos_i", "cml2cmos_q", "cml2cmos_mc", "cml2cmos_fb", "cml2cmos_dummy",
               "tspc_div678", "half_div2_fb")


def write_csv(path, command, result):
    rows = sorted(result["rows"], key=lambda row: (BLOCK_ORDER.index(row[0]) if row[0] in BLOCK_ORDER
                                                   else len(BLOCK_ORDER), row[0], row[1]))
    lines = [f"# generated by {command} at typical on commit {commit_line()}",
             "block,supply,current_ma,power_mw"]
    lines += [f"{block},{name},{current * 1e3:.6f},{power * 1e3:.6f}" for block, name, current, power in rows]
    for name, (current, power) in result["totals"].items():
        lines.append(f"total,{name},{current * 1e3:.6f},{power * 1e3:.6f}")
    total = sum(power for _, power in result["totals"].values())
    lines.append(f"total,AVDD+DVDD,,{total * 1e3:.6f}")
    Path(path).write_text("\n".join(lines) + "\n")
    return total * 1e3


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit("usage: power_by_block.py SIGNOFF_RUN_FOLDER OUTPUT_FOLDER CSV")
    run, output, csv = arguments
    corner = typical_corner(run, output)
    point = lock_point(corner)
    result = power_run(corner, point)
    total = write_csv(csv, "make power", result)

    begin, end = result["window"]
    errors = result["errors"]
    print(f"window {begin * 1e9:.3f} to {end * 1e9:.3f} ns ({WINDOW_CYCLES} reference cycles after "
          f"{SETTLE_CYCLES}), {result['fb_count']} fb edges, ring {result['ring_hz'] / 1e9:.5f} GHz, phase error "
          f"{errors.min() * 1e12:+.1f} to {errors.max() * 1e12:+.1f} ps", file=sys.stderr)
    for block, name, current, power in result["rows"]:
        print(f"{block:<14} {name}  {current * 1e3:10.6f} mA  {power * 1e3:10.6f} mW", file=sys.stderr)
    print(f"power_mw = {total:.3f}")
    print(f"loop_bench_difference_mw = {total - LOOP_POWER_MW:+.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Exception as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        sys.exit(1)
