# ----------------------------------------------------------------------
# supply_noise.py   Oscillator pushing and supply spurs at ck_i
# ----------------------------------------------------------------------
import json
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

from gendramclock import cases, loop, measure, ngspice, supply, tuning

import loop_bench
import oscillator
import power_by_block
import vco_bench

ROOT  = Path(__file__).resolve().parent.parent
DECK  = ROOT / "benches" / "supply_noise.sp"
REF_DECK = ROOT / "benches" / "supply_noise_ref.sp"
CASES = ROOT / "tests" / "cases" / "loop_typical.json"

TARGET        = loop_bench.N_RATIO * tuning.FREF
CARRIER       = TARGET / 2          # ck_i
AMPLITUDE     = 10e-3               # V peak
RIPPLES       = {1e6: 1, 10e6: 5, 100e6: 20}     # Hz: whole ripple periods recorded
RIPPLE_START  = 40e-9               # ring, dividers and converter self-bias settled
TAIL          = 1e-9                # past the last period, for its last edges
PROBE_STOP    = 20e-9
RING_SETTLE   = 5e-9
STEP          = 1 / TARGET / 50
REF_STEP      = 10e-12
REF_DELAY     = 5e-9
FIT_DEGREE    = 2                   # see doc/notes/supply-noise-method.md
PUSH_SUPPLIES = (2.375, 2.5, 2.625)
SUPPLIES      = ("AVDD", "DVDD")
EDGES         = ("ring", "ck_i", "fb")
TRACES        = ["v(ck_i)", "v(fb)", "v(dvdd)", "v(xclock.vco_p)", "v(xclock.vco_m)"]


class SupplyNoiseError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------
def clock_nodeset():
    """The loop bench's clock path seed, renamed to this deck's hierarchy."""
    seed = loop_bench.clock_seed("typical")
    lines = [f"+ v({node.removeprefix('xpll.')})={value:.6g}" for node, value in seed.items()]
    return ".nodeset\n" + "\n".join(lines)


def fill(corner, values, options):
    includes = dict(oscillator.corner_includes(corner), **{"vco.sp": ROOT / "spice" / "vco.sp",
                                                           "clock_path.sp": ROOT / "spice" / "clock_path.sp"})
    text = oscillator.fill(DECK.read_text(), values, includes)
    text, count = re.subn(r"^(\.nodeset .*\n(?:\+.*\n)*)", lambda m: m.group(1) + clock_nodeset() + "\n",
                          text, flags=re.MULTILINE)
    if count != 1:
        raise SupplyNoiseError(f"{DECK.name} has no single .nodeset")
    text, count = re.subn(r"^\.option .*$", options, text, flags=re.MULTILINE)
    if count != 1:
        raise SupplyNoiseError(f"{DECK.name} has no single .option line")
    return text


def run(corner, folder, values, options):
    """One transient of the deck; time and the edges of the ring, ck_i and fb."""
    ngspice.run(fill(corner, values, options), folder, "supply")
    time, traces = measure.read_raw(Path(folder) / "supply.raw", TRACES)
    half = corner["dvdd"] / 2
    return time, {"ring": measure.rising_edges(time, traces["v(xclock.vco_p)"] - traces["v(xclock.vco_m)"], 0.0),
                  "ck_i": measure.rising_edges(time, traces["v(ck_i)"], half),
                  "fb": measure.rising_edges(time, traces["v(fb)"] - traces["v(dvdd)"] / 2, 0.0)}


def base_values(corner, band, vdiff, stop):
    return {"avdd_v": corner["vdd"], "dvdd_v": corner["dvdd"], "band": band, "nsel": loop_bench.NSEL,
            "common": loop_bench.VCM_REF, "vdiff": vdiff, "ripple_avdd": 0.0, "ripple_dvdd": 0.0,
            "ripple_f": 1e6, "ripple_t": RIPPLE_START, "div_release": loop_bench.DIV_RELEASE,
            "maxstep": STEP, "stop": stop}


# ----------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------
def lock_control(corner):
    """Calibration band and the control that gives 3.2 GHz on this deck, with the solver that served."""
    folder = corner["folder"]
    choice, points = loop_bench.preset(corner)
    band = choice["band"]

    def probe(options):
        values = base_values(corner, band, choice["vdiff"], PROBE_STOP)
        time, edges = run(corner, folder / "probe_deck", values, options)
        ring = edges["ring"][edges["ring"] >= RING_SETTLE]
        if ring.size < 2 or edges["fb"].size == 0:
            raise SupplyNoiseError(f"{folder / 'probe_deck'}: the ring or the dividers did not start")
        return (ring.size - 1) / (ring[-1] - ring[0])

    ring_hz, options = ngspice.with_solvers("probe", probe)
    law = loop_bench.fitted_law(points)
    law = dict(law, f0=law["f0"] * ring_hz / loop_bench.law_frequency(law, choice["vdiff"]))
    controls = (-tuning.CAL_VDIFF, 0.0, tuning.CAL_VDIFF)
    vdiff = tuning.control_for(TARGET, controls, [loop_bench.law_frequency(law, v) for v in controls])
    print(f"calibration band {band}, control {choice['vdiff']:+.4f} V gives {ring_hz / 1e9:.5f} GHz here, "
          f"{vdiff:+.4f} V is used, {options}", file=sys.stderr)
    return band, vdiff, options


# ----------------------------------------------------------------------
# Pushing
# ----------------------------------------------------------------------
def pushing(corner, band):
    """AVDD pushing in Hz/V at zero control, the bias rerun at each supply as vco_supply does."""
    folder = corner["folder"] / "pushing"
    with ngspice.SideBySide() as jobs:
        runs = {vdd: jobs.submit(vco_bench.moved_frequency, band, corner, folder / f"avdd_{vdd:.3f}", vdd=vdd)
                for vdd in PUSH_SUPPLIES}
    frequencies = {vdd: job.result() for vdd, job in runs.items()}
    for vdd, frequency in frequencies.items():
        print(f"band {band} at zero control, AVDD {vdd:.3f} V: {frequency / 1e9:.6f} GHz", file=sys.stderr)
    return supply.pushing(list(frequencies), list(frequencies.values())), frequencies


# ----------------------------------------------------------------------
# Ripple runs
# ----------------------------------------------------------------------
def ripple_job(corner, band, vdiff, options, name, supply_name, frequency, periods):
    """Edges of one run, the sine on supply_name (None for the floor), with its wall time."""
    values = base_values(corner, band, vdiff, RIPPLE_START + periods / frequency + TAIL)
    if supply_name is not None:
        values[f"ripple_{supply_name.lower()}"] = AMPLITUDE
        values["ripple_f"] = frequency
    began = clock.time()
    _, edges = run(corner, corner["folder"] / name, values, options)
    minutes = (clock.time() - began) / 60
    np.savez(corner["folder"] / name / "edges.npz", **edges)
    print(f"{name}: {periods} periods of {frequency / 1e6:g} MHz, {minutes:.1f} min", file=sys.stderr)
    return edges, minutes


def reference_job(corner, name, frequency, periods, amplitude):
    """Edges of ref at half of DVDD, a sine of amplitude on DVDD."""
    folder = corner["folder"] / name
    values = {"dvdd_v": corner["dvdd"], "ripple_dvdd": amplitude, "ripple_f": frequency,
              "ripple_t": RIPPLE_START, "ref_delay": REF_DELAY, "ref_edge": loop_bench.REF_EDGE,
              "ref_period": loop_bench.REF_PERIOD, "maxstep": REF_STEP,
              "stop": RIPPLE_START + periods / frequency + loop_bench.REF_PERIOD}
    ngspice.run(oscillator.fill(REF_DECK.read_text(), values, oscillator.corner_includes(corner)), folder, "supply")
    time, traces = measure.read_raw(folder / "supply.raw", ["v(ref)", "v(dvdd)"])
    edges = measure.rising_edges(time, traces["v(ref)"] - traces["v(dvdd)"] / 2, 0.0)
    np.savez(folder / "edges.npz", ref=edges)
    return edges


def reference_fit(edges, frequency, periods):
    if frequency >= tuning.FREF / 2:
        return None
    return supply.phase_modulation(edges, frequency, RIPPLE_START, periods, FIT_DEGREE)


def fits(edges, frequency, periods):
    """Modulation of each edge train, None for fb where the ripple aliases on it."""
    result = {}
    for name in EDGES:
        if name == "fb" and frequency >= tuning.FREF / 2:
            result[name] = None
            continue
        result[name] = supply.phase_modulation(edges[name], frequency, RIPPLE_START, periods, FIT_DEGREE)
    return result


def locked(p, frequency, fitted, reference=None):
    feedback = fitted["fb"].amplitude if fitted["fb"] is not None else None
    reference = reference.amplitude if reference is not None else 0j
    return supply.locked_modulation(p, frequency, fitted["ring"].amplitude, fitted["ck_i"].amplitude, feedback,
                                    reference)


def loop_model():
    pset = cases.load(CASES)
    p, choice = cases.calibrated_loop(cases.table_probe(pset), loop_bench.N_RATIO, pset)
    bandwidth, peaking = loop.closed_loop(p)
    print(f"loop model from {CASES.relative_to(ROOT)}: band {choice['band']}, pump code {choice['code']}, "
          f"bandwidth {bandwidth / 1e6:.3f} MHz, peaking {peaking:.2f} dB", file=sys.stderr)
    return p


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------
def drift_band(run):
    log = Path(run) / "command.log"
    return int(round(cases.figure(log.read_text(), "drift_band")))


def run_all(corner, band, vdiff, options):
    """Every transient, the receiver's first because they are short: {name: (edges, minutes)}."""
    # The floor run is as long as the longest record, and each frequency's
    # floor is fitted over the same window as its runs.
    longest = max(RIPPLES, key=lambda f: RIPPLES[f] / f)
    references = {"ref_floor": reference_job(corner, "ref_floor", longest, RIPPLES[longest], 0.0)}
    for frequency in sorted(RIPPLES):
        if frequency < tuning.FREF / 2:
            name = f"ref_dvdd_{frequency / 1e6:g}mhz"
            references[name] = reference_job(corner, name, frequency, RIPPLES[frequency], AMPLITUDE)

    plan = [("floor", None, longest)]
    plan += [(f"{name.lower()}_{frequency / 1e6:g}mhz", name, frequency)
             for frequency in sorted(RIPPLES) for name in SUPPLIES]
    jobs = {}
    with ngspice.SideBySide() as side:
        for name, supply_name, frequency in plan:
            jobs[name] = side.submit(ripple_job, corner, band, vdiff, options, name, supply_name, frequency,
                                     RIPPLES[frequency])
    return {name: job.result() for name, job in jobs.items()}, references


def figures(p, records, references):
    """CSV rows and the fitted modulations of every run."""
    floor_edges, _ = records["floor"]
    rows, detail = [], {}
    for frequency in sorted(RIPPLES):
        periods = RIPPLES[frequency]
        mhz = f"{frequency / 1e6:g}"
        floor = fits(floor_edges, frequency, periods)
        for supply_name in SUPPLIES:
            name = f"{supply_name.lower()}_{frequency / 1e6:g}mhz"
            edges, minutes = records[name]
            fitted = fits(edges, frequency, periods)

            # the receiver sees DVDD alone
            reference = floor_reference = None
            if supply_name == "DVDD":
                reference = reference_fit(references.get(f"ref_{name}"), frequency, periods)
                floor_reference = reference_fit(references["ref_floor"], frequency, periods)
            output = locked(p, frequency, fitted, reference)
            floor_output = locked(p, frequency, floor, floor_reference)

            # a figure within 10 dB of its floor is given as a bound
            margin = 10 ** (supply.FLOOR_MARGIN / 20)
            if supply.stands_above(output, floor_output):
                rows.append((supply_name, mhz, "spur_dbc", supply.sideband_dbc(output, CARRIER), "dBc"))
                rows.append((supply_name, mhz, "jitter_ps", supply.rms_jitter(output) * 1e12, "ps"))
                rows.append((supply_name, mhz, "locked_pm_ps", abs(output) * 1e12, "ps"))
            else:
                bound = abs(floor_output) * margin
                rows.append((supply_name, mhz, "spur_bound_dbc", supply.sideband_dbc(bound, CARRIER), "dBc"))
                rows.append((supply_name, mhz, "jitter_bound_ps", supply.rms_jitter(bound) * 1e12, "ps"))
                rows.append((supply_name, mhz, "locked_pm_bound_ps", bound * 1e12, "ps"))
            rows.append((supply_name, mhz, "floor_spur_dbc", supply.sideband_dbc(floor_output, CARRIER), "dBc"))
            free, free_floor = fitted["ck_i"].amplitude, floor["ck_i"].amplitude
            if supply.stands_above(free, free_floor):
                rows.append((supply_name, mhz, "free_running_pm_ps", abs(free) * 1e12, "ps"))
            else:
                rows.append((supply_name, mhz, "free_running_pm_bound_ps", abs(free_floor) * margin * 1e12, "ps"))

            parts = {**{edge: fitted[edge] for edge in EDGES}, "ref": reference}
            floors = {**{edge: floor[edge] for edge in EDGES}, "ref": floor_reference}
            detail[name] = {
                "minutes": minutes, "periods": periods, "locked_ps": phasor(output),
                "floor_locked_ps": phasor(floor_output),
                "free_running_ps": {edge: phasor(fit.amplitude) if fit else None for edge, fit in parts.items()},
                "floor_ps": {edge: phasor(fit.amplitude) if fit else None for edge, fit in floors.items()},
                "residual_ps": {edge: fit.residual_s * 1e12 if fit else None for edge, fit in parts.items()}}
            described = ", ".join(f"{edge} {abs(fit.amplitude) * 1e12:.4f} ps" for edge, fit in parts.items() if fit)
            print(f"{name}: free-running {described}; locked ck_i {abs(output) * 1e12:.4f} ps, floor "
                  f"{abs(floor_output) * 1e12:.5f} ps", file=sys.stderr)
    return rows, detail


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit("usage: supply_noise.py SIGNOFF_RUN_FOLDER OUTPUT_FOLDER CSV")
    run_folder, output, csv = arguments
    corner = power_by_block.typical_corner(run_folder, output)
    p = loop_model()

    band, vdiff, options = lock_control(corner)
    vco_band = drift_band(run_folder)
    if vco_band != band:
        print(f"the vco bench's drift band {vco_band} differs from the calibration's band {band}, "
              f"which is used", file=sys.stderr)
    push_hz_per_v, push_points = pushing(corner, band)
    records, references = run_all(corner, band, vdiff, options)

    rows, detail = figures(p, records, references)
    rows.insert(0, ("AVDD", "0", "pushing_mhz_per_v", push_hz_per_v / 1e6, "MHz/V"))
    ring = records["floor"][0]["ring"]
    record = {"band": band, "vdiff_v": vdiff, "ring_ghz": (ring.size - 1) / (ring[-1] - ring[0]) / 1e9,
              "floor_minutes": records["floor"][1],
              "pushing_ghz": {f"{vdd:.3f}": f / 1e9 for vdd, f in push_points.items()}, "runs": detail}
    (corner["folder"] / "supply_noise.json").write_text(json.dumps(record, indent=1))

    lines = [f"# generated by make supply-noise at typical on commit {power_by_block.commit_line()}",
             "supply,frequency_mhz,quantity,value,unit"]
    lines += [f"{name},{mhz},{quantity},{value:.4g},{unit}" for name, mhz, quantity, value, unit in rows]
    Path(csv).write_text("\n".join(lines) + "\n")
    for name, mhz, quantity, value, unit in rows:
        print(f"{name.lower()}_{mhz}mhz_{quantity} = {value:.4f}")


def phasor(value):
    return [value.real * 1e12, value.imag * 1e12]


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Exception as error:
        print(f"supply noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
