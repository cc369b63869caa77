"""Damaged copies of the library must be caught, and each test names the gate that
caught it.  All damage is made by code in tmp folders from the built GDS."""
import pytest

from cases.flow import c2_bench, damage
from flow import common, extract

C2 = damage.C2


@pytest.fixture(scope="module")
def kit():
    from flow import xor
    try:
        return xor.kit_cells()
    except common.NoKit as e:
        pytest.fail(str(e))


def test_undamaged_library_passes_every_gate(tmp_path, kit):
    lib = damage.copy_lib(tmp_path / "lib")
    ok, msg, runs = damage.drc_gate(lib, tmp_path)
    assert ok, msg
    ok, msg, _ = damage.lvs_gate(lib, tmp_path)
    assert ok, msg
    ok, msg, _ = damage.xor_gate(lib, kit)
    assert ok, msg


@pytest.mark.parametrize("how", ["poly.2 spacing cut", "npc.4 spacing cut"])
def test_spacing_cut_is_caught_by_drc(tmp_path, how):
    lib = damage.copy_lib(tmp_path / "lib")
    ly, cell = damage.open_cell(lib)
    if how.startswith("poly.2"):
        what = damage.cut_spacing(ly, cell, "poly", "poly.2")
        rule, checkers = "poly.2", {"kit": "poly.2", "magic": "(poly.2)"}
    else:
        what = damage.grow_npc_to_gate(ly, cell)
        rule, checkers = "npc.4", {"yarcs": "npc.4"}   # Magic regenerates npc: only ours sees it
    damage.save(ly, lib)
    ok, msg, runs = damage.drc_gate(lib, tmp_path)
    assert not ok, f"DRC missed the damage ({what}): {msg}"
    by = {r.checker: r for r in runs}
    for checker, tag in checkers.items():
        cats = {i.category for i in by[checker].items}
        assert any(tag in c for c in cats), f"{checker} did not report {rule} for {what}: {cats}"
    print(f"caught by DRC ({msg}): {what}")


def _contacts():
    """Every poly licon and every strap mcon of the built C2: each is the only contact
    of its node at that place."""
    lib = common.GDS_DIR
    ly, cell = damage.open_cell(lib)
    return ([("licon", b) for b in damage.poly_licons(ly, cell)]
            + [("mcon", b) for b in damage.strap_mcons(ly, cell)])


def test_contact_list_is_complete():
    ly, cell = damage.open_cell(common.GDS_DIR)
    assert len(damage.poly_licons(ly, cell)) == 6, "one poly licon per gate column (6 gates)"
    assert len(damage.strap_mcons(ly, cell)) == 6, "two mcons per met1 strap (XN, Y, YB)"


@pytest.mark.parametrize("n", range(12))
def test_removed_only_contact_is_caught_by_lvs(tmp_path, n):
    contacts = _contacts()
    assert n < len(contacts)
    key, box = contacts[n]
    lib = damage.copy_lib(tmp_path / "lib")
    ly, cell = damage.open_cell(lib)
    what = damage.remove_box(ly, cell, key, box)
    damage.save(ly, lib)
    ok, msg, r = damage.lvs_gate(lib, tmp_path)
    assert not ok, f"LVS missed the damage ({what}): {msg}"
    print(f"caught by LVS: {what}: {msg}")


def test_cut_keeper_feedback_is_caught_by_lvs_and_sim(tmp_path):
    lib = damage.copy_lib(tmp_path / "lib")
    ly, cell = damage.open_cell(lib)
    what = damage.cut_y_feedback(ly, cell)
    damage.save(ly, lib)
    ok, msg, r = damage.lvs_gate(lib, tmp_path)
    assert not ok, f"LVS missed the damage ({what}): {msg}"
    # the characterisation's extracted simulation of the damaged cell must fail too
    rc, _ = extract.extract_rc(C2, gds=lib / f"{C2}.gds", workdir=tmp_path / "rc",
                               out=tmp_path / f"{C2}.rc.spice")
    result, vdd, frac = c2_bench.run(rc, C2, tmp_path / "bench")
    bad = c2_bench.failures(result, vdd, frac)
    assert bad, f"extracted simulation still passes with {what}"
    print(f"caught by LVS ({msg}) and by the extracted sim ({bad}): {what}")


def test_kit_cell_under_our_name_is_caught_by_xor(tmp_path, kit):
    lib = damage.copy_lib(tmp_path / "lib")
    src = common.KIT_HVL / "cells" / "nand2" / "sky130_fd_sc_hvl__nand2_1.gds"
    if not src.exists():
        pytest.fail(f"nokit: {src} missing")
    what = damage.plant_kit_cell(lib, src, "yarcs_nand2_x1")
    ok, msg, equal = damage.xor_gate(lib, kit)
    assert not ok, f"XOR missed the damage ({what})"
    assert ("yarcs_nand2_x1", "sky130_fd_sc_hvl__nand2_1") in [(e[0], e[1]) for e in equal], equal
    print(f"caught by XOR: {what}: {msg}")
