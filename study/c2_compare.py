"""The C2 comparison bench: every C2 beside the kit's cheapest C2
of kit cells, both extracted, on one bench.

The C2s: every logic cell with a statetable in cells/topologies.yaml (its Magic R+C
netlist build/ext/<cell>.rc.spice), and the kit pair of spec.yaml c2_compare.kit_pair
(study/kit_pair.py: o21a_1 feeding a21o_1, Y fed back, both extracted the same way).
Per C2 and corner of c2_compare.corners: one ngspice run (one thread, its own run
folder) of study/benches/c2_walk.sp.tmpl at c2_compare's input slew and load:

  the walk  c2_compare.walk, eight input events (A+ B+ A- B- B+ A+ B- A-) over four
            output transitions = two cycles, in one transient: per output edge its
            delay (50 % of the last input to 50 % of Y) and transition (20-80 %), and
            the supply energy (VPWR + VPB, the load's C VDD^2 included, the input
            drivers' not) of every event's window;
  leakage   one operating point per reachable state (char/logic.py) at spec.yaml
            characterisation.leak_gmin.

An arc is named by its output edge and the input that caused it: "rise A last" when the
other input was already at the output's new level (A came last), else with the other
input's level ("fall A (B=1)": the asymmetric cell's Y falls on A- with B still high).
The table's columns are rise/fall with A last and with B last; one the cell's logic
does not have (the asymmetric cell's Y never falls on B) is n/a.  A column the logic has
but the walk misses is an error naming spec.yaml c2_compare.walk.

Energy per cycle = the supply energy of the whole walk / (output transitions / 2).
Output: build/study/c2_compare.json; report_lines() gives the report's table.

  .venv/bin/python -m study.c2_compare [--out F] [--run-dir D] [--jobs N]
"""
import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from char import logic
from char.characterize import (ARC_OPTIONS, SETTLE_NS, T_START_NS, _set_state, _walk_record, common_values,
                               edge_windows, leak_control, leak_options, period_ns, pwl, reduce_leakage,
                               run_deck, sanity_control, walk_control, write_json)
from char.common import (ROOT, CharError, corner, fill_template, jobs, library, load_spec, netlist_of,
                         prepare_run_dir, rel, stage_netlist)

BENCH = ROOT / "study" / "benches" / "c2_walk.sp.tmpl"
OUT = ROOT / "build" / "study" / "c2_compare.json"
RUN_DIR = ROOT / "build" / "run" / "study" / "c2_compare"
SECTION = "spec.yaml c2_compare"
# Newton's iteration limit at the leakage points (the tolerances are the characterisation's):
# at ngspice's default of 100 the van Berkel C2's state A = B = Y = 1 at ff_n40C_3v60 did
# not converge (the transient-op fallback gave 927 nA); at 1000 it gives 94 fA, as does a
# tenth of the gmin (0.04 %).  The static symmetric C2 folded F2N in the same state and
# corner needs more: at 1000 every stepping failed (the fallback gave 956 nA), at 5000 it
# gives 0.278 pA, as do 20000 and a tenth of the gmin (0.01 %)
LEAK_ITL1 = "itl1=5000"


def leak_tolerances(spec=None):
    """The characterisation's leakage options with Newton's limit replaced by LEAK_ITL1 (an
    option line naming itl1 twice keeps ngspice's first: appended, it changed nothing)."""
    opts = re.sub(r"\bitl1=\S+", "", leak_options(spec)).split()
    return " ".join(opts + [LEAK_ITL1])
TOL_KEYS = ("rel", "abs_ns", "abs_pj", "abs_um2", "abs_nw")
DEFINITION = (
    "Input ramps of {slew:g} ns (20-80 %), {load:g} pF on Y, extracted netlists (Magic R+C). Delay: 50 % of the "
    "last input to 50 % of Y; \"A last\": B was already at Y's new level when A switched. Transition: 20-80 % of "
    "Y. Energy per cycle: the supply energy (VPWR + VPB; the load's C VDD^2 included, the input drivers' not) of "
    "the eight input events {walk} (four output transitions) / 2. Leakage: one operating point per reachable "
    "state (A B Y) at gmin {gmin:g}. Area: ours from the GDS boundary, the kit pair's as the sum of its two "
    "cells' LEF sizes (the kit cells hold their own taps; ours share yarcs_tap cells).")


# ---------------------------------------------------------------- spec and cells
def settings(spec=None):
    """spec.yaml c2_compare, checked; a broken entry is named."""
    spec = spec or load_spec()
    s = spec.get("c2_compare")
    if not isinstance(s, dict):
        raise CharError(f"{SECTION}: section missing (slew_ns, load_pf, corners, walk, kit_pair, tolerance)")
    for k in ("slew_ns", "load_pf"):
        if not isinstance(s.get(k), (int, float)) or isinstance(s.get(k), bool) or s[k] <= 0:
            raise CharError(f"{SECTION}.{k}: needs a number > 0, got {s.get(k)!r}")
    cors = s.get("corners")
    if not isinstance(cors, list) or not cors:
        raise CharError(f"{SECTION}.corners: needs a list of corner names")
    for c in cors:
        if c not in (spec.get("corners") or {}):
            raise CharError(f"{SECTION}.corners: {c!r} is not a row of spec.yaml corners "
                            f"({', '.join(spec.get('corners') or {})})")
    walk = s.get("walk")
    if not isinstance(walk, list) or not walk:
        raise CharError(f"{SECTION}.walk: needs a list of input events (PIN+ or PIN-)")
    for k, ev in enumerate(walk):
        if not isinstance(ev, str) or not re.fullmatch(r"[A-Za-z_]\w*[+-]", ev):
            raise CharError(f"{SECTION}.walk[{k}]: {ev!r} is not an input event (PIN+ or PIN-)")
    pair = s.get("kit_pair")
    if not isinstance(pair, dict) or not all(pair.get(k) for k in ("name", "statetable", "pins", "instances")):
        raise CharError(f"{SECTION}.kit_pair: needs name, statetable, pins and instances")
    for i, inst in enumerate(pair["instances"]):
        if not isinstance(inst, dict) or not all(inst.get(k) for k in ("name", "cell", "pins")):
            raise CharError(f"{SECTION}.kit_pair.instances[{i}]: needs name, cell and pins")
    tol = s.get("tolerance")
    if not isinstance(tol, dict) or set(tol) != set(TOL_KEYS):
        raise CharError(f"{SECTION}.tolerance: needs exactly {', '.join(TOL_KEYS)}")
    return s


def pair_cell(pair, netlist=None):
    """The kit pair as a cells.library Cell (pins, statetable), for char/logic.py."""
    from cells.library import Cell
    pins = {"input": list(pair["pins"].get("input", [])), "output": list(pair["pins"].get("output", [])),
            "power": ["VPWR", "VGND"], "bulk": ["VPB", "VNB"]}
    return Cell(pair["name"], "logic", Path(netlist) if netlist else None, pins,
                statetable=pair["statetable"], entry=pair)


def c2_logic(cell):
    """Logic of a C2 (a cells.library Cell); the kit pair's errors name its spec entry."""
    try:
        return logic.Logic(cell)
    except CharError as e:
        if cell.name in library():
            raise
        raise CharError(str(e).replace(f"{logic.TOPO_NAME}: {cell.name}",
                                       f"{SECTION}.kit_pair {cell.name}")) from None


def c2_cells(s=None):
    """[(name, Cell, netlist, source)]: every logic cell of the list with a statetable
    (source yarcs, its extracted netlist), then the kit pair (source kit)."""
    from study import kit_pair
    s = s or settings()
    out = [(n, c, netlist_of(c, "ext"), "yarcs") for n, c in library().items()
           if c.kind == "logic" and c.statetable]
    pair = s["kit_pair"]
    path = kit_pair.netlist_path(pair)
    out.append((pair["name"], pair_cell(pair, path), path, "kit"))
    return out


# ---------------------------------------------------------------- the walk
def walk_edges(lg, walk):
    """(start state, [Edge]) of the walk's events from the state its first toggles imply;
    the walk must toggle each input it names, start in a state the inputs set and end
    where it began."""
    where = f"{SECTION}.walk"
    events = [(ev[:-1], 1 if ev[-1] == "+" else 0) for ev in walk]
    first = {}
    for k, (pin, level) in enumerate(events):
        if pin not in lg.inputs:
            raise CharError(f"{where}[{k}]: {pin!r} is not an input of {lg.name} ({', '.join(lg.inputs)})")
        first.setdefault(pin, level)
    idle = [p for p in lg.inputs if p not in first]
    if idle:
        raise CharError(f"{where}: never toggles {', '.join(idle)} of {lg.name}")
    vec = tuple(1 - first[p] for p in lg.inputs)
    q = lg.determined(vec)
    if q is None:
        raise CharError(f"{where}: starts at {dict(zip(lg.inputs, vec))}, where {lg.name} holds its output")
    start = state = (vec, q)
    edges = []
    for k, (pin, level) in enumerate(events):
        i = lg.inputs.index(pin)
        if state[0][i] == level:
            raise CharError(f"{where}[{k}]: {pin} is already {level} there")
        edges.append(lg.edge(state, i))
        state = lg.step(state, i)
    if state != start:
        raise CharError(f"{where}: ends at {state}, not where it began {start}")
    return start, edges


def arc_label(e):
    """'rise A last' when every other input already sat at the output's new level, else
    'fall A (B=1)' naming the others' levels."""
    others = [(p, v) for p, v in e.before if p != e.pin]
    if all(v == e.y_after for _, v in others):
        return f"{e.out_edge} {e.pin} last"
    return f"{e.out_edge} {e.pin} (" + ", ".join(f"{p}={v}" for p, v in others) + ")"


def columns(inputs):
    """The table's arcs: rise and fall with each input last."""
    return [f"{edge} {p} last" for edge in ("rise", "fall") for p in inputs]


def logic_arcs(lg):
    """Labels of every arc of the state graph."""
    return sorted({arc_label(lg.edge(s, i)) for s in lg.states() for i in range(len(lg.inputs))
                   if lg.edge(s, i).arc})


def check_walk(lg, walk):
    """The arcs of the cell's logic; the walk must take each of them, once."""
    _, edges = walk_edges(lg, walk)
    have, walked = logic_arcs(lg), [arc_label(e) for e in edges if e.arc]
    missed = sorted(set(have) - set(walked))
    if missed:
        raise CharError(f"{SECTION}.walk: misses the arc(s) {', '.join(missed)} of {lg.name}")
    twice = sorted({a for a in walked if walked.count(a) > 1})
    if twice:
        raise CharError(f"{SECTION}.walk: takes the arc(s) {', '.join(twice)} of {lg.name} twice")
    return have


def state_key(lg, key):
    """'ABY=010' of a leakage state (input levels, then the output)."""
    return "".join(lg.inputs) + lg.out + "=" + "".join(str(int(v)) for v in key)


# ---------------------------------------------------------------- one run
def write_deck(lg, netlist, cor, run_dir, s, spec):
    run_dir = prepare_run_dir(run_dir)
    staged = stage_netlist(netlist, run_dir, lg.cell)
    vdd = float(cor["vdd"])
    (vec0, q0), walk = walk_edges(lg, s["walk"])
    slew, load = float(s["slew_ns"]), float(s["load_pf"])
    sources = [f"V{p.lower()} {p.lower()} 0 PWL({pwl(walk, p, 'tsa')})" for p in lg.inputs]
    control = [sanity_control(lg, vdd),
               "\n".join(_set_state(lg, (*vec0, q0), vdd)),
               walk_control("arc", walk, SETTLE_NS, [slew], [load], vdd, lg.out),
               leak_control(lg, vdd, leak_tolerances(spec))]
    text = fill_template(BENCH, {
        **common_values(lg, staged, Path(netlist), cor, run_dir), "OPTIONS": ARC_OPTIONS,
        "SLEW": f"{slew:g}n", "LOAD": f"{load:g}p", "TSTART": f"{T_START_NS:g}n",
        "TPER": f"{period_ns(slew, SETTLE_NS):g}n",
        "LEVEL_PARAMS": " ".join(f"lv_{p.lower()}={v * vdd:g}" for p, v in zip(lg.inputs, vec0)),
        "YS0": f"{q0 * vdd:g}", "SOURCES": "\n".join(sources), "CONTROL": "\n".join(control)})
    deck = Path(run_dir) / "c2_walk.cir"
    deck.write_text(text)
    return deck, walk


def run(cell, netlist, corner_name, run_dir, spec=None):
    """Figures of one C2 (a Cell) at one corner: arcs, event energies, leakage."""
    spec = spec or load_spec()
    s = settings(spec)
    cor = corner(corner_name, spec)
    vdd = float(cor["vdd"])
    lg = c2_logic(cell)
    check_walk(lg, s["walk"])
    deck, walk = write_deck(lg, netlist, cor, run_dir, s, spec)
    raw = run_deck(deck, run_dir, lg, cor, netlist)
    r = _walk_record(raw, "arcs0l0", walk, vdd, lg, deck, f"the C2 walk {' '.join(s['walk'])}")
    arcs, events = {}, []
    for k, (e, (t0, t1)) in enumerate(zip(walk, edge_windows(walk, float(s["slew_ns"]), SETTLE_NS, SETTLE_NS))):
        events.append({"event": f"{e.pin}{'+' if e.level else '-'}", "y_after": e.y_after,
                       "energy_pj": -r[f"e{k}"] * vdd * 1e12, "window_ns": [round(t0, 4), round(t1, 4)]})
        if e.arc:
            arcs[arc_label(e)] = {"event": k + 1, "pin": e.pin, "in_edge": e.edge, "out_edge": e.out_edge,
                           "delay_ns": r[f"d{k}"] * 1e9, "transition_ns": r[f"s{k}"] * 1e9}
    n_out = sum(e.arc for e in walk)
    total = sum(ev["energy_pj"] for ev in events)
    leak = {state_key(lg, key): nw for _, key, nw in reduce_leakage(raw, lg, cor, spec, deck)}
    return {"arcs": arcs, "events": events, "output_transitions": n_out, "energy_walk_pj": total,
            "energy_cycle_pj": total / (n_out / 2), "leakage_nw": leak, "deck": rel(deck)}


def area_of(name, source, s):
    """(um2, source text): ours from the GDS boundary (char/area.py), the kit pair's LEF."""
    from char.area import GDS_DIR, gds_size
    from study import kit_pair
    if source == "kit":
        return kit_pair.lef_area(s["kit_pair"])
    size = gds_size(name)
    if size is None:
        raise CharError(f"{GDS_DIR / (name + '.gds')}: missing (make cells)")
    return round(size[0] * size[1], 6), f"GDS boundary {size[0]:g} x {size[1]:g}"


def compare_all(spec=None, run_root=RUN_DIR, n_jobs=None):
    """The whole table: every C2 at every corner of c2_compare (runs side by side)."""
    spec = spec or load_spec()
    s = settings(spec)
    todo, cells = [], {}
    for name, cell, net, source in c2_cells(s):
        if not Path(net).exists():
            how = "make c2-kit" if source == "kit" else "make extract"
            raise CharError(f"{rel(net)}: netlist of {name} missing ({how})")
        lg = c2_logic(cell)
        have = check_walk(lg, s["walk"])
        area, area_src = area_of(name, source, s)
        cells[name] = {"source": source, "netlist": rel(net), "area_um2": area, "area_source": area_src,
                       "inputs": lg.inputs, "out": lg.out, "columns": columns(lg.inputs),
                       "not_in_logic": [c for c in columns(lg.inputs) if c not in have],
                       "next_state": lg.expr, "corners": {},
                       "parts": [i["cell"] for i in s["kit_pair"]["instances"]] if source == "kit" else [name]}
        todo += [(name, cell, net, c) for c in s["corners"]]

    def one(job):
        name, cell, net, c = job
        return job, run(cell, net, c, Path(run_root) / f"{name}__{c}", spec)

    with ThreadPoolExecutor(max(1, min(n_jobs or jobs(), len(todo)))) as ex:
        for (name, _, _, c), res in ex.map(one, todo):
            cells[name]["corners"][c] = res
    return {"bench": {"slew_ns": s["slew_ns"], "load_pf": s["load_pf"], "walk": s["walk"],
                      "corners": s["corners"], "leak_gmin": float(spec["characterisation"]["leak_gmin"]),
                      "definition": definition(s, spec)},
            "order": list(cells), "cells": cells}


def definition(s, spec):
    return DEFINITION.format(slew=s["slew_ns"], load=s["load_pf"], walk=" ".join(s["walk"]),
                             gmin=float(spec["characterisation"]["leak_gmin"]))


# ---------------------------------------------------------------- the report
def _fmt(x, nd=3):
    return "n/a" if x is None else f"{x:.{nd}f}"


def _leak(x):
    return "n/a" if x is None else f"{x:.3g}"


def figure_rows(data):
    """[(cell label, figure, {corner: text})] of the table, in cell order."""
    rows = []
    cors = data["bench"]["corners"]
    for name in data["order"]:
        c = data["cells"][name]
        what = "kit pair " + " + ".join(c["parts"]) if c["source"] == "kit" else "yarcs"
        label = f"{name} ({what}, {c['area_um2']:.2f} um2)"
        pins = c["inputs"]
        for edge in ("rise", "fall"):
            for what, key in (("delay", "delay_ns"), ("transition", "transition_ns")):
                fig = f"{what} {edge} ns, " + " / ".join(f"{p} last" for p in pins)
                vals = {k: " / ".join(_fmt((c["corners"][k]["arcs"].get(f"{edge} {p} last") or {}).get(key))
                                      for p in pins) for k in cors}
                rows.append((label, fig, vals))
        rows.append((label, "energy per cycle pJ", {k: _fmt(c["corners"][k]["energy_cycle_pj"]) for k in cors}))
        states = list(c["corners"][cors[0]]["leakage_nw"])
        for st in states:
            rows.append((label, f"leakage {st} nW", {k: _leak(c["corners"][k]["leakage_nw"].get(st)) for k in cors}))
    return rows


def report_lines(path=OUT):
    """The report's section: one table, every C2 and the kit pair, columns per corner."""
    path = Path(path)
    out = ["## Every C2 beside the kit's cheapest C2 of kit cells", ""]
    if not path.exists():
        return out + [f"Not built in this run ({rel(path)} missing: make c2-compare).", ""]
    data = json.loads(path.read_text())
    cors = data["bench"]["corners"]
    out += [data["bench"]["definition"] + " n/a: the cell's logic has no such arc. Each figure is checked against "
            "an independent bench (study/c2_check.py).", ""]
    out += ["| C2 | figure | " + " | ".join(cors) + " |", "|---|---|" + "---|" * len(cors)]
    last = None
    for label, fig, vals in figure_rows(data):
        out.append(f"| {label if label != last else ''} | {fig} | " + " | ".join(vals[k] for k in cors) + " |")
        last = label
    notes = []
    for name in data["order"]:
        c = data["cells"][name]
        extra = [a for a in c["corners"][cors[0]]["arcs"] if a not in c["columns"]]
        for a in extra:
            arc = c["corners"][cors[0]]["arcs"][a]
            cond = a.split("(", 1)[1].rstrip(")")
            d = " / ".join(_fmt(c["corners"][k]["arcs"][a]["delay_ns"]) for k in cors)
            t = " / ".join(_fmt(c["corners"][k]["arcs"][a]["transition_ns"]) for k in cors)
            notes.append(f"{name} (next Y = {c['next_state']}): Y also {arc['out_edge']}s on {arc['pin']}"
                         f"{'+' if arc['in_edge'] == 'rise' else '-'} with {cond} (event {arc['event']} of the "
                         f"walk): delay {d} ns, transition {t} ns ({', '.join(cors)}).")
        for col in c["not_in_logic"]:
            edge, pin = col.split()[:2]
            notes.append(f"{name}: {col} n/a: Y never {edge}s on {pin}"
                         f"{'+' if edge == 'rise' else '-'} with the other input already "
                         f"{'high' if edge == 'rise' else 'low'} (next Y = {c['next_state']}).")
    if notes:
        out += [""] + [f"- {n}" for n in notes]
    return out + [""]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(OUT))
    ap.add_argument("--run-dir", default=str(RUN_DIR))
    ap.add_argument("--jobs", type=int, help="parallel ngspice runs (default $CHAR_JOBS or the cores)")
    ap.add_argument("--report", action="store_true", help="print report_lines() of --out")
    a = ap.parse_args(argv)
    if a.report:
        print("\n".join(report_lines(a.out)))
        return 0
    try:
        data = compare_all(run_root=a.run_dir, n_jobs=a.jobs)
    except CharError as e:
        print(f"study.c2_compare: {e}", file=sys.stderr)
        return 2
    print(write_json(data, a.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
