"""OpenSTA reads each committed Liberty file with no warning and times A->Y, B->Y;
its power report uses the input pins' internal_power groups (`when` on B/A and Y);
damaged copies (planted) make it warn or fail."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char.common import C2, COMMITTED_LIB, lib_name, load_spec  # noqa: E402
from char.testsupport import damaged  # noqa: E402

SPEC = load_spec()
LIBS = [COMMITTED_LIB / f"{lib_name(c, SPEC)}.lib" for c in SPEC["corners"]]


def sta_read(lib, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {lib}\n"
                      f"report_lib_cell [get_lib_cells */{C2}]\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True, cwd=tmp_path)
    return r.returncode, r.stdout + r.stderr


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.stem)
def test_sta_reads_without_warning(lib, tmp_path):
    assert lib.exists(), f"{lib} missing: run `make char lib-update`"
    rc, out = sta_read(lib, tmp_path)
    bad = [l for l in out.splitlines() if "Warning" in l or "Error" in l]
    assert rc == 0 and not bad, f"{lib}: OpenSTA says:\n" + "\n".join(bad or [out[-500:]])
    # the statetable cell's arcs were read, not dropped
    assert "A -> Y" in out and "B -> Y" in out, out


def sta_internal_power(lib, tmp_path):
    """Internal power (W) of one C2 with toggling inputs only (OpenSTA cannot carry the
    activity through the statetable to Y, so only the input pins' tables count)."""
    (tmp_path / "top.v").write_text(f"module top(a, b, y);\n  input a, b;\n  output y;\n"
                                    f"  {C2} u1 (.A(a), .B(b), .Y(y));\nendmodule\n")
    script = tmp_path / "power.tcl"
    script.write_text(f"read_liberty {lib}\nread_verilog top.v\nlink_design top\n"
                      "create_clock -name vclk -period 10\n"
                      "set_power_activity -input -activity 0.2 -duty 0.5\n"
                      "report_power -instances [get_cells u1] -digits 6\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True, cwd=tmp_path)
    rows = [l.split() for l in r.stdout.splitlines() if l.strip().endswith(" u1")]
    assert r.returncode == 0 and rows, f"OpenSTA power report failed:\n{r.stdout[-500:]}{r.stderr[-500:]}"
    return float(rows[0][0])


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.stem)
def test_sta_power_uses_input_pin_tables(lib, tmp_path):
    import re
    full = sta_internal_power(lib, tmp_path)
    stripped = tmp_path / "no_pin_power.lib"
    stripped.write_text(re.sub(r'      internal_power \(\) \{\n        when : .*?\n      \}\n', "",
                               lib.read_text(), flags=re.S))
    assert "when : \"B & Y\"" not in stripped.read_text()
    bare = sta_internal_power(stripped, tmp_path)
    assert full > 0 and full > bare, f"{lib.name}: internal power {full} W with the input tables, {bare} W without"


BROKEN = {
    "row_too_long": ('values ( \\\n            "', 'values ( \\\n            "9.9, '),
    "unknown_sense": ("timing_sense : positive_unate;", "timing_sense : positive_unat;"),
    "when_names_IQ": ('when : "!A & !B & !Y"', 'when : "!A & !B & !IQ"'),
    "unknown_related_pin": ('related_pin : "A";', 'related_pin : "C";'),
    "truncated": (None, None),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_sta_flags_broken_copy(case, tmp_path):
    text = LIBS[0].read_text()
    old, new = BROKEN[case]
    bad = text[:-40] if old is None else damaged(text, old, new)
    lib = tmp_path / LIBS[0].name
    lib.write_text(bad)
    rc, out = sta_read(lib, tmp_path)
    assert rc != 0 or "Warning" in out or "Error" in out, \
        f"planted case {case}: OpenSTA read the damaged file silently:\n{out[-400:]}"


def test_sta_flags_committed_broken_case(tmp_path):
    """tests/cases/char/broken_c2.lib: a hand-written file with three faults."""
    lib = ROOT / "tests" / "cases" / "char" / "broken_c2.lib"
    rc, out = sta_read(lib, tmp_path)
    warnings = [l for l in out.splitlines() if "Warning" in l or "Error" in l]
    assert len(warnings) >= 3, f"expected a warning per fault, got:\n{out}"
