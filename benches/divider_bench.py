# ----------------------------------------------------------------------
# divider_bench.py   I/Q spacing and duty cycle at ck_i and ck_q
# ----------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

from gendramclock import division, ngspice, quadrature
from gendramclock.rawfile import read_raw

import oscillator
from quad_bench import corner_deck, cpu_seconds, run_deck, schematic_cells

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "divider.sp"

# Band and differential control that put the oscillator near 3.2 GHz at
# each corner, with the control common mode at vcm_ref
SETTINGS = {
    "slow_hot":  (41, 0.04),
}

F_INPUT        = 3.2e9     # Hz, top of the oscillator range
F_AIM          = 0.025     # probes stop within this of F_INPUT
F_TOLERANCE    = 0.03      # largest relative distance of the measured run from F_INPUT
BAND_STEP      = 0.023     # relative frequency step between adjacent bands
PROBES         = 4         # short runs that choose the band
PROBE_SETTLE   = 1.5e-9    # s, ring start before a probe's periods
PROBE_CYCLES   = 12        # oscillator periods of a probe
SETTLE         = 20e-9     # s, converters' coupling before the window
CYCLES         = 64        # oscillator periods of the window
WINDOW_PERIODS = 32        # output periods at the record end
DRIFT_DEG      = 0.2       # largest spacing change between the window halves
DRIFT_PCT      = 0.1       # largest duty change between the window halves
TRACES         = ["v(vco_p)", "v(vco_m)", "v(i_p)", "v(i_m)", "v(q_p)", "v(q_m)", "v(ck_i)", "v(ck_q)"]

# bias_ptat's sinks, as its bench meters them, for each port of the deck
SINKS = {"ivco": "i(vm7)", "iquad": "i(vm6)", "idiv": "i(vm5)", "icki": "i(vm4)",
         "ickq": "i(vm3)", "imc": "i(vm2)", "ifb": "i(vm1)"}


class BenchError(RuntimeError):
    pass


def figures(t, ck_i, ck_q, threshold, window):
    duty_i = quadrature.duty_pct(t, ck_i, threshold, window)
    duty_q = quadrature.duty_pct(t, ck_q, threshold, window)
    return {
        "iq_spacing_deg": quadrature.spacing_deg(t, ck_i, ck_q, threshold, window),
        "duty_i_pct": duty_i,
        "duty_q_pct": duty_q,
    }


def settled_figures(t, ck_i, ck_q, threshold, window):
    """Figures over the window, once both of its halves agree."""
    middle = (window.start + window.stop) / 2
    early = figures(t, ck_i, ck_q, threshold, quadrature.Window(window.start, middle))
    late = figures(t, ck_i, ck_q, threshold, quadrature.Window(middle, window.stop))
    for name, limit in (("iq_spacing_deg", DRIFT_DEG), ("duty_i_pct", DRIFT_PCT), ("duty_q_pct", DRIFT_PCT)):
        if abs(late[name] - early[name]) > limit:
            raise BenchError(f"{name} moves from {early[name]:.3f} to {late[name]:.3f} across the window, "
                             f"start-up has not settled")
    return figures(t, ck_i, ck_q, threshold, window)


def sink_currents(corner, folder):
    """Currents of bias_ptat's sinks at the end of its supply ramp, by deck parameter."""
    _, traces = oscillator.bias_run(corner, folder)
    currents = {name: float(traces[meter][-1]) for name, meter in SINKS.items()}
    for name, current in currents.items():
        if not 5e-6 < current < 60e-6:
            raise BenchError(f"{name} ends at {current * 1e6:.2f} uA, the bias core did not start")
    return currents


# ----------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------
# The VBIC self-heating node of some mismatch samples reaches NaN in the
# first Newton step at slow_hot, from the deck's own operating point and
# from a seed alike. Such a sample runs without self-heating (selft=0),
# seeded by the isothermal sweep of the same deck, and prints
# self_heating = 0.
def isothermal_seed(deck, folder, temperature):
    """.nodeset lines and the isothermal deck, from a temperature sweep of that deck."""
    isothermal = oscillator.without_self_heating(deck, folder)
    sweep = re.sub(r"^\.save .*\n", "", isothermal, flags=re.MULTILINE)
    option = re.search(r"^\.option .*$", sweep, re.MULTILINE).group(0)
    for line in (option, re.sub(r"\s+klu\b", "", option)):
        try:
            nodes = oscillator.solved_nodes(sweep.replace(option, line), folder, "divider_op", temperature)
        except ngspice.SimulationError as error:
            print(f"isothermal seed failed with '{line}': {error}", file=sys.stderr)
            continue
        return "\n".join(f".nodeset v({node})={value:.6g}" for node, value in nodes.items()
                         if not oscillator.DRIVEN.match(node) and not oscillator.THERMAL.search(node)), isothermal
    raise ngspice.SimulationError("no isothermal seed converged")


RECIPES = ("own", "seeded", "isothermal")


def run_recipe(recipe, deck, folder, temperature):
    """Run the deck by one recipe; the solver options that served."""
    if recipe != "own":
        nodesets, isothermal = isothermal_seed(deck, folder / "seed", temperature)
        if recipe == "isothermal":
            deck = isothermal
        option = re.search(r"^\.option .*$", deck, re.MULTILINE).group(0)
        deck = deck.replace(option, option + "\n" + nodesets, 1)
    return run_deck(deck, folder, "divider")


class Runs:
    """Runs of one sample's deck, each by the first recipe that serves."""

    def __init__(self, corner, settings):
        self.corner = corner
        self.settings = settings
        self.first = 0

    def run(self, name, band, settle, cycles):
        folder = self.corner["folder"] / name
        deck = corner_deck(DECK, self.corner, {**self.settings, "band": band, "settle": settle, "cycles": cycles})
        for index in range(self.first, len(RECIPES)):
            try:
                options = run_recipe(RECIPES[index], deck, folder, self.corner["temp"])
            except ngspice.SimulationError as error:
                print(f"{name} by the {RECIPES[index]} recipe failed: {error}", file=sys.stderr)
                continue
            self.first = index
            print(f"{name} at band {band} run by the {RECIPES[index]} recipe with '{options}'", file=sys.stderr)
            return read_raw(folder / "divider.raw", TRACES)
        raise BenchError(f"{name}: no recipe found the operating point")

    @property
    def self_heating(self):
        return RECIPES[self.first] != "isothermal"


def frequency(t, vco, periods):
    """Mean frequency of the differential oscillator over its last whole periods."""
    window = quadrature.Window(t[-1] - periods / F_INPUT, t[-1])
    rises, _ = quadrature.crossings(t, vco, 0.0, window)
    return (rises.size - 1) / (rises[-1] - rises[0])


def chosen_band(runs, band):
    """Band whose frequency lies within F_AIM of F_INPUT, from short probe runs.

    Mismatch moves a sample's bands by up to about 15%, and its step between
    bands too, so each probe after the first takes the step from the last two.
    A band whose operating point no recipe finds is passed over for its
    neighbour in the same direction.
    """
    probed, failed = {}, set()
    while len(probed) + len(failed) < PROBES + 2 and len(probed) < PROBES:
        try:
            t, traces = runs.run("divider_probe", band, PROBE_SETTLE, PROBE_CYCLES)
        except BenchError as error:
            if not probed:
                raise
            print(f"band {band} passed over: {error}", file=sys.stderr)
            failed.add(band)
            last = list(probed)[-1]
            band = min(63, max(0, band + (1 if band > last else -1)))
            continue
        probed[band] = frequency(t, traces["v(vco_p)"] - traces["v(vco_m)"], PROBE_CYCLES - 4)
        print(f"band {band}: {probed[band] / 1e9:.4f} GHz", file=sys.stderr)
        if abs(probed[band] / F_INPUT - 1) <= F_AIM:
            return band
        step = math.log(1 + BAND_STEP)
        if len(probed) > 1:
            (low, f_low), (high, f_high) = sorted(probed.items())[:1] + sorted(probed.items())[-1:]
            if f_high > f_low:
                step = math.log(f_high / f_low) / (high - low)
        following = min(63, max(0, band + round(math.log(F_INPUT / probed[band]) / step)))
        if following in probed or following in failed:
            break
        band = following
    raise BenchError(f"no band within {100 * F_AIM:g}% of {F_INPUT / 1e9:g} GHz after probes at "
                     + ", ".join(f"band {b} ({f / 1e9:.4f} GHz)" for b, f in probed.items()))


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------
def main():
    corner = ngspice.corner_from_environment()
    if corner["corner"] not in SETTINGS:
        raise BenchError(f"no band and control for the corner {corner['corner']}")
    band, vdiff = SETTINGS[corner["corner"]]
    loads = schematic_cells(DECK, corner)
    if loads:
        print(f"from their schematics: {', '.join(loads)}", file=sys.stderr)

    runs = Runs(corner, {"vdiff": vdiff, **sink_currents(corner, corner["folder"] / "bias")})
    band = chosen_band(runs, band)
    t, traces = runs.run("divider", band, SETTLE, CYCLES)

    def diff(name):
        return traces[f"v({name}_p)"] - traces[f"v({name}_m)"]

    # converters must run at half the oscillator before spacing and duty mean anything
    threshold = corner["dvdd"] / 2
    vco = diff("vco")
    for name in ("ck_i", "ck_q"):
        if not division.divides_by(t, vco, traces[f"v({name})"], 2, 0.0, output_threshold=threshold):
            raise BenchError(f"{name} does not run at half the oscillator frequency")

    f_vco = frequency(t, vco, 2 * WINDOW_PERIODS)
    if abs(f_vco / F_INPUT - 1) > F_TOLERANCE:
        raise BenchError(f"the oscillator runs at {f_vco / 1e9:.4f} GHz, not within "
                         f"{100 * F_TOLERANCE:g}% of {F_INPUT / 1e9:g} GHz")
    window = quadrature.Window(t[-1] - 2 * WINDOW_PERIODS / F_INPUT, t[-1])
    result = settled_figures(t, traces["v(ck_i)"], traces["v(ck_q)"], threshold, window)
    result["iq_error_deg"] = abs(result["iq_spacing_deg"] - quadrature.QUADRATURE_DEG)
    result["duty_min_pct"] = min(result["duty_i_pct"], result["duty_q_pct"])
    result["duty_max_pct"] = max(result["duty_i_pct"], result["duty_q_pct"])
    result["iq_error_cml_deg"] = quadrature.spacing_error_deg(t, diff("i"), diff("q"), 0.0, window)
    result["vco_duty_pct"] = quadrature.duty_pct(t, vco, 0.0, window)
    result["vco_ghz"] = f_vco / 1e9
    result["band"] = band
    result["self_heating"] = int(runs.self_heating)

    print(f"simulator CPU time {cpu_seconds():.1f} s", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
