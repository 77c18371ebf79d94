# ----------------------------------------------------------------------
# closed_loop.py   Closed-loop response plot of the trimmed model
# ----------------------------------------------------------------------
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import cases
from .loop import closed_loop, sampled_loop

CORNERS = ("typical", "slow_hot", "fast_cold")
COLOURS = {"typical": "tab:blue", "slow_hot": "tab:red", "fast_cold": "tab:green"}
STYLES  = {24: ":", 28: "--", 32: "-"}
GRID_HZ = np.geomspace(10e3, 50e6, 600)


def made_on(runs):
    """The commits named in the run fields of parameter sets, in order."""
    commits = []
    for run in runs:
        found = re.search(r"commit (\w+(?: with uncommitted changes)?)", run)
        commit = f"commit {found.group(1)}" if found else "an unnamed commit"
        if commit not in commits:
            commits.append(commit)
    return commits


def trimmed_loops(pset):
    """{n: (loop, bandwidth_hz, peaking_db)} as the sequencer trims each ratio."""
    probe = cases.table_probe(pset)
    loops = {}
    for n in cases.RATIOS:
        loop, _ = cases.calibrated_loop(probe, n, pset)
        loops[n] = (loop, *closed_loop(loop))
    return loops


def response_db(loop, f_hz):
    gain = sampled_loop(loop, f_hz)
    return 20 * np.log10(np.abs(gain / (1 + gain)))


def draw(folder, output):
    sets = {corner: cases.load(Path(folder) / f"loop_{corner}.json") for corner in CORNERS}
    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    for corner, pset in sets.items():
        for n, (loop, bandwidth, peaking) in trimmed_loops(pset).items():
            axes.semilogx(GRID_HZ, response_db(loop, GRID_HZ), color=COLOURS[corner], linestyle=STYLES[n],
                          linewidth=1.0, label=f"{corner}, N = {n}: {bandwidth / 1e6:.2f} MHz, {peaking:.2f} dB")
    axes.axvspan(3e6, 5e6, color="tab:orange", alpha=0.12, label="3.0 to 5.0 MHz")
    axes.axhline(-3.0, color="grey", linewidth=0.6)
    axes.set_xlim(GRID_HZ[0], GRID_HZ[-1])
    axes.set_ylim(-30, 4)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("fb phase over reference phase (dB)")
    commits = ", ".join(made_on(pset["run"] for pset in sets.values()))
    axes.set_title(f"Closed loop, sampled model, pump trimmed\nparameter sets of make cases, {commits}", fontsize=10)
    axes.legend(loc="lower left", fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m gendramclock.closed_loop CASES_FOLDER OUTPUT.png")
    draw(sys.argv[1], sys.argv[2])
