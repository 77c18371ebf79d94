# ----------------------------------------------------------------------
# loop_bench.py   Closed loop from preset codes, two runs
# ----------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

from gendramclock import measure, ngspice, tuning

import oscillator

ROOT = Path(__file__).resolve().parent.parent

N_RATIO       = 32
NSEL          = (1, 0)          # nsel1, nsel0: divide by 8
PHASE_ERROR   = 0.5e-9          # ref leads fb at the start
REF_PERIOD    = 1 / tuning.FREF
REF_EDGE      = 200e-12         # 10-90 rise and fall of the reference source
DIV_RELEASE   = 8e-9            # dividers released once the ring has settled
PROBE_TIME    = 18e-9
PROBE_REF     = 5e-9
SETTLE_TIME   = 1.2e-6          # settling run
CHECK_CYCLES  = 10              # transistor run
LOCK_CYCLES   = 40
SPUR_CYCLES   = 20
FINAL_WINDOW  = 200e-9
POWER_WINDOW  = 50e-9
VCO_STEP      = 1 / (N_RATIO * tuning.FREF) / 50
SETTLE_STEP   = 150e-12

# Bias core at 27 C, typical. Gmin and source stepping lose the delta-Vbe
# core unless its nodes are hinted, and a 1 Gohm shunt on every node (1 nA
# at 1 V, below junction leakage) keeps the weak start-up legs solvable.
BIAS_HINTS = {"vbn": 0.745, "vbp": 1.425, "vbn2": 0.915, "vbz": 1.4245, "nz": 0.916, "ca": 1.48, "su": 0.03}
SOLVER     = ".option method=trap rshunt=1e9"

SOURCES = """\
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
"""

TRANSISTOR_DECK = """\
* gendramclock loop, whole transistor deck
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
{sources}
* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
xpll avdd 0 dvdd 0 refclk en band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0
+    nsel1 nsel0 pre cal_lo cal_hi bypass pfd_rst div_rst
+    ck_i ck_q clk_mc ref fb vctrl_p vctrl_m pll_analog
{loads}
.ic v(vctrl_p)={vctrl_p:.6f} v(vctrl_m)={vctrl_m:.6f}

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
{solver}
{nodeset}
{control}
"""

TRANSIENT = """\
.save {save}
.control
tran {maxstep:.4e} {stop:.6e} 0 {maxstep:.4e}
write {raw}
.endc
.end"""

OPERATING_POINT = """\
.control
op
print all
.endc
.end"""

TRANSISTOR_SAVE = "v(ref) v(fb) v(xpll.vco_p) v(xpll.vco_m) v(vctrl_p) v(vctrl_m) i(vavdd) i(vdvdd)"
SETTLING_SAVE   = "v(ref) v(fb) v(phase) v(vctrl_p) v(vctrl_m)"

NODE_LINE = re.compile(r"^\s*(\S+) = ([-+0-9.eE]+)$")

SETTLING_DECK = """\
* gendramclock loop, settling run with fitted oscillator and dividers
* ----------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------
.include {header}
.include {netlist}
.include {root}/benches/behavioural/vco_behav.sp
.include {root}/benches/behavioural/divider_behav.sp

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
{sources}
* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
xbias   avdd 0 en ib_vco ib_quad ib_div ib_cki ib_ckq ib_mc ib_fb ib_bleed
+       iz_pump vcm_ref vcal_lo vcal_hi bias_ptat
xrx     dvdd 0 refclk ref refclk_rx
xpfd    dvdd 0 ref fb pfd_rst up upb dn dnb pfd
xpump   avdd 0 dvdd up upb dn dnb icp4 icp3 icp2 icp1 icp0 iz_pump outp outm bypass chargepump
xfilter avdd 0 outp outm pre cal_lo cal_hi vcm_ref vcal_lo vcal_hi ib_bleed vctrl_p vctrl_m loopfilter
xvco    avdd 0 vctrl_p vctrl_m band4 band3 band2 band1 band0 ib_vco vco_p vco_m bypass phase
+       vco_behav_phase f0={f0:.6e} step=0 k1={k1:.6f} k2={k2:.6f}
xdiv    dvdd 0 phase nsel1 nsel0 div_rst fb divider_behav td={td:.4e}
* sinks of the cells that are fitted models here
rl_quad avdd ib_quad 50k
rl_div  avdd ib_div  50k
rl_cki  avdd ib_cki  50k
rl_ckq  avdd ib_ckq  50k
rl_mc   avdd ib_mc   50k
rl_fb   avdd ib_fb   50k
* wire load between cells
xw_ref  ref     0 cparasitic c=10f
xw_fb   fb      0 cparasitic c=10f
xw_up   up      0 cparasitic c=10f
xw_upb  upb     0 cparasitic c=10f
xw_dn   dn      0 cparasitic c=10f
xw_dnb  dnb     0 cparasitic c=10f
xw_outp outp    0 cparasitic c=10f
xw_outm outm    0 cparasitic c=10f
xw_vcp  vctrl_p 0 cparasitic c=10f
xw_vcm  vctrl_m 0 cparasitic c=10f
{loads}
.ic v(vctrl_p)={vctrl_p:.6f} v(vctrl_m)={vctrl_m:.6f}

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
{solver}
{nodeset}
{control}
"""

LOAD = """\
* {name}: {what}
xlp_{name} out_{name} {net} dload dload sg13_lv_pmos w={wp} l=0.13u
xln_{name} out_{name} {net} 0 0 sg13_lv_nmos w={wn} l=0.13u
xlw_{name} {net} 0 cparasitic c={cap}
"""


class LoopError(RuntimeError):
    pass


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


def output_loads(nets):
    loads = {"ck_i": ("cki", "phy clock input", "4u", "2u", "20f"),
             "ck_q": ("ckq", "phy clock input", "4u", "2u", "20f"),
             "clk_mc": ("mc", "memory controller clock input", "4u", "2u", "20f"),
             "ref": ("ref", "logic input", "1u", "0.5u", "10f"),
             "fb": ("fb", "logic input", "1u", "0.5u", "10f")}
    return "".join(LOAD.format(net=net, name=loads[net][0], what=loads[net][1], wp=loads[net][2],
                               wn=loads[net][3], cap=loads[net][4]) for net in nets)


def nodeset_line(instance):
    return ".nodeset " + " ".join(f"v({instance}.{node})={value}" for node, value in BIAS_HINTS.items())


def operating_point(corner, choice):
    """Node voltages of the whole transistor deck, as a start for the settling run.

    The delta-Vbe core, the pump's dump followers and the filter's clamp
    reference each converge alone, but without the fitted oscillator's
    neighbours gmin and source stepping fail unless the solver starts from
    this solution.
    """
    folder = corner["folder"] / "operating_point"
    text = deck(TRANSISTOR_DECK, corner, choice, (PROBE_REF, PROBE_TIME), 0, "", control=OPERATING_POINT)
    log = ngspice.run(text, folder, "op")
    values = {}
    for line in log.split("No. of Data Rows")[-1].splitlines():
        match = NODE_LINE.match(line)
        if match and "#" not in match.group(1):
            values[match.group(1)] = float(match.group(2))
    if not any(name.startswith("xpll.xbias.") for name in values):
        raise LoopError(f"{folder}: operating point printed no bias nodes")
    return values


def nodeset_of(values):
    """The whole deck's operating point as a .nodeset for the settling deck."""
    lines = []
    for name, value in values.items():
        if name.startswith(("xpll.xbias.", "xpll.xrx.", "xpll.xpfd.", "xpll.xpump.", "xpll.xfilter.")):
            lines.append(f"+ v({name[5:]})={value:.6g}")
        elif name.startswith("xpll.") and name[5:] in SETTLING_NETS:
            lines.append(f"+ v({name[5:]})={value:.6g}")
    return ".nodeset\n" + "\n".join(lines)


SETTLING_NETS = ("up", "upb", "dn", "dnb", "outp", "outm", "vcm_ref", "vcal_lo", "vcal_hi",
                 "ib_bleed", "iz_pump")


def deck(template, corner, choice, timing, stop, raw, start=None, control=None, **extra):
    ref_delay, pfd_release = timing
    sources = SOURCES.format(
        vdd=corner["vdd"], dvdd=corner["dvdd"],
        ref_delay=ref_delay, edge=REF_EDGE / 0.8, ref_high=REF_PERIOD / 2 - REF_EDGE / 0.8,
        ref_period=REF_PERIOD, codes=code_sources(choice, corner["dvdd"]),
        pfd_release=pfd_release, pfd_release_end=pfd_release + 50e-12,
        div_release=DIV_RELEASE, div_release_end=DIV_RELEASE + 50e-12)
    transistor = template is TRANSISTOR_DECK
    nets = ("ck_i", "ck_q", "clk_mc", "ref", "fb") if transistor else ("ref", "fb")
    maxstep = VCO_STEP if transistor else SETTLE_STEP
    if start is None:
        nodeset = nodeset_line("xpll.xbias" if transistor else "xbias")
    else:
        nodeset = nodeset_of(start)
    if control is None:
        save = TRANSISTOR_SAVE if transistor else SETTLING_SAVE
        control = TRANSIENT.format(save=save, maxstep=maxstep, stop=stop, raw=raw)
    return template.format(
        header=corner["header"], netlist=corner["netlist"], root=ROOT, sources=sources,
        loads=output_loads(nets), solver=SOLVER, nodeset=nodeset, control=control,
        vctrl_p=1.55 + choice["vdiff"] / 2, vctrl_m=1.55 - choice["vdiff"] / 2,
        maxstep=maxstep, stop=stop, raw=raw, **extra)


# ----------------------------------------------------------------------
# Preset
# ----------------------------------------------------------------------
def preset(corner):
    """Band, pump code and control that calibration gives at this corner, and the tuning seen."""
    seen = {}

    def probe(band, vdiff):
        if (band, vdiff) not in seen:
            seen.update(oscillator.frequencies([(band, vdiff)], corner, corner["folder"] / "probe"))
        return seen[(band, vdiff)]

    choice = tuning.calibrate(probe, N_RATIO)
    band = choice["band"]
    points = [(-tuning.CAL_VDIFF, probe(band, -tuning.CAL_VDIFF)), (0.0, probe(band, 0.0)),
              (tuning.CAL_VDIFF, probe(band, tuning.CAL_VDIFF))]
    return choice, points


def fitted_law(points):
    """f0, k1 and k2 of the fitted oscillator at the chosen band."""
    vdiffs = np.array([p[0] for p in points])
    frequencies = np.array([p[1] for p in points])
    f0 = frequencies[vdiffs == 0.0][0]
    k2, k1, _ = np.polyfit(vdiffs, frequencies / f0 - 1, 2)
    return {"f0": f0, "k1": k1, "k2": k2}


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
def start_timing(template, corner, choice, folder, start, **extra):
    """Reference source delay and PFD release that give the starting phase error."""
    text = deck(template, corner, choice, (PROBE_REF, PROBE_TIME), PROBE_TIME, "start.raw", start, **extra)
    ngspice.run(text, folder, "start")
    time, traces = measure.read_raw(folder / "start.raw", ["v(ref)", "v(fb)"])
    half = corner["dvdd"] / 2
    receiver_delay = measure.rising_edges(time, traces["v(ref)"], half)[0] - (PROBE_REF + REF_EDGE / 0.8 / 2)
    fb_edges = measure.rising_edges(time, traces["v(fb)"], half)
    first_fb = fb_edges[fb_edges > DIV_RELEASE][0]
    ref_delay = first_fb - PHASE_ERROR - receiver_delay - REF_EDGE / 0.8 / 2
    return ref_delay, first_fb - 2e-9


def transistor_run(corner, choice):
    """Whole transistor loop for ten reference cycles from the preset."""
    folder = corner["folder"] / "transistor"
    timing = start_timing(TRANSISTOR_DECK, corner, choice, folder, None)
    stop = timing[0] + (CHECK_CYCLES + 0.5) * REF_PERIOD
    ngspice.run(deck(TRANSISTOR_DECK, corner, choice, timing, stop, "loop.raw"), folder, "loop")
    names = ["v(ref)", "v(fb)", "v(xpll.vco_p)", "v(xpll.vco_m)", "v(vctrl_p)", "v(vctrl_m)",
             "i(vavdd)", "i(vdvdd)"]
    time, traces = measure.read_raw(folder / "loop.raw", names)
    half = corner["dvdd"] / 2

    start = timing[0]
    ref_count = measure.rising_edges(time, traces["v(ref)"], half)
    fb_count = measure.rising_edges(time, traces["v(fb)"], half)
    ref_count = ref_count[ref_count >= start - REF_PERIOD / 2]
    fb_count = fb_count[fb_count >= start - REF_PERIOD / 2]

    edge_times, errors = measure.phase_errors(time, traces["v(ref)"], traces["v(fb)"], half)
    vdiff = traces["v(vctrl_p)"] - traces["v(vctrl_m)"]

    response = measure.control_response(time, vdiff, edge_times[0], REF_PERIOD)

    power = measure.average_power(time, [(corner["vdd"], traces["i(vavdd)"]),
                                         (corner["dvdd"], traces["i(vdvdd)"])], POWER_WINDOW)
    vco = traces["v(xpll.vco_p)"] - traces["v(xpll.vco_m)"]
    return {
        "ref_edges": len(ref_count),
        "fb_edges": len(fb_count),
        "first_error": errors[0],
        "last_error": errors[-1],
        "control_response": response,
        "power_mw": power,
        "vco_ghz": measure.frequency(time[time > stop - 3 * REF_PERIOD], vco[time > stop - 3 * REF_PERIOD]) / 1e9,
        "errors": list(zip(edge_times, errors)),
    }


def settling_run(corner, choice, start, law, delay):
    """Fitted oscillator and dividers around the transistor pump, filter and PFD, for 1.2 us."""
    folder = corner["folder"] / "settling"
    extra = dict(f0=law["f0"], k1=law["k1"], k2=law["k2"], td=delay)
    timing = start_timing(SETTLING_DECK, corner, choice, folder, start, **extra)
    stop = timing[0] + SETTLE_TIME
    ngspice.run(deck(SETTLING_DECK, corner, choice, timing, stop, "loop.raw", start, **extra), folder, "loop")
    time, traces = measure.read_raw(folder / "loop.raw", ["v(ref)", "v(fb)", "v(phase)", "v(vctrl_p)", "v(vctrl_m)"])
    return time, traces


def divider_delay(corner, choice):
    """Delay from a VCO rising edge to the fb edge it makes, less whole VCO periods."""
    folder = corner["folder"] / "transistor"
    time, traces = measure.read_raw(folder / "start.raw", ["v(fb)", "v(xpll.vco_p)", "v(xpll.vco_m)"])
    fb = measure.rising_edges(time, traces["v(fb)"], corner["dvdd"] / 2)
    vco = measure.rising_edges(time, traces["v(xpll.vco_p)"] - traces["v(xpll.vco_m)"], 0.0)
    fb_edge = fb[fb > DIV_RELEASE][-1]
    earlier = vco[vco < fb_edge]
    period = np.mean(np.diff(earlier[-10:]))
    return (fb_edge - earlier[-1]) % period


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------
def main():
    corner = ngspice.corner_from_environment()
    folder = corner["folder"]

    choice, points = preset(corner)
    law = fitted_law(points)
    print(f"preset: band {choice['band']}, pump code {choice['icp_code']}, "
          f"kvco {choice['kvco_rel'] * 100:.2f} %/V, control {choice['vdiff']:+.4f} V", file=sys.stderr)

    start = operating_point(corner, choice)
    check = transistor_run(corner, choice)
    delay = divider_delay(corner, choice)
    print(f"transistor run: {check['ref_edges']} ref and {check['fb_edges']} fb edges, phase error "
          f"{check['first_error'] * 1e12:+.1f} ps to {check['last_error'] * 1e12:+.1f} ps, control "
          f"response {check['control_response'] * 1e3:+.2f} mV, vco {check['vco_ghz']:.4f} GHz, divider delay "
          f"{delay * 1e12:.1f} ps", file=sys.stderr)
    counted = check["ref_edges"] == check["fb_edges"]
    corrected = (abs(check["last_error"]) < abs(check["first_error"])
                 and np.sign(check["control_response"]) == np.sign(check["first_error"]))

    time, traces = settling_run(corner, choice, start, law, delay)
    half = corner["dvdd"] / 2
    edge_times, errors = measure.phase_errors(time, traces["v(ref)"], traces["v(fb)"], half)
    vdiff = traces["v(vctrl_p)"] - traces["v(vctrl_m)"]
    with open(folder / "lock.csv", "w") as out:
        out.write("time_us,phase_error_ps,vdiff_v\n")
        for when, error in zip(edge_times, errors):
            out.write(f"{when * 1e6:.5f},{error * 1e12:.3f},{np.interp(when, time, vdiff):.5f}\n")
    with open(folder / "transistor.csv", "w") as out:
        out.write("time_us,phase_error_ps\n")
        for when, error in check["errors"]:
            out.write(f"{when * 1e6:.5f},{error * 1e12:.3f}\n")

    settled = measure.locked(time, traces["v(ref)"], traces["v(fb)"], half, LOCK_CYCLES)
    print(f"settling run locked {settled}; transistor run count {'right' if counted else 'wrong'}, "
          f"correction {'right' if corrected else 'wrong'}", file=sys.stderr)
    print(f"locked = {int(settled == 1 and counted and corrected)}")

    try:
        static = measure.static_phase_error(time, traces["v(ref)"], traces["v(fb)"], half, FINAL_WINDOW)
        print(f"static_phase_ps = {static * 1e12:.2f}")
    except measure.MeasurementError as error:
        print(f"static phase not printed: {error}", file=sys.stderr)

    grid, wave = measure.phase_waveform(time, traces["v(phase)"], tuning.FREF, SPUR_CYCLES)
    print(f"spur_dbc = {measure.reference_spur(grid, wave, tuning.FREF, SPUR_CYCLES):.2f}")
    print(f"power_mw = {check['power_mw']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
