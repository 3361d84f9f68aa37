#!/usr/bin/env python3
#------------------------------------------------------------------------------
# core_layout.py   Picture of the drawn core cells
#------------------------------------------------------------------------------
"""Render the built core cells side by side into one small PNG.

Run with the Python that has KLayout's module ($PYTHON_EXE), after
`make layout`:  $PYTHON_EXE scripts/core_layout.py doc/core_layout.png
"""

import argparse
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

CELLS = ["synapse", "membrane", "comparator"]

# layers shown, in drawing order (GDS layer, datatype)
SHOWN = [
    (64, 20),   # nwell
    (65, 20),   # diffusion
    (66, 20),   # poly
    (67, 20),   # local interconnect
    (68, 20),   # metal1
    (69, 20),   # metal2
    (70, 20),   # metal3
    (89, 44),   # MIM top plate
    (71, 20),   # metal4
]

GAP_UM = 10.0


def merged_layout(gds_dir):
    """One layout with every cell placed in a row, left to right."""
    layout = db.Layout()
    top = layout.create_cell("core")
    x = 0.0
    for name in CELLS:
        path = os.path.join(gds_dir, name + ".gds")
        if not os.path.isfile(path):
            raise SystemExit(f"core_layout: {path} is missing; run make layout")
        source = db.Layout()
        source.read(path)
        cell = source.cell(name)
        if cell is None:
            raise SystemExit(f"core_layout: {path} has no cell {name}")
        target = layout.create_cell(name)
        target.copy_tree(cell)
        box = target.dbbox()
        shift = db.DCplxTrans(1.0, 0, False, x - box.left, -box.center().y)
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        x += box.width() + GAP_UM
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--gds-dir", default="build/layout")
    parser.add_argument("--layers", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
        "libs.tech", "klayout", "tech", os.environ.get("PDK", "sky130A") + ".lyp"))
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=420)
    args = parser.parse_args(argv)

    layout = merged_layout(args.gds_dir)
    scratch = tempfile.mkdtemp(prefix="core_layout")
    layout_file = os.path.join(scratch, "core.gds")
    layout.write(layout_file)

    view = lay.LayoutView()
    try:
        view.load_layout(layout_file, True)
        if os.path.isfile(args.layers):
            view.load_layer_props(args.layers)
        view.max_hier()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        shown = set(SHOWN)
        for node in view.each_layer():
            node.visible = (node.source_layer, node.source_datatype) in shown
        view.zoom_fit()
        view.save_image(args.output, args.width, args.height)
    finally:
        os.remove(layout_file)
        os.rmdir(scratch)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
