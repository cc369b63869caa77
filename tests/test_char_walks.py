"""The characterisation's input walks come from the statetable in cells/topologies.yaml:
the arc walk takes every toggle that switches Y once; the hold walk takes every
toggle from every reachable state after every edge into that state, so each input
toggle that leaves Y unchanged is measured in every history that matters (a node
left floating in a state keeps what the edge into it left).  Checked against a
C-element written out here, and against a changed function (the walks follow it)."""
import copy
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import characterize  # noqa: E402
from char.common import C2, load_topologies  # noqa: E402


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
    t = toggles_of(characterize.ARC_WALK)
    arcs = [(s, p) for s, p in t if after(s, p)[2] != s[2]]
    assert sorted(arcs) == sorted((s, p) for s in STATES for p in "AB" if after(s, p)[2] != s[2])
    assert len(arcs) == 4
    assert after(*t[-1]) == (0, 0, 0), "the arc walk returns to A = B = 0"


def test_hold_walk_covers_every_history():
    t = toggles_of(characterize.HOLD_WALK)
    pairs = {(t[k - 1], t[k][1]) for k in range(1, len(t))}
    want = {((s0, p0), p1) for s0 in STATES for p0 in "AB" for p1 in "AB"}
    assert want <= pairs, f"missing: {sorted(want - pairs)}"
    assert len(t) == 33, "the postman tour of the line graph: 24 pairs, 8 added, the first again"


def test_hold_cases_are_the_statetable_ones():
    """(pin, edge, when) of the toggles that leave Y unchanged: 8 for the C2."""
    got = {(e.pin, e.edge, e.when()) for e in characterize.HOLD_WALK if not e.arc}
    assert got == {("A", "rise", "!B & !Y"), ("A", "fall", "!B & !Y"), ("A", "rise", "B & Y"),
                   ("A", "fall", "B & Y"), ("B", "rise", "!A & !Y"), ("B", "fall", "!A & !Y"),
                   ("B", "rise", "A & Y"), ("B", "fall", "A & Y")}


def test_walks_follow_a_changed_function():
    """An asymmetric C-element (Y rises on A & B, falls on !A): other arcs, other states."""
    topo = copy.deepcopy(load_topologies())
    topo["cells"][C2]["function"]["next_state"] = "A&B | IQ&A"
    arcs = {(dict(e.before)["A"], dict(e.before)["B"], e.y_before, e.pin)
            for e in characterize.arc_walk(topo) if e.arc}
    assert arcs == {(0, 1, 0, "A"), (1, 0, 0, "B"), (1, 0, 1, "A"), (1, 1, 1, "A")}
    holds = {(e.pin, e.edge, e.when()) for e in characterize.hold_walk(topo) if not e.arc}
    assert ("B", "fall", "A & Y") in holds and ("A", "fall", "B & Y") not in holds
    assert sorted(characterize.leak_states(topo)) == [(0, 0, 0), (0, 1, 0), (1, 0, 0), (1, 0, 1), (1, 1, 1)]
