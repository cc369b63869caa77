"""Independent re-simulation (char/resim.py) against the committed Liberty files.

- every arc (delay, transition, internal energy) at an off-grid point lies within
  tolerances.arc_resim of the bilinear table value; the gate's cases at +-4.9 %
  pass and at +-5.1 % fail;
- every Liberty entry type (delay, transition, capacitance, internal power,
  leakage, statetable, timing_sense, limits) agrees with the independent runs and
  spec.yaml; damaged copies (factor 2, halved delay, swapped rise/fall, flipped
  sense, min for max, wrong statetable row, ...) must fail;
- the input pins' internal power (toggles that leave Y unchanged, per `when`
  state) agrees with the independent bench within 5 % or the 1 fJ floor; the
  gate's cases at its limits (relative and floor) pass and fail as they should, a
  factor of 2 or 1/2 on every measured value fails, and damaged copies (table x 2,
  rise and fall swapped, `when` states swapped, a group missing) fail;
- the charge method of the pin capacitance agrees with an AC quasi-static integral.
"""
import copy
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import checks, liberty, resim  # noqa: E402
from char.common import C2, ensure_extracted_netlist, load_spec  # noqa: E402
from char.testsupport import committed_lib, damaged, once  # noqa: E402

SPEC = load_spec()
CORNERS = list(SPEC["corners"])
TOL = SPEC["tolerances"]["arc_resim"]


def committed(c):
    return committed_lib(c, SPEC)


@pytest.fixture(scope="module")
def ind(tmp_path_factory):
    def run(folder):
        netlist = ensure_extracted_netlist()
        with ThreadPoolExecutor(len(CORNERS)) as ex:
            return dict(zip(CORNERS, ex.map(lambda c: resim.run(netlist, c, folder / c, SPEC), CORNERS)))
    return once(tmp_path_factory, "resim", run)


@pytest.mark.parametrize("corner", CORNERS)
def test_arcs_match_independent_bench(corner, ind):
    fails = checks.resim(committed(corner), ind[corner], SPEC)
    assert not fails, "\n".join(fails)


@pytest.mark.parametrize("corner", CORNERS)
def test_every_entry_type_matches(corner, ind):
    fails = checks.entries(committed(corner), ind[corner], SPEC)
    assert not fails, "\n".join(fails)


# ---- the re-simulation gate at its limits ----------------------------------
@pytest.mark.parametrize("dev,passes", [(0.049, True), (-0.049, True), (0.051, False), (-0.051, False)])
def test_resim_gate_limits(dev, passes, ind):
    """Independent values moved so the Liberty deviates from them by exactly dev."""
    corner = CORNERS[0]
    lib = liberty.parse(committed(corner))
    moved = copy.deepcopy(ind[corner])
    x, y = moved["slew_ns"], moved["load_pf"]
    for (pin, edge), m in moved["arcs"].items():
        for qty, table in (("delay", f"cell_{edge}"), ("slew", f"{edge}_transition"),
                           ("energy", f"{edge}_power")):
            i1, i2, rows = liberty.arc_table(lib, C2, "Y", pin, table)
            m[qty] = liberty.bilinear(i1, i2, rows, x, y) / (1 + dev)
    fails = checks.resim(committed(corner), moved, SPEC)
    assert (not fails) == passes, f"deviation {dev:+.1%}: {fails[:2]}"


# ---- the input-pin power gate at its limits ---------------------------------
def _pin_table_value(lib, pin, edge, when, x):
    g, = [g for w, g in liberty.pin_power_groups(lib, C2, pin).items()
          if liberty.when_levels(w) == liberty.when_levels(when)]
    i1, _, rows = liberty.table_values(g.find(f"{edge}_power")[0])
    return liberty.interp1(i1, rows[0], x)


@pytest.mark.parametrize("corner", CORNERS)
def test_pin_power_matches_independent_bench(corner, ind):
    fails = checks.pin_power(committed(corner), ind[corner], SPEC)
    assert not fails, "\n".join(fails)
    assert len(ind[corner]["pin_energy"]) == 8, sorted(ind[corner]["pin_energy"])


@pytest.mark.parametrize("dev,passes", [(0.049, True), (-0.049, True), (0.051, False), (-0.051, False)])
def test_pin_power_gate_relative(dev, passes, ind):
    """Every independent value moved so the Liberty deviates from it by exactly dev
    (|dev * value| > the floor on every measured value: the relative limit decides)."""
    corner = CORNERS[0]
    lib = liberty.parse(committed(corner))
    moved = copy.deepcopy(ind[corner])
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
    i = text.index(PIN_POWER["B"][1])
    j = text.index("values (", text.index("rise_power", i))
    k = text.index(");", j)
    text = text[:j] + 'values ("0.01, 0.01, 0.01, 0.01' + text[k - 1:]
    bad = tmp_path / committed(corner).name
    bad.write_text(text)
    moved = copy.deepcopy(ind[corner])
    moved["pin_energy"][("B", "rise", "A & Y")] = 0.010 + delta_fj / 1000
    fails = checks.pin_power(bad, moved, SPEC)
    assert (not fails) == passes, f"{delta_fj:+} fJ on 10 fJ: {fails}"


@pytest.mark.parametrize("corner", CORNERS)
def test_pin_power_gate_catches_factor_2_on_every_value(corner, ind):
    rel, floor = TOL["rel"], checks.pin_energy_floor(SPEC)
    for key, v in ind[corner]["pin_energy"].items():
        for f in (2.0, 0.5):
            assert not checks.within(v, f * v, rel, floor), f"{corner} {key}: x{f} on {v:.5f} pJ passes"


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
PIN_POWER = {  # the two `when` groups of each input pin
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


def plant(case, text):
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
        m = re.search(r"(pin \(B\) \{\n\s+direction : input;\n\s+capacitance : )([\d.e-]+)", text)
        return text[:m.start(2)] + f"{float(m.group(2)) * 2:.6g}" + text[m.end(2):]
    if case == "capacitance_min_for_max":
        # the smallest charge per volt over B's edges (a hold toggle) in place of the largest
        m = re.search(r"(pin \(B\) \{\n\s+direction : input;\n\s+capacitance : )([\d.e-]+)", text)
        return text[:m.start(2)] + "@MIN_B@" + text[m.end(2):]
    if case == "rise_capacitance_halved":
        m = re.search(r"(pin \(A\) \{.*?rise_capacitance : )([\d.e-]+)", text, re.S)
        return text[:m.start(2)] + f"{float(m.group(2)) / 2:.6g}" + text[m.end(2):]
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
        m = re.search(r'(when : "!A & B & !Y";\n\s+value : )([\d.e-]+)', text)
        return text[:m.start(2)] + f"{float(m.group(2)) * 2:.6g}" + text[m.end(2):]
    if case == "leakage_states_swapped":
        t = damaged(text, 'when : "!A & B & !Y";', "@@tmp")
        t = damaged(t, 'when : "!A & B & Y";', 'when : "!A & B & !Y";')
        return damaged(t, "@@tmp", 'when : "!A & B & Y";')
    if case == "cell_leakage_x2":
        m = re.search(r"(\n    cell_leakage_power : )([\d.e-]+)", text)
        return text[:m.start(2)] + f"{float(m.group(2)) * 2:.6g}" + text[m.end(2):]
    if case == "area_wrong":
        m = re.search(r"(cell \(yarcs_c2sym_f0\) \{\n\s+area : )([\d.e-]+)", text)
        return text[:m.start(2)] + f"{float(m.group(2)) + 0.48 * 4.07:.6g}" + text[m.end(2):]
    if case == "statetable_row_wrong":
        return damaged(text, "L H : - : N", "L H : - : L")
    if case == "statetable_output_not_IQ":
        return damaged(text, 'state_function : "IQ";', 'state_function : "A";')
    if case == "max_capacitance_min_for_max":
        return damaged(text, "max_capacitance : 0.08;", "max_capacitance : 0.002;")
    if case == "max_transition_min_for_max":          # on pin A
        return damaged(text, "\n      max_transition : 3.75;", "\n      max_transition : 0.1;")
    if case == "default_max_transition_min_for_max":
        return damaged(text, "default_max_transition : 3.75;", "default_max_transition : 0.1;")
    raise KeyError(case)


PLANTED = ["delay_x2", "delay_halved", "delay_rise_fall_swapped", "transition_x2",
           "transition_rise_fall_swapped", "sense_flipped", "capacitance_x2", "capacitance_min_for_max",
           "rise_capacitance_halved", "power_x2", "power_rise_fall_swapped",
           "pin_power_x2", "pin_power_halved", "pin_power_rise_fall_swapped_A", "pin_power_rise_fall_swapped_B",
           "pin_power_when_swapped_A", "pin_power_when_swapped_B", "pin_power_group_missing",
           "pin_power_when_names_switching_state", "pin_power_when_names_IQ", "leakage_x2",
           "leakage_states_swapped", "cell_leakage_x2", "area_wrong", "statetable_row_wrong", "statetable_output_not_IQ",
           "max_capacitance_min_for_max", "max_transition_min_for_max",
           "default_max_transition_min_for_max"]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("case", PLANTED)
def test_planted_damage_fails(case, corner, ind, tmp_path):
    text = plant(case, committed(corner).read_text())
    if "@MIN_B@" in text:
        smallest = min(s["pin_cap"] for s in ind[corner]["steps"] if s["pin"] == "B")
        text = text.replace("@MIN_B@", f"{smallest:.6g}")
    assert text != committed(corner).read_text()
    bad = tmp_path / committed(corner).name
    bad.write_text(text)
    fails = checks.entries(bad, ind[corner], SPEC)
    assert fails, f"planted case {case} passed the entry checks"


# ---- the capacitance method against a second one ----------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_pin_charge_matches_ac_integral(corner, ind):
    """Charge per volt over a hold toggle (Y unchanged) = integral of the 1 MHz AC
    capacitance over the DC sweep of the pin, other input at the same level."""
    r = ind[corner]
    for s in r["steps"]:
        if s["arc"]:
            continue
        other = s["B"] if s["pin"] == "A" else s["A"]
        ac = r["caps"][(s["pin"], other)]
        assert checks.within(ac, s["pin_cap"], TOL["rel"]), \
            f"{corner} {s['pin']} {s['edge']} (other={other}): charge {s['pin_cap']:.5f} pF, AC {ac:.5f} pF"
