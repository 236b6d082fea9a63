import os

import klayout.db as db

# LAYERS
DIFF, TAP, POLY, LICON = (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA1 = (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3 = (69, 20), (69, 44), (70, 20)
NSDM, PSDM, NPC = (93, 44), (94, 20), (95, 20)
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# DEVICE GRID (nm)
WIDTH = 5000     # finger width of every device
SD = 280         # source or drain strip, one licon column
SINK_L = 500
SHORT_L = 150
SINK_PITCH = SD + SINK_L
SHORT_PITCH = SD + SHORT_L
UNIT = 4 * SINK_PITCH   # one sink unit of four fingers, and the CG unit above it
PATTERN = "ABBAABBA"

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
quad_cell = layout.create_cell("quad")


class Pen:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(pen, layer, x1, y1, x2, y2, size, space):
    columns = max(1, (x2 - x1 + space) // (size + space))
    rows = max(1, (y2 - y1 + space) // (size + space))
    x0 = (x1 + x2 - columns * (size + space) + space) // 10 * 5
    y0 = (y1 + y2 - rows * (size + space) + space) // 10 * 5
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * (size + space)
            y = y0 + row * (size + space)
            pen.box(layer, x, y, x + size, y + size)
    return x0, y0, x0 + columns * (size + space) - space, y0 + rows * (size + space) - space


def strip(pen, xc, y1, y2, metal=True):
    """Contacts of one source or drain strip; returns the span of its met1."""
    bottom, top_ = cuts(pen, LICON, xc - 85, y1 + 100, xc + 85, y2 - 100, 170, 170)[1::2]
    pen.box(LI, xc - 85, bottom - 80, xc + 85, top_ + 80)
    if not metal:
        return None
    bottom, top_ = cuts(pen, MCON, xc - 85, bottom - 80, xc + 85, top_ + 80, 170, 190)[1::2]
    pen.box(MET1, xc - 115, bottom - 60, xc + 115, top_ + 60)
    return bottom - 60, top_ + 60


def poly_bar(pen, x1, x2, y1):
    """Gate bar 270 nm tall above y1 with its licon row, li and npc."""
    pen.box(POLY, x1, y1, x2, y1 + 270)
    left, _, right, _ = cuts(pen, LICON, x1 + 80, y1 + 50, x2 - 80, y1 + 220, 170, 170)
    pen.box(LI, left - 80, y1 + 50, right + 80, y1 + 220)
    pen.box(NPC, left - 100, y1 - 50, right + 100, y1 + 320)
    return left - 80, right + 80


def poly_pad(pen, xc, y1):
    """Contact pad for a dummy gate, centred on the finger at xc."""
    pen.box(POLY, xc - 165, y1, xc + 165, y1 + 270)
    pen.box(LICON, xc - 85, y1 + 50, xc + 85, y1 + 220)
    pen.box(NPC, xc - 185, y1 - 50, xc + 185, y1 + 320)


def via(pen, x, y, low, high):
    """Stacked contacts from layer low to layer high (li, met1, met2, met3)."""
    stack = [LI, MET1, MET2, MET3]
    for level in range(stack.index(low), stack.index(high)):
        lower, upper = stack[level], stack[level + 1]
        if lower == LI:
            pen.box(LI, x - 85, y - 175, x + 85, y + 175)
            pen.box(MCON, x - 85, y - 85, x + 85, y + 85)
            pen.box(MET1, x - 160, y - 160, x + 160, y + 160)
        elif lower == MET1:
            pen.box(VIA1, x - 75, y - 75, x + 75, y + 75)
            pen.box(MET1, x - 160, y - 160, x + 160, y + 160)
            pen.box(MET2, x - 160, y - 160, x + 160, y + 160)
        else:
            pen.box(VIA2, x - 100, y - 100, x + 100, y + 100)
            pen.box(MET2, x - 185, y - 185, x + 185, y + 185)
            pen.box(MET3, x - 165, y - 165, x + 165, y + 165)


def tap(pen, x1, y1, x2, y2, metal=False, span=None):
    """p-tap strip on vss; span limits its contacts along x."""
    pen.box(TAP, x1, y1, x2, y2)
    pen.box(PSDM, x1 - 125, y1 - 125, x2 + 125, y2 + 125)
    pen.box(LI, x1, y1, x2, y2)
    left, right = span or (x1, x2)
    cuts(pen, LICON, left + 120, y1 + 120, right - 120, y2 - 120, 170, 170)
    if metal:
        cuts(pen, MCON, left + 120, y1 + 120, right - 120, y2 - 120, 170, 190)
        pen.box(MET1, x1, y1, x2, y2)


def label(pen, layer, name, x, y, pin=True):
    purpose = PIN[layer] if pin else TEXT[layer]
    if pin:
        pen.box(purpose, x - 70, y - 70, x + 70, y + 70)
    pen.cell.shapes(layout.layer(*purpose)).insert(db.Text(name, db.Trans(db.Vector(x, y))))


pen = Pen(top)

# CG SINKS
# Two rows of 32 fingers, each ABBA in units of four fingers with vss sources
# shared through the row and one grounded dummy finger at each end.
SINK_STRIPS = 35
SINK_RIGHT = (SINK_STRIPS - 1) * SINK_PITCH + SD
ROW1, ROW2 = 0, 6700
MID_TAP = (5650, 6060)
SINK_CENTER = SINK_RIGHT // 2


def sink_x(index):
    return index * SINK_PITCH + SD // 2


def sink_row(y0, bar_above):
    pen.box(DIFF, 0, y0, SINK_RIGHT, y0 + WIDTH)
    pen.box(NSDM, -125, y0 - 125, SINK_RIGHT + 125, y0 + WIDTH + 125)
    bar_y = y0 + WIDTH + 150 if bar_above else y0 - 420
    pad_y = y0 - 420 if bar_above else y0 + WIDTH + 150
    for finger in range(SINK_STRIPS - 1):
        x = finger * SINK_PITCH + SD
        if finger in (0, SINK_STRIPS - 2):
            low, high = (pad_y, y0 + WIDTH + 130) if bar_above else (y0 - 130, pad_y + 270)
            pen.box(POLY, x, low, x + SINK_L, high)
            poly_pad(pen, x + SINK_L // 2, pad_y)
            outer = 0 if finger == 0 else SINK_STRIPS - 1
            reach = x + SINK_L // 2 + (165 if finger == 0 else -165)
            pen.box(LI, sink_x(outer), pad_y + 50, reach, pad_y + 220)
            pen.box(LI, sink_x(outer) - 85, min(pad_y + 50, y0 + 200), sink_x(outer) + 85, max(pad_y + 220, y0 + WIDTH - 200))
        else:
            low, high = (y0 - 130, bar_y + 270) if bar_above else (bar_y, y0 + WIDTH + 130)
            pen.box(POLY, x, low, x + SINK_L, high)
    left, _ = poly_bar(pen, SD + SINK_PITCH, (SINK_STRIPS - 2) * SINK_PITCH, bar_y)
    pen.box(LI, -600, bar_y + 50, left, bar_y + 220)
    spans = [strip(pen, sink_x(index), y0, y0 + WIDTH) for index in range(SINK_STRIPS)]
    return spans


row1 = sink_row(ROW1, True)
row2 = sink_row(ROW2, False)

# SINK MIDDLE CHANNEL
# vss sources meet on a tapped met1 bus between the rows (drawn with the ring),
# and both gate bars join on li at the left end for vbs.
for index in range(SINK_STRIPS):
    if index % 2 == 1 or index in (0, SINK_STRIPS - 1):
        x = sink_x(index)
        pen.box(MET1, x - 115, row1[index][1] - 100, x + 115, MID_TAP[0] + 100)
        pen.box(MET1, x - 115, MID_TAP[1] - 100, x + 115, row2[index][0] + 100)
pen.box(LI, -600, ROW1 + WIDTH + 200, -430, ROW2 - 200)
via(pen, -515, ROW1 + WIDTH + 285, LI, MET2)

# SINK DRAINS TO SP AND SN
SP_BUS = (ROW1 + WIDTH + 50, ROW1 + WIDTH + 500)
SN_BUS = (ROW2 - 500, ROW2 - 50)
UNIT_BAR = (ROW2 + WIDTH + 350, ROW2 + WIDTH + 650)
sp_straps, sn_straps = [], []
for unit, kind in enumerate(PATTERN):
    for index in (4 * unit + 2, 4 * unit + 4):
        x = sink_x(index)
        pen.box(MET2, x - 140, ROW1 + 840, x + 140, ROW2 + WIDTH - 840)
        for y in (ROW1 + 1000, ROW1 + 2500, ROW1 + 4000, ROW2 + 1000, ROW2 + 2500, ROW2 + 4000):
            via(pen, x, y, MET1, MET2)
        bus = SP_BUS if kind == "A" else SN_BUS
        via(pen, x, sum(bus) // 2, MET2, MET3)
        (sp_straps if kind == "A" else sn_straps).append(x)
        pen.box(MET1, x - 115, row2[index][1] - 100, x + 115, UNIT_BAR[0] + 100)

# CG PAIR
# One island of four fingers over each sink unit, with its gate bar below and
# its drains running up to the xp and xn buses.
CG_Y = ROW2 + WIDTH + 1100
CG_TOP = CG_Y + WIDTH
CHANNEL_TAP = (CG_TOP + 700, CG_TOP + 1110)
XN_BUS = (CG_TOP + 1300, CG_TOP + 1600)
XP_BUS = (CG_TOP + 2000, CG_TOP + 2300)
cg_fingers = []
cg_drains = {"A": [], "B": []}
for unit, kind in enumerate(PATTERN):
    center = sink_x(4 * unit + 3)
    left = center - 2 * SHORT_PITCH - SD // 2
    pen.box(DIFF, left, CG_Y, left + 4 * SHORT_PITCH + SD, CG_TOP)
    pen.box(MET1, center - 1000, UNIT_BAR[0], center + 1000, UNIT_BAR[1])
    for finger in range(4):
        x = left + SD + finger * SHORT_PITCH
        cg_fingers.append(x)
        pen.box(POLY, x, CG_Y - 420, x + SHORT_L, CG_TOP + 130)
    for index in range(5):
        x = center + (index - 2) * SHORT_PITCH
        low, high = strip(pen, x, CG_Y, CG_TOP)
        if index % 2 == 0:
            pen.box(MET1, x - 115, UNIT_BAR[1] - 100, x + 115, low + 100)
        else:
            cg_drains[kind].append(x)
            pen.box(MET1, x - 115, high - 100, x + 115, XP_BUS[1] + 10)
            bus = XP_BUS if kind == "A" else XN_BUS
            via(pen, x, sum(bus) // 2, MET1, MET2)
cg_left = sink_x(3) - 1000
cg_right = sink_x(4 * 7 + 3) + 1000
pen.box(NSDM, cg_left - 1120 - 710 - 125, CG_Y - 125, cg_right + 1120 + 710 + 125, CG_TOP + 125)
bar_left, _ = poly_bar(pen, cg_fingers[0], cg_fingers[-1] + SHORT_L, CG_Y - 420)
pen.box(LI, -1000, CG_Y - 370, bar_left, CG_Y - 200)
via(pen, -900, CG_Y - 285, LI, MET2)

# CG END DUMMIES
for left in (cg_left - 1120 - 710, cg_right + 1120):
    pen.box(DIFF, left, CG_Y, left + 2 * SD + SHORT_L, CG_TOP)
    pen.box(POLY, left + SD, CG_Y - 130, left + SD + SHORT_L, CG_TOP + 150)
    poly_pad(pen, left + SD + SHORT_L // 2, CG_TOP + 150)
    for x in (left + SD // 2, left + SD + SHORT_L + SD // 2):
        strip(pen, x, CG_Y, CG_TOP, metal=False)
    pen.box(LI, left + 55, CG_TOP - 200, left + 2 * SD + SHORT_L - 55, CHANNEL_TAP[0] + 100)

# XP AND XN BUSES
# Every CG drain runs to the top bus, so that xp and xn see the same met1
# length and the same crossing under the other bus.
bus_left = min(cg_drains["A"] + cg_drains["B"]) - 160
bus_right = max(cg_drains["A"] + cg_drains["B"]) + 160
pen.box(MET2, bus_left, XP_BUS[0], bus_right, XP_BUS[1])
pen.box(MET2, bus_left, XN_BUS[0], bus_right, XN_BUS[1])

# SWITCHING QUAD
# Drawn with vertical fingers in its own frame and turned by 90 degrees.  Each
# frame row is one column of the quad: row A holds xm4 (gln) and xm5 (glp) on
# ifn, row B holds xm6 (gln) and xm3 (glp) on ifp, so that each pair sits on a
# diagonal.  One poly finger gates both columns and is contacted at both ends.
qpen = Pen(quad_cell)
ROW_A, ROW_B = 0, 6900
Q_MAIN = 1110
Q_STRIPS = 17
Q_DUMMIES = (0, Q_MAIN + (Q_STRIPS - 1) * SHORT_PITCH + SD + 400)
Q_END = Q_DUMMIES[1] + 2 * SD + SHORT_L
Y_LOW, Y_MID, Y_HIGH = 5450, 5950, 6450
IFN_BUS, IFP_BUS = -1450, 12750
GLN_WIRE, GLP_WIRE = -550, Q_END + 550


def q_strip_x(index):
    return Q_MAIN + index * SHORT_PITCH + SD // 2


def q_net(row, index):
    if index % 2 == 0:
        return "ifn" if row == "A" else "ifp"
    lower = index < Q_STRIPS // 2
    if row == "A":
        return "xp" if lower else "xn"
    return "xn" if lower else "xp"


qpen.box(NSDM, -125, -125, Q_END + 125, ROW_B + WIDTH + 125)
for y0 in (ROW_A, ROW_B):
    qpen.box(DIFF, Q_MAIN, y0, Q_MAIN + (Q_STRIPS - 1) * SHORT_PITCH + SD, y0 + WIDTH)
    for left in Q_DUMMIES:
        qpen.box(DIFF, left, y0, left + 2 * SD + SHORT_L, y0 + WIDTH)
        for x in (left + SD // 2, left + SD + SHORT_L + SD // 2):
            strip(qpen, x, y0, y0 + WIDTH, metal=False)

# quad gates
for finger in range(Q_STRIPS - 1):
    x = Q_MAIN + SD + finger * SHORT_PITCH
    qpen.box(POLY, x, -420, x + SHORT_L, ROW_B + WIDTH + 420)
half = Q_STRIPS // 2
gln_span = (Q_MAIN + SD, Q_MAIN + half * SHORT_PITCH)
glp_span = (Q_MAIN + SD + half * SHORT_PITCH, Q_MAIN + (Q_STRIPS - 1) * SHORT_PITCH)
for bar_y in (-420, ROW_B + WIDTH + 150):
    left, _ = poly_bar(qpen, gln_span[0], gln_span[1], bar_y)
    qpen.box(LI, GLN_WIRE - 165, bar_y + 50, left, bar_y + 220)
    via(qpen, GLN_WIRE, bar_y + 135, LI, MET1)
    _, right = poly_bar(qpen, glp_span[0], glp_span[1], bar_y)
    qpen.box(LI, right, bar_y + 50, GLP_WIRE + 165, bar_y + 220)
    via(qpen, GLP_WIRE, bar_y + 135, LI, MET1)
qpen.box(MET1, GLN_WIRE - 150, -450, GLN_WIRE + 150, ROW_B + WIDTH + 450)
qpen.box(MET1, GLP_WIRE - 150, -450, GLP_WIRE + 150, ROW_B + WIDTH + 450)
via(qpen, GLN_WIRE, -300, MET1, MET2)
via(qpen, GLP_WIRE, Y_MID, MET1, MET2)

# quad dummies, gate pad in the channel
for left in Q_DUMMIES:
    qpen.box(POLY, left + SD, -130, left + SD + SHORT_L, ROW_B + WIDTH + 130)
    poly_pad(qpen, left + SD + SHORT_L // 2, Y_MID - 135)
    qpen.box(LI, left + 55, WIDTH - 200, left + 2 * SD + SHORT_L - 55, ROW_B + 200)

# quad strips
for row, y0 in (("A", ROW_A), ("B", ROW_B)):
    for index in range(Q_STRIPS):
        x = q_strip_x(index)
        low, high = strip(qpen, x, y0, y0 + WIDTH)
        net = q_net(row, index)
        if net in ("ifn", "ifp"):
            y = IFN_BUS if row == "A" else IFP_BUS
        else:
            y = Y_LOW if row == "A" else Y_HIGH
        if y < low:
            qpen.box(MET1, x - 115, y - 160, x + 115, low + 100)
        else:
            qpen.box(MET1, x - 115, high - 100, x + 115, y + 160)
        via(qpen, x, y, MET1, MET2)

# quad xp and xn in the channel
# The nets change sides at the centre strip: xp by a met2 dogleg, xn by met3.
x7, x9 = q_strip_x(half - 1), q_strip_x(half + 1)
XP_EXIT, XN_EXIT = -1400, -935
qpen.box(MET2, XP_EXIT, Y_LOW - 150, x7 + 160, Y_LOW + 150)
qpen.box(MET2, XN_EXIT, Y_HIGH - 150, x7 + 160, Y_HIGH + 150)
qpen.box(MET2, x9 - 160, Y_HIGH - 150, q_strip_x(Q_STRIPS - 2) + 160, Y_HIGH + 150)
qpen.box(MET2, x9 - 160, Y_LOW - 150, q_strip_x(Q_STRIPS - 2) + 160, Y_LOW + 150)
qpen.box(MET2, x7 - 150, Y_LOW, x7 + 150, Y_MID + 150)
qpen.box(MET2, x7 - 150, Y_MID - 150, x9 + 150, Y_MID + 150)
qpen.box(MET2, x9 - 150, Y_MID - 150, x9 + 150, Y_HIGH)
via(qpen, x7, Y_HIGH, MET2, MET3)
via(qpen, x9, Y_LOW, MET2, MET3)
x_cross = q_strip_x(half)
qpen.box(MET3, x7 - 165, Y_HIGH - 165, x_cross + 165, Y_HIGH + 165)
qpen.box(MET3, x_cross - 165, Y_LOW - 165, x_cross + 165, Y_HIGH + 165)
qpen.box(MET3, x_cross - 165, Y_LOW - 165, x9 + 165, Y_LOW + 165)
via(qpen, XN_EXIT + 185, Y_HIGH, MET2, MET3)

# IF buses
qpen.box(MET2, q_strip_x(0) - 160, IFN_BUS - 150, q_strip_x(Q_STRIPS - 1) + 160, IFN_BUS + 150)
qpen.box(MET2, q_strip_x(0) - 160, IFP_BUS - 150, q_strip_x(Q_STRIPS - 1) + 160, IFP_BUS + 150)

# quad placement
QUAD_Y = CG_TOP + 3400
quad_trans = db.Trans(db.Trans.R90, db.Vector(SINK_CENTER + Y_MID, QUAD_Y))


def quad_point(x, y):
    point = quad_trans * db.Point(x, y)
    return point.x, point.y


top.insert(db.CellInstArray(quad_cell.cell_index(), quad_trans))
top.flatten(-1, True)

# XN JUMPER OVER THE XP BUS
xn_x, xn_y = quad_point(XN_EXIT + 185, Y_HIGH)
via(pen, xn_x, sum(XN_BUS) // 2, MET2, MET3)
pen.box(MET3, xn_x - 165, sum(XN_BUS) // 2 - 165, xn_x + 165, xn_y + 165)

# QUAD DUMMY TIES
# The lower dummy ties down to the channel tap, the upper one up to the ring.
dummy_x = sorted(quad_point(0, y)[0] for y in (WIDTH - 125, ROW_B + 125))
dummy_low = quad_point(Q_DUMMIES[0] + 55, 0)[1]
dummy_high = quad_point(Q_DUMMIES[1] + 2 * SD + SHORT_L - 55, 0)[1]
pen.box(LI, dummy_x[0], CHANNEL_TAP[0] + 100, dummy_x[1], dummy_low + 100)

# SUBSTRATE RING
inner = top.bbox()
ring = (inner.left - 500, inner.bottom - 500, inner.right + 500, inner.top + 500)
RING = 410
outer = (ring[0] - RING, ring[1] - RING, ring[2] + RING, ring[3] + RING)
tap(pen, outer[0], outer[1], ring[0], outer[3], metal=True)
tap(pen, ring[2], outer[1], outer[2], outer[3], metal=True)
tap(pen, outer[0], outer[1], outer[2], ring[1], metal=True, span=(ring[0] + 300, ring[2] - 300))
tap(pen, outer[0], ring[3], outer[2], outer[3], metal=True, span=(ring[0] + 300, ring[2] - 300))
pen.box(LI, dummy_x[0], dummy_high - 100, dummy_x[1], ring[3] + 100)
tap(pen, ring[0], CHANNEL_TAP[0], ring[2], CHANNEL_TAP[1])
tap(pen, 0, MID_TAP[0], ring[2], MID_TAP[1], metal=True)
pen.box(MET1, ring[0], MID_TAP[0], 0, MID_TAP[1])

# PORT EXITS
# Every port leaves over the ring on met2 or met3 and is labelled at the edge.
ports = []


def exit_left(layer, name, y, x_from, width=300):
    pen.box(layer, outer[0], y - width // 2, x_from, y + width // 2)
    ports.append((layer, name, outer[0] + 200, y))


def exit_right(layer, name, y, x_from, width=300):
    pen.box(layer, x_from, y - width // 2, outer[2], y + width // 2)
    ports.append((layer, name, outer[2] - 200, y))


def exit_up(layer, name, x, y_from, width=300):
    pen.box(layer, x - width // 2, y_from, x + width // 2, outer[3])
    ports.append((layer, name, x, outer[3] - 200))


exit_left(MET3, "sp", sum(SP_BUS) // 2, max(sp_straps) + 165, width=450)
exit_right(MET3, "sn", sum(SN_BUS) // 2, min(sn_straps) - 165, width=450)
exit_left(MET2, "vbs", ROW1 + WIDTH + 285, -515)
exit_left(MET2, "vgcg", CG_Y - 285, -900)
exit_right(MET2, "gln", quad_point(GLN_WIRE, -300)[1], quad_point(GLN_WIRE, -300)[0])
exit_up(MET2, "glp", *quad_point(GLP_WIRE, Y_MID))
for name, bus in (("ifp", IFP_BUS), ("ifn", IFN_BUS)):
    x, y = quad_point(q_strip_x(Q_STRIPS - 1), bus)
    exit_up(MET2, name, x, y)

for layer, name, x, y in ports:
    label(pen, layer, name, x, y)
label(pen, MET1, "vss", outer[0] + 205, (outer[1] + outer[3]) // 2)
label(pen, MET2, "xp", SINK_CENTER - 3000, sum(XP_BUS) // 2, pin=False)
label(pen, MET2, "xn", SINK_CENTER - 3000, sum(XN_BUS) // 2, pin=False)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/core.gds")
