"""Each storage net's drain area at its lower bound (generators/logic.py drain_bound).

  - the bound itself on hand-counted cases (tests/cases/generators/drain_bounds.yaml): an
    inverter F0 and F2, the symmetric C2's YB in F0 and F2 (equal), the asymmetric C2's Y
    in F2N, the weak-feedback C2's YB where the keeper's narrower finger shares it;
  - every logic cell's GDS, measured by geometry apart from the generator (source/drain
    diffusion not under poly, per net, hardness/drain_geometry.py): each storage net's area
    per diffusion type at most its bound plus one grid step across the widest finger on it,
    and equal to what the generator records it drew (build/gds/<cell>.gen.json).  A net that
    misses it must be a listed row of GAPS.md ("drain bound: <cell> <net> <n|p>", its
    measured figure), and a listed row whose net now meets it must go; an area under its
    bound fails, listed or not (the bound would be none);
  - planted: a copy of the generator drawing with the width-first orders (its placement
    goal skipped) fails, naming cell, net, type, area and bound; copies of the bound one
    region short and with the greatest pairing for the least fail the hand-counted cases;
    figures just past the limit fail on one net and type while the rest pass, and just
    inside pass; a gen.json without its bound, a missing GDS, and a broken spec.yaml
    placement or `storage` entry are named errors."""
import copy
import json
import re
from pathlib import Path

import pytest
import yaml

from cells import library
from char.common import CharError
from generators import build_cells
from generators import logic as L
from generators import template as T
from generators.cells import draw_row_frame
from generators.draw import new_layout
from hardness import drain_geometry
from rules.sky130_hv import GRID
from tests import gaps_rows, planted as planting
from tests.products import fresh

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
CASES = yaml.safe_load((ROOT / "tests" / "cases" / "generators" / "drain_bounds.yaml").read_text())["cases"]
CELLS = library.load()
LOGIC = [n for n, c in CELLS.items() if c.kind == "logic"]
TYPES = {"n": "nfet", "p": "pfet"}
MISS_ROW = re.compile(r"drain bound: (\S+) (\S+) ([np])")


def bound(G, cell, net, typ):
    """G's drain_bound in um2 (G: the generator or a planted copy)."""
    return round(G.drain_bound(cell, G.Nets(cell), net, TYPES[typ]) / 1e6, 6)


def widest(cell, net, typ):
    """The widest finger (um) with a terminal on `net` of diffusion type `typ`."""
    return max((d.wf for d in cell.devices if d.type == TYPES[typ] and net in (d.d, d.s)), default=0.0)


def misses(cell, rec, measured):
    """Failures of one cell: [(net, type, message)] where the measured area exceeds the
    bound plus one grid step across the widest finger, or differs from the generator's
    record of what it drew.  rec: the gen.json record; measured: cdl_areas' nets."""
    out = []
    for key in ("storage_nets", "drain_bound_um2", "drain_um2"):
        if key not in rec:
            raise CharError(f"{cell.name}: gen.json has no {key}; run `make cells`")
    for net in rec["storage_nets"]:
        for t in ("n", "p"):
            area = measured.get(net, {}).get(t, 0.0)
            b = rec["drain_bound_um2"][net][t]
            w = widest(cell, net, t)
            if area < b - 1e-9:
                out.append((net, t, f"{cell.name} net {net} {t}-diffusion: {area:.4f} um2 drawn, below its bound "
                                    f"{b:.4f} um2: the bound is no bound (generators/logic.py drain_bound)"))
            if area > b + GRID * w + 1e-9:
                out.append((net, t, f"{cell.name} net {net} {t}-diffusion: {area:.4f} um2 drawn, bound {b:.4f} um2 "
                                    f"(+ {GRID} um across the widest finger, {w} um: {b + GRID * w:.4f})"))
            if abs(area - rec["drain_um2"][net][t]) > 1e-6:
                out.append((net, t, f"{cell.name} net {net} {t}-diffusion: {area:.4f} um2 by geometry, the generator "
                                    f"records {rec['drain_um2'][net][t]:.4f}"))
    return out


def gaps_misses(text=None):
    """{(cell, net, type): measured um2 as GAPS.md quotes it} of its drain-bound rows."""
    out = {}
    for item, measured in gaps_rows.rows(text):
        m = MISS_ROW.fullmatch(item)
        if m:
            got = re.match(r"([\d.]+) um2", measured)
            out[m.groups()] = float(got.group(1)) if got else None
    return out


def judged(name, rec, measured, listed):
    """The test's verdict on one cell: failures not listed in GAPS.md, listed rows whose
    figure is met or quoted wrong."""
    cell = CELLS[name]
    fails = []
    found = misses(cell, rec, measured)
    for net, t, msg in found:
        want = listed.get((name, net, t))
        if "the generator records" in msg or "below its bound" in msg or want is None:
            fails.append(msg)
        elif abs(want - measured[net][t]) > 5e-5:
            fails.append(f"{msg}: GAPS.md quotes {want} um2")
    for (c, net, t) in listed:
        if c == name and not any(f[:2] == (net, t) for f in found):
            fails.append(f"GAPS.md lists {c} {net} {t} as a drain-bound miss, but it meets its bound: the row must go")
    return fails


# ------------------------------------------------------------------ the bound on hand-counted cases
@pytest.mark.parametrize("case", CASES, ids=[f"{c['cell']}-{c['net']}-{c['type']}" for c in CASES])
def test_bound_hand_counted(case):
    assert bound(L, CELLS[case["cell"]], case["net"], case["type"]) == pytest.approx(case["um2"], abs=1e-6), case["count"]


def test_bound_cases_cover_the_named_kinds():
    """The cases hold an inverter F0 and F2, the symmetric C2's YB in F0 and F2 (equal) and
    the asymmetric C2's Y in F2N."""
    have = {(c["cell"], c["net"]) for c in CASES}
    assert {("yarcs_inv_x1", "Y"), ("yarcs_inv_x2", "Y"), ("yarcs_c2sym_f0", "YB"), ("yarcs_c2sym_f2", "YB"),
            ("yarcs_c2asym_f2n", "Y")} <= have
    f0 = {c["type"]: c["um2"] for c in CASES if (c["cell"], c["net"]) == ("yarcs_c2sym_f0", "YB")}
    f2 = {c["type"]: c["um2"] for c in CASES if (c["cell"], c["net"]) == ("yarcs_c2sym_f2", "YB")}
    assert f0 == f2


def reversed_devices(cell):
    c = copy.copy(cell)
    c.devices = list(reversed(cell.devices))
    return c


@pytest.mark.parametrize("name,net,typ", [("yarcs_c2wf_f2p", "YB", "p"), ("yarcs_c2wf_f0", "YB", "n"),
                                          ("yarcs_c2wf_f2", "YB", "n")])
def test_bound_is_the_least_in_either_device_order(name, net, typ):
    """Unequal fingers on one net, the devices listed in both orders: the same least
    pairing (the case file's figure), never the greatest."""
    want = next(c["um2"] for c in CASES if (c["cell"], c["net"], c["type"]) == (name, net, typ))
    cell = CELLS[name]
    assert bound(L, cell, net, typ) == pytest.approx(want, abs=1e-6)
    assert bound(L, reversed_devices(cell), net, typ) == pytest.approx(want, abs=1e-6)


def planted(tmp_path, old, new, why):
    """A copy of generators/logic.py with `old` replaced by `new`, imported as a module."""
    return planting.planted(tmp_path, old, new, why, "tests/test_drain_bound.py")


def failing_cases(G):
    return [f"{c['cell']} {c['net']} {c['type']}" for c in CASES
            if abs(bound(G, CELLS[c["cell"]], c["net"], c["type"]) - c["um2"]) > 1e-6]


def test_planted_bound_one_region_short_fails(tmp_path):
    """A copy whose bound stops one terminal early (the last terminal left gets no region:
    one region short): the hand-counted cases with an odd number of terminals fail, the
    inverter F0 first of them; those of pairs alone still pass."""
    G = planted(tmp_path, "        if not mask:\n            return 0\n",
                "        if not mask & (mask - 1):\n            return 0\n",
                "the last terminal left is given no region, so the bound is one region short")
    bad = failing_cases(G)
    assert "yarcs_inv_x1 Y n" in bad and "yarcs_c2wf_f2 YB n" in bad, bad
    assert "yarcs_c2sym_f2 YB n" not in bad, bad          # only pairs there: no region is alone


def test_planted_greatest_pairing_fails(tmp_path):
    """A copy that keeps the greatest pairing for the least: the weak-feedback F2P's YB p
    (0.406 for 0.3157) fails."""
    G = planted(tmp_path, "                best = min(best, shared_area(", "                best = max(best, shared_area(",
                "the greatest pairing taken for the least")
    assert "yarcs_c2wf_f2p YB p" in failing_cases(G)


# ------------------------------------------------------------------ the drawn cells against it
def gen_record(name):
    gds, rec = GDS / f"{name}.gds", GDS / f"{name}.gen.json"
    fresh([gds, rec], "build/gds/.done", "cells")
    return gds, json.loads(rec.read_text())


@pytest.mark.parametrize("name", LOGIC)
def test_storage_drain_within_its_bound(name):
    gds, rec = gen_record(name)
    measured = drain_geometry.cdl_areas(CELLS[name], gds)["nets"]
    fails = judged(name, rec, measured, gaps_misses())
    assert not fails, "\n".join(fails)


def test_storage_nets_and_bounds_recorded():
    """Every logic cell records its storage nets (spec.yaml placement.storage_nets it has,
    and its entry's) and a bound the generator's own function gives."""
    spec = T.SPEC["placement"]["storage_nets"]
    for name in LOGIC:
        rec = gen_record(name)[1]
        cell = CELLS[name]
        assert rec["storage_nets"] == L.storage_nets(cell, spec), name
        for net in rec["storage_nets"]:
            assert rec["drain_bound_um2"][net] == {t: bound(L, cell, net, t) for t in ("n", "p")}, (name, net)
    c2 = [n for n in LOGIC if CELLS[n].statetable]
    assert c2 and all(gen_record(n)[1]["storage_nets"] == ["Y", "YB"] for n in c2)


def test_gaps_rows_name_real_nets():
    """A GAPS.md drain-bound row names a logic cell, one of its storage nets and a type,
    and quotes its measured figure."""
    rows = gaps_misses()
    for (c, net, t), fig in rows.items():
        assert c in LOGIC and net in L.storage_nets(CELLS[c], T.SPEC["placement"]["storage_nets"]), (c, net)
        assert fig is not None, f"GAPS.md: drain bound {c} {net} {t} quotes no figure in um2"


def synthetic(name):
    """(rec, measured) of a cell with every storage net's area at its bound."""
    cell = CELLS[name]
    storage = L.storage_nets(cell, T.SPEC["placement"]["storage_nets"])
    bounds = {net: {t: bound(L, cell, net, t) for t in ("n", "p")} for net in storage}
    return {"storage_nets": storage, "drain_bound_um2": bounds, "drain_um2": copy.deepcopy(bounds)}, \
        copy.deepcopy(bounds)


@pytest.mark.parametrize("net,typ", [("Y", "n"), ("Y", "p"), ("YB", "n"), ("YB", "p")])
def test_one_net_just_past_the_limit_fails_alone(net, typ):
    """yarcs_c2sym_f2 with one net's one type at its bound plus one grid step across its
    widest finger passes; 1e-4 um2 past that, only that net and type fails."""
    rec, measured = synthetic("yarcs_c2sym_f2")
    step = GRID * widest(CELLS["yarcs_c2sym_f2"], net, typ)
    for extra, n_fail in ((step, 0), (step + 1e-4, 1)):
        m = copy.deepcopy(measured)
        m[net][typ] += extra
        r = copy.deepcopy(rec)
        r["drain_um2"][net][typ] += extra
        got = misses(CELLS["yarcs_c2sym_f2"], r, m)
        assert len(got) == n_fail and all(g[:2] == (net, typ) for g in got), got
        if n_fail:
            assert "yarcs_c2sym_f2" in got[0][2] and f"net {net} {typ}-diffusion" in got[0][2]


@pytest.mark.parametrize("net,typ", [("Y", "n"), ("YB", "p")])
def test_one_net_below_its_bound_fails_alone(net, typ):
    """A drawn area 1e-4 um2 under its bound (the bound then is none) fails, that net and
    type alone; exactly at the bound passes (test_one_net_just_past_the_limit_fails_alone)."""
    rec, measured = synthetic("yarcs_c2sym_f2")
    measured[net][typ] -= 1e-4
    rec["drain_um2"][net][typ] -= 1e-4
    got = misses(CELLS["yarcs_c2sym_f2"], rec, measured)
    assert [g[:2] for g in got] == [(net, typ)] and "below its bound" in got[0][2], got


def test_record_differing_from_geometry_fails():
    rec, measured = synthetic("yarcs_c2asym_f2n")
    rec["drain_um2"]["YB"]["p"] -= 0.01
    got = misses(CELLS["yarcs_c2asym_f2n"], rec, measured)
    assert [g[:2] for g in got] == [("YB", "p")] and "the generator records" in got[0][2]


def test_gaps_listing_judged():
    """A miss listed with its figure passes; unlisted, or quoted wrong, it fails; a listed
    row for a net at its bound fails."""
    rec, measured = synthetic("yarcs_c2wf_f2n")
    assert judged("yarcs_c2wf_f2n", rec, measured, {}) == []
    m = copy.deepcopy(measured)
    m["YB"]["n"] += 0.02
    r = copy.deepcopy(rec)
    r["drain_um2"]["YB"]["n"] += 0.02
    fig = m["YB"]["n"]
    assert judged("yarcs_c2wf_f2n", r, m, {("yarcs_c2wf_f2n", "YB", "n"): fig}) == []
    assert len(judged("yarcs_c2wf_f2n", r, m, {})) == 1
    assert len(judged("yarcs_c2wf_f2n", r, m, {("yarcs_c2wf_f2n", "YB", "n"): round(fig + 0.001, 4)})) == 1
    stale = judged("yarcs_c2wf_f2n", rec, measured, {("yarcs_c2wf_f2n", "YB", "n"): fig})
    assert len(stale) == 1 and "must go" in stale[0]


def test_gen_record_without_bound_named():
    rec, measured = synthetic("yarcs_inv_x1")
    del rec["drain_bound_um2"]
    with pytest.raises(CharError, match="yarcs_inv_x1: gen.json has no drain_bound_um2"):
        misses(CELLS["yarcs_inv_x1"], rec, measured)


def test_missing_gds_named(tmp_path):
    with pytest.raises(CharError, match="GDS missing"):
        drain_geometry.cdl_areas(CELLS["yarcs_inv_x1"], tmp_path / "yarcs_inv_x1.gds")


def draw_with(G, name, out):
    """Draw cell `name` with generator module G into out/<name>.gds: (gds, its record)."""
    ly = new_layout()
    res = G.generate(ly, CELLS[name], build_cells.library_row(), draw_row_frame)
    gds = out / f"{name}.gds"
    ly.write(str(gds))
    return gds, {"storage_nets": res.storage, "drain_bound_um2": res.drain_bound, "drain_um2": res.drain}


@pytest.mark.parametrize("name,net,typ", [("yarcs_c2asym_f2n", "Y", "n"), ("yarcs_c2wf_f2n", "YB", "p")])
def test_planted_width_first_orientation_fails(tmp_path, name, net, typ):
    """A copy of the generator that draws the width-first orders (its placement goal's
    search skipped): the cell's storage net comes out past its bound, and the failure
    names the cell, the net, the type, the area and the bound."""
    G = planted(tmp_path, "    ranked, visited2 = order_columns(cell, nets, cell.order, goal=goal, side=side)\n",
                "    ranked, visited2 = orders, 0\n", "the placement goal is skipped: width-first orders only")
    gds, rec = draw_with(G, name, tmp_path)
    measured = drain_geometry.cdl_areas(CELLS[name], gds)["nets"]
    got = [g for g in misses(CELLS[name], rec, measured) if g[:2] == (net, typ)]
    b = bound(L, CELLS[name], net, typ)
    assert got, f"{name} {net} {typ}: the width-first copy met its bound"
    msg = got[0][2]
    assert f"{name} net {net} {typ}-diffusion: {measured[net][typ]:.4f} um2 drawn, bound {b:.4f} um2" in msg, msg
    # the generator itself, drawn the same way, meets it
    gds, rec = draw_with(L, name, tmp_path)
    assert not [g for g in misses(CELLS[name], rec, drain_geometry.cdl_areas(CELLS[name], gds)["nets"])
                if g[:2] == (net, typ)]


# ------------------------------------------------------------------ the placement's data
@pytest.mark.parametrize("key,value,why", [
    ("width_slack_sites", 0, "width_slack_sites"), ("width_slack_sites", 1.5, "width_slack_sites"),
    ("minimise", ["storage_drain", "area"], "minimise"), ("minimise", [], "minimise"),
    ("minimise", ["width", "width"], "minimise"), ("storage_nets", "Y", "storage_nets")])
def test_broken_placement_spec_named(key, value, why):
    spec = copy.deepcopy(T.SPEC)
    spec["placement"][key] = value
    with pytest.raises(L.GenError, match=rf"spec.yaml: placement.{why}"):
        L.placement_spec(spec)


def test_missing_placement_spec_named():
    spec = {k: v for k, v in T.SPEC.items() if k != "placement"}
    with pytest.raises(L.GenError, match="spec.yaml: placement: missing"):
        L.placement_spec(spec)


def test_width_cap_just_inside_one_site():
    """The widest admissible order: rounded up to sites, narrower than bound + one site."""
    site = L.nm(T.SITE_W)
    assert L.width_cap(9950, 1) == 21 * site          # 21 sites = 10.08 < 10.43; 22 would not be
    assert L.width_cap(9600, 1) == 20 * site          # 21 sites = 10.08 is not < 9.60 + 0.48
    assert L.width_cap(9601, 1) == 21 * site
    assert L.width_cap(9950, 2) == 22 * site


def _topo_with(tmp_path, name, extra):
    topo = yaml.safe_load((ROOT / "cells" / "topologies.yaml").read_text())
    topo["cells"] = {name: {**topo["cells"][name], **extra}}
    for e in topo["cells"].values():
        e["cdl"] = str(ROOT / e["cdl"])
    p = tmp_path / "topologies.yaml"
    p.write_text(yaml.safe_dump(topo))
    return p


@pytest.mark.parametrize("storage,why", [(["N9"], "not signal nets"), (["VGND"], "not signal nets"),
                                         (["N1", "N1"], "twice"), ("N1", "a list")])
def test_broken_storage_entry_named(tmp_path, storage, why):
    p = _topo_with(tmp_path, "yarcs_c2sym_f0", {"storage": storage})
    with pytest.raises(library.LibraryError, match=rf"yarcs_c2sym_f0: storage .*{why}"):
        library.load(p)


def test_entry_storage_adds_a_net(tmp_path):
    """An entry's `storage` adds its net after the spec's: the bound is recorded for it."""
    p = _topo_with(tmp_path, "yarcs_c2sym_f0", {"storage": ["N1"]})
    cell = library.load(p)["yarcs_c2sym_f0"]
    assert L.storage_nets(cell, ["Y", "YB"]) == ["Y", "YB", "N1"]
    # N1: MNA1 and MNB1 share it uncontacted in one middle region poly.2 = 0.21 um long
    # (a series node at one place needs no contact): 0.21 x 0.84
    assert bound(L, cell, "N1", "n") == pytest.approx(0.1764, abs=1e-6)
