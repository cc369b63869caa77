"""The characterisation's input walks and timing senses come from each cell's entry in
cells/topologies.yaml (char/logic.py): the arc walk takes every toggle that switches the
output once; the hold walk takes every toggle from every reachable state after every
edge into that state, so each input toggle that leaves the output unchanged is measured
in every history that matters (a node left floating in a state keeps what the edge into
it left).  Checked against a C-element written out here, against changed functions (the
walks and senses follow them), and bad entries give an error naming the cell."""
import copy
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import logic  # noqa: E402
from char.common import CharError, library  # noqa: E402

C2 = "yarcs_c2sym_f0"
CELLS = library()


def lg(name, **change):
    cell = copy.deepcopy(CELLS[name])
    for k, v in change.items():
        setattr(cell, k, v)
    return logic.Logic(cell)


def c_element(a, b, y):
    return 1 if a and b else 0 if not a and not b else y


def toggles_of(walk):
    """[(A, B, Y) before, pin] of each edge, the walk replayed with c_element()."""
    lv, y, out = {"A": 0, "B": 0}, 0, []
    for e in walk:
        assert dict(e.before) == lv and e.y_before == y, f"walk state differs at {e}"
        out.append(((lv["A"], lv["B"], y), e.pin))
        lv[e.pin] ^= 1
        assert lv[e.pin] == e.level
        y = c_element(lv["A"], lv["B"], y)
        assert y == e.y_after, f"{e}: Y {e.y_after}, C-element gives {y}"
    return out


STATES = [(0, 0, 0), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1), (1, 1, 1)]


def after(state, pin):
    a, b, y = state
    a, b = (a ^ 1, b) if pin == "A" else (a, b ^ 1)
    return (a, b, c_element(a, b, y))


def test_arc_walk_takes_every_arc_once():
    t = toggles_of(lg(C2).arc_walk())
    arcs = [(s, p) for s, p in t if after(s, p)[2] != s[2]]
    assert sorted(arcs) == sorted((s, p) for s in STATES for p in "AB" if after(s, p)[2] != s[2])
    assert len(arcs) == 4
    assert after(*t[-1]) == (0, 0, 0), "the arc walk returns to A = B = 0"


def test_hold_walk_covers_every_history():
    t = toggles_of(lg(C2).hold_walk())
    pairs = {(t[k - 1], t[k][1]) for k in range(1, len(t))}
    want = {((s0, p0), p1) for s0 in STATES for p0 in "AB" for p1 in "AB"}
    assert want <= pairs, f"missing: {sorted(want - pairs)}"
    assert len(t) == 33, "the postman tour of the line graph: 24 pairs, 8 added, the first again"


def test_hold_cases_are_the_statetable_ones():
    """(pin, edge, when) of the toggles that leave Y unchanged: 8 for the C2."""
    got = {(e.pin, e.edge, e.when()) for e in lg(C2).hold_walk() if not e.arc}
    assert got == {("A", "rise", "!B & !Y"), ("A", "fall", "!B & !Y"), ("A", "rise", "B & Y"),
                   ("A", "fall", "B & Y"), ("B", "rise", "!A & !Y"), ("B", "fall", "!A & !Y"),
                   ("B", "rise", "A & Y"), ("B", "fall", "A & Y")}


def test_walks_follow_a_changed_function():
    """An asymmetric C-element (Y rises on A & B, falls on !A): other arcs, other states."""
    st = dict(CELLS[C2].statetable, next_state="A&B | IQ&A")
    g = lg(C2, statetable=st)
    arcs = {(dict(e.before)["A"], dict(e.before)["B"], e.y_before, e.pin) for e in g.arc_walk() if e.arc}
    assert arcs == {(0, 1, 0, "A"), (1, 0, 0, "B"), (1, 0, 1, "A"), (1, 1, 1, "A")}
    holds = {(e.pin, e.edge, e.when()) for e in g.hold_walk() if not e.arc}
    assert ("B", "fall", "A & Y") in holds and ("A", "fall", "B & Y") not in holds
    assert g.leak_states() == [(0, 0, 0), (0, 1, 0), (1, 0, 0), (1, 0, 1), (1, 1, 1)]
    assert g.senses() == {"A": "positive_unate", "B": "positive_unate"}


@pytest.mark.parametrize("name,sense,arcs", [
    ("yarcs_inv_x1", "negative_unate", [("rise", "fall"), ("fall", "rise")]),
    ("yarcs_inv_x4", "negative_unate", [("rise", "fall"), ("fall", "rise")]),
    ("yarcs_buf_x1", "positive_unate", [("rise", "rise"), ("fall", "fall")]),
    ("yarcs_buf_x4", "positive_unate", [("rise", "rise"), ("fall", "fall")]),
    (C2, "positive_unate", [("rise", "rise"), ("fall", "fall")] * 2)])
def test_sense_and_arcs_from_the_function(name, sense, arcs):
    g = lg(name)
    assert set(g.senses().values()) == {sense}
    got = [(e.edge, e.out_edge) for e in g.arc_walk() if e.arc]
    assert sorted(got) == sorted(arcs)
    if g.kind == "comb":
        assert g.hold_walk() == [], "one input: every toggle switches Y, nothing to measure apart"
        assert [g.leak_when(k) for k in g.leak_states()] == ["!A", "A"]


def test_sense_of_other_functions():
    """Unateness is derived, not assumed: an XOR is non_unate (and refused by the
    characterisation: one arc per output edge), a NAND negative_unate on both inputs."""
    two = dict(CELLS[C2].pins)
    nand = lg(C2, statetable=None, function={"Y": "!(A & B)"}, pins=two)
    assert nand.kind == "comb" and nand.senses() == {"A": "negative_unate", "B": "negative_unate"}
    assert {(e.pin, e.edge, e.when()) for e in nand.hold_walk() if not e.arc} == \
        {("A", "rise", "!B"), ("A", "fall", "!B"), ("B", "rise", "!A"), ("B", "fall", "!A")}
    xor = lg(C2, statetable=None, function={"Y": "A&!B | !A&B"}, pins=two)
    assert xor.senses() == {"A": "non_unate", "B": "non_unate"}


def test_tie_cells_have_no_walks():
    for name, level in (("yarcs_tiehi", 1), ("yarcs_tielo", 0)):
        g = lg(name)
        assert g.kind == "tie" and g.tie_level == level and g.inputs == []


@pytest.mark.parametrize("change,msg", [
    ({"function": {"Y": "!C"}}, "names 'C', not one of"),
    ({"function": {"Y": "!A +"}}, "cannot read"),
    ({"function": {"Z": "!A"}}, "function must give the output Y"),
    ({"function": {"Y": "A & "}}, "is not a Boolean expression"),
])
def test_bad_function_named(change, msg):
    with pytest.raises(CharError, match=f"cells/topologies.yaml: yarcs_inv_x1.*{msg}"):
        lg("yarcs_inv_x1", **change)


@pytest.mark.parametrize("change,msg", [
    ({"next_state": "!IQ"}, "inverts IQ"),
    ({"output": {"Y": "A"}}, "statetable.output must be"),
    ({"table": "A C : IQ : IQ"}, "statetable inputs"),
    ({"table": "A B : IQ : QN"}, "one node, the same on both sides"),
])
def test_bad_statetable_named(change, msg):
    st = dict(CELLS[C2].statetable, **change)
    with pytest.raises(CharError, match=f"cells/topologies.yaml: {C2}.*{msg}"):
        lg(C2, statetable=st)


def test_bad_tie_named():
    with pytest.raises(CharError, match="yarcs_tiehi: tie must be"):
        lg("yarcs_tiehi", tie={"HI": 2})
