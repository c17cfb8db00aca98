# Macro LEF abstract

import os
import sys

import klayout.db as db

import kit

# kit metals under their technology LEF names
LEF_NAMES = {metal: "li1" if metal == "li" else metal for metal in kit.METALS}
BOUNDARY = (235, 4)

# direction and use of a pin
# vout feeds the load's supply network, so it is a power pin that the macro drives.
PINS = {"vin": ("INOUT", "POWER"), "gnd": ("INOUT", "GROUND"), "vout": ("OUTPUT", "POWER")}
OTHER_PIN = ("INPUT", "SIGNAL")


class AbstractError(Exception):
    pass


def microns(value, dbu):
    return f"{value * dbu:.3f}"


def rectangles(region, dbu):
    """LEF RECT lines of a merged region, with a POLYGON line for any part that is no rectangle."""
    lines = []
    for polygon in region.each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if part.is_box():
                box = part.bbox()
                corners = (box.left, box.bottom, box.right, box.top)
                lines.append("RECT " + " ".join(microns(value, dbu) for value in corners))
            else:
                points = [value for point in part.each_point() for value in (point.x, point.y)]
                lines.append("POLYGON " + " ".join(microns(value, dbu) for value in points))
    # bottom to top, then left to right
    return sorted(lines, key=lambda line: (float(line.split()[2]), float(line.split()[1])))


def labels(layout, cell):
    """Port labels of the cell itself, as name, metal and position."""
    found = []
    for metal in kit.METALS:
        index = layout.find_layer(*kit.LAYERS[metal + "_label"])
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            position = shape.text.trans.disp
            found.append((shape.text.string, metal, position))
    return found


def outline(layout, cell):
    index = layout.find_layer(*BOUNDARY)
    if index is not None and not cell.shapes(index).is_empty():
        return db.Region(cell.shapes(index)).bbox()
    return cell.bbox()


# The pins are the port labels of the cell itself, each with all the same-layer
# metal connected under it across the hierarchy, so that a port added to the
# layout appears without a change here. Every other shape of li1 to met5 is OBS.
def abstract(gds, name):
    """LEF text of cell name in the GDS file, with a line of figures for the log."""
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise AbstractError(f"cannot read {gds}: {error}") from None
    if not layout.has_cell(name):
        raise AbstractError(f"{gds} has no cell {name}")
    dbu = layout.dbu
    if abs(dbu * 1000 - round(dbu * 1000)) > 1e-9:
        raise AbstractError(f"database unit {dbu} um is off the LEF's 1 nm grid")
    cell = layout.cell(name)
    ports = labels(layout, cell)
    if not ports:
        raise AbstractError(f"{name} has no port label on a metal label layer")

    # metal of every level, flat and merged
    metal = {}
    for level in kit.METALS:
        index = layout.find_layer(*kit.LAYERS[level])
        metal[level] = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()

    # pins, the merged shapes that their labels sit on
    pins = {}
    for text, level, position in ports:
        probe = db.Region(db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
        shapes = metal[level].interacting(probe)
        if shapes.is_empty():
            where = f"{microns(position.x, dbu)}, {microns(position.y, dbu)}"
            raise AbstractError(f"label {text} at {where} sits on no {level}")
        pins.setdefault(text, {}).setdefault(level, db.Region())
        pins[text][level] += shapes
    for level in kit.METALS:
        owners = [(text, layers[level].merged()) for text, layers in pins.items() if level in layers]
        for number, (first, shapes) in enumerate(owners):
            for second, others in owners[number + 1:]:
                if not (shapes & others).is_empty():
                    raise AbstractError(f"pins {first} and {second} share {level} shapes")

    box = outline(layout, cell)
    lines = [
        "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
        "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
        f"MACRO {name}", "  CLASS BLOCK ;", f"  FOREIGN {name} ;",
        f"  ORIGIN {microns(-box.left, dbu)} {microns(-box.bottom, dbu)} ;",
        f"  SIZE {microns(box.width(), dbu)} BY {microns(box.height(), dbu)} ;", "  SYMMETRY X Y ;",
    ]
    for text in sorted(pins):
        direction, use = PINS.get(text, OTHER_PIN)
        lines += [f"  PIN {text}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for level in kit.METALS:
            if level in pins[text]:
                lines.append(f"      LAYER {LEF_NAMES[level]} ;")
                lines += ["        " + shape + " ;" for shape in rectangles(pins[text][level].merged(), dbu)]
        lines += ["    END", f"  END {text}"]
        print(f"lef: pin {text}, {direction} {use}, on {' '.join(LEF_NAMES[level] for level in pins[text])}")

    # obstructions, all metal outside the pins
    obstructions, counts = [], []
    for level in kit.METALS:
        rest = metal[level]
        for layers in pins.values():
            if level in layers:
                rest -= layers[level]
        shapes = rectangles(rest, dbu)
        if shapes:
            obstructions.append(f"    LAYER {LEF_NAMES[level]} ;")
            obstructions += ["      " + shape + " ;" for shape in shapes]
            counts.append(f"{len(shapes)} on {LEF_NAMES[level]}")
    if obstructions:
        lines += ["  OBS"] + obstructions + ["  END"]
    lines += [f"END {name}", "", "END LIBRARY", ""]
    size = f"{box.width() * dbu:.2f} x {box.height() * dbu:.2f} um"
    summary = f"{name}, {size}, {len(pins)} pins, obstructions {', '.join(counts) or 'none'}"
    return "\n".join(lines), summary


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: lef.py GDS LEF")
    gds, target = arguments
    # An old abstract must not outlive a layout that can no longer be read.
    if os.path.exists(target):
        os.remove(target)
    name = os.path.splitext(os.path.basename(gds))[0]
    try:
        text, summary = abstract(gds, name)
    except AbstractError as error:
        raise SystemExit(f"lef: {error}")
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    with open(target, "w") as handle:
        handle.write(text)
    print(f"lef: wrote {target}, {summary}")


if __name__ == "__main__":
    main(sys.argv[1:])
