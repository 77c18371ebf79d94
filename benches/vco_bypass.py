# ----------------------------------------------------------------------
# vco_bypass.py   Bypass move, band settling and vco power
# ----------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
from spicelib import RawRead

from gendramclock import measure, ngspice, rawfile, tuning

import oscillator

ROOT  = Path(__file__).resolve().parent.parent
DECK  = ROOT / "benches" / "vco_bypass.sp"

# Steps and windows
STEP          = 5e-12        # fine step, as in the tuning bench
SETTLE_STEP   = 6.25e-12     # 50 steps a cycle at 3.2 GHz
HELD_STEP     = 20e-9        # largest step of the held run
START         = 3e-9         # ring start-up after the kick
COUNT_WINDOW  = 12e-9        # frequency and power window
FALL          = 10e-9        # bypass falls here in the held run
AFTER_FALL    = 10e-6
HELD_LIMIT    = 0.01         # V, largest output difference while held

# Band steps
SEARCH_STEP   = 32
STEP_UP_AT    = 5e-9
SEGMENT       = 100e-9
SETTLE_CYCLES = 4
FINAL_SPAN    = 20e-9
TOLERANCE     = 0.002


# ----------------------------------------------------------------------
# Deck runs
# ----------------------------------------------------------------------
def deck_text(corner, values, control, method="trap", extra=""):
    """Filled bypass deck with its control lines and integration method."""
    includes = dict(oscillator.corner_includes(corner), **{"vco.sp": ROOT / "spice" / "vco.sp"})
    text = oscillator.fill(DECK.read_text(), values, includes)
    text, count = oscillator.CONTROL_LINES.subn(control, text)
    if count != 1:
        raise ValueError("bypass deck has no single tran and write pair")
    if extra:
        text = text.replace(".end\n", f"{extra}\n.end\n")
    return text, method


def solved_run(deck, corner, folder, name):
    """Run a deck from its operating point with the tuning bench's solvers and seed."""
    text, method = deck
    return oscillator.solved_run(text, Path(folder), name, corner["temp"], method)


def base_values(corner, iref, band):
    return {"avdd_v": corner["vdd"], "dvdd_v": corner["dvdd"], "iref": iref, "common": 1.55,
            "band_a": band, "band_b": band, "tstep1": 1.0, "tstep2": 2.0, "trise": 50e-12,
            "byp_start": corner["dvdd"], "byp_end": corner["dvdd"], "tfall": 1.0,
            "kick": 100e-6}


def fine_control(stop, name, step=STEP):
    return f"tran {step:g} {stop:.6e} 0 {step:g}\nwrite {name}.raw v(vco_p) v(vco_m) i(vavdd_v)\n"


def last_nodes(path):
    """Node voltages at the last time point of a raw file's transient."""
    rawfile.check_layout(path)
    try:
        raw = RawRead(path, traces_to_read=None, dialect="ngspice", verbose=False)
    except Exception as error:
        raise ngspice.SimulationError(f"{path}: {error}") from error
    plot = raw.plots[0]
    traces = {}
    for name in plot.get_trace_names():
        match = oscillator.NODE_TRACE.fullmatch(name)
        if match and "#" not in match.group(1):
            traces[match.group(1)] = name
    plot.read_trace_data(list(traces.values()))
    values = {node: float(plot.get_wave(name)[-1]) for node, name in traces.items()}
    if "vco_p" not in values or not all(math.isfinite(value) for value in values.values()):
        raise ngspice.SimulationError(f"{path} holds no final state")
    return values


# ----------------------------------------------------------------------
# Ring frequency and power
# ----------------------------------------------------------------------
def count(path, corner):
    """Frequency in Hz and vco power in mW over the count window at the end of a fine run."""
    time, traces = measure.read_raw(path, ["v(vco_p)", "v(vco_m)", "i(vavdd_v)"])
    end = time[-1]
    frequency = tuning.window_frequency(time, traces["v(vco_p)"] - traces["v(vco_m)"], end - COUNT_WINDOW, end)
    power = measure.average_power(time, [(corner["vdd"], traces["i(vavdd_v)"])], COUNT_WINDOW)
    return frequency, power


def bypass_move(band, corner, folder, iref):
    """Frequency with bypass high against 10 us after bypass falls, and power with it low.

    The long run holds the ring at its balanced point (no kick, gear steps
    far longer than a period, which damp the ring's growth) while the
    filters settle after bypass falls. A fine run then starts the ring from
    that state. The frequency with bypass high comes from the same fine run
    started from the operating point, so both counts see one start-up.
    """
    folder = Path(folder)
    count_stop = START + COUNT_WINDOW

    values = base_values(corner, iref, band)
    high = solved_run(deck_text(corner, values, fine_control(count_stop, "high")), corner, folder / "high", "high")
    f_high, _ = count(high, corner)

    # A ring that starts in the held run would take picosecond steps for
    # 10 us, so the run stops as soon as the outputs part.
    held = dict(values, byp_end=0.0, tfall=FALL, kick=0.0)
    stop = FALL + AFTER_FALL
    control = (f"stop when v(held) > {HELD_LIMIT:g}\nstop when v(held) < {-HELD_LIMIT:g}\n"
               f"tran 1n {stop:.6e} 0 {HELD_STEP:g}\nwrite held.raw\n")
    path = solved_run(deck_text(corner, held, control, method="gear"), corner, folder / "held", "held")
    time, traces = measure.read_raw(path, ["v(vco_p)", "v(vco_m)"])
    swing = float(np.max(np.abs(traces["v(vco_p)"] - traces["v(vco_m)"])))
    if swing > HELD_LIMIT or time[-1] < stop * (1 - 1e-9):
        raise measure.MeasurementError(f"ring left its balanced point in the held run, {swing * 1e3:.1f} mV "
                                       f"at {time[-1] * 1e9:.1f} ns")

    state = last_nodes(path)
    initial = "\n".join(f".ic v({node})={value:.9g}" for node, value in sorted(state.items())
                        if not oscillator.DRIVEN.match(node) and not oscillator.THERMAL.search(node)
                        and node != "avdd_vco")
    low = dict(values, byp_start=0.0, byp_end=0.0)
    after = solved_run(deck_text(corner, low, fine_control(count_stop, "after"), extra=initial),
                       corner, folder / "after", "after")
    f_after, power = count(after, corner)
    return {"bypass_move_pct": tuning.drift_percent(f_high, f_after), "vco_power_mw": power,
            "f_bypass_ghz": f_high / 1e9, "f_after_ghz": f_after / 1e9, "held_points": time.size}


# ----------------------------------------------------------------------
# Band settling
# ----------------------------------------------------------------------
def band_settling(band, corner, folder, iref):
    """Settling after a search step away from the band and back, bypass high."""
    folder = Path(folder)
    other = band - SEARCH_STEP if band >= SEARCH_STEP else band + SEARCH_STEP
    step_back = STEP_UP_AT + SEGMENT
    stop = step_back + SEGMENT
    values = dict(base_values(corner, iref, band), band_b=other, tstep1=STEP_UP_AT, tstep2=step_back)
    path = solved_run(deck_text(corner, values, fine_control(stop, "steps", SETTLE_STEP)), corner, folder, "steps")
    time, traces = measure.read_raw(path, ["v(vco_p)", "v(vco_m)"])
    vdiff = traces["v(vco_p)"] - traces["v(vco_m)"]

    figures = {}
    with open(folder / "windows.csv", "w") as out:
        out.write("step,end_ns,frequency_ghz\n")
        for start, end, target in ((STEP_UP_AT, step_back, other), (step_back, stop, band)):
            ends, frequencies = tuning.cycle_frequencies(time, vdiff, start, end, SETTLE_CYCLES)
            for moment, frequency in zip(ends, frequencies):
                out.write(f"{target},{moment * 1e9:.4f},{frequency / 1e9:.6f}\n")
            sense = "up" if target > (band if target == other else other) else "down"
            figures[f"band_settle_{sense}_ns"] = 1e9 * tuning.settling_time(ends, frequencies, start,
                                                                          FINAL_SPAN, TOLERANCE)
    figures["band_settle_ns"] = max(figures["band_settle_up_ns"], figures["band_settle_down_ns"])
    figures["settle_from_band"] = band
    figures["settle_to_band"] = other
    return figures
