# ----------------------------------------------------------------------
# oscillator.py   Transistor oscillator frequency at given codes
# ----------------------------------------------------------------------
import os
from pathlib import Path

from gendramclock import measure, ngspice

ROOT = Path(__file__).resolve().parent.parent

SETTLE   = 6e-9          # start-up before the count window
WINDOW   = 4e-9          # frequency window
MAXSTEP  = 1e-12


DECK = """\
* oscillator tuning points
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
vctp   vctrl_p 0  1.55
vctm   vctrl_m 0  1.55
vb4    band4   0  0
vb3    band3   0  0
vb2    band2   0  0
vb1    band1   0  0
vb0    band0   0  0

* ----------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------
xbias  avdd 0 en ib_vco ib_quad ib5 ib4 ib3 ib2 ib1 ib0 iz vcm vcl vch bias_ptat
xvco   avdd 0 vctrl_p vctrl_m band4 band3 band2 band1 band0 ib_vco vco_p vco_m bypass vco
xquad  avdd 0 vco_p vco_m ib_quad i_p i_m q_p q_m div2_quad
xw1    vco_p 0 cparasitic c=10f
xw2    vco_m 0 cparasitic c=10f
xw3    i_p   0 cparasitic c=10f
xw4    i_m   0 cparasitic c=10f
xw5    q_p   0 cparasitic c=10f
xw6    q_m   0 cparasitic c=10f
* unused bias sinks, each into a consumer-like load
rl5    avdd ib5 50k
rl4    avdd ib4 50k
rl3    avdd ib3 50k
rl2    avdd ib2 50k
rl1    avdd ib1 50k
rl0    avdd ib0 50k
rlz    avdd iz  50k
{kick}
* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.option method=trap
.control
set num_threads=1
{points}
.endc
.end
"""


def point_lines(index, band, vdiff, dvdd):
    lines = [f"alter vctp dc={1.55 + vdiff / 2:.6f}", f"alter vctm dc={1.55 - vdiff / 2:.6f}"]
    for bit in range(5):
        level = dvdd if band >> bit & 1 else 0.0
        lines.append(f"alter vb{bit} dc={level}")
    lines += [
        f"tran {MAXSTEP:.3e} {SETTLE + WINDOW:.3e} 0 {MAXSTEP:.3e}",
        f"write point{index:03d}.raw v(vco_p) v(vco_m)",
        "destroy all",
    ]
    return lines


def kick_lines():
    """A 20 ps current pulse into one ring node breaks the balanced operating point."""
    node = os.environ.get("GENDRAMCLOCK_KICK_NODE", "xvco.ring1_p")
    return f"ikick 0 {node} pulse(0 200u 50p 10p 10p 20p 1)"


def frequencies(points, corner, folder, name="tuning"):
    """Frequency in Hz of each (band, vdiff) point at the corner."""
    lines = []
    for index, (band, vdiff) in enumerate(points):
        lines += point_lines(index, band, vdiff, corner["dvdd"])
    deck = DECK.format(header=corner["header"], netlist=corner["netlist"], root=ROOT,
                       vdd=corner["vdd"], dvdd=corner["dvdd"], kick=kick_lines(),
                       points="\n".join(lines))
    ngspice.run(deck, folder, name)
    result = {}
    for index, point in enumerate(points):
        time, traces = measure.read_raw(Path(folder) / f"point{index:03d}.raw", ["v(vco_p)", "v(vco_m)"])
        window = time >= SETTLE
        result[point] = measure.frequency(time[window], traces["v(vco_p)"][window] - traces["v(vco_m)"][window])
    return result
