# ----------------------------------------------------------------------
# div2_quad.py   Layout of the quadrature divider div2_quad
# ----------------------------------------------------------------------
import os
import sys
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KLAYOUT_TECH = PDK / "libs.tech" / "klayout"
os.environ.setdefault("KLAYOUT_PATH", str(KLAYOUT_TECH))
sys.path[:0] = [str(KLAYOUT_TECH / "python"), str(KLAYOUT_TECH / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUTPUT = Path(__file__).resolve().parent.parent / "build" / "layout" / "div2_quad.gds"

# ----------------------------------------------------------------------
# Layers and rules (um)
# ----------------------------------------------------------------------
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
METAL2   = (10, 0)
METAL3   = (30, 0)
METAL4   = (50, 0)
METAL5   = (67, 0)
VIA1     = (19, 0)
VIA2     = (29, 0)
VIA3     = (49, 0)
VIA4     = (66, 0)
NWELL    = (31, 0)
THICKOX  = (44, 0)
METALS   = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
VIAS     = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}
PIN      = 2
TEXT     = 25

# Metal2 and Metal4 run along x, Metal3 and Metal5 along y.
VIA      = 0.19     # every cut from Via1 to Via4
WIRE     = 0.30     # Metal2 to Metal5 width, leaves 0.055 around a cut
END      = 0.20     # wire past the centre of its end cut
CONT_CUT = 0.16

# ----------------------------------------------------------------------
# Placement grid
# ----------------------------------------------------------------------
# npn13G2 cells abut ring on ring: 5.8 um across and 6.21 um down.
PITCH_X  = 5.8
PITCH_Y  = 6.21
ROW_1    = 0.0
ROW_2    = ROW_1 - PITCH_Y
LANE_A   = -10.8
ROW_3    = -15.6
ROW_4    = ROW_3 - PITCH_Y
LANE_B   = -26.2
LOAD_Y   = 4.75     # bottom of the load resistor bodies
PMOS_X   = (-20.9, -13.8)
PMOS_Y   = -19.0

# Terminal offsets in an npn13G2; Q-side devices take them mirrored.
COLLECTOR = (-1.6, 1.145)
EMITTER   = (1.6, 0.0)
BASE      = (0.0, -1.14)

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("div2_quad")
terminals = {}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(
        db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(name, level, x, y):
    number = METALS[level][0]
    top.shapes(layout.layer(number, TEXT)).insert(db.DText(name, snap(x), snap(y)))
    square((number, PIN), x, y, 0.2)


# ----------------------------------------------------------------------
# Wires and vias
# ----------------------------------------------------------------------
def via(level, x, y):
    """Cut between metal level and level + 1, with a 0.3 x 0.5 landing on both along their wires."""
    square(VIAS[level], x, y, VIA)
    for metal in (level, level + 1):
        if metal in (2, 4):
            box(METALS[metal], x - 0.25, y - WIRE / 2, x + 0.25, y + WIRE / 2)
        elif metal in (3, 5):
            box(METALS[metal], x - WIRE / 2, y - 0.25, x + WIRE / 2, y + 0.25)


def stack(x, y, low, high):
    for level in range(low, high):
        via(level, x, y)


def vertical(level, x, y0, y1):
    low, high = min(y0, y1) - END, max(y0, y1) + END
    if high - low < 0.5:
        low, high = (low + high) / 2 - 0.25, (low + high) / 2 + 0.25
    box(METALS[level], x - WIRE / 2, low, x + WIRE / 2, high)


def horizontal(level, y, x0, x1):
    low, high = min(x0, x1) - END, max(x0, x1) + END
    if high - low < 0.5:
        low, high = (low + high) / 2 - 0.25, (low + high) / 2 + 0.25
    box(METALS[level], low, y - WIRE / 2, high, y + WIRE / 2)


def connect(track, *names):
    """Metal3 drops from each terminal to one Metal4 track at height track."""
    points = [terminals[name] for name in names]
    for x, y in points:
        vertical(3, x, y, track)
        via(3, x, track)
    horizontal(4, track, min(x for x, _ in points), max(x for x, _ in points))


def link(x, *tracks):
    """Metal5 down the given Metal4 tracks at x."""
    vertical(5, x, min(tracks), max(tracks))
    for track in tracks:
        via(4, x, track)


def terminal(name, x, y):
    """Via1 and Via2 on the device's Metal1 at (x, y); wiring starts on Metal3 there."""
    stack(x, y, 1, 3)
    terminals[name] = (x, y)


# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------
kit = db.Layout()
kit.read(str(PDK / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"))
npn_cell = layout.create_cell("npn13G2")
npn_cell.copy_tree(kit.cell("npn13G2"))


def npn(name, column, row_y, mirrored=False):
    """The kit's npn13G2 with a contacted substrate ring on avss and its three terminals."""
    cx, cy = column * PITCH_X, row_y
    top.insert(db.DCellInstArray(npn_cell.cell_index(), db.DTrans(cx, cy)))

    # substrate ring
    for x0, y0, x1, y1 in ((-3.15, -3.13, -2.65, 3.58), (2.65, -3.13, 3.15, 3.58),
                           (-3.15, -3.13, 3.15, -2.63), (-3.15, 3.08, 3.15, 3.58)):
        box(METAL1, cx + x0, cy + y0, cx + x1, cy + y1)
    for step in range(11):
        offset = -2.5 + 0.5 * step
        for x, y in ((cx - 2.9, cy + offset), (cx + 2.9, cy + offset), (cx + offset, cy - 2.88), (cx + offset, cy + 3.33)):
            square(CONT, x, y, CONT_CUT)

    # Collector and emitter jog sideways on Metal2, so that each terminal has its own Metal3 column.
    # The cell's own Metal2 covers the emitter, so the emitter jog needs no Via1. The collector
    # jog and the base pad keep 0.24 and 0.21 um from that Metal2 (M2.e, M2.b).
    sign = -1 if mirrored else 1
    x = cx + sign * COLLECTOR[0]
    y = cy + COLLECTOR[1]
    square(VIA1, cx, y, VIA)
    box(METAL2, min(cx, x) - 0.15, cy + 1.01, max(cx, x) + 0.15, cy + 1.29)
    square(VIA2, x, y, VIA)
    terminals[f"{name}.c"] = (x, y)

    x = cx + sign * EMITTER[0]
    box(METAL2, cx, cy - WIRE / 2, x + sign * 0.15, cy + WIRE / 2)
    square(VIA2, x, cy, VIA)
    terminals[f"{name}.e"] = (x, cy)

    x, y = cx + BASE[0], cy + BASE[1]
    square(VIA1, x, y, VIA)
    box(METAL2, x - 0.25, cy - 1.285, x + 0.25, cy - 0.995)
    square(VIA2, x, y, VIA)
    terminals[f"{name}.b"] = (x, y)


def rppd(name, length, x, y, direction):
    """A straight rppd of w = 1 um, head a at (x, y) and its body going left, right or up."""
    cell = layout.create_cell("rppd", "SG13_dev", {"w": "1u", "l": f"{length:g}u", "b": "0"})
    span = length + 0.56
    if direction == "up":
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - 0.5, y + 0.28)))
        far = (x, y + span)
    else:
        right = x if direction == "left" else x + span
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(right - 0.28, y - 0.5))))
        far = (x - span if direction == "left" else x + span, y)
    terminal(f"{name}.a", x, y)
    terminal(f"{name}.b", *far)
    return far[0]


def avss_strap(x, y0, y1):
    """Metal1 from a resistor head to an npn ring."""
    box(METAL1, x - 0.15, y0, x + 0.15, y1)


# ----------------------------------------------------------------------
# Latches, followers and sinks
# ----------------------------------------------------------------------
# I on the left, Q mirrored on the right, with the axis at x = 0.
for name, column in (("fol_im2", -8), ("fol_im1", -7), ("fol_ip2", -6), ("fol_ip1", -5),
                     ("mst_hm", -4), ("mst_hp", -3), ("mst_tm", -2), ("mst_tp", -1)):
    npn(name, column, ROW_1)
for name, column in (("slv_tm", 1), ("slv_tp", 2), ("slv_hp", 3), ("slv_hm", 4), ("fol_qp1", 5), ("fol_qp2", 6),
                     ("fol_qm1", 7), ("fol_qm2", 8)):
    npn(name, column, ROW_1, mirrored=True)
for name, column in (("sink_im", -6), ("sink_ip", -5), ("mst_cm2", -4), ("mst_cm1", -3), ("mst_cp1", -2)):
    npn(name, column, ROW_2)
npn("ref", 0, ROW_2)
for name, column in (("slv_cp1", 2), ("slv_cm1", 3), ("slv_cm2", 4), ("sink_qp", 5), ("sink_qm", 6)):
    npn(name, column, ROW_2, mirrored=True)

# The clock devices beside ref face away from it, so that their emitters keep
# clear of the ref_emit track.
npn("mst_cp2", -1, ROW_2, mirrored=True)
npn("slv_cp2", 1, ROW_2)

# ----------------------------------------------------------------------
# Dummy load on Q
# ----------------------------------------------------------------------
for name, column in (("dum_at1", 1), ("dum_at2", 2), ("dum_ah1", 3), ("dum_ah2", 4), ("dum_bt1", 5), ("dum_bt2", 6)):
    npn(name, column, ROW_3, mirrored=True)
for name, column in (("dum_ap", 1), ("dum_am", 2), ("dum_bh1", 3), ("dum_bh2", 4), ("dum_bp", 5), ("dum_bm", 6)):
    npn(name, column, ROW_4, mirrored=True)

# ----------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------
# loads above the hold pairs
for name, x in (("r_mst_m", -22.4), ("r_mst_p", -16.6), ("r_slv_p", 16.6), ("r_slv_m", 22.4)):
    rppd(name, 2.38, x, LOAD_Y - 0.28, "up")

# tails and sinks, avss heads strapped to row 2 and on Q to row 3 as well
for name, length, x in (("r_mst_tail", 7.3, -12.6), ("r_sink_ip", 3.62, -27.4), ("r_sink_im", 3.62, -33.2)):
    avss_strap(rppd(name, length, x, LANE_A, "left"), LANE_A, ROW_2 - 2.88)
for name, length, x in (("r_slv_tail", 7.3, 12.6), ("r_sink_qp", 3.62, 27.4), ("r_sink_qm", 3.62, 33.2)):
    avss_strap(rppd(name, length, x, LANE_A, "right"), ROW_3 + 3.33, ROW_2 - 2.88)

# reference and dummy tails
rppd("r_ref", 23.3, -4.0, LANE_B, "left")
for name, x, direction in (("r_dum_a", 4.2, "right"), ("r_dum_b", 33.2, "left")):
    avss_strap(rppd(name, 11.8, x, LANE_B, direction), LANE_B, ROW_4 - 2.88)

# ----------------------------------------------------------------------
# Follower bias mirror
# ----------------------------------------------------------------------
# It takes the place on I that the dummy takes on Q.
diode = layout.create_cell("pmosHV", "SG13_dev", {"w": "8u", "l": "2u", "ng": "2"})
mirror = layout.create_cell("pmosHV", "SG13_dev", {"w": "16u", "l": "2u", "ng": "4"})
for cell, x in ((diode, PMOS_X[0]), (mirror, PMOS_X[1])):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, PMOS_Y)))

# Source/drain strips sit every 2.38 um; the outer ones are sources.
diode_strips = [PMOS_X[0] + 0.15 + 2.38 * n for n in range(3)]
mirror_strips = [PMOS_X[1] + 0.15 + 2.38 * n for n in range(5)]
sources = diode_strips[0::2] + mirror_strips[0::2]
for x in sources:
    box(METAL1, x - 0.15, PMOS_Y + 0.1, x + 0.15, PMOS_Y + 0.6)
    square(VIA1, x, PMOS_Y + 0.35, VIA)
box(METAL2, sources[0] - 0.25, PMOS_Y + 0.2, sources[-1] + 0.25, PMOS_Y + 0.5)
for x in mirror_strips[1::2]:
    box(METAL1, x - 0.15, PMOS_Y + 3.4, x + 0.15, PMOS_Y + 3.9)
    square(VIA1, x, PMOS_Y + 3.65, VIA)
box(METAL2, mirror_strips[1] - 0.25, PMOS_Y + 3.5, mirror_strips[3] + 0.25, PMOS_Y + 3.8)
square(VIA2, mirror_strips[3], PMOS_Y + 3.65, VIA)
terminals["m_mirror.d"] = (mirror_strips[3], PMOS_Y + 3.65)

# gates joined by a contacted poly bar per device and one Metal1 bar, which the diode's drain meets
for strips in (diode_strips, mirror_strips):
    box(GATPOLY, strips[0] + 0.19, PMOS_Y + 4.18, strips[-1] - 0.19, PMOS_Y + 4.76)
    for x in strips[:-1]:
        square(CONT, x + 1.19, PMOS_Y + 4.47, CONT_CUT)
box(METAL1, diode_strips[0] + 1.0, PMOS_Y + 4.32, mirror_strips[-1] - 1.0, PMOS_Y + 4.62)
box(METAL1, diode_strips[1] - 0.08, PMOS_Y + 4.0, diode_strips[1] + 0.08, PMOS_Y + 4.4)

# n-well tie on avdd
tap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(PMOS_X[0] - 2.0, PMOS_Y + 1.5)))
box(METAL1, PMOS_X[0] - 1.1, PMOS_Y + 1.7, diode_strips[0] + 0.08, PMOS_Y + 2.3)
box(NWELL, PMOS_X[0] - 2.7, PMOS_Y - 0.9, mirror_strips[-1] + 0.85, PMOS_Y + 5.2)
box(THICKOX, PMOS_X[0] - 0.62, PMOS_Y - 0.62, mirror_strips[-1] + 0.77, PMOS_Y + 5.0)

# ----------------------------------------------------------------------
# Row 1: latch outputs, track and hold nodes
# ----------------------------------------------------------------------
connect(1.6, "r_mst_p.a", "mst_tm.c", "mst_hp.b", "mst_hm.c", "fol_ip1.b", "fol_ip2.b", "slv_tp.b") # lat_i_p
connect(2.8, "r_slv_m.a", "slv_tp.c", "slv_hp.c", "slv_hm.b", "fol_qm1.b", "fol_qm2.b", "mst_tp.b") # lat_q_m
connect(4.0, "r_mst_m.a", "mst_tp.c", "mst_hp.c", "mst_hm.b", "fol_im1.b", "fol_im2.b", "slv_tm.b") # lat_i_m
connect(5.2, "r_slv_p.a", "slv_tm.c", "slv_hm.c", "slv_hp.b", "fol_qp1.b", "fol_qp2.b", "mst_tm.b") # lat_q_p

connect(-1.6, "mst_tp.e", "mst_tm.e", "mst_cp1.c", "mst_cp2.c")                                      # mst_track
connect(-1.6, "mst_hp.e", "mst_hm.e", "mst_cm1.c", "mst_cm2.c")                                      # mst_hold
connect(-1.6, "slv_tp.e", "slv_tm.e", "slv_cp1.c", "slv_cp2.c")                                      # slv_track
connect(-1.6, "slv_hp.e", "slv_hm.e", "slv_cm1.c", "slv_cm2.c")                                      # slv_hold
connect(-2.2, "fol_ip1.e", "fol_ip2.e", "sink_ip.c")                                                 # i_p
connect(-2.2, "fol_im1.e", "fol_im2.e", "sink_im.c")                                                 # i_m
connect(-2.2, "fol_qp1.e", "fol_qp2.e", "sink_qp.c")                                                 # q_p
connect(-2.2, "fol_qm1.e", "fol_qm2.e", "sink_qm.c")                                                 # q_m

# ----------------------------------------------------------------------
# Row 2: clocks, bias and tails
# ----------------------------------------------------------------------
connect(-8.2, "mst_cp1.b", "mst_cp2.b", "slv_cm1.b", "slv_cm2.b")                                    # clk_p
connect(-8.8, "mst_cm1.b", "mst_cm2.b", "slv_cp1.b", "slv_cp2.b")                                    # clk_m
connect(-7.3, "sink_im.b", "sink_ip.b", "ref.c", "ref.b", "sink_qp.b", "sink_qm.b", "m_mirror.d")  # bias_ref
connect(-9.7, "mst_cp1.e", "mst_cp2.e", "mst_cm1.e", "mst_cm2.e", "r_mst_tail.a")                   # mst_tail
connect(-9.7, "slv_cp1.e", "slv_cp2.e", "slv_cm1.e", "slv_cm2.e", "r_slv_tail.a")                   # slv_tail
connect(-9.7, "sink_ip.e", "r_sink_ip.a")                                                           # sink_ip
connect(-9.7, "sink_im.e", "r_sink_im.a")                                                           # sink_im
connect(-9.7, "sink_qp.e", "r_sink_qp.a")                                                           # sink_qp
connect(-9.7, "sink_qm.e", "r_sink_qm.a")                                                           # sink_qm
terminals["ref_emit.link"] = (-4.0, -9.7)
connect(-9.7, "ref.e", "ref_emit.link")                                                             # ref_emit
stack(*terminals["r_ref.a"], 3, 5)
link(-4.0, -9.7, LANE_B)

# ----------------------------------------------------------------------
# Rows 3 and 4: dummy load
# ----------------------------------------------------------------------
connect(-17.3, "dum_ap.c", "dum_at1.e", "dum_at2.e")                                                # dum_a_track
connect(-17.3, "dum_am.c", "dum_ah1.e", "dum_ah2.e")                                                # dum_a_hold
connect(-17.3, "dum_bm.c", "dum_bt1.e", "dum_bt2.e")                                                # dum_b_track
connect(-19.5, "dum_bp.c", "dum_bh1.e", "dum_bh2.e")                                                # dum_b_hold
connect(-23.5, "dum_ap.b", "dum_bp.b")                                                              # q_p
connect(-24.1, "dum_am.b", "dum_bm.b")                                                              # q_m
connect(-24.7, "dum_ap.e", "dum_am.e", "r_dum_a.a")                                                 # dum_a_tail
connect(-24.7, "dum_bp.e", "dum_bm.e", "r_dum_b.a")                                                 # dum_b_tail

# Outputs leave at Q's dummy inputs and at their mirror image on I, so both pairs have equal wires.
link(29.0, -2.2, -23.5)
link(40.6, -2.2, -24.1)
link(-29.0, -2.2, -23.5)
link(-40.6, -2.2, -24.1)
horizontal(4, -23.5, -29.0, -5.8)
horizontal(4, -24.1, -40.6, -11.6)
horizontal(4, -24.1, 34.8, 40.6)

# ----------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------
avdd_top = ["r_mst_m.b", "r_mst_p.b", "r_slv_p.b", "r_slv_m.b", *[f"fol_{name}{n}.c" for name in ("im", "ip", "qp", "qm") for n in (1, 2)]]
connect(7.8, *avdd_top)
connect(-13.0, *[f"dum_{pair}{n}.{pin}" for pair in ("at", "ah", "bt") for n in (1, 2) for pin in "cb"])
connect(-20.1, *[f"dum_bh{n}.{pin}" for n in (1, 2) for pin in "cb"])
link(20.3, 7.8, -13.0, -20.1)

stack(-20.3, PMOS_Y + 0.35, 2, 5)
link(-20.3, 7.8, PMOS_Y + 0.35)

connect(-27.6, "r_ref.b", "r_dum_a.b")                                                              # avss

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------
label("avdd", 4, 0.0, 7.8)
label("avss", 1, -5.8, 3.33)
label("clk_p", 4, 0.0, -8.2)
label("clk_m", 4, 0.0, -8.8)
label("iptat", 1, diode_strips[0] + 1.19, PMOS_Y + 4.47)
label("i_p", 4, -5.8, -23.5)
label("i_m", 4, -11.6, -24.1)
label("q_p", 4, 5.8, -23.5)
label("q_m", 4, 11.6, -24.1)

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
print(f"wrote {OUTPUT}")
