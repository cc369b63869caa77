"""Damaged copies of every logic cell must be caught, and each test prints the gate that
caught it ("caught by ...").  All damage is made by code in tmp folders from the built
GDS (tests/cases/flow/damage.py finds what to change from the geometry and the cell list):

  spacing cut       an li1 / met1 shape grown to one grid step below li.3 / m1.2 (DRC);
                    grown to exactly the rule it passes
  only contact      each contact that is the only link of a node removed (LVS)
  strap cut         each internal met1 wire cut (LVS; the extracted simulation is reported)
  label moved       a pin label moved onto another net's shape (LVS and the LEF writer,
                    each with a message naming the cell, no traceback)
  kit-cell plant    the nearest kit cell copied in under the cell's name (XOR)
The LEF-pin move is in tests/test_lef_view.py.
"""
import subprocess
import sys
from pathlib import Path

import pytest

from cases.flow import cell_bench, damage
from conftest import once
from flow import common, extract, xor
from generators import lef as lefgen

CELLS = common.library()
LOGIC = [n for n, c in CELLS.items() if c.kind == "logic"]
# (layer, spacing rule, width rule, {checker: text its error category holds})
CUTS = [("li1", "li.3", "li.1", {"kit": "li.3", "magic": "(li.3)"}),
        ("met1", "m1.2", "m1.1", {"kit": "m1.2", "magic": "(met1.2)"})]


def extracted_sim_failures(lib, cell, work, tag=""):
    """The cell of the library folder `lib` extracted (R+C) and run through the logic bench:
    the phases where its output misses the cell's logic (empty: it still works)."""
    rc, _ = extract.extract_rc(cell, gds=Path(lib) / f"{cell}.gds", workdir=Path(work) / f"rc{tag}",
                               out=Path(work) / f"{cell}{tag}.rc.spice")
    result, vdd, frac = cell_bench.run(rc, CELLS[cell], Path(work) / f"bench{tag}")
    return cell_bench.failures(result, vdd, frac)


def kit():
    def load():
        try:
            return xor.kit_cells()
        except common.NoKit as e:
            pytest.fail(str(e))
    return once("kit_cells", load)


def test_undamaged_library_passes_every_gate(tmp_path):
    lib = damage.copy_lib(tmp_path / "lib")
    ok, msg, _ = damage.drc_gate(lib, tmp_path)
    assert ok, msg
    for cell in LOGIC:
        ok, msg, _ = damage.lvs_gate(lib, tmp_path, cell)
        assert ok, msg
    ok, msg, _ = damage.xor_gate(lib, kit())
    assert ok, msg


def _internal_met1(cell):
    """Does the cell draw met1 of its own (off the rails)?"""
    ly, top = damage.open_cell(common.GDS_DIR, cell)
    return bool(damage.internal_straps(ly, top)) or any(
        not (b.bbox().bottom <= 0 or b.bbox().top >= damage.dbu(common.load_spec()["row"]["height_um"]))
        for b in damage.region(ly, top, "met1").each())


@pytest.mark.parametrize("cell", LOGIC)
def test_spacing_cut_is_caught_by_drc(tmp_path, cell):
    """One grid step below the rule fails DRC (the rule named by each checker that
    carries it, the error in this cell); exactly at the rule passes.  li.3 on every cell;
    m1.2 on every cell that draws met1 of its own (a cell with only the rails has no met1
    pair to bring closer: its rails are the row's, checked in the array)."""
    done = []
    for key, rule, width_rule, tags in CUTS:
        if key == "met1" and not _internal_met1(cell):
            continue
        for below in (False, True):
            tag = f"{rule}_{int(below)}"
            lib = damage.copy_lib(tmp_path / f"lib_{tag}")
            ly, top = damage.open_cell(lib, cell)
            what = damage.cut_spacing(ly, top, key, rule, width_rule, below=below)
            damage.save(ly, lib, cell)
            ok, msg, runs = damage.drc_gate(lib, tmp_path / f"w_{tag}", [cell])
            if not below:
                assert ok, f"at the rule ({what}) DRC must pass: {msg}"
                continue
            assert not ok, f"DRC missed the damage ({what}): {msg}"
            assert cell in msg, msg
            by = {r.checker: r for r in runs}
            for checker, t in tags.items():
                cats = {i.category for i in by[checker].items}
                assert any(t in c for c in cats), f"{checker} did not report {rule} for {what}: {cats}"
            print(f"caught by DRC ({', '.join(tags)}: {rule}; {msg}): {what}")
            done.append(rule)
    assert "li.3" in done
    print(f"{cell}: spacing cuts caught: {', '.join(done)}")


@pytest.mark.parametrize("cell", LOGIC)
def test_removed_only_contact_is_caught_by_lvs(tmp_path, cell):
    ly, top = damage.open_cell(common.GDS_DIR, cell)
    found = damage.only_contacts(ly, top)
    assert any(k == "licon" for k, _ in found), f"{cell}: no poly/diffusion licon is the only one of its node"
    for n, (key, box) in enumerate(found):
        lib = damage.copy_lib(tmp_path / f"lib{n}")
        ly, top = damage.open_cell(lib, cell)
        what = damage.remove_box(ly, top, key, box)
        damage.save(ly, lib, cell)
        ok, msg, r = damage.lvs_gate(lib, tmp_path / f"w{n}", cell)
        assert not ok, f"LVS missed the damage ({what}): {msg}"
        print(f"caught by LVS: {what}: {msg}")
    print(f"{cell}: {len(found)} only-contacts removed one at a time, each caught by LVS")


def test_only_contact_finder_edges():
    """The finder's own edge: a contact with a twin on the same two shapes is not an
    only contact; the C2-like count of the sequential cell's gate contacts is complete."""
    for cell in LOGIC:
        ly, top = damage.open_cell(common.GDS_DIR, cell)
        cons, _ = damage.contacts(ly, top)
        found = {(k, (b.left, b.bottom)) for k, b in damage.only_contacts(ly, top)}
        pairs = {}
        for k, b, ends in cons:
            pairs.setdefault((k, tuple(sorted(ends))), []).append(b)
        for (k, ends), boxes in pairs.items():
            if len(boxes) > 1:
                assert not any((k, (b.left, b.bottom)) in found for b in boxes), \
                    f"{cell}: {k} with a twin counted as an only contact"
        # every gate poly polygon is reached by a contact that is its only link, or by two
        gates = damage._conductors(ly, top)["gate"]
        polys = list(damage._conductors(ly, top)["poly"].each())
        for i, p in enumerate(polys):
            if not damage.db.Region(p).interacting(gates).count():
                continue
            on = [b for k, b, ends in cons if ("poly", i) in ends]
            assert on, f"{cell}: gate poly {p.bbox()} has no contact"


@pytest.mark.parametrize("cell", LOGIC)
def test_cut_internal_strap_is_caught_by_lvs(tmp_path, cell):
    ly, top = damage.open_cell(common.GDS_DIR, cell)
    straps = damage.internal_straps(ly, top)
    for n, (strap, ends) in enumerate(straps):
        lib = damage.copy_lib(tmp_path / f"lib{n}")
        ly, top = damage.open_cell(lib, cell)
        what = damage.cut_strap(ly, top, strap, ends)
        damage.save(ly, lib, cell)
        ok, msg, r = damage.lvs_gate(lib, tmp_path / f"w{n}", cell)
        assert not ok, f"LVS missed the damage ({what}): {msg}"
        # the extracted simulation, reported (a cut parallel finger may still work)
        bad = extracted_sim_failures(lib, cell, tmp_path, n)
        print(f"caught by LVS ({msg}); extracted sim {'fails too: ' + bad[0] if bad else 'still passes'}: {what}")
    print(f"{cell}: {len(straps)} internal met1 straps cut one at a time, each caught by LVS")


@pytest.mark.parametrize("cell", LOGIC)
def test_moved_pin_label_is_caught_by_lvs_and_lef(tmp_path, cell):
    """A pin label moved onto another net's shape: LVS fails naming the cell, and the LEF
    writer stops with a message naming the cell and the label, keeping the old LEF."""
    lib = damage.copy_lib(tmp_path / "lib")
    ly, top = damage.open_cell(lib, cell)
    what = damage.move_label(ly, top, CELLS[cell].signal_pins[0])
    damage.save(ly, lib, cell)
    ok, msg, r = damage.lvs_gate(lib, tmp_path, cell)
    assert not ok and cell in msg, f"LVS missed the damage ({what}): {msg}"
    proc = subprocess.run([sys.executable, "-m", "flow.lvs", "--gds-dir", str(lib), "--out-dir", str(tmp_path / "ext"),
                           "--run-dir", str(tmp_path / "run"), cell], cwd=common.REPO, capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    assert proc.returncode == 1 and "Traceback" not in text and f"LVS {cell}: FAIL" in text, text
    with pytest.raises(lefgen.LefError, match=cell) as e:
        lefgen.render(lib)
    assert "label" in str(e.value), str(e.value)
    out = tmp_path / "old.lef"
    out.write_text("old\n")
    proc = subprocess.run([sys.executable, "-m", "generators.lef", "--gds-dir", str(lib), "--out", str(out)],
                          cwd=common.REPO, capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    assert proc.returncode == 2 and "Traceback" not in text and cell in text, text
    assert out.read_text() == "old\n"
    print(f"caught by LVS ({msg}) and by the LEF writer ({str(e.value)[:160]}...): {what}")


@pytest.mark.parametrize("cell", list(CELLS))
def test_kit_cell_under_our_name_is_caught_by_xor(tmp_path, cell):
    """The kit cell nearest to ours (smallest XOR) copied in under our cell's name."""
    ours = xor.our_cells(common.GDS_DIR, [cell])
    _, nearest = xor.compare(ours, kit())
    area, kname, _ = nearest[cell]
    shape = next(k for k in kit() if k.name == kname)
    lib = damage.copy_lib(tmp_path / "lib")
    what = damage.plant_kit_cell(lib, cell, shape)
    ok, msg, equal = damage.xor_gate(lib, kit())
    assert not ok, f"XOR missed the damage ({what})"
    assert (cell, kname) in [(e[0], e[1]) for e in equal], equal
    print(f"caught by XOR: {what} (nearest kit cell, XOR area {area * 1e-6:.3f} um2 before): {msg}")


SWAP = [(n, a, b) for n in LOGIC for a, b in damage.asymmetric_pairs(CELLS[n])]


def test_asymmetric_cells_are_found_from_the_logic():
    """The swap below reaches every cell whose logic is not symmetric in two inputs (the
    asymmetric C2's A and its plus input B), and no symmetric one (the symmetric C2s)."""
    found = {n for n, _, _ in SWAP}
    for n in LOGIC:
        c = CELLS[n]
        if c.statetable and "A" in c.inputs and "B" in c.inputs:
            from char.logic import Logic
            lg = Logic(c)
            sym = all(lg.next((a, b), q) == lg.next((b, a), q) for a in (0, 1) for b in (0, 1) for q in (0, 1))
            assert (n in found) == (not sym), n
    assert found, "no cell with asymmetric inputs in the list"


@pytest.mark.parametrize("cell,a,b", SWAP)
def test_swapped_asymmetric_inputs_are_caught_by_lvs_and_simulation(tmp_path, cell, a, b):
    """The layout's two inputs exchanged (their pin labels swapped): LVS fails, and the
    extracted netlist no longer follows the cell's logic in the bench."""
    lib = damage.copy_lib(tmp_path / "lib")
    ly, top = damage.open_cell(lib, cell)
    what = damage.swap_labels(ly, top, a, b)
    damage.save(ly, lib, cell)
    ok, msg, r = damage.lvs_gate(lib, tmp_path / "w", cell)
    assert not ok, f"LVS missed the damage ({what}): {msg}"
    bad = extracted_sim_failures(lib, cell, tmp_path)
    assert bad, f"the extracted simulation missed the damage ({what})"
    print(f"caught by LVS ({msg}) and by the extracted simulation ({bad[0]}): {what}")


def test_undamaged_asymmetric_cells_pass_the_simulation(tmp_path):
    """The just-inside side of the swap: the built cells follow their logic in the same bench."""
    for cell in sorted({n for n, _, _ in SWAP}):
        assert not extracted_sim_failures(common.GDS_DIR, cell, tmp_path, f"_{cell}"), cell


KEEPERS = [n for n in LOGIC if CELLS[n].keeper]


def test_keeper_cells_are_in_the_list():
    assert KEEPERS, "no cell with a keeper in the list"


@pytest.mark.parametrize("cell", KEEPERS)
def test_cut_keeper_output_is_caught_by_lvs(tmp_path, cell):
    """The keeper's output cut from the node it holds (each keeper device's drain diffusion
    cut beside its gate): LVS fails.  The extracted simulation is reported: the node keeps
    its charge through the bench's holds, so it may still pass."""
    import json
    rec = json.loads((common.GDS_DIR / f"{cell}.gen.json").read_text())
    lib = damage.copy_lib(tmp_path / "lib")
    ly, top = damage.open_cell(lib, cell)
    what = damage.cut_keeper_output(ly, top, CELLS[cell], rec)
    damage.save(ly, lib, cell)
    ok, msg, r = damage.lvs_gate(lib, tmp_path / "w", cell)
    assert not ok, f"LVS missed the damage ({what}): {msg}"
    bad = extracted_sim_failures(lib, cell, tmp_path)
    ok_drc, drc_msg, _ = damage.drc_gate(lib, tmp_path / "d", [cell])
    print(f"caught by LVS ({msg}); DRC {'fails too: ' + drc_msg if not ok_drc else 'passes'}; "
          f"extracted sim {'fails too: ' + bad[0] if bad else 'still passes'}: {what}")
