#!/usr/bin/env python3
"""Layout plot of the CML divider."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
GDS = os.path.join(ROOT, "build", "gds", "cmldiv.gds")
OUT = os.path.join(ROOT, "doc", "layout.png")

# Implants, markers and boundaries hide the devices, so only these are drawn
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (89, 44)}


def main():
    if not os.path.exists(GDS):
        sys.exit(f"layout plot: {GDS} is missing; run make layout first")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("layout plot: PDK_ROOT is not set")
    colours = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    # Load the layout with the kit's layer colours
    print(f"layout plot: reading {GDS}")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    if os.path.exists(colours):
        view.load_layer_props(colours)
    view.max_hier()

    # Hide every layer that is not listed
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        visible = (node.source_layer, node.source_datatype) in SHOWN
        if node.visible != visible:
            changed = node.dup()
            changed.visible = visible
            view.set_layer_properties(layers, changed)
        layers.next()

    # Draw the whole cell on a white background
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image_with_options(OUT, 900, 1000, 0, 0, 0, db.DBox(), False)
    print(f"layout plot: wrote {OUT}, {os.path.getsize(OUT) // 1024} kB")


if __name__ == "__main__":
    main()
