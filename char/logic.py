"""The logic of a cell from its topology entry (cells.library Cell), for every stage of
char/: the state graph, the characterisation's input walks, leakage states, timing
senses, the Liberty statetable rows and `function` text.

One model serves combinational and sequential cells: a state is (input levels, q),
q the output's level.  A combinational cell's q is its function of the inputs; a
sequential cell's q is the statetable's node (the output = the node).  Tie cells and
cells with no logic have no state graph (their Logic has no inputs).

A bad entry (unknown name in an expression, an output that is not the node, a
next_state that inverts the node, no input vector that sets the state) raises
CharError naming cells/topologies.yaml, the cell and what is wrong.
"""
import itertools
import re
from collections import deque
from typing import NamedTuple

from char.common import CharError

TOPO_NAME = "cells/topologies.yaml"
_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|()]))")


def _compile(expr, names, where):
    """Python code of a Boolean expression of `names` (& | ! parentheses, 0 and 1)."""
    if not isinstance(expr, str) or not expr.strip():
        raise CharError(f"{where}: empty expression")
    out, pos = [], 0
    while pos < len(expr):
        m = _TOKEN.match(expr, pos)
        if not m or m.end() == pos:
            if not expr[pos:].strip():
                break
            raise CharError(f"{where}: cannot read {expr[pos:]!r} in {expr!r} (use & | ! and parentheses)")
        pos = m.end()
        name, const, op = m.groups()
        if name:
            if name not in names:
                raise CharError(f"{where}: {expr!r} names {name!r}, not one of {sorted(names)}")
            out.append(f"v[{name!r}]")
        elif const:
            out.append(const)
        else:
            out.append({"!": " not ", "&": " and ", "|": " or "}.get(op, op))
    code = " ".join(out).strip()
    try:
        compiled = compile(code, where, "eval")
        eval(compiled, {"__builtins__": {}}, {"v": {n: 0 for n in names}})
    except Exception:
        raise CharError(f"{where}: {expr!r} is not a Boolean expression") from None
    return compiled


class Edge(NamedTuple):
    """One input toggle of a walk."""
    pin: str          # the toggled input
    level: int        # its new level
    before: tuple     # ((input, level), ...) before the edge
    y_before: int
    y_after: int
    seq: bool = True  # the output's level is part of a `when` (sequential cells)
    out: str = "Y"

    @property
    def arc(self):
        return self.y_after != self.y_before

    @property
    def edge(self):
        return "rise" if self.level else "fall"

    @property
    def out_edge(self):
        return "rise" if self.y_after else "fall"

    def when(self):
        """Liberty `when` of a toggle that leaves the output unchanged: the other inputs
        and, for a sequential cell, the output (it names the pin, not the node IQ:
        OpenSTA warns on IQ in a `when`)."""
        pairs = [(p, v) for p, v in self.before if p != self.pin]
        if self.seq:
            pairs.append((self.out, self.y_before))
        return when_text(pairs)


def when_text(pairs):
    """`when` text of [(pin, level), ...]: "!A & B & Y"."""
    return " & ".join(("" if b else "!") + p for p, b in pairs)


def when_levels(text):
    """{pin: level} of a `when` made of "P" and "!P" terms joined by "&"."""
    out = {}
    for term in text.split("&"):
        term = term.strip().strip("()").strip()
        out[term.lstrip("!").strip()] = 0 if term.startswith("!") else 1
    return out


class Logic:
    """The logic of one cell.  kind: comb | seq | tie | None."""

    def __init__(self, cell):
        self.cell = cell
        self.name = cell.name
        self.kind = cell.char_kind
        self.where = f"{TOPO_NAME}: {cell.name}"
        self.inputs = list(cell.inputs)
        self.outputs = list(cell.outputs)
        self.node = None
        self.tie_level = None
        if self.kind in ("comb", "seq") and len(self.outputs) != 1:
            raise CharError(f"{self.where}: one output pin is characterised, found {self.outputs}")
        if self.kind in ("comb", "seq") and not self.inputs:
            raise CharError(f"{self.where}: a {self.kind} cell needs input pins")
        self.out = self.outputs[0] if self.outputs else None
        if self.kind == "comb":
            func = cell.function
            if set(func) != {self.out}:
                raise CharError(f"{self.where}: function must give the output {self.out} (got {sorted(func)})")
            self.expr = str(func[self.out]).strip()
            self._f = _compile(self.expr, set(self.inputs), f"{self.where}: function {self.out}")
        elif self.kind == "seq":
            st = cell.statetable
            try:
                ins, cur, nxt = (p.split() for p in str(st["table"]).split(":"))
            except (KeyError, ValueError):
                raise CharError(f"{self.where}: statetable.table must read 'INPUTS : NODE : NODE'") from None
            if sorted(ins) != sorted(self.inputs):
                raise CharError(f"{self.where}: statetable inputs {ins} differ from the input pins {self.inputs}")
            if len(cur) != 1 or cur != nxt:
                raise CharError(f"{self.where}: statetable.table needs one node, the same on both sides")
            self.inputs = ins                # the statetable's order
            self.node = cur[0]
            out = st.get("output") or {}
            if out != {self.out: self.node}:
                raise CharError(f"{self.where}: statetable.output must be {{{self.out}: {self.node}}}, got {out}")
            self.expr = str(st.get("next_state", ""))
            self._f = _compile(self.expr, set(self.inputs) | {self.node}, f"{self.where}: next_state")
            for vec in itertools.product((0, 1), repeat=len(self.inputs)):
                if self.next(vec, 0) == 1 and self.next(vec, 1) == 0:
                    raise CharError(f"{self.where}: next_state {self.expr!r} inverts {self.node} at "
                                    f"{dict(zip(self.inputs, vec))}")
        elif self.kind == "tie":
            items = list(dict(cell.tie).items())
            pin, level = items[0] if len(items) == 1 else (None, None)
            if pin not in self.outputs or len(self.outputs) != 1 or level not in (0, 1):
                raise CharError(f"{self.where}: tie must be {{OUTPUT: 0 or 1}} for its one output, got {cell.tie}")
            self.tie_level = int(level)

    # ------------------------------------------------------------ evaluation
    def next(self, vec, q):
        """The output's level after input vector vec with the output at q."""
        env = dict(zip(self.inputs, vec))
        if self.kind == "seq":
            env[self.node] = q
        return int(bool(eval(self._f, {"__builtins__": {}}, {"v": env})))

    def determined(self, vec):
        """The level vec sets whatever the state (None when it holds)."""
        a, b = self.next(vec, 0), self.next(vec, 1)
        return a if a == b else None

    # ------------------------------------------------------------ state graph
    def start(self):
        """First state: the first input vector (counting up) that sets the output."""
        for vec in itertools.product((0, 1), repeat=len(self.inputs)):
            q = self.determined(vec)
            if q is not None:
                return (vec, q)
        raise CharError(f"{self.where}: no input vector sets {self.node or self.out}")

    def step(self, state, i):
        vec, q = state
        v2 = tuple(b ^ (k == i) for k, b in enumerate(vec))
        return (v2, self.next(v2, q))

    def succ(self, state):
        return [self.step(state, i) for i in range(len(self.inputs))]

    def states(self):
        """Reachable states, the start first, the rest sorted."""
        s0 = self.start()
        return [s0] + sorted(set(_reachable(s0, self.succ)) - {s0})

    def edge(self, state, i):
        vec, q = state
        vec2, q2 = self.step(state, i)
        return Edge(self.inputs[i], vec2[i], tuple(zip(self.inputs, vec)), q, q2, self.kind == "seq", self.out)

    def held(self, state):
        """True when the state's output is held by the cell (a statetable N row)."""
        return self.kind == "seq" and self.determined(state[0]) is None

    # ------------------------------------------------------------ walks
    def arc_walk(self):
        """Closed walk from the start taking every arc (a toggle that changes the output)
        once: each time the nearest arc not yet taken, reached by a shortest path."""
        states, n = self.states(), len(self.inputs)

        def toggles(path, s):
            out = []
            for t in path:
                out.append((s, next(i for i in range(n) if self.step(s, i) == t)))
                s = t
            return out

        todo = [(s, i) for s in states for i in range(n) if self.step(s, i)[1] != s[1]]
        cur, walk = states[0], []
        while todo:
            s, i = min(todo, key=lambda a: (len(_path(self.succ, cur, a[0])), todo.index(a)))
            walk += toggles(_path(self.succ, cur, s), cur) + [(s, i)]
            cur = self.step(s, i)
            todo = [a for a in todo if a not in walk]
        walk += toggles(_path(self.succ, cur, states[0]), cur)
        return [self.edge(s, i) for s, i in walk]

    def hold_walk(self):
        """Walk from the start that toggles every input from every reachable state after
        every edge into that state (a postman tour of the state graph's line graph: an
        internal node left floating in a state keeps what the edge into it left).  The
        first toggle is taken once more at the end.  Empty when no toggle leaves the
        output unchanged (nothing to measure)."""
        n = len(self.inputs)
        if all(self.step(s, i)[1] != s[1] for s in self.states() for i in range(n)):
            return []
        tour = postman((self.states()[0], 0), lambda e: [(self.step(*e), j) for j in range(n)], self.where)
        return [self.edge(s, i) for s, i in tour]

    def leak_states(self):
        """(input levels..., q) of every reachable state, sorted."""
        return sorted((*vec, q) for vec, q in self.states())

    def leak_when(self, key):
        """Leakage `when` of state key: the inputs, and the output for a sequential cell."""
        pins = self.inputs + ([self.out] if self.kind == "seq" else [])
        return when_text(zip(pins, key if self.kind == "seq" else key[:-1]))

    # ------------------------------------------------------------ Liberty views
    def senses(self):
        """{input: timing_sense} from the state graph: an input whose rise only ever raises
        the output (and fall lowers it) is positive_unate, the opposite negative_unate,
        both non_unate; an input that never changes the output has no arc."""
        seen = {}
        for s in self.states():
            for i, p in enumerate(self.inputs):
                e = self.edge(s, i)
                if e.arc:
                    seen.setdefault(p, set()).add("positive" if e.level == e.y_after else "negative")
        return {p: ("non_unate" if len(v) > 1 else f"{v.pop()}_unate") for p, v in seen.items()}

    def statetable_rows(self):
        """Rows [in.., '-', next] of a sequential cell: L/H when the vector sets the node,
        N when it holds it."""
        rows = []
        for vec in itertools.product((0, 1), repeat=len(self.inputs)):
            d = self.determined(vec)
            rows.append(["H" if b else "L" for b in vec] + ["-", "N" if d is None else "LH"[d]])
        return rows


# ---------------------------------------------------------------- graph helpers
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


def postman(start, succ, where="walk"):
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
        raise CharError(f"{where}: {len(froms)} unbalanced walk nodes, too many for the exhaustive pairing")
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
        raise CharError(f"{where}: the input walk misses edges of the state graph")
    return walk


def logic_cells(cells=None):
    """{name: Logic} of every cell of the cell list with characterised logic, in list order."""
    if cells is None:
        from char.common import library
        cells = library()
    return {n: Logic(c) for n, c in cells.items() if c.char_kind}
