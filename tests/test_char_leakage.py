"""Leakage is the cell's own, not ngspice's gmin current.

- at a ten times smaller gmin than spec.yaml's leak_gmin no committed leakage figure of
  any cell at any corner moves by more than tolerances.leakage_gmin (1 %), or the
  bench's resolution (characterisation.leak_resolution_nw); the gate's cases at
  +-0.9 % pass and +-1.1 % fail, and its floor on both sides;
- the figures at ngspice's default gmin (1e-12: the old committed ones) are larger for
  every cell with a biased junction (2x to 9x at tt, 1.1x to 1.3x at ss), and planted into the Liberty they fail
  the independent leakage bench (char/resim.py, its own instances and gmin);
- the tie cells have no biased channel: their leakage is below the resolution (0);
- the figure is the cell's, not the extracted resistors' rounding: with every resistor
  x1000 no state moves by more than 1 %, while a planted copy that reads the current at
  VDD (through the VPWR resistors, as before) finds states that move."""
import copy
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import characterize, checks  # noqa: E402
from char.common import char_settings, library, load_spec  # noqa: E402
from char.testsupport import (cell_block, committed_lib, lib_leakage, logic_cells, need, netlist, once,  # noqa: E402
                              per_cell, resim_results)
from tests import planted as planting  # noqa: E402

SPEC = load_spec()
CORNERS = list(SPEC["corners"])
LOGIC = logic_cells()
CELLS = library()
GMIN = float(char_settings(SPEC)["leak_gmin"])
DEFAULT_GMIN = 1e-12


def leak_run(tmp_path_factory, name, gmin):
    return once(tmp_path_factory, name, lambda folder: per_cell(
        lambda c, k: characterize.leakage(c, netlist(c), k, folder / f"{c}__{k}", SPEC, gmin=gmin), LOGIC, CORNERS))


@pytest.fixture(scope="module")
def tenth(tmp_path_factory):
    return leak_run(tmp_path_factory, "leak_tenth_gmin", GMIN / 10)


@pytest.fixture(scope="module")
def default(tmp_path_factory):
    return leak_run(tmp_path_factory, "leak_default_gmin", DEFAULT_GMIN)


@pytest.fixture(scope="module")
def ind(tmp_path_factory):
    return resim_results(tmp_path_factory, SPEC)


def committed_as_runs(corner):
    """The committed figures in the shape of characterize.leakage results."""
    return {c: [[w if w != "-" else "", None, v] for w, v in d.items()]
            for c, d in lib_leakage(committed_lib(corner, SPEC)).items() if c in LOGIC}


def as_runs(res):
    return {c: [[w, s, v] for w, s, v in need(r)] for c, r in res.items()}


@pytest.mark.parametrize("corner", CORNERS)
def test_smaller_gmin_changes_no_leakage_figure(corner, tenth):
    runs = as_runs(need(tenth)[corner])
    fails = checks.leakage_gmin(committed_as_runs(corner), runs, SPEC)
    assert not fails, f"gmin {GMIN:g} -> {GMIN / 10:g}:\n" + "\n".join(fails)
    assert set(runs) == set(LOGIC)


@pytest.mark.parametrize("dev,passes", [(0.009, True), (-0.009, True), (0.011, False), (-0.011, False)])
def test_gmin_gate_relative(dev, passes):
    a = {"x": [["!A", None, 0.012], ["A", None, 2.1e-5]]}
    b = {"x": [["!A", None, 0.012 * (1 + dev)], ["A", None, 2.1e-5]]}
    assert (not checks.leakage_gmin(a, b, SPEC)) == passes


@pytest.mark.parametrize("delta,passes", [(0.9e-6, True), (-0.9e-6, True), (1.1e-6, False), (-1.1e-6, False)])
def test_gmin_gate_floor(delta, passes):
    """Below the 1e-6 nW resolution (1 % of it is far under), the floor decides."""
    assert float(char_settings(SPEC)["leak_resolution_nw"]) == pytest.approx(1e-6)
    a = {"x": [["", None, 0.0]]}
    b = {"x": [["", None, delta]]}
    assert (not checks.leakage_gmin(a, b, SPEC)) == passes


@pytest.mark.parametrize("corner", CORNERS)
def test_default_gmin_figures_are_gmin_currents(corner, default):
    """At gmin 1e-12 every cell with a biased junction shows more than its own leakage,
    by more than the independent check's 5 % (2x-9x at tt, 1.1x-1.3x at ss where the
    cells leak more; the tie cells: none, both 0)."""
    ours = lib_leakage(committed_lib(corner, SPEC))
    for cell, r in need(default)[corner].items():
        for when, _, v in need(r):
            mine = ours[cell][when or "-"]
            if CELLS[cell].char_kind == "tie":
                assert v == 0 and mine == 0, f"{cell}: {v} / {mine} nW"
            else:
                assert v > 1.05 * mine, f"{cell} {when} at {corner}: {v:.4g} nW at gmin 1e-12, {mine:.4g} at {GMIN:g}"


def plant_leakage(text, cell, values):
    """The cell's leakage groups (and the mean) set to values {when: nW}."""
    s, e = cell_block(text, cell)
    seg = text[s:e]
    for when, v in values.items():
        seg, n = re.subn(rf'(when : "{re.escape(when)}";\n\s+value : )([-\d.e]+)', rf"\g<1>{v:.6g}", seg)
        assert n == 1, f"{cell}: no leakage group when {when}"
    seg = re.sub(r"(cell_leakage_power : )([-\d.e]+)", lambda m: f"{m.group(1)}{sum(values.values()) / len(values):.6g}", seg)
    return text[:s] + seg + text[e:]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", [c for c in LOGIC if CELLS[c].char_kind != "tie"])
def test_planted_gmin_dominated_leakage_fails(cell, corner, default, ind, tmp_path):
    """The figures ngspice gives at its default gmin (what was committed before), planted
    into the Liberty, fail the independent leakage bench."""
    values = {w: v for w, _, v in need(need(default)[corner][cell])}
    text = plant_leakage(committed_lib(corner, SPEC).read_text(), cell, values)
    bad = tmp_path / committed_lib(corner, SPEC).name
    bad.write_text(text)
    fails = checks.entries(bad, {cell: need(need(ind)[corner][cell])}, SPEC, only=[cell])
    assert any("leakage" in f for f in fails), f"{cell}: gmin-dominated leakage passed: {values}"


def test_old_c2_figure_fails_too(ind, tmp_path):
    """The C2's tt figures committed before this change (gmin 1e-12), as they were."""
    old = {"!A & !B & !Y": 0.0380028, "!A & B & !Y": 0.0717034, "!A & B & Y": 0.0448595,
           "A & !B & !Y": 0.0569781, "A & !B & Y": 0.0606326, "A & B & Y": 0.0448552}
    corner = "tt_025C_3v30"
    text = plant_leakage(committed_lib(corner, SPEC).read_text(), "yarcs_c2sym_f0", old)
    bad = tmp_path / committed_lib(corner, SPEC).name
    bad.write_text(text)
    r = copy.deepcopy(need(need(ind)[corner]["yarcs_c2sym_f0"]))
    fails = [f for f in checks.entries(bad, {"yarcs_c2sym_f0": r}, SPEC, only=["yarcs_c2sym_f0"]) if "leakage" in f]
    assert len(fails) == 7, fails          # six states and the mean


# ---- the leakage is the cell's, not the extracted resistors' rounding -------------------
def scaled(src, factor, out):
    """A copy of an R+C netlist with every resistor `factor` times larger: at leakage
    currents (fA to pA) their IR drop stays below a nV, so the cell leaks what it did."""
    lines = []
    for line in Path(src).read_text().splitlines():
        t = line.split()
        if t and t[0][0] in "Rr" and len(t) >= 4:
            t[3] = repr(float(t[3]) * factor)
            line = " ".join(t)
        lines.append(line)
    out.write_text("\n".join(lines) + "\n")
    return out


def planted_characterize(tmp_path, old, new, why):
    """A copy of char/characterize.py with `old` replaced by `new` (a deliberate bug)."""
    return planting.module_copy(tmp_path, "char/characterize.py", old, new, why, "tests/test_char_leakage.py")


def network_moves(mod, cell, corner, tmp_path):
    """[(when, figure, figure with every resistor x1000)] of the states that moved by more
    than tolerances.leakage_gmin between the two netlists."""
    src = netlist(cell)
    a = mod.leakage(cell, src, corner, tmp_path / "a", SPEC)
    b = mod.leakage(cell, scaled(src, 1000, tmp_path / f"{cell}.x1000.spice"), corner, tmp_path / "b", SPEC)
    rel = SPEC["tolerances"]["leakage_gmin"]["rel"]
    return [(w, x, y) for (w, _, x), (_, _, y) in zip(a, b) if not checks.within(x, y, rel, checks.leak_floor(SPEC))]


# yarcs_c2asym_f2p at ff, A = B = Y = 0: 7.4e-14 A read at VDD, 9.3e-15 A at the return;
# yarcs_inv_x2 at tt: its A = 1 figure read at VDD moved by 29 % with the resistors x1000
NETWORK_CASES = [("yarcs_c2asym_f2p", "ff_n40C_3v60"), ("yarcs_inv_x2", "tt_025C_3v30")]


@pytest.mark.parametrize("cell,corner", NETWORK_CASES)
def test_leakage_does_not_move_with_the_resistor_network(cell, corner, tmp_path):
    """Every state's figure with every extracted resistor x1000 within 1 % of the figure."""
    moved = network_moves(characterize, cell, corner, tmp_path)
    assert not moved, f"{cell} at {corner}: {moved}"


@pytest.mark.parametrize("cell,corner", NETWORK_CASES)
def test_planted_supply_side_reading_moves(cell, corner, tmp_path):
    """A copy that reads the leakage at VDD, through the VPWR resistors (as before the
    return was measured): the same comparison finds states that move."""
    mod = planted_characterize(tmp_path, 'leak_value(lk["g"], vdd, res_nw)', 'leak_value(-lk["i"], vdd, res_nw)',
                               "the leakage read at VDD, through the extracted resistors")
    assert network_moves(mod, cell, corner, tmp_path), f"{cell} at {corner}: the VDD-side reading did not move"


# ---- a leakage point Sparse cannot solve, solved by the next attempt ---------------------
def test_retry_stands_in_only_where_the_points_before_failed():
    """Sparse converged: its figure, whatever the retries say; Sparse failed: the first
    retry that converged (in RETRIES order); every attempt failed: still failed.  The
    retries never stay in the results."""
    r1, r2, r3 = (p for p, _, _ in characterize.RETRIES)
    raw = {"sanity": {"i": "0"}}
    for t, vals in (("leak11", "1234"), ("leak00", "5678"), ("leak01", "9abc"), ("leak10", "defg")):
        for p, v in zip(("", r1, r2, r3), vals):
            raw[p + t] = {"g": v}
    failed = {"leak00", "leak01", r1 + "leak01", "leak10", r1 + "leak10", r2 + "leak10", r3 + "leak10",
              r1 + "leak11"}
    got, left = characterize.pick_leak(raw, failed)
    assert got == {"sanity": {"i": "0"}, "leak11": {"g": "1"}, "leak00": {"g": "6"}, "leak01": {"g": "b"},
                   "leak10": {"g": "d"}}
    assert {t for t in left if t.startswith("leak")} == {"leak10"}


def test_retries_differ_from_the_first_attempt():
    """Each retry changes the solver or the tolerance of the leakage point (a retry equal
    to the first attempt would fail where it does)."""
    opts = characterize.leak_options()
    seen = {(characterize.OP_SOLVER, opts)}
    for p, solver, override in characterize.RETRIES:
        o = opts if override is None else __import__("re").sub(r"\breltol=\S+", override, opts)
        assert (solver, o) not in seen, p
        seen.add((solver, o))
