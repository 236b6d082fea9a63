import klayout.db as db

from draw import (LI, MET1, MET2, MET3, MET4, NWELL, POLY, PSDM, RES_HEAD, Pen, fingers, mim, new_layout,
                  ntap, resistor, tap, tap_ring, via, via_to_met4, write)

# GRID, IN NM
# The left side is drawn in its own cell and mirrored about x = 0 for the right side.
L = 150
PITCH = 280 + L
N_TOP, P_BOTTOM = 0, 1700                 # every NMOS ends at N_TOP, every PMOS starts at P_BOTTOM
BUS = (700, 1000)                         # stage output buses between the rows
BUS_Y = sum(BUS) // 2
WELL_BOTTOM = 900
RAIL = (-4800, -4390)                     # vss tap under the NMOS
VSW = (7600, 8010)                        # header drain bus and the limiter's source rail
TRACKS = {"dn": -2800, "dp": -3500}       # met3 crossing of the latch
RING = (-35200, -30600, 35200, 41000)     # inner edge of the substrate ring

# STAGES, OUTSIDE IN
# name: left edge, NMOS (finger width, fingers), PMOS (finger width, fingers)
STAGES = {
    "s1": (-11850, (4000, 2), (5600, 2)),
    "s2": (-9910, (4000, 2), (5600, 2)),
    "s3": (-7970, (4000, 1), (5600, 2)),
    "latch": (-5830, (1500, 1), (4000, 1)),
    "s4": (-4420, (1500, 6), (4000, 8)),
}
LINK = 400                                # gate link ahead of each stage
PICKUP = -6330                            # dp leaves for the other side's latch here
LATCH_GATE = (-5230, -2200)               # latch gate contact under its NMOS
EP_X, EP_JOG = -2560, -5500

# LOWER FIELD
RES_W, RES_L = 0.35, 20
RES_BOTTOM = -5600 - 2 * RES_HEAD - RES_L * 1000
RF_X, RB_X = -11000, -1700
HEAD_TOP, HEAD_BOTTOM = -6300, -28400     # via level on the upper and lower resistor heads
AP_X = -13000
CIN = (-29500, -20000, 14)                # input coupling: left, bottom, side in um
COUT = (-9150, -12400, 5.9)
CSH = (-10250, -29000, 7)

layout, top = new_layout("lolim")
half_cell = layout.create_cell("half")
pen = Pen(half_cell)


def extend(x, y1, y2, width=230):
    pen.box(MET1, x - width // 2, y1, x + width // 2, y2)


def stage(name):
    left, (n_width, n_count), (p_width, p_count) = STAGES[name]
    latch = name == "latch"
    n_x, n_metal, n_bar = fingers(pen, left, N_TOP - n_width, n_width, L, n_count,
                                  gate="below" if latch else "above")
    p_x, p_metal, p_bar = fingers(pen, left, P_BOTTOM, p_width, L, p_count, implant=PSDM,
                                  gate="above" if latch else "below")

    # sources to the rails, drains to the bus
    for index, x in enumerate(n_x):
        if index % 2 == 0:
            extend(x, RAIL[1] - 100, n_metal[0] + 100)
        else:
            extend(x, n_metal[1] - 100, BUS[1])
    for index, x in enumerate(p_x):
        if index % 2 == 0:
            extend(x, p_metal[1] - 100, VSW[0] + 100)
        else:
            extend(x, BUS[0], p_metal[0] + 100)

    drains = [x for index, x in enumerate(n_x) if index % 2] + [x for index, x in enumerate(p_x) if index % 2]

    if latch:
        # one finger through both rows, contacted under the NMOS
        gate = left + 280
        pen.box(POLY, gate, N_TOP + 130, gate + L, P_BOTTOM - 130)
        x, y = LATCH_GATE
        pen.box(LI, n_bar[0], n_bar[1], x + 85, n_bar[3])
        pen.box(LI, x - 85, y, x + 85, n_bar[3])
        via(pen, x, y, LI, MET2)
        return min(drains), max(drains), None

    # gate link ahead of the rows
    link = left - LINK
    pen.box(LI, link - 85, n_bar[1], n_bar[0] + 10, n_bar[3])
    pen.box(LI, link - 85, p_bar[1], p_bar[0] + 10, p_bar[3])
    pen.box(LI, link - 85, n_bar[1], link + 85, p_bar[3])
    via(pen, link, BUS_Y, LI, MET1)
    return min(drains), max(drains), link


spans = {name: stage(name) for name in STAGES}


def bus(first, last):
    pen.box(MET1, first - 115, BUS[0], last + 160, BUS[1])


# STAGE OUTPUTS
bus(spans["s1"][0], spans["s2"][2])                   # bp
bus(spans["s2"][0], spans["s3"][2])                   # cp
bus(spans["s3"][0], spans["s4"][2])                   # dp, through the latch drains
pen.box(MET1, spans["s4"][0] - 115, BUS[0], spans["s4"][1] + 115, BUS[1])     # ep

# LATCH PICKUP
via(pen, PICKUP, BUS_Y, MET1, MET2)

# INPUT NODE
# ap runs out of the stage row on met1, then down on met2 to the lower resistor head.
link = spans["s1"][2]
pen.box(MET1, AP_X - 160, BUS[0], link, BUS[1])
via(pen, AP_X, BUS_Y, MET1, MET2)
pen.box(MET2, AP_X - 150, HEAD_BOTTOM - 150, AP_X + 150, BUS_Y)
rf_centre = RF_X + 175
pen.box(MET2, AP_X - 150, HEAD_BOTTOM - 150, rf_centre + 150, HEAD_BOTTOM + 150)

# FEEDBACK RESISTOR
resistor(pen, RF_X, RES_BOTTOM, RES_W, RES_L)
via(pen, rf_centre, HEAD_BOTTOM, MET1, MET2)
via(pen, rf_centre, HEAD_TOP, MET1, MET2)
via(pen, rf_centre, BUS_Y, MET1, MET2)
pen.box(MET2, rf_centre - 150, HEAD_TOP, rf_centre + 150, BUS_Y)

# INPUT COUPLING
# top plate on ap through a stack well clear of the bottom plate, bottom plate out to the pin
left, bottom, side = CIN
plate = mim(pen, left, bottom, side, side)
middle = bottom + round(side * 500)
via_to_met4(pen, AP_X, middle, MET2)
pen.box(MET4, left + round(side * 1000) - 400, middle - 400, AP_X + 165, middle + 400)
pen.box(MET3, RING[0] - 410, middle - 300, plate[0] + 10, middle + 300)

# OUTPUT COUPLING AND SHUNT
left, bottom, side = COUT
out_plate = mim(pen, left, bottom, side, side)
tab = left + round(side * 500)
pen.box(MET3, tab - 300, out_plate[3] - 10, tab + 300, EP_JOG + 200)
via(pen, tab, EP_JOG, MET2, MET3)
via(pen, EP_X, BUS_Y, MET1, MET2)
pen.box(MET2, EP_X - 150, EP_JOG, EP_X + 150, BUS_Y)
pen.box(MET2, tab, EP_JOG - 150, EP_X + 150, EP_JOG + 150)

left, bottom, side = CSH
shunt_plate = mim(pen, left, bottom, side, side)
ground = left + round(side * 500)
pen.box(MET3, ground - 350, RING[1] - 370, ground + 350, shunt_plate[1] + 10)
via(pen, ground, RING[1] - 205, MET1, MET3)

# top plates joined on met4
pen.box(MET4, tab - 300, CSH[1] + round(CSH[2] * 1000) - 400, tab + 300, COUT[1] + 400)

# GATE BIAS RESISTOR
# upper head on vblo, lower head on the gate node
resistor(pen, RB_X, RES_BOTTOM, RES_W, RES_L)
rb_centre = RB_X + 175
via_to_met4(pen, rb_centre, HEAD_BOTTOM, MET1)
pen.box(MET4, CSH[0] + round(CSH[2] * 1000) - 400, HEAD_BOTTOM - 400, rb_centre + 165, HEAD_BOTTOM + 400)
pen.box(MET1, rb_centre - 125, HEAD_TOP - 150, 0, HEAD_TOP + 150)

# LEFT AND RIGHT
top.insert(db.CellInstArray(half_cell.cell_index(), db.Trans()))
top.insert(db.CellInstArray(half_cell.cell_index(), db.Trans(db.Trans.M90, 0, 0)))
top.flatten(-1, True)
pen = Pen(top)

# LATCH CROSSING
# dp and dn swap sides on met3 at two heights, each with the same met3 length and one
# met2 drop at either end.
for sign, net in ((1, "dp"), (-1, "dn")):
    start, gate = sign * PICKUP, -sign * LATCH_GATE[0]
    y = TRACKS[net]
    pen.box(MET2, start - 150, y, start + 150, BUS_Y)
    pen.box(MET2, gate - 150, y, gate + 150, LATCH_GATE[1])
    via(pen, start, y, MET2, MET3)
    via(pen, gate, y, MET2, MET3)
    pen.box(MET3, min(start, gate) - 165, y - 150, max(start, gate) + 165, y + 150)

# vblo on the axis
via(pen, 0, HEAD_TOP, MET1, MET2)

# SUPPLY RAILS
tap(pen, RING[0], RAIL[0], RING[2], RAIL[1], metal=True)
pen.box(MET1, -13000, VSW[0], 13000, VSW[1])

# POWER-DOWN HEADER
# One row of 50 fingers, drains down to the vsw rail and sources up to a vdd tap.
# Taps run up both ends too, to keep every p diffusion within 15 um of one. The
# gate bar meets li spines beyond them.
HEADER_X = -(50 * PITCH + 280) // 2
HEADER_W = 20000
END_TAP = (11290, 11700)
SPINE = 12400
row_y = VSW[1] + 720
tap_y = row_y + HEADER_W + 720
centres, metal, bar = fingers(pen, HEADER_X, row_y, HEADER_W, L, 50, implant=PSDM, gate="below")
pen.box(LI, -SPINE - 85, bar[1], SPINE + 85, bar[3])
for index, x in enumerate(centres):
    if index % 2:
        extend(x, VSW[0] + 300, metal[0] + 100)
    else:
        extend(x, metal[1] - 100, tap_y + 110)
ntap(pen, -END_TAP[1], tap_y, END_TAP[1], tap_y + 410)
for left, right in ((-END_TAP[1], -END_TAP[0]), END_TAP):
    ntap(pen, left, row_y + 170, right, tap_y)
for x in (-8000, 8000):
    via(pen, x, tap_y + 205, MET1, MET2)
for x in (-SPINE, SPINE):
    pen.box(LI, x - 85, bar[1], x + 85, tap_y + 1000)
pen.box(NWELL, -13300, WELL_BOTTOM, 13300, tap_y + 410 + 400)

# DECOUPLING
# top plates on vsw through a stack on the axis, bottom plates on the ring
DECAP = 32
DECAP_Y = 8400
centre = DECAP_Y + DECAP * 500
mim(pen, -2000 - DECAP * 1000, DECAP_Y, DECAP, DECAP)
mim(pen, 2000, DECAP_Y, DECAP, DECAP)
via(pen, 0, sum(VSW) // 2, MET1, MET2)
pen.box(MET2, -150, VSW[0], 150, centre + 250)
via_to_met4(pen, 0, centre, MET2)
pen.box(MET4, -2400, centre - 400, 2400, centre + 400)
for sign in (-1, 1):
    pen.box(MET3, sign * (RING[2] + 370), DECAP_Y - 200, sign * (2000 + DECAP * 1000), DECAP_Y + DECAP * 1000 + 200)
    for y in range(DECAP_Y + 1000, DECAP_Y + DECAP * 1000, 4000):
        via(pen, sign * (RING[2] + 205), y, MET1, MET3)

# SUBSTRATE RING
outer = tap_ring(pen, RING)

# PORTS
# Every port leaves over the ring and is labelled at the edge.
pen.box(MET2, -150, outer[1], 150, HEAD_TOP)
pen.port(MET2, "vblo", 0, outer[1] + 200)
for sign, name in ((-1, "glp"), (1, "gln")):
    x = sign * (-RB_X - 175)
    pen.box(MET2, x - 150, outer[1], x + 150, HEAD_BOTTOM)
    pen.port(MET2, name, x, outer[1] + 200)
lo_y = CIN[1] + round(CIN[2] * 500)
pen.port(MET3, "lop", outer[0] + 200, lo_y)
pen.port(MET3, "lon", outer[2] - 200, lo_y)
for x in (-8000, 8000):
    pen.box(MET2, x - 150, tap_y, x + 150, outer[3])
pen.port(MET2, "vdd", -8000, outer[3] - 200)
via(pen, -SPINE, tap_y + 900, LI, MET2)
pen.box(MET2, -SPINE - 150, tap_y + 900, -SPINE + 150, outer[3])
pen.port(MET2, "pd", -SPINE, outer[3] - 200)
pen.box(MET2, SPINE - 150, outer[3] - 600, SPINE + 150, outer[3])
pen.port(MET2, "pdb", SPINE, outer[3] - 200)
pen.port(MET1, "vss", -20000, outer[1] + 205)

write(layout, "lolim")
