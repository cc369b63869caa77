"""DRC sign-off of every cell of cells/topologies.yaml in context: the row (every logic
cell between two taps) and the abutment array (rows flipped about shared rails, every
side of every cell against every side of every cell, taps within the latch-up reach).
Magic drc(full), the kit deck (feol, beol, offgrid) and rules/yarcs_hv.drc must each
count zero errors; the contexts' own properties are checked independently of the
builder, and a lone cell, or taps set just too far apart, must fail."""
import klayout.db as db
import pytest

from conftest import once
from flow import arrays, common, drc

CELLS = common.library()
LOGIC = [n for n, c in CELLS.items() if c.kind == "logic"]
TAP = common.the_tap(CELLS)
LU_UM = 15.0            # Magic LU.2 / LU.3: every diffusion within 15 um of a tap contact


def contexts(tmp_path_factory):
    def build():
        work = tmp_path_factory.mktemp("ctx")
        return work, {k: arrays.build(k, work) for k in ("row", "array")}
    return once("drc_contexts", build)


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


def test_row_context_has_every_logic_cell_between_taps(tmp_path_factory):
    _, g = contexts(tmp_path_factory)
    rows = _rows(_instances(g["row"]))
    assert len(rows) == 1
    names = [n for _, _, n, *_ in rows[0]]
    assert names[0] == TAP and names[-1] == TAP
    for cell in LOGIC:
        i = names.index(cell)
        assert names[i - 1] == TAP and names[i + 1] == TAP, f"{cell} not between two taps: {names}"


def test_array_is_placed_as_a_placer_would(tmp_path_factory):
    _, g = contexts(tmp_path_factory)
    spec = common.load_spec()
    site = spec["row"]["site"]["width_um"]
    rows = _rows(_instances(g["array"]))
    assert len(rows) >= 2 and sorted(rows) == list(range(len(rows))), "rows must abut on the row pitch"
    ends = set()
    for r, row in rows.items():
        # odd rows flipped about x (FS / S): each shares its VPWR or VGND rail with a neighbour
        assert all(fy == (r % 2 == 1) for *_, fy in row), f"row {r}: flip about x wrong"
        assert row[0][2] == TAP and row[-1][2] == TAP, f"row {r} does not start and end with a tap"
        edge = 0.0
        for x0, x1, name, *_ in row:
            assert abs(x0 - edge) < 1e-6, f"row {r}: gap or overlap at x={x0} ({name})"
            assert abs(x0 / site - round(x0 / site)) < 1e-6
            edge = x1
        ends.add(round(edge, 3))
        # latch-up: every point of the row within LU_UM of a tap centre (taps at most 2 LU_UM apart)
        taps = [(x0 + x1) / 2 for x0, x1, name, *_ in row if name == TAP]
        for a, b in zip(taps, taps[1:]):
            assert b - a <= 2 * LU_UM, f"row {r}: taps at {a:.2f} and {b:.2f} um are more than {2 * LU_UM} um apart"
    assert len(ends) == 1, f"rows of unequal length: {sorted(ends)}"
    # every cell in all four orientations, and every side of every cell against every side
    orient = {}
    for row in rows.values():
        for _, _, name, fx, fy in row:
            orient.setdefault(name, set()).add((fx, fy))
    for name in CELLS:
        assert orient.get(name) == {(False, False), (True, False), (False, True), (True, True)}, \
            f"{name}: orientations {orient.get(name)} (want N, FS, FN, S)"
    side = {False: ("L", "R"), True: ("R", "L")}
    made = set()
    for row in rows.values():
        for a, b in zip(row, row[1:]):
            made.add(tuple(sorted(((a[2], side[a[3]][1]), (b[2], side[b[3]][0])))))
    want = arrays.junctions(list(CELLS))
    assert want <= made, f"abutments missing: {sorted(want - made)[:10]}"
    assert len(want) == len(CELLS) * (2 * len(CELLS) + 1)
    # every cell faces every cell (itself too) across VPWR and across VGND
    for rail, parity in (("VPWR", 0), ("VGND", 1)):
        faced = set()
        for r in rows:
            if r % 2 != parity or r + 1 not in rows:
                continue
            for a0, a1, a, *_ in rows[r]:
                for b0, b1, b, *_ in rows[r + 1]:
                    if a0 < b1 and b0 < a1:
                        faced.add(tuple(sorted((a, b))))
        pairs = {tuple(sorted((a, b))) for a in CELLS for b in CELLS}
        assert pairs <= faced, f"across {rail}, never facing: {sorted(pairs - faced)[:10]}"


@pytest.mark.parametrize("kind", ["row", "array"])
def test_context_drc_clean(tmp_path_factory, kind):
    work, g = contexts(tmp_path_factory)
    top = f"ctx_{kind}"
    runs = drc.run_all(g[kind], work / top, top)
    ok, msg = drc.gate(runs)
    placed = arrays.placements(g[kind])
    assert ok, f"DRC {top}: {msg}\n" + "\n".join(drc.describe(r, placed=placed) for r in runs)
    print(f"DRC {top}: {msg}; " + ", ".join(f"{r.checker} {r.seconds:.1f} s" for r in runs))


@pytest.mark.parametrize("cell", LOGIC)
def test_lone_cell_is_not_clean_without_taps(tmp_path, cell):
    """Sanity of the contexts: alone, a logic cell lacks its taps (Magic LU) and its
    nwell ends on the cell side (hvdifftap.17): the checkers must see that."""
    gds = common.cell_gds(cell)
    m = drc.run_magic(gds, tmp_path, [cell])[cell]
    y = drc.run_yarcs(gds, tmp_path, cell)
    assert m.count > 0 and y.count > 0, (drc.describe(m), drc.describe(y))
    assert any("LU." in i.category for i in m.items), drc.describe(m)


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
