# Implant cover check

# Run as: python3 layout/implants.py GDS ...
#
# The kit's rule n/psdm.9 asks that all diffusion and tap lie under nsdm or
# psdm. The kit's KLayout deck has no such rule, and Magic's rules, which
# signoff's drc also runs, passed tap corners left outside the implant, so
# this check stands in for that rule. It merges diff and tap of the whole
# hierarchy under the top cell, takes away nsdm and psdm, and lists every
# piece left. It fails on a file it can't read and on a layout with no
# diffusion or tap at all, since every drawn block here has both.
import sys

import klayout.db as db

import kit

ACTIVE = ("diff", "tap")
IMPLANTS = ("nsdm", "psdm")
SHOWN = 3


class ImplantError(Exception):
    pass


def region(layout, cell, names):
    """The shapes of the named kit layers under a cell, through its whole hierarchy."""
    shapes = db.Region()
    for name in names:
        index = layout.find_layer(*kit.LAYERS[name])
        if index is not None:
            shapes += db.Region(cell.begin_shapes_rec(index))
    return shapes


def uncovered(path):
    """The top cell's name and the merged pieces of diff and tap outside every implant, in um."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ImplantError(f"{path}: can't read it: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ImplantError(f"{path}: {len(tops)} top cells, where one is expected")
    top = tops[0]
    active = region(layout, top, ACTIVE)
    if active.is_empty():
        raise ImplantError(f"{path}: no diffusion or tap to check")
    pieces = (active - region(layout, top, IMPLANTS)).each_merged()
    return top.name, [piece.to_dtype(layout.dbu) for piece in pieces]


def main(paths):
    if not paths:
        print("usage: implants.py GDS ...", file=sys.stderr)
        return 2
    failed = 0
    for path in paths:
        print(f"implants: checking {path}")
        try:
            name, pieces = uncovered(path)
        except ImplantError as error:
            print(f"implants: {error}", file=sys.stderr)
            failed += 1
            continue
        if not pieces:
            print(f"implants: {name}: all diffusion and tap under nsdm or psdm")
            continue
        failed += 1
        area = sum(piece.area() for piece in pieces)
        corners = [piece.bbox() for piece in pieces[:SHOWN]]
        shown = ", ".join(f"({box.left:.3f}, {box.bottom:.3f})" for box in corners)
        more = f" and {len(pieces) - SHOWN} more" if len(pieces) > SHOWN else ""
        print(f"implants: {name}: {len(pieces)} pieces of diffusion or tap outside nsdm and psdm, "
              f"{area:.4f} um2 in all, at {shown}{more}")
    print(f"implants: {len(paths) - failed} of {len(paths)} layouts pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
