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
