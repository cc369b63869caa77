"""The C2 comparison table (study/c2_compare.py: build/study/c2_compare.json, `make c2-compare`)
against its independent check (study/c2_check.py: build/study/c2_compare_check.json,
`make c2-compare-check`: other decks, waveforms measured in Python, leakage by DC
continuation at another gmin, area from the other view), judged by study.c2_check.compare
with spec.yaml c2_compare.tolerance.

- every figure of the table (area, delay and transition of every arc, energy per cycle,
  leakage of every state) agrees with the check; the table holds every C2 of the cell
  list and the kit pair at every corner of c2_compare, an n/a exactly where the cell's
  logic has no such arc;
- planted damage must FAIL the comparison: a delay x2 and /2, rise and fall swapped,
  A last and B last swapped, a transition x2, the energy x2, the area x2, a leakage
  state's min put for its max and the states permuted, an n/a filled in, an arc dropped;
- the gate at its limits: each kind of figure moved by 0.99 of its tolerance either way
  passes, by 1.01 fails, on the relative limit and on the absolute floor;
- bad input (a broken c2_compare entry, a walk that misses an arc or does not close, an
  unwired kit pin, a missing kit) is an error naming spec.yaml and the entry, and a failed
  run keeps the table already built.
Only JSON is read here: the simulations run in make.
"""
import copy
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char.common import CharError, library, load_spec, rel  # noqa: E402
from study import c2_check, c2_compare, kit_pair  # noqa: E402
from study.c2_check import KINDS, compare  # noqa: E402

SPEC = load_spec()
S = c2_compare.settings(SPEC)
TOL = S["tolerance"]


def built(path, target):
    if not Path(path).exists():
        pytest.fail(f"{rel(path)} missing: run `make {target}`", pytrace=False)
    return json.loads(Path(path).read_text())


@pytest.fixture(scope="module")
def table():
    return built(c2_compare.OUT, "c2-compare")


@pytest.fixture(scope="module")
def ind():
    return built(c2_check.OUT, "c2-compare-check")


# ---------------------------------------------------------------- the table
def test_table_matches_independent_check(table, ind):
    fails = compare(table, ind, TOL)
    assert not fails, "\n".join(fails)


def test_every_c2_and_the_kit_pair_at_every_corner(table):
    want = [n for n, c in library().items() if c.kind == "logic" and c.statetable] + [S["kit_pair"]["name"]]
    assert table["order"] == want
    assert sorted(table["cells"]) == sorted(want)
    assert table["bench"]["corners"] == S["corners"]
    assert (table["bench"]["slew_ns"], table["bench"]["load_pf"]) == (S["slew_ns"], S["load_pf"])
    for name in want:
        assert sorted(table["cells"][name]["corners"]) == sorted(S["corners"]), name
    assert all(c in SPEC["corners"] for c in S["corners"])


def test_na_exactly_where_the_logic_has_no_arc(table):
    cells = {n: c for n, c, *_ in c2_compare.c2_cells(S)}
    for name, c in table["cells"].items():
        have = c2_compare.logic_arcs(c2_compare.c2_logic(cells[name]))
        for k, res in c["corners"].items():
            assert sorted(res["arcs"]) == sorted(have), f"{name} {k}"
        assert c["not_in_logic"] == [col for col in c["columns"] if col not in have]
    # the asymmetric cell (next Y = A&(B | Y)): Y falls on A whatever B, never on B
    asym = [n for n, c in table["cells"].items() if c["next_state"].replace(" ", "") == "A&(B|IQ)"]
    assert asym and all(table["cells"][n]["not_in_logic"] == ["fall B last"] for n in asym)


def test_energy_per_cycle_is_the_walk_over_two_cycles(table):
    for name, c in table["cells"].items():
        for k, res in c["corners"].items():
            assert len(res["events"]) == len(S["walk"]) == 8
            assert res["output_transitions"] == len(res["arcs"]) == 4, f"{name} {k}"
            assert res["energy_walk_pj"] == pytest.approx(sum(e["energy_pj"] for e in res["events"]), rel=1e-12)
            assert res["energy_cycle_pj"] == pytest.approx(res["energy_walk_pj"] / 2, rel=1e-12)


def test_report_table(table):
    lines = c2_compare.report_lines()
    text = "\n".join(lines)
    assert "| C2 | figure | " + " | ".join(S["corners"]) + " |" in lines
    assert "Energy per cycle" in text and "A last" in text and "n/a" in text
    for name, c in table["cells"].items():
        assert sum(1 for l in lines if l.startswith(f"| {name} (")) == 1, name
    # the figures are the JSON's: the first C2's rising delays at every corner
    name = table["order"][0]
    row = next(l for l in lines if l.startswith(f"| {name} ("))
    want = " | ".join(" / ".join(f"{table['cells'][name]['corners'][k]['arcs'][f'rise {p} last']['delay_ns']:.3f}"
                                 for p in ("A", "B")) for k in S["corners"])
    assert row.endswith(f"| delay rise ns, A last / B last | {want} |")


def test_report_without_the_build(tmp_path):
    lines = c2_compare.report_lines(tmp_path / "none.json")
    assert any("none.json missing: make c2-compare" in l for l in lines)


# ---------------------------------------------------------------- planted damage
def each(t):
    for name, c in t["cells"].items():
        for k, res in c["corners"].items():
            yield name, k, res


def scaled(key, f):
    def plant(t):
        hit = []
        for name, k, res in each(t):
            for a in res["arcs"].values():
                a[key] *= f
            hit.append((name, k))
        return hit
    return plant


def energy_x2(t):
    hit = []
    for name, k, res in each(t):
        res["energy_cycle_pj"] *= 2
        hit.append((name, k))
    return hit


def area_x2(t):
    for c in t["cells"].values():
        c["area_um2"] *= 2
    return [(name, "area") for name in t["cells"]]


def swapped(pairs):
    """Swap the figures of two arcs (both directions); caught where they differ by more
    than 1.5 x the tolerance (a swap of two equal figures changes nothing; the bench and
    the check agree within 1.2 % on every delay and transition)."""
    def plant(t):
        hit = []
        for name, k, res in each(t):
            for x, y in pairs:
                if x in res["arcs"] and y in res["arcs"]:
                    ax, ay = res["arcs"][x], res["arcs"][y]
                    for q in ("delay_ns", "transition_ns"):
                        if abs(ax[q] - ay[q]) > 1.5 * max(TOL["rel"] * max(ax[q], ay[q]), TOL[KINDS[q]]):
                            hit.append((name, k))
                        ax[q], ay[q] = ay[q], ax[q]
        return hit
    return plant


def leak_min_for_max(t):
    hit = []
    for name, k, res in each(t):
        lk = res["leakage_nw"]
        lo, hi = min(lk, key=lk.get), max(lk, key=lk.get)
        lk[hi] = lk[lo]
        hit.append((name, k))
    return hit


def leak_permuted(t):
    hit = []
    for name, k, res in each(t):
        lk = res["leakage_nw"]
        keys = list(lk)
        vals = [lk[s] for s in keys]
        for s, v in zip(keys, vals[1:] + vals[:1]):
            lk[s] = v
        hit.append((name, k))
    return hit


def na_filled(t):
    hit = []
    for name, k, res in each(t):
        for col in t["cells"][name]["not_in_logic"]:
            other = next(a for a in res["arcs"] if a.startswith(col.split()[0]))
            res["arcs"][col] = dict(res["arcs"][other])
            hit.append((name, k))
    return hit


def arc_dropped(t):
    hit = []
    for name, k, res in each(t):
        res["arcs"].pop(sorted(res["arcs"])[0])
        hit.append((name, k))
    return hit


PLANTS = {
    "delay x2": scaled("delay_ns", 2.0), "delay /2": scaled("delay_ns", 0.5),
    "transition x2": scaled("transition_ns", 2.0), "transition /2": scaled("transition_ns", 0.5),
    "rise and fall swapped": swapped([(f"rise {p} last", f"fall {p} last") for p in "AB"]),
    "A last and B last swapped": swapped([(f"{e} A last", f"{e} B last") for e in ("rise", "fall")]),
    "energy x2": energy_x2, "area x2": area_x2,
    "leakage min put for max": leak_min_for_max, "leakage states permuted": leak_permuted,
    "n/a filled in": na_filled, "arc dropped": arc_dropped,
}


@pytest.mark.parametrize("plant", list(PLANTS))
def test_planted_damage_fails(plant, table, ind):
    t = copy.deepcopy(table)
    hit = PLANTS[plant](t)
    assert hit, f"{plant}: no figure of the table where this damage shows"
    fails = compare(t, ind, TOL)
    missed = sorted({f"{n} {k}" for n, k in hit if not any(f.startswith(f"{n} {k}") for f in fails)})
    assert not missed, f"{plant} not caught at {missed}"


# ---------------------------------------------------------------- the gate at its limits
def one_cell(ref):
    """A table of one C2 at one corner, every figure at ref."""
    return {"cells": {"c2": {"area_um2": ref, "corners": {"tt": {
        "arcs": {"rise A last": {"delay_ns": ref, "transition_ns": ref}},
        "energy_cycle_pj": ref, "leakage_nw": {"ABY=000": ref}}}}}}


def figure(t, kind):
    c = t["cells"]["c2"]
    if kind == "area_um2":
        return c, "area_um2"
    res = c["corners"]["tt"]
    if kind in ("delay_ns", "transition_ns"):
        return res["arcs"]["rise A last"], kind
    if kind == "leakage_nw":
        return res["leakage_nw"], "ABY=000"
    return res, kind


@pytest.mark.parametrize("kind", list(KINDS))
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("limit", ["rel", "abs"])
@pytest.mark.parametrize("just,passes", [(0.99, True), (1.01, False)])
def test_gate_limits(kind, side, limit, just, passes):
    floor, rel_tol = TOL[KINDS[kind]], TOL["rel"]
    # rel: a figure whose relative tolerance is 100 x its floor; abs: one where the floor rules
    ref = 100 * floor / rel_tol if limit == "rel" else 0.1 * floor / rel_tol
    ind, t = one_cell(ref), one_cell(ref)
    d, k = figure(t, kind)
    d[k] = ref * (1 + side * just * rel_tol) if limit == "rel" else ref + side * just * floor
    fails = compare(t, ind, TOL)
    assert (not fails) == passes, fails


def test_tolerance_is_the_spec_s():
    assert TOL == SPEC["c2_compare"]["tolerance"]
    assert set(KINDS.values()) | {"rel"} == set(TOL)


# ---------------------------------------------------------------- bad input
def broken(**change):
    spec = copy.deepcopy(SPEC)
    spec["c2_compare"].update(change)
    return spec


@pytest.mark.parametrize("change,msg", [
    ({"corners": ["xx_000C_0v00"]}, r"spec.yaml c2_compare.corners: 'xx_000C_0v00' is not a row"),
    ({"slew_ns": 0}, r"spec.yaml c2_compare.slew_ns: needs a number > 0"),
    ({"load_pf": -1e-6}, r"spec.yaml c2_compare.load_pf: needs a number > 0"),
    ({"walk": ["A+", "B*"]}, r"spec.yaml c2_compare.walk\[1\]: 'B\*' is not an input event"),
    ({"tolerance": {"rel": 0.05}}, r"spec.yaml c2_compare.tolerance: needs exactly"),
    ({"kit_pair": {"name": "x"}}, r"spec.yaml c2_compare.kit_pair: needs name, statetable, pins and instances"),
])
def test_broken_entry_named(change, msg):
    with pytest.raises(CharError, match=msg):
        c2_compare.settings(broken(**change))


def test_just_inside_entries_pass():
    s = c2_compare.settings(broken(slew_ns=1e-6, load_pf=1e-9, corners=S["corners"][:1]))
    assert s["slew_ns"] == 1e-6


def logic_of(name):
    return c2_compare.c2_logic(library()[name])


@pytest.mark.parametrize("walk,msg", [
    (["A+", "B+", "A-", "B-"], r"c2_compare.walk: misses the arc\(s\) fall A last, rise A last of yarcs_c2sym_f0"),
    (["A+", "B+", "A-", "B-", "B+", "A+", "B-", "A-"] * 2, r"takes the arc\(s\) .* twice"),
    (["A+", "B+", "A-"], r"c2_compare.walk: ends at"),
    (["A+", "A+", "B+", "B-"], r"c2_compare.walk\[1\]: A is already 1"),
    (["A+", "C+"], r"c2_compare.walk\[1\]: 'C' is not an input of yarcs_c2sym_f0"),
    (["A+", "A-"], r"c2_compare.walk: never toggles B"),
])
def test_bad_walk_named(walk, msg):
    with pytest.raises(CharError, match=msg):
        c2_compare.check_walk(logic_of("yarcs_c2sym_f0"), walk)


def test_walk_starting_in_a_held_state():
    # B- first means B starts high with A low: the C2 holds Y there
    with pytest.raises(CharError, match="c2_compare.walk: starts at .* holds its output"):
        c2_compare.check_walk(logic_of("yarcs_c2sym_f0"), ["A+", "B-", "A-", "B+"])


def kit_netlists(pair):
    """The kit's own SPICE views (ports as the extraction's), read in place."""
    return {c: kit_pair.kit_view(c, "spice") for c in kit_pair.pair_cells(pair)}


def test_kit_pair_wrapper():
    pair = S["kit_pair"]
    text = kit_pair.wrapper(pair, kit_netlists(pair))
    assert f".subckt {pair['name']} A B Y VGND VNB VPB VPWR" in text
    assert "XO A B Y VGND VNB VPB VPWR fb sky130_fd_sc_hvl__o21a_1" in text
    assert "XA A B fb VGND VNB VPB VPWR Y sky130_fd_sc_hvl__a21o_1" in text


def test_kit_pair_unwired_pin_named():
    pair = copy.deepcopy(S["kit_pair"])
    del pair["instances"][1]["pins"]["B1"]
    with pytest.raises(CharError, match="c2_compare.kit_pair.instances XA: pin B1 of sky130_fd_sc_hvl__a21o_1 "
                                        "is not wired"):
        kit_pair.wrapper(pair, kit_netlists(pair))
    pair["instances"][1]["pins"]["Z9"] = "fb"
    with pytest.raises(CharError, match=r"instances XA: sky130_fd_sc_hvl__a21o_1 has no pin\(s\) \['Z9'\]"):
        kit_pair.wrapper(pair, kit_netlists(pair))


def test_kit_pair_logic_errors_name_the_spec_entry():
    pair = copy.deepcopy(S["kit_pair"])
    pair["statetable"]["next_state"] = "A & Q"
    with pytest.raises(CharError, match=f"spec.yaml c2_compare.kit_pair {pair['name']}: next_state"):
        c2_compare.c2_logic(c2_compare.pair_cell(pair))


def test_missing_kit_says_nokit(monkeypatch, tmp_path):
    monkeypatch.setattr(kit_pair.flow_common, "KIT_HVL", tmp_path / "nokit")
    with pytest.raises(CharError, match="nokit: the kit's sky130_fd_sc_hvl is not at .*nokit"):
        kit_pair.kit_view("sky130_fd_sc_hvl__o21a_1", "gds")
    monkeypatch.setattr(kit_pair.flow_common, "KIT_HVL", tmp_path)
    (tmp_path / "cells").mkdir()
    with pytest.raises(CharError, match="nokit: kit view .*o21a_1.gds missing"):
        kit_pair.kit_view("sky130_fd_sc_hvl__o21a_1", "gds")


@pytest.mark.parametrize("module", [c2_compare, c2_check])
def test_failed_run_keeps_the_built_table(module, monkeypatch, tmp_path, capsys):
    out = tmp_path / "table.json"
    out.write_text('{"kept": true}\n')
    monkeypatch.setattr(module, "load_spec", lambda *a: broken(corners=["xx_000C_0v00"]))
    assert module.main(["--out", str(out), "--run-dir", str(tmp_path / "run")]) == 2
    assert out.read_text() == '{"kept": true}\n'
    assert "spec.yaml c2_compare.corners: 'xx_000C_0v00'" in capsys.readouterr().err


def test_makefile_names_no_cell_and_builds_with_all():
    text = (ROOT / "study" / "study.mk").read_text()
    for name in (list(library()) + list(SPEC["corners"]) + [S["kit_pair"]["name"]]
                 + [i["cell"] for i in S["kit_pair"]["instances"]]):
        assert name not in text, f"study/study.mk names {name}"
    assert "ALL_TARGETS += c2-compare c2-compare-check" in text
    assert "study/study.mk" in (ROOT / "Makefile").read_text()


@pytest.mark.parametrize("lost,passes", [(0, True), (1, False)])
def test_kit_extraction_device_count_gate(lost, passes, monkeypatch, tmp_path):
    """A kit cell's extraction with a device lost (stand-in: the kit's own netlist less one
    X line) fails naming the file; with all of them the pair's netlist is written."""
    import flow.extract

    def fake_extract(cell, gds, cdl, workdir, out):
        lines = Path(kit_pair.kit_view(cell, "spice")).read_text().splitlines()
        xs = [i for i, l in enumerate(lines) if l.startswith("X")]
        keep = [l for i, l in enumerate(lines) if i not in xs[:lost]]
        Path(out).write_text("\n".join(keep) + "\n")
        return Path(out), 0.0

    monkeypatch.setattr(flow.extract, "extract_rc", fake_extract)
    pair = S["kit_pair"]
    if passes:
        out = kit_pair.build(pair, tmp_path / "kit", tmp_path / "run")
        assert f".subckt {pair['name']} A B Y VGND VNB VPB VPWR" in out.read_text()
    else:
        with pytest.raises(CharError, match=r"o21a_1.rc.spice: 7 devices extracted from .*o21a_1.gds, the kit's "
                                            r"sky130_fd_sc_hvl__o21a_1.spice has 8"):
            kit_pair.build(pair, tmp_path / "kit", tmp_path / "run")
        assert not (tmp_path / "kit" / f"{pair['name']}.rc.spice").exists()


def test_leakage_points_name_newton_limit_once():
    """The bench's leakage options carry Newton's limit once, its own: ngspice keeps the
    first of two itl1 on one option line, so an appended one would change nothing."""
    from study import c2_compare
    opts = c2_compare.leak_tolerances().split()
    assert [o for o in opts if o.startswith("itl1=")] == [c2_compare.LEAK_ITL1]
    assert all(o in opts for o in c2_compare.leak_options().split() if not o.startswith("itl1="))
