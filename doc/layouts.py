#!/usr/bin/env python3
"""Pictures of the drawn blocks"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["core", "divider", "comparator", "clockgen"]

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


def draw(block):
    gds = ROOT / "build" / f"{block}.gds"
    png = ROOT / "doc" / f"{block}_layout.png"
    if not gds.exists():
        sys.exit(f"{gds} is missing: run make layout first")

    # read the layout and report its size
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()
    print(f"{block}: {box.width():.2f} um x {box.height():.2f} um, {box.width() * box.height():.0f} um2")

    # draw the chosen layers only
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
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
    margin = max(box.width(), box.height()) / 100
    view.zoom_box(box.enlarged(margin, margin))

    # save at a width that keeps the devices legible, the long thin blocks shorter
    width = 1600 if box.width() > 100 else 800
    height = max(60, int(width * (box.height() + 2 * margin) / (box.width() + 2 * margin)))
    view.save_image(str(png), width, height)
    print(f"wrote {png.relative_to(ROOT)} ({width} x {height})")


def main():
    for block in sys.argv[1:] or BLOCKS:
        if block not in BLOCKS:
            sys.exit(f"{block} is not a drawn block: {' '.join(BLOCKS)}")
        draw(block)


if __name__ == "__main__":
    main()
