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
The result is read only when newer than everything make lists for it.  Every gate fails
cleanly, naming the cell, the condition and what is wrong (a broken spec entry, a drawn
keeper that does not switch, a failed run): the check_* functions take the result, and
tests/test_keeper_failures.py plants the cases.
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

Failed = pytest.fail.Exception      # raised `from None`: a failure, not a chained traceback
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cells.library import LibraryError, load  # noqa: E402
from char import keeper  # noqa: E402
from char.logic import Logic  # noqa: E402
from char.common import (SPEC as SPEC_FILE, CharError, ensure_netlist, library, load_spec, model_lib,  # noqa: E402
                         prepare_run_dir, rel, run_ngspice)
from char.testsupport import damaged  # noqa: E402
from products import fresh  # noqa: E402


def _collect():
    """(spec, keeper_margin, cells, [(cell, fight)], error) read at collection.  A broken
    spec or topology is kept as `error` and every test fails with it (pytest would call
    an exception here a collection ERROR)."""
    try:
        spec = load_spec()
        km = spec["keeper_margin"]
        cells = list(km["cells"])
        return spec, km, cells, [(c, f) for c in cells for f in sorted(keeper.fights(library()[c]))], None
    except (CharError, KeyError, TypeError) as e:
        msg = str(e) if isinstance(e, CharError) else f"spec.yaml: keeper_margin.cells unreadable ({e!r})"
        return {}, {}, ["(no cell)"], [("(no cell)", "(no fight)")], msg


SPEC, KM, CELLS, CASES, SETUP_ERROR = _collect()
SPEC_PATH = SPEC_FILE           # the spec the gates read (tests/test_keeper_failures.py plants copies)


def settings(spec=None, path=None):
    """keeper.settings of the spec (SPEC_PATH by default); a broken entry is a test
    failure naming the file and the key, never a raised CharError."""
    if SETUP_ERROR:
        pytest.fail(SETUP_ERROR, pytrace=False)
    try:
        return keeper.settings(spec, path=path or SPEC_PATH)
    except CharError as e:
        raise Failed(str(e), pytrace=False) from None


@lru_cache(maxsize=None)
def _latest():
    """The latest result (margin.json, or margin.rejected.json when the last run failed);
    made through make when neither exists.  A lock keeps parallel workers from running
    the sweep twice."""
    if not keeper.OUT.exists() and not keeper.rejected_path().exists():
        lock = ROOT / "build" / ".keeper.lock"
        lock.parent.mkdir(parents=True, exist_ok=True)
        with open(lock, "w") as fh:
            fcntl.flock(fh, fcntl.LOCK_EX)
            if not keeper.OUT.exists() and not keeper.rejected_path().exists():
                env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
                subprocess.run(["make", "-C", str(ROOT), "build/keeper/margin.json"], capture_output=True, env=env)
    out, rej = keeper.OUT, keeper.rejected_path()
    return rej if rej.exists() and (not out.exists() or rej.stat().st_mtime_ns > out.stat().st_mtime_ns) else out


def result():
    """The latest result, refused when older than anything make lists for it (a failed
    `make keeper` leaves the previous one: the tests must not judge it)."""
    settings()
    path = _latest()
    fresh([path], "build/keeper/margin.json", "keeper")
    try:
        return keeper.load_result(path)
    except CharError as e:
        raise Failed(str(e), pytrace=False) from None


def _fail(head, lines):
    if lines:
        pytest.fail(head + ("\n  " + "\n  ".join(lines) if len(lines) > 1 else " " + lines[0]), pytrace=False)


def not_switching(doc, cell, fight=None):
    """{condition: [what]} where the drawn keeper does not switch (every fight, or one)."""
    out = {}
    for name, rec in doc["cells"][cell]["conditions"].items():
        for f, r in rec["fights"].items():
            if (fight is None or f == fight) and not r["drawn_switches"]:
                out.setdefault(name, []).append(f"{f} fight ({r['device']}, W/L {r['drawn_wl']})" +
                                                (f": {r['drawn_fault']}" if r.get("drawn_fault") else ""))
        if fight is None and rec.get("ext_drawn_switches") is False:
            out.setdefault(name, []).append("extracted netlist" +
                                            (f": {rec['ext_fault']}" if rec.get("ext_fault") else ""))
    return out


def worst(cell, fight, doc=None):
    """(condition, record) with the smallest limit/drawn ratio of one fight; a condition
    where the drawn keeper does not switch has no limit to plant against: a failure
    naming it."""
    doc = doc or result()
    stuck = not_switching(doc, cell, fight)
    _fail(f"{cell}: the drawn keeper does not switch ({fight} fight), no limit W to plant a keeper against, at",
          [f"{n}: {'; '.join(w)}" for n, w in stuck.items()])
    conds = doc["cells"][cell]["conditions"]
    name = min(conds, key=lambda c: conds[c]["fights"][fight]["ratio"])
    return name, conds[name]


# ---------------------------------------------------------------- the result
def _name(models, temp_c, vdd):
    """The spec's corner naming, written here apart from keeper.condition_name."""
    t = ("n%02d" % -temp_c) if temp_c < 0 else ("%03d" % temp_c)
    return "%s_%sC_%dv%02d" % (models, t, int(vdd), round(vdd * 100) % 100)


def check_result(doc, km, cell, devices, fights, where="build/keeper/margin.json"):
    """The result holds every condition of km, named as the spec's corners are, for the
    devices of the CDL ({name: Device}) and the cell's fights, and its figures agree with
    each other; a condition whose drawn keeper does not switch has no limit (check_drawn
    names it)."""
    other = [f"keeper_margin.{k}: {doc['spec'].get(k)!r} there, {km.get(k)!r} in the spec"
             for k in keeper.KEYS if doc["spec"].get(k) != km.get(k)]
    _fail(f"{where} was made from another spec (make keeper):", other)
    conds = doc["cells"][cell]["conditions"]
    want = [_name(m, t, v) for m in km["models"] for v in km["vdd"] for t in km["temp_c"]]
    _fail(f"{where}: {cell}:", [] if list(conds) == want else
          [f"conditions {list(conds)}, the spec's are {want}"])
    top, steps = km["search"]["w_max_factor"], km["search"]["steps"]
    bracket = top ** (1 / 2 ** steps)              # the bisection's last interval, as a ratio
    bad = []
    for name, rec in conds.items():
        if _name(rec["models"], rec["temp_c"], rec["vdd"]) != name:
            bad.append(f"{name}: holds {rec['models']} {rec['temp_c']} C {rec['vdd']} V")
        if sorted(rec["fights"]) != sorted(fights):
            bad.append(f"{name}: fights {sorted(rec['fights'])}, the cell's {sorted(fights)}")
        for f, r in rec["fights"].items():
            dev = devices.get(r["device"])
            if dev is None:
                bad.append(f"{name} {f}: device {r['device']} is not in the CDL")
                continue
            if (r["drawn_w_um"], r["l_um"]) != (dev.w, dev.l):
                bad.append(f"{name} {f}: {r['device']} W/L {r['drawn_w_um']}/{r['l_um']} um, the CDL's "
                           f"{dev.w}/{dev.l}")
            if abs(r["drawn_wl"] - dev.w / dev.l) > 1e-3 * dev.w / dev.l:
                bad.append(f"{name} {f}: drawn W/L {r['drawn_wl']}, W/L of the CDL {dev.w / dev.l:.4f}")
            if r["limit_w_um"] is None:
                if r["drawn_switches"]:
                    bad.append(f"{name} {f}: no limit W although the drawn keeper switches")
                continue
            if abs(r["limit_wl"] - r["limit_w_um"] / r["l_um"]) > 1e-3 * r["limit_wl"] or \
                    abs(r["ratio"] - r["limit_w_um"] / r["drawn_w_um"]) > 1e-3 * r["ratio"]:
                bad.append(f"{name} {f}: limit W/L {r['limit_wl']} or ratio {r['ratio']} disagrees with "
                           f"limit W {r['limit_w_um']}")
            if r["at_search_top"]:
                bad.append(f"{name} {f}: switches at the top of the search ({top} x drawn)")
            elif not r["limit_w_um"] < r["fail_w_um"] <= r["limit_w_um"] * bracket * 1.001:
                bad.append(f"{name} {f}: the bisection left {r['limit_w_um']} .. {r['fail_w_um']}")
    _fail(f"{where}: {cell}:", bad)


def check_drawn(doc, cell):
    """The drawn keeper switches at every condition (hand-written and extracted)."""
    _fail(f"{cell}: the drawn keeper does not switch at",
          [f"{n}: {'; '.join(w)}" for n, w in not_switching(doc, cell).items()])


def check_margin(doc, cell, km):
    """The worst limit/drawn ratio of the conditions meets min_margin; with a condition
    where the drawn keeper does not switch there is no margin at all."""
    c = doc["cells"][cell]
    stuck = not_switching(doc, cell)
    _fail(f"{cell}: no keeper margin (required {km['min_margin']}): the drawn keeper does not switch at",
          [f"{n}: {'; '.join(w)}" for n, w in stuck.items()])
    ratios = {(n, f): r["ratio"] for n, rec in c["conditions"].items() for f, r in rec["fights"].items()}
    (wn, wf), low = min(ratios.items(), key=lambda kv: kv[1])
    _fail(f"{cell}:", [] if (c["worst"]["condition"], c["worst"]["fight"], c["margin"]) == (wn, wf, low) else
          [f"the result names worst {c['worst']} margin {c['margin']}, its conditions {wn} {wf} {low}"])
    _fail(f"{cell}:", [] if c["margin"] >= km["min_margin"] else
          [f"keeper margin {c['margin']} < {km['min_margin']} (spec.yaml keeper_margin.min_margin) at {wn} "
           f"({wf} fight)"])
    _fail(f"{cell}: the result failed:", [] if doc["pass"] else doc["failures"])


@pytest.mark.parametrize("cell", CELLS)
def test_result_holds_every_condition(cell):
    doc = result()
    check_result(doc, KM, cell, {d.name: d for d in library()[cell].devices}, [f for c, f in CASES if c == cell])


@pytest.mark.parametrize("cell", CELLS)
def test_drawn_keeper_switches_everywhere(cell):
    check_drawn(result(), cell)


@pytest.mark.parametrize("cell", CELLS)
def test_margin_meets_spec(cell):
    check_margin(result(), cell, KM)


# ---------------------------------------------------------------- planted keepers
def check_points(cell, cond, points, run_dir, **kw):
    """keeper.check_points; a failed run (ngspice, a staged netlist) fails the test with
    its message."""
    try:
        return keeper.check_points(cell, cond, points, run_dir, **kw)
    except CharError as e:
        raise Failed(f"{cell} at {cond}: {e}", pytrace=False) from None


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
    got = check_points(cell, cond, [{}], tmp_path / "run", cdl=cdl)[0]
    assert got[fight] is switches, f"{cell} {r['device']} W={factor * r['limit_w_um']:.4f} at {cond}: {got}"
    if switches:        # (a stuck output leaves the other fight's arcs unreached: not judged then)
        assert all(got.values()), f"the other keeper device (drawn) stopped switching: {got}"


@pytest.mark.parametrize("cell", CELLS)
def test_planted_extracted_keeper_fails(tmp_path, cell):
    """The extracted netlist's check: its keeper nfet (the one nfet of the keeper's L)
    drawn at twice the limit W of the fall fight's worst condition must fail there."""
    cond, rec = worst(cell, "fall")
    r = rec["fights"]["fall"]
    try:
        path = ensure_netlist(cell, "ext")
    except CharError as e:
        raise Failed(str(e), pytrace=False) from None
    fresh([path], f"build/ext/{cell}.rc.spice", f"build/ext/{cell}.rc.spice")
    src = path.read_text()
    pat = rf"nfet_g5v0d10v5 .*\bw={r['drawn_w_um']:g} l={r['l_um']:g}\b"
    lines = [x for x in src.splitlines() if re.search(pat, x)]
    assert len(lines) == 1, f"{cell}: keeper nfet (W {r['drawn_w_um']} L {r['l_um']}) not found once in " \
                            f"{path}: {lines}"
    bad = tmp_path / "planted.rc.spice"
    bad.write_text(damaged(src, lines[0], lines[0].replace(f"w={r['drawn_w_um']:g} ",
                                                          f"w={2 * r['limit_w_um']:.4f} ")))
    got = check_points(cell, cond, [{}], tmp_path / "run", ext=bad)[0]
    assert got["ext"] is False, f"{cell}: a keeper nfet of 2x the limit W in the extracted netlist switched at {cond}"
    assert got["fall"] and got["rise"], f"{cell} at {cond}: the drawn CDL beside the planted netlist: {got}"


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
    try:
        out = run_ngspice(run / "indep.cir", run)
    except CharError as e:
        raise Failed(f"{cell} {fight} at {rec['models']} {rec['temp_c']} C {rec['vdd']} V: {e}",
                     pytrace=False) from None
    val = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(y[ab]\d+_\d)\s*=\s*(\S+)", out, re.M)}
    gone = [f"y{s}{j}_{o}" for j in range(len(widths)) for o in range(2) for s in "ba" if f"y{s}{j}_{o}" not in val]
    if gone:
        pytest.fail(f"{cell} {fight}: the independent deck {run / 'indep.cir'} printed no {gone}", pytrace=False)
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
    st = settings()
    cell = library()[CELLS[0]]
    lg, vdd = Logic(cell), 3.0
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


MIN = KM.get("min_margin") if isinstance(KM.get("min_margin"), (int, float)) else 0.0   # settings() judges it


@pytest.mark.parametrize("ratio,drawn,ext,msg", [
    (MIN + 0.001, True, True, None),
    (MIN - 0.001, True, True, "keeper margin"),
    (MIN + 0.001, False, True, "does not let the output fall"),
    (MIN + 0.001, True, False, "extracted netlist"),
])
def test_margin_gate_at_its_edges(ratio, drawn, ext, msg):
    summary, fails = keeper.verdict(_record(ratio, drawn, ext), settings())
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
    doc = result()
    lines = keeper.report_lines(_latest())
    rows = [x for x in lines if x.startswith("| ") and "_" in x.split("|")[1]]
    assert len(rows) == sum(len(c["conditions"]) for c in doc["cells"].values()), \
        f"{rel(_latest())}: the report has {len(rows)} condition rows, the result " \
        f"{sum(len(c['conditions']) for c in doc['cells'].values())} conditions"
    for cell, c in doc["cells"].items():
        if c["worst"] is None:
            pytest.fail(f"{cell}: no worst condition (the drawn keeper switches nowhere): {doc['failures']}",
                        pytrace=False)
        assert any(f"| {c['worst']['condition']} (worst)" in x for x in rows), f"{cell}: no row of the worst condition"
        assert any(f"**{cell}**: worst {c['worst']['condition']}" in x and f"margin {c['margin']:.2f}" in x
                   for x in lines)


# ---------------------------------------------------------------- the seeded search
SEED_CELL, SEED_MODELS = "yarcs_c2wf_f2", "sf"


def _full_and_seeds(tmp_path_factory):
    """(the first sf condition, the full search's records of SEED_CELL there, the seeds
    the full search of the cell listed first with its keeper gives there): run once per
    session."""
    from char.testsupport import need, once as shared_once

    def build(folder):
        st = keeper.settings()
        cells = library()
        cond = next(c for c in keeper.conditions(st) if c[1] == SEED_MODELS)
        lead = next(n for n in st["cells"] if keeper.keeper_key(cells[n]) == keeper.keeper_key(cells[SEED_CELL]))
        assert lead != SEED_CELL, f"{SEED_CELL} shares no keeper with a cell listed before it"
        full = keeper.run_corner(cells[SEED_CELL], SEED_MODELS, st, folder / "full", conds=[cond])
        led = keeper.run_corner(cells[lead], SEED_MODELS, st, folder / "lead", conds=[cond])
        return cond, full, keeper.seeds(led)
    return need(shared_once(tmp_path_factory, "keeper_seeded", build))


def _strip(recs):
    return {n: {**r, "fights": {f: {k: v for k, v in x.items() if k not in ("runs", "limit_s", "fail_s")}
                                for f, x in r["fights"].items()}} for n, r in recs.items()}


@pytest.mark.parametrize("case", ["held", "lo_fails", "hi_switches", "one_fight_off"])
def test_seeded_search_gives_the_full_search_limits(tmp_path_factory, tmp_path, case):
    """A cell started from the leader's bracket gets the full search's records: from 3 runs
    a fight where the bracket holds; where it does not (planted: the lower end one grid
    step up, so it fails; the upper end one step down, so it switches; one fight's bracket
    off, the other's right) the full search runs too (14 runs) and gives the same."""
    cond, full, sd = _full_and_seeds(tmp_path_factory)
    name = cond[0]
    st = keeper.settings()
    step = st["search"]["w_max_factor"] ** (1 / 2 ** st["search"]["steps"])
    b = dict(sd[name])
    assert sorted(b) == sorted(full[name]["fights"]), f"seeds {b} for {name}"
    f0 = sorted(b)[0]
    if case == "lo_fails":
        b = {f: (hi, hi * step) for f, (lo, hi) in b.items()}
    elif case == "hi_switches":
        b = {f: (lo / step, lo) for f, (lo, hi) in b.items()}
    elif case == "one_fight_off":
        b[f0] = (b[f0][1], b[f0][1] * step)
    got = keeper.run_corner(library()[SEED_CELL], SEED_MODELS, st, tmp_path / "seeded", conds=[cond],
                            seeds={name: b})
    assert _strip(got) == _strip(full), f"{SEED_CELL} at {name}, seeds {b}: {got} vs the full search {full}"
    runs = {f: r["runs"] for f, r in got[name]["fights"].items()}
    assert set(runs.values()) == ({3} if case == "held" else {3 + 1 + st["search"]["steps"]}), runs


def test_keeper_key_tells_the_keepers_apart(tmp_path):
    """The folded weak-feedback cells share the unfolded cell's keeper key; a CDL with the
    keeper W changed has a key of its own (it is searched in full, never seeded)."""
    cells = library()
    st = keeper.settings()
    keys = {n: keeper.keeper_key(cells[n]) for n in st["cells"]}
    assert len(set(keys.values())) == 1, keys
    c = cells[SEED_CELL]
    dev = next(iter(keeper.fights(c).values()))
    text = Path(c.cdl).read_text()
    line = next(x for x in text.splitlines() if x.split() and x.split()[0] == f"X{dev.name}")
    cdl = tmp_path / f"{SEED_CELL}.cdl"
    cdl.write_text(damaged(text, line, re.sub(r"\bw=([0-9.]+)", lambda m: f"w={float(m.group(1)) + 0.005:g}", line)))
    assert keeper.keeper_key(c, cdl) != keys[SEED_CELL]


def test_seeds_only_from_a_closed_bracket():
    recs = {"x": {"fights": {"rise": {"limit_s": 2.0, "fail_s": 2.01}, "fall": {"limit_s": 16.0, "fail_s": None},
                             "other": {"limit_s": None, "fail_s": 1.0}}}}
    assert keeper.seeds(recs) == {"x": {"rise": (2.0, 2.01)}}
