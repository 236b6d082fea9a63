# Generator of doc/core_layout.png, drawn from build/gds/core.gds (make layout first).
import klayout.db as db
import klayout.lay as lay

# LAYER STYLE
STYLE = [
    ("65/20", 0x3f9f3f, 5),       # diff
    ("65/44", 0x7f5f3f, 5),       # tap
    ("66/20", 0xd03030, 9),       # poly
    ("67/20", 0x9f7fdf, 13),      # li
    ("68/20", 0x3f6fdf, 11),      # met1
    ("69/20", 0xdf9f1f, 3),       # met2
    ("70/20", 0x1fafaf, 7),       # met3
    ("68/16", 0x000000, 1),       # pins
    ("69/16", 0x000000, 1),
    ("70/16", 0x000000, 1),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-color", "#000000")
view.set_config("text-font", "0")
view.load_layout("build/gds/core.gds", False)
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
view.zoom_box(db.DBox(box.left - 2, box.bottom - 1, box.right + 3, box.top + 2))
view.save_image("doc/core_layout.png", 760, 820)
