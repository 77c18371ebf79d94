# ----------------------------------------------------------------------
# plots.py   Tuning curves and lock transient plots
# ----------------------------------------------------------------------
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_columns(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return {key: [float(row[key]) for row in rows] for key in rows[0]}


def tuning_curves(table_path, output, run="typical corner, schematic"):
    columns = read_columns(table_path)
    bands = sorted(set(int(b) for b in columns["band"]))
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in bands:
        points = sorted((v, f) for b, v, f in zip(columns["band"], columns["vdiff_v"], columns["frequency_ghz"])
                        if int(b) == band and abs(v) <= 0.5)
        axes.plot([p[0] for p in points], [p[1] for p in points], color="tab:blue", linewidth=0.8)
    axes.axhspan(2.4, 3.2, color="tab:orange", alpha=0.15, label="2.4 to 3.2 GHz")
    axes.set_xlabel("vctrl_p - vctrl_m (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Oscillator tuning, {len(bands)} bands\n{run}", fontsize=10)
    axes.legend(loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def lock_transient(lock_path, output, transistor_path=None, run="typical corner"):
    columns = read_columns(lock_path)
    figure, (phase, control) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    phase.plot(columns["time_us"], columns["phase_error_ps"], marker=".", linewidth=0.8,
               label="settling run, fitted oscillator")
    if transistor_path is not None:
        transistor = read_columns(transistor_path)
        phase.plot(transistor["time_us"], transistor["phase_error_ps"], marker="x", linewidth=0.8,
                   label="transistor run, whole deck")
    phase.legend(loc="upper right")
    phase.set_ylabel("REF - FB (ps)")
    phase.grid(alpha=0.3)
    control.plot(columns["time_us"], columns["vdiff_v"], linewidth=0.8)
    control.set_ylabel("vctrl_p - vctrl_m (V)")
    control.set_xlabel("time (us)")
    control.grid(alpha=0.3)
    phase.set_title(f"Loop from preset at 3.2 GHz\n{run}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    tuning_table, loop_folder, folder, run = sys.argv[1:5]
    tuning_curves(tuning_table, Path(folder) / "tuning_curves.png", run)
    lock_transient(Path(loop_folder) / "lock.csv", Path(folder) / "lock_transient.png",
                   Path(loop_folder) / "transistor.csv", run)
