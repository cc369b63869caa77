"""The folded C-elements: each a folding of an unfolded C2 of the list (the same CDL devices,
total W and L), named by its folding, the keeper one finger; the report's folding section
(study/folding.py) traced figure by figure to the files it reads, recomputed here.  The
folding label's edges: planted entries one device off each kind fail to be the kind."""
import copy
import dataclasses
import json
from pathlib import Path

import pytest

from cells import library
from study import folding

ROOT = Path(__file__).resolve().parents[1]
CELLS = library.load()
GROUPS = folding.groups(CELLS)
FAMILIES = folding.families(CELLS)
SUFFIX = {"F0": "f0", "F2": "f2", "F2N": "f2n", "F2P": "f2p"}


def test_every_c2_has_its_three_foldings():
    """Each unfolded C2 has F2, F2N and F2P of its circuit, named <topology>_<folding>."""
    assert len(GROUPS) >= 4
    for f0, members in GROUPS:
        got = {f: n for f, n in members}
        assert set(got) >= {"F0", "F2", "F2N", "F2P"}, (f0, got)
        stem = f0[: -len("_f0")]
        for f, n in got.items():
            assert n == f"{stem}_{SUFFIX[f]}", (f, n)


@pytest.mark.parametrize("f0,members", GROUPS, ids=[g[0] for g in GROUPS])
def test_variants_keep_every_device_and_its_total_w(f0, members):
    """Read apart from the grouping: every variant's CDL holds its F0's devices (names,
    nets, total W, L); its fingers are W / N_F each; a keeper stays one finger."""
    base = {d.name: d for d in CELLS[f0].devices}
    for _, name in members:
        c = CELLS[name]
        ports, devs = library.read_cdl(c.cdl, name)
        bad = port_fault(name, ports, f0)
        assert not bad, bad
        assert {d.name: (d.type, d.d, d.g, d.s, d.b, d.w, d.l) for d in devs} == \
            {d.name: (d.type, d.d, d.g, d.s, d.b, d.w, d.l) for d in base.values()}, name
        for d in c.devices:
            assert d.wf * d.nf == pytest.approx(base[d.name].w, abs=1e-9), (name, d)
            if d.name in c.keeper:
                assert d.nf == 1, f"{name}: keeper {d.name} in {d.nf} fingers"


def port_fault(name, ports, f0):
    """None, or what is wrong with a variant's .SUBCKT ports: not the views' order (the
    entry's pins), or not its F0's ports in its F0's order; named by cell and ports."""
    bad = library.port_order_error(name, ports, CELLS[name].port_order)
    if bad:
        return f"{CELLS[name].cdl.name}: {bad}"
    bad = library.port_order_fault(ports, CELLS[f0].ports)
    if bad:
        return f"{name}: .SUBCKT ports {' '.join(ports)} differ from its F0 {f0}'s {' '.join(CELLS[f0].ports)}: {bad}"
    return None


def test_port_fault_names_the_cell_and_the_swap():
    """The edge of the check above: a variant's port list with two ports swapped (as a
    swapped .SUBCKT line would read) is named with the cell and the two ports; its own
    list passes."""
    f0, members = GROUPS[0]
    name = next(n for f, n in members if f != "F0")
    ports = list(CELLS[name].ports)
    assert port_fault(name, ports, f0) is None
    i, j = ports.index("A"), ports.index("B")
    ports[i], ports[j] = ports[j], ports[i]
    bad = port_fault(name, ports, f0)
    assert bad and f"{name}: .SUBCKT port order" in bad and "A and B swapped" in bad, bad


def _with_fingers(cell, fingers):
    devs = [dataclasses.replace(d, nf=fingers.get(d.name, 1)) for d in cell.devices]
    return dataclasses.replace(cell, devices=devs)


def test_folding_label_edges():
    """F2N is every n device in two fingers and no p device: one p device folded too, or
    one n device left unfolded, is no F2N; likewise F2P and F2; a keeper never counts."""
    c = CELLS["yarcs_c2wf_f0"]
    n = [d.name for d in c.devices if d.type == "nfet" and d.name not in c.keeper]
    p = [d.name for d in c.devices if d.type == "pfet" and d.name not in c.keeper]
    two = lambda names: {x: 2 for x in names}  # noqa: E731
    assert _with_fingers(c, {}).folding == "F0"
    assert _with_fingers(c, two(n)).folding == "F2N"
    assert _with_fingers(c, two(p)).folding == "F2P"
    assert _with_fingers(c, two(n + p)).folding == "F2"
    assert _with_fingers(c, two(n + p[:1])).folding is None
    assert _with_fingers(c, two(n[1:])).folding is None
    assert _with_fingers(c, two(p + n[:1])).folding is None
    assert _with_fingers(c, {**two(n + p), p[0]: 4}).folding is None
    assert _with_fingers(c, {x: 4 for x in n + p}).folding == "F4"


def _json(path):
    return json.loads(Path(path).read_text())


def test_report_figures_trace_to_their_files():
    """Every figure of the folding table recomputed from the files it names."""
    from hardness import qcrit
    from char.common import load_spec
    spec = load_spec()
    h = qcrit.settings(spec)
    cmp = _json(folding.C2_COMPARE)
    data = folding.table(spec, CELLS)
    assert set(data) == {f0 for f0, _ in GROUPS}
    for f0, d in data.items():
        g0 = _json(folding.GDS_DIR / f"{f0}.gen.json")
        for v in d["variants"]:
            name = v["cell"]
            g = _json(folding.GDS_DIR / f"{name}.gen.json")
            assert v["width_um"] == g["width_um"] and v["lower_bound_um"] == g["lower_bound_um"]
            assert v["ratio"] == pytest.approx(g["width_um"] / g0["width_um"], abs=1e-4)
            assert v["area_um2"] == pytest.approx(g["width_um"] * spec["row"]["height_um"], abs=1e-4)
            c = cmp["cells"][name]
            for k in d["corners"]:
                arcs = c["corners"][k]["arcs"]
                four = [arcs[f"{e} {p} last"]["delay_ns"] for e in ("rise", "fall") for p in ("A", "B")
                        if f"{e} {p} last" in arcs]
                assert v["worst_delay_ns"][k] == max(four)
                assert v["energy_cycle_pj"][k] == c["corners"][k]["energy_cycle_pj"]
                e = _json(qcrit.out_path(name, k))
                for st in e["states"]:
                    res = [x["pulses"][h["main_pulse"]] for x in e["vectors"] if x["state"] == st]
                    got = v["qcrit_fc"][k][st]
                    figs = [r["qcrit_fc"] for r in res if r["qcrit_fc"] is not None]
                    if any(r["result"] == "below" for r in res):
                        assert got["result"] == "below", (name, k, st)
                    elif figs:
                        assert got["qcrit_fc"] == min(figs), (name, k, st)
                    else:
                        assert got["qcrit_fc"] is None, (name, k, st)
            da = _json(folding.DRAIN_DIR / f"{name}.json")
            for n in folding.NODES:
                assert v["drain_um2"][n] == {t: da["nets"][n][t]["geometry"] for t in ("n", "p")}


def test_worst_edge_takes_the_largest_of_the_four():
    arcs = {"rise A last": {"delay_ns": 0.3}, "rise B last": {"delay_ns": 0.4},
            "fall A last": {"delay_ns": 0.2}, "fall B last": {"delay_ns": 0.1},
            "fall A- (B=1)": {"delay_ns": 9.0}}
    assert folding.worst_edge(arcs) == 0.4
    arcs["fall B last"]["delay_ns"] = 0.41
    assert folding.worst_edge(arcs) == 0.41
    assert folding.worst_edge({}) is None


def test_report_section_names_every_variant_and_the_paper():
    text = "\n".join(folding.report_lines())
    for _, members in FAMILIES:
        for g, f, n in members:
            assert f"| {n} | {g.rstrip('_') or 'library'} | {f} |" in text
    assert "Table I" in text and folding.PAPER in text and "~1.5x" in text
    assert "stays one finger" in text


# ------------------------------------------------------------------ storage-node drain and its bound
def test_drain_figures_trace_to_their_files():
    """The section's bound, sensitive drain per state and before figures, recomputed from
    gen.json, the drain-area and engine records, and study/folding_before.yaml."""
    import yaml
    from hardness import qcrit
    from char.common import load_spec
    spec = load_spec()
    before = yaml.safe_load(folding.BEFORE.read_text())
    data = folding.table(spec, CELLS)
    for f0, d in data.items():
        for v in d["variants"]:
            name = v["cell"]
            g = _json(folding.GDS_DIR / f"{name}.gen.json")
            assert v["drain_bound_um2"] == {n: g["drain_bound_um2"][n] for n in folding.NODES}
            assert v["before"] == before.get(name)
            da = _json(folding.DRAIN_DIR / f"{name}.json")
            e = _json(qcrit.out_path(name, d["corners"][0]))
            want = {}
            for st in e["states"]:
                struck = {(x["node"], x["type"]) for x in e["vectors"] if x["state"] == st}
                want[st] = round(sum(da["nets"][n][t]["magic"] for n, t in struck if n in da["nets"]), 4)
            assert v["sensitive_um2"] == pytest.approx(want, abs=1e-4), name


def test_before_record_covers_every_variant():
    """study/folding_before.yaml holds every C2 variant of the list, in record()'s form."""
    import yaml
    before = yaml.safe_load(folding.BEFORE.read_text())
    names = {n for _, members in GROUPS for _, n in members}
    assert set(before) == names
    keys = {"width_um", "sites", "drain_um2", "sensitive_um2", "qcrit_min_fc", "worst_delay_ns", "energy_cycle_pj"}
    assert all(set(r) == keys for r in before.values())
    now = folding.record()
    every = {n for _, members in FAMILIES for _, _, n in members}
    assert set(now) == every and all(set(r) == keys for r in now.values())


@pytest.mark.parametrize("cell,net,typ,want", [
    ("yarcs_c2sym_f0", "YB", "n", 0.2352),     # 0.28 x (0.84 + 0.84) / 2
    ("yarcs_c2sym_f0", "Y", "p", 0.196),       # 0.28 x 1.40 / 2
    ("yarcs_c2wf_f0", "YB", "n", 0.1764)])     # 0.28 x (0.84 + 0.42) / 2
def test_pairing_floor_hand_counted(cell, net, typ, want):
    assert folding.pairing_floor(CELLS[cell], net, typ) == pytest.approx(want, abs=1e-6)


def _variants(**bounds):
    """A planted group: F0 and F2 records with these drain bounds {folding: {net: {n, p}}}."""
    return {"yarcs_c2sym_f0": {"corners": ["tt"], "keeper": [], "variants": [
        {"folding": f, "group": "", "drain_bound_um2": b} for f, b in bounds.items()]}}


def test_shrink_sentences_follow_the_bounds():
    """YB of the symmetric C2 at its floor in F0 and F2: 'does not shrink'; Y halved:
    'shrinks'.  A planted F2 bound one step under F0's on YB: YB 'shrinks' too."""
    y0, y2 = {"n": 0.2394, "p": 0.399}, {"n": 0.1176, "p": 0.196}
    yb = {"n": 0.2352, "p": 0.392}
    line = folding.shrink_lines(_variants(F0={"Y": y0, "YB": yb}, F2={"Y": y2, "YB": yb}), CELLS)[0]
    y_part, yb_part = line.split("; YB")
    assert "shrinks in one strip" in y_part and "does not shrink" in yb_part and "floor" in yb_part
    lower = {"n": 0.2351, "p": 0.392}
    line = folding.shrink_lines(_variants(F0={"Y": y0, "YB": yb}, F2={"Y": y2, "YB": lower}), CELLS)[0]
    assert "shrinks in one strip" in line.split("; YB")[1]


def test_changed_lines_name_what_moved():
    """A variant whose drain equals its before record gives no line; one net moved by
    1e-5 um2 past the rounding gives a line naming that net and type alone."""
    b = {"drain_um2": {"Y": {"n": 0.1, "p": 0.2}, "YB": {"n": 0.3, "p": 0.4}},
         "qcrit_min_fc": {"tt": 30.0, "ss": 25.0}, "worst_delay_ns": {"tt": 0.4, "ss": 0.5}}
    r = {"cell": "yarcs_x", "before": b, "drain_um2": copy.deepcopy(b["drain_um2"]),
         "qcrit_fc": {"tt": {}, "ss": {}}, "qcrit_least": {"tt": None, "ss": None},
         "worst_delay_ns": {"tt": 0.4, "ss": 0.5}}
    data = {"yarcs_x": {"corners": ["tt", "ss"], "variants": [r]}}
    assert folding.changed_lines(data) == []
    r["drain_um2"]["YB"]["p"] = 0.40001
    got = folding.changed_lines(data)
    assert len(got) == 1 and "YB p 0.4000 -> 0.4000" in got[0] and "Y n" not in got[0]


def test_before_record_agrees_where_nothing_was_redrawn():
    """A variant whose storage-node drain is as its before record (its GDS was not
    redrawn) has the record's width and least critical charge per corner today; the
    record holds the first group alone (the x2 group came after it)."""
    now = folding.record()
    import yaml
    before = yaml.safe_load(folding.BEFORE.read_text())
    assert set(before) <= set(now) and set(now) - set(before) == {
        n for _, members in FAMILIES for g, _, n in members if g != ""}
    same = [n for n in before if now[n]["drain_um2"] == before[n]["drain_um2"]]
    assert len(same) >= 12, same
    for n in same:
        assert now[n]["width_um"] == before[n]["width_um"], n
        for k, q in now[n]["qcrit_min_fc"].items():
            assert q == pytest.approx(before[n]["qcrit_min_fc"][k], abs=1e-4), (n, k)


@pytest.mark.parametrize("order", [1, -1])
def test_least_qcrit_is_the_least_in_either_order(order):
    """Unequal state minima, listed both ways: the least is taken, never the greatest; a
    state without a figure does not count as the least."""
    ms = [("ABY=000", {"qcrit_fc": 40.0, "result": "flip"}), ("ABY=010", {"qcrit_fc": 20.5, "result": "flip"}),
          ("ABY=111", {"qcrit_fc": None, "result": "no flip"})][::order]
    assert folding.least(dict(ms))["qcrit_fc"] == 20.5
    assert folding.least({}) is None


# ------------------------------------------------------------------ the x2 group: F4S beside F4
def test_families_hold_both_groups():
    """Each C-element's family: F0, F2, F2N, F2P at the library's W, then F2, F4, F4S at
    twice it (spec.yaml folding), every member of its topology (same devices and nets)."""
    for f0, members in FAMILIES:
        got = [(g, f) for g, f, _ in members]
        assert got == [("", "F0"), ("", "F2"), ("", "F2N"), ("", "F2P"),
                       ("x2_", "F2"), ("x2_", "F4"), ("x2_", "F4S")], (f0, got)
        stem = f0[: -len("_f0")]
        for g, f, n in members:
            assert n == f"{stem}_{g}{f.lower()}"
            assert folding.topology(CELLS[n]) == folding.topology(CELLS[f0])


def test_x2_ratios_trace_to_their_files():
    """ratio_ref: width over the group's reference (F0; x2: its F2); ratio_f0 through the
    first group's twin of that reference, recomputed from gen.json."""
    from char.common import load_spec
    data = folding.table(load_spec(), CELLS)
    for f0, d in data.items():
        w = {(v["group"], v["folding"]): _json(folding.GDS_DIR / f"{v['cell']}.gen.json")["width_um"]
             for v in d["variants"]}
        for v in d["variants"]:
            ref = ("", "F0") if v["group"] == "" else ("x2_", "F2")
            r = w[(v["group"], v["folding"])] / w[ref]
            assert v["ratio_ref"] == pytest.approx(r, abs=1e-4)
            via = 1.0 if v["group"] == "" else w[("", "F2")] / w[("", "F0")]
            assert v["ratio_f0"] == pytest.approx(r * via, abs=1e-4)


def test_f4s_is_narrower_than_f4_for_every_topology():
    from char.common import load_spec
    data = folding.table(load_spec(), CELLS)
    assert not folding.f4s_narrower(data), "\n".join(folding.f4s_narrower(data))
    assert len(data) >= 4


def _x2(data, f0, folding_):
    return next(v for v in data[f0]["variants"] if v["group"] == "x2_" and v["folding"] == folding_)


@pytest.mark.parametrize("delta,fails", [(0.0, True), (-0.48, False), (0.48, True)])
def test_f4s_width_at_the_limit(delta, fails):
    """One topology's F4S set to its F4's width (+ delta um): equal or wider fails, that
    topology alone; one site narrower passes."""
    from char.common import load_spec
    data = copy.deepcopy(folding.table(load_spec(), CELLS))
    f0 = next(iter(data))
    f4, f4s = _x2(data, f0, "F4"), _x2(data, f0, "F4S")
    f4s["width_um"] = round(f4["width_um"] + delta, 3)
    got = folding.f4s_narrower(data)
    assert got == ([f"{f4s['cell']}: {f4s['width_um']} um, not narrower than {f4['cell']} ({f4['width_um']} um)"]
                   if fails else []), got


def test_f4s_laid_out_as_f4_fails(tmp_path):
    """A copy of the cell list whose F4S entry has no `split` (its four fingers in one
    strip, as F4): the generator draws it, and the check fails naming the cell."""
    import yaml
    from char.common import load_spec
    from generators import build_cells
    topo = yaml.safe_load((ROOT / "cells" / "topologies.yaml").read_text())
    name = next(n for n in topo["cells"] if n.endswith("_x2_f4s"))
    del topo["cells"][name]["split"]
    path = tmp_path / "topologies.yaml"
    path.write_text(yaml.safe_dump(topo, sort_keys=False))
    out = tmp_path / "gds"
    build_cells.build([name], out=out, topo=path)
    drawn = _json(out / f"{name}.gen.json")["width_um"]
    data = copy.deepcopy(folding.table(load_spec(), CELLS))
    f0 = next(f for f, d in data.items() if any(v["cell"] == name for v in d["variants"]))
    _x2(data, f0, "F4S")["width_um"] = drawn
    got = folding.f4s_narrower(data)
    assert len(got) == 1 and got[0].startswith(f"{name}: {drawn} um, not narrower than"), got
