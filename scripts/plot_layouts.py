import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GAP_UM = 20.0
# room for a label under a narrow block
LABEL_UM = 50.0


def side_by_side(paths):
    """One layout holding each GDS's top cell in a row, bottoms aligned, at one scale."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("drawn_blocks")
    x = 0.0
    for path in paths:
        if not Path(path).is_file():
            raise SystemExit(f"no GDS at {path}")
        source = db.Layout()
        source.read(str(path))
        tops = source.top_cells()
        if len(tops) != 1:
            raise SystemExit(f"{path} has {len(tops)} top cells, one expected")
        cell = layout.create_cell(tops[0].name)
        cell.copy_tree(tops[0])
        box = cell.dbbox()
        if box.empty():
            raise SystemExit(f"{path} draws nothing")
        shift = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        label = layout.layer(63, 0)
        top.shapes(label).insert(db.DText(f"{tops[0].name} {box.width():.1f} x {box.height():.1f} um",
                                          db.DTrans(x, -8.0)))
        x += max(box.width(), LABEL_UM) + GAP_UM
    return layout


def main():
    parser = argparse.ArgumentParser(prog="python3 scripts/plot_layouts.py")
    parser.add_argument("output")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args()
    layout = side_by_side(args.gds)
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_box(layout.top_cell().dbbox().enlarged(30.0, 10.0))
    view.save_image(args.output, 1600, 560)


if __name__ == "__main__":
    sys.exit(main())
