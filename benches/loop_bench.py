# ----------------------------------------------------------------------
# loop_bench.py   Whole transistor loop from preset codes
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

from gendramclock import measure, ngspice, tuning

import oscillator

ROOT = Path(__file__).resolve().parent.parent

N_RATIO       = 32
NSEL          = (1, 0)          # nsel1, nsel0: divide by 8
PHASE_ERROR   = 0.5e-9          # ref leads fb at the start
RUN_TIME      = 1.2e-6
MAXSTEP       = 1 / (N_RATIO * tuning.FREF) / 50
REF_PERIOD    = 1 / tuning.FREF
REF_EDGE      = 200e-12         # 10-90 rise and fall of the reference source
DIV_RELEASE   = 15e-9           # TSPC reset released once the ring has settled
PROBE_TIME    = 60e-9
PROBE_REF     = 10e-9
LOCK_CYCLES   = 40
SPUR_CYCLES   = 20
FINAL_WINDOW  = 200e-9

DECK = """\
* gendramclock loop bench
* ----------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------
.include {header}
.include {netlist}
.include {root}/spice/vco.sp
.include {root}/spice/pll_analog.sp

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
vavdd   avdd   0  {vdd}
vdvdd   dvdd   0  {dvdd}
vload   dload  0  {dvdd}
vref    refsrc 0  pulse(0 {dvdd} {ref_delay:.6e} {edge:.3e} {edge:.3e} {ref_high:.6e} {ref_period:.6e})
rref    refsrc refclk 50
xpad    refclk 0 cparasitic c=200f
ven     en     0  {dvdd}
{codes}
vpfdrst pfd_rst 0 pwl(0 {dvdd} {pfd_release:.6e} {dvdd} {pfd_release_end:.6e} 0)
vdivrst div_rst 0 pwl(0 {dvdd} {div_release:.6e} {dvdd} {div_release_end:.6e} 0)

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
xpll avdd 0 dvdd 0 refclk en band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0
+    nsel1 nsel0 pre cal_lo cal_hi bypass pfd_rst div_rst
+    ck_i ck_q clk_mc ref fb vctrl_p vctrl_m pll_analog
{loads}
{kick}
.ic v(vctrl_p)={vctrl_p:.6f} v(vctrl_m)={vctrl_m:.6f}

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.option method=trap
.save v(ref) v(fb) v(xpll.vco_p) v(xpll.vco_m) v(vctrl_p) v(vctrl_m) i(vavdd) i(vdvdd)
.control
set num_threads=1
tran {maxstep:.4e} {stop:.6e} 0 {maxstep:.4e}
write {raw}
.endc
.end
"""

LOAD = """\
* {name}: {what}
xlp_{name} dload_{name} {net} dload sg13_lv_pmos w={wp} l=0.13u
xln_{name} dload_{name} {net} 0 sg13_lv_nmos w={wn} l=0.13u
xlw_{name} {net} 0 cparasitic c={cap}
"""


def code_sources(choice, dvdd):
    levels = {}
    for bit in range(5):
        levels[f"band{bit}"] = dvdd if choice["band"] >> bit & 1 else 0.0
        levels[f"icp{bit}"] = dvdd if choice["icp_code"] >> bit & 1 else 0.0
    levels["nsel1"] = dvdd * NSEL[0]
    levels["nsel0"] = dvdd * NSEL[1]
    for name in ("pre", "cal_lo", "cal_hi", "bypass"):
        levels[name] = 0.0
    return "\n".join(f"v{name:<7} {name:<7} 0  {level}" for name, level in sorted(levels.items()))


def output_loads():
    loads = [("cki", "ck_i", "phy clock input", "4u", "2u", "20f"),
             ("ckq", "ck_q", "phy clock input", "4u", "2u", "20f"),
             ("mc", "clk_mc", "memory controller clock input", "4u", "2u", "20f"),
             ("ref", "ref", "logic input", "1u", "0.5u", "10f"),
             ("fb", "fb", "logic input", "1u", "0.5u", "10f")]
    return "".join(LOAD.format(name=name, net=net, what=what, wp=wp, wn=wn, cap=cap)
                   for name, net, what, wp, wn, cap in loads)


def deck(corner, choice, ref_delay, pfd_release, stop, raw):
    return DECK.format(
        header=corner["header"], netlist=corner["netlist"], root=ROOT,
        vdd=corner["vdd"], dvdd=corner["dvdd"],
        ref_delay=ref_delay, edge=REF_EDGE / 0.8, ref_high=REF_PERIOD / 2 - REF_EDGE / 0.8,
        ref_period=REF_PERIOD,
        codes=code_sources(choice, corner["dvdd"]),
        pfd_release=pfd_release, pfd_release_end=pfd_release + 50e-12,
        div_release=DIV_RELEASE, div_release_end=DIV_RELEASE + 50e-12,
        loads=output_loads(), kick=oscillator.kick_lines(),
        vctrl_p=1.55 + choice["vdiff"] / 2, vctrl_m=1.55 - choice["vdiff"] / 2,
        maxstep=MAXSTEP, stop=stop, raw=raw)


def preset(corner):
    """Band, pump code and control that calibration gives at this corner."""
    seen = {}

    def probe(band, vdiff):
        if (band, vdiff) not in seen:
            folder = corner["folder"] / f"probe_b{band:02d}_v{vdiff:+.2f}"
            seen.update(oscillator.frequencies([(band, vdiff)], corner, folder))
        return seen[(band, vdiff)]

    return tuning.calibrate(probe, N_RATIO)


def start_timing(corner, choice):
    """Reference source delay and PFD release that give the starting phase error."""
    folder = corner["folder"]
    text = deck(corner, choice, PROBE_REF, PROBE_TIME, PROBE_TIME, "probe.raw")
    ngspice.run(text, folder / "start", "start")
    time, traces = measure.read_raw(folder / "start" / "probe.raw", ["v(ref)", "v(fb)"])
    half = corner["dvdd"] / 2
    receiver_delay = measure.rising_edges(time, traces["v(ref)"], half)[0] - (PROBE_REF + REF_EDGE / 0.8 / 2)
    fb_edges = measure.rising_edges(time, traces["v(fb)"], half)
    first_fb = fb_edges[fb_edges > DIV_RELEASE][0]
    ref_delay = first_fb - PHASE_ERROR - receiver_delay - REF_EDGE / 0.8 / 2
    return ref_delay, first_fb - 2e-9


def main():
    corner = ngspice.corner_from_environment()
    folder = corner["folder"]

    choice = preset(corner)
    print(f"preset: band {choice['band']}, pump code {choice['icp_code']}, "
          f"kvco {choice['kvco_rel'] * 100:.2f} %/V, control {choice['vdiff']:+.4f} V", file=sys.stderr)

    ref_delay, pfd_release = start_timing(corner, choice)
    stop = ref_delay + RUN_TIME
    ngspice.run(deck(corner, choice, ref_delay, pfd_release, stop, "loop.raw"), folder, "loop")

    names = ["v(ref)", "v(fb)", "v(xpll.vco_p)", "v(xpll.vco_m)", "v(vctrl_p)", "v(vctrl_m)",
             "i(vavdd)", "i(vdvdd)"]
    time, traces = measure.read_raw(folder / "loop.raw", names)
    half = corner["dvdd"] / 2

    edge_times, errors = measure.phase_errors(time, traces["v(ref)"], traces["v(fb)"], half)
    with open(folder / "lock.csv", "w") as out:
        out.write("time_us,phase_error_ps,vdiff_v\n")
        vdiff = traces["v(vctrl_p)"] - traces["v(vctrl_m)"]
        for when, error in zip(edge_times, errors):
            out.write(f"{when * 1e6:.5f},{error * 1e12:.3f},{np.interp(when, time, vdiff):.5f}\n")

    locked = measure.locked(time, traces["v(ref)"], traces["v(fb)"], half, LOCK_CYCLES)
    print(f"locked = {locked}")

    end = time[-1]
    try:
        static = measure.static_phase(time, traces["v(ref)"], traces["v(fb)"], half, end - FINAL_WINDOW, end)
        print(f"static_phase_ps = {static * 1e12:.2f}")
    except measure.MeasurementError as error:
        print(f"static phase not printed: {error}", file=sys.stderr)

    vco = traces["v(xpll.vco_p)"] - traces["v(xpll.vco_m)"]
    spur = measure.reference_spur(time, vco, tuning.FREF, SPUR_CYCLES)
    print(f"spur_dbc = {spur:.2f}")

    power = measure.average_power(time, [(corner["vdd"], traces["i(vavdd)"]),
                                         (corner["dvdd"], traces["i(vdvdd)"])], end - FINAL_WINDOW, end)
    print(f"power_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
