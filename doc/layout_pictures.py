#!/usr/bin/env python3
"""Writes doc/figures/layout_CELL.png of each drawn block from build/layout/CELL.gds (run by make pictures)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["vco_vi", "vco_dac", "vco_ring"]
WIDTH = 900


def picture(cell, layers):
    gds = os.path.join(ROOT, "build", "layout", f"{cell}.gds")
    if not os.path.exists(gds):
        raise FileNotFoundError(f"{gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.active_cellview().cell_name = cell
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    path = os.path.join(ROOT, "doc", "figures", f"layout_{cell}.png")
    view.save_image(path, WIDTH, height)
    print(f"{cell}: {box.width():.2f} x {box.height():.2f} um, {path}")
    return box


def main():
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    os.makedirs(os.path.join(ROOT, "doc", "figures"), exist_ok=True)
    for cell in CELLS:
        picture(cell, layers)
    return 0


if __name__ == "__main__":
    sys.exit(main())
