# ----------------------------------------------------------------------
# dividers.py   Divider chain check from the ring to fb
# ----------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

from gendramclock import division, headroom, measure, ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dividers.sp"

# rppd sheet resistance of each resistor corner, which sets the PTAT current
SHEET = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}

CML_LEVELS = (-0.15, 0.15)     # V differential that every period must reach
SETTLE     = 2e-9              # s, start-up left out of the Vce figures


# ----------------------------------------------------------------------
# Switching transistors, as collector, base and emitter
# ----------------------------------------------------------------------
def latch_devices(cell, own_p, own_m, other_p, other_m, track, hold, tail, clock_track, clock_hold, crossed):
    data_p, data_m = (other_m, other_p) if crossed else (other_p, other_m)
    return {
        "track": [(f"{cell}.{own_m}", f"{cell}.{data_m}", f"{cell}.{track}"),
                  (f"{cell}.{own_p}", f"{cell}.{data_p}", f"{cell}.{track}")],
        "hold":  [(f"{cell}.{own_m}", f"{cell}.{own_p}", f"{cell}.{hold}"),
                  (f"{cell}.{own_p}", f"{cell}.{own_m}", f"{cell}.{hold}")],
        "clock": [(f"{cell}.{track}", clock_track, f"{cell}.{tail}"),
                  (f"{cell}.{hold}", clock_hold, f"{cell}.{tail}")],
    }


def divider_devices():
    groups = {}
    cells = {
        "div2_quad": [("xquad", "lat_i_p", "lat_i_m", "lat_q_p", "lat_q_m", "mst_track", "mst_hold", "mst_tail",
                       "vco_p", "vco_m", False),
                      ("xquad", "lat_q_p", "lat_q_m", "lat_i_p", "lat_i_m", "slv_track", "slv_hold", "slv_tail",
                       "vco_m", "vco_p", True)],
        "div2":      [("xdiv", "lat_mst_p", "lat_mst_m", "lat_slv_p", "lat_slv_m", "mst_track", "mst_hold", "mst_tail",
                       "i_p", "i_m", False),
                      ("xdiv", "lat_slv_p", "lat_slv_m", "lat_mst_p", "lat_mst_m", "slv_track", "slv_hold", "slv_tail",
                       "i_m", "i_p", True)],
    }
    for name, latches in cells.items():
        for latch in latches:
            for kind, devices in latch_devices(*latch).items():
                groups.setdefault(f"{name} {kind}", []).extend(devices)
    return groups


DEVICES = divider_devices()


class BenchError(RuntimeError):
    pass


def ptat_current(corner):
    return 20e-6 * (corner["temp"] + 273.15) / 300.15 * SHEET["typ"] / SHEET[corner["res"]]


def corner_deck(corner, f_hz):
    text = DECK.read_text()
    include = re.compile(r"^\.lib cornerMOSlv.*?^\.include \.\./spice/half_div2\.sp$", re.MULTILINE | re.DOTALL)
    settings = re.compile(r"^\.param fclk=\S+\s+iptat=\S+$", re.MULTILINE)
    if not include.search(text) or not settings.search(text):
        raise BenchError(f"{DECK}: Include section or .param line of fclk not in the expected form")
    text = include.sub(f".include {corner['header']}\n.include {corner['netlist']}", text)
    return settings.sub(f".param fclk={f_hz:.6e}  iptat={ptat_current(corner):.4e}", text)


def run_chain(corner, folder, f_hz):
    """Run the chain deck at f_hz and return (time, traces)."""
    run_folder = Path(folder) / f"chain_{f_hz / 1e9:.3f}ghz"
    ngspice.run(corner_deck(corner, f_hz), run_folder, "dividers")
    names = ["v(vco_p)", "v(vco_m)", "v(i_p)", "v(i_m)", "v(q_p)", "v(q_m)", "v(d4_p)", "v(d4_m)",
             "v(ck_i)", "v(ck_q)", "v(clk_mc)", "v(fb6)", "v(fb7)", "v(fb8)"]
    names += sorted({f"v({node})" for devices in DEVICES.values() for device in devices for node in device})
    return measure.read_raw(run_folder / "dividers.raw", names)


def chain_results(t, traces, dvdd):
    """Pass or fail of each divider and converter, by name."""
    def diff(name):
        return traces[f"v({name}_p)"] - traces[f"v({name}_m)"]

    vco, i, q, d4 = diff("vco"), diff("i"), diff("q"), diff("d4")
    cmos = {"levels": (0.0, dvdd), "output_threshold": dvdd / 2}
    return {
        "div2_quad": (division.divides_by(t, vco, i, 2, 0.0, levels=CML_LEVELS)
                      and division.divides_by(t, vco, q, 2, 0.0, levels=CML_LEVELS)),
        "div2": division.divides_by(t, i, d4, 2, 0.0, levels=CML_LEVELS),
        "cml2cmos_i": division.divides_by(t, i, traces["v(ck_i)"], 1, 0.0, **cmos),
        "cml2cmos_q": division.divides_by(t, q, traces["v(ck_q)"], 1, 0.0, **cmos),
        "cml2cmos_vco4": division.divides_by(t, d4, traces["v(clk_mc)"], 1, 0.0, **cmos),
        "tspc_6": division.divides_by(t, d4, traces["v(fb6)"], 6, 0.0, **cmos),
        "tspc_7": division.divides_by(t, d4, traces["v(fb7)"], 7, 0.0, **cmos),
        "tspc_8": division.divides_by(t, d4, traces["v(fb8)"], 8, 0.0, **cmos),
    }


def least_vce(t, traces, temp_c, start=SETTLE):
    """Least Vce of each group of divider transistors while they conduct, after start-up."""
    after = t >= start
    def trace(node):
        return traces[f"v({node})"][after]
    return {group: min(headroom.least_vce(trace(collector), trace(base), trace(emitter), temp_c)
                       for collector, base, emitter in devices)
            for group, devices in DEVICES.items()}


def chain_check(corner, folder, f_hz):
    """Number of dividers and converters that fail to divide correctly with the ring at f_hz.

    corner is the dict of gendramclock.ngspice.corner_from_environment(). A
    failed simulation or an unreadable record raises.
    """
    t, traces = run_chain(corner, folder, f_hz)
    results = chain_results(t, traces, corner["dvdd"])
    return sum(not passed for passed in results.values())


def main(frequencies):
    corner = ngspice.corner_from_environment()
    for f_hz in frequencies:
        t, traces = run_chain(corner, corner["folder"], f_hz)
        results = chain_results(t, traces, corner["dvdd"])
        tag = f"{f_hz / 1e9:.2f}ghz".replace(".", "p")
        for name, passed in results.items():
            print(f"{tag} {name}: {'divides' if passed else 'fails'}", file=sys.stderr)
        for group, vce in least_vce(t, traces, corner["temp"]).items():
            print(f"vce_{group.replace(' ', '_')}_{tag} = {vce:.4f}")
        print(f"chain_failures_{tag} = {sum(not passed for passed in results.values())}")


if __name__ == "__main__":
    try:
        main([float(value) for value in sys.argv[1:]] or [3.2e9])
    except Exception as error:
        print(f"divider chain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
