from draw import MET1, MET3, MET4, Pen, mim, new_layout, tap_ring, via_to_met4, write

# GRID, IN NM
# The two capacitors mirror about x = 0, rfp and sp on the left, rfn and sn on the right.
SIDE = 77                                 # um
SIZE = SIDE * 1000
GAP = 3000                                # from the axis to each capm
STRAP = 6000                              # top plate strap width
STACK_Y = -2000                           # via3 row under the plates, clear of the bottom plates
PIN_WIDTH = 4000
RING = (-GAP - SIZE - 2500, STACK_Y - 2500, GAP + SIZE + 2500, SIZE + 2500)

layout, top = new_layout("rfin")
pen = Pen(top)
outer = (RING[0] - 410, RING[1] - 410, RING[2] + 410, RING[3] + 410)  # the tap ring's outer edge

for sign, pin, node in ((-1, "rfp", "sp"), (1, "rfn", "sn")):
    left = -GAP - SIZE if sign < 0 else GAP
    plate = mim(pen, left, 0, SIDE, SIDE)
    centre = left + SIZE // 2

    # bottom plate out to the pin
    middle = SIZE // 2
    edge = outer[0] if sign < 0 else outer[2]
    pen.box(MET3, edge, middle - PIN_WIDTH // 2, plate[0] if sign < 0 else plate[2], middle + PIN_WIDTH // 2)
    pen.port(MET3, pin, edge - sign * 200, middle)

    # top plate down to its node
    pen.box(MET4, centre - STRAP // 2, STACK_Y - 250, centre + STRAP // 2, 1000)
    for x in range(centre - STRAP // 2 + 500, centre + STRAP // 2 - 499, 1000):
        via_to_met4(pen, x, STACK_Y, MET3)
    pen.box(MET3, centre - STRAP // 2, outer[1], centre + STRAP // 2, STACK_Y + 250)
    pen.port(MET3, node, centre, outer[1] + 200)

# SUBSTRATE RING
tap_ring(pen, RING)
pen.port(MET1, "vss", 0, outer[1] + 205)

write(layout, "rfin")
