import os

import klayout.db as db
import klayout.lay as lay

CELLS = ["akips_holdcap", "akips_bootsw", "akips_peakdet"]
LAYERS = {  # GDS layer: fill colour
    (64, 20): 0xc8e6c9,  # nwell
    (65, 20): 0x4caf50,  # diff
    (66, 20): 0xe53935,  # poly
    (67, 20): 0x8e24aa,  # li
    (68, 20): 0x1e88e5,  # met1
    (69, 20): 0xd81b60,  # met2
    (70, 20): 0x00897b,  # met3
    (89, 44): 0xffb300,  # capm
    (71, 20): 0x5e35b1,  # met4
    (72, 20): 0x6d4c41,  # met5
}

# SIDE BY SIDE
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("akips_core")
x = 0.0
for name in CELLS:
    part = db.Layout()
    part.read(os.path.join("build", "layout", name + ".gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(part.top_cell())
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 20.0

# PICTURE
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.show_layout(layout, False)
view.active_cellview().cell = top
for (number, datatype), colour in LAYERS.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
os.makedirs("doc", exist_ok=True)
view.save_image("doc/akips_core.png", 1600, 300)
print("generated doc/akips_core.png from build/layout/*.gds:", ", ".join(CELLS))
