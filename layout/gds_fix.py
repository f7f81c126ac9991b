"""Add the EXTBlock layer that Magic leaves out of its GDS over rppd resistors."""

import argparse
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Margin of EXTBlock around the resistor's poly, as Magic's own output rule draws it
MARGIN_UM = 0.18

# Gaps up to twice this are closed so that neighbouring bars share one EXTBlock shape
MERGE_UM = 0.155


def fix_layout(layout):
    """Draw EXTBlock in each top cell over the poly that a PolyRes marker touches.

    The shapes are taken from the whole hierarchy and merged, so that bars drawn as
    separate cells share one EXTBlock shape. Returns the number of resistor shapes."""
    poly = layout.find_layer(*GATPOLY)
    marker = layout.find_layer(*POLYRES)
    if poly is None or marker is None:
        return 0
    block = layout.layer(*EXTBLOCK)
    grow = round(MARGIN_UM / layout.dbu)
    merge = round(MERGE_UM / layout.dbu)
    count = 0
    for top in layout.top_cells():
        bodies = db.Region(top.begin_shapes_rec(marker)).merged()
        if bodies.is_empty():
            continue
        heads = db.Region(top.begin_shapes_rec(poly)).interacting(bodies)
        lonely = bodies.not_interacting(heads)
        if not lonely.is_empty():
            raise ValueError(f"cell {top.name}: {lonely.count()} PolyRes markers lie on no poly")
        resistors = (heads + bodies).merged()
        shapes = resistors.sized(grow).sized(merge).sized(-merge)
        top.shapes(block).insert(shapes)
        count += resistors.count()
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="GDS written by Magic")
    parser.add_argument("target", help="GDS to write, with EXTBlock added")
    args = parser.parse_args(argv)

    layout = db.Layout()
    try:
        layout.read(args.source)
    except RuntimeError as error:
        print(f"gds_fix: cannot read {args.source}: {error}", file=sys.stderr)
        return 1
    if layout.cells() == 0:
        print(f"gds_fix: {args.source} holds no cell", file=sys.stderr)
        return 1
    print(f"gds_fix: reading {args.source}")
    try:
        fixed = fix_layout(layout)
    except ValueError as error:
        print(f"gds_fix: {error}", file=sys.stderr)
        return 1
    layout.write(args.target)
    print(f"gds_fix: EXTBlock added over {fixed} resistor shapes, written to {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
