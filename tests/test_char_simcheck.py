"""Extracted netlist of every logic cell vs its Verilog model (char/simcheck.py): the
same walk over every state and input change in ngspice (one run per cell and corner)
and Icarus; sampled outputs agree and every hold state keeps the output within 10 % of
its rail for 100 ns; a tie cell's level is its model's.  The per-cell runs are make's
(`make simcheck`: build/simcheck/<cell>__<corner>.txt and .json): the tests read them
and judge them again, and refuse a product older than any input make lists for it.
Planted (their own small decks): the C2 keeper's feedback cut must fail the hold check;
a buffer's netlist in place of an inverter's and a tie-low's in place of a tie-high's
must fail the level check."""
import json
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import simcheck, stimulus  # noqa: E402
from char.common import cell_of, corner as corner_of, load_spec, netlist_of, typical_corner  # noqa: E402
from char.testsupport import logic_cells, netlist  # noqa: E402
from products import fresh, require_fresh  # noqa: E402

SPEC = load_spec()
CORNERS = list(SPEC["corners"])
C2 = "yarcs_c2sym_f0"


SIMCHECK = ROOT / "build" / "simcheck"


def read_product(cell, corner, folder=SIMCHECK, inputs=None):
    """make's run of `cell` at `corner` (its JSON, then its .txt), refused when missing or
    older than an input make lists for it (`inputs`, default make's own list)."""
    txt, js = folder / f"{cell}__{corner}.txt", simcheck.product_json(folder, cell, corner)
    check = (lambda ps: require_fresh(ps, inputs, "simcheck")) if inputs is not None else \
        (lambda ps: fresh(ps, f"build/simcheck/{cell}__{corner}.txt", "simcheck"))
    check([js])
    d = json.loads(js.read_text())
    # a failing run leaves its JSON but no .txt: show its failures first
    assert not d["fails"], f"{js}: " + "\n".join(d["fails"])
    check([txt])
    return d, txt.read_text()


def judge_again(cell, corner, d):
    """The gate on the product's measured levels and model samples, with the walk, hold
    windows, corner and tolerances of now -> (failures, detail)."""
    lgc, walk = simcheck.walk_from(cell)
    assert [tuple(v) for v in d["walk"]] == walk, f"{cell} {corner}: the product's walk is not the walk of now"
    holds = simcheck.hold_steps(lgc, walk)
    assert d["hold_steps"] == holds, f"{cell} {corner}: hold windows {d['hold_steps']}, want {holds}"
    tol = SPEC["tolerances"]
    assert d["step_ns"] == float(tol["hold_state_ns"]) + simcheck.MARGIN_NS
    vdd = float(corner_of(corner, SPEC)["vdd"])
    assert d["vdd"] == vdd
    return simcheck.judge(f"{cell} {corner}", walk, d["res"], d["samples"], vdd, float(tol["hold_state_rail_frac"]),
                          tol["hold_state_ns"], holds, lgc.out)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", logic_cells())
def test_netlist_agrees_with_model(cell, corner):
    d, txt = read_product(cell, corner)
    source = os.environ.get("CHAR_SOURCE", "ext")
    want = netlist_of(cell, source).resolve()
    assert Path(d["netlist"]) == want, f"{cell} {corner}: make simulated {d['netlist']}, not {want}; " \
                                       f"run `make simcheck CHAR_SOURCE={source}`"
    assert Path(d["model"]) == simcheck.MODEL.resolve() and Path(d["liberty"]) == Path(simcheck.LIB_TT).resolve()
    assert txt.startswith(f"{cell} {corner}: ") and txt.rstrip().endswith("PASS"), txt
    fails, detail = judge_again(cell, corner, d)
    assert not fails, "\n".join(fails)
    kind = cell_of(cell).char_kind
    if kind == "seq":
        assert len(detail["hold_steps"]) >= 4      # every hold state (01/0 01/1 10/0 10/1) entered
    elif kind == "comb":
        assert len(detail["walk"]) - 1 >= 2         # every input change, both ways
    else:
        assert len(detail["walk"]) == 1


def test_stale_product_is_refused(tmp_path):
    """A copy of make's run older than a copy of one of its inputs fails, naming the
    product and `make simcheck`; the same copy as new as the input is read."""
    import shutil
    cell, corner = C2, typical_corner(SPEC)
    for name in (f"{cell}__{corner}.txt", f"{cell}__{corner}.json"):
        shutil.copy2(SIMCHECK / name, tmp_path / name)
    inp = tmp_path / "simcheck.py"
    shutil.copy2(ROOT / "char" / "simcheck.py", inp)
    t = inp.stat().st_mtime_ns
    for name in (f"{cell}__{corner}.txt", f"{cell}__{corner}.json"):
        os.utime(tmp_path / name, ns=(t - 10**9, t - 10**9))
    with pytest.raises(pytest.fail.Exception, match=rf"{cell}__{corner}.json: older than its input .*simcheck.py; "
                                                    r"run `make simcheck`"):
        read_product(cell, corner, tmp_path, [inp])
    for name in (f"{cell}__{corner}.txt", f"{cell}__{corner}.json"):
        os.utime(tmp_path / name, ns=(t, t))
    d, _ = read_product(cell, corner, tmp_path, [inp])
    assert d["cell"] == cell


def test_failed_run_in_product_fails():
    """A product whose levels miss the model (a sample flipped) fails when judged again."""
    d, _ = read_product(C2, typical_corner(SPEC))
    d = json.loads(json.dumps(d))
    vdd = d["vdd"]
    d["res"]["y1"] = vdd - d["res"]["y1"]
    fails, _ = judge_again(C2, typical_corner(SPEC), d)
    assert any("step 1" in f for f in fails), fails


def test_walk_covers_every_state_and_toggle():
    lgc, walk = simcheck.walk_from(C2)
    q = stimulus.expected_outputs(lgc, walk)
    seen = set()
    for k in range(1, len(walk)):
        pin = 0 if walk[k][0] != walk[k - 1][0] else 1
        seen.add((walk[k - 1], q[k - 1], pin))
    assert len(seen) == 12, sorted(seen)          # 6 states x 2 inputs


def test_planted_cut_keeper_fails(tmp_path):
    src = netlist(C2)
    text, n = simcheck.cut_keeper(src.read_text(), C2)
    assert n == 2, f"expected the two Y-gated devices (MNY, MPY), cut {n}"
    bad = tmp_path / src.name
    bad.write_text(text)
    fails, _ = simcheck.check_corner(C2, bad, typical_corner(SPEC), tmp_path / "run", spec=SPEC)
    assert any("hold step" in f for f in fails), f"cut keeper passed the hold check: {fails}"


@pytest.mark.parametrize("cell,other", [("yarcs_inv_x1", "yarcs_buf_x1"), ("yarcs_buf_x2", "yarcs_inv_x2"),
                                        ("yarcs_tiehi", "yarcs_tielo")])
def test_planted_wrong_netlist_fails(cell, other, tmp_path):
    """Another cell's extracted netlist under this cell's name (same ports by name)."""
    src = netlist(other).read_text()
    ports_other = cell_of(other).signal_pins
    ports_cell = cell_of(cell).signal_pins
    text = re.sub(rf"\b{other}\b", cell, src)
    for a, b in zip(ports_other, ports_cell):
        text = re.sub(rf"(?<![\w.]){a}(?=[\s.]|$)", b, text, flags=re.M)
    bad = tmp_path / f"{cell}.rc.spice"
    bad.write_text(text)
    fails, _ = simcheck.check_corner(cell, bad, typical_corner(SPEC), tmp_path / "run", spec=SPEC)
    assert fails and all("netlist" in f for f in fails), f"{other} passed as {cell}: {fails}"


# --- the gate's limits, on both sides and of each kind (synthetic results) -----------
@pytest.mark.parametrize("held,frac_at,ok", [
    ("0", 0.099, True), ("0", 0.101, False),     # Y=0 hold rises to 9.9 % / 10.1 % of VDD
    ("1", 0.099, True), ("1", 0.101, False),     # Y=1 hold droops by 9.9 % / 10.1 % of VDD
])
def test_hold_limit_edges(held, frac_at, ok):
    vdd, frac = 3.3, SPEC["tolerances"]["hold_state_rail_frac"]
    walk = [(0, 0), (1, 0), (1, 1), (0, 1)]
    samples = ["0", "0", "1", "1"]
    res = {f"y{k}": (vdd if s == "1" else 0.0) for k, s in enumerate(samples)}
    res.update({"lo1": 0.0, "hi1": 0.0, "lo3": vdd, "hi3": vdd})
    if held == "0":
        res["hi1"] = frac_at * vdd
    else:
        res["lo3"] = (1 - frac_at) * vdd
    fails, _ = simcheck.judge("t", walk, res, samples, vdd, frac, SPEC["tolerances"]["hold_state_ns"], [1, 3])
    assert (not fails) == ok, fails


@pytest.mark.parametrize("v_frac,model,ok", [
    (0.899, "1", False), (0.901, "1", True),     # a sampled 1 just under / over 90 % of VDD
    (0.101, "0", False), (0.099, "0", True),     # a sampled 0 just over / under 10 % of VDD
    (1.0, "0", False), (0.0, "1", False),        # the opposite level
])
def test_sample_limit_edges(v_frac, model, ok):
    vdd, frac = 3.3, SPEC["tolerances"]["hold_state_rail_frac"]
    walk = [(0, 0)] if model == "0" else [(1, 1)]
    res = {"y0": v_frac * vdd}
    fails, _ = simcheck.judge("t", walk, res, [model], vdd, frac, SPEC["tolerances"]["hold_state_ns"])
    assert (not fails) == ok, fails


def test_hold_window_is_the_spec_length():
    lgc, walk = simcheck.walk_from(C2)
    cor = {"name": "tt", "vdd": 3.3, "models": "tt", "temp_c": 25}
    net = netlist(C2)
    deck, step = simcheck.spice_deck(lgc, net, cor, walk, SPEC, str(net))
    hold = SPEC["tolerances"]["hold_state_ns"]
    steps = simcheck.hold_steps(lgc, walk)
    assert steps
    for k in steps:
        assert f"from={k * step:g}n to={k * step + hold:g}n" in deck
    assert step > hold
