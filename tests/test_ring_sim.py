"""The routed ring after extraction, at gate level and beside the kit (block/ringsim/).
The simulations are make steps (make ring-sim ring-timing ring-kit:
build/<block>/extraction.json, extracted.json, timing.json, unwired.json, each read only
when newer than its inputs, tests/products.py); these tests read them and run only small checks of their own (Icarus on a planted SDF,
the formula on a planted delay table, OpenSTA on a small ring of tests/cases/ring).

  the extraction    as many devices as the instances' own extracted netlists, wire R and C
  held state        every corner, every ring: each net within hold_state_rail_frac of its
                    level in the held state, which block/ring_logic.py's exhaustive proof
                    (the block flow's start-up check, apart from this code) finds too
  oscillation       enough whole cycles, full swing, a steady period
  agreement         Icarus and the formula within tolerance.cycle_rel of the extracted
                    ngspice cycle time at the timing corners, each stage's share of the
                    cycle too; ngspice's energy within energy_rel of OpenSTA's
  planted           a factor 2 in each stage's delays, in the SDF and in the formula's
                    input, breaks the agreement (the stage's share always; the cycle time
                    where the stage is a large enough part of it); unplanted, it holds
  gates             each limit just inside passes and just outside fails, both sides
  bad input         a broken spec entry, netlist, SDF or missing file is named; a ring
                    netlist that block/ringsim/graph.py or the proof refuses fails the
                    test that reads it, naming the block and what is wrong
"""
import json
import random

import numpy as np
import pytest

from block import ring_logic
from block.ringsim import graph, sim, timing
from char.common import ROOT, CharError, library, load_spec
from products import fresh          # tests/products.py: make's products, newer than their inputs

SPEC = load_spec()
S = sim.settings(SPEC)
OUT = sim.products_dir(S)
CASES = ROOT / "tests" / "cases" / "ring"
TOL = S["tolerance"]
FRAC = sim.rail_frac(SPEC)


# each product's make target and goal (block/block.mk); extraction.json comes with extracted.json
MADE_BY = {"extraction.json": ("extracted.json", "ring-sim"), "extracted.json": ("extracted.json", "ring-sim"),
           "timing.json": ("timing.json", "ring-timing"), "unwired.json": ("unwired.json", "ring-kit")}


def product(name):
    """A product of make ring-sim / ring-timing / ring-kit, newer than its inputs."""
    target, goal = MADE_BY[name]
    p = fresh([OUT / name], str((OUT / target).relative_to(ROOT)), goal)[0]
    return json.loads(p.read_text())


def ext_netlist(cell):
    """build/ext/<cell>.rc.spice, refused when older than an input make lists for it."""
    target = f"build/ext/{cell}.rc.spice"
    return fresh([ROOT / target], target, target)[0]


def named(fn, *args):
    """fn(*args); a ring netlist refused (CharError, RingLogicError) fails the test with
    the block's name and the reason, not with a traceback."""
    try:
        return fn(*args)
    except (CharError, ring_logic.RingLogicError) as e:
        pytest.fail(f"{S['block']}: {e}", pytrace=False)


def ring():
    return named(sim.ring_of, S)


def routed_ring():
    return named(graph.read_ring, S["routed"]["verilog"])


def held_of(r):
    """The ring's held state with start low (graph.py); none or several fails the test."""
    return named(graph.held_state, r, {S["start"]: 0})


# ---------------------------------------------------------------- the extraction
def test_extraction_holds_cells_and_wires():
    rec = product("extraction.json")
    r = routed_ring()
    want = sum(sim.device_count(ext_netlist(c), c) for c in r.cells.values()
               if library()[c].kind == "logic")
    assert rec["devices"] == want
    # the wires' R and C on top of the cells' own (build/ext, extracted the same way)
    from flow.extract import rc_stats
    cells = [rc_stats(ext_netlist(c)) for c in r.cells.values()
             if library()[c].kind == "logic"]
    flat = rc_stats(ROOT / rec["netlist"])
    assert flat[1] > sum(x[1] for x in cells) and flat[3] > sum(x[3] for x in cells)
    assert (rec["resistors"], rec["cells_resistors"]) == (flat[1], sum(x[1] for x in cells))
    text = (ROOT / rec["netlist"]).read_text()
    for n in r.nets():
        assert f" {n} " in text or f" {n}." in text or f"\n{n} " in text, n


# ---------------------------------------------------------------- held state and oscillation
def runs():
    """(label, record) of every ngspice run: the extracted ring and both unwired rings."""
    ext, unw = product("extracted.json"), product("unwired.json")
    out = [(f"extracted {c}", ext["corners"][c]) for c in ext["corner_order"]]
    out += [(f"unwired yarcs {c}", unw["yarcs"][c]) for c in unw["corner_order"]]
    out += [(f"unwired kit {c}", unw["kit_ring"][c]) for c in unw["corner_order"]]
    return out


def test_held_state_is_the_proved_one():
    try:
        rest = ring_logic.rest_state(ROOT / S["netlist"], S["start"], S["block"])
    except ring_logic.RingLogicError as e:
        pytest.fail(str(e), pytrace=False)
    held = held_of(ring())
    assert {n: held[n] for n in rest} == rest, f"{S['block']}: graph.py's held state {held} is not the proof's {rest}"
    for name in ("extracted.json", "unwired.json"):
        assert product(name)["held_state"] == held, f"{OUT / name}: held state is not {held}; make ring-sim ring-kit"


def test_every_run_holds_while_start_low():
    held = product("extracted.json")["held_state"]
    for label, r in runs():
        assert set(r["held_v"]) == set(held) - {S["start"]}, label
        assert not sim.held_offenders(r["held_v"], held, r["vdd"], FRAC), label


def test_every_run_oscillates_full_swing():
    b = S["bench"]
    for label, r in runs():
        assert r["rises_after_start"] >= b["skip_cycles"] + b["cycles"] + 1, label
        lo, hi = r["swing_v"]
        assert lo <= FRAC * r["vdd"] and hi >= (1 - FRAC) * r["vdd"], label
        assert r["period_spread_ns"] < 0.01 * r["cycle_ns"], label       # steady
        assert r["energy_per_handshake_pj"] > 0, label


# ---------------------------------------------------------------- agreement
def ngspice_stages(corner):
    t = product("timing.json")["corners"][corner]
    return timing.stage_delays(product("extracted.json")["corners"][corner]["edges_ns"],
                               t["formula"]["critical_cycle"])


def failures(corner, cycle_ns, stages):
    """What disagrees with the extracted ngspice ring at this corner beyond cycle_rel."""
    ng = product("extracted.json")["corners"][corner]["cycle_ns"]
    out = [] if timing.agrees(cycle_ns, ng, TOL["cycle_rel"]) else [f"cycle {cycle_ns:.3f} vs {ng:.3f}"]
    ref = ngspice_stages(corner)
    out += [f"stage {i} {stages[i]:.3f} vs {ref[i]:.3f}" for i in ref
            if not timing.agrees(stages[i], ref[i], TOL["cycle_rel"])]
    return out


@pytest.mark.parametrize("corner", S["timing_corners"])
def test_icarus_and_formula_agree_with_extracted_ngspice(corner):
    t = product("timing.json")["corners"][corner]
    assert not failures(corner, t["icarus_cycle_ns"], t["icarus_stages_ns"])
    assert not failures(corner, t["formula_cycle_ns"], t["formula_stages_ns"])
    # the formula's critical cycle is a cycle, every arc on it a stage of the ring
    crit = t["formula"]["critical_cycle"]
    assert [a["to"] for a in crit] == [a["from"] for a in crit[1:]] + [crit[0]["from"]]


def planted_stages():
    """The instances on the critical cycle (the stages a planted error can reach)."""
    t = product("timing.json")["corners"][S["timing_corners"][0]]
    return sorted(t["formula_stages_ns"])


def sdf_run(corner, sdf_text, run_dir):
    r = routed_ring()
    held = held_of(r)
    b = S["bench"]
    changes, seen = timing.run_icarus(r, S["routed"]["verilog"], sdf_text, run_dir, S["start"], S["observe"], held,
                                      b["hold_ns"], b["run_ns"])
    assert seen == {n: str(v) for n, v in held.items() if n != S["start"]}
    cyc = timing.period_from_changes(changes[S["observe"]], b["skip_cycles"], b["cycles"], str(run_dir))
    edges = {n: {"rise": [t / 1000 for t, v in ch if v == "1"], "fall": [t / 1000 for t, v in ch if v == "0"]}
             for n, ch in changes.items()}
    crit = product("timing.json")["corners"][corner]["formula"]["critical_cycle"]
    return cyc, timing.stage_delays(edges, crit)


@pytest.mark.parametrize("corner", S["timing_corners"])
def test_planted_factor2_in_the_sdf_breaks_agreement(corner, tmp_path):
    t = product("timing.json")["corners"][corner]
    sdf = (ROOT / t["sdf"]).read_text()
    cyc, stages = sdf_run(corner, sdf, tmp_path / "clean")
    assert cyc == pytest.approx(t["icarus_cycle_ns"], abs=1e-9)
    assert not failures(corner, cyc, stages)
    largest = max(t["formula_stages_ns"], key=t["formula_stages_ns"].get)
    for inst in planted_stages():
        cyc2, stages2 = sdf_run(corner, timing.scale_sdf_instance(sdf, inst, 2.0), tmp_path / inst)
        bad = failures(corner, cyc2, stages2)
        assert any(b.startswith(f"stage {inst} ") for b in bad), (inst, bad)
        assert cyc2 > cyc
        if inst == largest:
            assert any(b.startswith("cycle") for b in bad), (inst, bad)


@pytest.mark.parametrize("corner", S["timing_corners"])
def test_planted_factor2_in_the_formula_input_breaks_agreement(corner):
    t = product("timing.json")["corners"][corner]
    delays = json.loads((ROOT / t["delays"]).read_text())
    r = routed_ring()
    held = held_of(r)
    cyc, rec = timing.formula(r, held, S["start"], delays)
    assert cyc == pytest.approx(t["formula_cycle_ns"], rel=1e-9)
    assert not failures(corner, cyc, timing.formula_stages(rec["critical_cycle"]))
    largest = max(t["formula_stages_ns"], key=t["formula_stages_ns"].get)
    crit = t["formula"]["critical_cycle"]
    for inst in planted_stages():
        planted = timing.scale_delays(delays, inst, 2.0)
        cyc2, _ = timing.formula(r, held, S["start"], planted)
        fn = timing.arc_delay_fn(r, planted)
        arcs = {(graph.label(a.src), graph.label(a.dst)): a
                for a in graph.event_graph(r, held, {S["start"]: 1})}
        stages2 = timing.formula_stages(crit, lambda a: fn(arcs[(a["from"], a["to"])]))
        bad = failures(corner, cyc2, stages2)
        assert any(b.startswith(f"stage {inst} ") for b in bad), (inst, bad)
        if inst == largest:
            assert any(b.startswith("cycle") for b in bad), (inst, bad)


def test_sdf_carries_opensta_delays():
    """Every IOPATH of the SDF Icarus reads equals OpenSTA's report_dcalc delay of that arc
    and output edge (the loop breaks filled in, none left at 0); a rise/fall swap shows."""
    import re
    for corner in S["timing_corners"]:
        t = product("timing.json")["corners"][corner]
        delays = json.loads((ROOT / t["delays"]).read_text())
        by = {(a["inst"], a["pin"], a["out"]): a["delay_ns"] for a in delays["arcs"]}
        sdf = (ROOT / t["sdf"]).read_text()
        assert sdf_mismatches(sdf, by) == []
        swapped = {(i, p, {"rise": "fall", "fall": "rise"}[o]): v for (i, p, o), v in by.items()}
        assert sdf_mismatches(sdf, swapped)
        loop = {(i, a) for i, a, _ in t["loop_disabled"]}
        assert loop and all(by[(i, a, "rise")] > 0 for i, a in loop if (i, a, "rise") in by)
        assert not re.search(r"\(IOPATH [^\n]*\(0\.000000:0\.000000:0\.000000\)", sdf)


def sdf_mismatches(sdf, by):
    import re
    bad = []
    for cell in re.finditer(r"\(INSTANCE (\S+)\)(.*?)\n \)\n", sdf, re.S):
        inst = cell.group(1)
        for io in re.finditer(r"\(IOPATH (\S+) (\S+) ((?:\([^)]*\)\s*)+)\)", cell.group(2)):
            trip = re.findall(r"\(([^)]*)\)", io.group(3))
            for rf, tr in zip(("rise", "fall"), trip):
                if not tr or (inst, io.group(1), rf) not in by:
                    continue
                if abs(float(tr.split(":")[2]) - by[(inst, io.group(1), rf)]) > 2e-6:
                    bad.append((inst, io.group(1), rf))
    return bad


def test_energy_agrees_with_opensta():
    ext, t, unw = product("extracted.json"), product("timing.json"), product("unwired.json")
    for c in ext["corner_order"]:
        assert timing.agrees(ext["corners"][c]["energy_per_handshake_pj"],
                             t["corners"][c]["sta_energy"]["energy_per_cycle_pj"], TOL["energy_rel"]), c
        lib = unw["liberty"]["yarcs"][c]
        assert timing.agrees(unw["yarcs"][c]["energy_per_handshake_pj"],
                             lib["sta_energy"]["energy_per_cycle_pj"], TOL["energy_rel"]), c
        assert timing.agrees(unw["yarcs"][c]["cycle_ns"], lib["formula_cycle_ns"], TOL["cycle_rel"]), c
    kit = unw["liberty"]["kit_ring"]
    assert kit, "no corner with the kit's Liberty"
    for c, rec in kit.items():
        assert timing.agrees(unw["kit_ring"][c]["energy_per_handshake_pj"],
                             rec["sta_energy"]["energy_per_cycle_pj"], TOL["kit_energy_rel"]), c


# ---------------------------------------------------------------- the kit beside ours
def test_kit_comparison_present():
    unw = product("unwired.json")
    assert unw["corner_order"] == S["corners"]
    for c in S["corners"]:
        for key in ("yarcs", "kit_ring"):
            assert unw[key][c]["energy_per_handshake_pj"] > 0 and unw[key][c]["cycle_ns"] > 0
    cells = library()
    assert set(unw["kit"]) == set(ring().cells.values())
    pair = SPEC["c2_compare"]["kit_pair"]["instances"]
    for ours, insts in unw["kit"].items():
        kit_cells = [i["cell"] for i in insts]
        if len(insts) == 1:
            # one kit cell: the one the cell list names for it (a C2 only by its own logic)
            assert kit_cells[0] in cells[ours].kit, (ours, kit_cells)
        else:
            assert insts == pair, ours
    text = "\n".join(sim.report_lines())
    assert "kit / yarcs" in text and "energy per handshake" in text


def test_kit_equivalents_compute_our_logic():
    """Each kit equivalent of spec.yaml ring_sim.kit gives our cell's next state and ties,
    the kit cells evaluated by the functions of the kit's own Liberty (apart from the
    simulation and from the mapping's author)."""
    import itertools
    from cells import kit as K
    from char import logic
    corner = next(iter(product("unwired.json")["liberty"]["kit_ring"]))      # a corner with a kit Liberty
    cells = library()
    funcs = {}

    def outputs(kit_cell):
        if kit_cell not in funcs:
            pins = K.liberty(kit_cell, corner).pins
            funcs[kit_cell] = {p: logic._compile(v["function"], {q for q in pins if pins[q]["direction"] == "input"},
                                                 kit_cell)
                               for p, v in pins.items() if v["direction"] == "output"}
        return funcs[kit_cell]

    for name in set(ring().cells.values()):
        c = cells[name]
        lg = logic.Logic(c)
        insts = sim.kit_equivalent(S, name, cells)["instances"]
        vecs = list(itertools.product((0, 1), repeat=len(lg.inputs)))
        for vec in vecs:
            for q in ((0, 1) if lg.kind == "seq" else (0,)):
                nets = dict(zip(lg.inputs, vec))
                if lg.out:
                    nets[lg.out] = q
                for _ in range(len(insts) + 1):          # the instances in order, to a fixed point
                    for inst in insts:
                        outs = outputs(inst["cell"])
                        env = {p: nets.get(n, 0) for p, n in inst["pins"].items() if p not in outs}
                        for p, f in outs.items():
                            nets[inst["pins"][p]] = int(bool(eval(f, {"__builtins__": {}}, {"v": env})))
                want = lg.tie_level if lg.kind == "tie" else lg.next(vec, q)
                assert nets[lg.out] == want, (name, vec, q)


# ---------------------------------------------------------------- the gates at their limits
def test_agreement_gate_edges():
    rel_tol = TOL["cycle_rel"]
    for side in (1, -1):
        assert timing.agrees(10.0 * (1 + side * (rel_tol - 1e-6)), 10.0, rel_tol)
        assert not timing.agrees(10.0 * (1 + side * (rel_tol + 1e-6)), 10.0, rel_tol)


def test_held_gate_edges():
    vdd = 3.3
    state = {"a": 0, "b": 1}
    inside = FRAC * vdd * (1 - 1e-6)
    outside = FRAC * vdd * (1 + 1e-6)
    assert not sim.held_offenders({"a": inside, "b": vdd - inside}, state, vdd, FRAC)
    assert not sim.held_offenders({"a": -inside, "b": vdd + inside}, state, vdd, FRAC)
    for volts in ({"a": outside, "b": vdd}, {"a": -outside, "b": vdd}, {"a": 0.0, "b": vdd - outside},
                  {"a": 0.0, "b": vdd + outside}):
        assert len(sim.held_offenders(volts, state, vdd, FRAC)) == 1, volts


def square(n_rises, vdd=3.0, period=2e-9, low=0.0, high=None, current=-1e-3, t_start=5e-9):
    """A synthetic wave: n_rises clean rising edges after t_start, a constant supply current."""
    high = vdd if high is None else high
    t = np.arange(0, t_start + (n_rises + 0.5) * period, 1e-11)
    phase = ((t - t_start) % period) / period
    v = np.where((t > t_start) & (phase >= 0.5), high, low)
    v = np.where(t <= t_start + period * 0.5, low, v)
    return t, v, np.full_like(t, current)


def test_oscillation_gate_edges():
    b = S["bench"]
    need = b["skip_cycles"] + b["cycles"] + 1
    t, v, i = square(need)
    cyc, e, rec = sim.analyse(t, v, i, 3.0, 5e-9, b["skip_cycles"], b["cycles"], FRAC, "synthetic")
    assert cyc == pytest.approx(2e-9, rel=1e-3)
    assert e == pytest.approx(3.0 * 1e-3 * 2e-9, rel=1e-3)        # vdd x I x period: sign and size
    with pytest.raises(CharError, match="does not oscillate"):
        sim.analyse(*square(need - 1), 3.0, 5e-9, b["skip_cycles"], b["cycles"], FRAC, "synthetic")
    for lo, hi, ok in ((FRAC * 3.0 * 0.99, 3.0, True), (FRAC * 3.0 * 1.01, 3.0, False),
                       (0.0, 3.0 * (1 - FRAC) * 1.01, True), (0.0, 3.0 * (1 - FRAC) * 0.99, False)):
        args = (*square(need, low=lo, high=hi), 3.0, 5e-9, b["skip_cycles"], b["cycles"], FRAC, "synthetic")
        if ok:
            sim.analyse(*args)
        else:
            with pytest.raises(CharError, match="swings"):
                sim.analyse(*args)


# ---------------------------------------------------------------- the graph and the formula
def test_simple_cycles_whatever_the_order():
    """Two loops through a shared arc and a self-contained third: 3 simple cycles, found
    whatever order the arcs come in; the largest ratio wins."""
    A = graph.Arc
    arcs = [A(("a", 1), ("b", 1), "g", "A", 0), A(("b", 1), ("c", 1), "g", "A", 0),
            A(("c", 1), ("a", 1), "g", "A", 1), A(("b", 1), ("d", 1), "g", "A", 0),
            A(("d", 1), ("a", 1), "g", "A", 1), A(("e", 1), ("f", 1), "g", "A", 1),
            A(("f", 1), ("e", 1), "g", "A", 1)]
    w = {("a", "b"): 1.0, ("b", "c"): 1.0, ("c", "a"): 1.0, ("b", "d"): 3.0, ("d", "a"): 1.0,
         ("e", "f"): 2.0, ("f", "e"): 2.0}
    rnd = random.Random(1)
    for _ in range(5):
        rnd.shuffle(arcs)
        assert len(graph.simple_cycles(arcs)) == 3
        t, crit, dsum, toks = graph.cycle_time(arcs, lambda a: w[(a.src[0], a.dst[0])])
        assert t == pytest.approx(5.0) and toks == 1 and len(crit) == 3
    with pytest.raises(CharError, match="no token"):
        graph.cycle_time([A(("a", 1), ("b", 1), "g", "A", 0), A(("b", 1), ("a", 1), "g", "A", 0)], lambda a: 1.0)


def test_small_ring_formula_and_icarus(tmp_path):
    """A ring of tests/cases: OpenSTA on its netlist alone, the formula and Icarus with the
    same SDF give one cycle time; a factor 2 in a stage on its critical cycle moves both
    by that stage's delays."""
    r = graph.read_ring(CASES / "ring_small.v")
    held = graph.held_state(r, {"start": 0})
    assert held == {"start": 0, "x": 1, "y0": 0, "z": 0, "c1": 0, "out": 0}
    c = S["timing_corners"][0]
    delays, raw = timing.run_sta(r, c, timing.our_lib(c), tmp_path / "sta", {"verilog": CASES / "ring_small.v",
                                                                             "top": r.module})
    assert delays["loop_disabled"]
    sdf = timing.fill_sdf(raw.read_text(), delays)
    t_f, rec = timing.formula(r, held, "start", delays)
    assert [a["via"].split("/")[0] for a in rec["critical_cycle"]].count("gz") == 2   # the slower way
    changes, seen = timing.run_icarus(r, CASES / "ring_small.v", sdf, tmp_path / "ic", "start", "out", held, 10, 30)
    t_i = timing.period_from_changes(changes["out"], 1, 4, "small ring")
    assert t_i == pytest.approx(t_f, abs=0.002)
    stage = sum(a["delay_ns"] for a in rec["critical_cycle"] if a["via"].startswith("g1/"))
    t_f2, _ = timing.formula(r, held, "start", timing.scale_delays(delays, "g1", 2.0))
    changes2, _ = timing.run_icarus(r, CASES / "ring_small.v", timing.scale_sdf_instance(sdf, "g1", 2.0),
                                    tmp_path / "ic2", "start", "out", held, 10, 30)
    t_i2 = timing.period_from_changes(changes2["out"], 1, 4, "small ring, planted")
    assert t_f2 == pytest.approx(t_f + stage, abs=0.002) and t_i2 == pytest.approx(t_f2, abs=0.002)


# ---------------------------------------------------------------- bad input
def broken_settings(**change):
    spec = json.loads(json.dumps(SPEC))
    spec["ring_sim"].update(change)
    return spec


@pytest.mark.parametrize("change, msg", [
    ({"block": "nokit"}, r"ring_sim\.block: .*no block nokit"),
    ({"corners": ["tt_025C_3v30", "nocorner"]}, r"ring_sim\.corners: 'nocorner'"),
    ({"timing_corners": []}, r"ring_sim\.timing_corners"),
    ({"bench": {"ramp_ns": 10}}, r"ring_sim\.bench: needs exactly"),
    ({"tolerance": {"cycle_rel": 1.5, "energy_rel": 0.15, "kit_energy_rel": 0.35}}, r"tolerance\.cycle_rel"),
    ({"kit": {}}, r"ring_sim\.kit"),
])
def test_broken_spec_entry_named(change, msg):
    with pytest.raises(CharError, match=msg):
        sim.settings(broken_settings(**change))


def test_missing_kit_entry_named():
    s = dict(S, kit={k: v for k, v in S["kit"].items() if k != "yarcs_inv_x4"})
    with pytest.raises(CharError, match=r"ring_sim\.kit: no entry for yarcs_inv_x4"):
        sim.kit_verilog(ring(), s)


def test_broken_ring_netlists_named():
    with pytest.raises(CharError, match=r"ring_undriven\.v: net w .*no driver"):
        graph.read_ring(CASES / "ring_undriven.v")
    with pytest.raises(CharError, match=r"ring_two_states\.v: .* [2-9] stable states .*not one"):
        graph.held_state(graph.read_ring(CASES / "ring_two_states.v"), {"start": 0})
    r = graph.read_ring(CASES / "ring_stops.v")
    with pytest.raises(CharError, match=r"ring_stops\.v: the ring stops"):
        graph.event_graph(r, graph.held_state(r, {"start": 0}), {"start": 1})


def test_bad_sdf_and_missing_inputs_named(tmp_path):
    r = graph.read_ring(CASES / "ring_small.v")
    held = graph.held_state(r, {"start": 0})
    bad = "(DELAYFILE\n (SDFVERSION \"3.0\")\n (TIMESCALE 1ns)\n (CELL\n  (CELLTYPE \"yarcs_inv_x1\")\n" \
          "  (INSTANCE nosuch)\n  (DELAY\n   (ABSOLUTE\n    (IOPATH A Y (1:1:1) (1:1:1))\n   )\n  )\n )\n)\n"
    with pytest.raises(CharError, match="SDF"):
        timing.run_icarus(r, CASES / "ring_small.v", bad, tmp_path / "ic", "start", "out", held, 5, 5)
    with pytest.raises(CharError, match=r"nokit\.lib: missing"):
        timing.run_sta(r, "tt_025C_3v30", tmp_path / "nokit.lib", tmp_path / "sta",
                       {"verilog": CASES / "ring_small.v", "top": r.module})
    with pytest.raises(CharError, match="no CELL of instance nosuch"):
        timing.scale_sdf_instance(bad.replace("nosuch", "other"), "nosuch", 2.0)


def test_failed_step_keeps_the_product(tmp_path):
    out = tmp_path / "extracted.json"
    out.write_text('{"kept": true}\n')
    assert sim.main(["spice", "--netlist", str(tmp_path / "nokit.rc.spice"), "--out", str(out)]) == 2
    assert json.loads(out.read_text()) == {"kept": True}
