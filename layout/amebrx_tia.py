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
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
    "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "nbulay": (32, 0),
}
METAL = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126}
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

    def x(self, x):
        return self.point(x, 0).x


world = Frame()


def box(name, x1, y1, x2, y2):
    world.box(name, x1, y1, x2, y2)


def pcell(frame, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.CellInstArray(cell.cell_index(), frame.trans))
    return cell


LEVELS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUT = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4", "m5": "topvia1"}


def cuts(name, x1, y1, x2, y2, frame=world):
    # as many cuts as fit in the box, centred, with the box as the cuts' own
    # extent; an array of more than three rows and three columns needs
    # 0.29 um between cuts (V1.b1 to V4.b1)
    size, space = (420, 420) if name == "topvia1" else (190, 220)

    def count(span, pitch):
        return int((span - size) // pitch) + 1

    if count(x2 - x1, size + space) > 3 and count(y2 - y1, size + space) > 3 and name != "topvia1":
        space = 290
    pitch = size + space
    nx, ny = count(x2 - x1, pitch), count(y2 - y1, pitch)
    assert nx > 0 and ny > 0, (name, x1, y1, x2, y2)
    for i in range(nx):
        for j in range(ny):
            cx = (x1 + x2) / 2 + (i - (nx - 1) / 2) * pitch
            cy = (y1 + y2) / 2 + (j - (ny - 1) / 2) * pitch
            frame.box(name, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def stack(low, high, x1, y1, x2, y2, frame=world):
    # the metals from low to high over the box, with cuts between them held
    # 50 nm inside it (420 nm under TopMetal1, TV1.d)
    first, last = LEVELS.index(low), LEVELS.index(high)
    for name in LEVELS[first:last + 1]:
        frame.box(name, x1, y1, x2, y2)
    for name in LEVELS[first:last]:
        if name == "m5":
            ix = iy = 420
        else:
            # a narrow stack keeps the endcap enclosure along its length only
            ix = min(50, (x2 - x1 - 190) / 2)
            iy = min(50, (y2 - y1 - 190) / 2)
            assert min(ix, iy) >= 10 and max(ix, iy) >= 50, (x1, y1, x2, y2)
        cuts(CUT[name], x1 + ix, y1 + iy, x2 - ix, y2 - iy, frame)


def via(low, high, x, y, nx=1, ny=1, frame=world):
    # a square stack for nx by ny single-pitch cuts around (x, y)
    half_x = ((nx - 1) * 410 + 190) / 2 + 60
    half_y = ((ny - 1) * 410 + 190) / 2 + 60
    stack(low, high, x - half_x, y - half_y, x + half_x, y + half_y, frame)


def strap_via(x, y, frame=world):
    # Via1 on a gate strap, Metal2 drawn by the caller
    frame.box("via1", x - 95, y - 95, x + 95, y + 95)
    frame.box("m1", x - 200, y - 120, x + 200, y + 120)


def label(metal, text, x, y):
    size = 140
    number = METAL[metal]
    top.shapes(layout.layer(number, 2)).insert(pya.Box(nm(x - size / 2), nm(y - size / 2), nm(x + size / 2), nm(y + size / 2)))
    top.shapes(layout.layer(number, 25)).insert(pya.Text(text, nm(x), nm(y)))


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

    def strap_mid(self):
        return self.frame.point(mid(self.strap), self.strap_y())

    def source(self, k, bus_y, half=80):
        x = self.strip(k)
        self.frame.box("m1", x - half, bus_y, x + half, 0)

    def widen(self, k, half):
        x = self.strip(k)
        self.frame.box("m1", x - half, 0, x + half, self.finger)

    def rail(self, k, y1, y2, half=100):
        # Metal2 over the strip, tied to its Metal1 every micron
        x = self.strip(k)
        self.frame.box("m2", x - half, y1, x + half, y2)
        y = 300
        while y + 190 <= self.finger - 300:
            self.frame.box("via1", x - 95, y, x + 95, y + 190)
            y += 1000

    def up(self, k):
        # strip into the gate strap
        x = self.strip(k)
        self.frame.box("m1", x - 80, self.finger - 10, x + 80, self.finger + 460)
        self.frame.box("m1", min(x - 80, self.strap[0]), self.finger + 220, max(x + 80, self.strap[1]), self.finger + 460)

    def drain(self, k, bus_y):
        # Metal2 lands only at the foot of the strip
        x = self.strip(k)
        self.frame.box("m1", x - 105, 0, x + 105, 900)
        for y in (200, 610):
            self.frame.box("via1", x - 95, y, x + 95, y + 190)
        self.frame.box("m2", x - 100, bus_y, x + 100, 850)

    def xs(self, parity):
        # world x of the strips of one parity
        return [self.frame.x(self.strip(k)) for k in range(self.ng + 1) if k % 2 == parity]

    def span(self):
        a, b = self.frame.x(0), self.frame.x(self.width)
        return min(a, b), max(a, b)


def mos_unit(row, x, kind, w, l, ng, mirror=False):
    width = ng * (l + 380) + 300
    return Mos(row.sub(x, 0, mirror_x=mirror, width=width), kind, w, l, ng)


def ring(kind, x1, y1, x2, y2, width=1000):
    # The kit's bars centre their contacts, so a side bar of some lengths puts
    # its end contacts within 0.18 um of the end bars' (Cnt.b). The ring grows
    # upwards in 10 nm steps until it does not.
    while (y2 - y1 - 2 * width - 3020) % 340 < 60:
        y2 += 10
    bars = [
        (x1, y1, x2, y1 + width),
        (x1, y2 - width, x2, y2),
        (x1, y1 + width, x1 + width, y2 - width),
        (x2 - width, y1 + width, x2, y2 - width),
    ]
    for bx1, by1, bx2, by2 in bars:
        pcell(world.sub(bx1, by1), kind, {"w": f"{(bx2 - bx1) / 1000:g}u", "l": f"{(by2 - by1) / 1000:g}u"})
    # the bars' own Metal1 stops short of their ends, so the corners get ours
    box("m1", x1 + 30, y1 + 30, x2 - 30, y1 + width - 30)
    box("m1", x1 + 30, y2 - width + 30, x2 - 30, y2 - 30)
    box("m1", x1 + 30, y1 + 30, x1 + width - 30, y2 - 30)
    box("m1", x2 - width + 30, y1 + 30, x2 - 30, y2 - 30)
    if kind == "ntap1":
        box("nwell", x1 - 240, y1 - 240, x2 + 240, y2 + 240)
    return x1, y1, x2, y2


# Floorplan, bottom to top: the capacitors (C_F of both cells, the dummy's
# input capacitance and the two dominant-pole capacitors), a channel for the
# feedback ends, the four rsil resistors with their summing ends on the left,
# and the devices: the NMOS input core on the left, the PMOS loads as a
# cross-coupled quad, the load and cascode bias, and the output stages on the
# right.

W_OUTER = 174000
H_OUTER = 134700

# input core: the input row D A B B A D under the cascode row A B B A, where
# A is the signal cell and B the dummy cell. Each input device is two
# 5-finger halves and each cascode two 4-finger halves, every half mirrored
# right of centre, so both rows are common-centroid along x. Each input half
# sits under its own cascode half, and x1s joins them locally between the
# rows; the two signal columns are tied once across the centre in Metal3.

X_CORE = 6810
COLUMN = 5940
IN_FINGER, CAS_FINGER = 12000, 30000
Y_IN = 83000            # top of the input fingers
Y_C = 88500             # bottom of the cascode fingers
ROLES = ["sig", "dum", "dum", "sig"]
centres = [X_CORE + 2470 + i * COLUMN for i in range(4)]

irow = world.sub(0, Y_IN, mirror_y=True)
crow = world.sub(0, Y_C)

inputs = []
for i, centre in enumerate(centres):
    unit = mos_unit(irow, centre - 1500, "nmos", 5 * IN_FINGER, 160, 5, mirror=i >= 2)
    unit.role = ROLES[i]
    inputs.append(unit)
edge = [mos_unit(irow, centres[0] - 1500 - 2940 - 840, "nmos", IN_FINGER, 160, 1),
        mos_unit(irow, centres[3] + 1500 + 2940, "nmos", IN_FINGER, 160, 1, mirror=True)]

cascodes = []
for i in range(4):
    unit = mos_unit(crow, centres[i] - 1310, "nmos", 4 * CAS_FINGER, 200, 4, mirror=i >= 2)
    unit.role = ROLES[i]
    cascodes.append(unit)

CORE_RING = ring("ptap1", 1800, 67600, 34580, 125400)

# input row, bus side up: the vssa bus in Metal1, then the x1s plates.
# A strip carries two fingers, up to 0.4 mA at ff_hot, so each has Metal2
# over it; a source strip is stacked up to the vssa strap in Metal4 at its foot.
N_BUS = (-2500, -500)
X1S = (-4900, -2900)
VSSA_Y = (79500, 85300)

for unit in inputs:
    unit.gate_strap()
    for k in range(unit.ng + 1):
        unit.widen(k, 130)
        x = unit.strip(k)
        if k % 2 == 0:
            unit.source(k, N_BUS[0], half=130)
            unit.rail(k, -2200, unit.finger - 100)
            stack("m1", "m4", x - 130, -2200, x + 130, -600, unit.frame)
        else:
            unit.rail(k, 0, unit.finger - 100)
            unit.frame.box("m2", x - 150, X1S[0], x + 150, 0)
for unit in edge:
    unit.gate_strap()
    for k in (0, 1):
        unit.source(k, N_BUS[0])
        unit.up(k)
box("m1", CORE_RING[0] + 500, Y_IN - N_BUS[1], CORE_RING[2] - 500, Y_IN - N_BUS[0])

# cascode row: sources down onto the x1s plates, drains up over the vcas
# strap to the x1 buses
X1_DUM = (CAS_FINGER + 1000, CAS_FINGER + 2800)
X1_SIG = (CAS_FINGER + 3300, CAS_FINGER + 5100)

for unit in cascodes:
    unit.gate_strap()
    for k in range(unit.ng + 1):
        unit.widen(k, 130)
        x = unit.strip(k)
        if k % 2 == 0:
            unit.source(k, -2500, half=130)
            cuts("via1", x - 95, -2400, x + 95, -700, unit.frame)
        else:
            bus = X1_SIG if unit.role == "sig" else X1_DUM
            unit.rail(k, 200, unit.finger)
            unit.frame.box("m2", x - 170, unit.finger - 300, x + 170, bus[1])

# x1s plates, one under each column and one under the two dummy-cell columns
plates = []
for group in ([0], [1, 2], [3]):
    xs = [x for i in group for x in inputs[i].xs(1) + cascodes[i].xs(0)]
    plates.append((min(xs) - 300, max(xs) + 300))
    box("m2", min(xs) - 300, Y_IN - X1S[1], max(xs) + 300, Y_IN - X1S[0])
Y_JOIN = (Y_IN + 3300, Y_IN + 4500)
box("m3", plates[0][1] - 1500, Y_JOIN[0], plates[2][0] + 1500, Y_JOIN[1])
for plate in (plates[0], plates[2]):
    end = plate[1] - 1500 if plate is plates[0] else plate[0]
    stack("m2", "m3", end, Y_JOIN[0], end + 1500, Y_JOIN[1])

# x1 buses: the dummy cell's over its own columns, the signal cell's over all
sig_drains = [x for unit in cascodes if unit.role == "sig" for x in unit.xs(1)]
dum_drains = [x for unit in cascodes if unit.role == "dum" for x in unit.xs(1)]
Y_X1_DUM = (Y_C + X1_DUM[0], Y_C + X1_DUM[1])
Y_X1_SIG = (Y_C + X1_SIG[0], Y_C + X1_SIG[1])
box("m2", min(dum_drains) - 250, Y_X1_DUM[0], max(dum_drains) + 250, Y_X1_DUM[1])
box("m2", min(sig_drains) - 250, Y_X1_SIG[0], max(sig_drains) + 250, Y_X1_SIG[1])

# vcas strap across the four halves, out to the left
Y_VCAS = Y_C + cascodes[0].strap_y()
box("m1", 3000, Y_VCAS - 120, cascodes[3].span()[1] - 100, Y_VCAS + 120)
X_VCAS = 3200
strap_via(X_VCAS, Y_VCAS)

# PMOS loads: two rows of D A B D and D B A D, 10 fingers of 26 um a unit, so
# each load sits on one diagonal of a cross-coupled quad. The rows face each
# other across a channel that holds their drain buses and the vdda straps.
# xmb3, one finger of the same size, ends the upper row past its dummy.
XP = 41500
YP2 = 96100
YP1 = YP2 + 8400
P_FINGER = 26000
P_SOURCE = (-1700, -500)
P_DRAIN = (-3300, -2000)
ROW_END = XP + 3 * (1980 + 300) + 2 * (10 * 1980 + 300) + 4 * 1000    # upper row, with xmb3
X_VDDA = (ROW_END + 40, ROW_END + 1340)
QUAD_RING = ring("ntap1", 38800, 67600, X_VDDA[1] + 1360, YP1 + P_FINGER + 2500)

prow1 = world.sub(XP, YP1)
prow2 = world.sub(XP, YP2, mirror_y=True)


def pmos_row(row, roles):
    units = []
    x = 0
    for role in roles:
        if role in ("dummy", "mb3"):
            unit = mos_unit(row, x, "pmos", P_FINGER, 1600, 1)
        else:
            unit = mos_unit(row, x, "pmos", 10 * P_FINGER, 1600, 10)
        unit.role = role
        units.append(unit)
        x += unit.width + 1000
    for unit in units:
        unit.gate_strap()
        for k in range(unit.ng + 1):
            if unit.role == "dummy":
                unit.source(k, P_SOURCE[1])
                continue
            unit.widen(k, 150)
            if k % 2 == 0:
                unit.source(k, P_SOURCE[1], half=150)
                stack("m1", "m3", unit.strip(k) - 200, P_SOURCE[0] + 50, unit.strip(k) + 200, P_SOURCE[1] - 50, unit.frame)
            elif unit.role == "mb3":
                unit.up(k)
            else:
                unit.drain(k, P_DRAIN[0])
        if unit.role == "dummy":
            unit.up(0)
            unit.up(unit.ng)
    # the two load straps joined in Metal1
    unit_a, unit_b = units[1], units[2]
    unit_a.frame.box("m1", unit_a.strap[1] - 100, unit_a.strap_y() - 120, unit_a.width + 1000 + unit_b.strap[0] + 100, unit_a.strap_y() + 120)
    row.box("m1", QUAD_RING[0] + 500 - XP, P_SOURCE[0], QUAD_RING[2] - 500 - XP, P_SOURCE[1])
    return units


p_top = pmos_row(prow1, ["dummy", "sig", "dum", "dummy", "mb3"])
p_bot = pmos_row(prow2, ["dummy", "dum", "sig", "dummy"])

# vdda: Metal3 over each source bus, out to a Metal3 to Metal5 bar at the
# right end of the quad. Each bus carries half of both loads, 2 mA at ff_hot.
Y_VDDA = (QUAD_RING[3] - 5600, QUAD_RING[3] - 1000)
Y_P1_SOURCE = (YP1 + P_SOURCE[0], YP1 + P_SOURCE[1])
Y_P2_SOURCE = (YP2 - P_SOURCE[1], YP2 - P_SOURCE[0])
for span in (Y_P1_SOURCE, Y_P2_SOURCE):
    box("m3", p_top[1].span()[0], span[0], X_VDDA[1], span[1])
stack("m3", "m5", X_VDDA[0], Y_P2_SOURCE[0] + 300, X_VDDA[1], Y_VDDA[1])
# both loads, 4 mA at ff_hot, come down the bar, so its Metal4 and Metal5
# also cover xmb3
for name in ("m4", "m5"):
    box(name, X_VDDA[0] - 1700, Y_P2_SOURCE[0] + 300, X_VDDA[1], Y_VDDA[1])

# x1 in the channel: the upper left and lower right buses are the signal
# cell's, joined in Metal2 at the centre; the dummy cell's cross there once
# in Metal3. Half a load, 1 mA at ff_hot, goes through each join.
Y_P1_DRAIN = (YP1 + P_DRAIN[0], YP1 + P_DRAIN[1])
Y_P2_DRAIN = (YP2 - P_DRAIN[1], YP2 - P_DRAIN[0])
x_centre = p_top[1].span()[1] + 500
X_CORE_X1 = {"dum": (35000, 36800), "sig": (37400, 39200)}
X_X1 = {"sig": (134000, 134400), "dum": (134800, 135200)}     # in the output column

top_dum = p_top[2].xs(1)
bot_dum = p_bot[1].xs(1)
box("m2", X_CORE_X1["sig"][0], Y_P1_DRAIN[0], x_centre + 550, Y_P1_DRAIN[1])
box("m2", x_centre - 550, Y_P2_DRAIN[0], X_X1["sig"][1], Y_P2_DRAIN[1])
box("m2", x_centre - 550, Y_P2_DRAIN[0], x_centre + 550, Y_P1_DRAIN[1])
box("m2", min(top_dum) - 150, Y_P1_DRAIN[0], X_X1["dum"][1], Y_P1_DRAIN[1])
box("m2", X_CORE_X1["dum"][0], Y_P2_DRAIN[0], max(bot_dum) + 150, Y_P2_DRAIN[1])
# a whole load's current, 2 mA at ff_hot, enters each bus at its left end,
# so Metal3 doubles the bus up to the crossing
box("m3", X_CORE_X1["sig"][0], Y_P1_DRAIN[0], x_centre - 600, Y_P1_DRAIN[1])
box("m3", X_CORE_X1["dum"][0], Y_P2_DRAIN[0], max(bot_dum) - 1200, Y_P2_DRAIN[1])
cuts("via2", X_CORE_X1["sig"][1] + 500, Y_P1_DRAIN[0] + 50, x_centre - 650, Y_P1_DRAIN[1] - 50)
cuts("via2", X_CORE_X1["dum"][1] + 500, Y_P2_DRAIN[0] + 50, max(bot_dum) - 1700, Y_P2_DRAIN[1] - 50)
Y_JUMP = mid((Y_P2_DRAIN[1], Y_P1_DRAIN[0]))

# a well tie across the channel under the jumps: with 26 um fingers the
# middle of each row is otherwise more than 20 um from the ring (LU.a)
pcell(world.sub(QUAD_RING[0] + 1000, Y_JUMP - 400), "ntap1", {"w": f"{(QUAD_RING[2] - QUAD_RING[0] - 2000) / 1000:g}u", "l": "0.8u"})
box("m1", QUAD_RING[0] + 30, Y_JUMP - 370, QUAD_RING[2] - 30, Y_JUMP + 370)
x_jump = (min(top_dum) + 600, max(bot_dum) - 600)
stack("m2", "m3", x_jump[0] - 600, Y_P1_DRAIN[0], x_jump[0] + 600, Y_P1_DRAIN[1])
stack("m2", "m3", x_jump[1] - 600, Y_P2_DRAIN[0], x_jump[1] + 600, Y_P2_DRAIN[1])
box("m3", x_jump[0] - 600, Y_JUMP - 600, x_jump[0] + 600, Y_P1_DRAIN[1])
box("m3", x_jump[1] - 600, Y_JUMP - 600, x_jump[0] + 600, Y_JUMP + 600)
box("m3", x_jump[1] - 600, Y_P2_DRAIN[0], x_jump[1] + 600, Y_JUMP + 600)

# x1 from the cascodes down the gap between the core and the quad
box("m3", min(dum_drains) + 250, Y_X1_DUM[0], X_CORE_X1["dum"][1], Y_X1_DUM[1])
stack("m2", "m3", max(dum_drains) - 1000, Y_X1_DUM[0], max(dum_drains) + 250, Y_X1_DUM[1])
box("m3", X_CORE_X1["dum"][0], Y_P2_DRAIN[0], X_CORE_X1["dum"][1], Y_X1_DUM[1])
stack("m2", "m3", X_CORE_X1["dum"][0], Y_P2_DRAIN[0], X_CORE_X1["dum"][1], Y_P2_DRAIN[1])
box("m2", max(sig_drains), Y_X1_SIG[0], X_CORE_X1["sig"][1], Y_X1_SIG[1])
stack("m2", "m3", X_CORE_X1["sig"][0], Y_X1_SIG[0], X_CORE_X1["sig"][1], Y_X1_SIG[1])
box("m3", X_CORE_X1["sig"][0], Y_P1_DRAIN[0], X_CORE_X1["sig"][1], Y_X1_SIG[1])
stack("m2", "m3", X_CORE_X1["sig"][0], Y_P1_DRAIN[0], X_CORE_X1["sig"][1], Y_P1_DRAIN[1])

# output stages. The NMOS part (xm7, xrs, the power-down pull-downs and xrz)
# sits in its own guard ring under the PMOS row (xm5, the x1 pull-ups and
# xm8), so dd runs straight down from xm5 to xm7 and out from xm8 to xm7.
OUT_RING = ring("ptap1", 133000, 67600, 171680, 79600)
Y5 = 80200 + 1000 + 1700 - P_DRAIN[0]
OUT_WELL = ring("ntap1", 133000, 80200, 171680, Y5 + P_FINGER + 2500)

Y7 = 73200
row5 = world.sub(0, Y5)
row7 = world.sub(0, Y7)
m5 = {"sig": mos_unit(row5, 135700, "pmos", 80000, 200, 4), "dum": mos_unit(row5, 141640, "pmos", 80000, 200, 4)}
m8 = {"sig": mos_unit(row5, 155000, "pmos", 78000, 1600, 3), "dum": mos_unit(row5, 162240, "pmos", 78000, 1600, 3)}
m7 = {"sig": mos_unit(row7, 141600, "nmos", 12000, 130, 4), "dum": mos_unit(row7, 144940, "nmos", 12000, 130, 4)}
pdd = {"sig": mos_unit(row7, 152600, "nmos", 500, 130, 1), "dum": mos_unit(row7, 154410, "nmos", 500, 130, 1)}
Y_PX1 = Y5 + 20200
px1_row = world.sub(0, Y_PX1, mirror_y=True)
px1 = {"sig": mos_unit(px1_row, 147580, "pmos", 500, 130, 1), "dum": mos_unit(px1_row, 149390, "pmos", 500, 130, 1)}

for unit in list(m5.values()) + list(m8.values()):
    unit.gate_strap()
    for k in range(unit.ng + 1):
        unit.widen(k, 130)
        if k % 2 == 0:
            unit.source(k, P_SOURCE[1], half=130)
        else:
            unit.drain(k, P_DRAIN[0])
row5.box("m1", OUT_WELL[0] + 500, P_SOURCE[0], OUT_WELL[2] - 500, P_SOURCE[1])

# xm7 sinks up to 1.3 mA at ff_hot, 0.65 mA in a drain strip, so every strip
# has Metal2 and Metal3 over it. The two outputs leave on separate buses: the
# signal cell's in Metal2 and Metal3 lowest, the dummy cell's in Metal2 and
# Metal4 above it, then the vssa bus in Metal1 under a Metal4 strap.
N7_SOURCE = (-1200, -400)
N7_OUT = {"dum": (-2300, -1500), "sig": (-3400, -2600)}
Y_OUT = {cell: (Y7 + span[0], Y7 + span[1]) for cell, span in N7_OUT.items()}
Y_VSSA7 = (Y7 - 1200, Y7 - 300)

for cell, unit in m7.items():
    unit.gate_strap()
    for k in range(unit.ng + 1):
        x = unit.strip(k)
        unit.widen(k, 140)
        # the rails stop short of the finger ends to keep off the strap's vias
        unit.frame.box("m3", x - 100, 0, x + 100, unit.finger - 200)
        unit.rail(k, 0, unit.finger - 200)
        cuts("via2", x - 95, 300, x + 95, unit.finger - 300, unit.frame)
        if k % 2 == 0:
            unit.source(k, N7_SOURCE[0], half=140)
            stack("m1", "m4", x - 130, N7_SOURCE[0] + 50, x + 130, N7_SOURCE[1] - 50, unit.frame)
            unit.frame.box("m2", x - 100, N7_SOURCE[1] - 100, x + 100, 0)
            unit.frame.box("m3", x - 100, N7_SOURCE[1] - 100, x + 100, 0)
        else:
            bottom = N7_OUT[cell][0]
            unit.frame.box("m2", x - 150, bottom, x + 150, 0)
            unit.frame.box("m3", x - 150, bottom if cell == "sig" else N7_OUT["dum"][0], x + 150, 0)
            if cell == "dum":
                stack("m3", "m4", x - 150, N7_OUT["dum"][0], x + 150, N7_OUT["dum"][1], unit.frame)
for unit in pdd.values():
    unit.gate_strap()
    unit.source(0, N7_SOURCE[0])
    stack("m1", "m4", unit.strip(0) - 130, N7_SOURCE[0] + 50, unit.strip(0) + 130, N7_SOURCE[1] - 50, unit.frame)
box("m1", OUT_RING[0] + 500, Y7 + N7_SOURCE[0], pdd["dum"].span()[1], Y7 + N7_SOURCE[1])
box("m4", OUT_RING[0] - 1000, Y_VSSA7[0], pdd["dum"].span()[1], Y_VSSA7[1])

# output buses and their pins at the right edge
out_x0 = {cell: min(unit.xs(1)) - 150 for cell, unit in m7.items()}
box("m2", out_x0["sig"], Y_OUT["sig"][0], W_OUTER, Y_OUT["sig"][1])
box("m3", out_x0["sig"], Y_OUT["sig"][0], W_OUTER, Y_OUT["sig"][1])
box("m2", out_x0["dum"], Y_OUT["dum"][0], W_OUTER, Y_OUT["dum"][1])
box("m4", out_x0["dum"], Y_OUT["dum"][0], W_OUTER, Y_OUT["dum"][1])
for cell in ("sig", "dum"):
    stack("m2", "m4" if cell == "dum" else "m3", W_OUTER - 1500, Y_OUT[cell][0], W_OUTER, Y_OUT[cell][1])

# xrs between out and dd, xrz between x1 and xcx1
X_RS = {"sig": 148500, "dum": 150400}
X_RZ = {"sig": 135400, "dum": 138300}
Y_RS, Y_RZ = 70400, 74000
for cell in ("sig", "dum"):
    pcell(world.sub(X_RS[cell], Y_RS), "rppd", {"w": "1u", "l": "5.8u"})
    pcell(world.sub(X_RZ[cell], Y_RZ), "rppd", {"w": "2u", "l": "1u"})
rs_head = {cell: {"low": (X_RS[cell] + 20, Y_RS - 430, X_RS[cell] + 980, Y_RS - 130),
                  "high": (X_RS[cell] + 20, Y_RS + 5930, X_RS[cell] + 980, Y_RS + 6230)} for cell in X_RS}
rz_head = {cell: {"low": (X_RZ[cell] + 20, Y_RZ - 430, X_RZ[cell] + 1980, Y_RZ - 130),
                  "high": (X_RZ[cell] + 20, Y_RZ + 1130, X_RZ[cell] + 1980, Y_RZ + 1430)} for cell in X_RZ}

# xrs low ends onto the output buses
hx1, hy1, hx2, hy2 = rs_head["sig"]["low"]
stack("m1", "m2", hx1, Y_OUT["sig"][0], hx2, hy2)
hx1, hy1, hx2, hy2 = rs_head["dum"]["low"]
box("m1", hx1, hy1, hx2, Y_OUT["dum"][1])
stack("m1", "m2", hx1, Y_OUT["dum"][0], hx2, Y_OUT["dum"][1])

# dd: the signal cell's in Metal3 over the dummy cell's in Metal2
Y_DD = {"dum": (77000, 77400), "sig": (77700, 78100)}
for unit in m5.values():
    xs = unit.xs(1)
    box("m2", min(xs) - 150, Y5 + P_DRAIN[0], max(xs) + 150, Y5 + P_DRAIN[1])
for unit in m8.values():
    xs = unit.xs(1)
    box("m2", min(xs) - 150, Y5 + P_DRAIN[0], max(xs) + 150, Y5 + P_DRAIN[1])

x_dd = {"sig": m5["sig"].xs(1)[1], "dum": m5["dum"].xs(1)[1]}
stack("m2", "m3", x_dd["sig"] - 200, Y5 + P_DRAIN[0], x_dd["sig"] + 200, Y5 + P_DRAIN[0] + 700)
box("m3", x_dd["sig"] - 200, Y_DD["sig"][0], x_dd["sig"] + 200, Y5 + P_DRAIN[0] + 700)
box("m2", x_dd["dum"] - 200, Y_DD["dum"][0], x_dd["dum"] + 200, Y5 + P_DRAIN[0])
dd_ends = {"sig": [], "dum": []}
for cell in ("sig", "dum"):
    strap = m7[cell].strap_mid()
    strap_via(strap.x, strap.y)
    hx1, hy1, hx2, hy2 = rs_head[cell]["high"]
    box("via1", mid((hx1, hx2)) - 95, mid((hy1, hy2)) - 95, mid((hx1, hx2)) + 95, mid((hy1, hy2)) + 95)
    dd_ends[cell] = [strap.x, mid((hx1, hx2))]
    for x, y in zip(dd_ends[cell], (strap.y, mid((hy1, hy2)))):
        box("m2", x - 200, y - 145, x + 200, Y_DD["dum"][1] if cell == "dum" else 76700)
        if cell == "sig":
            stack("m2", "m3", x - 200, 76300, x + 200, 76700)
            box("m3", x - 200, 76300, x + 200, Y_DD["sig"][1])
# xpdd drains climb past the xpdd straps
for cell, unit in pdd.items():
    x = unit.strip(1)
    unit.rail(1, 0, Y_DD["dum"][1] - Y7 if cell == "dum" else 76700 - Y7)
    unit.frame.box("m1", x - 105, 0, x + 105, unit.finger)
    unit.frame.box("via1", x - 95, 155, x + 95, 345)
    if cell == "sig":
        stack("m2", "m3", unit.frame.x(x) - 200, 76300, unit.frame.x(x) + 200, 76700)
        box("m3", unit.frame.x(x) - 200, 76300, unit.frame.x(x) + 200, Y_DD["sig"][1])
    dd_ends[cell].append(unit.frame.x(x))
for cell in ("sig", "dum"):
    xs = dd_ends[cell] + [x_dd[cell]]
    box("m3" if cell == "sig" else "m2", min(xs) - 200, Y_DD[cell][0], max(xs) + 200, Y_DD[cell][1])

# x1 from the channel into the output column: to the xm5 gates, the
# pull-ups and the xrz ends. The dummy cell's runs in Metal3 where it
# crosses the signal cell's.
Y_X1_LINE = {"sig": (Y_PX1 + 800, Y_PX1 + 1200), "dum": (Y_PX1 + 1600, Y_PX1 + 2000)}
Y_EXIT = {"sig": Y_P2_DRAIN, "dum": Y_P1_DRAIN}
for cell in ("sig", "dum"):
    stack("m2", "m3", X_X1[cell][0], Y_EXIT[cell][0], X_X1[cell][1], Y_EXIT[cell][1])
rz_top = {"sig": (75130, 75430), "dum": (75900, 76300)}
box("m3", X_X1["sig"][0], rz_top["sig"][0], X_X1["sig"][1], Y_X1_LINE["sig"][1])
box("m3", X_X1["dum"][0], rz_top["dum"][0], X_X1["dum"][1], Y_X1_LINE["dum"][1])
stack("m2", "m3", X_X1["sig"][0], rz_top["sig"][0] - 100, X_X1["sig"][1], rz_top["sig"][1] + 100)
stack("m2", "m3", X_X1["dum"][0], rz_top["dum"][0], X_X1["dum"][1], rz_top["dum"][1])
for cell in ("sig", "dum"):
    hx1, hy1, hx2, hy2 = rz_head[cell]["high"]
    box("m2", X_X1[cell][0], rz_top[cell][0], hx2, rz_top[cell][1])
    box("m1", hx1, hy1, hx2, rz_top[cell][1])
    stack("m1", "m2", hx1, rz_top[cell][0], hx2, rz_top[cell][1])

px1_drain = {cell: unit.frame.x(unit.strip(1)) for cell, unit in px1.items()}
stack("m2", "m3", X_X1["sig"][0], Y_X1_LINE["sig"][0], X_X1["sig"][1], Y_X1_LINE["sig"][1])
box("m2", X_X1["sig"][0], Y_X1_LINE["sig"][0], px1_drain["sig"] + 105, Y_X1_LINE["sig"][1])
box("m3", X_X1["dum"][0], Y_X1_LINE["dum"][0], px1_drain["dum"] + 200, Y_X1_LINE["dum"][1])
strap = m5["sig"].strap_mid()
strap_via(strap.x, strap.y)
box("m2", strap.x - 200, strap.y - 145, strap.x + 200, Y_X1_LINE["sig"][1])
strap = m5["dum"].strap_mid()
stack("m1", "m3", strap.x - 320, strap.y - 120, strap.x + 320, strap.y + 120)
box("m3", strap.x - 200, strap.y - 120, strap.x + 200, Y_X1_LINE["dum"][1])

# pull-ups: drains up to x1, sources over to the ring in Metal2, gates
# joined and out to pdn_b on the right in Metal2 over xm8
Y_PX1_VDDA = (Y_PX1 + 150, Y_PX1 + 450)
for cell, unit in px1.items():
    unit.gate_strap()
    xs, xd = unit.strip(0), unit.strip(1)
    unit.frame.box("m1", xs - 105, -500, xs + 105, 0)
    unit.frame.box("via1", xs - 95, -395, xs + 95, -205)
    if cell == "sig":
        unit.frame.box("m1", xd - 105, -1200, xd + 105, 0)
        unit.frame.box("via1", xd - 95, -1095, xd + 95, -905)
    else:
        unit.frame.box("m1", xd - 105, -2000, xd + 105, 0)
        stack("m1", "m3", xd - 200, -2000, xd + 200, -1600, unit.frame)
box("m2", px1["sig"].span()[0], Y_PX1_VDDA[0], OUT_WELL[2] - 100, Y_PX1_VDDA[1])
stack("m1", "m2", OUT_WELL[2] - 900, Y_PX1_VDDA[0], OUT_WELL[2] - 100, Y_PX1_VDDA[1])

X_PDN_B, X_PDN = (169200, 169600), (169900, 170300)
y_px1 = px1["sig"].strap_mid().y
x_px1_gate = px1["dum"].span()[1] + 600
box("m1", px1["sig"].span()[0] + 200, y_px1 - 120, x_px1_gate + 200, y_px1 + 120)
strap_via(x_px1_gate, y_px1)
box("m2", x_px1_gate - 200, y_px1 - 200, X_PDN_B[1] + 50, y_px1 + 200)
stack("m2", "m3", X_PDN_B[0] - 50, y_px1 - 260, X_PDN_B[1] + 50, y_px1 + 260)
y_pdd = pdd["sig"].strap_mid().y
box("m1", pdd["sig"].span()[0] + 200, y_pdd - 120, X_PDN[1], y_pdd + 120)
stack("m1", "m3", X_PDN[0] - 50, y_pdd - 260, X_PDN[1] + 50, y_pdd + 260)

# xm8 drains straight down from their buses onto the output buses
X_OUT_DOWN = {"sig": (160000, 161000), "dum": (164300, 165300)}
stack("m2", "m3", X_OUT_DOWN["sig"][0], Y5 + P_DRAIN[0], X_OUT_DOWN["sig"][1], Y5 + P_DRAIN[1])
box("m3", X_OUT_DOWN["sig"][0], Y_OUT["sig"][0], X_OUT_DOWN["sig"][1], Y5 + P_DRAIN[1])
stack("m2", "m3", X_OUT_DOWN["dum"][0], Y5 + P_DRAIN[0], X_OUT_DOWN["dum"][1], Y5 + P_DRAIN[1])
box("m3", X_OUT_DOWN["dum"][0], Y_OUT["dum"][0], X_OUT_DOWN["dum"][1], Y5 + P_DRAIN[1])
stack("m2", "m3", X_OUT_DOWN["dum"][0], Y_OUT["dum"][0], X_OUT_DOWN["dum"][1], Y_OUT["dum"][1])

# out pull-downs, one under each xm8 drop with its drain stacked up into the
# drop, so both outputs take the same load. Their gate straps lie on the pdn
# line of the xpdd straps.
pout = {cell: mos_unit(row7, X_OUT_DOWN[cell][0] - 160, "nmos", 500, 130, 1) for cell in ("sig", "dum")}
for unit in pout.values():
    unit.gate_strap()
    unit.source(0, N7_SOURCE[0])
    x = unit.strip(1)
    unit.frame.box("m1", x - 105, 0, x + 105, unit.finger)
    unit.frame.box("via1", x - 95, 155, x + 95, 345)
    stack("m2", "m3", x - 200, 0, x + 200, unit.finger, unit.frame)
box("m1", pdd["dum"].span()[1] - 200, Y7 + N7_SOURCE[0], pout["dum"].span()[1], Y7 + N7_SOURCE[1])

# pbias: a Metal3 bar over the right side of the quad's ring joins the lower
# and upper load straps. xmb3's strap sits under the upper one's Metal2.
X_PBIAS = (X_VDDA[1] + 400, X_VDDA[1] + 800)
y_low = YP2 - p_bot[2].strap_y()
y_high = YP1 + p_top[2].strap_y()
box("m3", X_PBIAS[0], y_low - 200, X_PBIAS[1], y_high + 200)
for y, unit in ((y_low, p_bot[2]), (y_high, p_top[2])):
    x_strap = unit.frame.x(unit.strap[1]) - 400
    strap_via(x_strap, y)
    box("m2", x_strap - 145, y - 200, X_PBIAS[1], y + 200)
    stack("m2", "m3", X_PBIAS[0], y - 200, X_PBIAS[1], y + 200)
strap_via(p_top[4].strap_mid().x, y_high)

# vssa: a Metal4 strap from the port at the left edge over the input core's
# source bus and the quad, down into the output stages' source bus
box("m4", 0, VSSA_Y[0], OUT_RING[0] + 1000, VSSA_Y[1])
box("m4", OUT_RING[0] - 1000, Y_VSSA7[0], OUT_RING[0] + 1000, VSSA_Y[1])
stack("m1", "m4", 100, VSSA_Y[0] + 100, 900, VSSA_Y[1] - 100)
stack("m1", "m4", CORE_RING[0] + 100, VSSA_Y[0] + 100, CORE_RING[0] + 900, VSSA_Y[1] - 100)

# feedback resistors, one rsil PCell each (w 1 um, l 144.4 um as in the
# schematic), side by side between two dummies whose ends are tied to vssa
XR = 5000
YR = {"dummy_low": 60000, "sig": 62000, "dum": 64000, "dummy_high": 66000}
for name, y in YR.items():
    pcell(Frame(pya.Trans(3, False, XR, y)), "rsil", {"w": "1u", "l": "144.4u"})
    if name.startswith("dummy"):
        box("m1", 30, y - 980, XR - 70, y - 20)
        box("m1", XR + 144470, y - 980, W_OUTER - 30, y - 20)

# summing nodes: both run down the left edge in Metal2, sum_sig from the A
# straps and sum_dum from the joined B straps, past their resistors' ends to
# the bottom plates of their C_F; sum_dum goes on to the top plate of xcdum
X_SUM = {"dum": (1200, 1500), "sig": (3300, 3600)}
Y_SUM_SIG = (69400, 69800)
Y_SUM_DUM = (68700, 69100)
for unit in (inputs[0], inputs[3]):
    strap = unit.strap_mid()
    strap_via(strap.x, strap.y)
    box("m2", strap.x - 145, Y_SUM_SIG[0], strap.x + 145, strap.y + 145)
box("m2", X_SUM["sig"][0], Y_SUM_SIG[0], inputs[3].strap_mid().x + 145, Y_SUM_SIG[1])
b_left, b_right = inputs[1].strap_mid(), inputs[2].strap_mid()
box("m1", b_left.x, b_left.y - 120, b_right.x, b_left.y + 120)
x_b = (b_left.x + b_right.x) / 2
via("m1", "m3", x_b, b_left.y, nx=2)
box("m3", x_b - 200, Y_SUM_DUM[0], x_b + 200, b_left.y)
box("m3", X_SUM["dum"][0], Y_SUM_DUM[0], x_b + 200, Y_SUM_DUM[1])
stack("m2", "m3", X_SUM["dum"][0], Y_SUM_DUM[0], X_SUM["dum"][1], Y_SUM_DUM[1])

Y_CF = {"sig": 36300, "dum": 17700}
X_CF = 4600
Y_CDUM = 4000
X_CDUM = 26600
Y_CX1 = 8300
X_CX1 = {"sig": 77300, "dum": 123700}
box("m2", X_SUM["sig"][0], 42500, X_SUM["sig"][1], Y_SUM_SIG[1])
box("m2", X_SUM["dum"][0], 7800, X_SUM["dum"][1], Y_SUM_DUM[1])
for cell, y in (("sig", YR["sig"]), ("dum", YR["dum"])):
    box("m1", X_SUM[cell][0] - 50, y - 900, XR - 70, y - 100)
    stack("m1", "m2", X_SUM[cell][0], y - 900, X_SUM[cell][1], y - 100)

# capacitors: C_F of both cells in a column at the left, then xcdum and xcx1
for cell in ("sig", "dum"):
    pcell(world.sub(X_CF, Y_CF[cell]), "cmim", {"w": "16u", "l": "16u"})
    pcell(world.sub(X_CX1[cell], Y_CX1), "cmim", {"w": "44u", "l": "44u"})
pcell(world.sub(X_CDUM, Y_CDUM), "cmim", {"w": "48.3u", "l": "48.3u"})

# C_F bottom plates to the summing nodes
stack("m2", "m5", X_SUM["sig"][0], Y_CF["sig"] + 6500, X_CF - 300, Y_CF["sig"] + 9500)
stack("m2", "m5", X_SUM["dum"][0], Y_CF["dum"] + 6500, X_CF - 300, Y_CF["dum"] + 9500)

# xcdum: top plate out to the left onto sum_dum, bottom plate down to the ring
box("tm1", 21800, 7000, X_CDUM + 3000, 9000)
stack("m2", "tm1", 21800, 7000, 25400, 9000)
box("m2", X_SUM["dum"][0], 7800, 21800, 8200)
stack("m1", "m5", X_CDUM + 3000, 1300, X_CDUM + 45000, Y_CDUM - 500)
box("m1", X_CDUM + 3000, 500, X_CDUM + 45000, 1300)

# C_F top plates out to the right onto the feedback ends, which come back
# from the resistors along a channel under them, fb_sig above fb_dum
Y_FB_TRACK = {"sig": (56000, 57000), "dum": (54000, 55000)}
X_FB_DOWN = {"sig": (22200, 23000), "dum": (24000, 24800)}
X_FB_UP = {"sig": (150000, 150800), "dum": (152000, 152800)}
for cell in ("sig", "dum"):
    y = Y_CF[cell] + 7000
    box("tm1", X_CF + 12000, y, 23500, y + 2000)
    stack("m4", "tm1", 21800, y, 23500, y + 2000)
    box("m4", X_FB_DOWN[cell][0], y + 500, X_FB_DOWN[cell][1], Y_FB_TRACK[cell][1])
    box("m4", 23000, y + 500, X_FB_DOWN[cell][1], y + 1500)
    box("m4", X_FB_DOWN[cell][0], Y_FB_TRACK[cell][0], X_FB_UP[cell][1], Y_FB_TRACK[cell][1])
    yr = YR[cell]
    box("m4", X_FB_UP[cell][0], Y_FB_TRACK[cell][0], X_FB_UP[cell][1], yr - 100)
    box("m1", XR + 144470, yr - 900, X_FB_UP[cell][1], yr - 100)
    stack("m1", "m4", X_FB_UP[cell][0], yr - 900, X_FB_UP[cell][1], yr - 100)
    box("m3", X_FB_UP[cell][0], yr - 900, W_OUTER, yr - 100)

# xcx1: bottom plates bridged and tied to vdda down the right edge; top plates
# out at the top in Metal5 to xrz
box("m5", X_CX1["sig"] + 44000, Y_CX1 - 600, X_CX1["dum"], Y_CX1 + 44600)
box("m5", X_CX1["dum"] + 43000, Y_CX1 + 43000, 171600, Y_CX1 + 44600)
box("m5", 169600, Y_CX1 + 43000, 171600, OUT_WELL[1] + 900)
stack("m1", "m5", OUT_WELL[2] - 980, OUT_WELL[1] + 100, OUT_WELL[2] - 80, OUT_WELL[1] + 900)
X_XZ = {"sig": (135900, 136900), "dum": (139500, 140500)}
X_XZ_EXIT = {"sig": (117000, 120000), "dum": (138500, 141500)}
Y_XZ_EXIT = (Y_CX1 + 44000 + 1200, Y_CX1 + 44000 + 3200)
for cell in ("sig", "dum"):
    left, right = X_XZ_EXIT[cell]
    box("tm1", left, Y_XZ_EXIT[0] - 5000, right, Y_XZ_EXIT[1])
    stack("m5", "tm1", left, Y_XZ_EXIT[0], right, Y_XZ_EXIT[1])
    hx1, hy1, hx2, hy2 = rz_head[cell]["low"]
    stack("m1", "m5", hx1, hy1 - 170, hx2, hy2 + 130)
    box("m5", X_XZ[cell][0], Y_XZ_EXIT[0], X_XZ[cell][1], hy2 + 130)
box("m5", X_XZ_EXIT["sig"][0], Y_XZ_EXIT[0], X_XZ["sig"][1], Y_XZ_EXIT[0] + 1000)

# load and cascode bias, with the power-down switches of the bias lines: an
# NMOS ring and a PMOS ring between the quad and the output stages. Every
# terminal is taken up in Metal2 to its own Metal3 line above the rows; pbias
# joins the quad's bar on the left and leaves on the right with pdn and pdn_b,
# and vcas goes on in Metal2 over the quad to the cascode strap.
Y_BIAS = QUAD_RING[3] - 19600
B_SOURCE = (-1200, -400)
LINE = {net: (Y_BIAS + 13900 + 700 * i, Y_BIAS + 14300 + 700 * i) for i, net in enumerate(("pbias", "vcas", "ib", "pdn", "pdn_b"))}
X_BIAS_N = QUAD_RING[2] + 1500
BIAS_N_RING = ring("ptap1", X_BIAS_N, Y_BIAS - 3200, X_BIAS_N + 21760, Y_BIAS + 18600)
X_BIAS_P = BIAS_N_RING[2] + 1440
BIAS_P_RING = ring("ntap1", X_BIAS_P, Y_BIAS - 3200, X_BIAS_P + 10000, Y_BIAS + 18600)
brow = world.sub(0, Y_BIAS)
bias = {
    "mb4": mos_unit(brow, X_BIAS_N + 2200, "nmos", 800, 200, 1),
    "mo2": mos_unit(brow, X_BIAS_N + 4580, "nmos", 500, 130, 1),
    "mb1": mos_unit(brow, X_BIAS_N + 6890, "nmos", 4000, 4000, 1),
    "mb2": mos_unit(brow, X_BIAS_N + 12570, "nmos", 12000, 4000, 1),
    "mo3": mos_unit(brow, X_BIAS_N + 18750, "nmos", 500, 130, 1),
    "mb5": mos_unit(brow, X_BIAS_P + 2700, "pmos", 13000, 1600, 1),
    "mo1": mos_unit(brow, X_BIAS_P + 6480, "pmos", 1000, 130, 1),
}
for ring_box in (BIAS_N_RING, BIAS_P_RING):
    box("m1", ring_box[0] + 500, Y_BIAS + B_SOURCE[0], ring_box[2] - 500, Y_BIAS + B_SOURCE[1])
stubs = []


def stub(x, y, net):
    # Metal2 from a via at (x, y) up to the net's line
    box("m2", x - 145, y - 145, x + 145, LINE[net][1])
    stack("m2", "m3", x - 145, LINE[net][0], x + 145, LINE[net][1])
    stubs.append((net, x))


def gate(unit, net, at=None):
    # a via on the strap, at its middle or at a given local x
    x = unit.frame.x(mid(unit.strap) if at is None else at)
    y = Y_BIAS + unit.strap_y()
    strap_via(x, y)
    stub(x, y, net)


def drain_up(unit, k, net):
    x = unit.strip(k)
    unit.frame.box("m1", x - 105, 0, x + 105, unit.finger)
    cuts("via1", x - 95, 150, x + 95, unit.finger - 150, unit.frame)
    stub(unit.frame.x(x), Y_BIAS + 150, net)


for name, unit in bias.items():
    unit.gate_strap()
    for k in range(0, unit.ng + 1, 2):
        unit.source(k, B_SOURCE[0])
bias["mb4"].up(1)
gate(bias["mb4"], "vcas")
unit = bias["mo2"]
unit.frame.box("m1", -800, unit.finger + 220, unit.strap[1], unit.finger + 460)
gate(unit, "pdn", at=-600)
drain_up(unit, 1, "ib")
bias["mb1"].up(1)
gate(bias["mb1"], "ib")
gate(bias["mb2"], "ib")
drain_up(bias["mb2"], 1, "pbias")
unit = bias["mo3"]
unit.frame.box("m1", -800, unit.finger + 220, unit.strap[1], unit.finger + 460)
gate(unit, "pdn", at=-600)
drain_up(unit, 1, "vcas")
gate(bias["mb5"], "pbias", at=800)
drain_up(bias["mb5"], 1, "vcas")
unit = bias["mo1"]
unit.frame.box("m1", -800, unit.finger + 220, unit.strap[1], unit.finger + 460)
gate(unit, "pdn_b", at=-600)
drain_up(unit, 1, "pbias")

# lines, and the exits on the right
X_BIAS_EXIT = {net: (BIAS_P_RING[2] + 400 + 800 * i, BIAS_P_RING[2] + 800 + 800 * i) for i, net in enumerate(("pbias", "pdn", "pdn_b"))}
Y_LONG = {"pdn": (OUT_WELL[3] + 900, OUT_WELL[3] + 1300), "pdn_b": (OUT_WELL[3] + 1700, OUT_WELL[3] + 2100)}
for net, span in LINE.items():
    xs = [x for name, x in stubs if name == net]
    x_left = X_PBIAS[0] if net == "pbias" else min(xs) - 145
    x_right = X_BIAS_EXIT[net][1] if net in X_BIAS_EXIT else max(xs) + 145
    box("m3", x_left, span[0], x_right, span[1])
for net, x_down in (("pdn", X_PDN), ("pdn_b", X_PDN_B)):
    left, right = X_BIAS_EXIT[net]
    box("m3", left, Y_LONG[net][0], right, LINE[net][1])
    stack("m3", "m4", left, Y_LONG[net][0], right, Y_LONG[net][1])
    box("m4", left, Y_LONG[net][0], x_down[1], Y_LONG[net][1])
    stack("m3", "m4", x_down[0], Y_LONG[net][0], x_down[1], Y_LONG[net][1])
    y_end = y_pdd if net == "pdn" else y_px1
    box("m3", x_down[0], y_end, x_down[1], Y_LONG[net][1])

# pbias down to the xm8 straps
Y_PBIAS = m8["sig"].strap_mid().y
for unit in m8.values():
    strap = unit.strap_mid()
    strap_via(strap.x, strap.y)
box("m3", X_BIAS_EXIT["pbias"][0], Y_PBIAS - 200, X_BIAS_EXIT["pbias"][1], LINE["pbias"][1])
stack("m2", "m3", X_BIAS_EXIT["pbias"][0], Y_PBIAS - 200, X_BIAS_EXIT["pbias"][1], Y_PBIAS + 200)
box("m2", X_BIAS_EXIT["pbias"][0], Y_PBIAS - 200, m8["dum"].strap_mid().x + 200, Y_PBIAS + 200)

# vcas from xmb4's stub in Metal2 over the quad and down to the cascode strap
x_mb4 = min(x for name, x in stubs if name == "vcas")
box("m2", X_VCAS - 200, LINE["vcas"][0], x_mb4, LINE["vcas"][1])
box("m2", X_VCAS - 200, Y_VCAS - 145, X_VCAS + 200, LINE["vcas"][1])

# the bias NMOS ring takes vssa from the outer ring above it
for dx in (1000, 10000, 19000):
    box("m1", X_BIAS_N + dx, BIAS_N_RING[3] - 200, X_BIAS_N + dx + 800, H_OUTER - 800)

# vdda: a Metal5 strap over the top of the block, fed by the quad's bar and
# tied to the bias PMOS ring and the output stages' ring
box("m5", QUAD_RING[0], Y_VDDA[0], 160000, Y_VDDA[1])
box("m5", OUT_WELL[0] + 500, OUT_WELL[3] - 900, 160000, Y_VDDA[1])
stack("m1", "m5", BIAS_P_RING[0] + 600, BIAS_P_RING[3] - 900, BIAS_P_RING[2] - 600, BIAS_P_RING[3] - 100)
stack("m1", "m5", OUT_WELL[0] + 500, OUT_WELL[3] - 900, 160000, OUT_WELL[3] - 100)

# outer substrate ring
OUTER = ring("ptap1", 0, 0, W_OUTER, H_OUTER)

# ports, in the subcircuit's order
label("m5", "vdda", 60000, mid(Y_VDDA))
label("m4", "vssa", 500, mid(VSSA_Y))
label("m3", "pdn", X_BIAS_N + 10000, mid(LINE["pdn"]))
label("m3", "pdn_b", X_BIAS_P + 8000, mid(LINE["pdn_b"]))
label("m3", "ib", X_BIAS_N + 10000, mid(LINE["ib"]))
label("m2", "sum_sig", mid(X_SUM["sig"]), 50000)
label("m2", "sum_dum", mid(X_SUM["dum"]), 50000)
label("m3", "tia_out", W_OUTER - 700, mid(Y_OUT["sig"]))
label("m4", "tia_ref", W_OUTER - 700, mid(Y_OUT["dum"]))
label("m3", "fb_sig", W_OUTER - 700, YR["sig"] - 500)
label("m3", "fb_dum", W_OUTER - 700, YR["dum"] - 500)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
