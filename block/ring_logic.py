"""Start-up and run of a block netlist as speed-independent logic, explored exhaustively.

    .venv/bin/python -m block.ring_logic [block/ring.v] [--hold start]

Every logic instance of the netlist is a gate with its own delay: each net a gate
drives is one bit of the state, and a gate whose cells/topologies.yaml entry
(function or statetable, through char/logic.py) gives another level than its net's
is excited.  One excited gate fires at a time, in any order (every interleaving).
Tie cells drive constants; the one block input named by --hold is the start input.

  hold  start low: every state (2**bits, no initial level forced) and every
        interleaving.  The netlist passes when the state graph has exactly one
        terminal state (no gate excited) and no cycle (no livelock): every run ends
        there.
  run   start high from that terminal state: no reachable state has no excited
        gate (no deadlock), and every gate's output toggles on every cycle of the
        state graph (removing one gate's firings leaves the graph acyclic, so no run
        can go on for ever without that gate toggling).  Also counted: excitations
        withdrawn before they fire (hazards; a speed-independent circuit has none).

A netlist cell without logic in the list (tap, fill), an unknown cell, or a block
input that a cell drives too (a tie on the start net) is refused with the netlist file
and the instance named.  A netlist that fails the check is told why by `findings()`:
the start input read by no gate, a loop gate fed by a tie (named with the tie), and
what the exploration found (no resting state, several, a cycle, a deadlock ...);
`rest_state()` returns the one resting state or raises RingLogicError with them.
"""
import argparse
import itertools
import pathlib
import sys
from typing import NamedTuple

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from block import v2spice  # noqa: E402


class RingLogicError(ValueError):
    pass


class Gate(NamedTuple):
    inst: str
    cell: str
    out: str          # the net it drives
    ins: tuple        # its input nets, in the entry's input order
    table: dict       # (input levels, q) -> next q
    pins: tuple = ()  # the input pins, in the order of ins


class Result(NamedTuple):
    nets: tuple               # the state bits, in order
    hold_states: int          # states explored with start low
    terminals: list           # terminal states with start low ({net: level})
    livelock: bool            # a cycle with start low
    run_states: int           # states reached with start high
    deadlocks: list           # states with start high where no gate is excited
    stalled: list             # loop gates some run-time cycle does not toggle
    hazards: dict             # {gate: (state, firing) pairs that withdrew its excitation}
    period: list              # one run cycle: the gates in firing order
    loop: list                # gates on a cycle of the netlist (the ring)
    idle: list                # gates off the loop, not fed by constants alone, that never
                              # rise and fall once the ring runs
    why: tuple = ()           # what is wrong, each naming the instance or net (findings())

    @property
    def loop_hazards(self):
        return {g: n for g, n in self.hazards.items() if g in self.loop and n}

    @property
    def ok(self):
        return (len(self.terminals) == 1 and not self.livelock and not self.deadlocks
                and not self.stalled and not self.idle and not self.loop_hazards and bool(self.loop))


def gates_of(path, cells=None):
    """(gates, constants {net: level}, block inputs, block outputs) of a netlist."""
    from char.logic import Logic
    from flow import common
    path = pathlib.Path(path)
    cells = cells if cells is not None else common.library()
    try:
        _, ports, insts = v2spice.parse_verilog(path.read_text())
    except (OSError, v2spice.NetlistError) as e:
        raise RingLogicError(f"{path}: {e}") from None
    text = v2spice._strip(path.read_text())
    inputs = [p for p in ports if any(p in d.replace(",", " ").split()
                                      for d in _decls(text, "input"))]
    outputs = [p for p in ports if p not in inputs]
    gates, const, drivers = [], {}, {}
    for cell, inst, conns in insts:
        c = cells.get(cell)
        if c is None:
            raise RingLogicError(f"{path}: instance {inst}: cell {cell} is not in cells/topologies.yaml")
        lg = Logic(c)
        if lg.kind is None:
            raise RingLogicError(f"{path}: instance {inst}: {cell} has no logic (taps and fills are "
                                 "added by the flow, not written in the netlist)")
        missing = [p for p in lg.inputs + lg.outputs if conns.get(p) is None]
        if missing:
            raise RingLogicError(f"{path}: instance {inst} ({cell}): pins {missing} unconnected")
        out = conns[lg.out]
        if out in drivers:
            raise RingLogicError(f"{path}: net {out} driven by {drivers[out]} and {inst}")
        if out in inputs:
            what = f"tied {'high' if lg.tie_level else 'low'} by" if lg.kind == "tie" else "driven by"
            raise RingLogicError(f"{path}: block input {out} is also {what} {cell} {inst}: "
                                 "an input of the block has no driver inside it")
        drivers[out] = inst
        if lg.kind == "tie":
            const[out] = lg.tie_level
            continue
        ins = tuple(conns[p] for p in lg.inputs)
        table = {(vec, q): lg.next(vec, q)
                 for vec in itertools.product((0, 1), repeat=len(ins)) for q in (0, 1)}
        gates.append(Gate(inst, cell, out, ins, table, tuple(lg.inputs)))
    for g in gates:
        for n in g.ins:
            if n not in drivers and n not in inputs:
                raise RingLogicError(f"{path}: instance {g.inst}: input net {n} has no driver")
    return gates, const, inputs, outputs


def _decls(text, kind):
    import re
    return re.findall(rf"\b{kind}\b([^;]*);", text)


def _model(gates, const, hold, level):
    nets = tuple(g.out for g in gates)
    index = {n: i for i, n in enumerate(nets)}
    fixed = dict(const, **{hold: level})
    srcs = [tuple((index[n], None) if n in index else (None, fixed[n]) for n in g.ins) for g in gates]

    def excited(s):
        """[(gate index, new level)] of the gates excited in state s."""
        out = []
        for k, g in enumerate(gates):
            vec = tuple(s[i] if i is not None else v for i, v in srcs[k])
            q = g.table[(vec, s[k])]
            if q != s[k]:
                out.append((k, q))
        return out
    return nets, excited


def _fire(s, k, q):
    return s[:k] + (q,) + s[k + 1:]


def _acyclic(nodes, succ):
    """True when the graph (succ(node) -> nodes) has no cycle (iterative DFS)."""
    color = {}
    for s0 in nodes:
        if s0 in color:
            continue
        color[s0] = 1
        stack = [(s0, iter(succ(s0)))]
        while stack:
            u, it = stack[-1]
            for v in it:
                c = color.get(v)
                if c == 1:
                    return False
                if c is None:
                    color[v] = 1
                    stack.append((v, iter(succ(v))))
                    break
            else:
                color[u] = 2
                stack.pop()
    return True


def _reach(succ, starts):
    seen, stack = set(starts), list(starts)
    while stack:
        for v in succ[stack.pop()]:
            if v not in seen:
                seen.add(v)
                stack.append(v)
    return seen


def _bottom_sccs(nodes, succ):
    """Strongly connected components with no edge leaving them (Tarjan, iterative)."""
    index, low, on, stack, comps, counter = {}, {}, set(), [], [], [0]
    for root in nodes:
        if root in index:
            continue
        work = [(root, iter(succ[root]))]
        index[root] = low[root] = counter[0]
        counter[0] += 1
        stack.append(root)
        on.add(root)
        while work:
            u, it = work[-1]
            for v in it:
                if v not in index:
                    index[v] = low[v] = counter[0]
                    counter[0] += 1
                    stack.append(v)
                    on.add(v)
                    work.append((v, iter(succ[v])))
                    break
                if v in on:
                    low[u] = min(low[u], index[v])
            else:
                work.pop()
                if work:
                    low[work[-1][0]] = min(low[work[-1][0]], low[u])
                if low[u] == index[u]:
                    comp = set()
                    while True:
                        v = stack.pop()
                        on.discard(v)
                        comp.add(v)
                        if v == u:
                            break
                    comps.append(comp)
    return [c for c in comps if all(w in c for u in c for w in succ[u])]


def explore(path, hold="start", cells=None):
    gates, const, inputs, _ = gates_of(path, cells)
    if hold not in inputs:
        raise RingLogicError(f"{path}: no block input {hold} (inputs {inputs})")
    others = [i for i in inputs if i != hold]
    if others:
        raise RingLogicError(f"{path}: inputs other than {hold} ({others}) would need levels")
    nets, exc0 = _model(gates, const, hold, 0)
    n = len(nets)
    # ---- start low: every state, every interleaving
    memo = {}

    def succ0(s):
        r = memo.get(s)
        if r is None:
            r = memo[s] = [_fire(s, k, q) for k, q in exc0(s)]
        return r
    every = list(itertools.product((0, 1), repeat=n))
    terminals = [s for s in every if not succ0(s)]
    livelock = not _acyclic(every, succ0)
    memo.clear()
    # ---- the netlist's loop: gates whose output comes back to their own inputs
    feeds = {k: {j for j, h in enumerate(gates) if g.out in h.ins} for k, g in enumerate(gates)}
    loop = [k for k in range(len(gates)) if k in _reach(feeds, feeds[k])]
    const_fed, grew = set(), True
    while grew:
        grew = False
        for k, g in enumerate(gates):
            if k not in const_fed and all(n in const or any(gates[j].out == n for j in const_fed)
                                          for n in g.ins):
                const_fed.add(k)
                grew = True
    # ---- start high from the one terminal state
    deadlocks, stalled, hazards, period, seen, idle = [], [], {}, [], set(), []
    if len(terminals) == 1:
        _, exc1 = _model(gates, const, hold, 1)
        t = terminals[0]
        seen, stack, edges = {t}, [t], {}
        while stack:
            u = stack.pop()
            ex = exc1(u)
            if not ex:
                deadlocks.append(u)
            edges[u] = [(k, _fire(u, k, q)) for k, q in ex]
            for k, w in edges[u]:
                if w not in seen:
                    seen.add(w)
                    stack.append(w)
        for u, out in edges.items():
            now = {k for k, _ in out}
            for k, w in out:
                for j in now - {k} - {j for j, _ in edges[w]}:
                    hazards[gates[j].inst] = hazards.get(gates[j].inst, 0) + 1
        for k in loop:
            if not _acyclic(seen, lambda s, k=k: [w for j, w in edges[s] if j != k]):
                stalled.append(gates[k].inst)
        # gates off the loop: in every end component of the run graph they rise and fall
        succ = {u: [w for _, w in out] for u, out in edges.items()}
        for comp in _bottom_sccs(seen, succ):
            moves = {(k, w[k]) for u in comp for k, w in edges[u]}
            for k, g in enumerate(gates):
                if k not in loop and k not in const_fed and not {(k, 0), (k, 1)} <= moves:
                    idle.append(g.inst)
        # one cycle, firing the lowest excited gate each step (a fixed interleaving)
        s, trace, first = t, [], {}
        for _ in range(4 * (1 << n)):
            if s in first or not edges[s]:
                break
            first[s] = len(trace)
            k, s = min(edges[s])
            trace.append(gates[k].inst)
        if s in first:
            period = trace[first[s]:]
    named = [dict(zip(nets, t)) for t in terminals]
    res = Result(nets, len(every), named, livelock, len(seen),
                 [dict(zip(nets, d)) for d in deadlocks], stalled, hazards, period,
                 [gates[k].inst for k in loop], sorted(set(idle)))
    if res.ok:
        return res
    return res._replace(why=tuple(findings(res, gates, const, hold, _tie_cells(path, cells))))


def _tie_cells(path, cells=None):
    """{net: (instance, cell)} of the tie cells of a netlist (gates_of has read it already)."""
    from flow import common
    cells = cells if cells is not None else common.library()
    _, _, insts = v2spice.parse_verilog(pathlib.Path(path).read_text())
    return {conns[p]: (inst, cell) for cell, inst, conns in insts
            if cells.get(cell) is not None and cells[cell].tie for p in cells[cell].tie}


def _state(s):
    return " ".join(f"{k}={v}" for k, v in s.items())


def findings(res, gates, const, hold, ties):
    """What is wrong with the start-up, each item naming the instance or net: the netlist's
    structure (the start input read by no gate, a loop gate fed by a tie) first, then what
    the exploration found (explore() fills Result.why with them when the check fails)."""
    out = []
    if not any(hold in g.ins for g in gates):
        out.append(f"the start input {hold} drives no gate")
    for g in gates:
        if g.inst not in res.loop:
            continue
        for pin, net in zip(g.pins, g.ins):
            if net in const:
                inst, cell = ties.get(net, ("?", "a tie"))
                out.append(f"loop gate {g.inst} ({g.cell}) has input {pin} on net {net}, tied "
                           f"{'high' if const[net] else 'low'} by {cell} {inst}")
    if not res.loop:
        out.append("no gate output comes back to its own inputs: no ring")
    if not res.terminals:
        out.append(f"with {hold} low no state rests: the ring never holds its reset state")
    elif len(res.terminals) > 1:
        out.append(f"with {hold} low {len(res.terminals)} states rest, not one: "
                   + "; ".join(_state(s) for s in res.terminals[:2]) + ("; ..." if len(res.terminals) > 2 else ""))
    if res.livelock:
        out.append(f"with {hold} low the ring runs on for ever (a cycle of states)")
    if res.deadlocks:
        out.append(f"with {hold} high the ring stops in {len(res.deadlocks)} state(s), e.g. {_state(res.deadlocks[0])}")
    if res.stalled:
        out.append(f"with {hold} high loop gates {', '.join(res.stalled)} do not toggle on every cycle")
    if res.idle:
        out.append(f"with {hold} high gates off the loop {', '.join(res.idle)} never rise and fall")
    if res.loop_hazards:
        out.append(f"with {hold} high excitations withdrawn on the loop: {res.loop_hazards}")
    return out


def rest_state(path, hold="start", block=None, cells=None):
    """The one state the netlist rests in with `hold` low, when the start-up check passes;
    otherwise RingLogicError naming the block, the netlist and what is wrong."""
    tag = f"{block}: " if block else ""
    try:
        res = explore(path, hold, cells)
    except RingLogicError as e:
        raise RingLogicError(f"{tag}{e}") from None
    if not res.ok:
        raise RingLogicError(f"{tag}{path}: the start-up check fails: "
                             + "; ".join(res.why or ["see block/ring_logic.py's description"]))
    return res.terminals[0]


def describe(res, path):
    lines = [f"{path}: {len(res.nets)} gate outputs, {res.hold_states} states with start low"]
    if len(res.terminals) == 1:
        t = res.terminals[0]
        lines.append("  start low: one terminal state, " + " ".join(f"{k}={v}" for k, v in t.items()))
    else:
        lines.append(f"  start low: {len(res.terminals)} terminal states (want 1)")
    lines.append(f"  start low: {'a cycle (livelock)' if res.livelock else 'no cycle: every run ends'}")
    if len(res.terminals) == 1:
        lines.append(f"  loop gates: {' '.join(res.loop) or 'none (no ring)'}")
        lines.append(f"  start high: {res.run_states} states reached, {len(res.deadlocks)} deadlocks, "
                     f"loop gates not toggling on every cycle: {res.stalled or 'none'}, "
                     f"gates off the loop that never rise and fall: {res.idle or 'none'}")
        lines.append(f"  start high: withdrawn excitations on the loop: {res.loop_hazards or 'none'}; "
                     f"off the loop (outputs lagging the ring): "
                     f"{ {g: n for g, n in res.hazards.items() if g not in res.loop} or 'none'}")
        lines.append(f"  start high: one cycle fires {len(res.period)} gates: {' '.join(res.period)}")
    lines += [f"  wrong: {w}" for w in res.why]
    lines.append(f"  {'PASS' if res.ok else 'FAIL'}")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", nargs="?", default=str(ROOT / "block/ring.v"))
    ap.add_argument("--hold", default="start")
    a = ap.parse_args(argv)
    try:
        res = explore(a.netlist, a.hold)
    except RingLogicError as e:
        sys.exit(f"block/ring_logic.py: {e}")
    print(describe(res, a.netlist))
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())
