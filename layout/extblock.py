"""Add the EXTBlock marker over every rppd body that Magic wrote, and flatten nothing else."""
import argparse
import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# margins of the kit's own rppd PCell around the resistor body: across the width and along the length
ACROSS_UM = 0.2
ALONG_UM = 0.61

# half the smallest EXTBlock space (EXTB.b is 0.31 um)
GAP_UM = 0.16


def mark(layout, top):
    """Draw EXTBlock in top over each PolyRes body below it; returns the number of bodies."""
    polyres = layout.find_layer(*POLYRES)
    if polyres is None:
        return 0
    bodies = db.Region(top.begin_shapes_rec(polyres)).merged()
    across, along = round(ACROSS_UM / layout.dbu), round(ALONG_UM / layout.dbu)
    marker = bodies.sized(across, along, 2).merged()

    # Stacked rows of an m > 1 resistor lie closer than EXTB.b allows, so their markers are joined.
    gap = round(GAP_UM / layout.dbu)
    marker = marker.sized(gap).sized(-gap).merged()
    top.shapes(layout.layer(*EXTBLOCK)).insert(marker)
    return bodies.count()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--top", required=True)
    parser.add_argument("--expect", type=int, help="number of rppd bodies the layout must hold")
    args = parser.parse_args(argv)

    layout = db.Layout()
    layout.read(args.source)
    top = layout.cell(args.top)
    if top is None:
        sys.exit(f"{args.source} has no cell {args.top}")
    count = mark(layout, top)
    if count == 0 or (args.expect is not None and count != args.expect):
        sys.exit(f"{args.source}: {count} rppd bodies, expected {args.expect or 'some'}")
    layout.write(args.target)
    print(f"EXTBlock over {count} rppd bodies")


if __name__ == "__main__":
    main()
