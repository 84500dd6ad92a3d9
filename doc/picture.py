import os
import sys

import klayout.db as db
import klayout.lay as lay

# the layers that show the placement: wells, devices, the five metals and the capacitors
SHOWN = {
    (64, 20),  # nwell
    (65, 20),  # diff
    (66, 20),  # poly
    (67, 20),  # li1
    (68, 20),  # met1
    (69, 20),  # met2
    (70, 20),  # met3
    (71, 20),  # met4
    (89, 44),  # capm
}

WIDTH = 900


def render(gds, png):
    if not os.path.isfile(gds):
        raise SystemExit(f"picture: {gds} is missing")
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()

    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    else:
        view.add_missing_layers()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        iterator.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    height = int(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 1, 0, box, False)
    caption = (f"{top.name}: {box.width():.1f} um by {box.height():.1f} um, "
               f"area {box.width() * box.height():.0f} um2")
    return caption


def main(arguments):
    gds = arguments[1] if len(arguments) > 1 else "build/gds/mixer.gds"
    png = arguments[2] if len(arguments) > 2 else "doc/mixer.png"
    print(render(gds, png))


if __name__ == "__main__":
    main(sys.argv)
