"""Plot a leaf's GDS to a PNG with the PDK's KLayout layer colours.

Usage: $PYTHON_EXE tools/layout_png.py build/layout/tail.gds doc/layout_tail.png
"""
import os
import sys

import klayout.lay as lay

# Only the layers that show the drawing: wells, diffusion, poly, contacts and
# the first two metals with their vias. Implants and markers hide the rest.
SHOWN = {
    (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44),
    (68, 20), (68, 44), (69, 20), (68, 5), (69, 5), (67, 5),
}


def main(gds, png, width=900):
    if not os.path.isfile(gds):
        sys.exit(f"no layout: {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    shown = 0
    for layer in view.each_layer():
        visible = (layer.source_layer, layer.source_datatype) in SHOWN
        layer.visible = visible
        shown += visible
    if not shown:
        sys.exit(f"no drawn layer of {gds} matched the layer properties")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
