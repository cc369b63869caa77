"""OpenSTA reads each committed Liberty file (every cell) with no warning and times every
arc of every cell: in a netlist holding one of each logic cell, the delay OpenSTA
reports from each input edge is the Liberty table of the output edge the arc's sense
gives (bilinear at the set input transition and load), with that output edge.  Its power
report uses the C2's input-pin internal_power groups (`when` on the other input and Y);
damaged copies (planted) make it warn or fail.  The files read hold the library's `define`
of the C-elements' critical-charge attributes and every C-element's values (or, at a
corner not measured, its comment): OpenSTA reads those with no warning too, and warns on a
define of two arguments or a string value missing its opening quote."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import liberty, logic  # noqa: E402
from char.common import COMMITTED_LIB, lib_name, library, load_spec  # noqa: E402
from char.testsupport import damaged  # noqa: E402

SPEC = load_spec()
LIBS = [COMMITTED_LIB / f"{lib_name(c, SPEC)}.lib" for c in SPEC["corners"]]
CELLS = library()
C2 = "yarcs_c2sym_f0"
SLEW, LOAD = 0.7, 0.02


def sta(script_text, tmp_path, name="run.tcl"):
    script = tmp_path / name
    script.write_text(script_text)
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True, cwd=tmp_path)
    return r.returncode, r.stdout + r.stderr


def sta_read(lib, tmp_path):
    return sta(f"read_liberty {lib}\n" + "".join(f"report_lib_cell [get_lib_cells */{c}]\n" for c in CELLS), tmp_path,
               "read.tcl")


def carries_qcrit(text, corner):
    """The defines, and per C-element its two attributes (a hardening corner) or the
    comment saying why not: what the read below must take silently."""
    bad = [d for d in ("define (yarcs_qcrit_min_fc, cell, float);", "define (yarcs_qcrit_min_at, cell, string);")
           if f"  {d}\n" not in text]
    for name, cell in CELLS.items():
        if not cell.statetable:
            continue
        seg = text[text.index(f"  cell ({name})"):]
        seg = seg[:seg.index("\n  }\n")]
        has = re.search(r"\n    yarcs_qcrit_min_fc : [\d.eE+-]+;\n    yarcs_qcrit_min_at : \"\S+ \S+ \S+\";\n", seg)
        note = "/* yarcs_qcrit_min_fc: " in seg
        if not (has if corner in SPEC["hardening"]["corners"] and not note else note):
            bad.append(f"{name}: no yarcs_qcrit_min_fc / yarcs_qcrit_min_at pair or comment")
    return bad


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.stem)
def test_sta_reads_without_warning(lib, tmp_path):
    assert lib.exists(), f"{lib} missing: run `make char lib-update`"
    corner = next(c for c in SPEC["corners"] if lib.name == f"{lib_name(c, SPEC)}.lib")
    missing = carries_qcrit(lib.read_text(), corner)
    assert not missing, f"{lib.name} lacks the critical-charge entries (make char lib-update): {missing}"
    rc, out = sta_read(lib, tmp_path)
    bad = [l for l in out.splitlines() if "Warning" in l or "Error" in l]
    assert rc == 0 and not bad, f"{lib}: OpenSTA says:\n" + "\n".join(bad or [out[-500:]])
    for name, cell in CELLS.items():
        assert f"Cell {name}" in out, f"{name} not read"
        for p in logic.Logic(cell).senses() if cell.char_kind in ("comb", "seq") else []:
            assert re.search(rf"Cell {name}\n.*?{p} -> {cell.outputs[0]}", out, re.S), f"{name} arc {p} dropped"


def timed_design(tmp_path):
    """top.v with one instance of every cell with arcs: port <cell>_<pin> per pin."""
    ports, body = [], []
    for name, cell in CELLS.items():
        if cell.char_kind not in ("comb", "seq"):
            continue
        conns = []
        for p in cell.signal_pins:
            ports.append((("input" if p in cell.inputs else "output"), f"{name}_{p}"))
            conns.append(f".{p}({name}_{p})")
        body.append(f"  {name} u_{name} ({', '.join(conns)});")
    v = [f"module top({', '.join(n for _, n in ports)});"] + [f"  {d} {n};" for d, n in ports] + body + ["endmodule"]
    (tmp_path / "top.v").write_text("\n".join(v) + "\n")


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.stem)
def test_sta_times_every_arc(lib, tmp_path):
    timed_design(tmp_path)
    L = [f"read_liberty {lib}", "read_verilog top.v", "link_design top",
         f"set_input_transition {SLEW} [all_inputs]", f"set_load {LOAD} [all_outputs]"]
    arcs = []
    for name, cell in CELLS.items():
        if cell.char_kind not in ("comb", "seq"):
            continue
        out = cell.outputs[0]
        lg = logic.Logic(cell)
        # the input edges that move the output somewhere in the state graph (the
        # asymmetric C2's plus input B only raises Y: no B fall arc)
        moves = {(e.pin, e.edge) for s in lg.states() for i in range(len(lg.inputs))
                 for e in [lg.edge(s, i)] if e.arc}
        for p, sense in lg.senses().items():
            for edge in ("rise", "fall"):
                if (p, edge) not in moves:
                    continue
                arcs.append((name, p, out, edge, sense))
                L.append(f'puts "ARC {name} {p} {edge}"')
                L.append(f"report_checks -unconstrained -{edge}_from [get_ports {name}_{p}] "
                         f"-to [get_ports {name}_{out}] -digits 5")
    rc, text = sta("\n".join(L) + "\n", tmp_path)
    assert rc == 0 and "Warning" not in text and "Error" not in text, text[-800:]
    parsed = liberty.parse(lib)
    chunks = text.split("ARC ")[1:]
    assert len(chunks) == len(arcs)
    for (name, p, out, edge, sense), chunk in zip(arcs, chunks):
        m = re.search(rf"([\d.]+)\s+([\d.]+)\s+([v^]) u_{name}/{out} \({name}\)", chunk)
        assert m, f"{name} {p} {edge}: no path through the cell:\n{chunk[:600]}"
        out_edge = "rise" if m.group(3) == "^" else "fall"
        want_edge = edge if sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[edge]
        assert out_edge == want_edge, f"{name} {p} {edge} -> {out} {out_edge}, {sense} gives {want_edge}"
        i1, i2, rows = liberty.arc_table(parsed, name, out, p, f"cell_{want_edge}")
        want = liberty.bilinear(i1, i2, rows, SLEW, LOAD)
        assert float(m.group(2)) == pytest.approx(want, abs=2e-5), f"{name} {p} {edge}: STA {m.group(2)}, Liberty {want}"


def sta_internal_power(lib, tmp_path):
    """Internal power (W) of one C2 with toggling inputs only (OpenSTA cannot carry the
    activity through the statetable to Y, so only the input pins' tables count)."""
    (tmp_path / "top.v").write_text(f"module top(a, b, y);\n  input a, b;\n  output y;\n"
                                    f"  {C2} u1 (.A(a), .B(b), .Y(y));\nendmodule\n")
    rc, out = sta(f"read_liberty {lib}\nread_verilog top.v\nlink_design top\n"
                  "create_clock -name vclk -period 10\n"
                  "set_power_activity -input -activity 0.2 -duty 0.5\n"
                  "report_power -instances [get_cells u1] -digits 6\n", tmp_path, "power.tcl")
    rows = [l.split() for l in out.splitlines() if l.strip().endswith(" u1")]
    assert rc == 0 and rows, f"OpenSTA power report failed:\n{out[-800:]}"
    return float(rows[0][0])


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: p.stem)
def test_sta_power_uses_input_pin_tables(lib, tmp_path):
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
    "unknown_sense_inverter": ("timing_sense : negative_unate;", "timing_sense : negative_unat;"),
    "when_names_IQ": ('when : "!A & !B & !Y"', 'when : "!A & !B & !IQ"'),
    "unknown_related_pin": ('related_pin : "A";', 'related_pin : "C";'),
    "function_names_unknown_pin": ('function : "!A";', 'function : "!C";'),
    "qcrit_define_two_args": ("define (yarcs_qcrit_min_fc, cell, float);", "define (yarcs_qcrit_min_fc, cell);"),
    "qcrit_at_quote_dropped": ('    yarcs_qcrit_min_at : "', "    yarcs_qcrit_min_at : "),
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
    rc, out = sta(f"read_liberty {lib}\nreport_lib_cell [get_lib_cells */{C2}]\n", tmp_path)
    warnings = [l for l in out.splitlines() if "Warning" in l or "Error" in l]
    assert len(warnings) >= 3, f"expected a warning per fault, got:\n{out}"
