import os

import klayout.db as db

# LAYERS
NWELL = (64, 20)
DIFF, TAP, POLY, LICON = (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA1 = (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3, VIA3, MET4 = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM, NPC = (93, 44), (94, 20), (95, 20)
RPM, POLYRES, CAPM = (86, 20), (66, 13), (89, 44)
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}
TEXT = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# DEVICE GRID, IN NM
SD = 280                      # source or drain strip with one licon column
RES_HEAD = 2080               # res_high_po contact head beyond the body


def new_layout(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def write(layout, name):
    os.makedirs("build/gds", exist_ok=True)
    layout.write(f"build/gds/{name}.gds")


class Pen:
    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()
        self.ports = []

    def box(self, layer, x1, y1, x2, y2):
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Text(name, db.Trans(db.Vector(x, y))))

    def port(self, layer, name, x, y):
        """Pin square and label of a port on metal."""
        self.box(PIN[layer], x - 70, y - 70, x + 70, y + 70)
        self.text(PIN[layer], name, x, y)
        self.ports.append((name, layer, x, y))

    def name(self, layer, name, x, y):
        """Net label that is no port, so that benches can probe the net."""
        self.text(TEXT[layer], name, x, y)


def cuts(pen, layer, x1, y1, x2, y2, size, space):
    pitch = size + space
    columns = max(1, (x2 - x1 + space) // pitch)
    rows = max(1, (y2 - y1 + space) // pitch)
    x0 = (x1 + x2 - columns * pitch + space) // 10 * 5
    y0 = (y1 + y2 - rows * pitch + space) // 10 * 5
    for column in range(columns):
        for row in range(rows):
            pen.box(layer, x0 + column * pitch, y0 + row * pitch, x0 + column * pitch + size, y0 + row * pitch + size)
    return x0, y0, x0 + columns * pitch - space, y0 + rows * pitch - space


def strip(pen, x, y1, y2, metal=True):
    """Contacts of a source or drain strip, giving the extent of its met1."""
    bottom, top = cuts(pen, LICON, x - 85, y1 + 100, x + 85, y2 - 100, 170, 170)[1::2]
    pen.box(LI, x - 85, bottom - 80, x + 85, top + 80)
    if metal:
        bottom, top = cuts(pen, MCON, x - 85, bottom - 80, x + 85, top + 80, 170, 190)[1::2]
        pen.box(MET1, x - 115, bottom - 60, x + 115, top + 60)
        return bottom - 60, top + 60


def poly_bar(pen, x1, x2, y1):
    """Contacted gate bar from y1 up, giving the extent of its li."""
    pen.box(POLY, x1, y1, x2, y1 + 270)
    left, _, right, _ = cuts(pen, LICON, x1 + 80, y1 + 50, x2 - 80, y1 + 220, 170, 170)
    pen.box(LI, left - 80, y1 + 50, right + 80, y1 + 220)
    pen.box(NPC, left - 100, y1 - 50, right + 100, y1 + 320)
    return left - 80, right + 80


def poly_pad(pen, x, y1):
    pen.box(POLY, x - 165, y1, x + 165, y1 + 270)
    pen.box(LICON, x - 85, y1 + 50, x + 85, y1 + 220)
    pen.box(NPC, x - 185, y1 - 50, x + 185, y1 + 320)


def via(pen, x, y, low, high):
    stack = [LI, MET1, MET2, MET3, MET4]
    for lower in stack[stack.index(low):stack.index(high)]:
        if lower == LI:
            pen.box(LI, x - 85, y - 175, x + 85, y + 175)
            pen.box(MCON, x - 85, y - 85, x + 85, y + 85)
            pen.box(MET1, x - 160, y - 160, x + 160, y + 160)
        elif lower == MET1:
            pen.box(VIA1, x - 75, y - 75, x + 75, y + 75)
            pen.box(MET1, x - 160, y - 160, x + 160, y + 160)
            pen.box(MET2, x - 160, y - 160, x + 160, y + 160)
        elif lower == MET2:
            pen.box(VIA2, x - 100, y - 100, x + 100, y + 100)
            pen.box(MET2, x - 185, y - 185, x + 185, y + 185)
            pen.box(MET3, x - 165, y - 165, x + 165, y + 165)
        else:
            pen.box(VIA3, x - 100, y - 100, x + 100, y + 100)
            pen.box(MET3, x - 190, y - 190, x + 190, y + 190)
            pen.box(MET4, x - 165, y - 165, x + 165, y + 165)


def tap(pen, x1, y1, x2, y2, metal=False, span=None):
    """p-tap strip, with its contacts held inside span along x when given."""
    pen.box(TAP, x1, y1, x2, y2)
    pen.box(PSDM, x1 - 125, y1 - 125, x2 + 125, y2 + 125)
    pen.box(LI, x1, y1, x2, y2)
    left, right = span or (x1, x2)
    cuts(pen, LICON, left + 120, y1 + 120, right - 120, y2 - 120, 170, 170)
    if metal:
        cuts(pen, MCON, left + 120, y1 + 120, right - 120, y2 - 120, 170, 190)
        pen.box(MET1, x1, y1, x2, y2)


def tap_ring(pen, ring):
    """p-tap ring on met1 whose inner edge is ring (x1, y1, x2, y2), giving its outer edge."""
    outer = (ring[0] - 410, ring[1] - 410, ring[2] + 410, ring[3] + 410)
    tap(pen, outer[0], outer[1], ring[0], outer[3], metal=True)
    tap(pen, ring[2], outer[1], outer[2], outer[3], metal=True)
    tap(pen, outer[0], outer[1], outer[2], ring[1], metal=True, span=(ring[0] + 300, ring[2] - 300))
    tap(pen, outer[0], ring[3], outer[2], outer[3], metal=True, span=(ring[0] + 300, ring[2] - 300))
    return outer


def ntap(pen, x1, y1, x2, y2, metal=True):
    """n-tap strip; the caller's n-well must enclose it by 180 nm."""
    pen.box(TAP, x1, y1, x2, y2)
    pen.box(NSDM, x1 - 125, y1 - 125, x2 + 125, y2 + 125)
    pen.box(LI, x1, y1, x2, y2)
    cuts(pen, LICON, x1 + 120, y1 + 120, x2 - 120, y2 - 120, 170, 170)
    if metal:
        cuts(pen, MCON, x1 + 120, y1 + 120, x2 - 120, y2 - 120, 170, 190)
        pen.box(MET1, x1, y1, x2, y2)


def fingers(pen, x0, y0, width, length, count, implant=NSDM, gate="below"):
    """Row of count gates of one device from x0, diffusion y0 to y0 + width.

    The gates join in a contacted bar below or above the row. Gives the centre of
    every source and drain strip, the extent of their met1 and the bar's li extent
    (left, bottom, right, top).
    """
    pitch = SD + length
    right = x0 + count * pitch + SD
    pen.box(DIFF, x0, y0, right, y0 + width)
    pen.box(implant, x0 - 125, y0 - 125, right + 125, y0 + width + 125)

    # a p+ row keeps its poly contacts further from the diffusion
    reach = 420 if implant == NSDM else 470
    bar_y = y0 - reach if gate == "below" else y0 + width + reach - 270
    low = min(bar_y, y0 - 130)
    high = max(bar_y + 270, y0 + width + 130)
    first, last = x0 + SD, x0 + SD + (count - 1) * pitch + length
    for finger in range(count):
        x = first + finger * pitch
        pen.box(POLY, x, low, x + length, high)
    middle = (first + last) // 10 * 5            # on the 5 nm grid at l = 0.165
    bar_left, bar_right = min(first, middle - 165), max(last, middle + 165)
    li_left, li_right = poly_bar(pen, bar_left, bar_right, bar_y)

    centres = [x0 + SD // 2 + index * pitch for index in range(count + 1)]
    metal = [strip(pen, x, y0, y0 + width) for x in centres]
    return centres, metal[0], (li_left, bar_y + 50, li_right, bar_y + 220)


def mim(pen, x1, y1, w, l):
    """cap_mim_m3_1 of w by l um from (x1, y1): capm, met3 bottom plate, met4 top plate.

    Gives the met3 plate extent; the met4 top plate covers the capm inset by 195 nm.
    """
    x2, y2 = x1 + round(w * 1000), y1 + round(l * 1000)
    pen.box(CAPM, x1, y1, x2, y2)
    pen.box(MET3, x1 - 200, y1 - 200, x2 + 200, y2 + 200)
    cuts(pen, VIA3, x1 + 300, y1 + 300, x2 - 300, y2 - 300, 200, 200)
    pen.box(MET4, x1 + 195, y1 + 195, x2 - 195, y2 - 195)
    return x1 - 200, y1 - 200, x2 + 200, y2 + 200


def resistor(pen, x1, y1, w, l):
    """Straight res_high_po running up from (x1, y1), w and l in um, body l long.

    Gives the met1 extents of the lower and upper contact heads.
    """
    width = round(w * 1000)
    body = round(l * 1000)
    x2 = x1 + width
    y2 = y1 + 2 * RES_HEAD + body
    pen.box(POLY, x1, y1, x2, y2)
    pen.box(POLYRES, x1, y1 + RES_HEAD, x2, y2 - RES_HEAD)
    pen.box(PSDM, x1 - 110, y1 - 110, x2 + 110, y2 + 110)
    pen.box(NPC, x1 - 95, y1 - 95, x2 + 95, y2 + 95)
    grown = max(width + 400, 1270)
    pen.box(RPM, (x1 + x2 - grown) // 2, y1 - 200, (x1 + x2 + grown) // 2, y2 + 200)
    slots = max(1, (width - 160 + 520) // 710)
    left = (x1 + x2 - (slots * 710 - 520)) // 2
    heads = []
    for low, high in ((y1, y1 + RES_HEAD), (y2 - RES_HEAD, y2)):
        for slot in range(slots):
            pen.box(LICON, left + slot * 710, low + 80 if low == y1 else low, left + slot * 710 + 190, high - 80 if low != y1 else high)
        pen.box(LI, x1, low - (0 if low == y1 else 80), x2, high + (80 if low == y1 else 0))
        cuts(pen, MCON, x1 + 80, low + 130, x2 - 80, high - 130, 170, 190)
        heads.append((x1 + 50, low + 55, x2 - 50, high - 55))
        pen.box(MET1, *heads[-1])
    return heads


def via_to_met4(pen, x, y, low):
    """Via stack from low up to met4, as to a MIM top plate.

    via() alone leaves a 330 nm met3 pad under via3, short of the met3 area rule
    and of the 90 nm enclosure on two adjacent edges, so the pad is widened here.
    """
    via(pen, x, y, low, MET4)
    pen.box(MET3, x - 250, y - 250, x + 250, y + 250)
