# ----------------------------------------------------------------------
# vco_bench.py   Oscillator tuning over every band and control
# ----------------------------------------------------------------------
import sys

from gendramclock import ngspice, tuning

import dividers
import oscillator
import pump_filter
import quad_bench
import vco_bypass

CONTROLS      = (-tuning.RANGE_VDIFF, -tuning.CAL_VDIFF, 0.0, tuning.CAL_VDIFF, tuning.RANGE_VDIFF)
AVDD_NOMINAL  = 2.5
AVDD_SHARE    = 0.05
TEMP_LOW      = -40.0
TEMP_HIGH     = 105.0
DRIFT_TARGET  = 3.2e9


def other_temperature(temp):
    return TEMP_LOW if temp > (TEMP_LOW + TEMP_HIGH) / 2 else TEMP_HIGH


def other_supplies(vdd):
    """AVDD moved 5% the other way; both ways from the nominal supply."""
    low, high = AVDD_NOMINAL * (1 - AVDD_SHARE), AVDD_NOMINAL * (1 + AVDD_SHARE)
    if vdd > AVDD_NOMINAL + 1e-6:
        return (low,)
    if vdd < AVDD_NOMINAL - 1e-6:
        return (high,)
    return (low, high)


def moved_frequency(band, corner, folder, vdd=None, temperature=None):
    """Band at zero control with the supply or temperature moved, bias rerun to match."""
    iref = oscillator.vco_reference(corner, folder / "bias", vdd, temperature)
    run = oscillator.band_run(band, [0.0], corner, folder, iref, vdd=vdd, temperature=temperature)
    return run[0.0]


def coverage(corner):
    folder = corner["folder"]
    points = [(band, vdiff) for band in range(tuning.BANDS) for vdiff in CONTROLS]
    points.append((tuning.BANDS - 1, tuning.CLAMP_VDIFF))
    table = oscillator.frequencies(points, corner, folder)

    with open(folder / "tuning.csv", "w") as out:
        out.write("band,vdiff_v,frequency_ghz\n")
        for (band, vdiff), frequency in sorted(table.items()):
            out.write(f"{band},{vdiff:.3f},{frequency / 1e9:.6f}\n")
    return tuning.band_figures(table)


def search_band(probe, target):
    """(band, Hz) of the band whose frequency at zero control lies nearest the target.

    The answer is that of tuning.bisect_band wherever the frequency rises
    with the band code. Each guess is probed with its neighbour towards the
    target, and the next guess follows the slope of that pair, so a smooth
    law takes four to seven probes where bisection takes eight. A guess
    that fails to halve the bracket is followed by a plain bisection step.
    """
    known = {}

    def frequency(band):
        if band not in known:
            known[band] = probe(band)
        return known[band]

    low, high = 0, tuning.BANDS - 1
    if not frequency(low) < frequency(high):
        raise tuning.TuningError("frequency does not rise from the lowest band to the highest")
    if target <= known[low]:
        return low, known[low]
    if target >= known[high]:
        return high, known[high]

    pair, slope, bisect = None, None, False
    while high - low > 1:
        width = high - low
        if bisect or (pair is not None and slope <= 0):
            guess = (low + high) // 2
        elif pair is None:
            guess = low + round((target - known[low]) / (known[high] - known[low]) * width)
        else:
            guess = pair + round((target - known[pair]) / slope)
        guess = min(max(guess, low + 1), high - 1)

        if frequency(guess) <= target:
            low, neighbour = guess, guess + 1
        else:
            high, neighbour = guess, guess - 1
        if not bisect and low < neighbour < high:
            if frequency(neighbour) <= target:
                low = neighbour
            else:
                high = neighbour
            pair = min(guess, neighbour)
            slope = known[pair + 1] - known[pair]
        bisect = not bisect and 2 * (high - low) > width

    band = low if target - known[low] <= known[high] - target else high
    return band, known[band]


def drift_band(corner):
    """Band nearest 3.2 GHz at zero control and its frequency from the search's own run."""
    folder = corner["folder"]
    return search_band(lambda code: moved_frequency(code, corner, folder / f"search_b{code:02d}"), DRIFT_TARGET)


def temperature_drift(corner):
    """Band nearest 3.2 GHz at zero control, moved to the other end of the temperature range.

    The runs of the band share one control history, so their settling is alike.
    """
    folder = corner["folder"]
    band, centre = drift_band(corner)
    moved = moved_frequency(band, corner, folder / "drift_temperature",
                            temperature=other_temperature(corner["temp"]))
    return {"drift_band": band, "drift_pct": tuning.drift_percent(centre, moved)}


def supply_drift(corner):
    """Band nearest 3.2 GHz at zero control with AVDD moved 5% the other way."""
    folder = corner["folder"]
    band, centre = drift_band(corner)
    worst = max(tuning.drift_percent(centre, moved_frequency(band, corner, folder / f"drift_supply_{vdd:.3f}",
                                                             vdd=vdd))
                for vdd in other_supplies(corner["vdd"]))
    return {"drift_band": band, "supply_drift_pct": worst}


def divider_range(corner):
    """Dividers and converters at the top band with the control at the clamps that the filter holds."""
    folder = corner["folder"]
    clamped = pump_filter.clamps(corner, folder / "clamps")["clamped_vdiff_v"]
    top = tuning.BANDS - 1
    f_top = oscillator.frequencies([(top, clamped)], corner, folder / "top")[(top, clamped)]
    failures = dividers.chain_check(corner, folder / "chain", f_top)

    # the quad bench's own sweep, on the same extracted divider
    quad_fmax, bounded, _ = quad_bench.sweep(corner)
    if not bounded:
        print(f"quad sweep found no failure up to {quad_fmax / 1e9:.3f} GHz, a lower bound", file=sys.stderr)
    return {"clamped_vdiff_v": clamped, "fmax_all_ghz": f_top / 1e9, "divider_failures": failures,
            "quad_fmax_ghz": quad_fmax / 1e9, "quad_margin_ghz": (quad_fmax - f_top) / 1e9}


def bypass(corner):
    """Bypass move, band settling and vco power at the band nearest 3.2 GHz."""
    folder = corner["folder"]
    band, _ = drift_band(corner)
    iref = oscillator.ptat_current(corner)
    figures = {"drift_band": band}
    figures.update(vco_bypass.bypass_move(band, corner, folder / "bypass", iref))
    figures.update(vco_bypass.band_settling(band, corner, folder / "settle", iref))
    return figures


def main():
    corner = ngspice.corner_from_environment()
    if "--temperature" in sys.argv[1:]:
        figures = temperature_drift(corner)
    elif "--dividers" in sys.argv[1:]:
        figures = divider_range(corner)
    elif "--bypass" in sys.argv[1:]:
        figures = bypass(corner)
    elif "--supply" in sys.argv[1:]:
        figures = supply_drift(corner)
    else:
        figures = coverage(corner)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
