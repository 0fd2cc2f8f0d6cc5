# Makes doc/plots/div2_layout.png, the picture of the drawn divide-by-two, from build/layout/div2.gds
# (written by `make layout`). Run with KLayout's Python module ($PYTHON_EXE):
#   $PYTHON_EXE layout/plot_layout.py build/layout/div2.gds doc/plots/div2_layout.png   (make layout-plot)
# Colours from the kit's layer properties (sky130A.lyp); only the layers that carry the wiring and the devices
# are shown (wells, diffusion, poly, resistor poly, local interconnect, metal 1..4, the MIM top plate), so
# the picture stays small.
import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {
    (64, 20),  # nwell
    (65, 20),  # diffusion
    (65, 44),  # tap
    (66, 20),  # poly
    (66, 13),  # poly resistor marker
    (67, 20),  # li1
    (68, 20),  # met1
    (69, 20),  # met2
    (70, 20),  # met3
    (71, 20),  # met4
    (89, 44),  # MIM top plate (capm)
    (68, 5),   # met1 label
    (70, 5),   # met3 label
    (71, 5),   # met4 label
}


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: no {gds} (run make layout)")
    if not os.environ.get("PDK_ROOT"):
        sys.exit("plot_layout: PDK_ROOT is not set (the kit's layer properties are read from it)")
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    # hide every layer but the shown ones
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        key = (node.source_layer, node.source_datatype)
        node.visible = key in SHOWN
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.0")
    view.zoom_fit()
    view.save_image(png, 900, 1100)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        sys.exit(f"plot_layout: no image written to {png}")
    top = db.Layout()
    top.read(gds)
    bbox = top.top_cell().dbbox()
    print(f"plot_layout: {png} ({bbox.width():.1f} x {bbox.height():.1f} um, {os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
