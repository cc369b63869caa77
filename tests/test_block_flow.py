"""The routed block (make block): a clean route, full rows with taps at the row ends
within the tap distance, power pins on every cell, parasitics per corner in the
right order, DRC (Magic drc(full), kit deck, yarcs deck) and LVS (Magic + netgen)
clean; and damaged copies (a gap, no taps, a metal sliver, an open, a wrong
connection, a wrong W) that each must fail."""
import re
from pathlib import Path

import klayout.db as db
import pytest

from block import blocks, signoff, v2spice
from flow import common
from products import fresh          # tests/products.py: make's products, newer than their inputs

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build/block"
TOP = signoff.TOP
CELLS = common.library()
TAP = common.the_tap(CELLS)
FILLS = [n for n, c in CELLS.items() if c.kind == "fill"]


def product(name):
    """build/block/<name>, a product of `make block` newer than its inputs."""
    return fresh([OUT / name], "build/block/.done", "block")[0]


def tcl_set(path, name):
    m = re.search(rf"^set\s+{name}\s+(\S+)", Path(path).read_text(), re.M)
    assert m, f"{path}: no `set {name}`"
    return m.group(1)


def lef_sizes():
    text = (ROOT / "lib/lef/yarcs.lef").read_text()
    return {m: round(float(w) * 1000) for m, w in
            re.findall(r"MACRO (\S+)\s.*?SIZE (\S+) BY \S+ ;", text, re.S)}


def def_components():
    text = product("block.def").read_text()
    comps = re.findall(r"^\s+- (\S+) (\S+) \+ (?:SOURCE \S+ \+ )?(?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+) ;",
                       text, re.M)
    rows = re.findall(r"^ROW \S+ \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0", text, re.M)
    return [(n, c, int(x), int(y), o) for n, c, x, y, o in comps], \
           [(int(x), int(y), int(n) * int(s)) for x, y, n, s in rows]


# --- the routed result ----------------------------------------------------------
def test_route_clean_and_rows_full():
    log = product("pnr.log").read_text()
    assert "yarcs: detailed_route violations 0" in log
    assert "yarcs: empty row length 0.0 um" in log


def test_rows_continuous_with_taps_at_ends():
    comps, rows = def_components()
    size = lef_sizes()
    dist = float(tcl_set(ROOT / "block/floorplan.tcl", "fp_tap_distance"))
    assert len(rows) == blocks.get("block").floorplan["rows"]
    for x0, y0, w in rows:
        cells = sorted((x, size[c], c) for n, c, x, y, o in comps if y == y0)
        # abutting from row start to row end: no gap, no overlap
        edge = x0
        for x, cw, c in cells:
            assert x == edge, f"row y={y0 / 1000}: gap or overlap at x={x / 1000} ({c})"
            edge = x + cw
        assert edge == x0 + w, f"row y={y0 / 1000} not filled to its end"
        taps = [x for x, cw, c in cells if c == TAP]
        assert taps and taps[0] == x0 and taps[-1] + size[TAP] == x0 + w, \
            f"row y={y0 / 1000}: no tap at a row end"
        # tapcell -distance D lays a checkerboard: in one row taps at most 2 D apart (the
        # next row's offset by D), so every point of a row lies within D of a tap of its
        # own row (D = 14 um inside latch-up's 15 um, LU.2 / LU.3; Magic checks the merged GDS)
        for a, b in zip(taps, taps[1:]):
            assert (b - a) / 1000 <= 2 * dist, f"row y={y0 / 1000}: taps {a / 1000} and {b / 1000} too far apart"


def test_netlist_has_the_join_tree_and_power():
    """The routed netlist is block/block.v (every instance, every connection) with power;
    it holds every logic cell of the cell list, and the tree: C(C(i0,i1), C(i2,i3)) passed
    on through a C2 whose B a tie-high holds high, then a buffer to y, and through a C2
    whose B an inverter of a tie-low holds high, then inverters and buffers to y1."""
    _, ports, insts = v2spice.parse_verilog(product("block.pwr.v").read_text())
    assert ports == ["i0", "i1", "i2", "i3", "y", "y1", "y2", "y3", "VGND", "VPWR"]
    _, _, hand = v2spice.parse_verilog((ROOT / "block/block.v").read_text())
    routed = {i: (cell, conns) for cell, i, conns in insts}
    for cell, inst, conns in hand:
        assert inst in routed and routed[inst][0] == cell, f"{inst} ({cell}) not in the routed netlist"
        got = {p: n for p, n in routed[inst][1].items() if p in conns}
        assert got == conns, f"{inst}: routed {got} vs block.v {conns}"
    used = {cell for cell, _, _ in insts}
    missing = sorted(n for n, c in CELLS.items() if n not in used)
    assert not missing, f"cells of the list OpenROAD did not place: {missing}"
    def folded(cell):
        return any(d.nf > 1 for d in CELLS[cell].devices)

    c2 = {i: conns for cell, i, conns in insts if CELLS.get(cell) and CELLS[cell].statetable and not folded(cell)}
    joins = {(c["A"], c["B"]): c["Y"] for c in c2.values()}
    j01, j23 = joins[("i0", "i1")], joins[("i2", "i3")]
    jy = joins[(j01, j23)]
    ties = {c[p]: CELLS[cell].tie[p] for cell, i, c in insts if CELLS.get(cell) and CELLS[cell].tie
            for p in CELLS[cell].tie}
    inv = {c["A"]: c["Y"] for cell, i, c in insts if CELLS.get(cell) and CELLS[cell].function == {"Y": "!A"}}
    high = {n for n, v in ties.items() if v == 1} | {inv[n] for n, v in ties.items() if v == 0 and n in inv}
    through = [y for (a, b), y in joins.items() if a == jy and b in high]
    assert len(through) == 2, f"C2s passing {jy} on with B held high: {through}"
    bufs = [c for cell, i, c in insts if CELLS.get(cell) and CELLS[cell].function == {"Y": "A"}]
    assert any(c["A"] in through and c["Y"] == "y" for c in bufs), "no buffer drives y from a pass C2"
    # the folded C2s, per W group (spec.yaml folding): per folding a tree
    # C(C(i0,i1), C(i2,i3)) of folded cells, the three roots joined by a chain of folded
    # asymmetric C2s, its end buffered to y2 (the library's W) or y3 (x2)
    from study.folding import w_group
    fold = [(cell, c) for cell, i, c in insts if CELLS.get(cell) and CELLS[cell].statetable and folded(cell)]
    by_group = {}
    for cell, c in fold:
        by_group.setdefault(w_group(CELLS[cell])["infix"], []).append((cell, c))
    out_of = {"": "y2", "x2_": "y3"}
    assert set(by_group) == set(out_of), sorted(by_group)
    for g, members in by_group.items():
        left = {c["Y"] for _, c in members if (c["A"], c["B"]) == ("i0", "i1")}
        right = {c["Y"] for _, c in members if (c["A"], c["B"]) == ("i2", "i3")}
        roots = {c["Y"] for _, c in members if c["A"] in left and c["B"] in right}
        assert len(left) == len(right) == len(roots) == 3, (g, left, right, roots)
        chain = [c for cell, c in members if CELLS[cell].statetable["next_state"].replace(" ", "") == "A&(B|IQ)"]
        made = {c["Y"] for c in chain}
        read = {c[p] for c in chain for p in ("A", "B")}
        assert read - made - high == roots, f"{g}: the asymmetric chain reads {sorted(read - made)}, roots {sorted(roots)}"
        end = made - read
        assert len(end) == 1 and any(c["A"] in end and c["Y"] == out_of[g] for c in bufs), \
            f"{g}: chain end {end} not buffered to {out_of[g]}"
    for cell, inst, conns in insts:
        assert conns["VPWR"] == conns["VPB"] == "VPWR", inst
        assert conns["VGND"] == conns["VNB"] == "VGND", inst


def _spef_caps(path):
    """{net: total cap} from a SPEF (names through the name map)."""
    text = Path(path).read_text()
    names = dict(re.findall(r"^\*(\d+) (\S+)$", text, re.M))
    return {names.get(n.lstrip("*"), n): float(c)
            for n, c in re.findall(r"^\*D_NET (\S+) (\S+)", text, re.M)}


def test_parasitics_per_corner_in_rc_order():
    """The max-RC corner carries more wire cap than the nominal one on every net:
    a swapped corner/RC-rules pair shows here as the opposite order."""
    tt = _spef_caps(product("block.tt_025C_3v30.spef"))
    ss = _spef_caps(product("block.ss_100C_3v00.spef"))
    assert set(tt) == set(ss) and {"i0", "i1", "i2", "i3", "y"} <= set(tt)
    for net in tt:
        assert ss[net] >= tt[net], f"{net}: max-corner cap {ss[net]} < nominal {tt[net]}"
    assert sum(ss.values()) > 1.02 * sum(tt.values())


def test_timing_reported_at_both_corners():
    rpt = product("sta.rpt").read_text()
    for corner in ("tt_025C_3v30", "ss_100C_3v00"):
        assert f"Corner: {corner}" in rpt
    assert "VIOLATED" not in rpt


# --- DRC --------------------------------------------------------------------------
def test_block_drc_clean(tmp_path):
    ok, runs = signoff.do_drc(product("block.gds"), tmp_path)
    assert ok, "block: DRC FAIL:\n" + "\n".join(f"{r.checker}: {r.count} {r.by_category()}" for r in runs)
    assert [r.count for r in runs] == [0, 0, 0]


def _damaged_gds(path):
    """The block with (1) a fill cell removed: a gap in a row; (2) every tap replaced by
    a filler of its width: no well/substrate tie; (3) a met2 sliver 0.10 um wide (< 0.14)."""
    layout = db.Layout()
    layout.read(str(product("block.gds")))
    top = layout.cell(TOP)
    tap_sites = CELLS[TAP].sites
    same = [f for f in FILLS if CELLS[f].sites == tap_sites and layout.cell(f) is not None]
    assert same, f"no filler of the tap's width ({tap_sites} sites) in the block"
    fill_as_tap = layout.cell(same[0]).cell_index()
    removed = False
    for inst in list(top.each_inst()):
        name = inst.cell.name
        if name in FILLS and not removed:
            inst.delete()
            removed = True
        elif name == TAP:
            top.insert(db.CellInstArray(fill_as_tap, inst.trans))
            inst.delete()
    assert removed
    top.shapes(layout.layer(69, 20)).insert(db.Box(1000, 1000, 1100, 3000))
    layout.write(str(path))
    return path


def test_block_drc_damaged_caught(tmp_path):
    gds = _damaged_gds(tmp_path / "damaged.gds")
    ok, runs = signoff.do_drc(gds, tmp_path)
    assert not ok, "block: DRC passed with a gap, no taps and a met2 sliver"
    magic, kit, _ = runs
    cats = " ".join(magic.by_category())
    assert "nwell.8" in cats, cats        # the gap: HV nwell to nwell < 2.0 um
    assert "LU." in cats, cats            # no tap within the latch-up distance
    assert "m2.1" in " ".join(kit.by_category()), kit.by_category()


# --- LVS --------------------------------------------------------------------------
def test_block_lvs_clean(tmp_path):
    ok, why = signoff.do_lvs(product("block.gds"), product("block.pwr.v"), tmp_path)
    assert ok, f"block: LVS FAIL: {why}"


def test_block_lvs_open_caught(tmp_path):
    """One li1-met1 via of the route removed: an open."""
    layout = db.Layout()
    layout.read(str(product("block.gds")))
    top = layout.cell(TOP)
    via = next(i for i in top.each_inst() if i.cell.name.startswith("VIA_L1M1"))
    via.delete()
    layout.write(str(tmp_path / "open.gds"))
    ok, why = signoff.do_lvs(tmp_path / "open.gds", product("block.pwr.v"), tmp_path, def_path=product("block.def"))
    assert not ok, f"block: LVS passed with a via removed: {why}"
    assert "is split in the layout (an open)" in why, f"block: LVS with a via removed names no open: {why}"


def test_block_lvs_short_caught(tmp_path):
    """A met3 bar from block pin i0 to block pin i1: a short between two inputs."""
    layout = db.Layout()
    layout.read(str(product("block.gds")))
    top = layout.cell(TOP)
    pins = {}
    for s in top.shapes(layout.layer(70, 5)).each():
        if s.is_text():
            pins[s.text.string] = db.Point(s.text.x, s.text.y)
    a, b = pins["i0"], pins["i1"]
    bar = db.Box(min(a.x, b.x) - 150, min(a.y, b.y) - 150, max(a.x, b.x) + 150, max(a.y, b.y) + 150)
    top.shapes(layout.layer(70, 20)).insert(bar)
    layout.write(str(tmp_path / "short.gds"))
    ok, why = signoff.do_lvs(tmp_path / "short.gds", product("block.pwr.v"), tmp_path, def_path=product("block.def"))
    assert not ok, f"block: LVS passed with i0 and i1 shorted: {why}"


def test_block_lvs_wrong_connection_caught(tmp_path):
    """The schematic with the first C2's B on i0 instead of i1 (the layout unchanged)."""
    text = product("block.pwr.v").read_text()
    bad = text.replace(".B(i1)", ".B(i0)")
    assert bad != text
    ok, why = signoff.do_lvs(product("block.gds"), None, tmp_path,
                             schematic_text=v2spice.to_spice(bad))
    assert not ok, f"block: LVS passed with a C2's B on i0: {why}"


@pytest.mark.parametrize("step,caught", [
    (+0.4, False), (-0.4, False),           # inside the tolerance (flow/netgen_setup.tcl)
    (+1.0, True), (-1.0, True),             # one grid step, each side
])
def test_block_lvs_wrong_width_caught(tmp_path, step, caught):
    """One device W changed in the schematic: a property error from one grid step on
    (the kit's own 1 % tolerance would pass 0.845; flow/netgen_setup.tcl tightens it to
    half a grid step over the library's widest device, so `step` is in units of that
    tolerance below one grid step)."""
    from flow import lvs
    from rules.sky130_hv import GRID
    tol = min(lvs.property_tolerance(c.cdl, n) for n, c in signoff.device_cells().items())
    w = 0.84
    w_new = f"{w + step * GRID:.4f}" if caught else f"{w * (1 + step * tol):.6f}"
    c2 = CELLS["yarcs_c2sym_f0"].cdl
    cdl = c2.read_text()
    assert " w=0.84 " in cdl
    (tmp_path / "c2.cdl").write_text(cdl.replace(" w=0.84 ", f" w={w_new} ", 1))
    sch = v2spice.to_spice(product("block.pwr.v").read_text())
    assert str(c2) in sch
    sch = sch.replace(str(c2), str(tmp_path / "c2.cdl"))
    ok, why = signoff.do_lvs(product("block.gds"), None, tmp_path, schematic_text=sch)
    if caught:
        assert not ok and "property" in why, (w_new, why)
    else:
        assert ok, (w_new, why)


def test_lvs_verdict_parsing():
    good = "Cell pin lists are equivalent.\nFinal result: Circuits match uniquely.\n"
    assert signoff.lvs_verdict(good)[0]
    assert not signoff.lvs_verdict("Final result: Netlists do not match.\n")[0]
    assert not signoff.lvs_verdict(good + "Property errors were found.\n")[0]
    assert not signoff.lvs_verdict("Final result: Circuits match uniquely.\n")[0]   # pins differ
    assert not signoff.lvs_verdict("")[0]
