# ----------------------------------------------------------------------
# pump_filter.py   PFD, pump and loop filter block benches
# ----------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

from gendramclock import measure, ngspice, pumpfilter

ROOT          = Path(__file__).resolve().parent

REF_PERIOD    = 10e-9
PAD_EDGE      = 250e-12     # 0-100 ramp of the pad source, 200 ps 10-90
WARM_CYCLES   = 2
OFFSETS       = (0.0, 5e-12, -5e-12, 10e-12, -10e-12, 20e-12, -20e-12, 50e-12, -50e-12,
                 100e-12, -100e-12, 200e-12, -200e-12, 400e-12, -400e-12, 700e-12, -700e-12,
                 1e-9, -1e-9)
CHARGE_BEFORE = 3e-9        # charge window opens this long before the ref pad edge
CLOCK_START   = 50e-9       # start parameter of pump_transfer.sp

CURRENT_START = 3e-6        # start and slot parameters of pump_current.sp
CURRENT_SLOT  = 150e-9
CURRENT_READ  = 2e-9        # read this long before the end of each slot

LEAK_LOW      = 1.30
LEAK_HIGH     = 1.80
HOLD_PUSHED   = (2.5e-6, 3.0e-6)  # windows of clamp.sp, after each step has settled
HOLD_PULLED   = (5.0e-6, 5.5e-6)
HOLD_CODE     = 31


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------
def fill(text, params=None, elements=None):
    """Deck text with .param values and whole element lines replaced.

    An element given as None is dropped with its continuation lines.
    """
    params = params or {}
    elements = elements or {}
    done = set()
    output = []
    skipping = False
    for line in text.splitlines():
        if skipping and line.startswith("+"):
            continue
        skipping = False
        match = re.match(r"^\.param\s+(\w+)\s*=", line)
        if match and match.group(1) in params:
            name = match.group(1)
            output.append(f".param {name} = {params[name]}")
            done.add(name)
            continue
        key = line.split()[0].lower() if line.split() else ""
        if key in elements:
            skipping = True
            if elements[key] is not None:
                output.append(elements[key])
            done.add(key)
            continue
        output.append(line)
    missing = (set(params) | {key for key, value in elements.items() if value is not None}) - done
    if missing:
        raise ngspice.SimulationError(f"deck has no line for {', '.join(sorted(missing))}")
    return "\n".join(output) + "\n"


def run_deck(corner, folder, name, params=None, elements=None):
    """Write the deck with the corner's models and the cells, and run it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.sp").write_text(f".include {corner['header']}\n")
    (folder / "cells.sp").write_text(f".include {corner['netlist']}\n")
    text = fill((ROOT / f"{name}.sp").read_text(), params, elements)
    try:
        return ngspice.run(text, folder, name)
    except ngspice.SimulationError as error:
        # An aborted transient is reported by ngspice as an empty netlist, so
        # its own cause is given ahead of that.
        log = folder / f"{name}.log"
        causes = [line.strip() for line in log.read_text(errors="replace").splitlines()
                  if "too small" in line or "singular" in line.lower()] if log.exists() else []
        if causes:
            raise ngspice.SimulationError(f"{folder / name}.sp: {causes[0]}") from error
        raise


def pwl_line(name, plus, minus, points):
    pairs = " ".join(f"{when:.6e} {level}" for when, level in points)
    return f"{name} {plus} {minus} pwl({pairs})"


def pad_points(rises, width):
    points = [(0.0, 0)]
    for rise in rises:
        points += [(rise, 0), (rise + PAD_EDGE, "{dvdd}"),
                   (rise + width, "{dvdd}"), (rise + width + PAD_EDGE, 0)]
    return points


def code_params(code):
    if not 0 <= code <= 31:
        raise ValueError(f"pump code {code} outside 0 to 31")
    return {"code": int(code)}


# ----------------------------------------------------------------------
# Pump current
# ----------------------------------------------------------------------
def pump_currents(corner, folder):
    """Pump current in amperes at codes 0 to 31, outputs held at 1.55 V."""
    folder = Path(folder) / "pump_current"
    run_deck(corner, folder, "pump_current", elements={".meas": None})
    time, traces = measure.read_raw(folder / "pump_current.raw", ["i(vop)", "i(vom)"])
    currents = []
    for code in range(32):
        up = CURRENT_START + (code + 1) * CURRENT_SLOT - CURRENT_READ
        dn = CURRENT_START + (65 - code) * CURRENT_SLOT - CURRENT_READ
        if dn > time[-1]:
            raise measure.MeasurementError(f"{folder}: record ends before code {code}")
        # source current is positive into the + terminal, which is the pump output
        values = [np.interp(when, time, traces[name]) for when in (up, dn) for name in ("i(vop)", "i(vom)")]
        currents.append(pumpfilter.pump_current(values[0], values[2], values[1], values[3]))
    return currents


# ----------------------------------------------------------------------
# PFD and pump transfer
# ----------------------------------------------------------------------
def pump_transfer(corner, folder, code):
    """Charge a reference cycle against the fb less ref offset at the PFD.

    slope_c_per_s is the chord from zero offset that strays furthest from
    2 Icp over 20 ps to 1 ns, and fit_c_per_s the straight-line fit there.
    output_capacitance_f holds the pump's own capacitance on outp and outm,
    which lies in parallel with the filter's C2.
    """
    params = code_params(code)
    folder = Path(folder) / f"pump_transfer_{code:02d}"
    offsets = (0.0,) * WARM_CYCLES + OFFSETS
    rises = [CLOCK_START + k * REF_PERIOD for k in range(len(offsets))]
    ref = pwl_line("vref_src", "ref_src", "0", pad_points(rises, REF_PERIOD / 2))
    fb = pwl_line("vfb_src", "fb_src", "0",
                  pad_points([rise + offset for rise, offset in zip(rises, offsets)], REF_PERIOD / 2))
    stop = rises[-1] + REF_PERIOD
    icp, reference = pump_current_at(corner, folder, code)
    params |= {"start": f"{CLOCK_START:.6e}", "iztc": f"{reference:.6e}",
               "ibleed": f"{bleed_current(corner):.4e}"}
    elements = {"vref_src": ref, "vfb_src": fb, ".meas": None, "tran": f"tran 0.1n {stop:.6e} 0 20p"}
    log = run_deck(corner, folder, "pump_transfer", params, elements)
    capacitance = [printed_value(log, name) for name in ("cap_p", "cap_m")]

    names = ["v(ref)", "v(fb)", "i(vsense_p)", "i(vsense_m)", "v(pump_p)", "v(pump_m)"]
    time, traces = measure.read_raw(folder / "pump_transfer.raw", names)
    # vsense carries the pump's output current from + to -, into the filter
    difference = traces["i(vsense_p)"] - traces["i(vsense_m)"]
    measured = rises[WARM_CYCLES:]
    delays = pumpfilter.edge_offsets(time, traces["v(ref)"], traces["v(fb)"], corner["dvdd"] / 2,
                                     [rise + 0.5e-9 for rise in measured], 2.5e-9)
    charges = []
    for rise in measured:
        start = rise - CHARGE_BEFORE
        stop = start + REF_PERIOD
        charges.append(pumpfilter.window_charge(time, difference, start, stop)
                       + pumpfilter.held_charge(time, [traces["v(pump_p)"], traces["v(pump_m)"]],
                                                capacitance, start, stop))
    chords, fit, _ = pumpfilter.transfer_fit(delays, charges)
    with open(folder / "transfer.csv", "w") as out:
        out.write("offset_ps,charge_fc\n")
        for delay, charge in zip(delays, charges):
            out.write(f"{delay * 1e12:.3f},{charge * 1e15:.4f}\n")
    return {"slope_c_per_s": pumpfilter.worst_chord(chords, 2 * icp), "ideal_c_per_s": 2 * icp, "fit_c_per_s": fit,
            "offset_s": pumpfilter.zero_charge_offset(delays, charges), "output_capacitance_f": capacitance}


def printed_value(log, name):
    """A value that the deck printed as `name = number`."""
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise measure.MeasurementError(f"{len(found)} printed values of {name}, expected one")
    return float(found[0])


def pump_current_at(corner, folder, code):
    """DC pump current at one code, and the bias cell's pump reference
    current, from the pump current deck held at that code.

    Up and dn are held in two runs, each from the supply ramp, because a
    swap of the two at a low held code can stop the transient (timestep too
    small at the sink switch node).
    """
    bits = {f"vicp{bit}": f"vicp{bit} icp{bit} 0 {{dvdd * {code >> bit & 1}}}" for bit in range(5)}
    slot = 40e-9
    stop = CURRENT_START + 32 * slot
    values, reference = {}, None
    for side, up in (("up", 1), ("dn", 0)):
        steering = {"vup": f"vup up 0 {{dvdd * {up}}}", "vupb": f"vupb upb 0 {{dvdd * {1 - up}}}",
                    "vdn": f"vdn dn 0 {{dvdd * {1 - up}}}", "vdnb": f"vdnb dnb 0 {{dvdd * {up}}}"}
        run_folder = Path(folder) / "current" / side
        run_deck(corner, run_folder, "pump_current", {"slot": f"{slot:.3e}"},
                 bits | steering | {".meas": None, "tran": f"tran 1n {stop:.6e} 0 1n"})
        time, traces = measure.read_raw(run_folder / "pump_current.raw", ["i(vop)", "i(vom)", "i(viztc)"])
        for name in ("i(vop)", "i(vom)"):
            values[side, name] = float(np.interp(stop - CURRENT_READ, time, traces[name]))
        if side == "up":
            reference = float(np.interp(stop - CURRENT_READ, time, traces["i(viztc)"]))
    if not 5e-6 < reference < 50e-6:
        raise measure.MeasurementError(f"{folder}: pump reference of {reference * 1e6:.2f} uA, the bias has not started")
    current = pumpfilter.pump_current(values["up", "i(vop)"], values["dn", "i(vop)"],
                                      values["up", "i(vom)"], values["dn", "i(vom)"])
    return current, reference


# ----------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------
def filter_values(corner, folder, half=False):
    """Rz, C1 and C2 of each side, fitted to its differential impedance, with
    the half-mode segment shorted or, with half, in series."""
    folder = Path(folder) / ("loopfilter_ac_half" if half else "loopfilter_ac")
    run_deck(corner, folder, "loopfilter_ac", {"half": int(half)})
    result = {}
    for side in ("p", "m"):
        data = pumpfilter.read_table(folder / f"impedance_{side}.txt", 3)
        result[side] = pumpfilter.fit_filter(data[:, 0], data[:, 1] + 1j * data[:, 2])
    return result


# ----------------------------------------------------------------------
# Clamps
# ----------------------------------------------------------------------
def clamps(corner, folder):
    """Clamp hold with the pump at full current pushing and then pulling,
    the control difference it leaves, and the largest leak of one node's
    clamps over 1.30 to 1.80 V."""
    folder = Path(folder) / "clamp"
    current, reference = pump_current_at(corner, folder, HOLD_CODE)
    params = code_params(HOLD_CODE) | {"iztc": f"{reference:.6e}", "ibleed": f"{bleed_current(corner):.4e}"}
    run_deck(corner, folder, "clamp", params, {".meas": None})
    names = ["v(outp)", "v(outm)", "v(vctrl_p)", "v(vctrl_m)"]
    time, traces = measure.read_raw(folder / "clamp.raw", names)
    pushed = (time >= HOLD_PUSHED[0]) & (time <= HOLD_PUSHED[1])
    pulled = (time >= HOLD_PULLED[0]) & (time <= HOLD_PULLED[1])
    if np.count_nonzero(pushed) < 2 or np.count_nonzero(pulled) < 2:
        raise measure.MeasurementError(f"{folder}: hold windows lie outside the record")
    high = np.concatenate((traces["v(outp)"][pushed], traces["v(outm)"][pulled]))
    low = np.concatenate((traces["v(outm)"][pushed], traces["v(outp)"][pulled]))
    hold_min, hold_max = pumpfilter.hold_range(low, high)
    vdiff = traces["v(vctrl_p)"] - traces["v(vctrl_m)"]
    clamped = max(np.abs(vdiff[pushed]).max(), np.abs(vdiff[pulled]).max())

    # vprobe's current is positive into its + terminal, so a clamp that
    # sinks from the node reads negative. The probe carries the node's
    # half-mode switch too, swept closed and then open.
    leaks = {}
    for state in ("integer", "half"):
        leak = pumpfilter.read_table(folder / f"leak_{state}.txt", 2)
        leaks[state] = pumpfilter.largest_leak(leak[:, 0], leak[:, 1], LEAK_LOW, LEAK_HIGH)
    return {"hold_min_v": hold_min, "hold_max_v": hold_max, "leak_max_na": max(leaks.values()) * 1e9,
            "leak_na": {state: value * 1e9 for state, value in leaks.items()},
            "clamped_vdiff_v": float(clamped), "pump_current_a": current}


def bleed_current(corner):
    """The bias cell's PTAT bleed sink at the corner's temperature."""
    return 20e-6 * (corner["temp"] + 273.15) / 300.15


# ----------------------------------------------------------------------
# Filter switches
# ----------------------------------------------------------------------
def half_segment(corner, folder):
    """Worst on-resistance of the half-mode switches over the control range,
    in percent of Rz, and the filter's Rz in half mode."""
    folder = Path(folder)
    run_deck(corner, folder / "rz_switch", "rz_switch")
    shares = []
    for side in ("p", "m"):
        sweep = pumpfilter.read_table(folder / "rz_switch" / f"segment_{side}.txt", 4)
        if not np.array_equal(sweep[:, 0], sweep[:, 2]):
            raise measure.MeasurementError(f"segment_{side}.txt: the two sweeps differ in node voltage")
        shares.append(pumpfilter.switch_share(sweep[:, 0], sweep[:, 1], sweep[:, 3], LEAK_LOW, LEAK_HIGH))
    values = filter_values(corner, folder, half=True)
    rz_half = sum(values[side]["rz_ohm"] for side in ("p", "m")) / 2
    return {"switch_pct": max(shares), "rz_half_ohm": rz_half}


def switch_release(corner, folder):
    """Time in ns from a falling shifter input to its switch gates crossing
    mid-supply, the later of the two."""
    folder = Path(folder) / "filter_switch"
    run_deck(corner, folder, "filter_switch")
    time, traces = measure.read_raw(folder / "filter_switch.raw", ["v(ctl)", "v(on)", "v(onb)"])
    gates = [(traces["v(on)"], corner["vdd"] / 2, "fall"), (traces["v(onb)"], corner["vdd"] / 2, "rise")]
    asserted = measure.rising_edges(time, traces["v(ctl)"], corner["dvdd"] / 2)[0]
    return 1e9 * pumpfilter.release_time(time, traces["v(ctl)"], corner["dvdd"] / 2, gates, asserted)


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------
def main():
    corner = ngspice.corner_from_environment()
    folder = corner["folder"]

    currents = pump_currents(corner, folder)
    print("pump currents (uA): " + " ".join(f"{value * 1e6:.1f}" for value in currents), file=sys.stderr)

    errors = []
    offsets = []
    for code in (0, 21, 31):
        transfer = pump_transfer(corner, folder, code)
        error = pumpfilter.slope_error_pct(transfer["slope_c_per_s"], transfer["ideal_c_per_s"])
        print(f"code {code}: slope {transfer['slope_c_per_s'] * 1e3:.4f} fC/ps against "
              f"{transfer['ideal_c_per_s'] * 1e3:.4f}, offset {transfer['offset_s'] * 1e12:+.2f} ps",
              file=sys.stderr)
        errors.append(error)
        offsets.append(transfer["offset_s"])
    print(f"pump_slope_err_pct = {max(errors):.3f}")
    print(f"pump_offset_ps = {max(offsets, key=abs) * 1e12:.3f}")

    values = filter_values(corner, folder)
    for side, fit in values.items():
        print(f"filter {side}: Rz {fit['rz_ohm']:.1f} ohm, C1 {fit['c1_f'] * 1e12:.2f} pF, "
              f"C2 {fit['c2_f'] * 1e12:.3f} pF", file=sys.stderr)

    clamp = clamps(corner, folder)
    print(f"clamp run: pump at code {HOLD_CODE} gives {clamp['pump_current_a'] * 1e6:.1f} uA at 1.55 V", file=sys.stderr)
    print(f"clamp_hold_min_v = {clamp['hold_min_v']:.4f}")
    print(f"clamp_hold_max_v = {clamp['hold_max_v']:.4f}")
    print(f"clamp_leak_na = {clamp['leak_max_na']:.3f}")
    print(f"clamped_vdiff_v = {clamp['clamped_vdiff_v']:.4f}")
    print("clamp leak by state of half (nA): "
          + ", ".join(f"{state} {value:.3f}" for state, value in clamp["leak_na"].items()), file=sys.stderr)

    segment = half_segment(corner, folder)
    print(f"rz_switch_pct = {segment['switch_pct']:.4f}")
    print(f"rz_half_kohm = {segment['rz_half_ohm'] / 1e3:.4f}")

    print(f"switch_release_ns = {switch_release(corner, folder):.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"pump and filter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
