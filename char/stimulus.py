"""Input walks over a cell's states, from its Liberty view (the `function` of a
combinational cell, the statetable of a sequential one), shared by the Verilog model
test and the netlist-vs-model check: from every reachable state each input is toggled
once (a walk through the state graph covering every edge)."""
from collections import deque

from char import liberty, logic
from char.common import CharError


class LibLogic:
    """Inputs, output and next-state function of one cell as its Liberty file says."""

    def __init__(self, lib, cell):
        cells = lib.find("cell", cell)
        if not cells:
            raise CharError(f"Liberty: no cell {cell}")
        c = cells[0]
        self.cell = cell
        pins = {p.args[0]: p for p in c.find("pin")}
        self.inputs = [n for n, p in pins.items() if p.attrs.get("direction") == "input"]
        outs = [n for n, p in pins.items() if p.attrs.get("direction") == "output"]
        if len(outs) != 1:
            raise CharError(f"Liberty: cell {cell} has outputs {outs}, one is modelled")
        self.out = outs[0]
        st = c.find("statetable")
        self.rows = None
        self.function = None
        if st:
            self.kind = "seq"
            self.inputs = st[0].args[0].split()
            self.node = st[0].args[1] if len(st[0].args) > 1 else None
            self.rows = liberty.parse_statetable(st[0].attrs["table"])
        else:
            self.function = pins[self.out].attrs.get("function")
            if self.function is None:
                raise CharError(f"Liberty: cell {cell} pin {self.out} has no function or statetable")
            self.kind = "tie" if not self.inputs else "comb"
            self._f = logic._compile(self.function, set(self.inputs), f"Liberty {cell} function")

    def next(self, vec, q):
        if self.rows is not None:
            return liberty.statetable_next(self.rows, self.inputs, dict(zip(self.inputs, vec)), q)
        return int(bool(eval(self._f, {"__builtins__": {}}, {"v": dict(zip(self.inputs, vec))})))

    def held(self, vec):
        """True when vec leaves the output where it was (a statetable N row)."""
        return self.kind == "seq" and self.next(vec, 0) != self.next(vec, 1)


def covering_walk(lgc, start=None):
    """List of input vectors: start (all 0, the output set by it) then single-input
    toggles until every (state, toggled input) edge has been taken once; and the
    reachable states."""
    n = len(lgc.inputs)
    vec0 = tuple([0] * n) if start is None else tuple(start)
    q0 = lgc.next(vec0, 0)
    if lgc.next(vec0, 1) != q0:
        raise ValueError(f"start vector {vec0} does not set the state")

    def step(state, i):
        vec, q = state
        v2 = tuple(b ^ (k == i) for k, b in enumerate(vec))
        return (v2, lgc.next(v2, q))

    start_state = (vec0, q0)
    seen = {start_state}
    todo = deque([start_state])
    while todo:
        s = todo.popleft()
        for i in range(n):
            t = step(s, i)
            if t not in seen:
                seen.add(t)
                todo.append(t)
    uncovered = {(s, i) for s in seen for i in range(n)}
    walk = [vec0]
    cur = start_state
    while uncovered:
        mine = sorted(i for (s, i) in uncovered if s == cur)
        if mine:
            uncovered.discard((cur, mine[0]))
            cur = step(cur, mine[0])
            walk.append(cur[0])
            continue
        # shortest path (BFS, inputs in order) to a state with an uncovered edge
        prev = {cur: None}
        q = deque([cur])
        target = None
        while q and target is None:
            s = q.popleft()
            for i in range(n):
                t = step(s, i)
                if t not in prev:
                    prev[t] = (s, i)
                    if any(u == t for (u, _) in uncovered):
                        target = t
                        break
                    q.append(t)
        path = []
        t = target
        while prev[t] is not None:
            s, i = prev[t]
            path.append((s, i))
            t = s
        for s, i in reversed(path):
            uncovered.discard((s, i))
            cur = step(s, i)
            walk.append(cur[0])
    return walk, sorted(seen)


def expected_outputs(lgc, walk):
    """The output after each vector of the walk (the first vector sets it)."""
    q = lgc.next(walk[0], 0)
    out = [q]
    for vec in walk[1:]:
        q = lgc.next(vec, q)
        out.append(q)
    return out
