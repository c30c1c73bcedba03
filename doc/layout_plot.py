"""Draws the core's layout as a PNG for the datasheet (run with the Python that has klayout)."""
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Shown layers (GDS layer/datatype): wells, diffusion, poly, local interconnect, metals, MIM
SHOWN = {"64/18", "64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44", "82/44"}


def main(gds, png, width=1200):
    if not os.path.isfile(gds):
        sys.exit(f"layout_plot: there is no layout {gds}; run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    for layer in view.each_layer():
        source = f"{layer.source_layer}/{layer.source_datatype}"
        layer.visible = source in SHOWN
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(5, 5)
    height = int(width * box.height() / box.width())
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
    print(f"wrote {png} ({width} x {height} pixels)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_plot.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
