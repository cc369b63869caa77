"""Diffusion splitting and the row it needs (generators/template.py split_row, fits;
generators/logic.py cell_row, finger_band).

  - the row arithmetic, hand-counted from the rule table: the gap with two gate-contact
    levels (licon.14 + 2 licon.1 + licon.2 + licon.9 + psd.5a = 0.935 um) and with one (the
    well floor hvdifftap.18 + hvdifftap.17 = 0.76 um), W_N + W_P <= 2.27 and <= 2.445 um;
  - the F4S stacks of the x2 group (two strips of 0.42 um, hvdifftap.15a apart: 1.14 um
    each) fit with one level and not with two; a p stack one grid step past the largest
    that fits beside that n stack fails, naming its rule;
  - every logic cell's GDS keeps the library row's nwell, hvntm and implant levels at its
    sides (so it abuts as every cell does); a split cell its own between, SIDE_STEP in;
  - a broken entry (`split` not dividing the fingers, naming no device) fails naming the
    file and the entry.
"""
import json
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from cells import library
from generators import logic as L
from generators import template as T
from rules.sky130_hv import LAYERS, v
from products import fresh

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
CELLS = library.load()
LOGIC = [n for n, c in CELLS.items() if c.kind == "logic"]
SPLIT = [n for n in LOGIC if any(d.strips > 1 for d in CELLS[n].devices)]
W = library.row_w()
BASE = T.LogicRow(W["n"], W["p"])


def test_gap_and_capacity_hand_counted():
    two = round(v("licon.14") + 2 * v("licon.1") + v("licon.2") + v("licon.9") + v("psd.5a"), 3)
    one = round(v("hvdifftap.18") + v("hvdifftap.17"), 3)
    assert (two, one) == (0.935, 0.76)
    assert round(BASE.pdiff_bot - BASE.ndiff_top, 3) == two
    r = T.LogicRow(0.42, 0.42, 1)
    assert round(r.pdiff_bot - r.ndiff_top, 3) == one
    span = round(T.ROW_H - v("hvdifftap.17") - BASE.ndiff_bot, 3)      # 3.74 - 0.535
    assert T.LogicRow.max_total_w(2) == round(span - two, 3) == 2.27
    assert T.LogicRow.max_total_w(1) == round(span - one, 3) == 2.445


def test_f4s_stacks_fit_one_level_only():
    st = T.strip_stack(0.42, 2)
    assert st == 1.14
    with pytest.raises(ValueError, match="hvdifftap.17"):
        T.LogicRow(st, st, 2)
    row, why = T.fits(st, st, BASE)
    assert why is None and row.levels == 1 and row.base is BASE


@pytest.mark.parametrize("wp,ok", [(1.305, True), (1.31, False)])
def test_split_row_p_stack_edge(wp, ok):
    """Beside an n stack of 1.14 um: 3.74 - (0.535 + 1.14 + 0.76) = 1.305 um of p fits."""
    row, why = T.fits(1.14, wp, BASE)
    assert (row is not None) == ok, why
    if not ok:
        assert "hvdifftap.17" in why


def test_library_stacks_keep_the_library_row():
    assert T.split_row(BASE, BASE.wn, BASE.wp) is BASE
    assert T.split_row(BASE, 0.42, 0.70) is BASE


def test_split_row_levels():
    """One level, the library's implant edge kept, the nwell as near the library's as
    hvdifftap.18 allows, the p stack at the top (the gap's met1 tracks clear for pins)."""
    r = T.split_row(BASE, 1.14, 1.14)
    assert r.imp_y == BASE.imp_y
    assert r.nwell_bot == round(r.ndiff_top + v("hvdifftap.18"), 3) > BASE.nwell_bot
    assert r.pdiff_top == round(T.ROW_H - v("hvdifftap.17"), 3)
    assert round(r.pdiff_bot - r.nwell_bot, 3) >= v("hvdifftap.17")
    assert round(r.pdiff_bot - r.hvntm_top, 3) >= v("hvntm.5")
    assert r.diff_side == round(T.SIDE_STEP + v("hvdifftap.18"), 3)
    assert r.side_levels() == {"nwell": (BASE.nwell_bot, r.nwell_bot), "hvntm": (BASE.hvntm_top, r.hvntm_top)}


def test_finger_band_strips():
    r = T.split_row(BASE, 1.14, 1.14)
    n = L.finger_band(r, "n", 420, 2)
    p = L.finger_band(r, "p", 420, 2)
    assert n == [(1255, 1675), (535, 955)]
    assert p == [(2600, 3020), (3320, 3740)]
    assert n[0][0] - n[1][1] == p[1][0] - p[0][1] == L.nm(v("hvdifftap.15a"))


# ------------------------------------------------------------------ the built cells
def _region(ly, top, key):
    return db.Region(top.begin_shapes_rec(ly.layer(*LAYERS[key]))).merged()


def edge_levels(name):
    """{layer: (levels at the left side, at the right side, between)}: the y extents of
    nwell, hvntm, nsdm and psdm on a vertical line 5 nm inside each side and at mid-width."""
    path = fresh([GDS / f"{name}.gds"], "build/gds/.done", "cells")[0]
    ly = db.Layout()
    ly.read(str(path))
    top = ly.cell(name)
    w = round(json.loads((GDS / f"{name}.gen.json").read_text())["width_um"] * 1000)
    out = {}
    for key in ("nwell", "hvntm", "nsdm", "psdm"):
        reg = _region(ly, top, key)
        cuts = []
        for x in (5, w - 5, w // 2):
            line = reg & db.Region(db.Box(x - 1, -10000, x + 1, 10000))
            cuts.append(tuple(sorted((b.bottom, b.top) for b in (p.bbox() for p in line.merged().each()))))
        out[key] = tuple(cuts)
    return out


def _nm(x):
    return round(x * 1000)


@pytest.mark.parametrize("cell", LOGIC)
def test_sides_keep_the_library_levels(cell):
    """Left and right sides: nwell from the library's edge to the row top, hvntm to the
    library's top, the implant edge at the library's."""
    got = edge_levels(cell)
    H = _nm(T.ROW_H)
    want = {"nwell": ((_nm(BASE.nwell_bot), H),), "hvntm": ((_nm(BASE.hvntm_bot), _nm(BASE.hvntm_top)),),
            "nsdm": ((0, _nm(BASE.imp_y)),), "psdm": ((_nm(BASE.imp_y), H),)}
    for key, w in want.items():
        assert got[key][0] == w and got[key][1] == w, (cell, key, got[key])


@pytest.mark.parametrize("cell", SPLIT)
def test_split_cells_draw_their_own_levels_between(cell):
    rec = json.loads((GDS / f"{cell}.gen.json").read_text())["row"]
    got = edge_levels(cell)
    assert rec["gate_contact_levels"] == 1 and rec["at_sides_um"]["nwell"] == BASE.nwell_bot
    assert got["nwell"][2] == ((_nm(rec["nwell_um"]), _nm(T.ROW_H)),)
    assert got["hvntm"][2] == ((_nm(BASE.hvntm_bot), _nm(rec["hvntm_top_um"])),)


def test_split_cells_are_in_the_list():
    assert len(SPLIT) >= 4


# ------------------------------------------------------------------ bad entries
def _topo_with(tmp_path, name, **entry):
    topo = yaml.safe_load((ROOT / "cells" / "topologies.yaml").read_text())
    topo["cells"][name].update(entry)
    path = tmp_path / "topologies.yaml"
    path.write_text(yaml.safe_dump(topo, sort_keys=False))
    return path


@pytest.mark.parametrize("split,match", [({"MN0": 3}, "dividing its 4 fingers"), ({"MN0": 1}, "whole number >= 2"),
                                          ({"MXX": 2}, "names devices"), ([2], "must map device names")])
def test_broken_split_entry_names_the_file_and_entry(tmp_path, split, match):
    name = SPLIT[0]
    with pytest.raises(library.LibraryError, match=rf"topologies.yaml: {name}: .*{match}"):
        library.load(_topo_with(tmp_path, name, split=split))


def test_split_that_does_not_fit_names_the_rule(tmp_path):
    """A device split in four strips of 0.42 um (2.16 um) fits no row: the generator
    refuses it naming the cell and the rule, before any drawing."""
    from generators import build_cells
    name = SPLIT[0]
    c = CELLS[name]
    path = _topo_with(tmp_path, name, fingers={d.name: 4 for d in c.devices if d.name not in c.keeper},
                      split={d.name: 4 for d in c.devices if d.name not in c.keeper})
    with pytest.raises(build_cells.BuildError, match=rf"{name}: .*hvdifftap.17"):
        build_cells.build([name], out=tmp_path / "gds", topo=path)
    assert not (tmp_path / "gds" / f"{name}.gds").exists()
