import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 640

# LAYERS SHOWN
layers = [
    ("NWell", 31, 0, "#4060ff", 3),
    ("Activ", 1, 0, "#20c020", 2),
    ("GatPoly", 5, 0, "#ff2020", 2),
    ("Metal1", 8, 0, "#3080ff", 9),
    ("Metal2", 10, 0, "#c0a000", 10),
    ("Metal3", 30, 0, "#c040c0", 11),
    ("Metal4", 50, 0, "#20c0c0", 12),
    ("Metal5", 67, 0, "#808080", 13),
    ("MIM", 36, 0, "#ff8000", 14),
    ("TopMetal1", 126, 0, "#ffd0a0", 15),
    ("TopMetal2", 134, 0, "#e0e0e0", 16),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.max_hier()
for name, layer, datatype, color, pattern in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = int(color[1:], 16)
    props.frame_color = int(color[1:], 16)
    props.dither_pattern = pattern
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
cell = view.cellview(index).cell
box = cell.dbbox()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
