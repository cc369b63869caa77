"""lib/verilog/yarcs.v: generated from the committed tt Liberty; in Icarus every logic
cell's model follows its Liberty function or statetable on every input change from every
state, with the specify delays of its arcs (the output edge's delay after each input
edge); a specify path carries the arc's sense (+=> positive_unate, -=> negative_unate);
tie cells drive their constant; tap and fill cells have supply ports only.  Planted: a
wrong UDP row, a wrong assign, a flipped path sense, a stale delay, a tie driving the
other level must fail."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import liberty, stimulus, verilog_model, vsim  # noqa: E402
from char.logic import Logic  # noqa: E402
from char.common import library, load_spec  # noqa: E402
from char.testsupport import damaged  # noqa: E402

MODEL = ROOT / "lib" / "verilog" / "yarcs.v"
LIB = verilog_model.DEFAULT_LIB
STEP_NS = 10.0
CELLS = library()
LOGIC = [n for n, c in CELLS.items() if c.char_kind]
C2 = "yarcs_c2sym_f0"
SUPPLIES = ["VPWR", "VGND", "VPB", "VNB"]


def model_failures(model, cell, run_dir):
    """Icarus run of the walk vs the function / statetable parsed from the Liberty file,
    and every output change one specify delay after its input edge."""
    lib = liberty.parse(LIB)
    lgc = stimulus.LibLogic(lib, cell)
    walk, states = stimulus.covering_walk(lgc)
    want = stimulus.expected_outputs(lgc, walk)
    got, changes = vsim.run_model(model, cell, lgc.inputs, lgc.out, walk, STEP_NS, run_dir)
    fails = [f"{cell} step {k} inputs={walk[k]}: model {lgc.out}={g}, Liberty gives {w}"
             for k, (g, w) in enumerate(zip(got, want)) if g != str(w)]
    delays, _, _, _ = verilog_model.arc_delays(lib, cell, load_spec())
    for t_ps, v in changes:
        k = int(t_ps // (STEP_NS * 1000))
        if k == 0:
            continue
        pin = next(p for i, p in enumerate(lgc.inputs) if walk[k][i] != walk[k - 1][i])
        edge = "rise" if v == "1" else "fall"
        expect = round(delays[(pin, edge)] * 1000)
        if t_ps - k * STEP_NS * 1000 != expect:
            fails.append(f"{cell} step {k}: {lgc.out} -> {v} {t_ps - k * STEP_NS * 1000} ps after {pin}, "
                         f"specify says {expect} ps")
    if lgc.inputs and len([c for c in changes if c[0] >= STEP_NS * 1000]) != sum(
            1 for k in range(1, len(want)) if want[k] != want[k - 1]):
        fails.append(f"{cell}: {len(changes)} output changes for {want}")
    return fails, walk, states


def test_committed_model_is_generated_from_committed_liberty():
    assert MODEL.exists(), f"{MODEL} missing: run `make verilog lib-update`"
    fresh = verilog_model.render(LIB)
    assert MODEL.read_text() == fresh, \
        f"{MODEL} is not what char/verilog_model.py makes from {LIB.name}: run `make verilog lib-update`"


def test_model_has_every_cell_in_list_order():
    assert re.findall(r"^module (\w+)", MODEL.read_text(), re.M) == list(CELLS)


@pytest.mark.parametrize("cell", LOGIC)
def test_model_follows_liberty_everywhere(cell, tmp_path):
    fails, walk, states = model_failures(MODEL, cell, tmp_path)
    kind = CELLS[cell].char_kind
    if kind == "seq":
        # every reachable (inputs, IQ) of the statetable: 6 for a C2 (00/0 11/1 01/x 10/x),
        # 5 for the asymmetric one (its 10 holds, its 01 resets)
        assert len(states) == len(Logic(CELLS[cell]).states()), states
    if kind != "tie":
        assert len(walk) - 1 >= 2 * len(states) - 2   # every state, each input toggled
    assert not fails, "\n".join(fails)


def _module(text, cell):
    m = re.search(rf"^module {cell} \(.*?^endmodule", text, re.S | re.M)
    assert m, f"no module {cell}"
    return m.group(0)


def sense_failures(model_text, cell):
    lib = liberty.parse(LIB)
    text = _module(model_text, cell)
    fails = []
    for pin in CELLS[cell].inputs:
        sense = liberty.timing_group(lib, cell, "Y", pin).attrs["timing_sense"]
        op = verilog_model.PATH_OP[sense]
        paths = re.findall(rf"\({pin} ([-+]?=>) Y\) = \(\d+\.\d+, \d+\.\d+\);", text)
        if paths != [op]:
            fails.append(f"{cell}: specify paths {pin} {paths} for {sense} (want {op})")
    return fails


@pytest.mark.parametrize("cell", [n for n in LOGIC if CELLS[n].char_kind != "tie"])
def test_specify_path_has_the_liberty_sense(cell):
    fails = sense_failures(MODEL.read_text(), cell)
    assert not fails, fails


@pytest.mark.parametrize("cell", [n for n, c in CELLS.items() if not c.char_kind])
def test_tap_and_fill_have_supply_ports_only(cell, tmp_path):
    m = re.search(rf"module {cell} \((.*?)\);(.*?)endmodule", MODEL.read_text(), re.S)
    assert m, f"no module {cell}"
    assert [p.strip() for p in m.group(1).split(",")] == SUPPLIES
    body = [l.strip() for l in m.group(2).strip().splitlines() if l.strip()]
    assert body == ["inout VPWR, VGND, VPB, VNB;"], body
    tb = tmp_path / "tb.v"
    tb.write_text(f"module tb; wire p, g; {cell} t (.VPWR(p), .VGND(g), .VPB(p), .VNB(g)); endmodule\n")
    r = subprocess.run(["iverilog", "-o", str(tmp_path / "a"), str(MODEL), str(tb)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr


@pytest.mark.parametrize("cell", LOGIC)
def test_power_pin_variant_compiles(cell, tmp_path):
    c = CELLS[cell]
    decl = "".join(f" reg {p.lower()};" for p in c.inputs) + "".join(f" wire {p.lower()};" for p in c.outputs)
    conns = ", ".join(f".{p}({p.lower()})" for p in c.signal_pins)
    tb = tmp_path / "tb.v"
    tb.write_text(f"module tb;{decl} wire p, g; {cell} u ({conns}, .VPWR(p), .VGND(g), .VPB(p), .VNB(g)); endmodule\n")
    r = subprocess.run(["iverilog", "-DUSE_POWER_PINS", "-gspecify", "-o", str(tmp_path / "a"), str(MODEL),
                        str(tb)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr


def _in_module(text, cell, old, new):
    mod = _module(text, cell)
    return text.replace(mod, damaged(mod, old, new))


PLANTED = {
    # the C2's UDP rows (the only UDP of the file)
    "c2_hold_1_lost": (C2, lambda t: damaged(t, "     0 1 : 1 : -;", "     0 1 : 1 : 0;")),
    "c2_hold_0_set": (C2, lambda t: damaged(t, "     1 0 : 0 : -;", "     1 0 : 0 : 1;")),
    "c2_both_high_ignored": (C2, lambda t: damaged(t, "     1 1 : 0 : 1;", "     1 1 : 0 : -;")),
    "inv_assign_wrong": ("yarcs_inv_x1", lambda t: _in_module(t, "yarcs_inv_x1", "assign Y = ~A;", "assign Y = A;")),
    "buf_assign_wrong": ("yarcs_buf_x4", lambda t: _in_module(t, "yarcs_buf_x4", "assign Y = A;", "assign Y = ~A;")),
    "tiehi_level_wrong": ("yarcs_tiehi", lambda t: _in_module(t, "yarcs_tiehi", "1'b1", "1'b0")),
    "tielo_level_wrong": ("yarcs_tielo", lambda t: _in_module(t, "yarcs_tielo", "1'b0", "1'b1")),
}


@pytest.mark.parametrize("case", sorted(PLANTED))
def test_planted_wrong_model_fails(case, tmp_path):
    cell, fn = PLANTED[case]
    text = MODEL.read_text()
    bad = fn(text)
    assert bad != text
    model = tmp_path / "bad.v"
    model.write_text(bad)
    fails, _, _ = model_failures(model, cell, tmp_path / "run")
    assert fails, f"planted case {case} passed"


@pytest.mark.parametrize("cell", ["yarcs_inv_x2", "yarcs_buf_x1", C2])
def test_planted_stale_delay_fails(cell, tmp_path):
    """A specify delay that no longer matches the Liberty fails the timing check."""
    text = MODEL.read_text()
    mod = _module(text, cell)
    m = re.search(r"\(A [-+]=> Y\) = \((\d+\.\d+),", mod)
    bad_mod = mod[:m.start(1)] + f"{float(m.group(1)) * 2:.3f}" + mod[m.end(1):]
    model = tmp_path / "bad.v"
    model.write_text(text.replace(mod, bad_mod))
    fails, _, _ = model_failures(model, cell, tmp_path / "run")
    assert any("specify says" in f for f in fails), fails


@pytest.mark.parametrize("cell,old,new", [("yarcs_inv_x1", "(A -=> Y)", "(A +=> Y)"),
                                         ("yarcs_buf_x2", "(A +=> Y)", "(A -=> Y)"),
                                         (C2, "(B +=> Y)", "(B => Y)")])
def test_planted_flipped_sense_fails(cell, old, new):
    """A specify path with the wrong sense: Icarus would not notice (it picks the delay by
    the output edge), the sense check does."""
    text = _in_module(MODEL.read_text(), cell, old, new)
    assert sense_failures(text, cell)
