"""Characterise the yarcs cells at one or more corners and write Liberty files.

usage: python -m char.characterize --netlist build/ext/yarcs_c2sym_f0.rc.spice \
           [--corner tt_025C_3v30 ...] [--out-dir build/char] [--run-dir build/run/char]

Per corner ONE ngspice process (session.cir) sources arcs.cir, written from
char/benches/arcs.sp.tmpl:
  one circuit, two input walks (each input is two PWL sources in series,
  one per walk; a run moves the other walk past its end):
  ARC_WALK, one transient per (slew, load) pair of spec.yaml's index values:
    every arc A/B -> Y rise/fall from a settled state: delay, output slew,
    supply energy, charge drawn by the input;
  HOLD_WALK, one transient per slew: every input toggle from every reachable
    state after every edge into that state; the toggles that leave Y unchanged
    give the input pins' internal power;
  leakage: one operating point per reachable state.
Both walks come from the statetable of cells/topologies.yaml (state_graph below).
The results become build/char/<library>__<corner>.lib (char/liberty.py).
"""
import argparse
import itertools
import json
import sys
import time
from collections import deque
from pathlib import Path
from typing import NamedTuple

import numpy as np

from char import liberty
from char.area import cell_areas
from char.common import (BENCHES, C2, ROOT, CharError, corner, fill_template, instance_line,
                         check_ports, lib_name, load_spec, load_topologies, model_lib, parse_res,
                         prepare_run_dir, run_ngspice, stage_netlist)

T_START_NS = 2.0      # first edge
SETTLE_NS = 10.0      # after each ramp: the output edge at ss, 80 fF and the energy tail
# after a toggle that leaves Y alone only internal nodes move: a 10 ns window adds
# up to 1.1 % to the energy of a 3 ns one (A fall, ss, 0.1 ns slew; most < 0.3 %)
SETTLE_HOLD_NS = 3.0
# ngspice caps the time step at TSTEP when no tmax is given: 10 ps keeps the 50 % and
# 20/80 % crossings within 0.5 % of a 1 ps-step run (an explicit tmax of 20 ps made
# the 3.75 ns ramp runs abort with "timestep too small" at a PWL corner).
TSTEP_NS = 0.01
# the hold walk measures energies only: a step cap of 1 % of the ramp (62 ps at 3.75 ns)
# keeps every toggle's energy within 0.03 fJ of a 10 ps-step run, in 2/3 of the time
HOLD_STEP_RAMP_FRAC = 0.01
ARC_OPTIONS = "reltol=1e-3"
LEAK_OPTIONS = "reltol=1e-6 abstol=1e-16"


# ---------------------------------------------------------------- the input walks
class Edge(NamedTuple):
    """One input toggle of a walk."""
    pin: str          # the toggled input
    level: int        # its new level
    before: tuple     # ((input, level), ...) before the edge
    y_before: int
    y_after: int

    @property
    def arc(self):
        return self.y_after != self.y_before

    @property
    def edge(self):
        return "rise" if self.level else "fall"

    def when(self, out_pin="Y"):
        """Liberty `when` of a toggle that leaves Y unchanged: the other inputs and Y
        (Y = IQ; OpenSTA warns on IQ in a leakage `when` and takes it silently here)."""
        return liberty.when_text([(p, v) for p, v in self.before if p != self.pin] + [(out_pin, self.y_before)])


def state_graph(topo=None):
    """(inputs, reachable states, step) of the C2 from the function in
    cells/topologies.yaml.  A state is (input levels, IQ), states[0] has every input
    at 0 (which must set IQ); step(state, i) is the state after toggling input i."""
    entry = (topo or load_topologies())["cells"][C2]
    inputs, _, rows = liberty.statetable_rows(entry)
    parsed = [(r[:-2], r[-2], r[-1]) for r in rows]

    def nxt(vec, q):
        return liberty.statetable_next(parsed, inputs, dict(zip(inputs, vec)), q)

    vec0 = tuple(0 for _ in inputs)
    if nxt(vec0, 0) != nxt(vec0, 1):
        raise CharError(f"cells/topologies.yaml: {C2} next_state does not set IQ with all inputs 0")

    def step(state, i):
        vec, q = state
        v2 = tuple(b ^ (k == i) for k, b in enumerate(vec))
        return (v2, nxt(v2, q))

    start = (vec0, nxt(vec0, 0))
    states = _reachable(start, lambda s: [step(s, i) for i in range(len(inputs))])
    return inputs, [start] + sorted(set(states) - {start}), step


def _reachable(start, succ):
    seen, todo = [start], deque([start])
    while todo:
        for t in succ(todo.popleft()):
            if t not in seen:
                seen.append(t)
                todo.append(t)
    return seen


def _path(succ, src, dst):
    """Nodes after src on a shortest path src -> dst (BFS, successors in order)."""
    if src == dst:
        return []
    prev, todo = {src: None}, deque([src])
    while todo and dst not in prev:
        u = todo.popleft()
        for v in succ(u):
            if v not in prev:
                prev[v] = u
                todo.append(v)
    path = [dst]
    while prev[path[-1]] != src:
        path.append(prev[path[-1]])
    return path[::-1]


def postman(start, succ):
    """Shortest closed walk from start that takes every edge of the directed graph
    succ (node -> successors) at least once (directed Chinese postman): the node list,
    start first and last.  Nodes entered more often than left get shortest paths to
    the nodes left more often, paired for the fewest added edges; Hierholzer's
    algorithm (successors in order, so the walk is deterministic) orders the lot."""
    nodes = _reachable(start, succ)
    edges = [(u, v) for u in nodes for v in succ(u)]
    surplus = {u: 0 for u in nodes}                     # edges in - edges out
    for u, v in edges:
        surplus[u] -= 1
        surplus[v] += 1
    froms = [u for u in nodes for _ in range(max(surplus[u], 0))]
    tos = [u for u in nodes for _ in range(max(-surplus[u], 0))]
    if len(froms) > 9:
        raise CharError(f"{C2}: {len(froms)} unbalanced walk nodes, too many for the exhaustive pairing")
    dist = {(f, t): len(_path(succ, f, t)) for f in set(froms) for t in set(tos)}
    best = min(itertools.permutations(tos),
               key=lambda p: sum(dist[(f, t)] for f, t in zip(froms, p)), default=())
    out = {u: list(succ(u)) for u in nodes}
    for f, t in zip(froms, best):
        u = f
        for v in _path(succ, f, t):
            out[u].append(v)
            u = v
    order = {u: {v: k for k, v in enumerate(succ(u))} for u in nodes}
    for u in nodes:
        out[u].sort(key=lambda v: order[u][v])
    stack, walk = [start], []
    while stack:
        u = stack[-1]
        if out[u]:
            stack.append(out[u].pop(0))
        else:
            walk.append(stack.pop())
    walk.reverse()
    if not set(edges) <= set(zip(walk, walk[1:])):
        raise CharError(f"{C2}: the input walk misses edges of the state graph")
    return walk


def _edges(inputs, step, toggles):
    """[(state, input index), ...] -> [Edge, ...]."""
    out = []
    for (vec, q), i in toggles:
        vec2, q2 = step((vec, q), i)
        out.append(Edge(inputs[i], vec2[i], tuple(zip(inputs, vec)), q, q2))
    return out


def arc_walk(topo=None):
    """Closed walk from all inputs 0 taking every arc (a toggle that changes Y) once:
    each time the nearest arc not yet taken, reached by a shortest path (for the C2:
    one toggle that leaves Y alone, then the arc)."""
    inputs, states, step = state_graph(topo)
    n = len(inputs)

    def succ(s):
        return [step(s, i) for i in range(n)]

    def toggles(path, s):
        out = []
        for t in path:
            out.append((s, next(i for i in range(n) if step(s, i) == t)))
            s = t
        return out

    todo = [(s, i) for s in states for i in range(n) if step(s, i)[1] != s[1]]
    cur, walk = states[0], []
    while todo:
        s, i = min(todo, key=lambda a: (len(_path(succ, cur, a[0])), todo.index(a)))
        walk += toggles(_path(succ, cur, s), cur) + [(s, i)]
        cur = step(s, i)
        todo = [a for a in todo if a not in walk]
    walk += toggles(_path(succ, cur, states[0]), cur)
    return _edges(inputs, step, walk)


def hold_walk(topo=None):
    """Walk from all inputs 0 that toggles every input from every reachable state
    after every edge into that state (a postman tour of the state graph's line graph:
    an internal node left floating in a state keeps what the edge into it left).
    The first toggle is taken once more at the end, after the last one."""
    inputs, states, step = state_graph(topo)
    n = len(inputs)
    tour = postman((states[0], 0), lambda e: [(step(*e), j) for j in range(n)])
    return _edges(inputs, step, tour)


def leak_states(topo=None):
    """(A, B, IQ) of every reachable state."""
    _, states, _ = state_graph(topo)
    return sorted((*vec, q) for vec, q in states)


ARC_WALK = arc_walk()
HOLD_WALK = hold_walk()
LEAK_STATES = leak_states()


# ---------------------------------------------------------------- decks
def ramp_ns(slew_ns):
    """0-100 % length of a linear ramp with this 20-80 % slew."""
    return slew_ns / 0.6


def period_ns(slew_ns, settle_ns):
    """Window of an edge: the ramp plus settling."""
    return round(ramp_ns(slew_ns) + settle_ns, 3)


def settles(walk, hold_settle_ns):
    """Settling after each edge: SETTLE_NS after an arc, hold_settle_ns after the rest."""
    return [SETTLE_NS if e.arc else hold_settle_ns for e in walk]


def edge_offsets(walk, hold_settle_ns):
    """(arcs, other toggles) before each edge: it starts at tstart + arcs*tper + others*tperh
    (tperh = tper when the two settling times are equal)."""
    out, na, nh = [], 0, 0
    for e, st in zip(walk, settles(walk, hold_settle_ns)):
        out.append((na, nh))
        if st == SETTLE_NS:
            na += 1
        else:
            nh += 1
    return out


def edge_windows(walk, slew_ns, hold_settle_ns):
    """(start, end) ns of each edge's window; an edge's window ends where the next begins."""
    tper, tperh = period_ns(slew_ns, SETTLE_NS), period_ns(slew_ns, hold_settle_ns)
    starts = [T_START_NS + na * tper + nh * tperh for na, nh in edge_offsets(walk, hold_settle_ns)]
    last = tper if settles(walk, hold_settle_ns)[-1] == SETTLE_NS else tperh
    return list(zip(starts, starts[1:] + [starts[-1] + last]))


def pwl(walk, pin, hold_settle_ns, start):
    """PWL text for an input: its edges start at start + arcs*tper + others*tperh
    (parameters) and last tramp."""
    pts = ["0 {%s0}" % pin.lower()]    # a0, b0: 0 but for the leakage operating points
    for e, (na, nh) in zip(walk, edge_offsets(walk, hold_settle_ns)):
        if e.pin == pin:
            lo, hi = ("0", "{vdd}") if e.level else ("{vdd}", "0")
            t = f"{start}+{na}*tper+{nh}*tperh"
            pts.append(f"{{{t}}} {lo} {{{t}+tramp}} {hi}")
    return " ".join(pts)


def walk_control(tag, walk, hold_settle_ns, slews, loads, vdd):
    """The .control lines of one walk: alterparam + reset + tran + meas per (slew, load),
    the other walk moved to 1 s; results echo as `RES <tag>s<i>l<j> k=v ...`."""
    vmid, v20, v80 = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    L = []
    for si, s in enumerate(slews):
        wins = edge_windows(walk, s, hold_settle_ns)
        tstep = TSTEP_NS if tag == "arc" else max(TSTEP_NS, round(HOLD_STEP_RAMP_FRAC * ramp_ns(s), 4))
        for li, c in enumerate(loads):
            L += [f"alterparam tsl={s:g}e-9", f"alterparam tper={period_ns(s, SETTLE_NS):g}e-9",
                  f"alterparam tperh={period_ns(s, hold_settle_ns):g}e-9", f"alterparam cl={c:g}e-12",
                  # the other walk starts 1 s later: its sources stay at 0
                  f"alterparam tsa={f'{T_START_NS:g}e-9' if tag == 'arc' else '1'}",
                  f"alterparam tsh={f'{T_START_NS:g}e-9' if tag == 'hold' else '1'}",
                  "reset", f"tran {tstep:g}n {wins[-1][1]:g}n"]
            keys = []
            for k, (e, (t, t_end)) in enumerate(zip(walk, wins)):
                win = f"from={t:g}n to={t_end:g}n"
                L.append(f"meas tran e{k} integ i(vdd) {win}")
                L.append(f"meas tran q{k} integ i(v{e.pin.lower()}) {win}")
                L.append(f"meas tran y{k} find v(y) at={t_end - 0.05:g}n")
                keys += [f"e{k}", f"q{k}", f"y{k}"]
                if e.arc and tag == "arc":
                    L.append(f"meas tran d{k} trig v({e.pin.lower()}) val={vmid:g} td={t:g}n {e.edge}=1 "
                             f"targ v(y) val={vmid:g} td={t:g}n {e.edge}=1")
                    a, b = (v20, v80) if e.level else (v80, v20)
                    L.append(f"meas tran s{k} trig v(y) val={a:g} td={t:g}n {e.edge}=1 "
                             f"targ v(y) val={b:g} td={t:g}n {e.edge}=1")
                    keys += [f"d{k}", f"s{k}"]
            L.append(f'echo "RES {tag}s{si}l{li} ' + " ".join(f"{k}=$&{k}" for k in keys) + '"')
            L.append("destroy all")
    return "\n".join(L)


def leak_control(vdd):
    """One operating point per reachable state: inputs at t = 0 and a nodeset on Y."""
    L = [f"option {LEAK_OPTIONS}"]
    for a, b, q in LEAK_STATES:
        L += [f"alterparam a0={a * vdd:g}", f"alterparam b0={b * vdd:g}", f"alterparam ys={q * vdd:g}",
              "reset", "op", f'echo "RES leak{a}{b}{q} i=$&i(vdd) y=$&v(y)"', "destroy all"]
    return "\n".join(L)


def write_decks(netlist, cor, run_dir, spec):
    run_dir = prepare_run_dir(run_dir)
    source = Path(netlist).resolve()
    netlist = stage_netlist(source, run_dir)
    lib = spec["liberty"]
    i1, i2 = lib["index_1_input_transition_ns"], lib["index_2_output_load_pf"]
    vdd = float(cor["vdd"])
    common = {"CELL": C2, "CORNER": cor["name"], "NETLIST": netlist.name, "NETLIST_NAME": str(source),
              "MODEL_LIB": str(model_lib()), "MODELS": cor["models"], "TEMP": cor["temp_c"],
              "OPTIONS": ARC_OPTIONS, "VDD": f"{vdd:g}", "SLEW0": f"{i1[0]:g}n", "LOAD0": f"{i2[0]:g}p",
              "TSTART": f"{T_START_NS:g}n", "TPER0": f"{period_ns(i1[0], SETTLE_NS):g}n",
              "DUT": instance_line("XDUT", netlist, {"A": "a", "B": "b", "Y": "y", "VGND": "0", "VNB": "0",
                                                     "VPWR": "vpwr", "VPB": "vpwr"})}
    # arc walk: every edge settles SETTLE_NS; hold walk: the smallest load (Y does not move)
    arcs = fill_template(BENCHES / "arcs.sp.tmpl", {
        **common, "TPERH0": f"{period_ns(i1[0], SETTLE_NS):g}n",
        "PWL_A_ARC": pwl(ARC_WALK, "A", SETTLE_NS, "tsa"), "PWL_B_ARC": pwl(ARC_WALK, "B", SETTLE_NS, "tsa"),
        "PWL_A_HOLD": pwl(HOLD_WALK, "A", SETTLE_HOLD_NS, "tsh").replace("{a0}", "0", 1),
        "PWL_B_HOLD": pwl(HOLD_WALK, "B", SETTLE_HOLD_NS, "tsh").replace("{b0}", "0", 1),
        "CONTROL": walk_control("hold", HOLD_WALK, SETTLE_HOLD_NS, i1, i2[:1], vdd) + "\n"
                   + walk_control("arc", ARC_WALK, SETTLE_NS, i1, i2, vdd) + "\n" + leak_control(vdd)})
    session = fill_template(BENCHES / "session.sp.tmpl", {
        "CELL": C2, "CORNER": cor["name"], "SOURCES": "source arcs.cir"})
    (run_dir / "arcs.cir").write_text(arcs)
    (run_dir / "session.cir").write_text(session)
    return run_dir / "session.cir"


def _walk_record(raw, tag, walk, vdd, deck, what):
    """RES record of one walk transient, after checking that Y did what the statetable says."""
    r = raw.get(tag)
    if r is None:
        raise CharError(f"{deck}: no result for {what}")
    for k, e in enumerate(walk):
        if abs(r[f"y{k}"] - e.y_after * vdd) > 0.05 * vdd:
            raise CharError(f"{deck}: after edge {k} ({e.pin} {e.edge}) Y = {r[f'y{k}']:.3f} V, "
                            f"expected {e.y_after * vdd:.2f} V ({what})")
    return r


def reduce_results(raw, cor, spec, deck):
    """Raw RES records -> tables in Liberty units (ns, pF, pJ, nW)."""
    lib = spec["liberty"]
    i1, i2 = lib["index_1_input_transition_ns"], lib["index_2_output_load_pf"]
    vdd = float(cor["vdd"])
    arcs = {}
    charge = {}
    for e in ARC_WALK + HOLD_WALK:
        charge.setdefault(e.pin, {"rise": [], "fall": []})
    for e in ARC_WALK:
        if e.arc:
            if (e.pin, e.edge) in arcs:
                raise CharError(f"{C2}: arc {e.pin} {e.edge} -> Y taken twice (from two states?)")
            arcs[(e.pin, e.edge)] = {q: np.zeros((len(i1), len(i2))) for q in ("delay", "slew", "energy")}
    for si in range(len(i1)):
        for li, c in enumerate(i2):
            r = _walk_record(raw, f"arcs{si}l{li}", ARC_WALK, vdd, deck, f"slew {i1[si]} ns, load {c} pF")
            for k, e in enumerate(ARC_WALK):
                charge[e.pin][e.edge].append(abs(r[f"q{k}"]) / vdd * 1e12)  # pF
                if e.arc:
                    t = arcs[(e.pin, e.edge)]
                    t["delay"][si, li] = r[f"d{k}"] * 1e9
                    t["slew"][si, li] = r[f"s{k}"] * 1e9
                    # energy drawn from the cell's supply (VPWR + VPB) in the window; the
                    # load's C V^2 on a rising output belongs to switching power
                    t["energy"][si, li] = -r[f"e{k}"] * vdd * 1e12 - (c * vdd * vdd if e.level else 0.0)
    # input toggles that leave Y unchanged: supply energy per (pin, when, edge) after
    # each edge into the state; the table takes the largest (the first toggle of the
    # walk follows the DC operating point, not an edge: it gives pin charge only)
    seen = {}
    for si, s in enumerate(i1):
        r = _walk_record(raw, f"holds{si}l0", HOLD_WALK, vdd, deck, f"slew {s} ns, hold walk")
        for k, e in enumerate(HOLD_WALK):
            charge[e.pin][e.edge].append(abs(r[f"q{k}"]) / vdd * 1e12)
            if k == 0 or e.arc:
                continue
            prev = HOLD_WALK[k - 1]
            after = f"{prev.pin} {prev.edge}" + (" (arc)" if prev.arc else "")
            seen.setdefault((e.pin, e.when(), e.edge), {}).setdefault(after, [None] * len(i1))[si] = \
                -r[f"e{k}"] * vdd * 1e12
    pin_energy, pin_energy_after = {}, {}
    for (pin, when, edge), by_prev in sorted(seen.items()):
        pin_energy.setdefault(pin, {}).setdefault(when, {})[edge] = \
            [max(v[si] for v in by_prev.values()) for si in range(len(i1))]
        pin_energy_after[f"{pin} {edge} when {when}"] = by_prev
    for pin, groups in pin_energy.items():
        for when, g in groups.items():
            # a toggle that leaves Y alone is undone by the opposite toggle, also leaving Y alone
            if set(g) != {"rise", "fall"}:
                raise CharError(f"{C2}: pin {pin} when {when}: only {sorted(g)} in the hold walk")
    leakage = {}
    for a, b, q in LEAK_STATES:
        lk = raw.get(f"leak{a}{b}{q}")
        if lk is None:
            raise CharError(f"{deck}: no leakage result for A={a} B={b} IQ={q}")
        if abs(lk["y"] - q * vdd) > 0.05 * vdd:
            raise CharError(f"{deck}: leakage state A={a} B={b} IQ={q} settled at Y={lk['y']:.3f} V")
        leakage[(a, b, q)] = -lk["i"] * vdd * 1e9   # nW
    return {
        "index_1": list(i1), "index_2": list(i2),
        "arcs": {k: {q: t.tolist() for q, t in v.items()} for k, v in arcs.items()},
        "pin_energy": pin_energy,
        "pin_energy_after": pin_energy_after,
        "pin_cap": {p: {e: float(np.max(v)) for e, v in d.items()} for p, d in charge.items()},
        "leakage": leakage,
    }


def characterise(netlist, corner_name, run_dir, out_path, spec=None):
    spec = spec or load_spec()
    cor = corner(corner_name, spec)
    check_ports(netlist)  # fail early, naming the file
    deck = write_decks(netlist, cor, run_dir, spec)
    t0 = time.time()
    raw = parse_res(run_ngspice(deck, run_dir, "session.log"), deck)
    res = reduce_results(raw, cor, spec, deck)
    res.update(corner=cor, lib_name=lib_name(corner_name, spec), netlist_name=Path(netlist).name,
               area=cell_areas(), sim_seconds=time.time() - t0)
    liberty.write_library(res, out_path)
    (Path(run_dir) / "result.json").write_text(json.dumps(
        {k: ({str(kk): vv for kk, vv in v.items()} if isinstance(v, dict) else v) for k, v in res.items()},
        indent=1, default=str))
    return res


def main(argv=None):
    spec = load_spec()
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", required=True, help="SPICE netlist holding .subckt " + C2)
    ap.add_argument("--corner", action="append", help="corner name from spec.yaml (default: all)")
    ap.add_argument("--out-dir", default=str(ROOT / "build" / "char"))
    ap.add_argument("--run-dir", default=str(ROOT / "build" / "run" / "char"))
    a = ap.parse_args(argv)
    try:
        for cn in a.corner or list(spec["corners"]):
            out = Path(a.out_dir) / f"{lib_name(cn, spec)}.lib"
            res = characterise(a.netlist, cn, Path(a.run_dir) / cn, out, spec)
            print(f"{out}: ngspice {res['sim_seconds']:.1f} s")
    except CharError as e:
        print(f"char: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
