# ----------------------------------------------------------------------
# quad_bench.py   Quadrature divider range, input swept upward
# ----------------------------------------------------------------------
import re
import resource
import sys
from pathlib import Path

import numpy as np

from gendramclock import ngspice, quadrature
from gendramclock.rawfile import read_raw

import dividers

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "quad.sp"

FIRST_GHZ      = 2.0       # below the slowest band
COARSE_RATIO   = 1.25      # coarse grid step
FINE_STEPS     = 8         # fine steps in the coarse step where the divider fails, 2.8 % each
LAST_GHZ       = 48.0
TOLERANCE_DEG  = 10.0      # I leads Q by 90 degrees within this
WINDOW_CLOCKS  = 24        # input clocks at the record end over which the spacing is averaged
TRACES         = ["v(vco_p)", "v(vco_m)", "v(i_p)", "v(i_m)", "v(q_p)", "v(q_m)"]


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Deck of a corner
# ----------------------------------------------------------------------
def defined_cells(netlist):
    """Lower-case names of the subcircuits that a netlist defines."""
    text = Path(netlist).read_text()
    return {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def included_cells(text, deck):
    """Cells that a deck's hand-run Include section takes from spice/, and the section's span."""
    include = re.compile(r"^\.lib cornerMOSlv.*?(?:^\.include \.\./spice/\S+\.sp\n)+", re.MULTILINE | re.DOTALL)
    match = include.search(text)
    if not match:
        raise BenchError(f"{deck}: Include section not in the expected form")
    return re.findall(r"^\.include \.\./spice/(\S+)\.sp$", match.group(0), re.MULTILINE), match.span()


def schematic_cells(deck, corner):
    """Cells of the deck that the signoff netlist does not hold, which come from their schematics."""
    cells, _ = included_cells(Path(deck).read_text(), deck)
    defined = defined_cells(corner["netlist"])
    return [cell for cell in cells if cell.lower() not in defined]


def corner_deck(deck, corner, settings):
    """Deck text with the corner's models and cells in its Include section, and
    `settings`, a dict of parameters, on its first .param line of Sources.

    Cells that the signoff netlist does not hold are included from the
    schematic, because an analog configuration supplies its drawn cell alone.
    """
    text = Path(deck).read_text()
    _, (start, end) = included_cells(text, deck)
    lines = [f".include {corner['header']}", f".include {corner['netlist']}"]
    lines += [f".include {ROOT / 'spice' / cell}.sp" for cell in schematic_cells(deck, corner)]
    text = text[:start] + "\n".join(lines) + "\n" + text[end:]

    names = "|".join(settings)
    line = re.compile(rf"^\.param(?:[ \t]+(?:{names})=\S+)+[ \t]*$", re.MULTILINE)
    if not line.search(text):
        raise BenchError(f"{deck}: no .param line of {', '.join(settings)}")
    values = "  ".join(f"{name}={value:.6e}" for name, value in settings.items())
    return line.sub(f".param {values}", text, count=1)


def run_deck(deck, folder, name):
    """Run the deck as written, then with the sparse solver in place of KLU; the .option line that served."""
    options = re.findall(r"^\.option .*\bklu\b.*$", deck, re.MULTILINE)
    if len(options) != 1:
        raise BenchError(f"{name}: no single .option line with klu")
    solvers = (options[0], re.sub(r"\s+klu\b", "", options[0]))
    _, served = ngspice.with_solvers(f"{name} deck",
                                     lambda line: ngspice.run(deck.replace(options[0], line), folder, name), solvers)
    return served


def cpu_seconds():
    """CPU time of the simulator runs that have ended, user and system."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------
# One input frequency
# ----------------------------------------------------------------------
def run_point(corner, f_hz):
    """Run the deck at f_hz; True when I and Q divide by two in quadrature."""
    folder = corner["folder"] / f"quad_{f_hz / 1e9:.3f}ghz"
    deck = corner_deck(DECK, corner, {"fclk": f_hz, "iptat": dividers.ptat_current(corner)})
    run_deck(deck, folder, "quad")
    t, traces = read_raw(folder / "quad.raw", TRACES)

    def diff(name):
        return traces[f"v({name}_p)"] - traces[f"v({name}_m)"]

    window = quadrature.Window(t[-1] - WINDOW_CLOCKS / f_hz, t[-1])
    return quadrature.halves_in_quadrature(t, diff("vco"), diff("i"), diff("q"), 0.0, window,
                                           TOLERANCE_DEG, levels=dividers.CML_LEVELS)


def first_failure(corner, frequencies, results):
    """Lowest of the frequencies, in order, at which the divider fails, or None.

    Two points run side by side, so one point above the failure may run too.
    """
    with ngspice.SideBySide() as pool:
        futures = []
        for f_hz in frequencies:
            if any(future.done() and not future.result() for _, future in futures):
                break
            futures.append((f_hz, pool.submit(run_point, corner, f_hz)))
    for f_hz, future in futures:
        results[f_hz] = future.result()
    for f_hz, _ in futures:
        if not results[f_hz]:
            return f_hz
    return None


# ----------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------
def sweep(corner):
    """(fmax in Hz, True when a point failed), and every point's result."""
    results = {}
    count = int(np.floor(np.log(LAST_GHZ / FIRST_GHZ) / np.log(COARSE_RATIO) + 1e-9)) + 1
    coarse = [FIRST_GHZ * 1e9 * COARSE_RATIO ** k for k in range(count)]
    failed = first_failure(corner, coarse, results)
    if failed is None:
        return coarse[-1], False, results
    if failed == coarse[0]:
        raise BenchError(f"divider fails at the lowest point of the sweep, {failed / 1e9:.3f} GHz")

    below = failed / COARSE_RATIO
    fine = [below * COARSE_RATIO ** (k / FINE_STEPS) for k in range(1, FINE_STEPS)]
    failed = first_failure(corner, fine, results) or failed
    return max(f_hz for f_hz in results if f_hz < failed), True, results


def main():
    corner = ngspice.corner_from_environment()
    loads = schematic_cells(DECK, corner)
    if loads:
        print(f"from their schematics: {', '.join(loads)}", file=sys.stderr)
    fmax, bounded, results = sweep(corner)

    with open(corner["folder"] / "sweep.csv", "w") as out:
        out.write("input_ghz,divides_in_quadrature\n")
        for f_hz, passed in sorted(results.items()):
            out.write(f"{f_hz / 1e9:.4f},{int(passed)}\n")
    for f_hz, passed in sorted(results.items()):
        print(f"{f_hz / 1e9:8.3f} GHz: {'divides in quadrature' if passed else 'fails'}", file=sys.stderr)
    if not bounded:
        print(f"no point failed up to {fmax / 1e9:.3f} GHz, so fmax_ghz is only a lower bound", file=sys.stderr)
    print(f"simulator CPU time {cpu_seconds():.1f} s over {len(results)} points", file=sys.stderr)
    print(f"fmax_ghz = {fmax / 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"quadrature divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
