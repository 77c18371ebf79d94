# ----------------------------------------------------------------------
# tspc_bench.py   TSPC divider from every starting state
# ----------------------------------------------------------------------
import re
import sys
from pathlib import Path

from gendramclock import division, measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "tspc.sp"

STATES = 16
RATIOS = {6: (0, 0), 7: (0, 1), 8: (1, 0)}     # nsel1, nsel0

# VCO/4 at 3.2 GHz, and VCO/4 at the highest frequency the ring reaches at
# its fastest band with clamped control (about 6 GHz at fast_cold).
CLOCKS_HZ = (800e6, 1.5e9)
STEPS     = 20       # largest time step, in steps a clock period


class BenchError(RuntimeError):
    pass


def case_name(clock_hz, ratio):
    return f"div{ratio}_{clock_hz / 1e6:.0f}mhz"


def case_lines(clock_hz, ratio, dvdd):
    """Control lines that set one clock and ratio and run its transient."""
    period = 1 / clock_hz
    edge = period / 8
    nsel1, nsel0 = RATIOS[ratio]
    stop = (division.SETTLE_CLOCKS + (division.CHECK_PERIODS + 1) * ratio + 4) * period
    return [
        f"alter vnsel1 dc = {nsel1 * dvdd:g}",
        f"alter vnsel0 dc = {nsel0 * dvdd:g}",
        f"alter @vclk[pulse] = [ 0 {dvdd:g} {period / 2:.6e} {edge:.6e} {edge:.6e} "
        f"{period / 2 - edge:.6e} {period:.6e} ]",
        f"tran {period / STEPS:.6e} {stop:.6e}",
        f"write {case_name(clock_hz, ratio)}.raw",
    ]


def corner_deck(corner):
    """The plain deck with the corner's models and cells and one transient a case."""
    text = DECK.read_text()
    include = re.compile(r"^\.lib cornerMOSlv.*?^\.include \.\./spice/tspc_div678\.sp$", re.MULTILINE | re.DOTALL)
    if not include.search(text):
        raise BenchError(f"{DECK}: Include section not in the expected form")
    text = include.sub(f".include {corner['header']}\n.include {corner['netlist']}", text)

    control = re.compile(r"^\.control$.*?^\.endc$", re.MULTILINE | re.DOTALL)
    if len(control.findall(text)) != 1:
        raise BenchError(f"{DECK}: no single .control block")
    lines = [line for clock_hz in CLOCKS_HZ for ratio in RATIOS
             for line in case_lines(clock_hz, ratio, corner["dvdd"])]
    return control.sub(lambda _: "\n".join([".control", *lines, ".endc"]), text)


def bad_states(t, traces, ratio, dvdd):
    """Starting states, numbered q3 q2 q1 q0, from which the divider misses the ratio."""
    return [state for state in range(STATES)
            if not division.divides_by(t, traces[f"v(clk{state})"], traces[f"v(fb{state})"], ratio,
                                       dvdd / 2, levels=(0.0, dvdd))]


def main():
    corner = ngspice.corner_from_environment()
    folder = Path(corner["folder"]) / "cases"
    for stale in folder.glob("div*.raw"):
        stale.unlink()
    ngspice.run(corner_deck(corner), folder, "tspc")

    names = [f"v(clk{state})" for state in range(STATES)] + [f"v(fb{state})" for state in range(STATES)]
    failures = []
    for clock_hz in CLOCKS_HZ:
        for ratio in RATIOS:
            t, traces = measure.read_raw(folder / f"{case_name(clock_hz, ratio)}.raw", names)
            for state in bad_states(t, traces, ratio, corner["dvdd"]):
                failures.append((clock_hz, ratio, state))

    with open(corner["folder"] / "bad_states.csv", "w") as out:
        out.write("clock_mhz,ratio,state_q3q2q1q0\n")
        for clock_hz, ratio, state in failures:
            out.write(f"{clock_hz / 1e6:.0f},{ratio},{state:04b}\n")
    print(f"bad_states = {len(failures)}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"tspc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
