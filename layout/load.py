from draw import (DIFF, LI, MET1, MET2, NPC, NWELL, POLY, PSDM, RES_HEAD, SD, Pen, fingers, ntap, new_layout,
                  poly_pad, resistor, strip, via, write)

# DEVICE GRID, IN NM
WIDTH = 15000                 # every source finger
LENGTH = 500
PITCH = SD + LENGTH
GATES = 20
ROW_LEFT = -(GATES * PITCH + SD) // 2
ROW_RIGHT = -ROW_LEFT
OUTER = ROW_RIGHT + PITCH     # outer strip edge beyond each dummy gate

# Drain strips from left to right, A on ifp (xmp) and B on ifn (xmn), two fingers each
PATTERN = "ABBAABBAAB"
IFP_Y, IFN_Y = 2 * WIDTH // 3, WIDTH // 3

RES_W, RES_L = 5.73, 7.35
DUMMY_W = 1.41
RES_GAP = 400
RES_TOP = -700
RES_HEIGHT = 2 * RES_HEAD + round(RES_L * 1000)
RAIL = (WIDTH + 700, WIDTH + 1110)

layout, top = new_layout("load")
pen = Pen(top)

# CURRENT SOURCES
# Gate bar above, between the row and the n-tap, so that Rdiff can sit right under the row
strips, (strip_low, strip_high), bar = fingers(pen, ROW_LEFT, 0, WIDTH, LENGTH, GATES, PSDM, "above")
sources, drains = strips[0::2], strips[1::2]
for x in sources:
    pen.box(MET1, x - 115, strip_high - 100, x + 115, RAIL[0] + 100)
for x, kind in zip(drains, PATTERN):
    via(pen, x, IFP_Y if kind == "A" else IFN_Y, MET1, MET2)

# dummy gate at each end on vdd, contacted beside the gate bar
for side in (-1, 1):
    gate_x = side * (ROW_RIGHT + 250)
    outer_x = side * (OUTER - SD // 2)
    pen.box(DIFF, side * ROW_RIGHT, 0, side * OUTER, WIDTH)
    pen.box(PSDM, side * ROW_RIGHT, -125, side * (OUTER + 125), WIDTH + 125)
    pen.box(POLY, gate_x - 250, -130, gate_x + 250, bar[3] + 50)
    poly_pad(pen, gate_x, bar[1] - 50)
    strip(pen, outer_x, 0, WIDTH)
    pen.box(MET1, outer_x - 115, strip_high - 100, outer_x + 115, RAIL[0] + 100)
    pen.box(LI, gate_x - 165 * side, bar[1], outer_x + 85 * side, bar[3])
    pen.box(LI, outer_x - 85, WIDTH - 300, outer_x + 85, bar[3])

# vctl leaves from the gate bar over the two middle drains, where only sources cross it
VCTL_Y = (bar[1] + bar[3]) // 2
for x in (drains[4], drains[5]):
    via(pen, x, VCTL_Y, LI, MET2)

# DIFFERENTIAL LOAD
# Dummy, xrp, xrn, dummy from left to right. The upper heads take ifp and ifn from
# the drain strips above them, and the lower heads meet on the axis as mid.
widths = (DUMMY_W, RES_W, RES_W, DUMMY_W)
span = sum(round(w * 1000) for w in widths) + 3 * RES_GAP
res_bottom = RES_TOP - RES_HEIGHT
x1 = -span // 2
halves = []
for w in widths:
    halves.append(resistor(pen, x1, res_bottom, w, RES_L))
    x1 += round(w * 1000) + RES_GAP
pen.box(PSDM, -span // 2 - 110, res_bottom - 110, span // 2 + 110, RES_TOP + 110)
pen.box(NPC, -span // 2 - 95, res_bottom - 95, span // 2 + 95, RES_TOP + 95)
dummy_left, xrp, xrn, dummy_right = halves
pen.box(MET1, xrp[0][2] - 100, xrp[0][1], xrn[0][0] + 100, xrp[0][3])

# drain strips 3 (A) and 6 (B) stand over the middle of the two heads
for index, head in ((3, xrp[1]), (6, xrn[1])):
    x = drains[index]
    pen.box(MET1, x - 115, head[3] - 100, x + 115, strip_low + 100)

# BODY
# One n-well for the sources and Rdiff. The rail over the gate bar ties it to vdd, and
# a tap beside each dummy resistor takes both heads of that dummy.
ntap(pen, -OUTER, RAIL[0], OUTER, RAIL[1])
side_tap = span // 2 + 800
for dummy, side in ((dummy_left, -1), (dummy_right, 1)):
    tap_x = sorted((side * side_tap, side * (side_tap + 410)))
    ntap(pen, tap_x[0], res_bottom, tap_x[1], RES_TOP)
    for head in dummy:
        pen.box(MET1, min(head[0], tap_x[0]), head[1], max(head[2], tap_x[1]), head[3])
pen.box(NWELL, -OUTER - 180, -180, OUTER + 180, RAIL[1] + 180)
pen.box(NWELL, -side_tap - 590, res_bottom - 180, side_tap + 590, -180)

# PORTS
EDGE = max(OUTER, side_tap + 410) + 800
ifp_end = max(x for x, kind in zip(drains, PATTERN) if kind == "A")
ifn_end = min(x for x, kind in zip(drains, PATTERN) if kind == "B")
pen.box(MET2, -EDGE, IFP_Y - 150, ifp_end, IFP_Y + 150)
pen.box(MET2, ifn_end, IFN_Y - 150, EDGE, IFN_Y + 150)
pen.box(MET2, -EDGE, VCTL_Y - 150, drains[5], VCTL_Y + 150)
pen.port(MET2, "ifp", -EDGE + 200, IFP_Y)
pen.port(MET2, "ifn", EDGE - 200, IFN_Y)
pen.port(MET2, "vctl", -EDGE + 200, VCTL_Y)
pen.port(MET1, "vdd", 0, sum(RAIL) // 2)

write(layout, "load")
