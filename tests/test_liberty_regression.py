"""Liberty regression gate: a fresh characterisation of every cell's netlist at every
corner (the build's, `make char`: the runs side by side) gives every figure of the committed files within
tolerances.liberty_regression (1 %, or 0.5 ps on time tables, or the leakage bench's
resolution on leakage), compared by (cell, pin, arc, table, index); an input pin's
internal_power groups are told apart by their `when`.  The same results give the same
bytes (fixed merge order, nothing of the run in the file).  Planted cases check the gate
itself just inside and just outside its limits, also on the input-pin tables alone.
Each C-element carries its minimum critical charge (yarcs_qcrit_min_fc, fC, and
yarcs_qcrit_min_at): a fresh file's equals the engine's results read apart; the gate
compares it within the rel tolerance, and planted copies (one C2's figure doubled, all
scaled just inside and past 1 %, the place changed, the attribute or its define dropped)
show it does; the merge's bad inputs (no result, another cell's, a side run's, another
main pulse, a flip below the search) are named."""
import copy
import json
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import characterize, checks, liberty, merge  # noqa: E402
from hardness import qcrit, results  # noqa: E402
from char.common import CharError, lib_name, library, load_spec  # noqa: E402
from char.testsupport import committed_lib, damaged, logic_cells, need, netlist, once, test_jobs  # noqa: E402

SPEC = load_spec()
CORNERS = list(SPEC["corners"])
TOL = SPEC["tolerances"]["liberty_regression"]


def committed(c):
    return committed_lib(c, SPEC)


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """The build's characterisation of the current source: `make char` (a no-op when
    build/char is up to date with every netlist and script, else the runs side by side)."""
    def run(folder):
        env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
        r = subprocess.run(["make", "-C", str(ROOT), f"-j{test_jobs()}", "char"], capture_output=True, text=True,
                           env=env)
        if r.returncode != 0:
            raise CharError(f"`make char` failed: {(r.stdout + r.stderr)[-1500:]}")
        out = ROOT / "build" / "char"
        return {c: (out / f"{lib_name(c, SPEC)}.lib").read_text() for c in CORNERS}, out
    return once(tmp_path_factory, "fresh_liberty", run)


@pytest.mark.parametrize("corner", CORNERS)
def test_fresh_run_matches_committed(corner, fresh, tmp_path):
    libs, _ = need(fresh)
    f = tmp_path / "fresh.lib"
    f.write_text(libs[corner])
    fails = checks.regression(committed(corner), f, SPEC)
    assert not fails, f"{committed(corner).name} differs from a fresh run " \
        f"(`make char lib-update` if intended):\n" + "\n".join(fails[:20])


@pytest.mark.parametrize("corner", CORNERS)
def test_same_results_same_bytes(corner, fresh, tmp_path):
    """Merging the same results again, written in another order, gives the same bytes; no
    time, host or folder of the run is in the file."""
    libs, folder = need(fresh)
    src = folder / "cells"
    files = sorted(src.glob(f"*__{corner}.json"))
    random.Random(7).shuffle(files)
    dst = tmp_path / "cells"
    dst.mkdir()
    for f in files:                      # another write order, other mtimes
        (dst / f.name).write_text(f.read_text())
    again = merge.write_corner(corner, dst, tmp_path, SPEC).read_text()
    assert again == libs[corner]
    assert str(folder) not in again and str(tmp_path) not in again
    assert not re.search(r"\b(19|20)\d\d-\d\d-\d\d\b|seconds|elapsed", again)


def test_same_run_same_result(tmp_path, fresh):
    """One cell characterised again (its own run folder, another process than make's) gives
    byte-identical results to make's run of it (build/char/cells)."""
    cell, corner = "yarcs_inv_x1", CORNERS[0]
    _, out = need(fresh)
    made = out / "cells" / f"{cell}__{corner}.json"
    res = characterize.characterise(cell, netlist(cell), corner, tmp_path / "run", SPEC)
    again = characterize.write_json(res, tmp_path / "again.json").read_bytes()
    assert again == made.read_bytes(), f"{made}: make's run differs from a run of the same source again"
    assert json.loads(again)["cell"] == cell


# ---- the gate itself -------------------------------------------------------
NUM = re.compile(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?")


def scale_tables(text, factor):
    """Every number inside values(...) multiplied by factor."""
    def fix(m):
        return NUM.sub(lambda n: f"{float(n.group()) * factor:.9g}", m.group())
    return re.sub(r"values \((.*?)\);", fix, text, flags=re.S)


@pytest.mark.parametrize("factor,passes", [(1.009, True), (0.991, True), (1.011, False), (0.989, False)])
def test_gate_relative(factor, passes, tmp_path):
    base = committed(CORNERS[0])
    f = tmp_path / "scaled.lib"
    f.write_text(scale_tables(base.read_text(), factor))
    fails = checks.regression(base, f, SPEC)
    assert (not fails) == passes, f"factor {factor}: {len(fails)} failures, e.g. {fails[:2]}"


def small_value_pair(tmp_path, delta_ns):
    """Two copies with the first cell_rise entry set to 20 ps and 20 ps + delta:
    1 % of 20 ps is 0.2 ps, so the 0.5 ps floor decides."""
    text = committed(CORNERS[0]).read_text()
    m = re.search(r'cell_rise \(\w+\) \{.*?values \( \\\n\s+"([-\d.e]+)', text, re.S)
    assert m, "no cell_rise table"
    a = text[:m.start(1)] + "0.02" + text[m.end(1):]
    b = text[:m.start(1)] + f"{0.02 + delta_ns:.6f}" + text[m.end(1):]
    (tmp_path / "a.lib").write_text(a)
    (tmp_path / "b.lib").write_text(b)
    return tmp_path / "a.lib", tmp_path / "b.lib"


@pytest.mark.parametrize("delta_ps,passes", [(0.4, True), (-0.4, True), (0.6, False), (-0.6, False)])
def test_gate_absolute_on_small_values(delta_ps, passes, tmp_path):
    a, b = small_value_pair(tmp_path, delta_ps / 1000)
    fails = checks.regression(a, b, SPEC)
    assert (not fails) == passes, f"{delta_ps:+} ps on 20 ps: {fails}"


def test_gate_abs_floor_only_on_time_tables(tmp_path):
    """A 0.0004 change on a small non-time number (energy) is 1.1 % and must fail."""
    text = committed(CORNERS[0]).read_text()
    m = re.search(r'rise_power \(\w+_energy_\d+x\d+\) \{.*?values \( \\\n\s+"([-\d.e]+)', text, re.S)
    a = text[:m.start(1)] + "0.036" + text[m.end(1):]
    b = text[:m.start(1)] + "0.0364" + text[m.end(1):]
    (tmp_path / "a.lib").write_text(a)
    (tmp_path / "b.lib").write_text(b)
    assert checks.regression(tmp_path / "a.lib", tmp_path / "b.lib", SPEC)


@pytest.mark.parametrize("delta,passes", [(0.9e-6, True), (-0.9e-6, True), (1.1e-6, False), (-1.1e-6, False)])
def test_gate_leakage_floor(delta, passes, tmp_path):
    """A tie cell's leakage (0, below the bench's resolution) moved by delta: the
    resolution (1e-6 nW) decides; everywhere else 1 % does."""
    text = committed(CORNERS[0]).read_text()
    i = text.index("  cell (yarcs_tiehi)")
    j = text.index("cell_leakage_power : 0;", i)
    b = text[:j] + f"cell_leakage_power : {delta:g};" + text[j + len("cell_leakage_power : 0;"):]
    (tmp_path / "b.lib").write_text(b)
    fails = checks.regression(committed(CORNERS[0]), tmp_path / "b.lib", SPEC)
    assert (not fails) == passes, fails


@pytest.mark.parametrize("case", ["missing_arc", "sense_changed", "statetable_changed", "function_changed",
                                  "cell_missing", "tie_function_changed"])
def test_gate_structure(case, tmp_path):
    base = committed(CORNERS[0])
    text = base.read_text()
    if case == "missing_arc":
        i = text.index('      timing () {\n        related_pin : "B";')
        j = text.index("      }\n", text.index("fall_transition", i)) + len("      }\n")
        bad = text[:i] + text[j:]
    elif case == "sense_changed":
        bad = damaged(text, "positive_unate", "non_unate")
    elif case == "statetable_changed":
        bad = damaged(text, "L H : - : N", "L H : - : L")
    elif case == "function_changed":
        bad = damaged(text, 'function : "!A";', 'function : "A";')
    elif case == "tie_function_changed":
        bad = damaged(text, 'function : "1";', 'function : "0";')
    else:
        i = text.index("  cell (yarcs_buf_x2)")
        j = text.index("\n  }\n", i) + len("\n  }\n")
        bad = text[:i] + text[j:]
    f = tmp_path / "bad.lib"
    f.write_text(bad)
    assert checks.regression(base, f, SPEC), f"planted case {case} passed the regression gate"


def scale_pin_power(text, factor):
    """Only the input pins' internal power values (1-D tables in `when` groups) scaled."""
    def fix(m):
        return re.sub(r"values \((.*?)\);",
                      lambda v: NUM.sub(lambda n: f"{float(n.group()) * factor:.9g}", v.group()), m.group(), flags=re.S)
    out = re.sub(r'internal_power \(\) \{\n\s+when : .*?\n      \}\n', fix, text, flags=re.S)
    assert out != text, "no input-pin internal_power group found"
    return out


@pytest.mark.parametrize("factor,passes", [(1.009, True), (0.991, True), (1.011, False), (0.989, False)])
def test_gate_relative_on_pin_power(factor, passes, tmp_path):
    base = committed(CORNERS[0])
    f = tmp_path / "scaled.lib"
    f.write_text(scale_pin_power(base.read_text(), factor))
    fails = checks.regression(base, f, SPEC)
    assert (not fails) == passes, f"factor {factor}: {len(fails)} failures, e.g. {fails[:2]}"
    assert all("when" in x for x in fails), fails[:3]


def test_gate_pin_power_when_swapped(tmp_path):
    """The two `when` states of pin B swapped (same numbers, other states) must fail."""
    base = committed(CORNERS[0])
    t = damaged(base.read_text(), 'when : "!A & !Y";', "when : @@tmp;")
    t = damaged(t, 'when : "A & Y";', 'when : "!A & !Y";')
    t = damaged(t, "when : @@tmp;", 'when : "A & Y";')
    f = tmp_path / "swapped.lib"
    f.write_text(t)
    assert checks.regression(base, f, SPEC), "when-swapped copy passed the regression gate"


@pytest.mark.parametrize("cell", [c for c in logic_cells() if library()[c].char_kind == "comb"])
def test_gate_catches_the_ci_damaged_copy(cell, tmp_path):
    """Each new cell's "Liberty delay halved" (the CI's damaged copy) fails regression too."""
    base = committed(CORNERS[0])
    text = base.read_text()
    i = text.index(f"  cell ({cell})")
    j = text.index("\n  }\n", i)
    seg = re.sub(r"(cell_(?:rise|fall) \(\w+\) \{.*?values \()(.*?)\);",
                 lambda m: m.group(1) + NUM.sub(lambda n: f"{float(n.group()) * 0.5:.6g}", m.group(2)) + ");",
                 text[i:j], flags=re.S)
    f = tmp_path / "halved.lib"
    f.write_text(text[:i] + seg + text[j:])
    fails = checks.regression(base, f, SPEC)
    assert fails and all(cell in x for x in fails), fails[:3]


# ---- the critical charge each C-element carries ---------------------------------------
# yarcs_qcrit_min_fc (fC) and yarcs_qcrit_min_at: hardness/results.py's reading of the engine's
# results (hardness/qcrit.py), written by char/merge.py; the gate compares the figure within the rel tolerance, where it
# is exactly.  The engine's result is read here apart, from its vectors.
QCRIT_DIR = ROOT / "build" / "study" / "qcrit"
QCASE = ROOT / "tests" / "cases" / "char" / "qcrit_c2wf_tt.json"     # one engine result (C2 wf, tt)
HARD = SPEC["hardening"]
C2S = [n for n, c in library().items() if c.statetable]
QNUM = re.compile(r"(    yarcs_qcrit_min_fc : )([-\d.eE+]+);")


def engine_min(rec):
    """(fC, {(state, node, criterion) at that charge}) of an engine result at its main
    pulse over every vector; (None, set()) when no vector flipped."""
    pulse = rec["main_pulse"]
    res = [v["pulses"][pulse] | {"at": (v["state"], v["node"], v["criterion"])} for v in rec["vectors"]]
    assert not [r for r in res if r["result"] == "below"], "a vector flips below the search"
    flips = [r for r in res if r["result"] == "flip"]
    if not flips:
        return None, set()
    q = min(r["qcrit_fc"] for r in flips)
    return q, {r["at"] for r in flips if r["qcrit_fc"] == q}


def qcrit_attrs(text):
    """{cell: (fC or None, where or None)} of a Liberty text, through char/liberty.py."""
    rec = liberty.records(liberty.parse(text))
    return {c: (rec.get((c, "-", "-", "yarcs_qcrit_min_fc", ())), rec.get((c, "-", "-", "yarcs_qcrit_min_at", ())))
            for c in C2S if any(k[0] == c for k in rec)}


@pytest.mark.parametrize("corner", CORNERS)
def test_fresh_qcrit_is_the_engines_minimum(corner, fresh):
    """Each C2 of a fresh Liberty carries the minimum over every vector of its engine
    result at the corner (build/study/qcrit), and where it is; a corner outside
    spec.yaml hardening.corners carries none."""
    libs, _ = need(fresh)
    got = qcrit_attrs(libs[corner])
    assert sorted(got) == sorted(C2S)
    assert "define (yarcs_qcrit_min_fc, cell, float);" in libs[corner]
    assert "define (yarcs_qcrit_min_at, cell, string);" in libs[corner]
    for c in C2S:
        fc, at = got[c]
        if corner not in HARD["corners"]:
            assert fc is None and at is None, c
            continue
        q, where = engine_min(json.loads((QCRIT_DIR / f"{c}__{corner}.json").read_text()))
        if q is None:
            assert fc is None and at is None, f"{c}: no vector flipped, the Liberty says {fc} fC"
            continue
        assert fc == pytest.approx(q, rel=1e-5), f"{c} at {corner}: Liberty {fc} fC, engine {q} fC"
        assert tuple(at.split()) in where, f"{c} at {corner}: Liberty at {at!r}, engine at {sorted(where)}"


# the merge on one engine result (tests/cases): written, read back, and its bad inputs
CASE_CELL, CASE_CORNER = "yarcs_c2wf_f0", "tt_025C_3v30"


def case(**change):
    rec = json.loads(QCASE.read_text())
    rec.update(change)
    return rec


def no_flip(rec, states=None):
    """Every vector (of `states`, else all) made 'no flip', the summary made again from the
    vectors (hardness/qcrit.py summarise)."""
    for v in rec["vectors"]:
        if states is None or v["state"] in states:
            v["pulses"][rec["main_pulse"]] = {"result": "no flip", "qcrit_fc": None, "bracket_fc": [2000.0, None]}
    rec["summary"] = qcrit.summarise(rec["vectors"], list(rec["states"].items()), rec["pulses"])
    return rec


def merged(tmp_path, rec, spec=SPEC):
    """The Liberty text of the case's cell at the case's corner merged with `rec` as its
    engine result (None: no result file): the minima written (hardness/results.py), then
    the merge."""
    qdir = tmp_path / "qcrit"
    qdir.mkdir(exist_ok=True)
    if rec is not None:
        (qdir / f"{CASE_CELL}__{CASE_CORNER}.json").write_text(json.dumps(rec))
    results.write_minima(CASE_CORNER, qdir, spec, cells=[CASE_CELL])
    return merge.write_corner(CASE_CORNER, ROOT / "build" / "char" / "cells", tmp_path / "out", spec,
                              cells=[CASE_CELL], qcrit_dir=qdir).read_text()


def test_merge_writes_the_minimum_and_it_reads_back(tmp_path):
    rec = case()
    text = merged(tmp_path, rec)
    q, where = engine_min(rec)
    assert (q, where) == (19.8544, {("ABY=010", "N1", "transient"), ("ABY=010", "N1", "upset")})
    assert "    yarcs_qcrit_min_fc : 19.8544;\n" in text
    assert '    yarcs_qcrit_min_at : "ABY=010 N1 transient";\n' in text    # a tie: the first criterion
    assert qcrit_attrs(text) == {CASE_CELL: (19.8544, "ABY=010 N1 transient")}
    lib = checks.lib_records(tmp_path / "out" / f"{lib_name(CASE_CORNER, SPEC)}.lib")
    assert lib[("library", "-", "-", "define(yarcs_qcrit_min_fc)", ())] == "yarcs_qcrit_min_fc cell float"
    assert lib[("library", "-", "-", "define(yarcs_qcrit_min_at)", ())] == "yarcs_qcrit_min_at cell string"


def test_merge_one_state_no_flip_moves_the_minimum(tmp_path):
    """The worst state made unflippable: the minimum is the next state's."""
    rec = no_flip(case(), {"ABY=010"})
    q, where = engine_min(rec)
    assert qcrit_attrs(merged(tmp_path, rec)) == {CASE_CELL: (q, "ABY=100 YB transient")}
    assert ("ABY=100", "YB", "transient") in where


def test_merge_no_flip_anywhere_gives_a_comment(tmp_path):
    rec = no_flip(case())
    assert engine_min(rec) == (None, set())
    text = merged(tmp_path, rec)
    assert qcrit_attrs(text) == {CASE_CELL: (None, None)}
    assert "/* yarcs_qcrit_min_fc: none, no strike up to 2000 fC flipped it in any state (main pulse) */" in text
    assert "define (yarcs_qcrit_min_fc, cell, float);" in text


def test_merge_corner_outside_hardening_gives_a_comment(tmp_path):
    spec = copy.deepcopy(SPEC)
    spec["hardening"]["corners"] = [c for c in spec["hardening"]["corners"] if c != CASE_CORNER]
    text = merged(tmp_path, None, spec)
    assert qcrit_attrs(text) == {CASE_CELL: (None, None)}
    assert "/* yarcs_qcrit_min_fc: not measured at this corner (spec.yaml hardening.corners) */" in text


def below(rec):
    """The case's N1 strikes of state ABY=010 made to flip below the search, its summary
    made again from the vectors (hardness/qcrit.py summarise)."""
    for v in rec["vectors"]:
        if v["state"] == "ABY=010" and v["node"] == "N1":
            v["pulses"][rec["main_pulse"]] = {"result": "below", "qcrit_fc": None, "bracket_fc": [None, 2.0]}
    rec["summary"] = qcrit.summarise(rec["vectors"], list(rec["states"].items()), rec["pulses"])
    return rec


@pytest.mark.parametrize("bad,error", [
    ("missing", rf"{CASE_CELL}__{CASE_CORNER}.json: no critical-charge result of {CASE_CELL} at {CASE_CORNER} "
                r"\(run `make qcrit`"),
    ("not_json", rf"{CASE_CELL}__{CASE_CORNER}.json: not a critical-charge result"),
    ("other_cell", rf"holds yarcs_c2sym_f0 at {CASE_CORNER}, expected {CASE_CELL} at {CASE_CORNER}"),
    ("netlist_body", r"a side run with body 'netlist'"),
    ("other_pulse", r"main pulse 'slow', spec.yaml hardening.main_pulse is 'main'"),
    ("no_summary", r"no states, or a summary of pulse main"),
    ("below", r"state ABY=010 node N1 transient: flips below the search's bottom \(spec.yaml "
              r"hardening.search.q_min_fc 2.0 fC\)")])
def test_merge_bad_engine_result_is_named(tmp_path, bad, error):
    """A bad engine result stops the minima (hardness/results.py) with its file named, and
    the merge, without them, names the missing minima; the Liberty built before stays."""
    out = tmp_path / "out" / f"{lib_name(CASE_CORNER, SPEC)}.lib"
    out.parent.mkdir()
    out.write_text("built before\n")
    rec = {"missing": None, "not_json": "{", "other_cell": case(cell="yarcs_c2sym_f0"),
           "netlist_body": case(body="netlist"), "other_pulse": case(main_pulse="slow"),
           "no_summary": case(summary={}), "below": below(case())}[bad]
    qdir = tmp_path / "qcrit"
    qdir.mkdir()
    if rec is not None:
        (qdir / f"{CASE_CELL}__{CASE_CORNER}.json").write_text(rec if isinstance(rec, str) else json.dumps(rec))
    with pytest.raises(CharError, match=error):
        results.write_minima(CASE_CORNER, qdir, SPEC, cells=[CASE_CELL])
    assert not (qdir / f"minima__{CASE_CORNER}.json").exists()
    with pytest.raises(CharError, match=rf"minima__{CASE_CORNER}.json: no critical-charge minima at {CASE_CORNER} "
                                        r"\(run `make qcrit`"):
        merge.write_corner(CASE_CORNER, ROOT / "build" / "char" / "cells", out.parent, SPEC, cells=[CASE_CELL],
                           qcrit_dir=qdir)
    assert out.read_text() == "built before\n"


@pytest.mark.parametrize("bad,error", [
    ("other_corner", r"not the critical-charge minima of tt_025C_3v30"),
    ("cell_missing", rf"{CASE_CELL}: no minimum \(a figure with its place, or a note\): None"),
    ("figure_without_place", rf"{CASE_CELL}: no minimum .*'fc': 19.8"),
    ("garbled", r"not a file of critical-charge minima")])
def test_merge_bad_minima_are_named(tmp_path, bad, error):
    """The merge reads the minima as data: a file of another corner, a C-element missing, a
    figure without its place or a garbled file is named, and the Liberty built before stays."""
    out = tmp_path / "out" / f"{lib_name(CASE_CORNER, SPEC)}.lib"
    out.parent.mkdir()
    out.write_text("built before\n")
    qdir = tmp_path / "qcrit"
    qdir.mkdir()
    good = {"corner": CASE_CORNER, "cells": {CASE_CELL: {"fc": 19.8, "at": "ABY=010 N1 transient", "note": None}}}
    text = {"other_corner": json.dumps({**good, "corner": "ss_100C_3v00"}),
            "cell_missing": json.dumps({**good, "cells": {}}),
            "figure_without_place": json.dumps({**good, "cells": {CASE_CELL: {"fc": 19.8, "at": None, "note": None}}}),
            "garbled": json.dumps(good)[:-9]}[bad]
    (qdir / f"minima__{CASE_CORNER}.json").write_text(text)
    with pytest.raises(CharError, match=error):
        merge.write_corner(CASE_CORNER, ROOT / "build" / "char" / "cells", out.parent, SPEC, cells=[CASE_CELL],
                           qcrit_dir=qdir)
    assert out.read_text() == "built before\n"


# the gate on the attribute: planted copies of a committed Liberty
def qcrit_base():
    """A committed Liberty of a hardening corner; every C2 must carry the attribute."""
    base = committed(HARD["corners"][0])
    text = base.read_text()
    assert len(QNUM.findall(text)) == len(C2S), f"{base.name}: not every C2 carries yarcs_qcrit_min_fc " \
        f"(`make char lib-update`)"
    return base, text


def scale_qcrit(text, factor, cell=None):
    """yarcs_qcrit_min_fc multiplied by factor in every C2 (or in `cell` only)."""
    def fix(m):
        return m.group(1) + f"{float(m.group(2)) * factor:.9g};"
    if cell is None:
        return QNUM.sub(fix, text)
    i = text.index(f"  cell ({cell})")
    j = text.index("\n  }\n", i)
    return text[:i] + QNUM.sub(fix, text[i:j]) + text[j:]


@pytest.mark.parametrize("cell", C2S)
def test_gate_catches_one_c2_qcrit_doubled(cell, tmp_path):
    """One C2's critical charge doubled, the rest untouched: that cell's entry alone fails."""
    base, text = qcrit_base()
    f = tmp_path / "doubled.lib"
    f.write_text(scale_qcrit(text, 2.0, cell))
    fails = checks.regression(base, f, SPEC)
    assert len(fails) == 1 and f"('{cell}', '-', '-', 'yarcs_qcrit_min_fc', ())" in fails[0], fails


@pytest.mark.parametrize("factor,passes", [(1.009, True), (0.991, True), (1.011, False), (0.989, False)])
def test_gate_relative_on_qcrit(factor, passes, tmp_path):
    base, text = qcrit_base()
    f = tmp_path / "scaled.lib"
    f.write_text(scale_qcrit(text, factor))
    fails = checks.regression(base, f, SPEC)
    assert (not fails) == passes, f"factor {factor}: {fails[:2]}"
    assert all("yarcs_qcrit_min_fc" in x for x in fails), fails[:3]


@pytest.mark.parametrize("case_", ["where_changed", "attribute_dropped", "define_dropped"])
def test_gate_qcrit_structure(case_, tmp_path):
    base, text = qcrit_base()
    cell = C2S[-1]
    i = text.index(f"  cell ({cell})")
    seg = text[i:text.index("\n  }\n", i)]
    if case_ == "where_changed":
        old = re.search(r'    yarcs_qcrit_min_at : "(\S+) (\S+) (\S+)";', seg)
        other = "upset" if old.group(3) == "transient" else "transient"
        new = seg.replace(old.group(0), f'    yarcs_qcrit_min_at : "{old.group(1)} {old.group(2)} {other}";')
        bad = text.replace(seg, new)
    elif case_ == "attribute_dropped":
        bad = text.replace(seg, QNUM.sub("", seg))
    else:
        bad = damaged(text, "  define (yarcs_qcrit_min_at, cell, string);\n", "")
    f = tmp_path / "bad.lib"
    f.write_text(bad)
    fails = checks.regression(base, f, SPEC)
    assert fails and all("qcrit" in x for x in fails), fails
