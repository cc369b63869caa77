"""The critical-charge engine (hardness/qcrit.py) and its independent check (hardness/qcrit_check.py).

The products of `make qcrit qcrit-check qcrit-body qcrit-kit` are read, never built again.
Every figure of the engine is judged against the check within spec.yaml hardening.check.rel
(every vector at tt, each state's worst node elsewhere); planted copies of the results (a
figure doubled, one state's node given another's figure, one corner's table given to
another, one item just past the limit on each side while the rest are right) must fail and
the same just inside must pass.  One planted simulation: the n-drain polarity used on a
p-drain.  The states come from each cell's statetable; the vectors from each state's DC
solution (an n terminal above, a p terminal below threshold_frac x vdd).
"""
import copy
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import logic  # noqa: E402
from hardness import qcrit, qcrit_check, results  # noqa: E402
from char.common import CharError, library, load_spec  # noqa: E402
from tests.products import fresh  # noqa: E402

SPEC = load_spec()
H = qcrit.settings(SPEC)
HC = SPEC["hardening"]["check"]
REL = float(HC["rel"])
CELLS = qcrit.cells(SPEC)
CORNERS = list(H["corners"])
LIB = library()
MAIN = H["main_pulse"]
TT = HC["corners_all"][0]


def engine(cell, corner):
    path = qcrit.out_path(cell, corner)
    fresh([path], f"build/study/qcrit/{cell}__{corner}.json", "qcrit")
    return json.loads(path.read_text())


def check(cell, corner):
    path = qcrit_check.out_path(cell, corner)
    fresh([path], f"build/study/qcrit_check/{cell}__{corner}.json", "qcrit-check")
    return json.loads(path.read_text())


# ---------------------------------------------------------------- the spec section
def test_spec_section_reads():
    h = qcrit.settings(SPEC)
    assert h["main_pulse"] in [p["name"] for p in h["pulses"]]
    qcrit_check.settings(SPEC)


BROKEN = [
    (lambda h: h.pop("pulses"), "hardening.pulses"),
    (lambda h: h["pulses"][0].update(tf_ps=h["pulses"][0]["tr_ps"]), "tf_ps"),
    (lambda h: h["pulses"][1].update(name=h["pulses"][0]["name"]), "names repeat"),
    (lambda h: h.update(main_pulse="nopulse"), "hardening.main_pulse"),
    (lambda h: h.update(corners=["nocorner"]), "nocorner"),
    (lambda h: h["search"].update(q_max_fc=h["search"]["q_min_fc"]), "q_max_fc"),
    (lambda h: h["search"].update(steps=0), "hardening.search.steps"),
    (lambda h: h["search"].update(steps=2.5), "hardening.search.steps"),
    (lambda h: h.update(threshold_frac=1.0), "hardening.threshold_frac"),
    (lambda h: h.update(threshold_frac=0), "hardening.threshold_frac"),
    (lambda h: h["pulses"][0].update(tmax_ps=0), "tmax_ps"),
    (lambda h: h.update(strike_ns=-1), "hardening.strike_ns"),
    (lambda h: h.pop("load"), "hardening.load"),
]


@pytest.mark.parametrize("change,named", BROKEN)
def test_broken_spec_entry_is_named(change, named):
    spec = copy.deepcopy(SPEC)
    change(spec["hardening"])
    with pytest.raises(CharError) as e:
        qcrit.settings(spec)
    assert named in str(e.value) and "spec.yaml hardening" in str(e.value)


@pytest.mark.parametrize("change,named", [
    (lambda c: c.update(rel=0), "check.rel"), (lambda c: c.update(rel=1), "check.rel"),
    (lambda c: c.update(charges=[2, 3]), "check.charges"), (lambda c: c.update(charges=[4, 0]), "check.charges"),
    (lambda c: c.update(charges=[]), "check.charges"), (lambda c: c.pop("charges"), "check.charges"),
    (lambda c: c.update(span=1.0), "check.span"),
    (lambda c: c.update(corners_all=["nocorner"]), "check.corners_all"),
    (lambda c: c.update(cells_all=["sky130_fd_sc_hvl__nokit_1"]), "check.cells_all"),
    (lambda c: c.update(cells_all="yarcs_c2sym_f0"), "check.cells_all")])
def test_broken_check_entry_is_named(change, named):
    spec = copy.deepcopy(SPEC)
    change(spec["hardening"]["check"])
    with pytest.raises(CharError) as e:
        qcrit_check.settings(spec)
    assert named in str(e.value)


def test_just_valid_entries_pass():
    spec = copy.deepcopy(SPEC)
    h = spec["hardening"]
    h["pulses"][0]["tf_ps"] = h["pulses"][0]["tr_ps"] + 1e-6
    h["threshold_frac"] = 0.999
    h["search"]["q_max_fc"] = h["search"]["q_min_fc"] * (1 + 1e-9)
    h["search"]["steps"] = 1
    qcrit.settings(spec)


# ---------------------------------------------------------------- states from the statetable
def test_states_are_every_stable_state():
    for name in CELLS:
        lg = logic.Logic(LIB[name])
        sts = dict(qcrit.states(lg))
        assert len(sts) == len(lg.states())
        for key, st in sts.items():
            held = lg.determined(tuple(st["inputs"][p] for p in lg.inputs)) is None
            assert st["kind"] == ("hold" if held else "forced")
            assert st["criteria"] == (["transient", "upset"] if held else ["transient"])


def test_symmetric_c2_holds_both_differing_states_the_asymmetric_fewer():
    sym = dict(qcrit.states(logic.Logic(LIB["yarcs_c2sym_f0"])))
    asym = dict(qcrit.states(logic.Logic(LIB["yarcs_c2asym_f0"])))
    assert sorted(k for k, s in sym.items() if s["kind"] == "hold") == ["ABY=010", "ABY=011", "ABY=100", "ABY=101"]
    # next Y = A&(B|Y): only A=1 B=0 holds; A=0 B=1 forces Y=0
    assert sorted(k for k, s in asym.items() if s["kind"] == "hold") == ["ABY=100", "ABY=101"]
    assert asym["ABY=010"]["kind"] == "forced"
    assert {sym["ABY=000"]["label"], sym["ABY=111"]["label"]} == {"00", "11"}


# ---------------------------------------------------------------- the products
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_every_state_and_sensitive_terminal_is_struck(cell, corner):
    r = engine(cell, corner)
    lg = logic.Logic(LIB[cell])
    sts = dict(qcrit.states(lg))
    assert set(r["states"]) == set(sts)
    assert not r["subset"] and not r["netlist_mismatch"]
    thr = r["threshold_v"]
    for v in r["vectors"]:
        assert (v["dc_v"] > thr) if v["type"] == "n" else (v["dc_v"] < thr), v
        assert v["criterion"] in sts[v["state"]]["criteria"]
    # every state has at least one sensitive terminal per criterion, each on a named net
    for key, st in sts.items():
        for crit in st["criteria"]:
            assert any(v["state"] == key and v["criterion"] == crit for v in r["vectors"]), (key, crit)
    assert {p["name"] for p in r["pulses"]} == {p["name"] for p in qcrit.pulses_at(H, corner, cell)}


@pytest.mark.parametrize("cell", CELLS)
def test_bisection_brackets_and_node_minimum(cell):
    r = engine(cell, TT)
    s = H["search"]
    ratio = (s["q_max_fc"] / s["q_min_fc"]) ** (1 / 2 ** s["steps"])
    for v in r["vectors"]:
        for name, p in v["pulses"].items():
            if p["result"] == "flip":
                lo, hi = p["bracket_fc"]
                assert lo < p["qcrit_fc"] < hi and hi / lo <= ratio * (1 + 1e-4), (v["terminal"], name, p)  # 4 decimals
    for name, per in r["summary"].items():
        for key, crits in per.items():
            for crit, x in crits.items():
                for node, fig in x["nodes"].items():
                    own = [v["pulses"][name] for v in r["vectors"]
                           if v["state"] == key and v["node"] == node and v["criterion"] == crit]
                    assert qcrit.order(fig) == min(qcrit.order(o) for o in own)


@pytest.mark.parametrize("cell", CELLS)
def test_an_upset_needs_at_least_a_transient_charge(cell):
    r = engine(cell, TT)
    by = {(v["state"], v["terminal"], v["criterion"]): v["pulses"][MAIN] for v in r["vectors"]}
    for (key, term, crit), p in by.items():
        if crit == "upset" and p["qcrit_fc"] is not None:
            t = by[(key, term, "transient")]
            # a terminal not below its lead: its transient at or above the lead's bracket
            assert (t["qcrit_fc"] is not None or t["result"] == "not below") and \
                t["bracket_fc"][0] <= p["bracket_fc"][1], (key, term, t, p)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_engine_agrees_with_the_independent_bench(cell, corner):
    e, c = engine(cell, corner), check(cell, corner)
    bad = qcrit_check.compare(e, c, REL)
    assert not bad, "\n".join(bad)
    got = {(v["state"], v["node"], v["criterion"]) for v in c["vectors"]}
    if qcrit_check.every_node(e, HC):
        want = {(k, n, cr) for k, crits in e["summary"][MAIN].items() for cr, x in crits.items() for n in x["nodes"]}
    else:
        # each state's minimum over its nodes and criteria, as the Liberty has it
        want = {(m["state"], m["node"], m["criterion"]) for m in results.qcrit_states(e) if m["node"]}
    assert got == want
    print(f"{cell} {corner}: {len(c['vectors'])} vectors within {REL:.0%}")


# ---------------------------------------------------------------- the search against a bisection
BISECT = [("yarcs_c2sym_f0", TT), ("yarcs_c2vb_f2", "ss_100C_3v00")]


def _bisect_in_ngspice(cell, corner, v, run_dir):
    """The method before hardness/search.py on one vector: a run at q_max, then 11 halvings
    of the grid, every transient run to its end (no stop), in a session of its own."""
    from hardness.session import Session
    from char.common import corner as corner_of
    cor = corner_of(corner, SPEC)
    lg = logic.Logic(LIB[cell])
    st = dict(qcrit.states(lg))[v["state"]]
    from char.common import prepare_run_dir
    run_dir = prepare_run_dir(run_dir)
    dut = qcrit.Dut(LIB[cell], ROOT / engine(cell, corner)["netlist"])
    pulse = next(p for p in H["pulses"] if p["name"] == MAIN)
    path, out = qcrit.state_circuit(dut, lg, cor, H, run_dir, st, v["state"], [(0, v["terminal"], v["type"])], 0)
    with Session(run_dir, "bisect") as sess:
        sess.send([f"source {path.name}"])
        sk = qcrit.Striker(sess, H, cor, st["y"], out, cell, "IS0")
        pick = 0 if v["criterion"] == "transient" else 1
        flips = lambda j: sk.strike(j, pulse, stop=False)[pick]  # noqa: E731
        n = sk.n
        if not flips(n):
            return qcrit._result((n + 1, True), sk)
        lo, hi = 0, n
        while hi - lo > 1:
            mid = (lo + hi) // 2
            lo, hi = (lo, mid) if flips(mid) else (mid, hi)
        return qcrit._result((hi, True), sk)


@pytest.mark.parametrize("cell,corner", BISECT)
def test_engine_figure_is_the_bisections(cell, corner, tmp_path):
    """On an unfolded and a folded C-element: a forced state's transient and a hold state's
    upset of the node each state's figure comes from, bisected in ngspice the old way (every
    transient to its end): the same bracket as the engine's search, to the last digit."""
    e = engine(cell, corner)
    picked = []
    for kind, crit in (("forced", "transient"), ("hold", "upset")):
        key = next(k for k, st in e["states"].items() if st["kind"] == kind)
        m = e["summary"][MAIN][key][crit]["min"]
        picked.append(next(v for v in e["vectors"] if (v["state"], v["terminal"], v["criterion"]) ==
                           (key, m["terminal"], crit)))
    for i, v in enumerate(picked):
        got = _bisect_in_ngspice(cell, corner, v, tmp_path / f"b{i}")
        assert got == {k: v["pulses"][MAIN][k] for k in got}, (cell, corner, v["state"], v["terminal"], got)


# ---------------------------------------------------------------- planted copies
def _pair(cell="yarcs_c2wf_f0", corner=TT):
    return copy.deepcopy(engine(cell, corner)), check(cell, corner)


def _node_keys(c):
    out = {}
    for v in c["vectors"]:
        if v["qcrit_fc"] is not None:
            k = (v["state"], v["node"], v["criterion"])
            out[k] = min(out.get(k, math.inf), v["qcrit_fc"])
    return out


def _set_node(e, key, value):
    """The engine's figure of one (state, node, criterion) set to value (every terminal with
    a figure), its summary made again from the vectors (so only the figure is planted)."""
    for v in e["vectors"]:
        if (v["state"], v["node"], v["criterion"]) == key and v["pulses"][MAIN]["result"] != "not below":
            v["pulses"][MAIN] = {**v["pulses"][MAIN], "result": "flip", "qcrit_fc": value}
    e["summary"] = qcrit.summarise(e["vectors"], list(e["states"].items()), e["pulses"])


def test_planted_doubled_figure_fails():
    e, c = _pair()
    key, q = sorted(_node_keys(c).items())[0]
    _set_node(e, key, 2 * q)
    bad = qcrit_check.compare(e, c, REL)
    assert len(bad) == 1 and key[1] in bad[0] and key[0] in bad[0], bad


def test_planted_other_states_figure_fails():
    e, c = _pair()
    figs = _node_keys(c)
    # one state's node given the figure of the same node in another state
    a, b = next((k1, k2) for k1 in figs for k2 in figs if k1[1:] == k2[1:] and k1 != k2
                and abs(figs[k1] / figs[k2] - 1) > 2 * REL)
    _set_node(e, a, figs[b])
    bad = qcrit_check.compare(e, c, REL)
    assert len(bad) == 1 and a[0] in bad[0], bad


def test_planted_other_corners_table_fails():
    e_ss = engine("yarcs_c2wf_f0", "ss_100C_3v00")
    e, c = _pair()
    ss = {(v["state"], v["terminal"], v["criterion"]): v["pulses"][MAIN] for v in e_ss["vectors"]}
    for v in e["vectors"]:
        k = (v["state"], v["terminal"], v["criterion"])
        if k in ss:
            v["pulses"][MAIN] = ss[k]
    bad = qcrit_check.compare(e, c, REL)
    assert bad, "the ss table under the tt label passed"
    # the labels alone also differ when the whole record is given
    assert qcrit_check.compare(e_ss, c, REL)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("factor,fails", [(1 + REL * 1.002, True), (1 - REL * 1.002, True),
                                          (1 + REL * 0.998, False), (1 - REL * 0.998, False)])
def test_one_item_at_the_limit(corner, factor, fails):
    """One (state, node, criterion) of every cell moved just past / just inside the limit,
    each side, the rest right: each move is judged alone."""
    for cell in CELLS:
        e, c = copy.deepcopy(engine(cell, corner)), check(cell, corner)
        for key, q in sorted(_node_keys(c).items())[:3]:
            planted = copy.deepcopy(e)
            _set_node(planted, key, q * factor)
            bad = qcrit_check.compare(planted, c, REL)
            assert bool(bad) == fails, (cell, corner, key, factor, bad)
            if fails:
                assert len(bad) == 1 and key[1] in bad[0]


def _state_min(e, key):
    """(criterion, minimum record) of a state in the engine's summary at the main pulse."""
    return min(((c, x["min"]) for c, x in e["summary"][MAIN][key].items() if x["min"]),
               key=lambda cm: qcrit.order(cm[1]))


@pytest.mark.parametrize("cell", ["yarcs_c2sym_f0", "yarcs_c2sym_f2p"])
def test_planted_summary_minima_swapped_fail(cell):
    """Two states' minima swapped in the summary (ABY=100 and ABY=101), the per-vector
    figures untouched: the check names the summary that does not follow from the vectors,
    and the Liberty's reading (hardness/results.py) refuses it."""
    e, c = copy.deepcopy(engine(cell, TT)), check(cell, TT)
    (ca, ma), (cb, mb) = _state_min(e, "ABY=100"), _state_min(e, "ABY=101")
    e["summary"][MAIN]["ABY=100"][ca]["min"], e["summary"][MAIN]["ABY=101"][cb]["min"] = mb, ma
    bad = qcrit_check.compare(e, c, REL)
    assert any("summary does not follow" in b and "ABY=100" in b for b in bad), bad
    assert any("summary does not follow" in b and "ABY=101" in b for b in bad), bad
    assert results.summary_disagreements(e)


@pytest.mark.parametrize("factor,fails", [(1 + REL * 1.002, True), (1 - REL * 1.002, True),
                                          (1 + REL * 0.998, False), (1 - REL * 0.998, False)])
def test_planted_state_minimum_moved_at_the_limit(factor, fails):
    """One state's minimum moved in the engine's vectors and summary alike (the record
    consistent), every other state right: past the limit the check's bench fails it, naming
    the state; just inside it passes."""
    e, c = copy.deepcopy(engine("yarcs_c2sym_f2", TT)), check("yarcs_c2sym_f2", TT)
    # a state whose minimum lies clear of its next node (so a move of 5 % keeps it the minimum)
    key = next(k for k in e["states"] if _clear_minimum(e, k, 1.12))
    crit, m = _state_min(e, key)
    cv = {(v["state"], v["node"], v["criterion"]): v["qcrit_fc"] for v in c["vectors"]}[(key, m["node"], crit)]
    for c2, x in e["summary"][MAIN][key].items():       # the node's criteria at that figure alike
        if m["node"] in x["nodes"] and qcrit.order(x["nodes"][m["node"]]) == qcrit.order(m):
            _set_node(e, (key, m["node"], c2), cv * factor)
    assert not results.summary_disagreements(e)
    assert _state_min(e, key)[1]["node"] == m["node"]
    bad = qcrit_check.compare(e, c, REL)
    assert bool(bad) == fails, bad
    if fails:
        assert all(key in b for b in bad), bad


def _clear_minimum(e, key, ratio):
    """The state's least figure at least `ratio` below every other node's (any criterion);
    its own node's other criterion at least `ratio` above it too, or equal to it (then
    moved with it)."""
    crit, m = _state_min(e, key)
    low = qcrit.order(m)
    others = [qcrit.order(f) for c, x in e["summary"][MAIN][key].items() for n, f in x["nodes"].items()
              if n != m["node"] or (c != crit and qcrit.order(f) != low)]
    return 0 < low < math.inf and all(o > ratio * low for o in others)


def test_planted_summary_minimum_moved_slightly_fails():
    """The summary's minimum of one state moved by 0.1 % alone (its vectors untouched):
    a summary that does not follow from its vectors fails whatever the size."""
    e, c = copy.deepcopy(engine("yarcs_c2wf_f0", TT)), check("yarcs_c2wf_f0", TT)
    crit, m = _state_min(e, "ABY=010")
    m["qcrit_fc"] = round(m["qcrit_fc"] * 1.001, 4)
    bad = qcrit_check.compare(e, c, REL)
    assert bad and all("summary does not follow" in b for b in bad) and "ABY=010" in bad[0], bad


def test_no_flip_against_a_figure_fails():
    e, c = _pair()
    key = sorted(_node_keys(c))[0]
    for v in e["vectors"]:
        if (v["state"], v["node"], v["criterion"]) == key:
            v["pulses"][MAIN] = {"result": "no flip", "qcrit_fc": None, "bracket_fc": [H["search"]["q_max_fc"], None]}
    assert qcrit_check.compare(e, c, REL)


POLARITY_BUG = """# A DELIBERATE TEST BUG (tests/test_qcrit.py): a copy of hardness/qcrit.py whose strike
# source drives every terminal the n-drain way (current out of the node) and returns it at
# ground, a p-drain included.  Never imported by the product.
"""


def planted_engine(tmp_path):
    """A copy of hardness/qcrit.py with the polarity bug above, imported under its own name."""
    import importlib.util
    src = (ROOT / "hardness" / "qcrit.py").read_text()
    good_src = 'f"IS{k} {t} {ret} {src}" if typ == "n" else f"IS{k} {ret} {t} {src}"'
    good_ret = 'ret = "0" if typ == "n" else "vpwr"'
    assert src.count(good_src) == 1 and src.count(good_ret) == 1, "the strike source line moved: update the plant"
    bad = POLARITY_BUG + src.replace(good_src, 'f"IS{k} {t} {ret} {src}"').replace(good_ret, 'ret = "0"')
    path = tmp_path / "qcrit_planted.py"
    path.write_text(bad)
    spec_ = importlib.util.spec_from_file_location("qcrit_planted", path)
    mod = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(mod)
    return mod


def test_planted_n_polarity_on_a_p_drain_is_caught(tmp_path):
    """The engine's copy with every drain struck the n way (the planted bug above), on one
    p-drain vector: the check, which strikes it the right way, disagrees."""
    cell, corner = "yarcs_c2wf_f0", TT
    e = engine(cell, corner)
    v = next(v for v in e["vectors"] if v["type"] == "p" and v["criterion"] == "transient"
             and v["pulses"][MAIN]["qcrit_fc"] is not None)
    spec = copy.deepcopy(SPEC)
    spec["hardening"]["pulse_corners"] = []
    only = [(v["state"], v["terminal"], "transient")]
    netlist = ROOT / e["netlist"]
    planted = planted_engine(tmp_path).measure(cell, netlist, corner, tmp_path / "planted", spec, only=only)
    assert planted["vectors"][0]["pulses"][MAIN]["qcrit_fc"] != v["pulses"][MAIN]["qcrit_fc"]
    c = qcrit_check.measure(cell, netlist, corner, planted, tmp_path / "check", spec)
    bad = qcrit_check.compare(planted, c, REL)
    assert bad and v["node"] in bad[0], bad
    print(f"caught by the check: {bad[0]}")


# ---------------------------------------------------------------- the body tie, the kit reference
def test_body_tie_side_run_within_its_limit():
    path = qcrit.OUT_DIR / "body_side.json"
    fresh([path], "build/study/qcrit/body_side.json", "qcrit-body")
    r = json.loads(path.read_text())
    b = H["body_side"]
    assert r["netlist"]["vectors"] > 0 and r["pass"]
    worst = max(abs(p["rel"]) for p in r["netlist"]["pairs"])
    assert worst <= b["rel_max"] < REL
    assert r["netlist"]["largest"]["rel"] == pytest.approx(max((p["rel"] for p in r["netlist"]["pairs"]), key=abs))
    print(f"body tie: largest {worst:.2%} over {r['netlist']['vectors']} vectors; strike returned through the "
          f"network: {r['netlist-return']['largest']['rel']:+.1%} ({r['netlist-return']['largest']['node']})")


@pytest.mark.parametrize("corner", CORNERS)
def test_kit_reference_measured_like_ours(corner):
    for name in H["kit_references"]:
        path = qcrit.out_path(name, corner)
        fresh([path], "build/study/qcrit/.kit.done", "qcrit-kit")
        r = json.loads(path.read_text())
        ours = engine(H["load"], corner)
        assert set(r["states"]) == set(ours["states"]) and not r["netlist_mismatch"]
        for key in r["states"]:
            k = r["summary"][MAIN][key]["transient"]["min"]["qcrit_fc"]
            o = ours["summary"][MAIN][key]["transient"]["min"]["qcrit_fc"]
            # the same function and row: within a factor of 3 of ours
            assert k is not None and o is not None and 1 / 3 < k / o < 3, (name, key, k, o)


def test_wrong_kit_reference_is_named():
    from study import qcrit_kit
    with pytest.raises(CharError) as e:
        qcrit_kit.kit_cell("sky130_fd_sc_hvl__nokit_1")
    assert "nokit" in str(e.value)


# ---------------------------------------------------------------- the engine's own gates
@pytest.mark.parametrize("typ", ["n", "p"])
def test_reverse_bias_at_the_threshold(typ):
    """An n terminal just above threshold_frac x vdd is struck, just below not; a p terminal
    the other way round."""
    vdd, thr = 3.3, float(H["threshold_frac"])
    above, below = thr * vdd * (1 + 1e-6), thr * vdd * (1 - 1e-6)
    assert qcrit.reverse_biased(typ, above, vdd, thr) == (typ == "n")
    assert qcrit.reverse_biased(typ, below, vdd, thr) == (typ == "p")


@pytest.mark.parametrize("level", [0, 1])
def test_hold_check_at_its_limit(level):
    """The output within hold_state_rail_frac x vdd of its level holds, just past does not,
    on the side toward the other rail."""
    vdd, frac = 3.3, float(SPEC["tolerances"]["hold_state_rail_frac"])
    toward = -1 if level else 1
    assert qcrit.holds(level * vdd + toward * frac * vdd * 0.999, level, vdd, frac)
    assert not qcrit.holds(level * vdd + toward * frac * vdd * 1.001, level, vdd, frac)
    assert qcrit.holds(level * vdd, level, vdd, frac)


@pytest.mark.parametrize("sign", [1, -1])
def test_body_side_verdict_at_its_limit(sign):
    """One pair of the side run just past rel_max (either sign) fails, the rest inside;
    just inside passes."""
    lim = float(H["body_side"]["rel_max"])
    pairs = [{"rel": 0.1 * lim}, {"rel": -0.5 * lim}, {"rel": sign * lim * 1.001}]
    worst, ok = qcrit.side_verdict(pairs, lim)
    assert not ok and worst is pairs[2]
    pairs[2]["rel"] = sign * lim * 0.999
    assert qcrit.side_verdict(pairs, lim)[1]
    assert qcrit.side_verdict([], lim) == (None, True)


def ext_netlist(name):
    """build/ext/<name>.rc.spice, refused when older than an input make lists for it."""
    target = f"build/ext/{name}.rc.spice"
    return fresh([ROOT / target], target, target)[0]


def test_net_match_names_every_internal_net_and_refuses_a_mismatch(tmp_path):
    """Every internal net of every measured cell's extracted netlist gets its CDL name; a
    copy with one device's gate moved onto another net no longer matches (an error naming
    the cell), and strict=False still names the ports."""
    from char import nets
    for name in CELLS:
        got = nets.cdl_names(LIB[name], ext_netlist(name))
        cdl_nets = {n for m in nets.devices(LIB[name].cdl, name) for n in (m.d, m.g, m.s)}
        assert cdl_nets <= set(got.values()), (name, cdl_nets - set(got.values()))
    src = ext_netlist("yarcs_c2sym_f0").read_text().splitlines()
    i = next(k for k, l in enumerate(src) if l.startswith("X") and " A." in l)
    toks = src[i].split()
    toks[2] = "B.t0"                                   # the gate of one A device onto B
    src[i] = " ".join(toks)
    bad = tmp_path / "bad.spice"
    bad.write_text("\n".join(src) + "\n")
    with pytest.raises(CharError) as e:
        nets.cdl_names(LIB["yarcs_c2sym_f0"], bad)
    assert "yarcs_c2sym_f0" in str(e.value) and "not matched" in str(e.value)
    loose = nets.cdl_names(LIB["yarcs_c2sym_f0"], bad, strict=False)
    assert {"A", "B", "Y", "VPWR", "VGND"} <= set(loose.values())


# ---------------------------------------------------------------- every terminal of a node
def _terminal_areas(netlist, cell):
    """{(node, type): AD/AS summed} read from the R+C netlist apart from the engine."""
    import re
    text = Path(netlist).read_text().replace("\n+", " ")
    out = {}
    inside = False
    for line in text.splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            inside = tok[1] == cell
            continue
        if not inside or tok[0][0].upper() not in "XM":
            continue
        pos = [t for t in tok[1:] if "=" not in t]
        typ = "n" if "nfet" in pos[-1] else "p"
        props = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
        for node, key in ((pos[0], "ad"), (pos[2], "as")):
            out[(node, typ)] = out.get((node, typ), 0.0) + float(re.sub(r"[^0-9.eE+-]", "", props.get(key, "0")) or 0)
    return out


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_every_sensitive_terminal_is_struck_and_each_node_led_by_its_largest(cell, corner):
    """Every sensitive terminal of every state is struck for every criterion of its state;
    each node's lead has the largest AD/AS of the node's sensitive terminals (read from the
    netlist here); every other terminal names its lead and is either 'not below' it or has
    its own figure below the lead's; the node's figure in the summary is the least."""
    r = engine(cell, corner)
    areas = _terminal_areas(ROOT / r["netlist"], cell)
    net_of = {(t["node"], t["type"]): t["net"] for t in r["terminals"]}
    lg = logic.Logic(LIB[cell])
    sts = dict(qcrit.states(lg))
    assert r["sensitive_terminals"]
    struck = {(v["state"], v["terminal"], v["type"], v["criterion"]): v for v in r["vectors"]}
    for key, node, typ, vdc in r["sensitive_terminals"]:
        assert qcrit.reverse_biased(typ, vdc, r["vdd"], float(H["threshold_frac"])), (key, node, vdc)
        for crit in sts[key]["criteria"]:
            assert (key, node, typ, crit) in struck, (key, node, crit)
    assert len(struck) == len(r["vectors"])
    for (key, node, typ, crit), v in struck.items():
        group = [t for k, t, ty, _ in r["sensitive_terminals"] if k == key and ty == typ and net_of[(t, ty)] == v["node"]]
        lead = v["lead"] or node
        assert areas[(lead, typ)] == pytest.approx(max(areas[(t, typ)] for t in group), abs=1e-9), (lead, group)
        if v["lead"] is None:
            continue
        lv = struck[(key, v["lead"], typ, crit)]
        assert lv["lead"] is None
        for name, p in v["pulses"].items():
            lp = lv["pulses"][name]
            if p["result"] == "not below":
                assert p["lead"] == v["lead"] and lp["result"] in ("flip", "below"), (v, lp)
            else:
                assert qcrit.order(p) <= qcrit.order(lp), (key, node, crit, p, lp)
    for name, per in r["summary"].items():
        for key, crits in per.items():
            for crit, x in crits.items():
                for node, fig in x["nodes"].items():
                    own = [v["pulses"][name] for v in r["vectors"]
                           if v["state"] == key and v["node"] == node and v["criterion"] == crit]
                    assert fig["result"] != "not below" and qcrit.order(fig) == min(qcrit.order(o) for o in own)


@pytest.mark.parametrize("message,retries", [("doAnalyses: TRAN:  Timestep too small; time = 6e-11", True),
                                             ("Error: no such vector", False)])
def test_check_runs_an_aborted_transient_again_at_1ps(message, retries):
    """The check's transient aborted by ngspice's "timestep too small" is run again at the
    1 ps reference cap and listed; any other failure is raised as it is."""
    from char.common import NgspiceFailed
    calls, sent = [], []

    class FakeSession:
        def send(self, lines):
            sent.append(lines)
            return ""

    class Probe(qcrit_check.Sweeper):
        def _run(self, q, tmax_ps):
            calls.append(tmax_ps)
            if len(calls) == 1:
                raise NgspiceFailed(f"ngspice refused 'tran ...' (session s.cmd, log s.log): {message}", "")
            return 1.0
    log = []
    sw = Probe(FakeSession(), 0, "y", 1, "transient", 2.02e-9, 5.0, "cell at tt, state ABY=000", log)
    if retries:
        assert sw.excursion(4e-14) == 1.0
        assert calls == [5.0, qcrit_check.RETRY_TMAX_PS] and qcrit_check.RETRY_TMAX_PS == 1.0
        assert log == ["cell at tt, state ABY=000 at 40 fC"] and sent == [["destroy all"]]
    else:
        with pytest.raises(NgspiceFailed):
            sw.excursion(4e-14)
        assert calls == [5.0] and log == []


def test_check_sweep_leaves_the_last_bracket_of_the_spec():
    """charges [3, 2, 2, 1] over 0.8..1.25x: 2 x 3 x 3 x 2 = 36 intervals, the 1.25 % last
    bracket of the sweeps before ([4, 3, 2]: 9 charges; 7 and 7 with the ends struck again:
    14), from 8 charges; the sweep strikes exactly those, brackets a monotonic outcome, ends
    on the bracket [4, 3, 2] ends on, and names a crossing outside it."""
    h, c = qcrit_check.settings(SPEC)
    assert c["charges"] == [3, 2, 2, 1] and c["span"] == 1.25
    assert qcrit_check.last_bracket(c) == pytest.approx(1.5625 ** (1 / 36))
    assert qcrit_check.last_bracket(c) - 1 < 0.0125
    for crit_q in (0.81, 0.95, 1.0, 1.13, 1.249):
        seen = []
        exc = lambda q: (seen.append(q), 1.0 if q >= crit_q * 1e-14 else 0.0)[1]  # noqa: E731
        status, runs = qcrit_check.sweep(exc, lambda e: e > 0.5, 1e-14, c, 2e-15, 2e-12, "flip")
        assert status == "open" and len(seen) == 8 == len(set(seen)), (crit_q, seen)
        lo, hi = qcrit_check._bracket(runs)
        assert lo[0] < crit_q * 1e-14 <= hi[0] and hi[0] / lo[0] == pytest.approx(qcrit_check.last_bracket(c))
        _, before = qcrit_check.sweep(exc, lambda e: e > 0.5, 1e-14, {**c, "charges": [4, 3, 2]}, 2e-15, 2e-12,
                                      "flip")
        lo9, hi9 = qcrit_check._bracket(before)
        assert (lo9[0], hi9[0]) == pytest.approx((lo[0], hi[0]), rel=1e-12), (crit_q, lo9, hi9, lo, hi)
    for outside, named in ((0.7, "flips at"), (1.3, "no flip up to")):
        status, _ = qcrit_check.sweep(lambda q: 1.0 if q >= outside * 1e-14 else 0.0, lambda e: e > 0.5, 1e-14, c,
                                      2e-15, 2e-12, "flip")
        assert status.startswith(named), status


def test_pulse_shapes_on_the_pulse_cells_only():
    """The slow and long pulses at pulse_corners on the cells of pulse_cells, the main pulse
    on every cell everywhere; a cell of the list just named gets them, one not named not."""
    h = copy.deepcopy(H)
    corner = h["pulse_corners"][0]
    other = next(c for c in CORNERS if c not in h["pulse_corners"])
    names = lambda c, k: {p["name"] for p in qcrit.pulses_at(h, k, c)}  # noqa: E731
    every = {p["name"] for p in h["pulses"]}
    for cell in CELLS:
        assert names(cell, corner) == (every if cell in h["pulse_cells"] else {MAIN}), cell
        assert names(cell, other) == {MAIN}
    h["pulse_cells"] = []
    assert names(CELLS[0], corner) == {MAIN}
    h["pulse_cells"] = [CELLS[0]]
    assert names(CELLS[0], corner) == every
    assert set(H["pulse_cells"]) >= {c for c in CELLS if LIB[c].folding == "F0"}
