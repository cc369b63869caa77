"""Input walks over the C2's states, shared by the Verilog model test and the
netlist-vs-model check: from every reachable state (A, B, IQ) each input is
toggled once (a walk through the state graph covering every edge)."""
from collections import deque

from char import liberty


def statetable_of(lib):
    """(inputs, rows) of the single statetable in the C2 cell of a parsed library."""
    from char.common import C2, CharError
    cells = lib.find("cell", C2)
    if not cells or not cells[0].find("statetable"):
        raise CharError(f"Liberty: cell {C2} has no statetable")
    st = cells[0].find("statetable")[0]
    return st.args[0].split(), liberty.parse_statetable(st.attrs["table"])


def next_state(inputs, rows, vec, q):
    return liberty.statetable_next(rows, inputs, dict(zip(inputs, vec)), q)


def covering_walk(inputs, rows, start=None):
    """List of input vectors: start (all 0, IQ forced by it) then single-input
    toggles until every (state, toggled input) edge has been taken once."""
    n = len(inputs)
    vec0 = tuple([0] * n) if start is None else tuple(start)
    q0 = next_state(inputs, rows, vec0, 0)
    if next_state(inputs, rows, vec0, 1) != q0:
        raise ValueError(f"start vector {vec0} does not set the state")

    def step(state, i):
        vec, q = state
        v2 = tuple(b ^ (k == i) for k, b in enumerate(vec))
        return (v2, next_state(inputs, rows, v2, q))

    # reachable states and their edges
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


def expected_outputs(inputs, rows, walk):
    """IQ after each vector of the walk (the first vector sets it)."""
    q = next_state(inputs, rows, walk[0], 0)
    out = [q]
    for vec in walk[1:]:
        q = next_state(inputs, rows, vec, q)
        out.append(q)
    return out
