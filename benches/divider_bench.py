# ----------------------------------------------------------------------
# divider_bench.py   I/Q spacing and duty cycle at ck_i and ck_q
# ----------------------------------------------------------------------
import sys
from pathlib import Path

from gendramclock import division, ngspice, quadrature
from gendramclock.rawfile import read_raw

import dividers
from quad_bench import corner_deck, cpu_seconds, run_deck, schematic_cells

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "divider.sp"

F_INPUT        = 3.2e9     # Hz, top of the oscillator range
WINDOW_PERIODS = 32        # output periods at the record end
DRIFT_DEG      = 0.2       # largest spacing change between the window halves
DRIFT_PCT      = 0.1       # largest duty change between the window halves
TRACES         = ["v(vco_p)", "v(vco_m)", "v(ck_i)", "v(ck_q)"]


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


def main():
    corner = ngspice.corner_from_environment()
    folder = corner["folder"] / "divider"
    loads = schematic_cells(DECK, corner)
    if loads:
        print(f"from their schematics: {', '.join(loads)}", file=sys.stderr)
    deck = corner_deck(DECK, corner, {"fclk": F_INPUT, "iptat": dividers.ptat_current(corner)})
    options = run_deck(deck, folder, "divider")
    print(f"divider deck run with '{options}'", file=sys.stderr)
    t, traces = read_raw(folder / "divider.raw", TRACES)

    # converters must run at half the input before spacing and duty mean anything
    threshold = corner["dvdd"] / 2
    vco = traces["v(vco_p)"] - traces["v(vco_m)"]
    for name in ("ck_i", "ck_q"):
        if not division.divides_by(t, vco, traces[f"v({name})"], 2, 0.0, output_threshold=threshold):
            raise BenchError(f"{name} does not run at half the input frequency")

    window = quadrature.Window(t[-1] - 2 * WINDOW_PERIODS / F_INPUT, t[-1])
    result = settled_figures(t, traces["v(ck_i)"], traces["v(ck_q)"], threshold, window)
    result["iq_error_deg"] = abs(result["iq_spacing_deg"] - quadrature.QUADRATURE_DEG)
    result["duty_min_pct"] = min(result["duty_i_pct"], result["duty_q_pct"])
    result["duty_max_pct"] = max(result["duty_i_pct"], result["duty_q_pct"])

    print(f"simulator CPU time {cpu_seconds():.1f} s", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
