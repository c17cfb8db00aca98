"""Tests of the macro's LEF abstract"""

import os
import subprocess
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import kit  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "lef.py")


def block(name="block", boundary=False, ports=True):
    """A 20 x 12 um cell with three pins on three metals and a leaf below it.

    vin is an L of two met4 rectangles, vref a met2 wire that the leaf's met2 bar
    continues, gnd a met3 plate. The rest is obstruction: a met4 square, a met1
    bar, a met5 strap and the leaf's li1, under a leaf label that is no port.
    """
    drawing = kit.Drawing(name)
    drawing.rect("met4", 0, 0, 4, 2)
    drawing.rect("met4", 4, 0, 10, 1)
    drawing.rect("met2", 12, 0, 13, 5)
    drawing.rect("met3", 14, 7, 18, 9)
    drawing.rect("met4", 6, 4, 8, 8)
    drawing.rect("met1", 0, 8, 2, 9)
    drawing.rect("met5", 0, 10, 20, 12)
    if ports:
        drawing.label("met4", "vin", 1, 1)
        drawing.label("met2", "vref", 12.5, 0.5)
        drawing.label("met3", "gnd", 16, 8)
    if boundary:
        outline = drawing.layout.layer(235, 4)
        drawing.top.shapes(outline).insert(db.DBox(-1, -1, 21, 13))
    leaf = drawing.layout.create_cell("leaf")
    leaf.shapes(drawing.index["met2"]).insert(db.DBox(12, 4, 16, 5))
    leaf.shapes(drawing.index["li"]).insert(db.DBox(1, 5, 3, 6))
    leaf.shapes(drawing.index["met2_label"]).insert(db.DText("inner", db.DTrans(15, 4.5)))
    drawing.top.insert(db.CellInstArray(leaf.cell_index(), db.Trans()))
    return drawing


def run(tmp_path, drawing):
    gds = tmp_path / "block.gds"
    drawing.layout.write(str(gds))
    target = tmp_path / "lef" / "block.lef"
    result = subprocess.run([sys.executable, SCRIPT, str(gds), str(target)], capture_output=True, text=True)
    return result, target


def cover(rectangles):
    """The region in nm that rectangles in um cover, after checking that none overlap."""
    region = db.Region()
    for left, bottom, right, top in rectangles:
        region.insert(db.Box(round(left * 1000), round(bottom * 1000), round(right * 1000), round(top * 1000)))
    assert region.area() == region.merged().area(), "overlapping rectangles"
    return region


def same_cover(rectangles, expected):
    return (cover(rectangles) ^ cover(expected)).is_empty()


def parse(text):
    """Size, origin, pins and obstructions of a LEF macro as this script writes it."""
    found = {"pins": {}, "obs": {}}
    section, shapes = None, None
    for line in text.splitlines():
        fields = line.replace(";", "").split()
        if not fields:
            continue
        if fields[0] == "SIZE":
            found["size"] = (float(fields[1]), float(fields[3]))
        elif fields[0] == "ORIGIN":
            found["origin"] = (float(fields[1]), float(fields[2]))
        elif fields[0] == "PIN":
            section = found["pins"].setdefault(fields[1], {"layers": {}})
        elif fields[0] in ("DIRECTION", "USE"):
            section[fields[0].lower()] = fields[1]
        elif fields[0] == "OBS":
            section = {"layers": found["obs"]}
        elif fields[0] == "LAYER":
            shapes = section["layers"].setdefault(fields[1], [])
        elif fields[0] == "RECT":
            shapes.append(tuple(float(value) for value in fields[1:]))
    return found


# known answer
def test_size_pins_and_obstructions(tmp_path):
    result, target = run(tmp_path, block())
    assert result.returncode == 0, result.stderr
    print(result.stdout)
    lef = parse(target.read_text())
    assert lef["size"] == (20.0, 12.0) and lef["origin"] == (0.0, 0.0)
    pins = lef["pins"]
    assert sorted(pins) == ["gnd", "vin", "vref"]
    assert list(pins["vin"]["layers"]) == ["met4"]
    assert same_cover(pins["vin"]["layers"]["met4"], [(0, 0, 4, 2), (4, 0, 10, 1)])
    # the leaf's met2 bar joins the vref wire it touches
    assert list(pins["vref"]["layers"]) == ["met2"]
    assert same_cover(pins["vref"]["layers"]["met2"], [(12, 0, 13, 5), (12, 4, 16, 5)])
    assert pins["gnd"]["layers"] == {"met3": [(14.0, 7.0, 18.0, 9.0)]}
    assert lef["obs"] == {"li1": [(1.0, 5.0, 3.0, 6.0)], "met1": [(0.0, 8.0, 2.0, 9.0)],
                          "met4": [(6.0, 4.0, 8.0, 8.0)], "met5": [(0.0, 10.0, 20.0, 12.0)]}


def test_power_pins_and_a_new_port(tmp_path):
    drawing = block()
    drawing.label("met5", "vout", 19, 11)
    drawing.label("met1", "en", 1, 8.5)
    result, target = run(tmp_path, drawing)
    assert result.returncode == 0, result.stderr
    lef = parse(target.read_text())
    uses = {name: (pin["direction"], pin["use"]) for name, pin in lef["pins"].items()}
    assert uses == {"vin": ("INOUT", "POWER"), "gnd": ("INOUT", "GROUND"), "vout": ("OUTPUT", "POWER"),
                    "vref": ("INPUT", "SIGNAL"), "en": ("INPUT", "SIGNAL")}
    assert lef["pins"]["en"]["layers"] == {"met1": [(0.0, 8.0, 2.0, 9.0)]}
    assert "met1" not in lef["obs"] and "met5" not in lef["obs"]


def test_boundary_layer_sets_size_and_origin(tmp_path):
    result, target = run(tmp_path, block(boundary=True))
    assert result.returncode == 0, result.stderr
    lef = parse(target.read_text())
    assert lef["size"] == (22.0, 14.0) and lef["origin"] == (1.0, 1.0)
    assert lef["pins"]["gnd"]["layers"] == {"met3": [(14.0, 7.0, 18.0, 9.0)]}


def test_klayout_reads_back_all_the_metal(tmp_path):
    drawing = block()
    result, target = run(tmp_path, drawing)
    assert result.returncode == 0, result.stderr
    abstract = db.Layout()
    abstract.read(str(target))
    cell = abstract.cell("block")
    layers = {abstract.get_info(index).name: index for index in abstract.layer_indexes()}
    for metal in kit.METALS:
        name = "li1" if metal == "li" else metal
        covered = db.Region()
        for kind in (".PIN", ".OBS"):
            if name + kind in layers:
                covered += db.Region(cell.shapes(layers[name + kind]))
        drawn = db.Region(drawing.top.begin_shapes_rec(drawing.index[metal]))
        assert (covered ^ drawn).is_empty(), metal


def test_slanted_edge_becomes_a_polygon(tmp_path):
    drawing = block()
    drawing.top.shapes(drawing.index["met3"]).insert(db.DPolygon([db.DPoint(x, y) for x, y in
                                                                  ((2, 3), (5, 3), (5, 6), (4, 6))]))
    result, target = run(tmp_path, drawing)
    assert result.returncode == 0, result.stderr
    obstruction = target.read_text().split("  OBS")[1]
    assert "POLYGON 2.000 3.000 4.000 6.000 5.000 6.000 5.000 3.000 ;" in obstruction


# layouts that can't give an abstract
def refused(tmp_path, drawing, message):
    """Whether the script exits non-zero with the message and leaves no abstract."""
    result, target = run(tmp_path, drawing)
    print(result.stderr)
    return result.returncode != 0 and message in result.stderr and not target.exists()


def test_missing_top_cell_fails(tmp_path):
    assert refused(tmp_path, block(name="other"), "no cell block")


def test_no_labels_fails(tmp_path):
    assert refused(tmp_path, block(ports=False), "no port label")


def test_label_off_metal_fails(tmp_path):
    drawing = block()
    drawing.label("met3", "vout", 2, 2)
    assert refused(tmp_path, drawing, "label vout at 2.000, 2.000 sits on no met3")


def test_two_pins_on_one_shape_fail(tmp_path):
    drawing = block()
    drawing.label("met4", "vout", 9, 0.5)
    assert refused(tmp_path, drawing, "pins vin and vout share met4 shapes")


def test_missing_gds_fails_and_removes_an_old_abstract(tmp_path):
    target = tmp_path / "block.lef"
    target.write_text("old abstract\n")
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "block.gds"), str(target)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not target.exists()


@pytest.mark.parametrize("arguments", [[], ["block.gds"]])
def test_usage(arguments):
    result = subprocess.run([sys.executable, SCRIPT] + arguments, capture_output=True, text=True)
    assert result.returncode != 0 and "usage" in result.stderr
