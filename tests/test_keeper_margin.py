"""Keeper margin of the ratioed cells (char/keeper.py, spec.yaml keeper_margin, built by
`make keeper` into build/keeper/margin.json).  The tests read that result and re-run
only small simulations:
  - the result holds every condition of the spec, named as the spec's corners are, and
    its figures agree with each other (limit/drawn, bracket of the bisection);
  - the drawn keeper switches everywhere (hand-written and extracted netlists), and the
    worst limit/drawn ratio meets min_margin;
  - planted: a CDL whose keeper is twice the limit W at its fight's worst condition
    must fail to switch there, one at 0.9 x the limit must switch (keeper.py's bench);
    an extracted netlist with its keeper nfet at twice the limit must fail there;
  - independent: a separate batch deck (literal W, its own stimulus, .meas) switches
    at 0.97 x and at the drawn W and not at 1.03 x the limit of each fight;
  - the gates at their edges (levels just inside/outside the rail band; a margin
    just below/above min_margin) on made-up records;
  - bad input: a keeper naming a device the CDL lacks, a model corner `nokit`, a CDL
    without the keeper device: errors naming the file; a failed check keeps the result.
"""
import fcntl
import json
import os
import re
import subprocess
import sys
from functools import lru_cache
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cells.library import LibraryError, load  # noqa: E402
from char import keeper  # noqa: E402
from char.logic import Logic  # noqa: E402
from char.common import (CharError, library, load_spec, model_lib, prepare_run_dir,  # noqa: E402
                         run_ngspice)
from char.testsupport import damaged, netlist  # noqa: E402
from products import fresh  # noqa: E402

SPEC = load_spec()
KM = SPEC["keeper_margin"]
CELLS = list(KM["cells"])


def result():
    """The latest result (margin.json, or margin.rejected.json when the last run failed);
    made through make when neither exists, and refused (naming it and `make keeper`) when
    older than an input make lists for margin.json: a result of netlists a failed
    extraction left behind is never judged."""
    out, rej = keeper.OUT, keeper.rejected_path()
    _made()
    latest = rej if rej.exists() and (not out.exists() or rej.stat().st_mtime_ns > out.stat().st_mtime_ns) else out
    fresh([latest], "build/keeper/margin.json", "keeper")
    return _loaded()


@lru_cache(maxsize=None)
def _loaded():
    return keeper.current_result()


@lru_cache(maxsize=None)
def _made():
    """margin.json made through make when neither result exists.  A lock keeps parallel
    workers from running the sweep twice."""
    if not keeper.OUT.exists() and not keeper.rejected_path().exists():
        lock = ROOT / "build" / ".keeper.lock"
        lock.parent.mkdir(parents=True, exist_ok=True)
        with open(lock, "w") as fh:
            fcntl.flock(fh, fcntl.LOCK_EX)
            if not keeper.OUT.exists() and not keeper.rejected_path().exists():
                env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
                subprocess.run(["make", "-C", str(ROOT), "build/keeper/margin.json"], capture_output=True, env=env)


def worst(cell, fight):
    """(condition, record) with the smallest limit/drawn ratio of one fight."""
    conds = result()["cells"][cell]["conditions"]
    name = min(conds, key=lambda c: conds[c]["fights"][fight]["ratio"] or 0)
    return name, conds[name]


def fights_of(cell):
    return sorted(keeper.fights(library()[cell]))


CASES = [(c, f) for c in CELLS for f in fights_of(c)]


# ---------------------------------------------------------------- the result
def _name(models, temp_c, vdd):
    """The spec's corner naming, written here apart from keeper.condition_name."""
    t = ("n%02d" % -temp_c) if temp_c < 0 else ("%03d" % temp_c)
    return "%s_%sC_%dv%02d" % (models, t, int(vdd), round(vdd * 100) % 100)


@pytest.mark.parametrize("cell", CELLS)
def test_result_holds_every_condition(cell):
    doc = result()
    assert doc["spec"] == {k: KM[k] for k in keeper.KEYS}, "the result was made from another spec"
    conds = doc["cells"][cell]["conditions"]
    want = [_name(m, t, v) for m in KM["models"] for v in KM["vdd"] for t in KM["temp_c"]]
    assert len(want) == 20 and list(conds) == want
    top, steps = KM["search"]["w_max_factor"], KM["search"]["steps"]
    bracket = top ** (1 / 2 ** steps)              # the bisection's last interval, as a ratio
    for name, rec in conds.items():
        assert _name(rec["models"], rec["temp_c"], rec["vdd"]) == name
        assert sorted(rec["fights"]) == fights_of(cell)
        for f, r in rec["fights"].items():
            dev = next(d for d in library()[cell].devices if d.name == r["device"])
            assert (r["drawn_w_um"], r["l_um"]) == (dev.w, dev.l)
            assert r["drawn_wl"] == pytest.approx(dev.w / dev.l, rel=1e-3)
            assert r["limit_wl"] == pytest.approx(r["limit_w_um"] / r["l_um"], rel=1e-3)
            assert r["ratio"] == pytest.approx(r["limit_w_um"] / r["drawn_w_um"], rel=1e-3)
            assert not r["at_search_top"], f"{name} {f}: switches at the top of the search"
            assert r["limit_w_um"] < r["fail_w_um"] <= r["limit_w_um"] * bracket * 1.001, \
                f"{name} {f}: the bisection left {r['limit_w_um']} .. {r['fail_w_um']}"


@pytest.mark.parametrize("cell", CELLS)
def test_drawn_keeper_switches_everywhere(cell):
    conds = result()["cells"][cell]["conditions"]
    bad = [f"{n} {f}" for n, rec in conds.items() for f, r in rec["fights"].items() if not r["drawn_switches"]]
    bad += [f"{n} extracted" for n, rec in conds.items() if not rec["ext_drawn_switches"]]
    assert not bad, f"{cell}: the drawn keeper does not switch at {bad}"


@pytest.mark.parametrize("cell", CELLS)
def test_margin_meets_spec(cell):
    doc = result()
    c = doc["cells"][cell]
    ratios = {(n, f): r["ratio"] for n, rec in c["conditions"].items() for f, r in rec["fights"].items()}
    (wn, wf), low = min(ratios.items(), key=lambda kv: kv[1])
    assert (c["worst"]["condition"], c["worst"]["fight"], c["margin"]) == (wn, wf, low)
    assert c["margin"] >= KM["min_margin"], \
        f"{cell}: keeper margin {c['margin']} < {KM['min_margin']} at {wn} ({wf} fight); {doc['failures']}"
    assert doc["pass"], doc["failures"]


# ---------------------------------------------------------------- planted keepers
def planted_cdl(tmp_path, cell, device, w, tag):
    """The cell's CDL with one keeper device's W set to w."""
    c = library()[cell]
    text = Path(c.cdl).read_text()
    line = next(x for x in text.splitlines() if x.split() and x.split()[0] == f"X{device}")
    drawn = next(d for d in c.devices if d.name == device).w
    path = tmp_path / f"{tag}.cdl"
    path.write_text(damaged(text, line, re.sub(rf"\bw={drawn:g}\b", f"w={w:.4f}", line)))
    assert f"w={w:.4f}" in path.read_text()
    return path


@pytest.mark.parametrize("cell,fight", CASES)
@pytest.mark.parametrize("factor,switches", [(2.0, False), (0.9, True)])
def test_planted_keeper_against_the_limit(tmp_path, cell, fight, factor, switches):
    """A keeper drawn at factor x the limit W of its fight's worst condition."""
    cond, rec = worst(cell, fight)
    r = rec["fights"][fight]
    cdl = planted_cdl(tmp_path, cell, r["device"], factor * r["limit_w_um"], "planted")
    got = keeper.check_points(cell, cond, [{}], tmp_path / "run", cdl=cdl)[0]
    assert got[fight] is switches, f"{cell} {r['device']} W={factor * r['limit_w_um']:.4f} at {cond}: {got}"
    if switches:        # (a stuck output leaves the other fight's arcs unreached: not judged then)
        assert all(got.values()), f"the other keeper device (drawn) stopped switching: {got}"


@pytest.mark.parametrize("cell", CELLS)
def test_planted_extracted_keeper_fails(tmp_path, cell):
    """The extracted netlist's check: its keeper nfet (the one nfet of the keeper's L)
    drawn at twice the limit W of the fall fight's worst condition must fail there."""
    cond, rec = worst(cell, "fall")
    r = rec["fights"]["fall"]
    src = netlist(cell, "ext").read_text()
    pat = rf"nfet_g5v0d10v5 .*\bw={r['drawn_w_um']:g} l={r['l_um']:g}\b"
    lines = [x for x in src.splitlines() if re.search(pat, x)]
    assert len(lines) == 1, f"keeper nfet not found once in the extracted netlist: {lines}"
    bad = tmp_path / "planted.rc.spice"
    bad.write_text(damaged(src, lines[0], lines[0].replace(f"w={r['drawn_w_um']:g} ",
                                                          f"w={2 * r['limit_w_um']:.4f} ")))
    got = keeper.check_points(cell, cond, [{}], tmp_path / "run", ext=bad)[0]
    assert got["ext"] is False, f"a keeper nfet of 2x the limit W in the extracted netlist switched at {cond}"
    assert got["fall"] and got["rise"], got


# ---------------------------------------------------------------- independent check
def independent(tmp_path, cell, fight, rec, widths):
    """{w: switched} from a batch deck of its own: one subckt copy per W (written as a
    literal), two input orders each (B then A, A then B); the inputs start where they
    set the output to the fight's old level, the first toggle holds it, the second must
    switch it: the output within rail_frac of its old rail at the second edge's start and
    of its new rail within_ns after that edge's 50 % point (ramp 0-100 % = slew / 0.6)."""
    c = library()[cell]
    r = rec["fights"][fight]
    vdd, frac, within = rec["vdd"], KM["switch"]["rail_frac"], KM["switch"]["within_ns"]
    ramp = KM["input_slew_ns"] / 0.6
    v0, v1 = (0.0, vdd) if fight == "rise" else (vdd, 0.0)
    t1, t2 = 2.0, 2.0 + 2 * within
    t_after = t2 + ramp / 2 + within
    run = prepare_run_dir(tmp_path / "indep")
    lines = [f".lib {model_lib()} {rec['models']}", f".temp {rec['temp_c']}", ".option reltol=1e-4",
             f"VDD vpwr 0 {vdd}"]
    for o, (first, second) in enumerate([("b", "a"), ("a", "b")]):
        lines.append(f"V{first}{o} {first}{o} 0 pwl(0 {v0} {t1}n {v0} {t1 + ramp:.4f}n {v1})")
        lines.append(f"V{second}{o} {second}{o} 0 pwl(0 {v0} {t2}n {v0} {t2 + ramp:.4f}n {v1})")
    for j, w in enumerate(widths):
        cdl = planted_cdl(run, cell, r["device"], w, f"kp{j}")
        (run / f"kp{j}.cdl").write_text(damaged(cdl.read_text(), f".SUBCKT {cell} ", f".SUBCKT kp{j} "))
        lines.append(f".include kp{j}.cdl")
        for o in range(2):
            ports = {"A": f"a{o}", "B": f"b{o}", "Y": f"y{j}_{o}", "VGND": "0", "VNB": "0", "VPB": "vpwr",
                     "VPWR": "vpwr"}
            lines.append(f"X{j}_{o} " + " ".join(ports[p] for p in c.ports) + f" kp{j}")
            lines.append(f"C{j}_{o} y{j}_{o} 0 {KM['load_pf']}p")
            lines.append(f".meas tran yb{j}_{o} find v(y{j}_{o}) at={t2}n")
            lines.append(f".meas tran ya{j}_{o} find v(y{j}_{o}) at={t_after:.4f}n")
    lines += [f".tran 0.01n {t_after + 1:.4f}n", ".end"]
    (run / "indep.cir").write_text("* independent keeper check\n" + "\n".join(lines) + "\n")
    out = run_ngspice(run / "indep.cir", run)
    val = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(y[ab]\d+_\d)\s*=\s*(\S+)", out, re.M)}
    old_ok = (lambda v: v < frac * vdd) if fight == "rise" else (lambda v: v > (1 - frac) * vdd)
    new_ok = (lambda v: v > (1 - frac) * vdd) if fight == "rise" else (lambda v: v < frac * vdd)
    return {w: all(old_ok(val[f"yb{j}_{o}"]) and new_ok(val[f"ya{j}_{o}"]) for o in range(2))
            for j, w in enumerate(widths)}


@pytest.mark.parametrize("cell,fight", CASES)
def test_limit_point_by_independent_deck(tmp_path, cell, fight):
    cond, rec = worst(cell, fight)
    r = rec["fights"][fight]
    lim = r["limit_w_um"]
    got = independent(tmp_path, cell, fight, rec, [r["drawn_w_um"], 0.97 * lim, 1.03 * lim])
    assert list(got.values()) == [True, True, False], \
        f"{cell} {fight} at {cond}, limit W {lim}: drawn, 0.97x, 1.03x switch = {list(got.values())}"


# ---------------------------------------------------------------- the gates at their edges
@pytest.mark.parametrize("fight", ["rise", "fall"])
def test_switch_judgement_at_the_rail_band(fight):
    cell = library()[CELLS[0]]
    lg, st, vdd = Logic(cell), keeper.settings(), 3.0
    frac, eps = KM["switch"]["rail_frac"], 1e-4
    arcs = keeper.judged(lg, st, fight)
    assert len(arcs) == 2, "one arc per last input"
    lo, hi = frac * vdd, (1 - frac) * vdd
    inside = {}
    for k, e, _, _ in arcs:
        inside[f"b{k}"], inside[f"a{k}"] = (lo - eps, hi + eps) if e.y_after else (hi + eps, lo - eps)
    assert keeper.switched(lg, st, fight, inside, vdd)
    for key in inside:                             # each level just outside its band, alone
        k = int(key[1:])
        rising = next(e for j, e, _, _ in arcs if j == k).y_after
        out_of_band = (lo + eps if key[0] == "b" else hi - eps) if rising else (hi - eps if key[0] == "b" else lo + eps)
        assert not keeper.switched(lg, st, fight, {**inside, key: out_of_band}, vdd), key


def _record(ratio, drawn=True, ext=True):
    r = {"device": "MNK", "type": "nfet", "l_um": 1.0, "drawn_w_um": 0.42, "drawn_wl": 0.42,
         "drawn_switches": drawn, "limit_w_um": 0.42 * ratio, "limit_wl": 0.42 * ratio, "fail_w_um": 0.43 * ratio,
         "ratio": ratio, "at_search_top": False, "runs": 12}
    rise = {**r, "device": "MPK", "type": "pfet", "drawn_switches": True, "ratio": 9.0}
    return {"cellx": {"tt_025C_3v30": {"fights": {"fall": r, "rise": rise},
                                       "ext_drawn_switches": ext}}}


@pytest.mark.parametrize("ratio,drawn,ext,msg", [
    (KM["min_margin"] + 0.001, True, True, None),
    (KM["min_margin"] - 0.001, True, True, "keeper margin"),
    (KM["min_margin"] + 0.001, False, True, "does not let the output fall"),
    (KM["min_margin"] + 0.001, True, False, "extracted netlist"),
])
def test_margin_gate_at_its_edges(ratio, drawn, ext, msg):
    summary, fails = keeper.verdict(_record(ratio, drawn, ext), keeper.settings())
    if msg is None:
        assert not fails and summary["cellx"]["margin"] == ratio
        assert summary["cellx"]["worst"] == {"condition": "tt_025C_3v30", "fight": "fall"}
    else:
        assert len(fails) == 1 and msg in fails[0], fails


# ---------------------------------------------------------------- bad input
def test_keeper_naming_an_unknown_device(tmp_path):
    topo = yaml.safe_load((ROOT / "cells" / "topologies.yaml").read_text())
    cell = CELLS[0]
    topo["cells"][cell]["keeper"] = ["MNK", "MNX"]
    path = tmp_path / "topologies.yaml"
    path.write_text(yaml.safe_dump(topo))
    with pytest.raises(LibraryError, match=rf"{re.escape(str(path))}: {cell}: keeper names devices \['MNX'\] "
                                           rf"not in cells/cdl/{cell}.cdl"):
        load(path)


def test_cdl_without_the_keeper_device(tmp_path):
    cell = library()[CELLS[0]]
    text = damaged(Path(cell.cdl).read_text(), "XMNK ", "XMNQ ")
    bad = tmp_path / "nokeeper.cdl"
    bad.write_text(text)
    with pytest.raises(CharError, match=r"nokeeper.cdl: .*keeper devices \['MNK'\]"):
        keeper.staged_cdl(cell, bad, tmp_path)


@pytest.mark.parametrize("key,value,msg", [
    ("models", ["tt", "nokit"], r"keeper_margin.models: 'nokit' is no model corner of the kit"),
    ("cells", ["yarcs_c2sym_f0"], r"keeper_margin.cells: yarcs_c2sym_f0 names no keeper devices"),
    ("vdd", [3.0, -3.6], r"keeper_margin.vdd: -3.6 must be a number > 0"),
    ("switch", {"rail_frac": 0.5, "within_ns": 10}, r"keeper_margin.switch.rail_frac: 0.5 must be"),
    ("min_margin", 99, r"keeper_margin: min_margin 99 must lie below search.w_max_factor"),
])
def test_bad_spec_entry_named(tmp_path, key, value, msg):
    spec = load_spec()
    spec["keeper_margin"][key] = value
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(spec))
    with pytest.raises(CharError, match=rf"{re.escape(str(path))}: {msg}"):
        keeper.settings(path=path)


def test_missing_section_named(tmp_path):
    spec = load_spec()
    del spec["keeper_margin"]
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(spec))
    with pytest.raises(CharError, match=rf"{re.escape(str(path))}: no keeper_margin section"):
        keeper.settings(path=path)


def test_failed_check_keeps_the_previous_result(tmp_path):
    out = tmp_path / "margin.json"
    out.write_text("previous\n")
    doc = {"pass": False, "failures": ["x"]}
    assert keeper.write(doc, out) == tmp_path / "margin.rejected.json"
    assert out.read_text() == "previous\n"
    assert keeper.current_result(out) == doc               # the latest run is the rejected one
    keeper.write({"pass": True, "failures": []}, out)
    assert json.loads(out.read_text())["pass"] and not (tmp_path / "margin.rejected.json").exists()


def test_report_lines_name_the_worst_condition():
    lines = keeper.report_lines()
    doc = result()
    rows = [x for x in lines if x.startswith("| ") and "_" in x.split("|")[1]]
    assert len(rows) == sum(len(c["conditions"]) for c in doc["cells"].values())
    for cell, c in doc["cells"].items():
        assert any(f"| {c['worst']['condition']} (worst)" in x for x in rows)
        assert any(f"**{cell}**: worst {c['worst']['condition']}" in x and f"margin {c['margin']:.2f}" in x
                   for x in lines)
