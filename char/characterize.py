"""Characterise the yarcs cells at one or more corners and write Liberty files.

usage: python -m char.characterize --netlist build/ext/yarcs_c2sym_f0.rc.spice \
           [--corner tt_025C_3v30 ...] [--out-dir build/char] [--run-dir build/run/char]

Per corner ONE ngspice process (session.cir) sources two decks written from the
templates in char/benches/:
  arcs.cir  one transient per (slew, load) pair of spec.yaml's index values, each
            walking edge_walk() below (every input toggle from every reachable
            state): delay and output slew of the arcs, supply energy of every
            edge, charge drawn by the toggled input;
  leak.cir  one operating point with one instance per reachable state.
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
SETTLE_NS = 10.0      # after an arc's ramp: the output edge at ss, 80 fF and the energy tail
# after a toggle that leaves Y alone only internal nodes move; @SETTLE_HOLD@
SETTLE_HOLD_NS = 3.0
# ngspice caps the time step at TSTEP when no tmax is given: 10 ps keeps the 50 % and
# 20/80 % crossings within 0.5 % of a 1 ps-step run (an explicit tmax of 20 ps made
# the 3.75 ns ramp runs abort with "timestep too small" at a PWL corner).
TSTEP_NS = 0.01
ARC_OPTIONS = "reltol=1e-3"
LEAK_OPTIONS = "reltol=1e-6 abstol=1e-16"


# ---------------------------------------------------------------- the input walk
class Edge(NamedTuple):
    """One input toggle of the walk, from a settled state."""
    pin: str          # the toggled input
    level: int        # its new level
    before: dict      # every input's level before the edge
    y_before: int
    y_after: int

    @property
    def arc(self):
        return self.y_after != self.y_before

    @property
    def edge(self):
        return "rise" if self.level else "fall"


def state_graph(topo=None):
    """(inputs, reachable states, step) of the C2 from the function in
    cells/topologies.yaml.  A state is (input levels, IQ); the walk starts at all
    inputs 0, which must set IQ; step(state, i) toggles input i."""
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
    seen, todo = {start}, deque([start])
    while todo:
        s = todo.popleft()
        for i in range(len(inputs)):
            t = step(s, i)
            if t not in seen:
                seen.add(t)
                todo.append(t)
    return inputs, sorted(seen), step


def _shortest_path(step, n, src, dst):
    """Edges (state, input) of a shortest path src -> dst (BFS, inputs in order)."""
    prev, todo = {src: None}, deque([src])
    while todo and dst not in prev:
        s = todo.popleft()
        for i in range(n):
            t = step(s, i)
            if t not in prev:
                prev[t] = (s, i)
                todo.append(t)
    path, t = [], dst
    while prev[t] is not None:
        path.append(prev[t])
        t = prev[t][0]
    return path[::-1]


def edge_walk(topo=None):
    """Shortest closed walk from all inputs 0 that toggles every input once from every
    reachable state (a directed Chinese postman tour), as a list of Edge.

    Each state has one edge out per input; states entered more often than that get
    shortest paths to the states entered less often, chosen to add the fewest edges,
    and Hierholzer's algorithm orders the lot (inputs in order: deterministic)."""
    inputs, states, step = state_graph(topo)
    n = len(inputs)
    edges = [(s, i) for s in states for i in range(n)]
    surplus = {s: -n for s in states}                  # edges in - edges out
    for s, i in edges:
        surplus[step(s, i)] += 1
    froms = [s for s in states for _ in range(max(surplus[s], 0))]
    tos = [s for s in states for _ in range(max(-surplus[s], 0))]
    if len(froms) > 8:
        raise CharError(f"{C2}: {len(froms)} unbalanced states, too many for the exhaustive pairing")
    best = min(set(itertools.permutations(tos)),
               key=lambda p: (sum(len(_shortest_path(step, n, f, t)) for f, t in zip(froms, p)), p),
               default=())
    extra = [e for f, t in zip(froms, best) for e in _shortest_path(step, n, f, t)]
    out = {s: sorted(i for (u, i) in edges + extra if u == s) for s in states}
    start = min(s for s in states if not any(s[0]))
    stack, tour = [(start, None)], []
    while stack:
        s, e = stack[-1]
        if out[s]:
            i = out[s].pop(0)
            stack.append((step(s, i), (s, i)))
        else:
            stack.pop()
            if e is not None:
                tour.append(e)
    tour.reverse()
    if set(tour) != set(edges) or len(tour) != len(edges) + len(extra):
        raise CharError(f"{C2}: the input walk misses edges of the state graph")
    walk = []
    for (vec, q), i in tour:
        (vec2, q2) = step((vec, q), i)
        walk.append(Edge(inputs[i], vec2[i], dict(zip(inputs, vec)), q, q2))
    return walk


def leak_states(topo=None):
    """(A, B, IQ) of every reachable state."""
    _, states, _ = state_graph(topo)
    return [(*vec, q) for vec, q in states]


def when_of(e, out_pin="Y"):
    """Liberty `when` of a toggle that leaves Y unchanged: the other inputs and Y
    (Y, not IQ: OpenSTA warns on IQ in `when`)."""
    return liberty.when_text([(p, v) for p, v in e.before.items() if p != e.pin] + [(out_pin, e.y_before)])


WALK = edge_walk()
LEAK_STATES = leak_states()


def ramp_ns(slew_ns):
    """0-100 % length of a linear ramp with this 20-80 % slew."""
    return slew_ns / 0.6


def period_ns(slew_ns, arc):
    """Window of an edge: the ramp plus the settling of an arc or of a hold toggle."""
    return round(ramp_ns(slew_ns) + (SETTLE_NS if arc else SETTLE_HOLD_NS), 3)


def edge_offsets():
    """(arcs, hold toggles) before each edge: edge k starts at
    tstart + arcs*tper + holds*tperh."""
    out, na, nh = [], 0, 0
    for e in WALK:
        out.append((na, nh))
        na, nh = na + e.arc, nh + (not e.arc)
    return out, (na, nh)


def edge_times(slew_ns):
    offs, _ = edge_offsets()
    return [T_START_NS + na * period_ns(slew_ns, True) + nh * period_ns(slew_ns, False) for na, nh in offs]


def pwl(pin):
    """PWL text for an input: edge k starts at tstart + arcs*tper + holds*tperh
    (parameters) and lasts tramp."""
    level = 0
    pts = ["0 0"]
    offs, _ = edge_offsets()
    for e, (na, nh) in zip(WALK, offs):
        if e.pin != pin:
            continue
        lo, hi = ("0", "{vdd}") if e.level else ("{vdd}", "0")
        t = f"tstart+{na}*tper+{nh}*tperh"
        pts.append(f"{{{t}}} {lo} {{{t}+tramp}} {hi}")
        level = e.level
    assert level == 0
    return " ".join(pts)


def arc_control(i1, i2, vdd):
    """The .control body: alterparam + reset + tran + meas per (slew, load)."""
    vmid, v20, v80 = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    L = []
    for si, s in enumerate(i1):
        times = edge_times(s)
        ends = times[1:] + [times[-1] + period_ns(s, WALK[-1].arc)]
        for li, c in enumerate(i2):
            L += [f"alterparam tsl={s:g}e-9", f"alterparam tper={period_ns(s, True):g}e-9",
                  f"alterparam tperh={period_ns(s, False):g}e-9", f"alterparam cl={c:g}e-12",
                  "reset", f"tran {TSTEP_NS:g}n {ends[-1]:g}n"]
            keys = []
            for k, (e, t, t_end) in enumerate(zip(WALK, times, ends)):
                win = f"from={t:g}n to={t_end:g}n"
                L.append(f"meas tran e{k} integ i(vdd) {win}")
                L.append(f"meas tran q{k} integ i(v{e.pin.lower()}) {win}")
                L.append(f"meas tran y{k} find v(y) at={t_end - 0.05:g}n")
                keys += [f"e{k}", f"q{k}", f"y{k}"]
                if e.arc:
                    L.append(f"meas tran d{k} trig v({e.pin.lower()}) val={vmid:g} td={t:g}n {e.edge}=1 "
                             f"targ v(y) val={vmid:g} td={t:g}n {e.edge}=1")
                    a, b = (v20, v80) if e.level else (v80, v20)
                    L.append(f"meas tran s{k} trig v(y) val={a:g} td={t:g}n {e.edge}=1 "
                             f"targ v(y) val={b:g} td={t:g}n {e.edge}=1")
                    keys += [f"d{k}", f"s{k}"]
            L.append(f'echo "RES s{si}l{li} ' + " ".join(f"{k}=$&{k}" for k in keys) + '"')
            L.append("destroy all")
    return "\n".join(L)


def leak_deck_parts(netlist, vdd):
    inst, nodesets, echo = [], [], []
    for n, (a, b, q) in enumerate(LEAK_STATES):
        nets = {"A": "hi" if a else "lo", "B": "hi" if b else "lo", "Y": f"yl{n}",
                "VGND": "0", "VNB": "0", "VPWR": f"vl{n}", "VPB": f"vl{n}"}
        inst.append(f"VL{n} vl{n} 0 {vdd:g}")
        inst.append(instance_line(f"XL{n}", netlist, nets))
        nodesets.append(f"v(yl{n})={vdd if q else 0:g}")
        echo.append(f"l{a}{b}{q}=$&i(vl{n}) y{a}{b}{q}=$&v(yl{n})")
    return "\n".join(inst), " ".join(nodesets), 'echo "RES leak ' + " ".join(echo) + '"'


def write_decks(netlist, cor, run_dir, spec):
    run_dir = prepare_run_dir(run_dir)
    source = Path(netlist).resolve()
    netlist = stage_netlist(source, run_dir)
    lib = spec["liberty"]
    i1, i2 = lib["index_1_input_transition_ns"], lib["index_2_output_load_pf"]
    vdd = float(cor["vdd"])
    common = {"CELL": C2, "CORNER": cor["name"], "NETLIST": netlist.name, "NETLIST_NAME": str(source),
              "MODEL_LIB": str(model_lib()), "MODELS": cor["models"], "TEMP": cor["temp_c"]}
    dut = instance_line("XDUT", netlist, {"A": "a", "B": "b", "Y": "y", "VGND": "0", "VNB": "0",
                                           "VPWR": "vpwr", "VPB": "vpwr"})
    arcs = fill_template(BENCHES / "arcs.sp.tmpl", {
        **common, "OPTIONS": ARC_OPTIONS, "VDD": f"{vdd:g}", "SLEW0": f"{i1[0]:g}n", "LOAD0": f"{i2[0]:g}p",
        "TSTART": f"{T_START_NS:g}n", "TPER0": f"{period_ns(i1[0], True):g}n",
        "TPERH0": f"{period_ns(i1[0], False):g}n",
        "PWL_A": pwl("A"), "PWL_B": pwl("B"), "DUT": dut, "CONTROL": arc_control(i1, i2, vdd)})
    inst, nodesets, echo = leak_deck_parts(netlist, vdd)
    leak = fill_template(BENCHES / "leak.sp.tmpl", {
        **common, "OPTIONS": LEAK_OPTIONS, "VDD": f"{vdd:g}", "INSTANCES": inst, "NODESETS": nodesets,
        "ECHO": echo})
    session = fill_template(BENCHES / "session.sp.tmpl", {
        "CELL": C2, "CORNER": cor["name"], "SOURCES": "source arcs.cir\nsource leak.cir"})
    (run_dir / "arcs.cir").write_text(arcs)
    (run_dir / "leak.cir").write_text(leak)
    (run_dir / "session.cir").write_text(session)
    return run_dir / "session.cir"


def reduce_results(raw, cor, spec, deck):
    """Raw RES records -> tables in Liberty units (ns, pF, pJ, nW)."""
    lib = spec["liberty"]
    i1, i2 = lib["index_1_input_transition_ns"], lib["index_2_output_load_pf"]
    vdd = float(cor["vdd"])
    arcs, arc_from = {}, {}
    hold = {}          # (pin, when) -> edge -> per slew: values over loads and repeats
    charge = {}
    for e in WALK:
        charge.setdefault(e.pin, {"rise": [], "fall": []})
        if e.arc:
            # one Y table per (pin, edge): the arc must start from one state only
            if arc_from.setdefault((e.pin, e.edge), (e.before, e.y_before)) != (e.before, e.y_before):
                raise CharError(f"{C2}: arc {e.pin} {e.edge} -> Y from two states: needs a `when`")
            arcs[(e.pin, e.edge)] = {q: np.zeros((len(i1), len(i2))) for q in ("delay", "slew", "energy")}
        else:
            hold.setdefault((e.pin, when_of(e)), {"rise": [], "fall": []})
    for grp in hold.values():
        for edge in grp:
            grp[edge] = [[] for _ in i1]
    for si in range(len(i1)):
        for li, c in enumerate(i2):
            r = raw.get(f"s{si}l{li}")
            if r is None:
                raise CharError(f"{deck}: no result for slew {i1[si]} ns, load {c} pF")
            for k, e in enumerate(WALK):
                # the cell must have done what the statetable says before any number is used
                if abs(r[f"y{k}"] - e.y_after * vdd) > 0.05 * vdd:
                    raise CharError(f"{deck}: after edge {k} ({e.pin} {e.edge}) Y = {r[f'y{k}']:.3f} V, "
                                    f"expected {e.y_after * vdd:.2f} V (slew {i1[si]} ns, load {c} pF)")
                # energy drawn from the cell's supply (VPWR + VPB) in the edge's window
                energy_pj = -r[f"e{k}"] * vdd * 1e12
                charge[e.pin][e.edge].append(abs(r[f"q{k}"]) / vdd * 1e12)  # pF
                if e.arc:
                    t = arcs[(e.pin, e.edge)]
                    t["delay"][si, li] = r[f"d{k}"] * 1e9
                    t["slew"][si, li] = r[f"s{k}"] * 1e9
                    # the load's C V^2 on a rising output belongs to switching power
                    t["energy"][si, li] = energy_pj - (c * vdd * vdd if e.level else 0.0)
                else:
                    hold[(e.pin, when_of(e))][e.edge][si].append(energy_pj)
    # a state toggled one way is toggled back from the state it leads to: both edges exist
    for (pin, when), grp in sorted(hold.items()):
        for edge, per_slew in grp.items():
            if not all(per_slew):
                raise CharError(f"{C2}: pin {pin} {edge} when {when}: not in the input walk")
    pin_energy = {}
    for (pin, when), grp in sorted(hold.items()):
        # Y does not move: the load does not matter; mean over loads and repeated toggles
        pin_energy.setdefault(pin, {})[when] = {edge: [float(np.mean(v)) for v in per_slew]
                                                for edge, per_slew in grp.items()}
    lk = raw.get("leak")
    if lk is None:
        raise CharError(f"{deck}: no leakage result")
    leakage = {}
    for a, b, q in LEAK_STATES:
        yv = lk[f"y{a}{b}{q}"]
        if abs(yv - q * vdd) > 0.05 * vdd:
            raise CharError(f"{deck}: leakage state A={a} B={b} IQ={q} settled at Y={yv:.3f} V")
        leakage[(a, b, q)] = -lk[f"l{a}{b}{q}"] * vdd * 1e9   # nW
    return {
        "index_1": list(i1), "index_2": list(i2),
        "arcs": {k: {q: t.tolist() for q, t in v.items()} for k, v in arcs.items()},
        "pin_energy": pin_energy,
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
