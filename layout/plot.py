# ---------------------------------------------------------------------------
# plot.py   PNG of a drawn cell from its GDS
# ---------------------------------------------------------------------------
"""Render a GDS with the kit's layer colours and print the cell size.

Usage: $PYTHON_EXE layout/plot.py build/layout/mixer_core.gds doc/mixer_core_layout.png
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawing layers only; implants, markers and cut layers clutter the view
SHOWN = {(64, 20), (64, 5), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (89, 44), (66, 13)}
WIDTH = 900


def main():
    gds, png = sys.argv[1], sys.argv[2]
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    print(f"{top.name} width_um = {box.width():.2f}")
    print(f"{top.name} height_um = {box.height():.2f}")
    print(f"{top.name} area_um2 = {box.width() * box.height():.0f}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        props.visible = info is not None and (info.layer, info.datatype) in SHOWN
        view.set_layer_properties(node, props)
        node.next()
    view.zoom_fit()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main()
