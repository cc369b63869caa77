"""The keeper margin's gates fail cleanly (tests/test_keeper_margin.py, char/keeper.py):
planted copies in tmp folders, never the committed files.

  - a keeper too strong in the CDL and the extracted netlist alike (the keeper nfet's W
    doubled in both: LVS still matches): the check's own sweep at two conditions of the
    worst model corner (sf, 3.00 V, -40 and 100 C: the drawn keeper sticks at -40 C and
    switches with too little margin at 100 C; 4 bisection steps, one ngspice run) writes
    a rejected result whose failures name the cell, the condition and why; every test of
    test_keeper_margin.py that reads the result fails on it with a message naming the
    cell and the condition, never a TypeError; the result's own consistency check passes
    on it; the report writes it;
  - keeper_margin.min_margin 1.0 (a margin that is none): the edge tests fail naming the
    file and the key, never a raised CharError; a result made at 1.5 is named as made
    from another spec."""
import copy
import fcntl
import os
import re
import sys
from pathlib import Path

import pytest
import yaml

Failed = pytest.fail.Exception      # raised `from None`: a failure, not a chained traceback
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cells.library import read_cdl  # noqa: E402
from char import keeper  # noqa: E402
from char.common import CharError, library, load_spec  # noqa: E402
from char.testsupport import damaged  # noqa: E402
from conftest import once  # noqa: E402
from products import fresh  # noqa: E402

import test_keeper_margin as tkm  # noqa: E402

CELL = "yarcs_c2wf_f0"
DEVICE = "MNK"             # the keeper nfet: it fights the output's fall
MODELS, VDD, TEMPS = "sf", 3.00, [-40, 100]
STUCK, WEAK = "sf_n40C_3v00", "sf_100C_3v00"


def clean_failure(call, *args, **kw):
    """The message of the test failure `call` raises; anything else (a pass, an
    exception, a failure with a traceback) fails here."""
    try:
        call(*args, **kw)
    except pytest.fail.Exception as e:
        assert not e.pytrace, f"{call.__name__}: failed with a traceback: {e.msg}"
        return e.msg
    except Exception as e:      # the crash this file is here to catch
        raise Failed(f"{call.__name__}: raised {type(e).__name__}: {e}", pytrace=False) from None
    pytest.fail(f"{call.__name__}: passed on the planted case", pytrace=False)


def planted_spec(tmp_path, **km):
    spec = load_spec()
    spec["keeper_margin"].update(km)
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(spec))
    return spec, path


# ---------------------------------------------------------------- a keeper too strong
def _strong(base):
    """The keeper sweep on the planted cell, its result written to base."""
    c = library()[CELL]
    drawn = next(d for d in c.devices if d.name == DEVICE)
    text = Path(c.cdl).read_text()
    line = next(x for x in text.splitlines() if x.split() and x.split()[0] == f"X{DEVICE}")
    cdl = base / f"{CELL}.cdl"
    cdl.write_text(damaged(text, line, line.replace(f"w={drawn.w:g} ", f"w={2 * drawn.w:g} ")))
    fresh([keeper.ext_netlist(CELL)], f"build/ext/{CELL}.rc.spice", f"build/ext/{CELL}.rc.spice")
    ext_src = keeper.ext_netlist(CELL).read_text()
    hits = [x for x in ext_src.splitlines()
            if re.search(rf"nfet_g5v0d10v5 .*\bw={drawn.w:g} l={drawn.l:g}\b", x)]
    assert len(hits) == 1, f"{CELL}: the keeper nfet not found once in {keeper.ext_netlist(CELL)}: {hits}"
    ext = base / f"{CELL}.rc.spice"
    ext.write_text(damaged(ext_src, hits[0], hits[0].replace(f"w={drawn.w:g} ", f"w={2 * drawn.w:g} ")))
    spec, _ = planted_spec(base, models=[MODELS], vdd=[VDD], temp_c=TEMPS,
                           search={"w_max_factor": 16, "steps": 4})
    try:
        results, st = keeper.sweep(spec, run_dir=base / "run", n_jobs=1, cdls={CELL: cdl}, exts={CELL: ext})
    except CharError as e:
        raise Failed(f"{CELL}: the keeper sweep on the planted cell: {e}", pytrace=False) from None
    summary, fails = keeper.verdict(results, st)
    keeper.write(keeper.document(results, st, summary, fails), base / "margin.json")


def strong(tmp_path_factory):
    """(result path, document, settings, devices) of _strong: run once per session (the
    test workers share it under a lock) inside the tests that ask, so a failure there
    fails each of them with its message, never as a fixture error."""
    def build():
        root = tmp_path_factory.getbasetemp()
        base = (root.parent if os.environ.get("PYTEST_XDIST_WORKER") else root) / "keeper_strong"
        base.mkdir(exist_ok=True)
        out = base / "margin.json"
        with open(base / ".lock", "w") as fh:
            fcntl.flock(fh, fcntl.LOCK_EX)
            if not out.exists() and not keeper.rejected_path(out).exists():
                _strong(base)
        path = keeper.rejected_path(out) if keeper.rejected_path(out).exists() else out
        st = keeper.settings(path=base / "spec.yaml")
        return path, keeper.load_result(path), st, {d.name: d for d in read_cdl(base / f"{CELL}.cdl", CELL)[1]}
    try:
        return once("keeper_strong", build)
    except CharError as e:
        raise Failed(f"{CELL}: the planted keeper case: {e}", pytrace=False) from None


def test_strong_keeper_rejected_naming_cell_condition_and_why(tmp_path_factory):
    out, doc, _, _ = strong(tmp_path_factory)
    assert out.name == "margin.rejected.json" and not doc["pass"], f"{CELL}: the too-strong keeper passed: {doc}"
    fails = "\n".join(doc["failures"])
    for want in (rf"{CELL} at {STUCK}: the drawn keeper {DEVICE} \(W/L [\d.]+\) does not let the output fall "
                 rf"\(hand-written CDL\): the output was still at [\d.]+ V 10.0 ns after the [AB]- edge \(not low\)",
                 rf"{CELL} at {STUCK}: the extracted netlist \(drawn keeper\) does not switch: ",
                 rf"{CELL}: keeper margin [\d.]+ < 1.5 \(spec.yaml keeper_margin.min_margin\) at {WEAK}, fall fight"):
        assert re.search(want, fails), f"no failure matching {want!r} in:\n{fails}"
    # the other fight's arcs follow the stuck fall: named as not reached, not as its keeper's fault
    rise = [x for x in doc["failures"] if "rise" in x]
    assert rise and all("never got there (its fall is stuck), so this arc was not judged" in x for x in rise), \
        f"{CELL} at {STUCK}: the rise fight, stuck behind the fall, named as: {rise}"


@pytest.mark.parametrize("name,args", [
    ("test_drawn_keeper_switches_everywhere", (CELL,)),
    ("test_margin_meets_spec", (CELL,)),
    ("test_planted_keeper_against_the_limit", ("fall", 2.0, False)),
    ("test_planted_keeper_against_the_limit", ("rise", 0.9, True)),
    ("test_planted_extracted_keeper_fails", (CELL,)),
    ("test_limit_point_by_independent_deck", ("fall",)),
    ("test_limit_point_by_independent_deck", ("rise",)),
])
def test_keeper_tests_fail_cleanly_on_a_strong_keeper(tmp_path_factory, tmp_path, monkeypatch, name, args):
    """Each test that reads the result, given the planted one: a failure naming the cell
    and the condition where the drawn keeper sticks."""
    out, _, _, _ = strong(tmp_path_factory)
    monkeypatch.setattr(tkm, "_latest", lambda: out)
    test = getattr(tkm, name)
    if name in ("test_planted_keeper_against_the_limit", "test_limit_point_by_independent_deck"):
        args = (tmp_path, CELL) + args
    elif name == "test_planted_extracted_keeper_fails":
        args = (tmp_path,) + args
    msg = clean_failure(test, *args)
    assert msg.startswith(f"{CELL}: ") and f"{STUCK}: " in msg and "does not switch" in msg, f"{name}: {msg}"


def test_strong_keeper_result_is_consistent(tmp_path_factory):
    """The result's own check passes on it: no limit where the drawn keeper sticks, the
    figures of the condition where it switches in order."""
    _, doc, st, devices = strong(tmp_path_factory)
    tkm.check_result(doc, st, CELL, devices, ["fall", "rise"], where="planted result")
    conds = doc["cells"][CELL]["conditions"]
    assert conds[STUCK]["fights"]["fall"]["limit_w_um"] is None and conds[WEAK]["fights"]["fall"]["ratio"] < 1.5, \
        f"{CELL}: the planted keeper should stick at {STUCK} and switch at {WEAK}: {conds}"


def test_strong_keeper_margin_message(tmp_path_factory):
    _, doc, st, _ = strong(tmp_path_factory)
    msg = clean_failure(tkm.check_margin, doc, CELL, st)
    assert msg.startswith(f"{CELL}: no keeper margin (required 1.5): the drawn keeper does not switch at") and \
        f"{STUCK}: fall fight ({DEVICE}, W/L" in msg, msg


def test_strong_keeper_reported(tmp_path_factory):
    out, _, _, _ = strong(tmp_path_factory)
    lines = "\n".join(keeper.report_lines(out.with_name("margin.json")))
    assert f"| {STUCK} | no switch | no switch |" in lines and "Failures: " in lines, lines


# ---------------------------------------------------------------- min_margin 1.0
def test_min_margin_one_fails_the_edge_tests_by_name(tmp_path, monkeypatch):
    _, path = planted_spec(tmp_path, min_margin=1.0)
    monkeypatch.setattr(tkm, "SPEC_PATH", path)
    want = f"{path}: keeper_margin.min_margin: 1.0 must be a number > 1"
    for call, args in ((tkm.test_margin_gate_at_its_edges, (1.001, True, True, None)),
                       (tkm.test_margin_gate_at_its_edges, (0.999, True, True, "keeper margin")),
                       (tkm.test_switch_judgement_at_the_rail_band, ("rise",)),
                       (tkm.test_switch_judgement_at_the_rail_band, ("fall",))):
        msg = clean_failure(call, *args)
        assert msg == want, f"{call.__name__}{args}: {msg!r}, want {want!r}"


def test_min_margin_one_stops_the_sweep_by_name(tmp_path):
    """`make keeper` (keeper.main prints it and exits 1) stops before any run."""
    spec, path = planted_spec(tmp_path, min_margin=1.0)
    want = rf"^{re.escape(str(path))}: keeper_margin.min_margin: 1.0 must be a number > 1$"
    with pytest.raises(CharError, match=want):
        keeper.settings(path=path)


@pytest.mark.parametrize("value,passes", [(1.001, True), (1.0, False), (0.999, False)])
def test_min_margin_gate_at_one(tmp_path, value, passes):
    spec, path = planted_spec(tmp_path, min_margin=value)
    if passes:
        assert keeper.settings(path=path)["min_margin"] == value
    else:
        with pytest.raises(CharError, match=r"keeper_margin.min_margin: .* must be a number > 1"):
            keeper.settings(path=path)


def test_result_of_another_min_margin_named():
    """A result made at 1.5 read against a spec of 1.2 (the previous result a failed
    `make keeper` left): named as made from another spec, with the key."""
    doc = tkm.result()
    km = copy.deepcopy(tkm.KM)
    km["min_margin"] = 1.2
    lib = library()[CELL]
    msg = clean_failure(tkm.check_result, doc, km, CELL, {d.name: d for d in lib.devices}, ["fall", "rise"])
    assert msg == "build/keeper/margin.json was made from another spec (make keeper): keeper_margin.min_margin: " \
                  "1.5 there, 1.2 in the spec", msg
