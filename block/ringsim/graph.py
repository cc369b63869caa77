"""The logic of a ring netlist (a flat structural Verilog module of our cells), for the
ring's simulations (block/ringsim/sim.py, block/ringsim/timing.py).

Each instance's logic is its cell's entry (char/logic.py); tap and fill cells carry
none; a tie cell makes its net a constant.

  held_state   the state the ring settles to with its inputs at given levels: the one
               assignment of every net in which no gate is excited (every assignment of
               the sequential outputs is tried, the combinational nets follow).  None, or
               more than one, is an error naming the netlist.
  event_graph  the ring running: from a state, with the inputs at their run levels, one
               excited gate fires at a time (the one excited longest, then netlist
               order), 2 x cycles x gates firings (a fixed count: every gate that runs
               toggles `cycles` times both ways at least).  Each
               output transition is caused by the input transitions without which the
               gate would not be excited (the others' last levels kept): the arcs
               (cause -> effect) of a marked graph.  An arc's tokens = the effect's
               occurrence number - the cause's (a cause from the starting state counts
               -1), the same in every cycle or the ring is not a marked graph (error).
  cycle_time   the marked graph's period, max over its simple cycles of
               sum(arc delays) / sum(arc tokens) (the critical cycle is returned too).
"""
import itertools
import re
from pathlib import Path
from typing import NamedTuple

from char import logic
from char.common import CharError, library, rel

EDGE = {1: "rise", 0: "fall"}
MAX_CYCLES_LISTED = 200000     # simple cycles enumerated before giving up (a count, not a time)


class Gate(NamedTuple):
    inst: str
    cell: str
    lg: object        # char.logic.Logic
    ins: tuple        # the input nets, in lg.inputs order
    out: str          # the output net


class Ring(NamedTuple):
    path: str
    module: str
    inputs: list
    outputs: list
    gates: list       # in netlist order
    ties: dict        # net -> level
    pins: dict        # inst -> {pin: net} of every instance with logic
    cells: dict       # inst -> cell name of every instance with logic (ties too)

    def nets(self):
        out = list(self.inputs) + list(self.ties)
        for g in self.gates:
            out += [n for n in (*g.ins, g.out) if n not in out]
        return list(dict.fromkeys(out))

    def driver(self, net):
        for g in self.gates:
            if g.out == net:
                return g
        return None


def _strip(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def read_ring(path, cells=None):
    """The Ring of a flat structural Verilog netlist (block/v2spice.py parses it)."""
    from block.v2spice import NetlistError, parse_verilog
    path = Path(path)
    where = rel(path)
    try:
        text = path.read_text()
    except OSError:
        raise CharError(f"{where}: ring netlist missing") from None
    try:
        module, ports, insts = parse_verilog(text)
    except NetlistError as e:
        raise CharError(f"{where}: {e}") from None
    body = _strip(text)
    decl = {d: [p.strip() for m in re.findall(rf"\b{d}\s+([^;]*);", body) for p in m.split(",")]
            for d in ("input", "output")}
    cells = cells if cells is not None else library()
    gates, ties, pins, drivers, used = [], {}, {}, {}, {}
    for cell, inst, conns in insts:
        if cell not in cells:
            raise CharError(f"{where}: instance {inst}: cell {cell} is not in cells/topologies.yaml")
        c = cells[cell]
        if c.kind != "logic":
            continue                                 # tap, fill: no logic
        lg = logic.Logic(c)
        missing = [p for p in c.signal_pins if not conns.get(p)]
        if missing:
            raise CharError(f"{where}: instance {inst} ({cell}): pin(s) {missing} not connected")
        pins[inst] = {p: conns[p] for p in c.signal_pins}
        used[inst] = cell
        for p in c.outputs:
            if conns[p] in drivers:
                raise CharError(f"{where}: net {conns[p]} driven by {drivers[conns[p]]} and {inst}")
            drivers[conns[p]] = inst
        if lg.kind == "tie":
            ties[conns[lg.out]] = lg.tie_level
        else:
            gates.append(Gate(inst, cell, lg, tuple(conns[p] for p in lg.inputs), conns[lg.out]))
    ring = Ring(str(path), module, [p for p in decl["input"] if p], [p for p in decl["output"] if p],
                gates, ties, pins, used)
    for n in ring.inputs:
        if n in drivers:
            tied = f" (tied {'high' if ties[n] else 'low'})" if n in ties else ""
            raise CharError(f"{where}: module input {n} is also driven by {used[drivers[n]]} {drivers[n]}{tied}: "
                            "an input of the ring has no driver inside it")
    for g in gates:
        for n in g.ins:
            if n not in drivers and n not in ring.inputs:
                raise CharError(f"{where}: net {n} (input of {g.inst}) has no driver and is no module input")
    return ring


# ---------------------------------------------------------------- evaluation
def _next(g, levels):
    return g.lg.next(tuple(levels[n] for n in g.ins), levels[g.out])


def excited(ring, levels):
    """Gates whose output would change at these levels."""
    return [g for g in ring.gates if _next(g, levels) != levels[g.out]]


def _comb_order(ring):
    """The combinational gates in evaluation order (every input net set before); a loop
    of combinational gates alone is an error."""
    comb = [g for g in ring.gates if g.lg.kind == "comb"]
    known = set(ring.inputs) | set(ring.ties) | {g.out for g in ring.gates if g.lg.kind == "seq"}
    order = []
    while comb:
        ready = [g for g in comb if all(n in known for n in g.ins)]
        if not ready:
            raise CharError(f"{rel(ring.path)}: a loop of combinational gates alone "
                            f"({', '.join(g.inst for g in comb)})")
        for g in ready:
            order.append(g)
            known.add(g.out)
            comb.remove(g)
    return order


def stable_states(ring, inputs):
    """Every assignment of the nets, inputs at `inputs` {net: level}, where no gate is
    excited (each assignment of the sequential outputs tried; the rest follows)."""
    missing = sorted(set(ring.inputs) - set(inputs))
    if missing:
        raise CharError(f"{rel(ring.path)}: no level given for input(s) {missing}")
    seq = [g for g in ring.gates if g.lg.kind == "seq"]
    order = _comb_order(ring)
    out = []
    for bits in itertools.product((0, 1), repeat=len(seq)):
        lv = dict(inputs)
        lv.update(ring.ties)
        lv.update({g.out: b for g, b in zip(seq, bits)})
        for g in order:
            lv[g.out] = g.lg.next(tuple(lv[n] for n in g.ins), 0)
        if not excited(ring, lv):
            out.append({n: lv[n] for n in ring.nets()})
    return out


def held_state(ring, inputs):
    """The one stable state with the inputs at `inputs`; none or several is an error."""
    states = stable_states(ring, inputs)
    if len(states) != 1:
        seq = [g.out for g in ring.gates if g.lg.kind == "seq"]
        shown = "; ".join(" ".join(f"{n}={s[n]}" for n in seq) for s in states[:4])
        raise CharError(f"{rel(ring.path)}: with {inputs} the ring has {len(states)} stable states"
                        f"{' (' + shown + ')' if states else ''}, not one")
    return states[0]


# ---------------------------------------------------------------- the running ring
class Arc(NamedTuple):
    src: tuple        # (net, level): the cause, the net's transition to level
    dst: tuple        # (net, level): the effect
    inst: str         # the gate of the effect
    pin: str          # its input pin on the cause's net
    tokens: int


def event_graph(ring, state, run_inputs, cycles=4, max_firings=None):
    """Arcs of the marked graph of the ring running from `state` with the inputs at
    `run_inputs` (see the module text)."""
    where = rel(ring.path)
    lv = dict(state)
    lv.update(run_inputs)
    pin_of = {g.inst: {n: p for p, n in ring.pins[g.inst].items() if p in g.lg.inputs} for g in ring.gates}
    count = {}                 # (net, level) -> occurrences so far
    last = {n: (lv[n], -1) for n in lv}               # net -> (level, occurrence number)
    at_out = {g.inst: {n: lv[n] for n in g.ins} for g in ring.gates}   # inputs at the last output edge
    seen, firings = {}, 0
    # each toggling gate fires twice a cycle: this many firings give `cycles` cycles at least
    budget = max_firings or 2 * cycles * len(ring.gates)
    since = {}                 # inst -> firing count when it became excited (fair: oldest fires first)
    while firings < budget:
        ex = excited(ring, lv)
        if not ex:
            raise CharError(f"{where}: the ring stops in its logic after {firings} firings from the "
                            f"held state with {run_inputs} (every gate settled)")
        since = {g.inst: since.get(g.inst, firings) for g in ex}
        g = min(ex, key=lambda e: since[e.inst])
        del since[g.inst]
        v = 1 - lv[g.out]
        occ = count.get((g.out, v), 0)
        vec = {n: lv[n] for n in g.ins}
        for n in g.ins:
            if vec[n] == at_out[g.inst][n]:
                continue
            back = dict(lv)
            back[n] = at_out[g.inst][n]
            if _next(g, back) != lv[g.out]:
                continue                              # excited without this input's change
            src_level, src_occ = last[n]
            seen.setdefault(((n, src_level), (g.out, v)), []).append(
                (occ, occ - src_occ, g.inst, pin_of[g.inst][n]))
        lv[g.out] = v
        count[(g.out, v)] = occ + 1
        last[g.out] = (v, occ)
        at_out[g.inst] = vec
        firings += 1
    arcs = []
    for (src, dst), occs in seen.items():
        steady = [o for o in occs if o[0] >= 1]       # the first occurrence is start-up
        if not steady:
            continue
        toks = {t for _, t, _, _ in steady}
        if len(toks) != 1:
            raise CharError(f"{where}: arc {src} -> {dst} carries {sorted(toks)} tokens in different cycles: "
                            "the ring is no marked graph, the formula does not hold")
        arcs.append(Arc(src, dst, steady[0][2], steady[0][3], toks.pop()))
    return arcs


def label(ev):
    return f"{ev[0]}{'+' if ev[1] else '-'}"


def simple_cycles(arcs):
    """Every simple cycle of the graph as a list of arc indices (a cycle is listed once,
    from its smallest node); more than MAX_CYCLES_LISTED is an error."""
    nodes = sorted({a.src for a in arcs} | {a.dst for a in arcs})
    index = {n: k for k, n in enumerate(nodes)}
    out_arcs = {k: [] for k in range(len(nodes))}
    for i, a in enumerate(arcs):
        out_arcs[index[a.src]].append((index[a.dst], i))
    cycles = []
    for s in range(len(nodes)):
        stack = [(s, iter(out_arcs[s]))]
        path, on = [], {s}
        while stack:
            node, it = stack[-1]
            for nxt, i in it:
                if nxt == s:
                    cycles.append(path + [i])
                    if len(cycles) > MAX_CYCLES_LISTED:
                        raise CharError(f"more than {MAX_CYCLES_LISTED} simple cycles in the ring's event graph")
                elif nxt > s and nxt not in on:
                    path.append(i)
                    on.add(nxt)
                    stack.append((nxt, iter(out_arcs[nxt])))
                    break
            else:
                stack.pop()
                if path:
                    on.discard(index[arcs[path.pop()].dst])
    return cycles


def cycle_time(arcs, delay):
    """(period, critical cycle [Arc], its delay sum, its tokens): max over the simple
    cycles of sum(delay(arc)) / sum(arc.tokens).  A cycle without a token is an error
    (the ring's logic would loop with no state to hold it)."""
    best = None
    for cyc in simple_cycles(arcs):
        toks = sum(arcs[i].tokens for i in cyc)
        if toks <= 0:
            raise CharError("a cycle of the event graph holds no token: "
                            + " -> ".join(label(arcs[i].src) for i in cyc))
        d = sum(delay(arcs[i]) for i in cyc)
        if best is None or d / toks > best[0]:
            best = (d / toks, [arcs[i] for i in cyc], d, toks)
    if best is None:
        raise CharError("the ring's event graph has no cycle")
    return best
