import argparse
import os

import klayout.db as db
import klayout.lay as lay

LAYERS = {  # GDS layer: fill colour
    (64, 20): 0xc8e6c9,  # nwell
    (64, 18): 0xfff59d,  # deep nwell
    (65, 20): 0x4caf50,  # diff
    (65, 44): 0x81c784,  # tap
    (66, 20): 0xe53935,  # poly
    (67, 20): 0x8e24aa,  # li
    (68, 20): 0x1e88e5,  # met1
    (69, 20): 0xd81b60,  # met2
    (70, 20): 0x00897b,  # met3
    (89, 44): 0xffb300,  # capm
    (71, 20): 0x5e35b1,  # met4
    (72, 20): 0x6d4c41,  # met5
}
HOLD_PATH = ["akips_peakdet", "akips_bootsw", "akips_holdcap", "akips_buffer"]


def picture(gds, png, width, height, box=None, labels=False):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if labels else "false")
    view.load_layout(gds, False)
    for (number, datatype), colour in LAYERS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    if box is None:
        view.zoom_fit()
    else:
        view.zoom_box(db.DBox(*box))
    view.save_image(png, width, height)


def cell_box(name):
    layout = db.Layout()
    layout.read(os.path.join("build", "layout", name + ".gds"))
    return layout.top_cell().dbbox()


def main():
    parser = argparse.ArgumentParser(description="Pictures of the drawn channel and of its hold path.")
    parser.add_argument("--cell", help="one cell only, to the given PNG", nargs=2, metavar=("CELL", "PNG"))
    args = parser.parse_args()
    if args.cell:
        name, png = args.cell
        box = cell_box(name)
        scale = 1600 / max(box.width(), box.height())
        picture(os.path.join("build", "layout", name + ".gds"), png, int(box.width() * scale), int(box.height() * scale),
                labels=True)
        return

    channel = os.path.join("build", "layout", "akips_channel.gds")
    box = cell_box("akips_channel")
    picture(channel, "doc/akips_channel.png", 1200, int(1200 * box.height() / box.width()))

    # The hold path at a scale where its matched groups can be read
    layout = db.Layout()
    layout.read(channel)
    top = layout.top_cell()
    spans = [inst.dbbox() for inst in top.each_inst() if inst.cell.name in HOLD_PATH]
    if len(spans) != len(HOLD_PATH):
        raise SystemExit("the channel does not place every hold-path cell: " + ", ".join(HOLD_PATH))
    left = min(span.left for span in spans)
    right = max(span.right for span in spans)
    picture(channel, "doc/akips_hold_path.png", 1000, int(1000 * box.height() / (right - left)),
            box=(left, box.bottom, right, box.top))
    print("generated doc/akips_channel.png and doc/akips_hold_path.png from build/layout/akips_channel.gds")


if __name__ == "__main__":
    main()
