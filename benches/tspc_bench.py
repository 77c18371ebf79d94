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


class BenchError(RuntimeError):
    pass


def corner_deck(corner, period, nsel):
    """The plain deck with the corner's models and cells and the given clock and ratio."""
    text = DECK.read_text()
    include = re.compile(r"^\.lib cornerMOSlv.*?^\.include \.\./spice/tspc_div678\.sp$", re.MULTILINE | re.DOTALL)
    if not include.search(text):
        raise BenchError(f"{DECK}: Include section not in the expected form")
    text = include.sub(f".include {corner['header']}\n.include {corner['netlist']}", text)

    settings = re.compile(r"^\.param period=\S+\s+nsel1=\S+\s+nsel0=\S+$", re.MULTILINE)
    if not settings.search(text):
        raise BenchError(f"{DECK}: .param line of period and nsel not found")
    return settings.sub(f".param period={period:.6e}  nsel1={nsel[0]}  nsel0={nsel[1]}", text)


def bad_states(corner, folder, clock_hz, ratio):
    """Starting states, numbered q3 q2 q1 q0, from which the divider misses the ratio."""
    run_folder = Path(folder) / f"div{ratio}_{clock_hz / 1e6:.0f}mhz"
    ngspice.run(corner_deck(corner, 1 / clock_hz, RATIOS[ratio]), run_folder, "tspc")
    names = [f"v(clk{state})" for state in range(STATES)] + [f"v(fb{state})" for state in range(STATES)]
    t, traces = measure.read_raw(run_folder / "tspc.raw", names)

    dvdd = corner["dvdd"]
    return [state for state in range(STATES)
            if not division.divides_by(t, traces[f"v(clk{state})"], traces[f"v(fb{state})"], ratio,
                                       dvdd / 2, levels=(0.0, dvdd))]


def main():
    corner = ngspice.corner_from_environment()
    failures = []
    for clock_hz in CLOCKS_HZ:
        for ratio in RATIOS:
            for state in bad_states(corner, corner["folder"], clock_hz, ratio):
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
