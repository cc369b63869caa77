"""lib/verilog/yarcs.v: generated from the committed tt Liberty; in Icarus the C2
model follows the Liberty statetable on every input change from every state, with
the specify delays of its arcs; the tap has supply ports only.  A wrong UDP row
(planted) must fail."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import liberty, stimulus, verilog_model, vsim  # noqa: E402
from char.common import C2, TAP  # noqa: E402
from char.testsupport import damaged  # noqa: E402

MODEL = ROOT / "lib" / "verilog" / "yarcs.v"
LIB = verilog_model.DEFAULT_LIB
STEP_NS = 10.0


def model_failures(model, run_dir):
    """Icarus run of the walk vs the statetable parsed from the Liberty file."""
    lib = liberty.parse(LIB)
    inputs, rows = stimulus.statetable_of(lib)
    walk, states = stimulus.covering_walk(inputs, rows)
    want = stimulus.expected_outputs(inputs, rows, walk)
    got, changes = vsim.run_model(model, walk, STEP_NS, run_dir)
    fails = [f"step {k} A,B={walk[k]}: model Y={g}, statetable IQ={w}"
             for k, (g, w) in enumerate(zip(got, want)) if g != str(w)]
    # delays: each change of Y after step 0 comes one specify delay after its input edge
    delays, _, _ = verilog_model.arc_delays(lib, verilog_model.load_spec())
    for t_ps, v in changes:
        k = int(t_ps // (STEP_NS * 1000))
        if k == 0:
            continue
        pin = "A" if walk[k][0] != walk[k - 1][0] else "B"
        edge = "rise" if v == "1" else "fall"
        expect = round(delays[(pin, edge)] * 1000)
        if t_ps - k * STEP_NS * 1000 != expect:
            fails.append(f"step {k}: Y -> {v} {t_ps - k * STEP_NS * 1000} ps after {pin}, specify says {expect} ps")
    return fails, walk, states


def test_committed_model_is_generated_from_committed_liberty():
    assert MODEL.exists(), f"{MODEL} missing: run `make verilog lib-update`"
    fresh = verilog_model.render(LIB)
    assert MODEL.read_text() == fresh, \
        f"{MODEL} is not what char/verilog_model.py makes from {LIB.name}: run `make verilog lib-update`"


def test_model_follows_statetable_everywhere(tmp_path):
    fails, walk, states = model_failures(MODEL, tmp_path)
    assert len(states) == 6, states           # (A,B,IQ) reachable: 00/0 11/1 01/x 10/x
    assert len(walk) - 1 >= 2 * len(states)   # every state, each input toggled
    assert not fails, "\n".join(fails)


def test_model_is_positive_unate_with_liberty_delays():
    text = MODEL.read_text()
    for pin in ("A", "B"):
        assert re.search(rf"\({pin} \+=> Y\) = \(\d+\.\d+, \d+\.\d+\);", text), f"no specify path {pin} +=> Y"


def test_tap_module_has_supply_ports_only(tmp_path):
    text = MODEL.read_text()
    m = re.search(rf"module {TAP} \((.*?)\);(.*?)endmodule", text, re.S)
    assert m, f"no module {TAP}"
    assert [p.strip() for p in m.group(1).split(",")] == ["VPWR", "VGND", "VPB", "VNB"]
    body = [l.strip() for l in m.group(2).strip().splitlines() if l.strip()]
    assert body == ["inout VPWR, VGND, VPB, VNB;"], body
    tb = tmp_path / "tb.v"
    tb.write_text(f"module tb; wire p, g; {TAP} t (.VPWR(p), .VGND(g), .VPB(p), .VNB(g)); endmodule\n")
    r = subprocess.run(["iverilog", "-o", str(tmp_path / "a"), str(MODEL), str(tb)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr


def test_power_pin_variant_compiles(tmp_path):
    tb = tmp_path / "tb.v"
    tb.write_text(f"module tb; reg a, b; wire y, p, g; {C2} u (.A(a), .B(b), .Y(y), .VPWR(p), .VGND(g), "
                  f".VPB(p), .VNB(g)); endmodule\n")
    r = subprocess.run(["iverilog", "-DUSE_POWER_PINS", "-gspecify", "-o", str(tmp_path / "a"), str(MODEL),
                        str(tb)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr


@pytest.mark.parametrize("case", ["hold_1_lost", "hold_0_set", "both_high_ignored"])
def test_planted_wrong_udp_row_fails(case, tmp_path):
    text = MODEL.read_text()
    bad = {"hold_1_lost": lambda t: damaged(t, "0 1 : 1 : -;", "0 1 : 1 : 0;"),
           "hold_0_set": lambda t: damaged(t, "1 0 : 0 : -;", "1 0 : 0 : 1;"),
           "both_high_ignored": lambda t: damaged(t, "1 1 : 0 : 1;", "1 1 : 0 : -;")}[case](text)
    model = tmp_path / "bad.v"
    model.write_text(bad)
    fails, _, _ = model_failures(model, tmp_path / "run")
    assert fails, f"planted case {case} passed"


def test_planted_stale_delay_fails(tmp_path):
    """A specify delay that no longer matches the Liberty fails the timing check."""
    text = MODEL.read_text()
    m = re.search(r"\(A \+=> Y\) = \((\d+\.\d+),", text)
    bad = text[:m.start(1)] + f"{float(m.group(1)) * 2:.3f}" + text[m.end(1):]
    model = tmp_path / "bad.v"
    model.write_text(bad)
    fails, _, _ = model_failures(model, tmp_path / "run")
    assert any("specify says" in f for f in fails), fails
