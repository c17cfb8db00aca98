"""Tests of the implant cover check"""

import os
import subprocess
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import implants  # noqa: E402
import kit  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "implants.py")


def block(path, notch=False, bare_diff=False, child=False, bare_child=False):
    """An n tap ring side and a p diffusion, each under its implant, written to path.

    notch leaves a 0.125 um square of the tap's corner out of the nsdm, bare_diff
    adds a 1 x 0.5 um diffusion with no implant, and child puts the tap in a
    leaf cell placed 10 um to the east, with no nsdm if bare_child.
    """
    drawing = kit.Drawing("block")
    drawing.rect("diff", 0, 0, 2, 1)
    drawing.rect("psdm", -0.125, -0.125, 2.125, 1.125)
    if child:
        leaf = drawing.layout.create_cell("leaf")
        leaf.shapes(drawing.index["tap"]).insert(db.DBox(0, 3, 4, 3.29))
        if not bare_child:
            leaf.shapes(drawing.index["nsdm"]).insert(db.DBox(-0.125, 2.875, 4.125, 3.415))
        drawing.top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(db.DVector(10, 0))))
    else:
        drawing.rect("tap", 0, 3, 4, 3.29)
        if notch:
            drawing.rect("nsdm", 0.125, 2.875, 4.125, 3.415)
            drawing.rect("nsdm", -0.125, 2.875, 0.125, 3.165)
        else:
            drawing.rect("nsdm", -0.125, 2.875, 4.125, 3.415)
    if bare_diff:
        drawing.rect("diff", 6, 0, 7, 0.5)
    drawing.layout.write(str(path))
    return str(path)


def run(*paths):
    return subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)


def test_covered_block_passes(tmp_path):
    name, pieces = implants.uncovered(block(tmp_path / "good.gds"))
    assert name == "block"
    assert pieces == []
    result = run(str(tmp_path / "good.gds"))
    assert result.returncode == 0
    assert "1 of 1 layouts pass" in result.stdout


def test_notched_corner_is_found_with_its_place_and_area(tmp_path):
    _, pieces = implants.uncovered(block(tmp_path / "notch.gds", notch=True))
    assert len(pieces) == 1
    box = pieces[0].bbox()
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx((0.0, 3.165, 0.125, 3.29))


def test_bare_diffusion_is_found(tmp_path):
    _, pieces = implants.uncovered(block(tmp_path / "bare.gds", bare_diff=True))
    assert len(pieces) == 1
    assert pieces[0].area() == pytest.approx(0.5)
    box = pieces[0].bbox()
    assert (box.left, box.bottom) == pytest.approx((6.0, 0.0))


def test_tap_in_a_placed_leaf_is_judged(tmp_path):
    _, pieces = implants.uncovered(block(tmp_path / "child.gds", child=True))
    assert pieces == []
    _, pieces = implants.uncovered(block(tmp_path / "leaf_bare.gds", child=True, bare_child=True))
    assert len(pieces) == 1
    box = pieces[0].bbox()
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx((10.0, 3.0, 14.0, 3.29))


def test_failing_layout_fails_the_run_and_is_reported_among_good_ones(tmp_path):
    good = block(tmp_path / "good.gds")
    notch = block(tmp_path / "notch.gds", notch=True)
    for order in ((good, notch), (notch, good)):
        result = run(*order)
        assert result.returncode == 1
        assert "1 pieces of diffusion or tap outside nsdm and psdm" in result.stdout
        assert "at (0.000, 3.165)" in result.stdout
        assert "1 of 2 layouts pass" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(str(tmp_path / "absent.gds"))
    assert result.returncode == 1
    assert "can't read it" in result.stderr


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58this is no stream of records")
    result = run(str(garbled))
    assert result.returncode == 1
    assert "implants:" in result.stderr


def test_layout_without_diffusion_or_tap_fails(tmp_path):
    drawing = kit.Drawing("metal_only")
    drawing.rect("met1", 0, 0, 1, 1)
    drawing.layout.write(str(tmp_path / "metal.gds"))
    result = run(str(tmp_path / "metal.gds"))
    assert result.returncode == 1
    assert "no diffusion or tap to check" in result.stderr


def test_no_paths_is_a_usage_error():
    result = run()
    assert result.returncode == 2
