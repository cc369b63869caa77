"""Damaged copies of every logic cell must be caught, and each test prints the gate that
caught it ("caught by ...").  All damage is made by code in tmp folders from the built
GDS (tests/cases/flow/damage.py finds what to change from the geometry and the cell list):

  spacing cut       an li1 / met1 shape grown to one grid step below li.3 / m1.2 (DRC);
                    grown to exactly the rule it passes
  only contact      each contact that is the only link of a node removed (LVS)
  strap cut         each internal met1 wire cut (LVS)
  label moved       a pin label moved onto another net's shape (LVS and the LEF writer,
                    each with a message naming the cell, no traceback)
  kit-cell plant    the nearest kit cell copied in under the cell's name (XOR)
  dropped finger    one finger of a folded device dropped (LVS, on W)
  finger contact    one folded finger's drain contact removed, every licon of it (LVS)
  port swap         two ports swapped on a copy of the CDL's .SUBCKT line, two signal
                    ports (a symmetric and an asymmetric C-element), two supplies, two bulks:
                    netgen matches pins by name, so LVS's port-order check catches it
                    (the unswapped copy passes)
The LEF-pin move is in tests/test_lef_view.py; W/L just past the LVS property tolerance
in tests/test_lvs_cells.py.

Every copy DRC judges (the spacing cuts, the keeper cut, the undamaged library) sits in
ONE batch context, each copy its own slot between taps under names of its own, the slots
farther apart than any rule reaches; each checker runs once over it, once per session
(damage.drc_batch), and each test judges its own slot.  The batch's own tests below
show it hides nothing: a planted slot is named and only it, and no error can reach
from one slot into the next.
"""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cases.flow import cell_bench, damage
from char import testsupport
from conftest import once
from flow import arrays, common, drc, extract, lvs, xor
from generators import lef as lefgen
from rules import sky130_hv as T

CELLS = common.library()
LOGIC = [n for n, c in CELLS.items() if c.kind == "logic"]
CUTS = damage.CUTS


def batch(tmp_path_factory):
    """(slots, placements, whole runs) of the DRC batch, made and judged once per session
    for every worker; a failed run fails each test that needs it with its message."""
    def run(folder):
        try:
            return damage.drc_batch(folder)
        except Exception as e:
            return testsupport.Failed(f"the DRC batch (tests/cases/flow/damage.py drc_batch) failed: "
                                      f"{type(e).__name__}: {e}")
    return testsupport.need(testsupport.once(tmp_path_factory, "drc_batch", run))


def drc_slot(tmp_path_factory, slot):
    """(passed, message, runs, description) of one slot of the batch."""
    slots = batch(tmp_path_factory)[0]
    assert slot in slots, f"no slot {slot} in the DRC batch: {sorted(slots)}"
    ok, msg, runs, what = slots[slot]
    if ok is None:
        pytest.fail(f"the damage of slot {slot} could not be made: {msg}", pytrace=False)
    return ok, msg, runs, what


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


def test_undamaged_library_passes_every_gate(tmp_path, tmp_path_factory):
    lib = damage.copy_lib(tmp_path / "lib")
    ok, msg, _, _ = drc_slot(tmp_path_factory, damage.LIBRARY)
    assert ok, msg
    for cell in LOGIC:
        ok, msg, _ = damage.lvs_gate(lib, tmp_path, cell)
        assert ok, msg
    ok, msg, _ = damage.xor_gate(lib, kit())
    assert ok, msg


@pytest.mark.parametrize("cell", LOGIC)
def test_spacing_cut_is_caught_by_drc(tmp_path_factory, cell):
    """One grid step below the rule fails DRC (the rule named by each checker that
    carries it, the error in this cell's copy); exactly at the rule passes.  li.3 on every
    cell; m1.2 on every cell that draws met1 of its own (a cell with only the rails has no
    met1 pair to bring closer: its rails are the row's, checked in the array)."""
    done = []
    for key, rule, width_rule, tags in CUTS:
        if key == "met1" and not damage.has_internal_met1(cell):
            continue
        for below in (False, True):
            slot = damage.cut_slot(cell, rule, below)
            ok, msg, runs, what = drc_slot(tmp_path_factory, slot)
            if not below:
                assert ok, f"at the rule ({what}) DRC must pass: {msg}"
                continue
            assert not ok, f"DRC missed the damage ({what}): {msg}"
            assert damage.copy_name(cell, slot) in msg, msg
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
    libs, whats = [], []
    for n, (key, box) in enumerate(found):
        lib = damage.copy_lib(tmp_path / f"lib{n}", [cell])     # LVS reads this cell's GDS alone
        ly, top = damage.open_cell(lib, cell)
        whats.append(damage.remove_box(ly, top, key, box))
        damage.save(ly, lib, cell)
        libs.append(lib)
    for what, (ok, msg, r) in zip(whats, damage.lvs_gates(libs, tmp_path / "w", cell)):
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
    libs, whats = [], []
    for n, (strap, ends) in enumerate(straps):
        lib = damage.copy_lib(tmp_path / f"lib{n}", [cell])     # LVS reads this cell's GDS alone
        ly, top = damage.open_cell(lib, cell)
        whats.append(damage.cut_strap(ly, top, strap, ends))
        damage.save(ly, lib, cell)
        libs.append(lib)
    for n, (lib, what, (ok, msg, r)) in enumerate(zip(libs, whats, damage.lvs_gates(libs, tmp_path / "w", cell))):
        assert not ok, f"LVS missed the damage ({what}): {msg}"
        print(f"caught by LVS ({msg}): {what}")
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
    """The kit cell nearest to ours (smallest XOR) copied in under our cell's name.  The copy
    holds that cell alone: the gate compares each cell of a folder with every kit cell on its
    own, so the other cells (each passing, test_undamaged_library_passes_every_gate) would
    only repeat their own comparison."""
    lib = damage.copy_lib(tmp_path / "lib", [cell])
    _, nearest = xor.compare(xor.our_cells(lib, [cell]), kit())
    area, kname, _ = nearest[cell]
    shape = next(k for k in kit() if k.name == kname)
    what = damage.plant_kit_cell(lib, cell, shape)
    ok, msg, equal = damage.xor_gate(lib, kit(), [cell])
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
    """The just-inside side of the swap: the built cells (make's R+C netlists, refused when
    older than their inputs) follow their logic in the same bench."""
    from products import fresh
    for cell in sorted({n for n, _, _ in SWAP}):
        target = f"build/ext/{cell}.rc.spice"
        rc = fresh([common.REPO / target], target, target)[0]
        result, vdd, frac = cell_bench.run(rc, CELLS[cell], Path(tmp_path) / f"bench_{cell}")
        assert not cell_bench.failures(result, vdd, frac), cell


KEEPERS = [n for n in LOGIC if CELLS[n].keeper]


def test_keeper_cells_are_in_the_list():
    assert KEEPERS, "no cell with a keeper in the list"


@pytest.mark.parametrize("cell", KEEPERS)
def test_cut_keeper_output_is_caught_by_lvs(tmp_path, tmp_path_factory, cell):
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
    ok_drc, drc_msg, _, _ = drc_slot(tmp_path_factory, damage.keeper_slot(cell))
    # the critical-charge engine sees it too: a differing hold no longer holds at DC (the
    # node the keeper held floats), named by cell, state and node
    from hardness import qcrit
    from char.common import CharError, load_spec
    spec = load_spec()
    spec["hardening"]["pulse_corners"] = []
    corner = spec["hardening"]["corners"][0]
    rc = Path(tmp_path) / f"{cell}.rc.spice"
    with pytest.raises(CharError) as e:
        qcrit.measure(cell, rc, corner, tmp_path / "qcrit", spec)
    held = [k for k, st in qcrit.states(qcrit.logic.Logic(CELLS[cell])) if st["kind"] == "hold"]
    text = str(e.value)
    assert cell in text and "does not hold" in text and any(k in text for k in held), text
    if "between the rails: none" not in text:
        # a node left floating is named by what it drives: the output inverter's input
        assert "gate of" in text and "(MP0)" in text, text
    print(f"caught by LVS ({msg}); DRC {'fails too: ' + drc_msg if not ok_drc else 'passes'}; "
          f"extracted sim {'fails too: ' + bad[0] if bad else 'still passes'}; critical-charge engine: {text}: {what}")


FOLDED = [n for n in LOGIC if any(d.nf > 1 for d in CELLS[n].devices)]


def test_folded_cells_are_in_the_list():
    assert FOLDED, "no cell with a folded device in the list"


def _gen_record(cell):
    import json
    return json.loads((common.GDS_DIR / f"{cell}.gen.json").read_text())


@pytest.mark.parametrize("cell", FOLDED)
def test_dropped_finger_is_caught_by_lvs_on_w(tmp_path, cell):
    """One finger of a folded device dropped (its channel's diffusion removed): LVS fails
    on that device's W (a property error: netgen sums parallel fingers), not only on a
    count."""
    lib = damage.copy_lib(tmp_path / "lib")
    ly, top = damage.open_cell(lib, cell)
    what = damage.drop_finger(ly, top, CELLS[cell], _gen_record(cell))
    damage.save(ly, lib, cell)
    ok, msg, r = damage.lvs_gate(lib, tmp_path / "w", cell)
    assert not ok, f"LVS missed the damage ({what}): {msg}"
    assert r.property_errors, f"LVS failed, but not on W ({what}): {msg}"
    print(f"caught by LVS on W ({msg}): {what}")


@pytest.mark.parametrize("cell", FOLDED)
def test_removed_finger_drain_contact_is_caught_by_lvs(tmp_path, cell):
    """Every licon of one folded finger's drain contact removed: LVS fails; the contact
    count against the generator's plan (tests/test_contacts.py) is reported."""
    lib = damage.copy_lib(tmp_path / "lib")
    ly, top = damage.open_cell(lib, cell)
    what = damage.remove_finger_drain_contact(ly, top, CELLS[cell], _gen_record(cell))
    damage.save(ly, lib, cell)
    ok, msg, r = damage.lvs_gate(lib, tmp_path / "w", cell)
    assert not ok, f"LVS missed the damage ({what}): {msg}"
    print(f"caught by LVS ({msg}): {what}")


SPLIT = [n for n in LOGIC if any(d.strips > 1 for d in CELLS[n].devices)]


def test_split_cells_are_in_the_list():
    assert SPLIT, "no cell with a split device (diffusion splitting) in the list"


@pytest.mark.parametrize("cell", SPLIT)
def test_dropped_strip_is_caught_by_lvs_on_w(tmp_path, cell):
    """The strip away from the gap of one split gate column dropped (its channel's
    diffusion removed): LVS fails on that device's W, a property error."""
    lib = damage.copy_lib(tmp_path / "lib")
    ly, top = damage.open_cell(lib, cell)
    pick = damage.split_strip(CELLS[cell], ly, top, _gen_record(cell), strip=1)
    what = damage.drop_finger(ly, top, CELLS[cell], _gen_record(cell), pick)
    damage.save(ly, lib, cell)
    ok, msg, r = damage.lvs_gate(lib, tmp_path / "w", cell)
    assert not ok, f"LVS missed the damage ({what}): {msg}"
    assert r.property_errors, f"LVS failed, but not on W ({what}): {msg}"
    print(f"caught by LVS on W ({msg}): {what} (strip 1)")


@pytest.mark.parametrize("cell", SPLIT)
def test_removed_strip_drain_contact_is_caught_by_lvs(tmp_path, cell):
    """The only drain contact of one strip (away from the gap) of a split gate column
    removed, the other strip's contact at that x kept: LVS fails."""
    lib = damage.copy_lib(tmp_path / "lib")
    ly, top = damage.open_cell(lib, cell)
    pick = damage.split_strip(CELLS[cell], ly, top, _gen_record(cell), strip=1)
    what = damage.remove_finger_drain_contact(ly, top, CELLS[cell], _gen_record(cell), pick)
    damage.save(ly, lib, cell)
    ok, msg, r = damage.lvs_gate(lib, tmp_path / "w", cell)
    assert not ok, f"LVS missed the damage ({what}): {msg}"
    print(f"caught by LVS ({msg}): {what} (strip 1)")


# ------------------------------------------------------------------ the DRC batch hides nothing
def test_drc_batch_names_the_planted_slot_only(tmp_path_factory):
    """The planted slot (its taps carry errors on both outer edges of the slot) fails in
    every checker, its errors reach both its outer edges (Magic and our deck report in the
    batch's frame), and it sits between two clean slots that pass; every slot that fails is
    one that must (a cut below its rule, the planted one) or may (a cut keeper output)."""
    slots, placed, runs = batch(tmp_path_factory)
    planted = damage.planted_slot()
    ok, msg, sruns, what = drc_slot(tmp_path_factory, planted)
    assert not ok, f"the batch hid the planted errors ({what}): {msg}"
    assert {r.checker: r.count > 0 for r in sruns} == {"magic": True, "kit": True, "yarcs": True}, msg
    mine = [p for p in placed if p["slot"] == planted]
    x0, x1 = min(p["x0"] for p in mine), max(p["x1"] for p in mine)
    for r in sruns:
        if r.checker in ("magic", "yarcs"):
            boxes = [it.bbox for it in r.items if it.bbox]
            # Magic's box of a width error may stand out of the shape by up to the rule
            assert any(b[0] <= x0 + 1e-3 for b in boxes) and any(b[2] >= x1 - 1e-3 for b in boxes), \
                f"{r.checker}: the planted errors do not reach both edges of the slot ({x0}, {x1})"
    order = list(slots)
    i = order.index(planted)
    for n in (order[i - 1], order[i + 1]):
        assert slots[n][0] is True, f"the planted slot's neighbour {n} must pass: {slots[n][1]}"
    must = {planted} | {damage.cut_slot(c, r, True) for c in LOGIC for _, r, _, _ in CUTS}
    may = {damage.keeper_slot(c) for c in KEEPERS}
    failing = {n for n, v in slots.items() if v[0] is False}
    assert failing - must - may == set(), f"slots that must pass failed: {sorted(failing - must - may)}"
    assert (must & set(slots)) <= failing, f"slots that must fail passed: {sorted((must & set(slots)) - failing)}"
    # every error of the whole runs lies in exactly one slot: none was charged to all
    for r in runs:
        assert r.count == len(r.items), f"{r.checker}: {r.count} errors, {len(r.items)} listed"
        assert sum(next(x for x in v[2] if x.checker == r.checker).count for v in slots.values() if v[2]) \
            == r.count, f"{r.checker}: an error of the batch lies in no slot or in several"
    print(f"caught by DRC in the batch ({msg}): {what}")


def test_drc_batch_slots_lie_farther_apart_than_every_rule(tmp_path_factory):
    """Between two slots of the batch lies more than the longest distance of every rule of
    the rule table (rules/sky130_hv.py) and the latch-up reach, so no error (and no tap's
    reach) can span two slots; the batch is one row, as high as the row context."""
    _, placed, _ = batch(tmp_path_factory)
    longest = max(r.value for r in T.R.values() if r.unit == "um")
    assert arrays.batch_gap() > max(longest, arrays.LATCHUP_UM)
    extent = {}
    for p in placed:
        e = extent.setdefault(p["slot"], [p["x0"], p["x1"]])
        e[0], e[1] = min(e[0], p["x0"]), max(e[1], p["x1"])
    spans = sorted(extent.values())
    for (_, a1), (b0, _) in zip(spans, spans[1:]):
        assert b0 - a1 > max(longest, arrays.LATCHUP_UM), f"slots {a1} and {b0} um lie too close"
    h = common.load_spec()["row"]["height_um"]
    assert {(p["y0"], p["y1"]) for p in placed} == {(0.0, h)}


def test_split_by_slot_never_drops_an_error():
    """The attribution itself: an error inside one slot's instance (by box, or in the
    copy's own frame) counts in that slot only; one that spans two slots, lies between
    them, has no box, or is a Magic error tile beyond the listed boxes, counts in every slot."""
    placed = [dict(cell="a__s1", slot="s1", row=0, x0=0.0, x1=2.0, y0=0.0, y1=4.07, orient="N"),
              dict(cell="t__s1", slot="s1", row=0, x0=2.0, x1=3.0, y0=0.0, y1=4.07, orient="N"),
              dict(cell="a__s2", slot="s2", row=0, x0=20.0, x1=22.0, y0=0.0, y1=4.07, orient="N")]
    runs = [drc.DrcRun("kit", 5, [drc.Item("in1", "top", (2.5, 1, 2.9, 2)),
                                  drc.Item("own", "a__s2", (0.1, 0.1, 0.2, 0.2)),
                                  drc.Item("span", "top", (2.9, 1, 20.1, 2)),
                                  drc.Item("between", "top", (10, 1, 11, 2)),
                                  drc.Item("nobox", "top", None)]),
            drc.DrcRun("magic", 3, [drc.Item("in2", "top", (20.5, 1, 21, 2))])]
    got = drc.split_by_slot(runs, placed)
    cats = {s: {r.checker: sorted(i.category for i in r.items) for r in v} for s, v in got.items()}
    assert cats["s1"] == {"kit": ["between", "in1", "nobox", "span"], "magic": []}
    assert cats["s2"] == {"kit": ["between", "nobox", "own", "span"], "magic": ["in2"]}
    counts = {s: {r.checker: r.count for r in v} for s, v in got.items()}
    assert counts == {"s1": {"kit": 4, "magic": 2}, "s2": {"kit": 4, "magic": 3}}


def test_lvs_batch_gives_each_copy_its_own_netlist(tmp_path):
    """The damaged copies' LVS extractions share one Magic run (flow/lvs.py lvs_many):
    each copy's netlist is byte for byte the one its own Magic run writes, copies of one
    cell with different damage get different netlists (each GDS is read afresh, none sees
    the copy before it), and each verdict is its copy's: the undamaged cell passes right
    after a copy without the cell (a GDS of another cell: its own error) and before two
    damaged ones."""
    cell = next(c for c in LOGIC if len(damage.only_contacts(*damage.open_cell(common.GDS_DIR, c))) >= 2)
    ly, top = damage.open_cell(common.GDS_DIR, cell)
    wrong = tmp_path / "wrong"
    wrong.mkdir()
    shutil.copy(common.cell_gds(common.the_tap()), wrong / f"{cell}.gds")
    libs = [wrong, common.GDS_DIR]
    for n, (key, box) in enumerate(damage.only_contacts(ly, top)[:2]):
        lib = damage.copy_lib(tmp_path / f"lib{n}", [cell])
        l2, t2 = damage.open_cell(lib, cell)
        damage.remove_box(l2, t2, key, box)
        damage.save(l2, lib, cell)
        libs.append(lib)
    jobs = [(cell, Path(lib) / f"{cell}.gds", tmp_path / f"run{n}", tmp_path / f"many{n}.spice")
            for n, lib in enumerate(libs)]
    res = lvs.lvs_many(jobs, tmp_path / "many")
    assert isinstance(res[0], lvs.LvsToolError) and cell in str(res[0]), res[0]
    assert [r.passed for r in res[1:]] == [True, False, False], [r.summary() for r in res[1:]]
    texts = []
    with pytest.raises(lvs.LvsToolError, match=cell):          # its own run fails alike
        lvs.extract(jobs[0][1], cell, tmp_path / "own0", "lvs", tmp_path / "own0.spice")
    for n, (c, gds, _, out) in list(enumerate(jobs))[1:]:
        own, _ = lvs.extract(gds, c, tmp_path / f"own{n}", "lvs", tmp_path / f"own{n}.spice")
        assert out.read_bytes() == own.read_bytes(), f"{gds}: the shared run's netlist differs from its own run's"
        texts.append(out.read_text())
    assert len(set(texts)) == len(texts), "two different copies got one netlist"


# ------------------------------------------------------------------ the CDL's port order
# (cell, port, port) swapped on a copy of the cell's .SUBCKT line: two signal ports of a
# symmetric C-element (electrically the same cell, but A and B have their own arcs and
# loads) and of an asymmetric one, two supplies and two bulks
PORT_SWAPS = [("yarcs_c2sym_f2", "A", "B"), ("yarcs_c2asym_f0", "A", "B"),
              ("yarcs_c2asym_f0", "VPWR", "VGND"), ("yarcs_c2sym_f2", "VPB", "VNB")]


def test_port_swap_cells_are_in_the_list():
    """The planted swaps name cells and ports of the list: a symmetric C-element and an
    asymmetric one (found from the logic, as the label swap above finds them)."""
    for cell, a, b in PORT_SWAPS:
        assert cell in LOGIC and {a, b} <= set(CELLS[cell].ports), (cell, a, b)
    asym = {n for n, _, _ in SWAP}
    assert "yarcs_c2asym_f0" in asym and "yarcs_c2sym_f2" not in asym, asym
    assert CELLS["yarcs_c2sym_f2"].statetable and CELLS["yarcs_c2asym_f0"].statetable


def test_swapped_subckt_ports_are_caught_by_lvs(tmp_path):
    """Each planted swap fails LVS (lvs_many, the damage tests' batch) with a message naming
    the cell and the two ports, netgen's own match unique; the same cells against an
    unchanged copy of their CDL pass; a port left off the .SUBCKT line (a garbled list)
    fails too.  The asymmetric cell's signal swap also fails through lvs_cell
    (lvs_devices), the path of `python -m flow.lvs` and `make lvs`."""
    jobs, cases = [], []
    for n, (cell, a, b) in enumerate(PORT_SWAPS):
        cdl, what = damage.swap_subckt_ports(cell, a, b, tmp_path / f"swap{n}" / f"{cell}.cdl")
        cases.append(("swap", cell, (a, b), what))
        jobs.append((cell, common.cell_gds(cell), tmp_path / f"run{n}", tmp_path / f"{cell}.{n}.lvs.spice", cdl))
    for cell in sorted({c for c, _, _ in PORT_SWAPS}):
        n = len(jobs)
        text = CELLS[cell].cdl.read_text()
        cdl = tmp_path / f"same{n}" / f"{cell}.cdl"
        cdl.parent.mkdir()
        cdl.write_text(text)
        cases.append(("same", cell, (), f"{cell}: an unchanged copy of its CDL"))
        jobs.append((cell, common.cell_gds(cell), tmp_path / f"run{n}", tmp_path / f"{cell}.{n}.lvs.spice", cdl))
    n = len(jobs)
    cdl, what = damage.drop_subckt_port("yarcs_c2asym_f0", "VNB", tmp_path / f"drop{n}" / "yarcs_c2asym_f0.cdl")
    cases.append(("drop", "yarcs_c2asym_f0", ("VNB",), what))
    jobs.append(("yarcs_c2asym_f0", common.cell_gds("yarcs_c2asym_f0"), tmp_path / f"run{n}",
                 tmp_path / f"yarcs_c2asym_f0.{n}.lvs.spice", cdl))
    res = lvs.lvs_many(jobs, tmp_path / "magic")
    for (kind, cell, ports, what), r in zip(cases, res):
        assert not isinstance(r, Exception), f"{what}: LVS could not run: {r}"
        if kind == "same":
            assert r.passed, f"{what}: {r.summary()}"
            continue
        assert not r.passed, f"LVS missed the damage ({what}): {r.summary()}"
        order = [e for e in r.pin_errors if ".SUBCKT port order" in e]
        assert order and order[0].startswith(f"{cell}: "), f"{what}: no port-order error naming {cell}: {r.summary()}"
        if kind == "swap":
            a, b = sorted(ports, key=CELLS[cell].port_order.index)
            assert f": {a} and {b} swapped (" in order[0], order[0]
            assert r.unique and not r.property_errors, f"netgen alone passes it ({what}): {r.summary()}"
        else:
            assert f"missing {ports[0]}" in order[0], order[0]
        print(f"caught by LVS ({order[0]}): {what}")
    # the single-cell path (lvs_devices) sees it too
    cell, a, b = PORT_SWAPS[1]
    cdl = jobs[1][4]
    r = lvs.lvs_cell(cell, cdl=cdl, workdir=tmp_path / "single", out_spice=tmp_path / "single.spice")
    assert not r.passed and any(f"{cell}: .SUBCKT port order" in e and f"{a} and {b} swapped" in e
                                for e in r.pin_errors), r.summary()


def test_cdl_without_the_cell_cannot_pass_lvs(tmp_path):
    """A CDL copy that no longer holds `.SUBCKT cell` (its input removed): the comparison
    cannot run, an error naming the cell, never a pass."""
    cell = "yarcs_c2asym_f0"
    text = CELLS[cell].cdl.read_text().replace(f".SUBCKT {cell} ", f".SUBCKT {cell}_gone ")
    cdl = damage.planted_cdl(cell, tmp_path / f"{cell}.cdl", text, f"{cell}: .SUBCKT renamed {cell}_gone")
    res = lvs.lvs_many([(cell, common.cell_gds(cell), tmp_path / "run", tmp_path / "x.spice", cdl)], tmp_path / "m")
    assert isinstance(res[0], lvs.LvsToolError) and cell in str(res[0]), res[0]
    with pytest.raises(lvs.LvsToolError, match=cell):
        lvs.lvs_cell(cell, cdl=cdl, workdir=tmp_path / "single", out_spice=tmp_path / "single.spice")
