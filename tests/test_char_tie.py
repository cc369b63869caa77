"""Tie cells: the DC test of spec.yaml characterisation.tie_dc at every corner: the output
within max_drop_v of its rail while sourcing (tie-high) or sinking (tie-low) current_ua.
The committed Liberty states each cell's figures; the gate on both sides: synthetic levels
just inside and just past the limit, and real runs at a current 5 % under and 5 % over the
cell's own limit current; a weakened tie cell fails the characterisation, named."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import characterize, logic  # noqa: E402
from char.common import CharError, cell_of, char_settings, corner, load_spec  # noqa: E402
from char.testsupport import committed_lib, logic_cells, netlist  # noqa: E402

SPEC = load_spec()
CORNERS = list(SPEC["corners"])
TIES = [c for c in logic_cells() if cell_of(c).char_kind == "tie"]
TDC = char_settings(SPEC)["tie_dc"]


def run(cell, corner_name, tmp_path, current_ua=None, net=None):
    lg = logic.Logic(cell_of(cell))
    return characterize.characterise_tie(lg, net or netlist(cell), corner(corner_name, SPEC), tmp_path, SPEC,
                                         current_ua=current_ua)["tie"]


def test_stated_values():
    """What a user of a tie cell may count on: 10 uA at 0.10 V (a fanout of gates draws pA)."""
    assert float(TDC["current_ua"]) == 10 and float(TDC["max_drop_v"]) == pytest.approx(0.10)
    assert sorted(TIES) == ["yarcs_tiehi", "yarcs_tielo"]


@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("cell", TIES)
def test_tie_meets_its_dc_test(cell, corner_name, tmp_path):
    t = run(cell, corner_name, tmp_path)
    assert not t["fails"], t["fails"]
    assert t["drop_v"] <= float(TDC["max_drop_v"]) and t["limit_current_ua"] > float(TDC["current_ua"]), t
    # the committed Liberty states the same figures
    text = committed_lib(corner_name, SPEC).read_text()
    m = re.search(rf"cell \({cell}\) \{{.*?/\* DC test .*?, (\w+) = ([\d.]+) V, ([\d.]+) mV from .*?reached at ([\d.]+) uA",
                  text, re.S)
    assert m, f"{cell}: no DC test comment in the committed Liberty"
    assert float(m.group(2)) == pytest.approx(t["y_loaded_v"], abs=2e-4)
    assert float(m.group(4)) == pytest.approx(t["limit_current_ua"], rel=0.01)


@pytest.mark.parametrize("drop,ok", [(0.099, True), (0.101, False)])
@pytest.mark.parametrize("level", [1, 0])
def test_judge_limits(level, drop, ok):
    vdd, lim = 3.3, float(TDC["max_drop_v"])
    y = vdd - drop if level else drop
    rail = level * vdd
    assert (not characterize.tie_judge(level, vdd, rail, y, lim)) == ok
    # an unloaded output off its rail fails too
    assert characterize.tie_judge(level, vdd, (vdd - 0.101) if level else 0.101, rail, lim)


@pytest.mark.parametrize("factor,ok", [(0.95, True), (1.05, False)])
@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("cell", TIES)
def test_real_runs_either_side_of_the_limit_current(cell, corner_name, factor, ok, tmp_path):
    lim = run(cell, corner_name, tmp_path / "lim")["limit_current_ua"]
    t = run(cell, corner_name, tmp_path / "run", current_ua=factor * lim)
    assert (not t["fails"]) == ok, f"{cell} {corner_name} at {factor * lim:.2f} uA (limit {lim:.2f}): {t}"


@pytest.mark.parametrize("cell", TIES)
def test_weakened_tie_fails_named(cell, tmp_path):
    """The output device's gate made 10x longer (a layout with the wrong device): the
    characterisation stops with the cell, the corner and the DC test named."""
    text = Path(netlist(cell)).read_text()
    out = logic.Logic(cell_of(cell)).out
    lines = []
    n = 0
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0][0] in "Xx" and "fet" in line and any(t.split(".")[0] == out for t in tok[1:4:2]):
            line = re.sub(r"\bl=0\.5\b", "l=5", line)
            n += 1
        lines.append(line)
    assert n >= 1, f"{cell}: no device on {out}"
    weak = tmp_path / f"{cell}.rc.spice"
    weak.write_text("\n".join(lines) + "\n")
    with pytest.raises(CharError, match=rf"{cell} at tt_025C_3v30: tie DC test .*mV from its rail"):
        characterize.characterise(cell, weak, "tt_025C_3v30", tmp_path / "run", SPEC)
