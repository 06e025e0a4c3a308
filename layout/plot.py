#!/usr/bin/env python3
# ---------------------------------------------------------------
# plot.py: pictures of the drawn cells and array
# ---------------------------------------------------------------
# Needs the klayout module, so it runs under $PYTHON_EXE (make png).
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# (cell, width in pixels, height in pixels, hierarchy levels shown)
PICTURES = [
    ("bitcell9t", 640, 640, 10),
    ("replica9t", 960, 400, 10),
    ("array", 1200, 1000, 10),
]

# Layers left out so that the wiring stays readable: implants, the
# generated markers and the text layers
HIDDEN = {(93, 44), (94, 20), (95, 20), (81, 4), (64, 16), (67, 5), (68, 5), (69, 5), (70, 5), (71, 5),
          (64, 59), (122, 16), (22, 20), (81, 23)}


def picture(cell, width, height, levels):
    source = os.path.join(ROOT, "build", "gds", f"{cell}.gds")
    if not os.path.exists(source):
        raise SystemExit(f"plot.py: {source} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, True)
    if os.path.exists(LAYERS):
        view.load_layer_props(LAYERS)
    view.max_hier_levels = levels
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
    layout = view.cellview(index).layout()
    view.select_cell(layout.cell(cell).cell_index(), index)
    view.zoom_fit()
    target = os.path.join(ROOT, "doc", f"{cell}.png")
    view.save_image(target, width, height)
    return target


def main():
    for cell, width, height, levels in PICTURES:
        target = picture(cell, width, height, levels)
        print(f"wrote {os.path.relpath(target, ROOT)} ({os.path.getsize(target) // 1024} kB)")


if __name__ == "__main__":
    sys.exit(main())
