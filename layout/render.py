# Generator of doc/layout_NAME.png, one picture a drawn block, from build/gds/NAME.gds (make layout first).
import sys

import klayout.db as db
import klayout.lay as lay

# LAYER STYLE
STYLE = [
    ("64/20", 0xbfbf9f, 2),       # nwell
    ("65/20", 0x3f9f3f, 5),       # diff
    ("65/44", 0x7f5f3f, 5),       # tap
    ("66/20", 0xd03030, 9),       # poly
    ("66/13", 0x7f1f7f, 9),       # poly resistor body
    ("67/20", 0x9f7fdf, 13),      # li
    ("68/20", 0x3f6fdf, 11),      # met1
    ("69/20", 0xdf9f1f, 3),       # met2
    ("70/20", 0x1fafaf, 7),       # met3
    ("89/44", 0x5f3f1f, 2),       # capm
    ("71/20", 0x9f1f5f, 4),       # met4
    ("68/16", 0x000000, 1),       # pins
    ("69/16", 0x000000, 1),
    ("70/16", 0x000000, 1),
    ("71/16", 0x000000, 1),
]
LONG_SIDE = 820                   # pixels


def render(name):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-color", "#000000")
    view.set_config("text-font", "0")
    view.load_layout(f"build/gds/{name}.gds", False)
    view.clear_layers()
    for source, colour, pattern in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = source + "@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    margin = 0.02 * max(box.width(), box.height())
    box = db.DBox(box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)
    scale = LONG_SIDE / max(box.width(), box.height())
    view.zoom_box(box)
    view.save_image(f"doc/layout_{name}.png", round(box.width() * scale), round(box.height() * scale))


for block in sys.argv[1:]:
    render(block)
