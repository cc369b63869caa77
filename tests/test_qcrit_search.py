"""The critical-charge search (hardness/search.py) and the engine's use of it for a site
and for a node's other terminals (hardness/qcrit.py search_site, search_follower), on
outcomes written here: a flip from a given grid point up, as a monotonic outcome is.

The engine's search must land on the grid point a bisection of the whole grid lands on
(its first run at q_max, then `steps` halvings: the method before hardness/search.py),
for every first flip, with or without a seed, from either side; where it is given what
is known already (a point that does not flip, one that does) it stays inside it.  A
node's other terminal below its lead is found to its own first flip; one at or above it
is "not below"; an upset is never below its transient.  The real engine's figures against
a bisection run in ngspice: tests/test_qcrit.py."""
import itertools
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hardness import qcrit, search  # noqa: E402


def bisection(flips, n):
    """The method before: one run at q_n, then halving [0, n] (lo starts at q_0, never
    struck); n + 1 when q_n does not flip."""
    if not flips(n):
        return n + 1
    lo, hi = 0, n
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if flips(mid):
            hi = mid
        else:
            lo = mid
    return hi


@pytest.mark.parametrize("n", [2, 4, 16, 64])
def test_first_flip_is_the_bisections_grid_point(n):
    """Every first flip, every seed (none, each grid point, outside), every gallop step."""
    for t in range(1, n + 2):
        flips = lambda j, t=t: j >= t  # noqa: E731
        want = bisection(flips, n)
        assert want == t
        for seed in [None, -3, n + 5] + list(range(n + 1)):
            for step in (1, 2, 5, 16):
                got, probes = search.first_flip(flips, n, seed=seed, step=step)
                assert got == want, (n, t, seed, step, probes)
                js = [j for j, _ in probes]
                assert len(js) == len(set(js)), f"a grid point struck twice: {probes}"
                assert all(0 < j <= n for j in js), probes


def test_known_bounds_are_kept_and_never_struck_past():
    n = 64
    for t in range(1, n + 2):
        flips = lambda j, t=t: j >= t  # noqa: E731
        for lo in range(0, min(t, n)):
            for hi in [None] + list(range(max(t, lo + 1), n + 1)):
                for seed in (None, lo, (lo + (hi or n)) // 2, hi):
                    got, probes = search.first_flip(flips, n, lo=lo, hi=hi, seed=seed, step=2)
                    assert got == t
                    assert all(lo < j <= (hi or n) for j, _ in probes), (lo, hi, probes)
                    if hi is not None:
                        assert hi not in [j for j, _ in probes] or t == hi, probes


@pytest.mark.parametrize("lo,hi", [(5, 5), (6, 5), (-1, 4), (0, 65)])
def test_impossible_bounds_are_refused(lo, hi):
    with pytest.raises(ValueError, match="needs 0 <= lo < hi <= n"):
        search.first_flip(lambda j: True, 64, lo=lo, hi=hi)


def test_top_struck_only_when_nothing_below_flips():
    n = 2048
    _, probes = search.first_flip(lambda j: j >= 700, n)
    assert n not in [j for j, _ in probes]
    got, probes = search.first_flip(lambda j: False, n)
    assert got == n + 1 and probes[-1] == (n, False)
    got, probes = search.first_flip(lambda j: j >= n, n)
    assert got == n and probes[-1] == (n, True)


def test_a_good_seed_needs_fewer_runs_than_the_bisection():
    n, t = 2048, 931
    _, plain = search.first_flip(lambda j: j >= t, n)
    _, seeded = search.first_flip(lambda j: j >= t, n, seed=t + 3, step=2)
    assert len(plain) == 11 and len(seeded) <= 5


def test_grid_charges():
    assert search.grid_q(0, 2e-15, 2e-12, 2048) == pytest.approx(2e-15)
    assert search.grid_q(2048, 2e-15, 2e-12, 2048) == pytest.approx(2e-12)
    assert search.grid_q(1024, 2e-15, 2e-12, 2048) == pytest.approx((2e-15 * 2e-12) ** 0.5)


# ---------------------------------------------------------------- a site, a node's terminals
class FakeStriker:
    """Outcomes written here: crossed from grid point jt up, upset from ju up (ju >= jt: an
    upset crosses first); records every run as the engine's Striker does."""

    def __init__(self, jt, ju=None, n=64):
        self.jt, self.ju, self.n, self.runs = jt, ju, n, []

    def strike(self, j, pulse, stop):
        crossed = j >= self.jt
        upset = None if (stop and crossed) else (self.ju is not None and j >= self.ju)
        self.runs.append((pulse["name"], j, crossed, upset, stop and crossed))
        return crossed, upset, stop and crossed

    def q(self, j):
        return search.grid_q(j, 2e-15, 2e-12, self.n)

    qmax = 2e-12


MAIN = {"name": "main"}
N = 64
CASES = [(t, u) for t in range(1, N + 2) for u in (t, t + 1, t + 9, N + 1) if u <= N + 1]


@pytest.mark.parametrize("jt,ju", CASES)
def test_site_finds_both_criteria(jt, ju):
    st = FakeStriker(jt, ju, N)
    got = qcrit.search_site(st, MAIN, ["transient", "upset"])
    assert got == {"transient": (jt, True), "upset": (ju if jt <= N else N + 1, True)}
    # every transient that stopped had crossed; the transient criterion's runs stop at a crossing
    assert all(r[2] for r in st.runs if r[4])
    assert got["upset"][0] >= got["transient"][0]


@pytest.mark.parametrize("lead_t,lead_u", [(30, 30), (30, 41), (1, 1), (N + 1, N + 1), (30, N + 1)])
def test_follower_not_below_its_lead(lead_t, lead_u):
    """A terminal whose own first flips lie at or above the lead's is 'not below' after one
    run per criterion (none where the lead sits at the grid's first point)."""
    lead = {"transient": (lead_t, True), "upset": (lead_u, True)}
    for own_t, own_u in [(lead_t, lead_u), (lead_t + 2, max(lead_u, lead_t + 2) + 3)]:
        if own_t > N + 1 or own_u > N + 1:
            continue
        st = FakeStriker(own_t, own_u, N)
        got = qcrit.search_follower(st, MAIN, ["transient", "upset"], lead)
        if lead_t > N:                           # the lead never flips: nor does this one
            assert got == {"transient": (N + 1, True), "upset": (N + 1, True)}, (got, st.runs)
            continue
        assert got["transient"] == (lead_t, False), (own_t, got, st.runs)
        if lead_u > N:
            assert got["upset"] == ((N + 1, True) if own_u > N else (own_u, True)), (got, st.runs)
        else:
            assert got["upset"] == (lead_u, False), (own_u, got, st.runs)
        assert len(st.runs) <= 2


@pytest.mark.parametrize("own_t,own_u", [(29, 29), (20, 35), (29, 40), (1, 1), (10, N + 1)])
def test_follower_below_its_lead_is_found_exactly(own_t, own_u):
    """A terminal below its lead: its own first flip, exactly (the node's figure is then
    its)."""
    lead = {"transient": (30, True), "upset": (41, True)}
    st = FakeStriker(own_t, own_u, N)
    got = qcrit.search_follower(st, MAIN, ["transient", "upset"], lead)
    assert got["transient"] == (own_t, True)
    assert got["upset"] == ((own_u, True) if own_u < 41 else (41, False)), (got, st.runs)


def test_follower_of_a_lead_that_never_flips():
    lead = {"transient": (N + 1, True), "upset": (N + 1, True)}
    st = FakeStriker(N + 1, N + 1, N)
    assert qcrit.search_follower(st, MAIN, ["transient", "upset"], lead) == \
        {"transient": (N + 1, True), "upset": (N + 1, True)}
    st = FakeStriker(50, 60, N)
    assert qcrit.search_follower(st, MAIN, ["transient", "upset"], lead) == \
        {"transient": (50, True), "upset": (60, True)}


def test_result_records():
    st = FakeStriker(10, 10, N)
    flip = qcrit._result((10, True), st)
    assert flip["result"] == "flip" and flip["bracket_fc"][0] < flip["qcrit_fc"] < flip["bracket_fc"][1]
    assert qcrit._result((1, True), st)["result"] == "below"
    assert qcrit._result((N + 1, True), st)["result"] == "no flip"
    nb = qcrit._result((10, False), st, "a.t0")
    assert nb["result"] == "not below" and nb["qcrit_fc"] is None and nb["lead"] == "a.t0"
    # a terminal not below its lead never wins the node's minimum over a figure
    assert qcrit.order(nb) > qcrit.order(flip)
    assert min([nb, flip], key=qcrit.order) is flip


def test_every_combination_of_the_site_search_is_the_bisections():
    """The two criteria of a hold state found from one site's runs equal two bisections."""
    for jt, ju in itertools.product(range(1, 18), range(1, 18)):
        if ju < jt:
            continue
        st = FakeStriker(jt, ju, 16)
        got = qcrit.search_site(st, MAIN, ["transient", "upset"])
        assert got["transient"][0] == bisection(lambda j: j >= jt, 16)
        assert got["upset"][0] == bisection(lambda j: j >= ju, 16)


# ---------------------------------------------------------------- the session
def test_session_runs_commands_and_refuses_what_ngspice_refuses(tmp_path):
    """hardness/session.py on a small circuit: a transient's result read back; a command
    ngspice refuses and ngspice ending are errors naming the command, never a silent
    pass; every command sent is in the transcript."""
    from char.common import CharError, NgspiceFailed
    from hardness.session import Session
    (tmp_path / "c.cir").write_text("* rc\nV1 in 0 PWL(0 0 1n 1)\nR1 in out 1k\nC1 out 0 1p\n.end\n")
    with Session(tmp_path, "s") as s:
        s.send(["source c.cir", "option noinit"])
        out = s.send(["tran 1p 5n 0 10p", "let v = v(out)[length(time) - 1]", 'echo "END $&v"', "destroy all"])
        end = [float(l.split()[1]) for l in out.splitlines() if l.startswith("END ")]
        assert len(end) == 1 and 0.9 < end[0] < 1.0, out          # 1 - exp(-4) and a little
        with pytest.raises(NgspiceFailed, match="ngspice refused 'let w = v\\(nosuchnode\\)'"):
            s.send(["let w = v(nosuchnode)"])
        with pytest.raises(CharError, match="line break"):
            s.send(["echo a\necho b"])
        with pytest.raises(NgspiceFailed, match="ngspice ended .* at 'quit'"):
            s.send(["quit"])
    assert "tran 1p 5n 0 10p" in (tmp_path / "s.cmd").read_text()
