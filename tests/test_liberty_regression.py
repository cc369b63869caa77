"""Liberty regression gate: a fresh characterisation of every cell's netlist at every
corner (the build's, `make char`: the runs side by side) gives every figure of the committed files within
tolerances.liberty_regression (1 %, or 0.5 ps on time tables, or the leakage bench's
resolution on leakage), compared by (cell, pin, arc, table, index); an input pin's
internal_power groups are told apart by their `when`.  The same results give the same
bytes (fixed merge order, nothing of the run in the file).  Planted cases check the gate
itself just inside and just outside its limits, also on the input-pin tables alone."""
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

from char import characterize, checks, merge  # noqa: E402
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


def test_same_run_same_result(tmp_path):
    """One cell characterised twice (own run folders) gives byte-identical results."""
    cell, corner = "yarcs_inv_x1", CORNERS[0]
    outs = []
    for k in range(2):
        res = characterize.characterise(cell, netlist(cell), corner, tmp_path / f"run{k}", SPEC)
        outs.append(characterize.write_json(res, tmp_path / f"r{k}.json").read_bytes())
    assert outs[0] == outs[1]
    assert json.loads(outs[0])["cell"] == cell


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
