"""DRC sign-off of the cells in context: the C2 between two taps in one row, and an
abutment array (rows flipped about shared rails, C2 beside C2 and beside taps, taps
at the row ends).  Magic drc(full), the kit deck (feol, beol, offgrid) and
rules/yarcs_hv.drc must each count zero errors."""
import klayout.db as db
import pytest

from flow import arrays, common, drc


@pytest.fixture(scope="module")
def contexts(tmp_path_factory):
    for cell in (arrays.TAP, arrays.C2):
        common.cell_gds(cell)             # clear error if the cells were not built
    work = tmp_path_factory.mktemp("ctx")
    return work, {k: arrays.build(k, work) for k in ("row", "array")}


def _instances(gds):
    """(cell, x, y of its placed boundary, flips x, flips y) per instance."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    bnd = ly.layer(*arrays.BOUNDARY)
    out = []
    for inst in top.each_inst():
        t = inst.trans
        b = inst.cell.bbox_per_layer(bnd).transformed(t)
        fx = t.trans(db.Vector(1, 0)).x < 0
        fy = t.trans(db.Vector(0, 1)).y < 0
        out.append((inst.cell.name, round(b.left * ly.dbu, 3), round(b.bottom * ly.dbu, 3), fx, fy))
    return out


def test_array_is_placed_as_a_placer_would(contexts):
    _, g = contexts
    spec = common.load_spec()
    h, site = spec["row"]["height_um"], spec["row"]["site"]["width_um"]
    inst = _instances(g["array"])
    rows = {}
    for name, x, y, fx, fy in inst:
        assert abs(y / h - round(y / h)) < 1e-9, f"{name} at y={y}: off the {h} um row pitch"
        rows.setdefault(round(y / h), []).append((x, name, fx, fy))
    ys = sorted(rows)
    assert len(ys) >= 2, "the array needs at least two rows"
    assert ys == list(range(len(ys))), f"rows must abut on the {h} um pitch: {ys}"
    # odd rows are flipped about x (FS / S): each shares its VPWR or VGND rail with a neighbour
    for r in ys:
        assert all(fy == (r % 2 == 1) for *_, fy in rows[r]), f"row {r}: flip about x wrong"
    assert any(fx for r in ys for _, _, fx, _ in rows[r]), "no cell mirrored about y (FN / S)"
    for y in ys:
        row = [n for _, n, *_ in sorted(rows[y])]
        assert row[0] == arrays.TAP and row[-1] == arrays.TAP, f"row {y}: {row}"
        xs = sorted(x for x, *_ in rows[y])
        assert all(abs(x / site - round(x / site)) < 1e-6 for x in xs)
    pairs = {(a[1], b[1]) for y in ys for a, b in zip(sorted(rows[y]), sorted(rows[y])[1:])}
    assert (arrays.C2, arrays.C2) in pairs and (arrays.TAP, arrays.C2) in pairs \
        and (arrays.C2, arrays.TAP) in pairs, pairs


@pytest.mark.parametrize("kind", ["row", "array"])
def test_context_drc_clean(contexts, kind):
    work, g = contexts
    top = f"ctx_{kind}"
    runs = drc.run_all(g[kind], work / top, top)
    ok, msg = drc.gate(runs)
    assert ok, f"DRC {top}: {msg}\n" + "\n".join(drc.describe(r) for r in runs)


def test_lone_c2_is_not_clean_without_taps(tmp_path):
    """Sanity of the contexts: alone, the C2 lacks its taps (Magic nwell.4 / LU) and its
    nwell ends on the cell side (hvdifftap.17): the checkers must see that."""
    gds = common.cell_gds(arrays.C2)
    m = drc.run_magic(gds, tmp_path, [arrays.C2])[arrays.C2]
    y = drc.run_yarcs(gds, tmp_path, arrays.C2)
    assert m.count > 0 and y.count > 0
