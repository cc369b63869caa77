"""DRC sign-off of every cell of cells/topologies.yaml in context: the row (every logic
cell between two taps) and the abutment array (rows flipped about shared rails, every
side of every cell against every side of every cell, taps within the latch-up reach),
checked in groups side by side.  The contexts and the checkers' results are make's
(`make drc`, build/drc/): read back, refused when older than any input make lists for
them.  Magic drc(full), the kit deck (feol, beol, offgrid) and rules/yarcs_hv.drc must
each count zero errors on every context; the contexts' own properties are checked from
the GDS, independently of the builder (the union of the groups makes every abutment the
one-piece array makes); a lone cell, taps set just too far apart, and an error planted
in one group must fail (the last named by its cell)."""
import json
import math
import os
import shutil

import klayout.db as db
import pytest

from flow import arrays, common, drc
from rules.sky130_hv import v
from products import fresh, make_inputs, require_fresh

CELLS = common.library()
LOGIC = [n for n, c in CELLS.items() if c.kind == "logic"]
TAP = common.the_tap(CELLS)
LU_UM = 15.0            # Magic LU.2 / LU.3: every diffusion within 15 um of a tap contact
DRC_OUT = common.BUILD / "drc"
N_GROUPS = arrays.group_count(list(CELLS))
KINDS = ["row"] + [arrays.group_name(k) for k in range(N_GROUPS)]
CHECKERS = ("magic", "kit", "yarcs")


def _results(top):
    d = DRC_OUT / top
    return [d / "magic_drc.log", d / "kit.lyrdb", d / "yarcs.lyrdb"]


def contexts():
    """{kind: make's context GDS} (the row and every group of the array), each with its
    placement list and checker results, all newer than every input of `make drc`."""
    ctx = DRC_OUT / "ctx"
    g = {k: ctx / f"ctx_{k}.gds" for k in KINDS}
    products = [p for k in KINDS for p in (g[k], g[k].with_suffix(".json"), *_results(f"ctx_{k}"))]
    fresh(products + [DRC_OUT / "summary.txt"], "build/drc/.done", "drc")
    extra = sorted(set(ctx.glob("ctx_array*.gds")) - set(g.values()))
    assert not extra, f"{ctx}: contexts that are not this build's groups: {extra}; run `make drc`"
    return g


def read_runs(top, gds):
    """[magic, kit, yarcs] DrcRuns read from make's results of context `top`, each newer
    than the context GDS it checked and naming its top cell."""
    import xml.etree.ElementTree as ET
    files = _results(top)
    for f in files:
        assert f.stat().st_mtime_ns >= gds.stat().st_mtime_ns, f"{f} is older than {gds}; run `make drc`"
    m = drc.parse_magic(files[0].read_text())
    assert top in m, f"{files[0]}: no Magic count of {top}"
    runs = [m[top]]
    for f, deck in ((files[1], common.kit_drc_deck()), (files[2], common.HV_DECK)):
        root = ET.parse(f).getroot()
        assert root.findtext("top-cell") == top, f"{f}: top cell {root.findtext('top-cell')}, want {top}"
        assert f"/{deck.name}'" in (root.findtext("generator") or ""), f"{f}: not a report of {deck.name}"
        items = drc.parse_lyrdb(f)
        runs.append(drc.DrcRun(f.stem, len(items), items, report=str(f)))
    return runs


def _instances(gds):
    """(cell, row, x0, x1 of its placed boundary, flips x, flips y) per instance, read
    back from the GDS (not from the builder's list)."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    bnd = ly.layer(*arrays.BOUNDARY)
    h = common.load_spec()["row"]["height_um"]
    out = []
    for inst in top.each_inst():
        t = inst.trans
        b = inst.cell.bbox_per_layer(bnd).transformed(t)
        fx = t.trans(db.Vector(1, 0)).x < 0
        fy = t.trans(db.Vector(0, 1)).y < 0
        y = b.bottom * ly.dbu
        assert abs(y / h - round(y / h)) < 1e-9, f"{inst.cell.name} at y={y}: off the {h} um row pitch"
        out.append((inst.cell.name, round(y / h), round(b.left * ly.dbu, 3), round(b.right * ly.dbu, 3), fx, fy))
    return out


def _rows(inst):
    rows = {}
    for name, r, x0, x1, fx, fy in inst:
        rows.setdefault(r, []).append((x0, x1, name, fx, fy))
    return {r: sorted(v) for r, v in rows.items()}


def test_row_context_has_every_logic_cell_between_taps():
    g = contexts()
    rows = _rows(_instances(g["row"]))
    assert len(rows) == 1
    names = [n for _, _, n, *_ in rows[0]]
    assert names[0] == TAP and names[-1] == TAP
    for cell in LOGIC:
        i = names.index(cell)
        assert names[i - 1] == TAP and names[i + 1] == TAP, f"{cell} not between two taps: {names}"


_SIDE = {False: ("L", "R"), True: ("R", "L")}


def _check_placed_rows(rows, what):
    """One array (or group) as a placer would place it: rows on the pitch, odd rows
    flipped, taps at both ends and within the latch-up reach, no gap, one length."""
    site = common.load_spec()["row"]["site"]["width_um"]
    assert len(rows) >= 2 and sorted(rows) == list(range(len(rows))), f"{what}: rows must abut on the row pitch"
    ends = set()
    for r, row in rows.items():
        # odd rows flipped about x (FS / S): each shares its VPWR or VGND rail with a neighbour
        assert all(fy == (r % 2 == 1) for *_, fy in row), f"{what} row {r}: flip about x wrong"
        assert row[0][2] == TAP and row[-1][2] == TAP, f"{what} row {r} does not start and end with a tap"
        edge = 0.0
        for x0, x1, name, *_ in row:
            assert abs(x0 - edge) < 1e-6, f"{what} row {r}: gap or overlap at x={x0} ({name})"
            assert abs(x0 / site - round(x0 / site)) < 1e-6
            edge = x1
        ends.add(round(edge, 3))
    assert len(ends) == 1, f"{what}: rows of unequal length: {sorted(ends)}"
    # latch-up (Magic LU.2 / LU.3 measure in the plane): every site of a row within LU_UM of
    # a tap centre in its own row or in a row sharing one of its rails (the next row up or
    # down, a row pitch away); the rows above and below the group (flow/arrays.py
    # _guarded) tap the junctions of two cells wider together than a row's own reach
    pitch = common.load_spec()["row"]["height_um"]
    taps = {r: [(x0 + x1) / 2 for x0, x1, name, *_ in row if name == TAP] for r, row in rows.items()}
    for r, row in rows.items():
        near = [(t, 0.0) for t in taps[r]] + [(t, float(pitch)) for q in (r - 1, r + 1) for t in taps.get(q, [])]
        for k in range(int(round(row[-1][1] / site)) + 1):
            x = k * site
            d = min(math.hypot(x - t, dy) for t, dy in near)
            assert d <= LU_UM, f"{what} row {r}: x = {x:.2f} um lies {d:.2f} um from the nearest tap (> {LU_UM})"


def _made(rows):
    """Abutting pairs of cell sides, (cell, 'L'|'R'), of horizontally adjacent instances."""
    made = set()
    for row in rows.values():
        for a, b in zip(row, row[1:]):
            made.add(tuple(sorted(((a[2], _SIDE[a[3]][1]), (b[2], _SIDE[b[3]][0])))))
    return made


def _faced(rows, parity):
    """Pairs of cells facing each other across the rail between rows r and r+1, r % 2 == parity."""
    faced = set()
    for r in rows:
        if r % 2 != parity or r + 1 not in rows:
            continue
        for a0, a1, a, *_ in rows[r]:
            for b0, b1, b, *_ in rows[r + 1]:
                if a0 < b1 and b0 < a1:
                    faced.add(tuple(sorted((a, b))))
    return faced


def _check_union(groups, what):
    """The union of the groups (each {row: instances}) against what the array must make;
    returns its abutting pairs."""
    orient, made = {}, set()
    for rows in groups:
        for row in rows.values():
            for _, _, name, fx, fy in row:
                orient.setdefault(name, set()).add((fx, fy))
        made |= _made(rows)
    # every cell in all four orientations, and every side of every cell against every side
    for name in CELLS:
        assert orient.get(name) == {(False, False), (True, False), (False, True), (True, True)}, \
            f"{what}: {name}: orientations {orient.get(name)} (want N, FS, FN, S)"
    want = arrays.junctions(list(CELLS))
    assert want <= made, f"{what}: abutments missing: {sorted(want - made)[:10]}"
    assert len(want) == len(CELLS) * (2 * len(CELLS) + 1)
    # every cell faces every cell (itself too) across VPWR and across VGND
    pairs = {tuple(sorted((a, b))) for a in CELLS for b in CELLS}
    for rail, parity in (("VPWR", 0), ("VGND", 1)):
        faced = set().union(*(_faced(rows, parity) for rows in groups))
        assert pairs <= faced, f"{what}: across {rail}, never facing: {sorted(pairs - faced)[:10]}"
    return made


def test_array_is_placed_as_a_placer_would(tmp_path):
    g = contexts()
    groups = [_rows(_instances(g[k])) for k in KINDS[1:]]
    for k, rows in zip(KINDS[1:], groups):
        _check_placed_rows(rows, k)
    made = _check_union(groups, f"the {N_GROUPS} groups")
    # the same abutments as the array built in one piece (read back from its GDS)
    one = _rows(_instances(arrays.build("array", tmp_path, cells=CELLS)))
    _check_placed_rows(one, "one-piece array")
    assert made == _made(one) == arrays.junctions(list(CELLS))


def _lu_rows(gap_sites, guarded=False):
    """Rows of tap | filler run of gap_sites | tap: two (N, FS), or guarded, one between two
    rows of the same length whose one inner tap sits over the middle of the run."""
    site = common.load_spec()["row"]["site"]["width_um"]
    tw = 1 * site

    def row(gaps, fy):
        out, x = [], 0.0
        for g in gaps:
            out.append((x, x + tw, TAP, False, fy))
            x += tw
            out.append((x, x + g * site, "fill", False, fy))
            x += g * site
        out.append((x, x + tw, TAP, False, fy))
        return out
    if not guarded:
        return {0: row([gap_sites], False), 1: row([gap_sites], True)}
    half = (gap_sites - 1) // 2
    guard = [half, gap_sites - 1 - half]
    return {0: row(guard, False), 1: row([gap_sites], True), 2: row(guard, False)}


@pytest.mark.parametrize("gap_sites, passes", [(60, True), (62, False)])
def test_latch_up_reach_in_one_row(gap_sites, passes):
    """Taps 61 sites apart (centre to centre 29.28 um) leave the middle 14.64 um from a tap;
    63 sites apart (30.24 um), 15.12 um: past LU_UM."""
    rows = _lu_rows(gap_sites)
    if passes:
        _check_placed_rows(rows, "planted")
    else:
        with pytest.raises(AssertionError, match=r"planted row \d: x = .* from the nearest tap"):
            _check_placed_rows(rows, "planted")


def test_latch_up_reach_through_the_next_row():
    """A run too long for its own row's taps (80 sites) is reached from the rows sharing
    its rails, one pitch away; the same run without them fails."""
    _check_placed_rows(_lu_rows(80, guarded=True), "planted")
    with pytest.raises(AssertionError, match=r"from the nearest tap"):
        _check_placed_rows(_lu_rows(80), "planted")


@pytest.mark.parametrize("n", [2, 5])
def test_any_split_makes_every_abutment(tmp_path, n):
    """The array cut into other numbers of groups (fresh, from make's cells) still makes
    every abutment, each group placed as a placer would."""
    paths = arrays.build_groups(tmp_path, cells=CELLS, n_groups=n)
    assert [p.name for p in paths] == [f"ctx_{arrays.group_name(k)}.gds" for k in range(n)]
    groups = [_rows(_instances(p)) for p in paths]
    for p, rows in zip(paths, groups):
        _check_placed_rows(rows, p.name)
    assert _check_union(groups, f"{n} groups") == arrays.junctions(list(CELLS))


@pytest.mark.parametrize("kind", KINDS)
def test_context_drc_clean(kind):
    g = contexts()
    top = f"ctx_{kind}"
    runs = read_runs(top, g[kind])
    ok, msg = drc.gate(runs)
    placed = arrays.placements(g[kind])
    assert ok, f"DRC {top}: {msg}\n" + "\n".join(drc.describe(r, placed=placed) for r in runs)
    line = next((l for l in (DRC_OUT / "summary.txt").read_text().splitlines() if l.startswith(f"DRC {top}: ")), "")
    assert line.startswith(f"DRC {top}: PASS ({msg};"), f"summary.txt: {line!r}, want PASS ({msg})"


def test_make_lists_the_flow_and_cell_sources():
    """The inputs a DRC product is held against are make's, followed down to the sources."""
    got = {p.relative_to(common.REPO).as_posix() for p in make_inputs("build/drc/.done")}
    for want in ("flow/arrays.py", "flow/drc.py", "rules/yarcs_hv.drc", "spec.yaml", "build/gds/.done",
                 "generators/logic.py", "cells/topologies.yaml"):
        assert want in got, f"{want} not among make's inputs of build/drc/.done: {sorted(got)}"


def test_stale_context_is_refused(tmp_path):
    """A copy of make's row context older than a copy of one of its inputs fails, naming
    the product and `make drc`; as new as the input, it is read."""
    gds, inp = tmp_path / "ctx_row.gds", tmp_path / "arrays.py"
    shutil.copy2(DRC_OUT / "ctx" / "ctx_row.gds", gds)
    shutil.copy2(common.REPO / "flow" / "arrays.py", inp)
    t = inp.stat().st_mtime_ns
    os.utime(gds, ns=(t - 10**9, t - 10**9))
    with pytest.raises(pytest.fail.Exception, match=r"ctx_row.gds: older than its input .*arrays.py; run `make drc`"):
        require_fresh([gds], [inp], "drc")
    os.utime(gds, ns=(t, t))
    assert require_fresh([gds], [inp], "drc") == [gds]


def test_summary_names_every_context():
    contexts()
    lines = (DRC_OUT / "summary.txt").read_text().splitlines()
    tops = [l.split(":")[0][4:] for l in lines if l.startswith("DRC ")]
    assert tops == [f"ctx_{k}" for k in KINDS] + ["ctx_array"], tops
    assert lines[-1] == f"DRC ctx_array: PASS ({N_GROUPS} groups)"


def test_error_planted_in_one_group_is_named_by_its_cell(tmp_path):
    """A small array of a few cells in two groups, checked side by side as `make drc`
    does; a met2 square below the minimum width, drawn in the middle of one instance of
    one group only: that group fails, naming the cell; the other passes."""
    cell = min(LOGIC, key=lambda n: (CELLS[n].sites, n))
    fills = [n for n, c in CELLS.items() if c.kind == "fill"]
    few = {n: CELLS[n] for n in [TAP, *fills, cell]}
    paths = arrays.build_groups(tmp_path / "ctx", cells=few, n_groups=2)
    bad = paths[1]
    placed = arrays.placements(bad)
    p = next(p for p in placed if p["cell"] == cell)
    ly = db.Layout()
    ly.read(str(bad))
    top = ly.top_cell()
    x, y = (p["x0"] + p["x1"]) / 2, (p["y0"] + p["y1"]) / 2
    top.shapes(ly.layer(69, 20)).insert(db.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))   # met2 drawing
    common.write_gds(ly, bad)
    results = drc.check_contexts(paths, tmp_path)
    (top0, ok0, runs0, _, lines0), (top1, ok1, runs1, placed1, lines1) = results
    assert ok0, "\n".join(lines0)
    assert not ok1, f"planted met2 square in {top1} passed:\n" + "\n".join(lines1)
    assert drc.cells_with_errors(runs1, placed1) == [cell], "\n".join(lines1)
    assert f"  cells with errors: {cell}" in lines1
    by = {r.checker: r.count for r in runs1}
    assert by["magic"] > 0 and by["kit"] > 0, by


def test_lone_cells_are_not_clean_without_taps(tmp_path):
    """Sanity of the contexts: alone, every logic cell lacks its taps (Magic LU) and its
    nwell ends on the cell side (hvdifftap.17): the checkers must see that in each cell.
    The cells lie in one layout without taps, batch_gap() apart (no rule reaches from one
    into the next), checked by one Magic and one deck run; an error counts for a cell only
    when it lies in that cell alone."""
    slots = [(cell, common.GDS_DIR, [cell]) for cell in LOGIC]
    gds = arrays.build_batch(slots, tmp_path / "ctx", name="ctx_lone")
    placed = arrays.placements(gds)
    assert sorted(p["base"] for p in placed) == sorted(LOGIC), placed
    top = drc.gds_top(gds)
    m = drc.run_magic(gds, tmp_path / "magic", [top], flatten=True)[top]
    y = drc.run_yarcs(gds, tmp_path / "yarcs", top)
    slot_of = {p["cell"]: p["slot"] for p in placed}

    def own(run):
        out = {cell: [] for cell in LOGIC}
        for it in run.items:
            where = {slot_of[w.split(" ")[0]] for w in arrays.cell_at(placed, it.bbox, it.cell)}
            if len(where) == 1:
                out[where.pop()].append(it)
        return out

    mo, yo = own(m), own(y)
    # the deck's side rule applies where a cell's diffusion lies within hvdifftap.17 of
    # its side (gen.json row record); a split-row cell keeps its diffusion diff_side_um
    # (1.27 um) in, so alone it breaks no rule of the deck, only Magic's LU
    enc = v("hvdifftap.17")
    near = {cell for cell in LOGIC
            if json.loads((common.GDS_DIR / f"{cell}.gen.json").read_text())["row"]["diff_side_um"] < enc}
    clean = [cell for cell in LOGIC if not mo[cell] or (cell in near and not yo[cell])
             or not any("LU." in i.category for i in mo[cell])]
    assert near, "no cell's diffusion lies near its side: the deck's side rule is never exercised"
    assert not clean, "lone cells the checkers found clean (no LU error in Magic, or no deck error): " + ", ".join(
        f"{c} (magic {sorted({i.category for i in mo[c]})}, yarcs {sorted({i.category for i in yo[c]})})" for c in clean)
    print(f"{len(LOGIC)} lone cells, each with Magic LU and deck errors of its own "
          f"(magic {m.count}, yarcs {y.count} in all)")


def test_taps_too_far_apart_fail_latch_up(tmp_path):
    """A logic cell whose every diffusion lies 1 um beyond 15 um from both taps (fillers
    between) fails Magic's LU rule (Magic grows the tap reach in 0.84 um steps, so the case
    sits 1 um out); the same cell between taps 2 x REACH_UM apart, the array's limit, passes."""
    import math
    fills = sorted((n for n, c in CELLS.items() if c.kind == "fill"), key=lambda n: CELLS[n].sites)
    assert fills, "no filler in the cell list"
    ly = db.Layout()
    width = {}
    for n in [fills[0], TAP] + LOGIC:
        ly.read(str(common.cell_gds(n)))
        width[n] = arrays.cell_width(ly.cell(n))
    fw, tw = width[fills[0]], width[TAP]
    logic = min(LOGIC, key=lambda n: (width[n], n))
    lw = width[logic]
    results = {}
    for name in ("far", "near"):
        if name == "far":      # tap centre to the cell's near side: >= LU_UM + 1 on both sides
            n_fill = math.ceil((LU_UM + 1.0 - tw / 2) / fw)
        else:                  # tap centres at most 2 * REACH_UM apart
            n_fill = math.floor((2 * arrays.REACH_UM - tw - lw) / fw / 2)
        row = [TAP] + [fills[0]] * n_fill + [logic] + [fills[0]] * n_fill + [TAP]
        gds = arrays.build(f"lu_{name}", tmp_path / name, rows=[row], cells=CELLS)
        top = f"ctx_lu_{name}"
        results[name] = (tw + 2 * n_fill * fw + lw, drc.run_magic(gds, tmp_path / name, [top], flatten=True)[top])
    gap, m = results["far"]
    assert any("LU." in i.category for i in m.items), f"{logic}: taps {gap:.2f} um apart: {drc.describe(m)}"
    gap, m = results["near"]
    assert gap <= 2 * arrays.REACH_UM and m.count == 0, f"{logic}: taps {gap:.2f} um apart: {drc.describe(m)}"
    print(f"latch-up: {logic} between taps {results['far'][0]:.2f} um apart caught by Magic LU; "
          f"{gap:.2f} um apart clean")
