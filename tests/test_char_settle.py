"""The arc walk's short windows (spec.yaml characterisation.settle, char/characterize.py):
a combinational cell's run first uses a window per load; when its output is farther than
rail_frac x VDD from its level at the end of any edge's window, the run is done again with
the long windows, and its figures are then exactly the long-window run's.  With the
spec's windows no inverter point falls back and every figure agrees with the long-window
run far inside the regression tolerance.  Sequential cells keep the long windows.  A
broken settle entry is named."""
import copy
import json

import pytest

from char import characterize as C
from char.common import CharError, load_spec
from char.testsupport import netlist

SPEC = load_spec()
TT = next(k for k, c in SPEC["corners"].items() if c["models"] == "tt")
CELL = "yarcs_inv_x1"


def with_settle(**kw):
    spec = copy.deepcopy(SPEC)
    spec["characterisation"]["settle"].update(kw)
    return spec


def run(tmp_path, name, spec):
    return C.characterise(CELL, netlist(CELL), TT, tmp_path / name, spec)


def figures(res):
    return json.dumps({k: res[k] for k in ("arcs", "pin_cap", "leakage")}, sort_keys=True)


@pytest.fixture(scope="module")
def long_run(tmp_path_factory):
    """The inverter with the long windows only (no kind in settle.kinds)."""
    return run(tmp_path_factory.mktemp("long"), "run", with_settle(kinds=[]))


def test_spec_windows_do_not_fall_back_and_agree(long_run, tmp_path):
    res = run(tmp_path, "short", SPEC)
    assert res["settle_long"] == []
    tol = SPEC["tolerances"]["liberty_regression"]
    for pin, arcs in res["arcs"].items():
        for edge in ("rise", "fall"):
            for q in ("delay", "slew", "energy"):
                for a, b in zip(sum(arcs[edge][q], []), sum(long_run["arcs"][pin][edge][q], [])):
                    # far inside: a fifth of the regression gate (or 0.1 ps, 0.1 fJ)
                    assert abs(a - b) <= max(0.2 * tol["rel"] * abs(b), 1e-4), (pin, edge, q, a, b)


def test_a_guard_no_output_meets_falls_back_everywhere(long_run, tmp_path):
    """rail_frac 1e-9: every point runs again with the long windows, and the figures are
    the long-window run's to the last digit."""
    res = run(tmp_path, "fallback", with_settle(rail_frac=1e-9))
    n = len(SPEC["liberty"]["index_1_input_transition_ns"]) * len(SPEC["liberty"]["index_2_output_load_pf"])
    assert len(res["settle_long"]) == n
    assert figures(res) == figures(long_run)


def test_windows_too_short_fall_back_where_unsettled(long_run, tmp_path):
    """0.05 ns after every ramp: every point whose output has not settled by then (every
    fast input) runs again, its figures the long run's exactly; a slow input's output
    settles within its own ramp, and its figures agree far inside the gate."""
    res = run(tmp_path, "short", with_settle(arc_ns=[0.05] * 7))
    slews, loads = SPEC["liberty"]["index_1_input_transition_ns"], SPEC["liberty"]["index_2_output_load_pf"]
    back = {(s, l) for s, l in res["settle_long"]}
    assert {(s, l) for s in slews if s <= 0.8 for l in loads} <= back
    tol = SPEC["tolerances"]["liberty_regression"]
    for pin, arcs in res["arcs"].items():
        for edge in ("rise", "fall"):
            for q in ("delay", "slew", "energy"):
                for i, s in enumerate(slews):
                    for j, l in enumerate(loads):
                        a, b = arcs[edge][q][i][j], long_run["arcs"][pin][edge][q][i][j]
                        if (s, l) in back:
                            assert a == b, (pin, edge, q, s, l)
                        else:
                            assert abs(a - b) <= max(0.2 * tol["rel"] * abs(b), 1e-4), (pin, edge, q, s, l, a, b)


def test_one_load_too_short_falls_back_alone(tmp_path):
    """Only the heaviest load's window cut: only its points (some slews) fall back."""
    arc = list(SPEC["characterisation"]["settle"]["arc_ns"])
    arc[-1] = 0.05
    res = run(tmp_path, "one", with_settle(arc_ns=arc))
    heavy = SPEC["liberty"]["index_2_output_load_pf"][-1]
    assert res["settle_long"] and all(load == heavy for _, load in res["settle_long"])


@pytest.mark.parametrize("kinds,short", [(None, True), (["comb"], False)], ids=["spec", "comb-only"])
def test_sequential_cells_take_the_windows_their_kind_is_given(tmp_path, kinds, short):
    """A C-element's arc walk takes the short windows with the guard when spec.yaml lists
    seq in settle.kinds, the long ones (no guard) in a copy that lists comb only."""
    from char import logic
    from char.common import cell_of
    spec = SPEC if kinds is None else with_settle(kinds=kinds)
    lg = logic.Logic(cell_of("yarcs_c2sym_f0"))
    assert (lg.kind in C.settle_kinds(spec)) == short
    deck, _, _ = C.write_arc_deck(lg, netlist("yarcs_c2sym_f0"), C.corner(TT, SPEC), tmp_path, spec)
    text = deck.read_text()
    if short:
        assert "if unsettled" in text
    else:
        assert "unsettled" not in text and f"alterparam tper={C.period_ns(0.1, C.SETTLE_NS):g}e-9" in text
    lg = logic.Logic(cell_of(CELL))
    deck, _, _ = C.write_arc_deck(lg, netlist(CELL), C.corner(TT, SPEC), tmp_path / "inv", spec)
    assert "if unsettled" in deck.read_text()


@pytest.mark.parametrize("kw,match", [
    ({"arc_ns": [1.0] * 6}, r"arc_ns: .* one window per index_2 load \(7\)"),
    ({"arc_ns": [1.0] * 6 + [0.0]}, r"arc_ns: 0.0 must be a number > 0 and <= 10 ns"),
    ({"arc_ns": [1.0] * 6 + [10.01]}, r"arc_ns: 10.01 must be a number > 0 and <= 10 ns"),
    ({"toggle_ns": -1}, r"toggle_ns: -1 must be a number > 0"),
    ({"rail_frac": 0.05}, r"rail_frac: 0.05 must be a number > 0 and < 0.05"),
    ({"rail_frac": 0}, r"rail_frac: 0 must be a number > 0"),
    ({"kinds": ["tie"]}, r"settle.kinds: \['tie'\] must list kinds of comb, seq"),
])
def test_broken_settle_entry_is_named(kw, match):
    spec = with_settle(**kw)
    with pytest.raises(CharError, match=match) as e:
        C.settle_kinds(spec)
        C.arc_settle(spec)
    assert str(e.value).startswith("spec.yaml: characterisation.settle")


def test_just_inside_the_settle_limits_passes():
    spec = with_settle(arc_ns=[10.0] * 7, toggle_ns=10.0, rail_frac=0.0499, kinds=["comb", "seq"])
    assert C.arc_settle(spec) == ([10.0] * 7, 10.0, 0.0499)
    assert C.settle_kinds(spec) == ["comb", "seq"]
