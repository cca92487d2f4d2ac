#!/usr/bin/env python3
"""Layout plots of the CML divider and the clock buffer."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
# Each drawn cell, its plot and the plot's size in pixels
PLOTS = [
    ("cmldiv", os.path.join(ROOT, "doc", "layout.png"), 900, 1000),
    ("clkbuf", os.path.join(ROOT, "doc", "layout_clkbuf.png"), 480, 1000),
]

# Implants, markers and boundaries hide the devices, so only these are drawn
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (89, 44)}


def plot(gds, out, width, height, colours):
    # Load the layout with the kit's layer colours
    print(f"layout plot: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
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
    view.save_image_with_options(out, width, height, 0, 0, 0, db.DBox(), False)
    print(f"layout plot: wrote {out}, {os.path.getsize(out) // 1024} kB")


def main():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("layout plot: PDK_ROOT is not set")
    colours = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    # Check every layout before drawing any
    for cell, _, _, _ in PLOTS:
        gds = os.path.join(ROOT, "build", "gds", f"{cell}.gds")
        if not os.path.exists(gds):
            sys.exit(f"layout plot: {gds} is missing; run make layout first")

    for cell, out, width, height in PLOTS:
        plot(os.path.join(ROOT, "build", "gds", f"{cell}.gds"), out, width, height, colours)


if __name__ == "__main__":
    main()
