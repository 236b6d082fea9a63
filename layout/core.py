import klayout.db as db

from draw import (DIFF, LI, MET1, MET2, MET3, NSDM, PIN, POLY, TEXT, Pen, new_layout, poly_bar, poly_pad,
                  strip, tap, tap_ring, via, write)

# DEVICE GRID, IN NM
WIDTH = 5000                  # every finger
SD = 280                      # source or drain strip with one licon column
SINK_L, CG_L, SHORT_L = 500, 165, 150
SINK_PITCH, CG_PITCH, SHORT_PITCH = SD + SINK_L, SD + CG_L, SD + SHORT_L
PATTERN = "ABBAABBA"          # A on sp and xp, B on sn and xn

layout, top = new_layout("core")
quad_cell = layout.create_cell("quad")

pen = Pen(top)

# CG SINKS
# Two rows of 32 fingers. Each row is ABBAABBA in units of four fingers, with
# vss sources shared along the row and a grounded dummy finger at each end.
SINK_STRIPS = 35
SINK_RIGHT = (SINK_STRIPS - 1) * SINK_PITCH + SD
CENTER = SINK_RIGHT // 2
ROW1, ROW2 = 0, 6700
MID_TAP = (5650, 6060)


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
            outer = 0 if finger == 0 else SINK_STRIPS - 1
            pen.box(POLY, x, min(pad_y, y0 - 130), x + SINK_L, max(pad_y + 270, y0 + WIDTH + 130))
            poly_pad(pen, x + SINK_L // 2, pad_y)
            pen.box(LI, sink_x(outer), pad_y + 50, x + SINK_L // 2 + (165 if finger == 0 else -165), pad_y + 220)
            pen.box(LI, sink_x(outer) - 85, min(pad_y, y0 + 200), sink_x(outer) + 85, max(pad_y + 270, y0 + WIDTH - 200))
        else:
            pen.box(POLY, x, min(bar_y, y0 - 130), x + SINK_L, max(bar_y + 270, y0 + WIDTH + 130))
    left, _ = poly_bar(pen, SD + SINK_PITCH, (SINK_STRIPS - 2) * SINK_PITCH, bar_y)
    pen.box(LI, -600, bar_y + 50, left, bar_y + 220)
    return [strip(pen, sink_x(index), y0, y0 + WIDTH) for index in range(SINK_STRIPS)]


row1 = sink_row(ROW1, True)
row2 = sink_row(ROW2, False)

# sources to the tapped vss bus between the rows, gate bars joined for vbs
for index in range(SINK_STRIPS):
    if index % 2 == 1 or index in (0, SINK_STRIPS - 1):
        x = sink_x(index)
        pen.box(MET1, x - 115, row1[index][1] - 100, x + 115, MID_TAP[0] + 100)
        pen.box(MET1, x - 115, MID_TAP[1] - 100, x + 115, row2[index][0] + 100)
pen.box(LI, -600, ROW1 + WIDTH + 200, -430, ROW2 - 200)
VBS_Y = ROW2 - 285
via(pen, -515, VBS_Y, LI, MET2)

# drains to the sp and sn buses and up to the CG sources
SP_BUS = (ROW1 + WIDTH + 100, ROW1 + WIDTH + 400)
SN_BUS = (ROW2 - 400, ROW2 - 100)
UNIT_BAR = (ROW2 + WIDTH + 350, ROW2 + WIDTH + 650)
straps = {"A": [], "B": []}
for unit, kind in enumerate(PATTERN):
    for index in (4 * unit + 2, 4 * unit + 4):
        x = sink_x(index)
        straps[kind].append(x)
        pen.box(MET2, x - 140, ROW1 + 840, x + 140, ROW2 + WIDTH - 840)
        for y in (1000, 2500, 4000):
            via(pen, x, ROW1 + y, MET1, MET2)
            via(pen, x, ROW2 + y, MET1, MET2)
        via(pen, x, sum(SP_BUS if kind == "A" else SN_BUS) // 2, MET2, MET3)
        pen.box(MET1, x - 115, row2[index][1] - 100, x + 115, UNIT_BAR[0] + 100)

# CG PAIR
# One island of four fingers stands over each sink unit, with the gate bar
# below it and the drains running up to the xp and xn buses.
CG_Y = ROW2 + WIDTH + 1100
CG_TOP = CG_Y + WIDTH
CHANNEL_TAP = (CG_TOP + 700, CG_TOP + 1110)
XN_BUS = (CG_TOP + 1300, CG_TOP + 1600)
XP_BUS = (CG_TOP + 2000, CG_TOP + 2300)
GAP = 4 * SINK_PITCH - (4 * CG_PITCH + SD)     # between CG islands
DUMMY = 2 * SD + CG_L                          # width of a one-finger dummy island
cg_fingers = []
drains = {"A": [], "B": []}
for unit, kind in enumerate(PATTERN):
    center = sink_x(4 * unit + 3)
    left = center - 2 * CG_PITCH - SD // 2
    pen.box(DIFF, left, CG_Y, left + 4 * CG_PITCH + SD, CG_TOP)
    pen.box(MET1, center - 1000, UNIT_BAR[0], center + 1000, UNIT_BAR[1])
    for finger in range(4):
        x = left + SD + finger * CG_PITCH
        cg_fingers.append(x)
        pen.box(POLY, x, CG_Y - 420, x + CG_L, CG_TOP + 130)
    for index in range(5):
        x = center + (index - 2) * CG_PITCH
        low, high = strip(pen, x, CG_Y, CG_TOP)
        if index % 2 == 0:
            pen.box(MET1, x - 115, UNIT_BAR[1] - 100, x + 115, low + 100)
        else:
            drains[kind].append(x)
            pen.box(MET1, x - 115, high - 100, x + 115, XP_BUS[1] + 10)
            via(pen, x, sum(XP_BUS if kind == "A" else XN_BUS) // 2, MET1, MET2)
cg_span = (sink_x(3) - 1000 - GAP - DUMMY, sink_x(4 * 7 + 3) + 1000 + GAP + DUMMY)
pen.box(NSDM, cg_span[0] - 125, CG_Y - 125, cg_span[1] + 125, CG_TOP + 125)
bar_left, _ = poly_bar(pen, cg_fingers[0], cg_fingers[-1] + CG_L, CG_Y - 420)
pen.box(LI, -1000, CG_Y - 370, bar_left, CG_Y - 200)
VGCG_Y = CG_Y - 285
via(pen, -900, VGCG_Y, LI, MET2)

# end dummies, tied up to the channel tap
for left in (cg_span[0], cg_span[1] - DUMMY):
    pen.box(DIFF, left, CG_Y, left + DUMMY, CG_TOP)
    pen.box(POLY, left + SD, CG_Y - 130, left + SD + CG_L, CG_TOP + 150)
    poly_pad(pen, left + SD + CG_L // 10 * 5, CG_TOP + 150)     # centre on the 5 nm grid
    for x in (left + SD // 2, left + DUMMY - SD // 2):
        strip(pen, x, CG_Y, CG_TOP, metal=False)
    pen.box(LI, left + 55, CG_TOP - 200, left + DUMMY - 55, CHANNEL_TAP[0] + 100)

# xp and xn buses
# Every CG drain runs up to the upper bus, so that xp and xn carry the same
# met1 and the same crossings under the other bus.
bus_span = (min(drains["A"] + drains["B"]) - 160, max(drains["A"] + drains["B"]) + 160)
pen.box(MET2, bus_span[0], XP_BUS[0], bus_span[1], XP_BUS[1])
pen.box(MET2, bus_span[0], XN_BUS[0], bus_span[1], XN_BUS[1])

# SWITCHING QUAD
# Drawn with vertical fingers in its own frame, then turned by 90 degrees so
# that each frame row becomes a column. Row A holds xm4 (gln) and xm5 (glp) on
# ifn, row B holds xm6 (gln) and xm3 (glp) on ifp, which puts each pair on a
# diagonal. Every finger gates both columns and is contacted at both ends.
qpen = Pen(quad_cell)
QUAD_Y = CG_TOP + 3700
ROW_A, ROW_B = 0, 6900
Y_LOW, Y_MID, Y_HIGH = 5450, 5950, 6450          # channel buses
IFP_BUS = 12750
IFN_BUS = 2 * Y_MID - IFP_BUS
Q_MAIN = 1110
Q_STRIPS = 17
HALF = Q_STRIPS // 2
Q_DUMMIES = (0, Q_MAIN + (Q_STRIPS - 1) * SHORT_PITCH + SD + 400)
Q_END = Q_DUMMIES[1] + DUMMY
GLN_WIRE, GLP_WIRE = -550, Q_END + 550
XP_EXIT = XP_BUS[0] - QUAD_Y                     # frame x where xp meets its bus
XN_VIA = XP_BUS[1] + 350 - QUAD_Y                # frame x of the xn jumper


def q_strip_x(index):
    return Q_MAIN + index * SHORT_PITCH + SD // 2


qpen.box(NSDM, -125, -125, Q_END + 125, ROW_B + WIDTH + 125)
for y0 in (ROW_A, ROW_B):
    qpen.box(DIFF, Q_MAIN, y0, Q_MAIN + (Q_STRIPS - 1) * SHORT_PITCH + SD, y0 + WIDTH)
    for left in Q_DUMMIES:
        qpen.box(DIFF, left, y0, left + DUMMY, y0 + WIDTH)
        for x in (left + SD // 2, left + DUMMY - SD // 2):
            strip(qpen, x, y0, y0 + WIDTH, metal=False)

# gates
for finger in range(Q_STRIPS - 1):
    x = Q_MAIN + SD + finger * SHORT_PITCH
    qpen.box(POLY, x, -420, x + SHORT_L, ROW_B + WIDTH + 420)
for bar_y in (-420, ROW_B + WIDTH + 150):
    left, _ = poly_bar(qpen, Q_MAIN + SD, Q_MAIN + HALF * SHORT_PITCH, bar_y)
    qpen.box(LI, GLN_WIRE - 165, bar_y + 50, left, bar_y + 220)
    via(qpen, GLN_WIRE, bar_y + 135, LI, MET1)
    _, right = poly_bar(qpen, Q_MAIN + SD + HALF * SHORT_PITCH, Q_MAIN + (Q_STRIPS - 1) * SHORT_PITCH, bar_y)
    qpen.box(LI, right, bar_y + 50, GLP_WIRE + 165, bar_y + 220)
    via(qpen, GLP_WIRE, bar_y + 135, LI, MET1)
for wire in (GLN_WIRE, GLP_WIRE):
    qpen.box(MET1, wire - 150, -450, wire + 150, ROW_B + WIDTH + 450)
via(qpen, GLN_WIRE, -300, MET1, MET2)
via(qpen, GLP_WIRE, Y_MID, MET1, MET2)

# dummies, gate pad in the channel
for left in Q_DUMMIES:
    qpen.box(POLY, left + SD, -130, left + SD + SHORT_L, ROW_B + WIDTH + 130)
    poly_pad(qpen, left + SD + SHORT_L // 2, Y_MID - 135)
    qpen.box(LI, left + 55, WIDTH - 200, left + DUMMY - 55, ROW_B + 200)

# strips: IF outwards, xp and xn into the channel
for row, y0 in (("A", ROW_A), ("B", ROW_B)):
    for index in range(Q_STRIPS):
        x = q_strip_x(index)
        low, high = strip(qpen, x, y0, y0 + WIDTH)
        if index % 2 == 0:
            y = IFN_BUS if row == "A" else IFP_BUS
        else:
            y = Y_LOW if row == "A" else Y_HIGH
        if y < low:
            qpen.box(MET1, x - 115, y - 160, x + 115, low + 100)
        else:
            qpen.box(MET1, x - 115, high - 100, x + 115, y + 160)
        via(qpen, x, y, MET1, MET2)

# xp and xn change sides at the centre strip, xp by a met2 dogleg and xn by met3
last = q_strip_x(Q_STRIPS - 2) + 160
x7, x8, x9 = (q_strip_x(HALF + step) for step in (-1, 0, 1))
qpen.box(MET2, XP_EXIT, Y_LOW - 150, x7 + 160, Y_LOW + 150)
qpen.box(MET2, XN_VIA - 185, Y_HIGH - 150, x7 + 160, Y_HIGH + 150)
qpen.box(MET2, x9 - 160, Y_HIGH - 150, last, Y_HIGH + 150)
qpen.box(MET2, x9 - 160, Y_LOW - 150, last, Y_LOW + 150)
qpen.box(MET2, x7 - 150, Y_LOW, x7 + 150, Y_MID + 150)
qpen.box(MET2, x7 - 150, Y_MID - 150, x9 + 150, Y_MID + 150)
qpen.box(MET2, x9 - 150, Y_MID - 150, x9 + 150, Y_HIGH)
via(qpen, x7, Y_HIGH, MET2, MET3)
via(qpen, x9, Y_LOW, MET2, MET3)
qpen.box(MET3, x7 - 165, Y_HIGH - 165, x8 + 165, Y_HIGH + 165)
qpen.box(MET3, x8 - 165, Y_LOW - 165, x8 + 165, Y_HIGH + 165)
qpen.box(MET3, x8 - 165, Y_LOW - 165, x9 + 165, Y_LOW + 165)
via(qpen, XN_VIA, Y_HIGH, MET2, MET3)

# IF buses
for bus in (IFN_BUS, IFP_BUS):
    qpen.box(MET2, q_strip_x(0) - 160, bus - 150, q_strip_x(Q_STRIPS - 1) + 160, bus + 150)

quad = db.Trans(db.Trans.R90, db.Vector(CENTER + Y_MID, QUAD_Y))


def placed(x, y):
    point = quad * db.Point(x, y)
    return point.x, point.y


top.insert(db.CellInstArray(quad_cell.cell_index(), quad))
top.flatten(-1, True)

# xn jumps over the xp bus on met3
xn_x, xn_y = placed(XN_VIA, Y_HIGH)
via(pen, xn_x, sum(XN_BUS) // 2, MET2, MET3)
pen.box(MET3, xn_x - 165, sum(XN_BUS) // 2 - 165, xn_x + 165, xn_y + 165)

# lower quad dummy tied down to the channel tap
dummy_x = sorted(placed(0, y)[0] for y in (WIDTH - 125, ROW_B + 125))
pen.box(LI, dummy_x[0], CHANNEL_TAP[0] + 100, dummy_x[1], placed(Q_DUMMIES[0] + 55, 0)[1] + 100)

# SUBSTRATE RING
extent = top.bbox()
half_width = max(CENTER - extent.left, extent.right - CENTER) + 500
ring = (CENTER - half_width, extent.bottom - 500, CENTER + half_width, extent.top + 500)
outer = tap_ring(pen, ring)
tap(pen, ring[0], CHANNEL_TAP[0], ring[2], CHANNEL_TAP[1])
tap(pen, 0, MID_TAP[0], ring[2], MID_TAP[1], metal=True)
pen.box(MET1, ring[0], MID_TAP[0], 0, MID_TAP[1])

# upper quad dummy tied up to the ring
top_dummy = placed(Q_DUMMIES[1] + DUMMY - 55, 0)[1]
pen.box(LI, dummy_x[0], top_dummy - 100, dummy_x[1], ring[3] + 100)

# PORTS
# Every port leaves over the ring on met2 or met3 and is labelled at the edge.
ports = []


def leave(layer, name, x1, y1, x2, y2, x, y):
    pen.box(layer, x1, y1, x2, y2)
    ports.append((layer, name, x, y))


def left_exit(layer, name, y, x, width=300):
    leave(layer, name, outer[0], y - width // 2, x, y + width // 2, outer[0] + 200, y)


def right_exit(layer, name, y, x, width=300):
    leave(layer, name, x, y - width // 2, outer[2], y + width // 2, outer[2] - 200, y)


def top_exit(layer, name, x, y, width=300):
    leave(layer, name, x - width // 2, y, x + width // 2, outer[3], x, outer[3] - 200)


# sn spans the same length as sp, to keep their wiring equal
left_exit(MET3, "sp", sum(SP_BUS) // 2, max(straps["A"]) + 165)
right_exit(MET3, "sn", sum(SN_BUS) // 2, min(straps["A"]) - 165)
left_exit(MET2, "vbs", VBS_Y, -515)
left_exit(MET2, "vgcg", VGCG_Y, -900)
x, y = placed(GLN_WIRE, -300)
right_exit(MET2, "gln", y, x)
top_exit(MET2, "glp", *placed(GLP_WIRE, Y_MID))
for name, bus in (("ifp", IFP_BUS), ("ifn", IFN_BUS)):
    top_exit(MET2, name, *placed(q_strip_x(Q_STRIPS - 1), bus))

for layer, name, x, y in ports:
    pen.box(PIN[layer], x - 70, y - 70, x + 70, y + 70)
    pen.text(PIN[layer], name, x, y)
pen.box(PIN[MET1], CENTER - 70, outer[1] + 135, CENTER + 70, outer[1] + 275)
pen.text(PIN[MET1], "vss", CENTER, outer[1] + 205)
pen.text(TEXT[MET2], "xp", CENTER - 3000, sum(XP_BUS) // 2)
pen.text(TEXT[MET2], "xn", CENTER - 3000, sum(XN_BUS) // 2)

write(layout, "core")
