"""The walks' longer time step where the cell rests (spec.yaml characterisation.rest_step,
char/ngrest.py): the rule at each of its limits, the schedule lines, the setting's
errors, and one C-element run through ngspice's shared library against `ngspice -b` on
the same deck without the schedule: every figure within a tenth of the Liberty
regression gate, steps actually taken past the cap, and the deck itself still an
ordinary ngspice deck (run by `ngspice -b` it gives the capped run's numbers exactly)."""
import copy
import json
import sys

import pytest

from char import characterize as C
from char import ngrest
from char.common import CharError, load_spec, parse_res, run_ngspice
from char.testsupport import damaged, netlist

SPEC = load_spec()
TT = next(k for k, c in SPEC["corners"].items() if c["models"] == "tt")
CELL = "yarcs_c2wf_f0"          # the smallest C-element netlist (its run: ~30 s)

# one edge 1..2 ns (ramp to 1.2 ns), the next at 2 ns; output level 3.3 V
SCHED = {"max": 0.5e-9, "margin": 0.05e-9, "ytol": 3.3e-3, "slope": 1e6, "imax": 1e-7, "y": "y",
         "i": ["vdd#branch", "va#branch"], "edges": [[1e-9, 1.2e-9, 2e-9, 3.3], [2e-9, 2.2e-9, 3e-9, 0.0]]}


def probe_of(t=1.5e-9, dt=10e-12, y=3.3, y_prev=3.3, i=(0.0, 0.0), short=False):
    vals = {"time": (t, t - dt), "y": (y, y_prev), "vdd#branch": i, "va#branch": (0.0, 0.0)}
    return lambda name: None if short else vals.get(name)


# ---- the rule, at each limit: just inside rests, just past does not --------------------
def test_before_the_first_edge_it_rests_up_to_the_margin():
    assert ngrest.rest_until(0.5e-9, SCHED, probe_of()) == pytest.approx(0.95e-9)
    assert ngrest.rest_step(0.5e-9, 10e-12, 0.4e-9, SCHED, probe_of()) == 0.4e-9       # ends at 0.9 ns
    assert ngrest.rest_step(0.5e-9, 10e-12, 0.46e-9, SCHED, probe_of()) == 10e-12      # would end at 0.96 ns


def test_not_during_the_ramp():
    assert ngrest.rest_until(1.2e-9 - 1e-15, SCHED, probe_of(t=1.2e-9 - 1e-15)) is None
    assert ngrest.rest_until(1.2e-9, SCHED, probe_of(t=1.2e-9)) == pytest.approx(1.95e-9)


def test_the_window_end_margin():
    t = 1.5e-9
    assert ngrest.rest_step(t, 10e-12, 0.44e-9, SCHED, probe_of(t)) == 0.44e-9         # ends at 1.94 ns
    assert ngrest.rest_step(t, 10e-12, 0.46e-9, SCHED, probe_of(t)) == 10e-12          # 1.96 ns: past 1.95


@pytest.mark.parametrize("kw,rests", [
    ({"y": 3.3 - 3.2e-3, "y_prev": 3.3 - 3.2e-3}, True), ({"y": 3.3 - 3.4e-3, "y_prev": 3.3 - 3.4e-3}, False),
    ({"y_prev": 3.3 - 0.9e-5}, True), ({"y_prev": 3.3 - 1.1e-5}, False),          # 1 mV/ns over 10 ps
    ({"i": (0.9e-7, 0.0)}, True), ({"i": (1.1e-7, 0.0)}, False), ({"i": (0.0, -1.1e-7)}, False),
    ({"short": True}, False)], ids=["y-in", "y-out", "slope-in", "slope-out", "i-in", "i-out", "i-prev-out",
                                    "one-point"])
def test_output_and_currents(kw, rests):
    assert (ngrest.rest_until(1.5e-9, SCHED, probe_of(**kw)) is not None) == rests


def test_the_step_is_ngspices_unless_longer_and_capped():
    p = probe_of()
    assert ngrest.rest_step(1.5e-9, 10e-12, None, SCHED, p) == 10e-12                  # no proposal (redone)
    assert ngrest.rest_step(1.5e-9, 10e-12, 5e-12, SCHED, p) == 10e-12                 # shorter: ngspice's
    assert ngrest.rest_step(0.1e-9, 10e-12, 2e-9, SCHED, p) == 0.5e-9                  # capped at max
    assert ngrest.rest_until(3e-9, SCHED, p) is None                                   # after the last window


def test_schedule_lines():
    sched = json.dumps(SCHED)
    assert ngrest.schedules(f"x\n* REST arcs0l0 {sched}\n echo \"REST arcs0l0\"\n") == {"arcs0l0": SCHED}
    assert ngrest.schedules("tran 10p 1n\n") == {}
    for bad in ["* REST arcs0l0", "* REST arcs0l0 {\"max\": 1}", f"* REST a {sched[:-2]}"]:
        with pytest.raises(ValueError, match="line 1: not a REST schedule"):
            ngrest.schedules(bad)


# ---- the setting --------------------------------------------------------------------
def with_rest(**kw):
    spec = copy.deepcopy(SPEC)
    spec["characterisation"]["rest_step"].update(kw)
    return spec


@pytest.mark.parametrize("kw,match", [
    ({"kinds": ["tie"]}, r"rest_step.kinds: \['tie'\] must list kinds of comb, seq"),
    ({"kinds": "seq"}, r"rest_step.kinds: 'seq' must list"),
    ({"max_ns": 0}, r"rest_step.max_ns: 0 must be a number > 0"),
    ({"current_a": -1e-7}, r"rest_step.current_a: -1e-07 must be a number > 0"),
    ({"slope_v_per_ns": True}, r"rest_step.slope_v_per_ns: True must be a number > 0"),
    ({"margin_ns": 10.0}, r"rest_step.margin_ns: 10.0 must be < 10 ns"),
    ({"rail_frac": 0.05}, r"rest_step.rail_frac: 0.05 must be < 0.05")])
def test_a_broken_setting_is_named(kw, match):
    with pytest.raises(CharError, match=match):
        C.rest_step(with_rest(**kw))


def test_a_missing_setting_is_named():
    spec = copy.deepcopy(SPEC)
    del spec["characterisation"]["rest_step"]["current_a"]
    with pytest.raises(CharError, match=r"spec.yaml: characterisation.rest_step: a mapping with kinds, .*current_a"):
        C.rest_step(spec)
    del spec["characterisation"]["rest_step"]
    with pytest.raises(CharError, match=r"spec.yaml: characterisation.rest_step"):
        C.rest_step(spec)


def test_a_missing_shared_library_fails_the_run(tmp_path, monkeypatch):
    """No silent fallback to the capped run: the deck's run fails naming the library."""
    copy_ = tmp_path / "ngrest.py"
    copy_.write_text("# deliberate test bug: the shared library's name garbled\n" + damaged(
        open(C.REST_RUNNER[1]).read(), 'LIBRARY = "libngspice.so.0"', 'LIBRARY = "libngspice-missing.so.0"'))
    monkeypatch.setattr(C, "REST_RUNNER", [sys.executable, str(copy_)])
    with pytest.raises(CharError, match=r"ngrest: error: arcs.cir: libngspice-missing.so.0"):
        C.characterise(CELL, netlist(CELL), TT, tmp_path / "run")


# ---- one C-element: through the shared library vs ngspice -b --------------------------
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """(folder, the capped run here, make's run through the shared library: its result
    and its run folder, refused when older than an input make lists for it)."""
    from products import fresh
    base = tmp_path_factory.mktemp("rest")
    capped = C.characterise(CELL, netlist(CELL), TT, base / "capped", with_rest(kinds=[]))
    target = f"build/char/cells/{CELL}__{TT}.json"
    made = fresh([C.ROOT / target], target, "char")[0]
    (base / "rest").symlink_to(C.ROOT / "build" / "run" / "char" / f"{CELL}__{TT}")
    return base, capped, json.loads(made.read_text())


def figures(res):
    """(name, value) of every delay, transition, energy, pin energy and capacitance."""
    out = []
    for pin, arcs in res["arcs"].items():
        for edge in ("rise", "fall"):
            for q in ("delay", "slew", "energy"):
                out += [(f"{pin} {edge} {q} {k}", v) for k, v in enumerate(sum(arcs[edge][q], []))]
    for pin, groups in res["pin_energy"].items():
        for when, g in groups.items():
            for edge, vals in g.items():
                out += [(f"{pin} {when} {edge} pin energy {k}", v) for k, v in enumerate(vals)]
    out += [(f"{pin} {edge} cap", v) for pin, c in res["pin_cap"].items() for edge, v in c.items()]
    return out


def test_the_rest_run_agrees_far_inside_the_regression_gate(runs):
    base, capped, rest = runs
    assert "* REST" not in (base / "capped" / "arcs.cir").read_text()
    assert "* REST" in (base / "rest" / "arcs.cir").read_text()
    log = (base / "rest" / "arcs.log").read_text()
    widened = int(log.split("ngrest: ")[-1].split()[0])
    assert widened > 1000, "no step past the cap: the runner did nothing"
    tol = SPEC["tolerances"]["liberty_regression"]
    got, ref = dict(figures(rest)), dict(figures(capped))
    assert set(got) == set(ref), sorted(set(got) ^ set(ref))[:5]
    for name, b in ref.items():
        a = got[name]
        floor = 0.1 * tol["abs_ns"] if any(q in name for q in ("delay", "slew")) else 0.0
        assert abs(a - b) <= max(0.1 * tol["rel"] * abs(b), floor) * (1 + 1e-9), (name, a, b)
    assert json.loads(json.dumps(capped["leakage"])) == rest["leakage"]
    assert len(figures(rest)) == len(figures(capped)) > 200


def test_the_rest_deck_run_by_ngspice_is_the_capped_run(runs):
    """ngspice -b skips the schedule: the same numbers as the deck without it, to the digit."""
    base, capped, _ = runs
    plain = base / "plain"
    plain.mkdir()
    for f in (base / "rest").iterdir():
        if f.suffix in (".cir", ".spice", ".lib") or f.name == ".spiceinit":
            (plain / f.name).write_bytes(f.read_bytes())
    out = run_ngspice(plain / "arcs.cir", plain, log_name="plain.log")
    ref = (base / "capped" / "arcs.log").read_text()
    assert parse_res(out) == parse_res(ref)
