"""Extracted netlist vs Verilog model (char/simcheck.py): the same walk over every
state and input change in ngspice (one session per corner) and Icarus; sampled
outputs agree and every hold state keeps Y within 10 % of its rail for 100 ns.
Planted: the keeper's feedback cut (MNY/MPY gates off the Y net) must fail."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import simcheck  # noqa: E402
from char.common import ensure_extracted_netlist, load_spec, typical_corner  # noqa: E402

SPEC = load_spec()
CORNERS = list(SPEC["corners"])


@pytest.mark.parametrize("corner", CORNERS)
def test_netlist_agrees_with_model(corner, tmp_path):
    fails, detail = simcheck.check_corner(ensure_extracted_netlist(), corner, tmp_path, spec=SPEC)
    assert len(detail["hold_steps"]) >= 4          # every hold state (01/0 01/1 10/0 10/1) entered
    assert not fails, "\n".join(fails)


def test_walk_covers_every_state_and_toggle():
    inputs, rows, walk = simcheck.walk_from()
    seen = set()
    from char import stimulus
    q = stimulus.expected_outputs(inputs, rows, walk)
    for k in range(1, len(walk)):
        pin = 0 if walk[k][0] != walk[k - 1][0] else 1
        seen.add((walk[k - 1], q[k - 1], pin))
    assert len(seen) == 12, sorted(seen)          # 6 states x 2 inputs


def test_planted_cut_keeper_fails(tmp_path):
    src = ensure_extracted_netlist()
    text, n = simcheck.cut_keeper(src.read_text())
    assert n == 2, f"expected the two Y-gated devices (MNY, MPY), cut {n}"
    bad = tmp_path / src.name
    bad.write_text(text)
    fails, _ = simcheck.check_corner(bad, typical_corner(SPEC), tmp_path / "run", spec=SPEC)
    assert any("hold step" in f for f in fails), f"cut keeper passed the hold check: {fails}"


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
    fails, _ = simcheck.judge("t", walk, res, samples, vdd, frac, SPEC["tolerances"]["hold_state_ns"])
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
    inputs, rows, walk = simcheck.walk_from()
    cor = {"name": "tt", "vdd": 3.3, "models": "tt", "temp_c": 25}
    net = ensure_extracted_netlist()
    deck, step = simcheck.spice_deck(net, cor, walk, SPEC, str(net))
    hold = SPEC["tolerances"]["hold_state_ns"]
    for k in simcheck.hold_steps(walk):
        assert f"from={k * step:g}n to={k * step + hold:g}n" in deck
    assert step > hold
