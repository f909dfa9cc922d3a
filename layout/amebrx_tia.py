import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

OUT = "build/layout/amebrx_tia.gds"

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("amebrx_tia")

LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0),
}
PIN = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25)}
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def nm(value):
    return int(round(value))


def mid(pair):
    return (pair[0] + pair[1]) / 2


# frames, all lengths in nm

class Frame:
    def __init__(self, trans=pya.Trans()):
        self.trans = trans

    def sub(self, dx, dy, mirror_x=False, mirror_y=False, width=0):
        # mirror_x flips a unit of the given width in place
        local = pya.Trans(dx, dy)
        if mirror_x:
            local = pya.Trans(dx + width, dy) * pya.Trans(pya.Trans.M90)
        if mirror_y:
            local = local * pya.Trans(pya.Trans.M0)
        return Frame(self.trans * local)

    def box(self, name, x1, y1, x2, y2):
        box = pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        top.shapes(layer[name]).insert(box.transformed(self.trans))

    def point(self, x, y):
        return self.trans * pya.Point(nm(x), nm(y))


world = Frame()


def box(name, x1, y1, x2, y2):
    world.box(name, x1, y1, x2, y2)


def pcell(frame, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.CellInstArray(cell.cell_index(), frame.trans))
    return cell


def via(level, x, y, frame=world, nx=1, ny=1):
    cut = f"via{level}"
    pitch = 410
    span_x = (nx - 1) * pitch + 190
    span_y = (ny - 1) * pitch + 190
    for i in range(nx):
        for j in range(ny):
            cx = x - span_x / 2 + 95 + i * pitch
            cy = y - span_y / 2 + 95 + j * pitch
            frame.box(cut, cx - 95, cy - 95, cx + 95, cy + 95)
    for metal in (f"m{level}", f"m{level + 1}"):
        frame.box(metal, x - span_x / 2 - 105, y - span_y / 2 - 105, x + span_x / 2 + 105, y + span_y / 2 + 105)


def cuts(name, x1, y1, x2, y2, frame=world):
    # as many cuts as fit in the box, centred; an array of more than three
    # rows and three columns needs 0.29 um between cuts (V1.b1, V2.b1)
    def count(span, pitch):
        return max(1, int((span - 190) // pitch) + 1)
    pitch = 410
    if count(x2 - x1, pitch) > 3 and count(y2 - y1, pitch) > 3:
        pitch = 480
    nx, ny = count(x2 - x1, pitch), count(y2 - y1, pitch)
    for i in range(nx):
        for j in range(ny):
            cx = (x1 + x2) / 2 + (i - (nx - 1) / 2) * pitch
            cy = (y1 + y2) / 2 + (j - (ny - 1) / 2) * pitch
            frame.box(name, cx - 95, cy - 95, cx + 95, cy + 95)


def strap_via(x, y, frame=world):
    # Via1 on a gate strap, Metal2 drawn by the caller
    frame.box("via1", x - 95, y - 95, x + 95, y + 95)
    frame.box("m1", x - 200, y - 120, x + 200, y + 120)


def label(metal, text, x, y):
    size = 140
    top.shapes(layout.layer(*PIN[metal])).insert(pya.Box(nm(x - size / 2), nm(y - size / 2), nm(x + size / 2), nm(y + size / 2)))
    top.shapes(layout.layer(*TEXT[metal])).insert(pya.Text(text, nm(x), nm(y)))


# transistors

class Mos:
    # one PCell, gate strap above the fingers, sources and drains taken down

    def __init__(self, frame, kind, w, l, ng=1):
        self.frame = frame
        self.l = l
        self.ng = ng
        self.finger = w // ng
        self.pitch = l + 380
        self.width = ng * self.pitch + 300
        pcell(frame, kind, {"w": f"{w / 1000:g}u", "l": f"{l / 1000:g}u", "ng": str(ng)})

    def strip(self, k):
        return 150 + k * self.pitch

    def gate_x(self, k):
        return 340 + k * self.pitch

    def gate_strap(self):
        # the kit's PCell leaves its gate fingers apart
        x1 = min(self.gate_x(0), self.gate_x(0) + self.l / 2 - 80) - 70
        x2 = max(self.gate_x(self.ng - 1) + self.l, self.gate_x(self.ng - 1) + self.l / 2 + 80) + 70
        top_y = self.finger
        self.frame.box("poly", x1, top_y + 180, x2, top_y + 500)
        count = max(1, int((x2 - x1 - 140 + 180) // 400))
        start = (x1 + x2) / 2 - (count - 1) * 200
        for i in range(count):
            cx = start + i * 400
            self.frame.box("cont", cx - 80, top_y + 260, cx + 80, top_y + 420)
        self.frame.box("m1", x1 + 20, top_y + 220, x2 - 20, top_y + 460)
        self.strap = (x1 + 20, x2 - 20)
        return self.strap

    def strap_y(self):
        return self.finger + 340

    def source(self, k, bus_y, half=80):
        x = self.strip(k)
        self.frame.box("m1", x - half, bus_y, x + half, 0)

    def widen(self, k, half):
        x = self.strip(k)
        self.frame.box("m1", x - half, 0, x + half, self.finger)

    def rail(self, k, bottom, first_via=300, foot=600):
        # Metal2 over the whole strip, tied to its Metal1 every micron, and
        # wider over the foot, where it carries most of the strip's current
        x = self.strip(k)
        top = self.finger - 460
        self.widen(k, 130)
        self.frame.box("m2", x - 100, bottom, x + 100, top)
        self.frame.box("m2", x - 150, bottom, x + 150, foot)
        y = first_via
        while y + 240 <= top:
            self.frame.box("via1", x - 95, y, x + 95, y + 190)
            y += 1000

    def up(self, k):
        # strip into the gate strap
        x = self.strip(k)
        self.frame.box("m1", x - 80, self.finger - 10, x + 80, self.finger + 460)
        self.frame.box("m1", min(x - 80, self.strap[0]), self.finger + 220, max(x + 80, self.strap[1]), self.finger + 460)

    def drain(self, k, bus_y):
        # Metal2 lands only at the foot of the strip, to keep it off the
        # fingers and off the output node
        x = self.strip(k)
        self.frame.box("m1", x - 105, 0, x + 105, 900)
        for y in (200, 610):
            self.frame.box("via1", x - 95, y, x + 95, y + 190)
        self.frame.box("m2", x - 100, bus_y, x + 100, 850)


def mos_unit(row, x, kind, w, l, ng, mirror=False):
    width = ng * (l + 380) + 300
    return Mos(row.sub(x, 0, mirror_x=mirror, width=width), kind, w, l, ng)


def ring(kind, x1, y1, x2, y2, width=1000):
    # the bars' own Metal1 stops short of their ends, so the corners get ours
    bars = [
        (x1, y1, x2, y1 + width),
        (x1, y2 - width, x2, y2),
        (x1, y1 + width, x1 + width, y2 - width),
        (x2 - width, y1 + width, x2, y2 - width),
    ]
    for bx1, by1, bx2, by2 in bars:
        pcell(world.sub(bx1, by1), kind, {"w": f"{(bx2 - bx1) / 1000:g}u", "l": f"{(by2 - by1) / 1000:g}u"})
    box("m1", x1 + 30, y1 + 30, x2 - 30, y1 + width - 30)
    box("m1", x1 + 30, y2 - width + 30, x2 - 30, y2 - 30)
    box("m1", x1 + 30, y1 + 30, x1 + width - 30, y2 - 30)
    box("m1", x2 - width + 30, y1 + 30, x2 - 30, y2 - 30)


# floorplan: the NMOS input row on the left in its own guard ring, the PMOS
# loads as a cross-coupled quad right of it in the n-well, the bias devices
# below the NMOS row, and the four rsil resistors along the top with their
# summing-node ends on the left and their feedback ends on the right

GAP = 1000
FINGER = 15000
NMOS_L, PMOS_L = 160, 800

# input row D A B B A D, A the signal cell, B the dummy cell, D one-finger
# dummies at vssa. Each input device is two 5-finger halves (75 um each), so
# the row is common-centroid along x and a linear gradient in threshold or
# mobility gives both cells the same mean. The halves right of centre are
# mirrored, which makes the row symmetric finger by finger. Every finger spans
# the full 15 um height of the row, so a gradient along y moves both cells
# alike.

N_SOURCE = (-3000, -500)
N_DUM_BUS = (-5000, -3300)
N_SIG_BUS = (-7000, -5300)

nrow = world.sub(0, 0)
n_units = []
x = 0
for role, mirror in [("dummy", False), ("sig", False), ("dum", False), ("dum", True), ("sig", True), ("dummy", True)]:
    if role == "dummy":
        unit = mos_unit(nrow, x, "nmos", FINGER, NMOS_L, 1, mirror)
    else:
        unit = mos_unit(nrow, x, "nmos", 5 * FINGER, NMOS_L, 5, mirror)
    unit.role = role
    n_units.append(unit)
    x += unit.width + GAP
nrow_width = x - GAP

# An inner strip of an input device carries two fingers, 0.49 mA at ff_hot,
# and the kit allows Metal1 1 mA/um, so each of these strips has Metal2 over
# its whole length. Metal1 and Metal2 share the current about equally, so
# over the lowest few microns, where the current is highest, a drain strip has
# wider Metal2 and a source strip has Metal3, tied down into the vssa strap.
# Below the strip a drain rail carries the whole 0.49 mA alone, so it is as
# wide as the 0.21 um space to the source rails allows.
for unit in n_units:
    unit.gate_strap()
    for k in range(unit.ng + 1):
        if unit.role == "dummy":
            unit.source(k, N_SOURCE[1])
        elif k % 2 == 0:
            unit.source(k, N_SOURCE[1], half=220)
            unit.rail(k, -450, first_via=-400)
            x = unit.strip(k)
            unit.frame.box("m3", x - 150, -450, x + 150, 4500)
            cuts("via2", x - 95, -400, x + 95, 4450, unit.frame)
        else:
            bus = N_DUM_BUS if unit.role == "dum" else N_SIG_BUS
            unit.rail(k, bus[0], foot=3500)
            unit.frame.box("m2", unit.strip(k) - 180, bus[1], unit.strip(k) + 180, 0)
    if unit.role == "dummy":
        unit.up(0)
        unit.up(unit.ng)
box("m1", -2170, N_SOURCE[0], nrow_width + 2170, N_SOURCE[1])


def drain_span(units):
    xs = [unit.frame.point(unit.strip(k), 0).x for unit in units for k in range(unit.ng + 1) if k % 2 == 1]
    return min(xs), max(xs)


def strap_span(unit):
    a = unit.frame.point(unit.strap[0], 0).x
    b = unit.frame.point(unit.strap[1], 0).x
    return min(a, b), max(a, b)


sig_n = [u for u in n_units if u.role == "sig"]
dum_n = [u for u in n_units if u.role == "dum"]
N_STRAP_Y = sig_n[0].strap_y()

sig_x = drain_span(sig_n)
dum_x = drain_span(dum_n)
box("m2", dum_x[0] - 150, N_DUM_BUS[0], dum_x[1] + 150, N_DUM_BUS[1])

# dummy-cell gate straps joined in Metal1
box("m1", strap_span(dum_n[0])[1] - 100, N_STRAP_Y - 120, strap_span(dum_n[1])[0] + 100, N_STRAP_Y + 120)

# NMOS guard ring. The PCell centres its contacts along each bar, so the
# height of the ring decides whether the contacts at its corners keep 0.18 um
# apart (Cnt.b). A height of 25.8 um failed, and 26.5 um passes.
NRING = (-2200, N_SIG_BUS[0] - 1300, nrow_width + 2200, FINGER + 3200)
ring("ptap1", *NRING)

# PMOS loads: two rows of D A B D and D B A D, 10 fingers (150 um) a unit,
# so each load sits on one diagonal of a cross-coupled quad. The rows face
# each other across a channel that holds their drain buses and both outputs.
XP = NRING[2] + 4440
YP1, YP2 = 1100, -7300
P_SOURCE = (-1700, -500)
P_DRAIN = (-3300, -2000)

prow1 = world.sub(XP, YP1)
prow2 = world.sub(XP, YP2, mirror_y=True)


def pmos_row(row, roles):
    units = []
    x = 0
    for role in roles:
        if role == "dummy":
            unit = mos_unit(row, x, "pmos", FINGER, PMOS_L, 1)
        else:
            unit = mos_unit(row, x, "pmos", 10 * FINGER, PMOS_L, 10)
        unit.role = role
        units.append(unit)
        x += unit.width + GAP
    for unit in units:
        unit.gate_strap()
        for k in range(unit.ng + 1):
            if unit.role == "dummy":
                unit.source(k, P_SOURCE[1])
                continue
            # 0.3 um of Metal1 for the strip's 0.18 mA at ff_hot
            unit.widen(k, 150)
            if k % 2 == 0:
                unit.source(k, P_SOURCE[1], half=150)
            else:
                unit.drain(k, P_DRAIN[0])
        if unit.role == "dummy":
            unit.up(0)
            unit.up(unit.ng)
    # the two load straps joined in Metal1
    unit_a, unit_b = units[1], units[2]
    unit_a.frame.box("m1", unit_a.strap[1] - 100, unit_a.strap_y() - 120, unit_a.width + GAP + unit_b.strap[0] + 100, unit_a.strap_y() + 120)
    return units, x - GAP


p_top, prow_width = pmos_row(prow1, ["dummy", "sig", "dum", "dummy"])
p_bot, _ = pmos_row(prow2, ["dummy", "dum", "sig", "dummy"])

# mirror reference and its power-down switch right of the quad
XB = prow_width + GAP
mb3 = mos_unit(prow1, XB, "pmos", 10000, PMOS_L, 2)
mb3.gate_strap()
mb3.source(0, P_SOURCE[1])
mb3.source(2, P_SOURCE[1])
mb3.up(1)
mo1 = mos_unit(prow2, XB, "pmos", 1000, 130, 1)
mo1.gate_strap()
mo1.source(0, P_SOURCE[1])
mo1.drain(1, P_DRAIN[0])
X_PBIAS = XP + XB + mb3.width + 1200
prow2.box("m2", XB + mo1.strip(1) - 100, P_DRAIN[0], X_PBIAS + 200 - XP, P_DRAIN[1])

# n-well and its tap ring, with the source buses run into it
PRING = (XP - 2200, YP2 - FINGER - 2300, XP + XB + mb3.width + 3500, YP1 + FINGER + 2300)
for row in (prow1, prow2):
    row.box("m1", PRING[0] - XP, P_SOURCE[0], PRING[2] - XP, P_SOURCE[1])
box("nwell", PRING[0] - 500, PRING[1] - 500, PRING[2] + 500, PRING[3] + 500)
ring("ntap1", *PRING)

# vdda strap: each source bus carries its row's half of both loads, 1.8 mA at
# ff_hot, to a Metal2 bar over the right side of the tap ring, which joins the
# rows and carries the port. Metal1 alone is enough for the left unit, so the
# Metal3 over the bus starts within it, 0.7 um off the drain bus, and is tied
# to the bus at each source strip from there on.
Y_STRAP = (P_SOURCE[0] + 500, 0)
X_VDDA = (PRING[2] - 900, PRING[2] + 600)
Y_VDDA = (YP2 - Y_STRAP[1], YP1 + Y_STRAP[1])
x_vdda_start = p_top[0].width + GAP + p_top[1].strip(6) - 300
for row, units in ((prow1, p_top), (prow2, p_bot)):
    row.box("m3", x_vdda_start, Y_STRAP[0], X_VDDA[1] - XP, Y_STRAP[1])
    cuts("via2", X_VDDA[0] + 100 - XP, Y_STRAP[0] + 50, X_VDDA[1] - 100 - XP, Y_STRAP[1] - 50, row)
    for unit in units[1:3]:
        for k in range(0, unit.ng + 1, 2):
            x = unit.strip(k)
            if unit.frame.point(x, 0).x - XP < x_vdda_start:
                continue
            unit.frame.box("m2", x - 200, Y_STRAP[0], x + 200, P_SOURCE[1])
            for cut in ("via1", "via2"):
                cuts(cut, x - 150, Y_STRAP[0] + 50, x + 150, P_SOURCE[1] - 50, unit.frame)
box("m2", X_VDDA[0], Y_VDDA[0], X_VDDA[1], Y_VDDA[1])
cuts("via1", PRING[2] - 900, Y_VDDA[0] + 50, PRING[2] - 100, Y_VDDA[1] - 50)

# outputs: each load's drain bus runs along its half of the channel between
# the PMOS rows. tia_out joins its two halves in Metal2 at the centre, and
# tia_ref crosses it there once in Metal3. From the NMOS row, tia_out enters
# the upper bus and tia_ref the lower one. The wiring that takes the whole
# drain current of an input device, up to 2.45 mA at ff_hot, is 1.7 um wide,
# and a drain bus widens to 1.7 um over the part of its load next to the
# entry, where it carries more than 1.8 mA.
P1_BUS = (YP1 + P_DRAIN[0], YP1 + P_DRAIN[1])
P2_BUS = (YP2 - P_DRAIN[1], YP2 - P_DRAIN[0])
X_SIG_IN, X_DUM_IN = XP - 3200, XP - 1200
x_centre = XP + p_top[0].width + GAP + p_top[1].width + GAP / 2
x_wide = XP + p_top[0].width + GAP + p_top[1].strip(7) + 150
right_x = drain_span([p_top[2]])
left_x = drain_span([p_top[1]])

box("m2", X_SIG_IN - 850, P1_BUS[0], x_centre + 550, P1_BUS[1])     # tia_out, upper left
box("m2", X_SIG_IN - 850, P1_BUS[0] - 400, x_wide, P1_BUS[1])
box("m2", x_centre - 550, P2_BUS[0], right_x[1] + 150, P2_BUS[1])    # tia_out, lower right
box("m2", x_centre - 550, P2_BUS[0], x_centre + 550, P1_BUS[1])
box("m2", right_x[0] - 400, P1_BUS[0], right_x[1] + 150, P1_BUS[1])  # tia_ref, upper right
box("m2", X_DUM_IN - 850, P2_BUS[0], left_x[1] + 150, P2_BUS[1])    # tia_ref, lower left
box("m2", X_DUM_IN - 850, P2_BUS[0], x_wide, P2_BUS[1] + 400)
Y_JUMP = (P1_BUS[0] + P2_BUS[1]) / 2
x_jump = (right_x[0] + 300, left_x[1] - 300)
# a jump carries half a load and the level shifter's current, 1.5 mA at ff_hot
via(2, x_jump[0], mid(P1_BUS), nx=3, ny=2)
via(2, x_jump[1], mid(P2_BUS), nx=3, ny=2)
box("m3", x_jump[0] - 600, Y_JUMP - 600, x_jump[0] + 600, mid(P1_BUS))
box("m3", x_jump[1] - 600, Y_JUMP - 600, x_jump[0] + 600, Y_JUMP + 600)
box("m3", x_jump[1] - 600, mid(P2_BUS), x_jump[1] + 600, Y_JUMP + 600)

box("m2", sig_x[0] - 150, N_SIG_BUS[0], X_SIG_IN + 850, N_SIG_BUS[1])
box("m2", X_SIG_IN - 850, N_SIG_BUS[0], X_SIG_IN + 850, P1_BUS[1])
x_dum_via = dum_x[1] - 460
via(2, x_dum_via, mid(N_DUM_BUS), nx=3, ny=3)
box("m3", x_dum_via - 610, N_DUM_BUS[0], X_DUM_IN + 610, N_DUM_BUS[1])
via(2, X_DUM_IN, mid(N_DUM_BUS), nx=3, ny=3)
box("m2", X_DUM_IN - 850, P2_BUS[0], X_DUM_IN + 850, mid(N_DUM_BUS) + 610)

# summing nodes: sum_sig in Metal2 to both A straps, sum_dum in Metal3 to the
# joined B straps, each from its resistor's left end
XR = -1500
YR = {"dummy_low": 21000, "sig": 23000, "dum": 25000, "dummy_high": 27000}
X_SUM_SIG, X_SUM_DUM = -3000, -4000
Y_SUM_SIG = (FINGER + 1000, FINGER + 1400)
Y_SUM_DUM = (FINGER + 3800, FINGER + 4300)

a_centres = [mid(strap_span(u)) for u in sig_n]
for xa in a_centres:
    strap_via(xa, N_STRAP_Y)
    box("m2", xa - 100, N_STRAP_Y - 145, xa + 100, Y_SUM_SIG[1])
box("m2", X_SUM_SIG - 200, Y_SUM_SIG[0], max(a_centres) + 100, Y_SUM_SIG[1])
box("m2", X_SUM_SIG - 200, Y_SUM_SIG[0], X_SUM_SIG + 200, YR["sig"] - 300)
box("m2", X_SUM_SIG - 200, YR["sig"] - 700, -2050, YR["sig"] - 300)

xb = nrow_width / 2
via(1, xb, N_STRAP_Y)
via(2, xb, N_STRAP_Y)
box("m3", xb - 200, N_STRAP_Y, xb + 200, Y_SUM_DUM[1])
box("m3", X_SUM_DUM - 200, Y_SUM_DUM[0], xb + 200, Y_SUM_DUM[1])
box("m3", X_SUM_DUM - 200, Y_SUM_DUM[0], X_SUM_DUM + 200, YR["dum"] - 300)
box("m3", X_SUM_DUM - 200, YR["dum"] - 700, -2050, YR["dum"] - 300)

# feedback resistors, one rsil PCell each (w 1 um, l 144.4 um as in the
# schematic), side by side between two dummies whose ends are tied to vssa
OUTER = (-7000, PRING[1] - 4100, 146000, YR["dummy_high"] + 2500)
for name, y in YR.items():
    pcell(Frame(pya.Trans(3, False, XR, y)), "rsil", {"w": "1u", "l": "144.4u"})
    left = (XR - 330, y - 980, XR - 70, y - 20)
    right = (XR + 144470, y - 980, XR + 144730, y - 20)
    if name.startswith("dummy"):
        box("m1", OUTER[0] + 30, left[1], left[2], left[3])
        box("m1", right[0], right[1], OUTER[2] - 30, right[3])
    else:
        box("m1", -2400, left[1], left[2], left[3])
        box("m1", right[0], right[1], right[0] + 1000, right[3])
        via(1, -2050, y - 500, ny=2)
        via(1, right[0] + 550, y - 500, ny=2)
via(2, -2050, YR["dum"] - 500, ny=2)

# outer substrate ring, tied to the NMOS guard ring
ring("ptap1", *OUTER)
box("m1", 15000, OUTER[1] + 500, 16000, NRING[1] + 500)

# vssa strap: Metal3 over the NMOS source bus and out over both rings to the
# port at the left edge, where Metal1 to Metal3 are stacked. It reaches up
# over the foot of the row for width and keeps 0.6 um off the drain bus below.
VSSA = (N_SOURCE[0] + 300, 1000)
x_vssa_end = n_units[4].frame.point(n_units[4].strip(0), 0).x + 300
box("m3", OUTER[0], VSSA[0], x_vssa_end, VSSA[1])
box("m2", OUTER[0] + 30, VSSA[0], -100, VSSA[1])
box("m1", OUTER[0] + 30, N_SOURCE[0], -2170, N_SOURCE[1])
cuts("via1", OUTER[0] + 2000, VSSA[0] + 50, -200, N_SOURCE[1] - 50)
cuts("via2", OUTER[0] + 2000, VSSA[0] + 50, -200, VSSA[1] - 50)

# load bias: mo2, mb1 and mb2 below the NMOS row, sources into the outer ring
YB = OUTER[1] + 2200
brow = world.sub(0, YB)
mo2 = mos_unit(brow, 0, "nmos", 500, 130, 1)
mb1 = mos_unit(brow, 2000, "nmos", 4000, 4000, 1)
mb2 = mos_unit(brow, 8000, "nmos", 9000, 4000, 1)
for unit in (mo2, mb1, mb2):
    unit.gate_strap()
    unit.source(0, OUTER[1] + 1000 - 100 - YB)
mb1.up(1)
mb2.drain(1, 150)

# pbias: mb2 to the lower load strap, on to the vertical at the right, up to
# mb3 and the upper load strap
Y_PBIAS_LOW = YP2 - p_bot[1].strap_y()
Y_PBIAS_HIGH = YP1 + p_top[1].strap_y()
x_mb2 = 8000 + mb2.strip(1)
box("m2", x_mb2 - 100, YB + 150, x_mb2 + 100, Y_PBIAS_LOW)
box("m2", x_mb2 - 100, Y_PBIAS_LOW - 200, X_PBIAS + 200, Y_PBIAS_LOW + 200)
for unit in p_bot[1:3]:
    for fraction in (0.25, 0.75):
        strap_via(XP + unit.frame.point(unit.strap[0] + fraction * (unit.strap[1] - unit.strap[0]), 0).x - XP, Y_PBIAS_LOW)
box("m2", X_PBIAS - 200, Y_PBIAS_LOW - 200, X_PBIAS + 200, Y_PBIAS_HIGH + 200)
x_b_top = p_top[2].frame.point(p_top[2].strap[1], 0).x
box("m2", x_b_top - 1000, Y_PBIAS_HIGH - 200, X_PBIAS + 200, Y_PBIAS_HIGH + 200)
strap_via(x_b_top - 600, Y_PBIAS_HIGH)
x_mb3 = mb3.frame.point(mid(mb3.strap), 0).x
y_mb3 = YP1 + mb3.strap_y()
strap_via(x_mb3, y_mb3)
box("m2", x_mb3 - 145, y_mb3 - 145, X_PBIAS + 200, y_mb3 + 145)

# ib: mo2 drain, mb1 (diode) and the mb2 gate
x_mo2 = mo2.strip(1)
box("m1", x_mo2 - 105, YB, x_mo2 + 105, YB + 500)
box("via1", x_mo2 - 95, YB + 155, x_mo2 + 95, YB + 345)
box("m2", x_mo2 - 145, YB + 105, 1600, YB + 395)
X_IB = 1500
Y_IB = (YB + mb1.strap_y(), YB + mb2.strap_y())
box("m2", X_IB - 100, YB + 105, X_IB + 100, Y_IB[1] + 145)
for unit, y in ((mb1, Y_IB[0]), (mb2, Y_IB[1])):
    xs = unit.frame.point(mid(unit.strap), 0).x
    strap_via(xs, y)
    box("m2", X_IB - 100, y - 145, xs + 100, y + 145)

# pdn and pdn_b gates
x_pdn = mo2.frame.point(mid(mo2.strap), 0).x
y_pdn = YB + mo2.strap_y()
strap_via(x_pdn, y_pdn)
box("m2", -3000, y_pdn - 145, x_pdn + 145, y_pdn + 145)
x_pdn_b = mo1.frame.point(mid(mo1.strap), 0).x
y_pdn_b = YP2 - mo1.strap_y()
strap_via(x_pdn_b, y_pdn_b)
box("m2", x_pdn_b - 145, y_pdn_b - 1500, x_pdn_b + 145, y_pdn_b + 145)

# the outputs and the feedback ends meet at the right edge, where the level
# above joins each pair with a short strap
X_PIN = {"fb_dum": 141000, "tia_ref": 140200, "fb_sig": 143500, "tia_out": 142900}
via(2, right_x[1] - 100, mid(P1_BUS), ny=3)
box("m3", right_x[1] - 300, mid(P1_BUS) - 250, X_PIN["tia_ref"], mid(P1_BUS) + 250)
via(2, right_x[1] - 100, mid(P2_BUS), ny=3)
box("m3", right_x[1] - 300, mid(P2_BUS) - 250, X_PIN["tia_out"], mid(P2_BUS) + 250)
for name, end in (("fb_sig", mid(P2_BUS)), ("fb_dum", mid(P1_BUS))):
    y = YR[name[3:]] - 500
    x_head = XR + 144470 + 550
    via(2, x_head, y)
    box("m3", X_PIN[name] - 200, y - 200, x_head, y + 200)
    box("m3", X_PIN[name] - 200, end - 200, X_PIN[name] + 200, y + 200)

# ports
label("m3", "vssa", OUTER[0] + 700, mid(VSSA))
label("m2", "vdda", mid(X_VDDA), mid(Y_VDDA))
label("m2", "sum_sig", X_SUM_SIG, FINGER + 2000)
label("m3", "sum_dum", X_SUM_DUM, YR["sig"])
label("m3", "tia_out", X_PIN["tia_ref"] - 8000, mid(P2_BUS))
label("m3", "tia_ref", X_PIN["tia_ref"] - 8000, mid(P1_BUS))
label("m3", "fb_sig", X_PIN["fb_sig"], mid(P2_BUS) + 11000)
label("m3", "fb_dum", X_PIN["fb_dum"], mid(P1_BUS) + 5000)
label("m2", "ib", X_IB, YB + 3000)
label("m2", "pdn", -2500, y_pdn)
label("m2", "pdn_b", x_pdn_b, y_pdn_b - 1200)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
