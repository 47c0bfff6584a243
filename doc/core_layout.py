#!/usr/bin/env python3
"""Pump core layout picture"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "core.gds"
PNG = ROOT / "doc" / "core_layout.png"

# GDS layer, fill colour, stipple, shown from the bottom up
LAYERS = [
    ("dnwell", 64, 18, 0x8080ff, 1),
    ("nwell", 64, 20, 0x40a040, 1),
    ("diff", 65, 20, 0x00c000, 0),
    ("tap", 65, 44, 0x00c0c0, 0),
    ("poly", 66, 20, 0xff0000, 0),
    ("li1", 67, 20, 0xa000ff, 2),
    ("met1", 68, 20, 0x0000ff, 2),
    ("met2", 69, 20, 0xff00ff, 2),
    ("met3", 70, 20, 0x00a0ff, 2),
    ("capm", 89, 44, 0xffa000, 1),
    ("met4", 71, 20, 0x804000, 5),
]


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing: run make layout first")

    # read the layout and report its size
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    box = top.dbbox()
    print(f"core: {box.width():.2f} um x {box.height():.2f} um, {box.width() * box.height():.0f} um2")

    # draw the chosen layers only
    view = lay.LayoutView()
    view.load_layout(str(GDS), False)
    view.clear_layers()
    for name, layer, datatype, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_box(box.enlarged(2, 2))

    # save at a width that keeps the tubs and drivers legible
    width = 1600
    height = int(width * (box.height() + 4) / (box.width() + 4))
    view.save_image(str(PNG), width, height)
    print(f"wrote {PNG.relative_to(ROOT)} ({width} x {height})")


if __name__ == "__main__":
    main()
