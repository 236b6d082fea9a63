from draw import (DIFF, LI, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, POLY, PSDM, RPM, Pen, fingers, mim, new_layout,
                  ntap, poly_pad, resistor, strip, tap, tap_ring, via, write)

layout, top = new_layout("bias")
pen = Pen(top)


def guarded(x0, y0, width, length, count, implant=NSDM, gate="below"):
    """Finger row with a dummy finger at each end, whose gate, source and drain all join the outer strip.

    Gives every strip centre from the left outer strip to the right one, the met1
    extent of a strip and the gate bar's li extent.
    """
    pitch = 280 + length
    centres, metal, bar = fingers(pen, x0 + pitch, y0, width, length, count, implant=implant, gate=gate)
    right = x0 + (count + 2) * pitch + 280
    pen.box(DIFF, x0, y0, right, y0 + width)
    pen.box(implant, x0 - 125, y0 - 125, right + 125, y0 + width + 125)
    reach = 420 if implant == NSDM else 470      # poly contact off p+ by 0.235 um
    pad_y = y0 - reach if gate == "above" else y0 + width + reach - 270
    for outer, gate_x, side in ((x0 + 140, x0 + 280, 1), (right - 140, right - 280 - length, -1)):
        strip(pen, outer, y0, y0 + width)
        pen.box(POLY, gate_x, min(y0 - 130, pad_y), gate_x + length, max(y0 + width + 130, pad_y + 270))
        middle = gate_x + length // 2
        poly_pad(pen, middle, pad_y)
        pen.box(LI, outer - 85 * side, pad_y + 50, middle + 165 * side, pad_y + 220)
        pen.box(LI, outer - 85, min(pad_y + 50, y0 + 200), outer + 85, max(pad_y + 220, y0 + width - 200))
    return [x0 + 140] + centres + [right - 140], metal, bar


# PMOS MIRROR ARRAY
# Eight rows of sixteen finger pairs at 5/2 um, every pair a drain between two
# vdd sources, with a shorted dummy finger at each row end. Each row holds the
# drains of every output in the same interleaved order, mirrored on alternate
# rows, so that each output shares the centroid of its reference xmpb.
MIRROR_L, MIRROR_W = 2000, 5000
MIRROR_PITCH = 280 + MIRROR_L
ROWS, ROW_STEP = 8, 7200
PATTERN = "SGLSGLNPASLGSLGS"
PATTERN_NETS = {"S": "vbs", "G": "vgcg", "L": "vblo", "N": "vbn", "P": "vp", "A": "vn"}
ROW_TRACKS = {"vp": 1000, "vn": 1600, "vbs": 2200, "vgcg": 2800, "vblo": 3400, "vbn": 4000}
ROW_RIGHT = (2 * len(PATTERN) + 2) * MIRROR_PITCH + 280
RAIL = (5800, 6210)                  # n-tap above each row
VDD_X = (-2600, -2000)               # vdd spine joining the rails
VP_X = -700                          # vp spine, met3
SPINE_X = {"vn": 78800, "vbs": 79600, "vgcg": 80400, "vblo": 81200, "vbn": 82000}
WELL_BOTTOM = -700

mirror_top = 0
for row in range(ROWS):
    y0 = row * ROW_STEP
    order = PATTERN if row % 2 == 0 else PATTERN[::-1]
    centres, (low, high), bar = guarded(0, y0, MIRROR_W, MIRROR_L, 2 * len(PATTERN), implant=PSDM)

    # sources and end dummies up to the rail
    for index in [0, len(centres) - 1] + list(range(1, len(centres) - 1, 2)):
        x = centres[index]
        pen.box(MET1, x - 115, high - 100, x + 115, y0 + RAIL[0] + 100)
    ntap(pen, VDD_X[0], y0 + RAIL[0], ROW_RIGHT + 300, y0 + RAIL[1])

    # drains to the row buses
    spans = {}
    for pair, kind in enumerate(order):
        net = PATTERN_NETS[kind]
        x = centres[2 * pair + 2]
        via(pen, x, y0 + ROW_TRACKS[net], MET1, MET2)
        spans.setdefault(net, []).append(x)
    for net, xs in spans.items():
        y = y0 + ROW_TRACKS[net]
        if net == "vp":
            pen.box(MET2, VP_X - 185, y - 150, max(xs) + 160, y + 150)
            via(pen, VP_X, y, MET2, MET3)
        else:
            pen.box(MET2, min(xs) - 160, y - 150, SPINE_X[net] + 185, y + 150)
            via(pen, SPINE_X[net], y, MET2, MET3)

    # gate bar out to the vp spine
    bar_y = (bar[1] + bar[3]) // 2
    pen.box(LI, VP_X - 85, bar[1], bar[0], bar[3])
    via(pen, VP_X, bar_y, LI, MET3)
    mirror_top = y0 + RAIL[1]

pen.box(MET1, VDD_X[0], -4400, VDD_X[1], mirror_top)

# UPPER ROW: START-UP, POWER-DOWN AND REPLICAS
# Gates below, drains down to the channel, sources up to the taps. Every device
# takes its gate from a via in the gap on its left.
UPPER_ROW = -7400
GAP = 1500
REF_LEFT = 30000
CHANNEL = ["pd", "pdb", "su", "vbs", "vbn", "vgcg", "vblo", "spr", "xr", "vn", "vp", "ns"]
TRACK = {net: -8500 - 600 * index for index, net in enumerate(CHANNEL)}
SMALL_TAP = (-4400, -3990)           # n-tap over the power-down PMOS
UPPER_TAP = (-2000, -1590)           # p-tap over the NMOS of the upper row
spans = {net: [] for net in CHANNEL}


def drop(net, x, y):
    """Met1 from y to the net's channel track, with its via."""
    track = TRACK[net]
    pen.box(MET1, x - 115, min(y, track), x + 115, max(y, track))
    via(pen, x, track, MET1, MET2)
    spans[net].append(x)


def device(x, width, length, count, strips, gate, kind="n"):
    """One device of the upper row from x; strips name the net of each strip, or 'up' for the tap."""
    implant = NSDM if kind == "n" else PSDM
    centres, (low, high), bar = fingers(pen, x, UPPER_ROW, width, length, count, implant=implant)
    tap_y = (UPPER_TAP if kind == "n" else SMALL_TAP)[0] + 100
    for centre, net in zip(centres, strips):
        if net == "up":
            pen.box(MET1, centre - 115, high - 100, centre + 115, tap_y)
        else:
            drop(net, centre, low + 100)
    gate_x = x - GAP // 2
    bar_y = (bar[1] + bar[3]) // 2
    pen.box(LI, gate_x, bar[1], bar[0], bar[3])
    via(pen, gate_x, bar_y, LI, MET1)
    drop(gate, gate_x, bar_y)
    return centres[-1] + 140


cursor = GAP
cursor = device(cursor, 1000, 150, 1, ["up", "vp"], "pdb", "p") + GAP            # xpdvp
cursor = device(cursor, 2500, 150, 1, ["up", "pdb"], "pd", "p") + GAP            # xmpdp
cursor = device(cursor, 420, 10000, 1, ["up", "su"], "pd", "p")                  # xmsu1
SMALL_WELL_RIGHT = cursor + 500
pen.box(NWELL, VDD_X[0] - 200, UPPER_ROW - 300, SMALL_WELL_RIGHT, WELL_BOTTOM)
ntap(pen, VDD_X[0], SMALL_TAP[0], SMALL_WELL_RIGHT - 200, SMALL_TAP[1])
pen.box(NWELL, VDD_X[0] - 200, WELL_BOTTOM, ROW_RIGHT + 500, mirror_top + 200)

cursor = SMALL_WELL_RIGHT + 1000 + GAP
NMOS_LEFT = cursor - GAP
cursor = device(cursor, 1000, 150, 1, ["up", "pdb"], "pd") + GAP                 # xmpdn
cursor = device(cursor, 420, 150, 1, ["up", "vn"], "pd") + GAP                   # xpdvn
cursor = device(cursor, 420, 150, 1, ["up", "su"], "pd") + GAP                   # xpdsu
cursor = device(cursor, 2000, 500, 1, ["up", "su"], "vn") + GAP                  # xmsu2
cursor = device(cursor, 1000, 500, 1, ["up", "vp"], "su") + GAP                  # xmsu3
# The reference drains climb past the vn and vp tracks, so every device that
# drops to those tracks stays left of the reference pair.
cursor = max(cursor, REF_LEFT)
cursor = device(cursor, 420, 150, 1, ["up", "vbn"], "pd") + GAP                  # xpdbn
cursor = device(cursor, 4000, 1000, 1, ["up", "vbn"], "vbn") + GAP               # xmnn
cursor = device(cursor, 1000, 150, 1, ["up", "vbs"], "pd") + GAP                 # xpdbs
cursor = device(cursor, 5000, 500, 2, ["up", "vbs", "up"], "vbs") + GAP          # xmsd
cursor = device(cursor, 1000, 150, 1, ["up", "vgcg"], "pd") + GAP                # xpdcg
cursor = device(cursor, 4000, 165, 1, ["spr", "vgcg"], "vgcg") + GAP             # xmcgr
cursor = device(cursor, 1000, 150, 1, ["up", "vblo"], "pd") + GAP                # xpdlo
device(cursor, 4000, 150, 1, ["xr", "vblo"], "vblo")                             # xmswr
tap(pen, NMOS_LEFT, UPPER_TAP[0], SPINE_X["vbn"] + 2000, UPPER_TAP[1], metal=True)

# LOWER ROW: REFERENCE PAIR
# Common centroid B1 B2 | A | B3 B4 along x, in three islands with a shorted
# dummy finger at each island end. Gates above, joined in li.
REF_L, REF_W = 1000, 8000
REF_ROW = -23900
LOWER_TAP = (REF_ROW - 1210, REF_ROW - 800)
islands = [("B", 4), ("A", 2), ("B", 4)]
x = REF_LEFT
bars = []
for kind, count in islands:
    centres, (low, high), bar = guarded(x, REF_ROW, REF_W, REF_L, count, gate="above")
    bars.append(bar)
    for index, centre in enumerate(centres):
        if kind == "B":
            drop("vp" if index in (2, 4) else "ns", centre, high - 100)
        elif index == 2:
            drop("vn", centre, high - 100)
            pen.box(LI, centre - 85, REF_ROW + REF_W - 200, centre + 85, bar[3])
        else:
            pen.box(MET1, centre - 115, LOWER_TAP[1] - 100, centre + 115, low + 100)
    x = centres[-1] + 140 + 1000
REF_RIGHT = x - 1000
pen.box(LI, bars[0][0], bars[0][1], bars[-1][2], bars[0][3])
tap(pen, VDD_X[0], LOWER_TAP[0], REF_RIGHT + 500, LOWER_TAP[1], metal=True)

# RESISTORS
# Straight res_high_po hanging from the channel, tops level, with a shorted
# dummy at each end of the row.
RES_TOP = -15500
RES_GAP = 380
resistors = [(2.82, 25.8, None), (2.82, 25.8, "ns"), (1.41, 29.4, "xr"), (1.41, 13.1, "spr"), (1.41, 13.1, None)]
RES_LEFT = 67000
RES_FOOT = RES_TOP - max(round(length * 1000) for _, length, _ in resistors) - 2 * 2080 - 1500
x = RES_LEFT
for width, length, net in resistors:
    low, high = resistor(pen, x, RES_TOP - round(length * 1000) - 2 * 2080, width, length)
    centre = (low[0] + low[2]) // 2
    if net:
        drop(net, centre, high[3] - 100)
    else:
        pen.box(MET1, centre - 300, low[1], centre + 300, high[3])
    pen.box(MET1, low[0], RES_FOOT, low[2], low[3])
    x += round(width * 1000) + RES_GAP
RES_RIGHT = x - RES_GAP
RES_BOTTOM = RES_TOP - max(round(length * 1000) for _, length, _ in resistors) - 2 * 2080
pen.box(PSDM, RES_LEFT - 110, RES_BOTTOM - 110, RES_RIGHT + 110, RES_TOP + 110)
pen.box(NPC, RES_LEFT - 95, RES_BOTTOM - 95, RES_RIGHT + 95, RES_TOP + 95)
pen.box(RPM, RES_LEFT - 200, RES_BOTTOM - 200, RES_RIGHT + 200, RES_TOP + 200)

# DECOUPLING
# xcg on vgcg and xcl on vblo under the reference pair, top plates fed from the
# channel by met3 and a met4 strap.
MIM_TOP = -27500
FEED_Y = MIM_TOP + 1800              # met3 keeps 1.34 um off the capm
plates = []
for left, net in ((200, "vgcg"), (34000, "vblo")):
    plates.append(mim(pen, left, MIM_TOP - 32000, 32, 32))
    feed = left + 16000
    pen.box(MET3, feed - 150, FEED_Y, feed + 150, TRACK[net])
    via(pen, feed, TRACK[net], MET2, MET3)
    via(pen, feed, FEED_Y, MET3, MET4)
    pen.box(MET4, feed - 165, MIM_TOP - 400, feed + 165, FEED_Y)
    spans[net].append(feed)

# SPINES DOWN TO THE CHANNEL
for net, x in SPINE_X.items():
    pen.box(MET3, x - 150, TRACK[net], x + 150, (ROWS - 1) * ROW_STEP + ROW_TRACKS[net])
    via(pen, x, TRACK[net], MET2, MET3)
    spans[net].append(x)
pen.box(MET3, VP_X - 150, TRACK["vp"], VP_X + 150, (ROWS - 1) * ROW_STEP + ROW_TRACKS["vp"])
via(pen, VP_X, TRACK["vp"], MET2, MET3)
spans["vp"].append(VP_X)

# SUBSTRATE RING
extent = top.bbox()
ring = (extent.left - 1500, extent.bottom - 800, extent.right + 1500, extent.top + 1500)
outer = tap_ring(pen, ring)
pen.box(MET1, ring[0], LOWER_TAP[0], VDD_X[0], LOWER_TAP[1])
pen.box(MET1, SPINE_X["vbn"] + 2000, UPPER_TAP[0], ring[2], UPPER_TAP[1])

# resistor feet and plates to the ring
pen.box(MET1, RES_LEFT, ring[1] - 100, RES_RIGHT, RES_FOOT + 600)
for plate in plates:
    for step in range(1, 8):
        x = plate[0] + step * (plate[2] - plate[0]) // 8
        pen.box(MET3, x - 165, ring[1] - 300, x + 165, plate[1] + 100)
        via(pen, x, ring[1] - 205, MET1, MET3)

# CHANNEL TRACKS AND PORTS
left_ports = {"pd", "pdb"}
right_ports = {"vbs", "vgcg", "vblo", "vbn"}
for net in CHANNEL:
    y = TRACK[net]
    left = outer[0] if net in left_ports else min(spans[net]) - 185
    right = outer[2] if net in right_ports else max(spans[net]) + 185
    pen.box(MET2, left, y - 150, right, y + 150)
    if net in left_ports:
        pen.port(MET2, net, outer[0] + 200, y)
    if net in right_ports:
        pen.port(MET2, net, outer[2] - 200, y)

VDD_Y = -3000
via(pen, (VDD_X[0] + VDD_X[1]) // 2, VDD_Y, MET1, MET2)
pen.box(MET2, outer[0], VDD_Y - 150, (VDD_X[0] + VDD_X[1]) // 2, VDD_Y + 150)
pen.port(MET2, "vdd", outer[0] + 200, VDD_Y)
pen.port(MET1, "vss", (ring[0] + ring[2]) // 2, (outer[1] + ring[1]) // 2)

# probed nets
for net in ("vn", "vp", "ns"):
    pen.name(MET2, net, (min(spans[net]) + max(spans[net])) // 2, TRACK[net])

write(layout, "bias")
