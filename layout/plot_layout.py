"""Render a cell's GDS to a small PNG for the datasheet: $PYTHON_EXE layout/plot_layout.py CELL"""

import argparse
import os
import pathlib
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--gds", help="default build/layout/CELL.gds")
    parser.add_argument("--out", help="default doc/plots/CELL_layout.png")
    parser.add_argument("--width", type=int, default=900, help="pixels")
    args = parser.parse_args()

    gds = pathlib.Path(args.gds or f"build/layout/{args.cell}.gds")
    out = pathlib.Path(args.out or f"doc/plots/{args.cell}_layout.png")
    if not gds.is_file():
        sys.exit(f"no layout: {gds}")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    layout = view.cellview(0).layout()
    top = layout.cell(args.cell)
    if top is None:
        sys.exit(f"{gds} has no cell {args.cell}")
    view.select_cell(top.cell_index(), 0)

    # The kit's layer properties give the usual colours. Without them every layer is drawn.
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if properties.is_file():
        view.load_layer_props(str(properties))
    else:
        view.add_missing_layers()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    box = top.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), args.width, height)
    print(f"wrote {out} ({box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    main()
