# ----------------------------------------------------------------------
# vco_bench.py   Oscillator tuning over every band and control
# ----------------------------------------------------------------------
import sys

from gendramclock import ngspice, tuning

import oscillator

CONTROLS = (-tuning.RANGE_VDIFF, -tuning.CAL_VDIFF, tuning.CAL_VDIFF, tuning.RANGE_VDIFF)


def main():
    corner = ngspice.corner_from_environment()
    points = [(band, vdiff) for band in range(tuning.BANDS) for vdiff in CONTROLS]
    points.append((tuning.BANDS - 1, tuning.CLAMP_VDIFF))
    table = oscillator.frequencies(points, corner, corner["folder"])

    with open(corner["folder"] / "tuning.csv", "w") as out:
        out.write("band,vdiff_v,frequency_ghz\n")
        for (band, vdiff), frequency in sorted(table.items()):
            out.write(f"{band},{vdiff:.3f},{frequency / 1e9:.6f}\n")

    for name, value in tuning.band_figures(table).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
