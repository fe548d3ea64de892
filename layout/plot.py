# ------------------------------------------------------------------------------
# plot.py  Generates the sampler bank layout PNG from its GDS
# ------------------------------------------------------------------------------

# Run with the kit's KLayout Python ($PYTHON_EXE), from the project's root:
#   $PYTHON_EXE layout/plot.py build/layout/sampler_bank.gds doc/plots/sampler_bank_layout.png

import os
import sys

import klayout.lay as lay

WIDTH = 1000

# Wells, diffusion, poly and metal1 to metal4, by GDS layer and datatype
SHOWN = {
    (64, 20), (65, 20), (66, 20), (67, 20), (68, 20),
    (69, 20), (70, 20), (71, 20),
}


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"plot.py: no layout {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")

    # hide every layer but the ones above
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        view.set_layer_properties(layers, node)
        layers.next()

    box = view.cellview(0).layout().top_cell().dbbox()
    view.zoom_box(box)
    height = round(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)
    print(f"wrote {png} ({WIDTH} x {height} px)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds IMAGE.png")
    main(sys.argv[1], sys.argv[2])
