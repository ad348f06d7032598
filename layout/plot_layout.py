#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py   Picture of a drawn vitora cell
# ==============================================================================
"""Render a GDS with the kit's layer colours into a PNG.

Run with the KLayout Python:
$PYTHON_EXE layout/plot_layout.py build/gds/vitora_ring.gds doc/vitora_ring_layout.png
"""

import os
import sys

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"],
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# marker and text layers of the PCells
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0), (189, 0), (32, 0), (128, 0), (111, 0)}


def main():
    source, target = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1400

    view = pya.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    # drawing layers only
    layout = view.active_cellview().layout()
    for layer in view.each_layer():
        if layer.layer_index() < 0:
            layer.visible = False
            continue
        info = layout.get_info(layer.layer_index())
        if info.datatype != 0 or (info.layer, info.datatype) in HIDDEN:
            layer.visible = False

    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(target, width, height)


if __name__ == "__main__":
    main()
