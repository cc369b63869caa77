"""Independent re-simulation (char/resim.py) against the committed Liberty files, for
every cell of the cell list at every corner.

- every arc (delay, transition, internal energy) at an off-grid point lies within
  tolerances.arc_resim of the bilinear table value; the gate's cases at +-4.9 %
  pass and at +-5.1 % fail, and its absolute floors (2 ps, 1 fJ) on both sides;
- every Liberty entry type of every cell (delay, transition, capacitance, internal
  power, leakage, timing_sense, function / statetable, tie level and DC test,
  limits, index values, area, supply pins) agrees with the independent runs and
  spec.yaml; damaged copies must fail: for the C2 the cases kept from before (factor
  2, halved delay, swapped rise/fall, flipped sense, min for max, wrong statetable
  row, input-pin power cases, ...), for every new cell its "Liberty delay halved"
  (the CI's damaged copy), a factor-2 delay, swapped rise and fall, a flipped
  timing_sense, a min put for a max, a wrong function;
- the input pins' internal power (toggles that leave the output unchanged, per
  `when` state) agrees with the independent bench within 5 % or the 1 fJ floor;
- the charge method of the pin capacitance agrees with an AC quasi-static integral.
"""
import copy
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import checks, liberty, logic, resim  # noqa: E402
from char.common import library, load_spec  # noqa: E402
from char.testsupport import cell_block, committed_lib, damaged, logic_cells, need, resim_results  # noqa: E402

SPEC = load_spec()
CORNERS = list(SPEC["corners"])
TOL = SPEC["tolerances"]["arc_resim"]
CELLS = library()
LOGIC = logic_cells()
TIMED = [n for n in LOGIC if CELLS[n].char_kind in ("comb", "seq")]
TIES = [n for n in LOGIC if CELLS[n].char_kind == "tie"]
NEW_TIMED = [n for n in TIMED if CELLS[n].char_kind == "comb"]
C2 = "yarcs_c2sym_f0"


def committed(c):
    return committed_lib(c, SPEC)


@pytest.fixture(scope="module")
def ind(tmp_path_factory):
    return resim_results(tmp_path_factory, SPEC)


def one(ind, corner, cell):
    return need(need(ind)[corner][cell])


def all_of(ind, corner):
    return {c: one(ind, corner, c) for c in LOGIC}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", TIMED)
def test_arcs_match_independent_bench(cell, corner, ind):
    fails = checks.resim(committed(corner), one(ind, corner, cell), SPEC)
    assert not fails, "\n".join(fails)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", list(CELLS))
def test_every_entry_type_matches(cell, corner, ind):
    inds = {cell: one(ind, corner, cell)} if cell in LOGIC else {}
    fails = checks.entries(committed(corner), inds, SPEC, only=[cell])
    assert not fails, "\n".join(fails)


# ---- the re-simulation gate at its limits ----------------------------------
@pytest.mark.parametrize("dev,passes", [(0.049, True), (-0.049, True), (0.051, False), (-0.051, False)])
@pytest.mark.parametrize("cell", [C2, "yarcs_buf_x1"])
def test_resim_gate_limits(cell, dev, passes, ind):
    """Independent values moved so the Liberty deviates from them by exactly dev (every
    value here is larger than its floor x 20, so the relative limit decides)."""
    corner = CORNERS[0]
    lib = liberty.parse(committed(corner))
    moved = copy.deepcopy(one(ind, corner, cell))
    x, y = moved["slew_ns"], moved["load_pf"]
    for (pin, edge), m in moved["arcs"].items():
        for qty, table in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition"),
                           ("energy", f"{edge}_power")):
            i1, i2, rows = liberty.arc_table(lib, cell, "Y", pin, table)
            m[qty] = liberty.bilinear(i1, i2, rows, x, y) / (1 + dev)
            assert abs(0.051 * m[qty]) > (TOL["abs_ns"] if qty != "energy" else SPEC["tolerances"]["arc_energy_abs_pj"])
    fails = checks.resim(committed(corner), moved, SPEC)
    assert (not fails) == passes, f"deviation {dev:+.1%}: {fails[:2]}"


def test_resim_check_point_is_off_the_grid():
    x, y = resim.check_point(SPEC)
    lib = SPEC["liberty"]
    assert x not in lib["index_1_input_transition_ns"] and y not in lib["index_2_output_load_pf"]
    i1 = sorted(lib["index_1_input_transition_ns"])
    assert any(a < x < b and abs(x * x - a * b) < 1e-3 * a * b for a, b in zip(i1, i1[1:])), "mid of a table cell"


def _set_table(text, cell, related, table, value):
    """Liberty text with every entry of one table of `cell` set to value."""
    s, e = cell_block(text, cell)
    seg = text[s:e]
    i = seg.index(f'related_pin : "{related}";')
    j = seg.index(f"{table} (", i)
    k = seg.index("values (", j)
    end = seg.index(");", k)
    n1, n2 = len(SPEC["liberty"]["index_1_input_transition_ns"]), len(SPEC["liberty"]["index_2_output_load_pf"])
    rows = ", \\\n".join('"' + ", ".join([f"{value:g}"] * n2) + '"' for _ in range(n1))
    seg = seg[:k] + f"values ( \\\n{rows}" + seg[end:]
    return text[:s] + seg + text[e:]


@pytest.mark.parametrize("qty,table,base,delta,passes", [
    ("delay", "cell_rise", 0.020, 0.0019, True), ("delay", "cell_rise", 0.020, -0.0019, True),
    ("delay", "cell_rise", 0.020, 0.0021, False), ("delay", "cell_rise", 0.020, -0.0021, False),
    ("energy", "rise_power", 0.010, 0.0009, True), ("energy", "rise_power", 0.010, -0.0009, True),
    ("energy", "rise_power", 0.010, 0.0011, False), ("energy", "rise_power", 0.010, -0.0011, False)])
def test_resim_gate_floors(qty, table, base, delta, passes, tmp_path):
    """A table set to a small value (5 % of it is under the floor) vs an independent value
    base + delta: the 2 ps (delay) and 1 fJ (arc energy) floors decide."""
    corner, cell = CORNERS[0], "yarcs_inv_x1"
    bad = tmp_path / committed(corner).name
    bad.write_text(_set_table(committed(corner).read_text(), cell, "A", table, base))
    lib = liberty.parse(bad)
    m = {}
    for q, t in (("delay", "cell_rise"), ("slew", "rise_transition"), ("energy", "rise_power")):
        i1, i2, rows = liberty.arc_table(lib, cell, "Y", "A", t)
        m[q] = liberty.bilinear(i1, i2, rows, *resim.check_point(SPEC))
    assert m[qty] == pytest.approx(base)
    m[qty] = base + delta
    x, y = resim.check_point(SPEC)
    moved = {"cell": cell, "slew_ns": x, "load_pf": y, "arcs": {("A", "rise"): m}}
    fails = checks.resim(bad, moved, SPEC)
    assert (not fails) == passes, f"{qty} {base} vs {base + delta}: {fails}"


# ---- the input-pin power gate at its limits ---------------------------------
def _pin_table_value(lib, pin, edge, when, x):
    g, = [g for w, g in liberty.pin_power_groups(lib, C2, pin).items()
          if logic.when_levels(w) == logic.when_levels(when)]
    i1, _, rows = liberty.table_values(g.find(f"{edge}_power")[0])
    return liberty.interp1(i1, rows[0], x)


@pytest.mark.parametrize("corner", CORNERS)
def test_pin_power_matches_independent_bench(corner, ind):
    r = one(ind, corner, C2)
    fails = checks.pin_power(committed(corner), r, SPEC)
    assert not fails, "\n".join(fails)
    assert len(r["pin_energy"]) == 8, sorted(r["pin_energy"])


@pytest.mark.parametrize("dev,passes", [(0.049, True), (-0.049, True), (0.051, False), (-0.051, False)])
def test_pin_power_gate_relative(dev, passes, ind):
    """Every independent value moved so the Liberty deviates from it by exactly dev
    (|dev * value| > the floor on every measured value: the relative limit decides)."""
    corner = CORNERS[0]
    lib = liberty.parse(committed(corner))
    moved = copy.deepcopy(one(ind, corner, C2))
    for (pin, edge, when) in moved["pin_energy"]:
        v = _pin_table_value(lib, pin, edge, when, moved["slew_ns"])
        moved["pin_energy"][(pin, edge, when)] = v / (1 + dev)
        assert abs(0.051 * v / (1 + dev)) > checks.pin_energy_floor(SPEC), "floor would decide"
    fails = checks.pin_power(committed(corner), moved, SPEC)
    assert (not fails) == passes, f"deviation {dev:+.1%}: {fails[:2]}"


@pytest.mark.parametrize("delta_fj,passes", [(0.9, True), (-0.9, True), (1.1, False), (-1.1, False)])
def test_pin_power_gate_floor(delta_fj, passes, ind, tmp_path):
    """A Liberty table set to 10 fJ (5 % = 0.5 fJ, under the floor) vs an independent
    value 10 fJ + delta: the 1 fJ floor decides."""
    corner = CORNERS[0]
    floor = checks.pin_energy_floor(SPEC)
    assert floor == pytest.approx(0.001)
    text = committed(corner).read_text()
    s, e = cell_block(text, C2)
    i = text.index(PIN_POWER["B"][1], s)
    j = text.index("values (", text.index("rise_power", i))
    k = text.index(");", j)
    n1 = len(SPEC["liberty"]["index_1_input_transition_ns"])
    text = text[:j] + 'values ("' + ", ".join(["0.01"] * n1) + text[k - 1:]
    bad = tmp_path / committed(corner).name
    bad.write_text(text)
    moved = copy.deepcopy(one(ind, corner, C2))
    moved["pin_energy"][("B", "rise", "A & Y")] = 0.010 + delta_fj / 1000
    fails = checks.pin_power(bad, moved, SPEC)
    assert (not fails) == passes, f"{delta_fj:+} fJ on 10 fJ: {fails}"


@pytest.mark.parametrize("corner", CORNERS)
def test_pin_power_gate_catches_factor_2_on_every_value(corner, ind):
    rel, floor = TOL["rel"], checks.pin_energy_floor(SPEC)
    for key, v in one(ind, corner, C2)["pin_energy"].items():
        for f in (2.0, 0.5):
            assert not checks.within(v, f * v, rel, floor), f"{corner} {key}: x{f} on {v:.5f} pJ passes"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", TIMED)
def test_arc_gate_catches_factor_2_on_every_arc(cell, corner, ind):
    """Every independent delay, transition and energy is far enough above its floor that
    a factor of 2 or 1/2 fails (a near-zero energy, |E| < 2 fJ, is listed, not hidden)."""
    floor_e = SPEC["tolerances"]["arc_energy_abs_pj"]
    small = []
    for key, m in one(ind, corner, cell)["arcs"].items():
        for qty in ("delay", "slew", "energy"):
            v = m[qty]
            fl = floor_e if qty == "energy" else TOL["abs_ns"]
            for f in (2.0, 0.5):
                if checks.within(v, f * v, TOL["rel"], fl):
                    assert qty == "energy", f"{cell} {corner} {key} {qty} x{f} on {v:.5f} passes"
                    small.append((key, round(v * 1000, 2)))
    assert len(small) <= 2, f"{cell} {corner}: energies within the floor's reach (fJ): {small}"


# ---- planted damaged copies: each must fail the entry checks ----------------
def _scale_group_tables(text, group_start, tables, factor):
    """Multiply the values of `tables` inside the group starting at group_start."""
    i = text.index(group_start)
    end = text.index("\n      }\n", i)
    seg = text[i:end]
    for t in tables:
        j = seg.index(f"{t} (")
        k = seg.index(");", seg.index("values", j))
        body = re.sub(r"-?\d+\.?\d*(?:e-?\d+)?",
                      lambda n: f"{float(n.group()) * factor:.6g}", seg[seg.index("values", j) + 6:k])
        seg = seg[:seg.index("values", j) + 6] + body + seg[k:]
    return text[:i] + seg + text[end:]


def _swap_tables(text, group_start, a, b):
    i = text.index(group_start)
    end = text.index("\n      }\n", i)
    seg = text[i:end].replace(f"{a} (", "@@tmp (").replace(f"{b} (", f"{a} (").replace("@@tmp (", f"{b} (")
    return text[:i] + seg + text[end:]


TIMING_A = '      timing () {\n        related_pin : "A";'
POWER_A = '      internal_power () {\n        related_pin : "A";'
PIN_POWER = {  # the two `when` groups of each input pin of the C2
    "A": ('      internal_power () {\n        when : "!B & !Y";', '      internal_power () {\n        when : "B & Y";'),
    "B": ('      internal_power () {\n        when : "!A & !Y";', '      internal_power () {\n        when : "A & Y";'),
}


def _swap_when(text, pin):
    lo, hi = (g.split("when : ")[1] for g in PIN_POWER[pin])
    t = damaged(text, f"when : {lo}", "when : @@tmp;")
    t = damaged(t, f"when : {hi}", f"when : {lo}")
    return damaged(t, "when : @@tmp;", f"when : {hi}")


def _drop_group(text, start):
    i = text.index(start)
    end = text.index("\n      }\n", i) + len("\n      }")
    return text[:i] + text[end + 1:]


def _num(text, pattern, fn):
    m = re.search(pattern, text, re.S)
    assert m, f"planted case: {pattern!r} not found"
    return text[:m.start(2)] + fn(float(m.group(2))) + text[m.end(2):]


def plant_c2(case, text):
    """Damage of the C2's cell group (text = that group only)."""
    if case == "delay_x2":
        return _scale_group_tables(text, TIMING_A, ["cell_rise"], 2.0)
    if case == "delay_halved":                       # the CI's damaged copy
        for start in (TIMING_A, TIMING_A.replace('"A"', '"B"')):
            text = _scale_group_tables(text, start, ["cell_rise", "cell_fall"], 0.5)
        return text
    if case == "delay_rise_fall_swapped":
        return _swap_tables(text, TIMING_A, "cell_rise", "cell_fall")
    if case == "transition_x2":
        return _scale_group_tables(text, TIMING_A, ["fall_transition"], 2.0)
    if case == "transition_rise_fall_swapped":
        return _swap_tables(text, TIMING_A, "rise_transition", "fall_transition")
    if case == "sense_flipped":
        return damaged(text, "timing_sense : positive_unate;", "timing_sense : negative_unate;")
    if case == "capacitance_x2":
        return _num(text, r"(pin \(B\) \{\n\s+direction : input;\n\s+capacitance : )([\d.e-]+)",
                    lambda v: f"{v * 2:.6g}")
    if case == "capacitance_min_for_max":
        # the smallest charge per volt over B's edges (a hold toggle) in place of the largest
        return _num(text, r"(pin \(B\) \{\n\s+direction : input;\n\s+capacitance : )([\d.e-]+)",
                    lambda v: "@MIN_B@")
    if case == "rise_capacitance_halved":
        return _num(text, r"(pin \(A\) \{.*?rise_capacitance : )([\d.e-]+)", lambda v: f"{v / 2:.6g}")
    if case == "power_x2":
        return _scale_group_tables(text, POWER_A, ["rise_power"], 2.0)
    if case == "power_rise_fall_swapped":
        return _swap_tables(text, POWER_A, "rise_power", "fall_power")
    if case == "pin_power_x2":                      # A fall in state B & Y, times 2
        return _scale_group_tables(text, PIN_POWER["A"][1], ["fall_power"], 2.0)
    if case == "pin_power_halved":                  # B rise in state A & Y (smallest |value|)
        return _scale_group_tables(text, PIN_POWER["B"][1], ["rise_power"], 0.5)
    if case == "pin_power_rise_fall_swapped_A":
        return _swap_tables(text, PIN_POWER["A"][0], "rise_power", "fall_power")
    if case == "pin_power_rise_fall_swapped_B":
        return _swap_tables(text, PIN_POWER["B"][1], "rise_power", "fall_power")
    if case == "pin_power_when_swapped_A":
        return _swap_when(text, "A")
    if case == "pin_power_when_swapped_B":
        return _swap_when(text, "B")
    if case == "pin_power_group_missing":
        return _drop_group(text, PIN_POWER["A"][1])
    if case == "pin_power_when_names_switching_state":   # A toggles with B & !Y switch Y
        return damaged(text, 'when : "B & Y";', 'when : "B & !Y";')
    if case == "pin_power_when_names_IQ":            # OpenSTA reads this silently
        return damaged(text, 'when : "B & Y";', 'when : "B & IQ";')
    if case == "leakage_x2":
        return _num(text, r'(when : "!A & B & !Y";\n\s+value : )([\d.e-]+)', lambda v: f"{v * 2:.6g}")
    if case == "leakage_states_swapped":
        t = damaged(text, 'when : "!A & B & !Y";', "@@tmp")
        t = damaged(t, 'when : "!A & B & Y";', 'when : "!A & B & !Y";')
        return damaged(t, "@@tmp", 'when : "!A & B & Y";')
    if case == "cell_leakage_x2":
        return _num(text, r"(\n    cell_leakage_power : )([\d.e-]+)", lambda v: f"{v * 2:.6g}")
    if case == "area_wrong":
        return _num(text, r"(cell \(yarcs_c2sym_f0\) \{\n\s+area : )([\d.e-]+)", lambda v: f"{v + 0.48 * 4.07:.6g}")
    if case == "statetable_row_wrong":
        return damaged(text, "L H : - : N", "L H : - : L")
    if case == "statetable_output_not_IQ":
        return damaged(text, 'state_function : "IQ";', 'state_function : "A";')
    if case == "max_capacitance_min_for_max":
        return damaged(text, "max_capacitance : 0.08;", "max_capacitance : 0.002;")
    if case == "max_transition_min_for_max":          # on pin A
        return damaged(text, "\n      max_transition : 3.75;", "\n      max_transition : 0.1;")
    raise KeyError(case)


PLANTED_C2 = ["delay_x2", "delay_halved", "delay_rise_fall_swapped", "transition_x2",
              "transition_rise_fall_swapped", "sense_flipped", "capacitance_x2", "capacitance_min_for_max",
              "rise_capacitance_halved", "power_x2", "power_rise_fall_swapped",
              "pin_power_x2", "pin_power_halved", "pin_power_rise_fall_swapped_A", "pin_power_rise_fall_swapped_B",
              "pin_power_when_swapped_A", "pin_power_when_swapped_B", "pin_power_group_missing",
              "pin_power_when_names_switching_state", "pin_power_when_names_IQ", "leakage_x2",
              "leakage_states_swapped", "cell_leakage_x2", "area_wrong", "statetable_row_wrong",
              "statetable_output_not_IQ", "max_capacitance_min_for_max", "max_transition_min_for_max"]


def plant_in_cell(text, cell, fn):
    s, e = cell_block(text, cell)
    seg = fn(text[s:e])
    assert seg != text[s:e], f"planted case left {cell} unchanged"
    return text[:s] + seg + text[e:]


def check_planted(text, corner, inds, cell, tmp_path):
    bad = tmp_path / committed(corner).name
    bad.write_text(text)
    return checks.entries(bad, inds, SPEC, only=[cell])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("case", PLANTED_C2)
def test_planted_damage_fails_c2(case, corner, ind, tmp_path):
    r = one(ind, corner, C2)
    text = plant_in_cell(committed(corner).read_text(), C2, lambda t: plant_c2(case, t))
    if "@MIN_B@" in text:
        smallest = min(s["pin_cap"] for s in r["steps"] if s["pin"] == "B")
        text = text.replace("@MIN_B@", f"{smallest:.6g}")
    fails = check_planted(text, corner, {C2: r}, C2, tmp_path)
    assert fails, f"planted case {case} passed the entry checks"


def test_planted_default_max_transition_fails(ind, tmp_path):
    corner = CORNERS[0]
    text = damaged(committed(corner).read_text(), "default_max_transition : 3.75;", "default_max_transition : 0.1;")
    assert check_planted(text, corner, all_of(ind, corner), C2, tmp_path)


def plant_comb(case, text, cell):
    """Damage of a combinational cell's group (text = that group only)."""
    sense = logic.Logic(CELLS[cell]).senses()["A"]
    if case == "delay_halved":                      # the CI's damaged copy
        return _scale_group_tables(text, TIMING_A, ["cell_rise", "cell_fall"], 0.5)
    if case == "delay_x2":
        return _scale_group_tables(text, TIMING_A, ["cell_rise"], 2.0)
    if case == "delay_fall_x2":
        return _scale_group_tables(text, TIMING_A, ["cell_fall"], 2.0)
    if case == "delay_rise_fall_swapped":
        return _swap_tables(text, TIMING_A, "cell_rise", "cell_fall")
    if case == "transition_rise_fall_swapped":
        return _swap_tables(text, TIMING_A, "rise_transition", "fall_transition")
    if case == "power_rise_fall_swapped":
        return _swap_tables(text, POWER_A, "rise_power", "fall_power")
    if case == "power_x2":
        return _scale_group_tables(text, POWER_A, ["rise_power"], 2.0)
    if case == "sense_flipped":
        other = {"negative_unate": "positive_unate", "positive_unate": "negative_unate"}[sense]
        return damaged(text, f"timing_sense : {sense};", f"timing_sense : {other};")
    if case == "function_wrong":
        f = logic.Logic(CELLS[cell]).expr
        return damaged(text, f'function : "{f}";', f'function : "{"A" if f.startswith("!") else "!A"}";')
    if case == "capacitance_x2":
        return _num(text, r"(pin \(A\) \{\n\s+direction : input;\n\s+capacitance : )([\d.e-]+)",
                    lambda v: f"{v * 2:.6g}")
    if case == "max_capacitance_min_for_max":
        return damaged(text, "max_capacitance : 0.08;", "max_capacitance : 0.002;")
    if case == "max_transition_min_for_max":
        return damaged(text, "\n      max_transition : 3.75;", "\n      max_transition : 0.1;")
    if case == "leakage_x2":
        return _num(text, r'(when : "!A";\n\s+value : )([\d.e-]+)', lambda v: f"{v * 2:.6g}")
    if case == "leakage_states_swapped":
        t = damaged(text, 'when : "!A";', "@@tmp")
        t = damaged(t, 'when : "A";', 'when : "!A";')
        return damaged(t, "@@tmp", 'when : "A";')
    if case == "leakage_state_dropped":
        return re.sub(r'    leakage_power \(\) \{\n      when : "A";.*?\n    \}\n', "", text, flags=re.S)
    if case == "area_wrong":
        return _num(text, rf"(cell \({cell}\) \{{\n\s+area : )([\d.e-]+)", lambda v: f"{v + 0.48 * 4.07:.6g}")
    raise KeyError(case)


PLANTED_COMB = ["delay_halved", "delay_x2", "delay_fall_x2", "delay_rise_fall_swapped",
                "transition_rise_fall_swapped", "power_rise_fall_swapped", "power_x2", "sense_flipped",
                "function_wrong", "capacitance_x2", "max_capacitance_min_for_max", "max_transition_min_for_max",
                "leakage_x2", "leakage_state_dropped", "area_wrong"]
# a buffer leaks the same in both states (one off n and one off p device of equal W
# each time): swapping its two states is no damage, so that case is the inverters'
INVERTERS = [n for n in NEW_TIMED if logic.Logic(CELLS[n]).senses()["A"] == "negative_unate"]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell,case", [(c, k) for c in NEW_TIMED for k in PLANTED_COMB]
                         + [(c, "leakage_states_swapped") for c in INVERTERS])
def test_planted_damage_fails_comb(cell, case, corner, ind, tmp_path):
    text = plant_in_cell(committed(corner).read_text(), cell, lambda t: plant_comb(case, t, cell))
    fails = check_planted(text, corner, {cell: one(ind, corner, cell)}, cell, tmp_path)
    assert fails, f"planted case {case} of {cell} passed the entry checks"


def _tie_number(t, k, factor):
    """The k-th figure of the DC test comment scaled (0 current, 1 volts, 2 drop, 4 limit current)."""
    m = re.search(r"/\* DC test .*?: \w+ ([\d.]+) uA, \w+ = ([\d.]+) V, ([\d.]+) mV from \w+ \(limit ([\d.]+) mV\); "
                  r"the limit is reached at ([\d.]+) uA", t)
    assert m, "no DC test comment"
    return t[:m.start(k + 1)] + f"{float(m.group(k + 1)) * factor:.4f}" + t[m.end(k + 1):]


PLANTED_TIE = {
    "dc_drop_x2": lambda t, lvl: _tie_number(t, 2, 2.0),
    "dc_limit_current_halved": lambda t, lvl: _tie_number(t, 4, 0.5),
    "dc_output_off": lambda t, lvl: _tie_number(t, 1, 0.9 if lvl else 2.0),
    "function_flipped": lambda t, lvl: damaged(t, f'function : "{lvl}";', f'function : "{1 - lvl}";'),
    "area_wrong": lambda t, lvl: re.sub(r"(area : )([\d.e-]+)", lambda m: f"{m.group(1)}{float(m.group(2)) + 1.9536:.6g}",
                                        t, count=1),
    "pg_pin_missing": lambda t, lvl: re.sub(r"    pg_pin \(VNB\) \{.*?\n    \}\n", "", t, flags=re.S),
    "leakage_state_added": lambda t, lvl: damaged(t, "    leakage_power () {\n      value",
                                                  '    leakage_power () {\n      when : "A";\n      value'),
}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("case", sorted(PLANTED_TIE))
@pytest.mark.parametrize("cell", TIES)
def test_planted_damage_fails_tie(cell, case, corner, ind, tmp_path):
    lvl = logic.Logic(CELLS[cell]).tie_level
    text = plant_in_cell(committed(corner).read_text(), cell, lambda t: PLANTED_TIE[case](t, lvl))
    fails = check_planted(text, corner, {cell: one(ind, corner, cell)}, cell, tmp_path)
    assert fails, f"planted case {case} of {cell} passed the entry checks"


def test_planted_tie_resistor_bench_fails(ind, tmp_path):
    """The independent DC test: an output that sat just inside the limit voltage under the
    resistor passes, just outside fails (the gate on both sides)."""
    corner = CORNERS[0]
    vdd = float(SPEC["corners"][corner]["vdd"])
    d = float(SPEC["characterisation"]["tie_dc"]["max_drop_v"])
    for cell in TIES:
        lvl = logic.Logic(CELLS[cell]).tie_level
        v_lim = vdd - d if lvl else d
        for dv, ok in ((0.001, True), (-0.001, False)):
            r = copy.deepcopy(one(ind, corner, cell))
            r["tie"]["y_resistor_volts"] = v_lim + (dv if lvl else -dv)
            fails = [f for f in checks.entries(committed(corner), {cell: r}, SPEC, only=[cell])
                     if "under the resistor" in f]
            assert (not fails) == ok, f"{cell} output {r['tie']['y_resistor_volts']:.4f} V: {fails}"


# ---- the capacitance method against a second one ----------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_pin_charge_matches_ac_integral(corner, ind):
    """Charge per volt over a toggle that leaves the output unchanged = integral of the
    1 MHz AC capacitance over the DC sweep of the pin, the other inputs held."""
    r = one(ind, corner, C2)
    assert r["caps"], "no toggle of the C2 leaves Y unchanged?"
    for s in r["steps"]:
        if s["arc"]:
            continue
        others = tuple((p, v) for p, v in s["vec"].items() if p != s["pin"])
        ac = r["caps"][(s["pin"], others, s["y_before"])]
        assert checks.within(ac, s["pin_cap"], TOL["rel"]), \
            f"{corner} {s['pin']} {s['edge']} ({others}): charge {s['pin_cap']:.5f} pF, AC {ac:.5f} pF"


# ---- the leakage points' solver retries (char/resim.py STATIC_ATTEMPTS): each state is read
# from its first attempt that converged; a state whose every attempt fell back fails
def _tags(n):
    return [p + f"leak{n}" for p, _, _ in resim.STATIC_ATTEMPTS]


def test_static_pick_takes_the_first_converged_attempt():
    first = _tags(0)
    # state 0 converged at once; state 1 only at the second retry
    failed = set(_tags(1)[:2])
    assert resim.pick_static(2, failed, "here") == [first[0], _tags(1)[2]]


@pytest.mark.parametrize("n_failed", range(len(resim.STATIC_ATTEMPTS) + 1))
def test_static_pick_edges(n_failed):
    # one state of three fails its first n attempts; the others converge at once
    failed = set(_tags(1)[:n_failed])
    if n_failed == len(resim.STATIC_ATTEMPTS):
        with pytest.raises(resim.CharError, match=r"here: .*leak1, nor any retry"):
            resim.pick_static(3, failed, "here")
    else:
        assert resim.pick_static(3, failed, "here") == [_tags(0)[0], _tags(1)[n_failed], _tags(2)[0]]


def test_static_deck_holds_every_attempt():
    from char.testsupport import netlist
    spec = load_spec()
    cell = next(c for c in logic_cells() if library()[c].statetable)
    lg = logic.Logic(library()[cell])
    cor = resim.corner(next(iter(spec["corners"])), spec)
    text, caps, keys = resim.static_deck(lg, netlist(cell), cor, spec, [])
    for n in range(len(keys)):
        for t in _tags(n):
            assert f'echo "RES {t} ' in text
    assert caps is None
