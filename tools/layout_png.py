#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 900  # pixels; the height follows the cell's aspect
DRAWING = 0  # datatype of drawn shapes in the kit's layer map


def layer_file():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not path.is_file():
        sys.exit(f"layer properties not found: {path}")
    return path


def render(cell, layers, out_dir):
    gds = Path("build/layout") / f"{cell}.gds"
    if not gds.is_file():
        sys.exit(f"{gds} is missing; run make {gds} first")

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.remove_unused_layers()

    # Labels and pins sit on other datatypes and would hide the drawn layers under them
    entry = view.begin_layers()
    while not entry.at_end():
        props = entry.current().dup()
        props.visible = props.source_datatype == DRAWING
        view.set_layer_properties(entry, props)
        entry.next()

    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.zoom_box(box.enlarged(0.02 * box.width(), 0.02 * box.width()))
    target = out_dir / f"{cell}_layout.png"
    view.save_image_with_options(str(target), WIDTH, height, 1, 1, 0, db.DBox(), False)
    print(f"wrote {target} ({target.stat().st_size // 1024} kB)")


def main():
    parser = argparse.ArgumentParser(description="Render build/layout/CELL.gds to doc/CELL_layout.png")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--out", default="doc", type=Path)
    args = parser.parse_args()

    layers = layer_file()
    for cell in args.cells:
        render(cell, layers, args.out)


if __name__ == "__main__":
    main()
