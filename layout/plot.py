"""Render the drawn stim_array into doc/stim_array_layout.png.

Run from the project's root after `make layout`, with a Python that has the
klayout module: $PYTHON_EXE layout/plot.py
"""
import os
import sys

import klayout.lay as lay

GDS = "build/stim_array.gds"
PNG = "doc/stim_array_layout.png"
WIDTH = 700


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing, run make layout first")
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(GDS, True)
    if os.path.exists(layers):
        view.load_layer_props(layers)
    view.max_hier()

    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.resize(WIDTH, height)
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(PNG, WIDTH, height)
    print(f"wrote {PNG}, {WIDTH} by {height} pixels, {os.path.getsize(PNG)} bytes")


if __name__ == "__main__":
    main()
