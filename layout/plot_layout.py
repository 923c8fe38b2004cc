import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 640


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout.py: no such layout: {gds}")
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"plot_layout.py: no layer properties at {properties}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()

    # implant and marker layers would cover the devices at this scale
    hidden = {"areaid", "npc", "nsdm", "psdm", "hvtp", "lvtn", "pwell", "prBoundary", "capm"}
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if any(word in node.name for word in hidden):
            node.visible = False
        iterator.next()

    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        sys.exit(f"plot_layout.py: {png} was not written")


if __name__ == "__main__":
    main(sys.argv)
