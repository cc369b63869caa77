"""Liberty regression gate: a fresh characterisation of the extracted netlist gives
every figure of the committed files within tolerances.liberty_regression (1 %, or
0.5 ps on time tables), compared by (cell, pin, arc, table, index); an input pin's
internal_power groups are told apart by their `when`.  Planted cases check the
gate itself just inside and just outside its limits, also on the input-pin tables
alone."""
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import checks, characterize  # noqa: E402
from char.common import ensure_extracted_netlist, lib_name, load_spec  # noqa: E402
from char.testsupport import committed_lib, damaged, once  # noqa: E402

SPEC = load_spec()
CORNERS = list(SPEC["corners"])
TOL = SPEC["tolerances"]["liberty_regression"]


def committed(c):
    return committed_lib(c, SPEC)


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    def run(folder):
        netlist = ensure_extracted_netlist()

        def one(c):
            out = folder / f"{lib_name(c, SPEC)}.lib"
            characterize.characterise(netlist, c, folder / "run" / c, out, SPEC)
            return c, out.read_text()
        with ThreadPoolExecutor(len(CORNERS)) as ex:   # one ngspice process per corner
            return dict(ex.map(one, CORNERS))
    return once(tmp_path_factory, "fresh_liberty", run)


@pytest.mark.parametrize("corner", CORNERS)
def test_fresh_run_matches_committed(corner, fresh, tmp_path):
    f = tmp_path / "fresh.lib"
    f.write_text(fresh[corner])
    fails = checks.regression(committed(corner), f, SPEC)
    assert not fails, f"{committed(corner).name} differs from a fresh run " \
        f"(`make char lib-update` if intended):\n" + "\n".join(fails[:20])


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
    m = re.search(r'rise_power \(yarcs_energy_4x4\) \{.*?values \( \\\n\s+"([-\d.e]+)', text, re.S)
    a = text[:m.start(1)] + "0.036" + text[m.end(1):]
    b = text[:m.start(1)] + "0.0364" + text[m.end(1):]
    (tmp_path / "a.lib").write_text(a)
    (tmp_path / "b.lib").write_text(b)
    assert checks.regression(tmp_path / "a.lib", tmp_path / "b.lib", SPEC)


@pytest.mark.parametrize("case", ["missing_arc", "sense_changed", "statetable_changed"])
def test_gate_structure(case, tmp_path):
    base = committed(CORNERS[0])
    text = base.read_text()
    if case == "missing_arc":
        i = text.index('      timing () {\n        related_pin : "B";')
        j = text.index("      }\n", text.index("fall_transition", i)) + len("      }\n")
        bad = text[:i] + text[j:]
    elif case == "sense_changed":
        bad = damaged(text, "positive_unate", "non_unate")
    else:
        bad = damaged(text, "L H : - : N", "L H : - : L")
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
