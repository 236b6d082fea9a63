from draw import (DIFF, LI, MET1, MET2, MET3, MET4, NSDM, NWELL, POLY, PSDM, SD, Pen, fingers, mim, new_layout,
                  ntap, poly_bar, resistor, strip, tap, tap_ring, via, via_to_met4, write)

layout, top = new_layout("cmfb")
pen = Pen(top)


def hwire(layer, y, x1, x2, width=300):
    pen.box(layer, min(x1, x2) - 160, y - width // 2, max(x1, x2) + 160, y + width // 2)


def vwire(layer, x, y1, y2, width=300):
    pen.box(layer, x - width // 2, min(y1, y2), x + width // 2, max(y1, y2))


landed = {}


def drop(x, metal, y):
    """Strip met1 from its extent to a met2 track at y, with its via.

    A strip that lands next to a via already on the track joins that via on met1 instead.
    """
    pen.box(MET1, x - 115, min(y - 160, metal[0] + 100), x + 115, max(y + 160, metal[1] - 100))
    near = [other for other in landed.setdefault(y, []) if abs(other - x) < 500]
    if near:
        pen.box(MET1, min(x, near[0]) - 115, y - 160, max(x, near[0]) + 115, y + 160)
    else:
        via(pen, x, y, MET1, MET2)
        landed[y].append(x)


def gate_via(bar, x, high=MET1):
    """Gate bar li out to x beside its row, with a via up to met1 or higher there."""
    y = (bar[1] + bar[3]) // 2
    pen.box(LI, min(x - 85, bar[0]), bar[1], max(x + 85, bar[2]), bar[3])
    via(pen, x, y, LI, high)
    return y


# COMPENSATION CAPACITOR
# Four 40 by 40 um units on one met3 bottom plate at vss; their met4 top plates join on vctl.
UNIT = 40
UNIT_PITCH = 42000
for column in range(2):
    for row in range(2):
        mim(pen, column * UNIT_PITCH, row * UNIT_PITCH, UNIT, UNIT)
CC_RIGHT = UNIT_PITCH + UNIT * 1000
# the plate reaches 1.54 um below the units, so that the vss straps keep clear of capm
PLATE_TAB = 1540
pen.box(MET3, -200, -200 - PLATE_TAB, CC_RIGHT + 200, CC_RIGHT + 200)
for middle in (UNIT * 1000 // 2, UNIT_PITCH + UNIT * 1000 // 2):
    pen.box(MET4, middle - 1000, 195, middle + 1000, CC_RIGHT - 195)
    pen.box(MET4, 195, middle - 1000, CC_RIGHT - 195, middle + 1000)

# DDA
# The input pairs sit over the tails, the PMOS mirrors above both, and the tracks
# between them carry x, y, z and vctl.
AXIS = 108500
YT = 60000                    # tail row
YP = YT + 6200                # input pair row
YM = YT + 15600               # mirror rows
TAIL_W, TAIL_L = 4000, 1000
PAIR_W, PAIR_L = 5000, 500
MIRROR_W, MIRROR_L = 5000, 1000
TA_Y = YT + 4700
X_Y, Y_Y, Z_Y, VCTL_Y = YT + 12400, YT + 13000, YT + 13600, YT + 14200
DDA_RAIL = (YM + MIRROR_W + 400, YM + MIRROR_W + 810)
DDA_TAP = (YT - 1500, YT - 1090)

# tails: ta, vss, tb
tails, tail_metal, tail_bar = fingers(pen, AXIS - 1420, YT, TAIL_W, TAIL_L, 2, NSDM, "below")
VBN_X = AXIS + 1820
vbn_y = gate_via(tail_bar, VBN_X, MET2)
pen.box(MET1, tails[1] - 115, DDA_TAP[0], tails[1] + 115, tail_metal[0] + 100)

# NMOS mirror: vctl, vss, z, with z diode-connected on the right
nmirror, nmirror_metal, nmirror_bar = fingers(pen, AXIS - 7840, YT, TAIL_W, TAIL_L, 2, NSDM, "below")
z_gate_x = AXIS - 4600
z_gate_y = gate_via(nmirror_bar, z_gate_x)
pen.box(MET1, nmirror[2] - 115, z_gate_y - 160, z_gate_x, z_gate_y + 160)
pen.box(MET1, nmirror[1] - 115, DDA_TAP[0], nmirror[1] + 115, nmirror_metal[0] + 100)
drop(nmirror[0], nmirror_metal, VCTL_Y)
drop(nmirror[2], (z_gate_y - 160, nmirror_metal[1]), Z_Y)


def pair(x0):
    """Input device and its reference interdigitated ABBA: strips x, tail, y, tail, x.

    The input gates (A) meet in a bar below the row and the vcm gates (B) in a bar above it.
    """
    pitch = SD + PAIR_L
    right = x0 + 4 * pitch + SD
    pen.box(DIFF, x0, YP, right, YP + PAIR_W)
    pen.box(NSDM, x0 - 125, YP - 125, right + 125, YP + PAIR_W + 125)
    gates = [x0 + SD + index * pitch for index in range(4)]
    for index, x in enumerate(gates):
        if index in (0, 3):
            pen.box(POLY, x, YP - 670, x + PAIR_L, YP + PAIR_W + 130)
        else:
            pen.box(POLY, x, YP - 130, x + PAIR_L, YP + PAIR_W + 670)
    low = poly_bar(pen, gates[0], gates[3] + PAIR_L, YP - 670)
    high = poly_bar(pen, gates[1], gates[2] + PAIR_L, YP + PAIR_W + 400)
    centres = [x0 + SD // 2 + index * pitch for index in range(5)]
    metal = [strip(pen, x, YP, YP + PAIR_W) for x in centres]
    low_bar = (low[0], YP - 620, low[1], YP - 450)
    high_bar = (high[0], YP + PAIR_W + 450, high[1], YP + PAIR_W + 620)
    return centres, metal[0], low_bar, high_bar


# input pairs, xip with xrp left of the axis and xin with xrn right of it
pair_width = 4 * (SD + PAIR_L) + SD
inputs = {}
for side, name in ((-1, "ifp"), (1, "ifn")):
    x0 = AXIS - 300 - pair_width if side < 0 else AXIS + 300
    strips, metal, low, high = pair(x0)
    if side < 0:
        left_high = high
    else:
        pen.box(LI, left_high[0], left_high[1], high[2], high[3])
    for index in (0, 4):
        drop(strips[index], metal, X_Y)
    drop(strips[2], metal, Y_Y)
    for index in (1, 3):
        drop(strips[index], metal, TA_Y)
    tail_strip = tails[0] if side < 0 else tails[2]
    pen.box(MET1, tail_strip - 115, tail_metal[1] - 100, tail_strip + 115, TA_Y + 160)
    hwire(MET2, TA_Y, min(strips[1], tail_strip), max(strips[3], tail_strip))

    # input gate up to the top edge on met3
    input_x = AXIS + side * 4100
    inputs[name] = (input_x, gate_via(low, input_x, MET3))

vcm_y = (left_high[1] + left_high[3]) // 2
via(pen, AXIS, vcm_y, LI, MET3)

# PMOS mirrors
# Each row holds 16 diode fingers and one output finger, split in two islands so that
# the output drain ends an island next to the middle of the row.
ISLAND_9 = 9 * (SD + MIRROR_L) + SD
ISLAND_8 = 8 * (SD + MIRROR_L) + SD
BREAK = 400
X_LEFT = AXIS - 500 - ISLAND_9 - BREAK - ISLAND_8
Y_RIGHT = AXIS + 500 + ISLAND_8 + BREAK + ISLAND_9


def mirror_row(x0, output_first):
    """Diode fingers and output finger of one mirror; gives the diode drains, the output drain and the strip met1."""
    if output_first:
        out_strips, metal, out_bar = fingers(pen, x0, YM, MIRROR_W, MIRROR_L, 9, PSDM, "below")
        other, _, other_bar = fingers(pen, x0 - BREAK - ISLAND_8, YM, MIRROR_W, MIRROR_L, 8, PSDM, "below")
        output = out_strips[0]
        diodes = out_strips[2::2] + other[1::2]
        sources = out_strips[1::2] + other[0::2]
        pen.box(LI, other_bar[2], other_bar[1], out_bar[0], other_bar[3])
    else:
        out_strips, metal, out_bar = fingers(pen, x0, YM, MIRROR_W, MIRROR_L, 9, PSDM, "below")
        other, _, other_bar = fingers(pen, x0 + ISLAND_9 + BREAK, YM, MIRROR_W, MIRROR_L, 8, PSDM, "below")
        output = out_strips[9]
        diodes = out_strips[1:9:2] + other[1::2]
        sources = out_strips[0:9:2] + other[0::2]
        pen.box(LI, out_bar[2], out_bar[1], other_bar[0], other_bar[3])
    for x in sources:
        pen.box(MET1, x - 115, metal[1] - 100, x + 115, DDA_RAIL[0] + 100)
    bar_y = (out_bar[1] + out_bar[3]) // 2 - 50
    for x in diodes:
        via(pen, x, bar_y, LI, MET1)
        pen.box(MET1, x - 115, bar_y, x + 115, metal[0] + 100)
    return diodes, output, metal


# The diode drains nearest the axis reach their track through the gate bar only, because
# the other pair's drain rises beside them.
x_diodes, xox_drain, mirror_metal = mirror_row(X_LEFT, False)
y_diodes, xoy_drain, _ = mirror_row(Y_RIGHT - ISLAND_9, True)
for diodes, track in ((x_diodes, X_Y), (y_diodes, Y_Y)):
    for x in diodes:
        if abs(x - AXIS) > 2500:
            drop(x, mirror_metal, track)
drop(xox_drain, mirror_metal, VCTL_Y)
drop(xoy_drain, mirror_metal, Z_Y)

hwire(MET2, X_Y, min(x_diodes), AXIS + 3560)
hwire(MET2, Y_Y, AXIS - 2000, max(y_diodes))
hwire(MET2, Z_Y, nmirror[2], xoy_drain)

# implants across the island breaks
pen.box(PSDM, X_LEFT - 125, YM - 125, AXIS - 375, YM + MIRROR_W + 125)
pen.box(PSDM, AXIS + 375, YM - 125, Y_RIGHT + 125, YM + MIRROR_W + 125)
pen.box(NSDM, AXIS - 425 - pair_width, YP - 125, AXIS + 425 + pair_width, YP + PAIR_W + 125)

ntap(pen, X_LEFT - 200, DDA_RAIL[0], Y_RIGHT + 200, DDA_RAIL[1])
pen.box(NWELL, X_LEFT - 500, YM - 700, Y_RIGHT + 500, DDA_RAIL[1] + 300)
tap(pen, AXIS - 8500, DDA_TAP[0], AXIS + 2500, DDA_TAP[1], metal=True)

# TIMER
# xrt as eight straight 55 um segments in series, both ends at the bottom, beside the 2 pF MIM
SEGMENTS, SEGMENT_L = 8, 55
RT_X = 84500
TR_Y, TM_Y = 1500, 2100
heads = [resistor(pen, RT_X + index * 1000, 1000, 0.35, SEGMENT_L) for index in range(SEGMENTS)]
for index in range(SEGMENTS - 1):
    end = 1 if index % 2 == 0 else 0
    left, right = heads[index][end], heads[index + 1][end]
    pen.box(MET1, left[0], left[1], right[2], left[3])
tr_x = (heads[0][0][0] + heads[0][0][2]) // 2
tm_x = (heads[-1][0][0] + heads[-1][0][2]) // 2
via(pen, tr_x, TR_Y, MET1, MET2)
via(pen, tm_x, TM_Y, MET1, MET2)

CT_X = 94000
ct_plate = mim(pen, CT_X, 1000, 32, 32)
pen.box(MET3, ct_plate[0], ct_plate[1] - PLATE_TAB, ct_plate[2], ct_plate[1])
CT_TOP_X = CT_X + 34000
via_to_met4(pen, CT_TOP_X, TM_Y, MET2)
pen.box(MET4, CT_X + 31000, TM_Y - 300, CT_TOP_X + 165, TM_Y + 300)

# PRECHARGE LOGIC
# NMOS row below, PMOS row above, gates between them on a channel of their own. Every
# net has one met2 track in each channel it reaches and one met3 riser joining them.
YNT, YPB = 11500, 18500       # NMOS tops, PMOS bottoms
L_TAP = (1000, 1410)
L_RAIL = (26000, 26410)
TRACKS = {
    "n": {"tm": TM_Y, "pre": 2700, "tmb": 3300, "tmd": 3900, "preb": 4500, "vbp": 5100, "vbn": 5700,
          "vctl": 6300, "vpre": 6900},
    "gate": {"pd": 12600, "tm": 13200, "tmb": 13800, "tmd": 14400, "pre": 15000, "preb": 15600, "pdb": 16200,
             "vbp": 16800, "vpre": 17400},
    "p": {"tr": 21000, "pre": 21600, "nr": 22200, "tmb": 22800, "tmd": 23400, "preb": 24000, "vctl": 24600,
          "vpre": 25200},
}
RISERS = {"pd": 134000, "tr": 136200, "tm": 138500, "tmb": 141800, "tmd": 144100, "pre": 146400,
          "preb": 148700, "vbn": 151000, "vctl": 153200, "vbp": 155500, "pdb": 157800, "vpre": 170000}
COLUMNS = [
    # left edge, gate, NMOS (w, l, left strip, right strip), PMOS (w, l, left strip, right strip)
    (135000, "pd", (420, 150, "tm", "vss"), (1000, 150, "tr", "vdd")),         # xtmn, xtmp
    (137300, "pd", (420, 150, "pre", "vss"), (2000, 150, "pre", "nr")),        # xnr2n, xnr2p
    (139600, "tm", (420, 1000, "tmb", "vss"), (1000, 1000, "tmb", "vdd")),     # xti1n, xti1p
    (142800, "tmb", (420, 150, "tmd", "vss"), (1000, 150, "tmd", "vdd")),      # xti2n, xti2p
    (145100, "tmd", (420, 150, "pre", "vss"), (2000, 150, "nr", "vdd")),       # xnr1n, xnr1p
    (147400, "pre", (420, 150, "preb", "vss"), (1000, 150, "preb", "vdd")),    # xpin, xpip
    (149700, "pre", (1000, 150, "vbp", "vbn"), None),                          # xpgon
    (152000, "pre", (2000, 150, "vctl", "vpre"), None),                        # xprc
    (154300, "preb", (420, 150, "vbp", "vss"), None),                          # xpgof
    (156600, "pdb", None, (1000, 150, "vctl", "vdd")),                         # xpdct
]
PRS_X, PRU_X = 158900, 171000
terminals = {}


def attach(x, metal, net, kind):
    """Strip of an NMOS (n) or PMOS (p) to its rail or to its net's track."""
    if net == "vss":
        pen.box(MET1, x - 115, L_TAP[1] - 100, x + 115, metal[0] + 100)
    elif net == "vdd":
        pen.box(MET1, x - 115, metal[1] - 100, x + 115, L_RAIL[0] + 100)
    else:
        drop(x, metal, TRACKS[kind][net])
        terminals.setdefault((kind, net), []).append(x)


def gate_line(x, net, ends):
    """Met1 from the gate vias at x down or up to the gate channel track of net."""
    y = TRACKS["gate"][net]
    pen.box(MET1, x - 160, min(ends + [y]) - 160, x + 160, max(ends + [y]) + 160)
    via(pen, x, y, MET1, MET2)
    terminals.setdefault(("gate", net), []).append(x)


for x0, gate, nmos, pmos in COLUMNS:
    ends = []
    if nmos:
        width, length, left, right = nmos
        strips, metal, bar = fingers(pen, x0, YNT - width, width, length, 1, NSDM, "above")
        attach(strips[0], metal, left, "n")
        attach(strips[1], metal, right, "n")
        ends.append(gate_via(bar, x0 - 400))
    if pmos:
        width, length, left, right = pmos
        strips, metal, bar = fingers(pen, x0, YPB, width, length, 1, PSDM, "below")
        attach(strips[0], metal, left, "p")
        attach(strips[1], metal, right, "p")
        ends.append(gate_via(bar, x0 - 400))
    gate_line(x0 - 400, gate, ends)

# precharge level: xprs, eight tail units, and xpru, one load finger
strips, metal, bar = fingers(pen, PRS_X, YNT - 4000, 4000, 1000, 8, NSDM, "above")
for index, x in enumerate(strips):
    attach(x, metal, "vss" if index % 2 == 0 else "vpre", "n")
gate_line(PRS_X - 400, "vbp", [gate_via(bar, PRS_X - 400)])
strips, metal, bar = fingers(pen, PRU_X, YPB, 15000, 500, 1, PSDM, "below")
via(pen, strips[0], TRACKS["p"]["vpre"], MET1, MET2)
terminals.setdefault(("p", "vpre"), []).append(strips[0])
pen.box(MET1, strips[1] - 115, metal[1] - 100, strips[1] + 115, YPB + 15400 + 100)
gate_line(PRU_X - 400, "vpre", [gate_via(bar, PRU_X - 400)])
PRU_TAP = (YPB + 15400, YPB + 15810)

# tracks and risers
risers = {net: [] for net in RISERS}
for (kind, net), xs in terminals.items():
    y = TRACKS[kind][net]
    if net in RISERS:
        xs = xs + [RISERS[net]]
        via(pen, RISERS[net], y, MET2, MET3)
        risers[net].append(y)
    hwire(MET2, y, min(xs), max(xs))

# timer ends and external nets
hwire(MET2, TM_Y, tm_x, RISERS["tm"])
hwire(MET2, TR_Y, tr_x, RISERS["tr"])
via(pen, RISERS["tr"], TR_Y, MET2, MET3)
risers["tr"].append(TR_Y)
hwire(MET2, VCTL_Y, CC_RIGHT + 2000, RISERS["vctl"])
via_to_met4(pen, CC_RIGHT + 2000, VCTL_Y, MET2)
pen.box(MET4, CC_RIGHT - 1000, VCTL_Y - 300, CC_RIGHT + 2165, VCTL_Y + 300)
via(pen, RISERS["vctl"], VCTL_Y, MET2, MET3)
risers["vctl"].append(VCTL_Y)
hwire(MET2, vbn_y, VBN_X, RISERS["vbn"])
via(pen, RISERS["vbn"], vbn_y, MET2, MET3)
risers["vbn"].append(vbn_y)

# SUPPLIES
ntap(pen, 134300, L_RAIL[0], 170300, L_RAIL[1])
ntap(pen, PRU_X - 200, PRU_TAP[0], PRU_X + 1260 + 900, PRU_TAP[1])
pen.box(NWELL, 134000, YPB - 700, 170600, L_RAIL[1] + 180)
pen.box(NWELL, 170600, YPB - 700, PRU_X + 1260 + 1080, PRU_TAP[1] + 180)
SPINE_X = PRU_X + 1260 + 800
via(pen, 170000, sum(L_RAIL) // 2, MET1, MET2)
hwire(MET2, sum(L_RAIL) // 2, 170000, SPINE_X)
via(pen, SPINE_X, sum(PRU_TAP) // 2, MET1, MET2)
via(pen, Y_RIGHT - 300, sum(DDA_RAIL) // 2, MET1, MET2)
hwire(MET2, sum(DDA_RAIL) // 2, Y_RIGHT - 300, SPINE_X)
vwire(MET2, SPINE_X, sum(L_RAIL) // 2, sum(DDA_RAIL) // 2)

# SUBSTRATE RING
extent = top.bbox()
ring = (extent.left - 500, extent.bottom - 500, extent.right + 500, extent.top + 500)
outer = tap_ring(pen, ring)
tap(pen, AXIS + 2500, DDA_TAP[0], ring[2], DDA_TAP[1], metal=True)
tap(pen, 134300, L_TAP[0], ring[2], L_TAP[1], metal=True)
RING_Y = (outer[1] + ring[1]) // 2
for x in (UNIT * 1000 // 2, UNIT_PITCH + UNIT * 1000 // 2, CT_X + 16000):
    via(pen, x, RING_Y, MET1, MET3)
    vwire(MET3, x, RING_Y, (ct_plate[1] if x > CC_RIGHT else -200) - PLATE_TAB + 300)

# PORTS
# The inputs, vctl and vdd leave at the top, the power-down pins and vbn at the bottom.
inputs["vcm"] = (AXIS, vcm_y)
for name, (x, y) in inputs.items():
    vwire(MET3, x, y, outer[3])
    pen.port(MET3, name, x, outer[3] - 200)
for name in ("pd", "pdb", "vbn"):
    risers[name].append(outer[1])
    pen.port(MET3, name, RISERS[name], outer[1] + 200)
risers["vctl"].append(outer[3])
pen.port(MET3, "vctl", RISERS["vctl"], outer[3] - 200)
for net, ys in risers.items():
    vwire(MET3, RISERS[net], min(ys), max(ys))
VDD_X = AXIS + 16000
via(pen, VDD_X, sum(DDA_RAIL) // 2, MET1, MET2)
vwire(MET2, VDD_X, sum(DDA_RAIL) // 2, outer[3])
pen.port(MET2, "vdd", VDD_X, outer[3] - 200)
pen.port(MET1, "vss", (outer[0] + outer[2]) // 2, RING_Y)

write(layout, "cmfb")
