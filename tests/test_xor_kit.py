"""XOR gate (step i): no yarcs cell equals a kit cell on diff, poly and met1, with the
origins aligned or the bounding boxes aligned; and the XOR's own edge cases: a copy is
equal, a copy moved is equal under bbox alignment, one shape more or one grid step
off is not equal."""
import shutil

import klayout.db as db
import pytest

from flow import common, xor

KIT_INV = common.KIT_HVL / "cells" / "inv" / "sky130_fd_sc_hvl__inv_1.gds"


@pytest.fixture(scope="module")
def kit():
    try:
        cells = xor.kit_cells()
    except common.NoKit as e:
        pytest.fail(str(e))
    return cells


def test_no_yarcs_cell_equals_a_kit_cell(kit):
    equal, nearest, n_ours, n_kit = xor.check_library(common.GDS_DIR, kit)
    assert n_ours == len(common.library()) and n_kit > 400
    assert sorted(nearest) == sorted(common.library())
    assert not equal, f"yarcs cells equal to kit cells: {equal}"
    for name, (area, kname, how) in nearest.items():
        assert area > 0, (name, kname, how)


def _renamed_copy(src, lib, name, edit=None):
    ly = db.Layout()
    ly.read(str(src))
    top = ly.top_cell()
    top.name = name
    if edit:
        edit(ly, top)
    lib.mkdir(parents=True, exist_ok=True)
    ly.write(str(lib / f"{name}.gds"))


def test_a_copy_is_equal(tmp_path, kit):
    if not KIT_INV.exists():
        pytest.fail(f"nokit: {KIT_INV} missing")
    _renamed_copy(KIT_INV, tmp_path, "yarcs_inv_copy")
    equal, *_ = xor.check_library(tmp_path, kit, names=[])
    assert any(e[1] == "sky130_fd_sc_hvl__inv_1" for e in equal), equal


def test_a_moved_copy_is_equal_by_bbox(tmp_path, kit):
    def move(ly, top):
        for li in ly.layer_indexes():
            top.shapes(li).transform(db.Trans(db.Vector(7000, -3000)))
    _renamed_copy(KIT_INV, tmp_path, "yarcs_inv_moved", move)
    equal, *_ = xor.check_library(tmp_path, kit, names=[])
    hits = [e for e in equal if e[1] == "sky130_fd_sc_hvl__inv_1"]
    assert hits and hits[0][3] != "origin", equal


@pytest.mark.parametrize("what", ["one met1 shape more", "one poly shape a grid step off"])
def test_one_shape_difference_is_not_equal(tmp_path, kit, what):
    def edit(ly, top):
        if what.startswith("one met1"):
            top.shapes(ly.layer(68, 20)).insert(db.Box(200, 2000, 400, 2300))
        else:
            shapes = top.shapes(ly.layer(66, 20))
            s = next(iter(shapes.each()))
            shapes.transform(s, db.Trans(db.Vector(5, 0)))
    _renamed_copy(KIT_INV, tmp_path, "yarcs_inv_edit", edit)
    equal, nearest, *_ = xor.check_library(tmp_path, kit, names=[])
    assert not [e for e in equal if e[1] == "sky130_fd_sc_hvl__inv_1"], f"{what}: said equal"
    assert nearest["yarcs_inv_edit"][0] > 0


def test_a_missing_cell_is_named(tmp_path, kit):
    """A library folder without one of the list's cells is an error naming its GDS."""
    with pytest.raises(common.MissingInput, match="yarcs_"):
        xor.check_library(tmp_path, kit)


def test_kit_files_are_read_in_place():
    files = xor.kit_gds_files()
    assert all(str(f).startswith((str(common.pdk_root()), str(common.KIT_HVL))) for f in files)
    assert not list(common.REPO.glob("**/sky130_fd_sc_hvl__*.gds"))
