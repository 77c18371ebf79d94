# ----------------------------------------------------------------------
# oscillator.py   Transistor oscillator frequency at given codes
# ----------------------------------------------------------------------
from pathlib import Path

from gendramclock import measure, ngspice

ROOT = Path(__file__).resolve().parent.parent

SETTLE   = 2.0e-9        # start-up before the count window
WINDOW   = 1.5e-9        # frequency window
MAXSTEP  = 4e-12

# rppd sheet resistance of each resistor corner, which sets the PTAT current
SHEET = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}
# KLU with a 1 Gohm shunt on every node (1 nA at 1 V, below junction
# leakage) finds the ring's operating point at the corners, where the sparse
# solver's gmin and source stepping fail. The sparse solver is tried second.
SOLVERS = (".option method=trap klu rshunt=1e9", ".option method=trap rshunt=1e9")

DECK = """\
* oscillator tuning point
* ----------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------
.include {header}
.include {netlist}
.include {root}/spice/vco.sp

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
vavdd  avdd    0  {vdd}
vdvdd  dvdd    0  {dvdd}
ven    en      0  {dvdd}
vbyp   bypass  0  0
vctp   vctrl_p 0  {vctrl_p:.6f}
vctm   vctrl_m 0  {vctrl_m:.6f}
{bands}

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
* The delta-Vbe sinks are copied by bench sources, VT ln(10) / R with the
* corner's rppd, because the operating point of bias_ptat with the ring does
* not converge at every band (doc/notes/bias-operating-point.md).
iref   ib_vco  0  {iptat:.4e}
iquad  ib_quad 0  {iptat:.4e}
xvco   avdd 0 vctrl_p vctrl_m band4 band3 band2 band1 band0 ib_vco vco_p vco_m bypass vco
xquad  avdd 0 vco_p vco_m ib_quad i_p i_m q_p q_m div2_quad
xw1    vco_p 0 cparasitic c=10f
xw2    vco_m 0 cparasitic c=10f
xw3    i_p   0 cparasitic c=10f
xw4    i_m   0 cparasitic c=10f
xw5    q_p   0 cparasitic c=10f
xw6    q_m   0 cparasitic c=10f

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
{solver}
.control
tran {maxstep:.3e} {stop:.3e} 0 {maxstep:.3e}
write point.raw v(vco_p) v(vco_m)
.endc
.end
"""


def ptat_current(corner):
    return 20e-6 * (corner["temp"] + 273.15) / 300.15 * SHEET["typ"] / SHEET[corner["res"]]


def band_sources(band, dvdd):
    return "\n".join(f"vb{bit}    band{bit}   0  {dvdd if band >> bit & 1 else 0.0}" for bit in range(5))


def frequencies(points, corner, folder):
    """Frequency in Hz of each (band, vdiff) point at the corner, one ngspice run a point."""
    result = {}
    for band, vdiff in points:
        point_folder = Path(folder) / f"b{band:02d}_v{vdiff:+.2f}"
        for attempt, solver in enumerate(SOLVERS):
            deck = DECK.format(header=corner["header"], netlist=corner["netlist"], root=ROOT,
                               vdd=corner["vdd"], dvdd=corner["dvdd"],
                               vctrl_p=1.55 + vdiff / 2, vctrl_m=1.55 - vdiff / 2,
                               bands=band_sources(band, corner["dvdd"]),
                               iptat=ptat_current(corner), solver=solver,
                               maxstep=MAXSTEP, stop=SETTLE + WINDOW)
            try:
                ngspice.run(deck, point_folder, "point")
                break
            except ngspice.SimulationError:
                if attempt == len(SOLVERS) - 1:
                    raise
        time, traces = measure.read_raw(point_folder / "point.raw", ["v(vco_p)", "v(vco_m)"])
        window = time >= SETTLE
        result[(band, vdiff)] = measure.frequency(time[window], traces["v(vco_p)"][window] - traces["v(vco_m)"][window])
    return result
