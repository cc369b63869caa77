"""The generator's searches give what the plain recomputation gives.  The column-order
search (generators/logic.py order_columns) carries widths, counts and candidates down its
path, and its second run (the placement goal of spec.yaml) the diffusion areas too; here a
plain search that recomputes them over the whole prefix at every node (the same algorithm,
written out below) must visit the same number of nodes and return the same orders, widths
and wire spans, on every logic cell at a small node budget and on some to their end.  The router's checks (Shapes.fits, Router.access, Router.joins_pin) measure
spaces on box tuples and keep answers; here klayout's region operations must give the
same answer on every call while cells are routed, and on random boxes laid on a coarse
grid (touching, overlapping and a space apart; fixed seed).  Planted copies of the
generator (a deliberate bug each, in a tmp folder) must be caught by the same comparisons."""
import itertools
import random
from pathlib import Path

import klayout.db as db
import pytest

from cells import library
from generators import build_cells
from generators import logic as L
from tests import planted as planting

ROOT = Path(__file__).resolve().parents[1]
CELLS = library.load()
LOGIC = [n for n, c in CELLS.items() if c.kind == "logic"]


# ------------------------------------------------------------------ the plain column-order search
def plain_order_columns(G, cell, nets, hint=None, nodes=L.SEARCH_NODES, keep=L.KEEP_ORDERS, goal=None):
    """order_columns with every width, count and bound recomputed over the whole prefix at
    each node (module G: the generator, or a planted copy of it); with a goal, every
    diffusion area too (order_metrics, boundary_cost)."""
    fingers = G.fingers_of(cell)
    n_f = [f for f in fingers if f.type == "nfet"]
    p_f = [f for f in fingers if f.type == "pfet"]
    keys = sorted({(f.g, f.l) for f in fingers})
    best, visited = [], [0]
    hint_rank = {d: i for i, d in enumerate(hint or [])}
    side = G.nm(G.T.DIFF_SIDE)

    def lower_bound(cols, rem_n, rem_p):
        counts = G.node_counts(cols)
        known = sum(G.boundary_need(cols, i, nets, counts)[0] for i in range(-1, len(cols) - 1))
        later = sum(max(sum(1 for f in rem_n if (f.g, f.l) == k), sum(1 for f in rem_p if (f.g, f.l) == k))
                    for k in keys)
        rem_l = sum(max([f.l for f in rem_n + rem_p if (f.g, f.l) == k] or [0]) *
                    max(sum(1 for f in rem_n if (f.g, f.l) == k), sum(1 for f in rem_p if (f.g, f.l) == k))
                    for k in keys)
        return 2 * side + known + sum(c.l for c in cols) + rem_l + later * G.POLY_S + G.DIFF_PAST_GATE

    def candidates(cols, rem_n, rem_p):
        last = cols[-1] if cols else None
        out = []
        for key in keys:
            ns = [f for f in rem_n if (f.g, f.l) == key]
            ps = [f for f in rem_p if (f.g, f.l) == key]
            if not ns and not ps:
                continue
            n_opts = list({f.dev: f for f in sorted(ns, key=lambda f: -f.k)}.values()) or [None]
            p_opts = list({f.dev: f for f in sorted(ps, key=lambda f: -f.k)}.values()) or [None]
            for nf_, pf_ in itertools.product(n_opts, p_opts):
                for nflip, pflip in itertools.product((False, True) if nf_ else (False,),
                                                      (False, True) if pf_ else (False,)):
                    nn = nf_.flipped() if nf_ and nflip else nf_
                    pp = pf_.flipped() if pf_ and pflip else pf_
                    col = G.Column(key[0], key[1], nn, pp)
                    if hint_rank:
                        devs = [f.dev for f in (nn, pp) if f]
                        nxt = min((hint_rank.get(f.dev, 1e9) for f in rem_n + rem_p), default=1e9)
                        if min(hint_rank.get(d, 1e9) for d in devs) != nxt:
                            continue
                    share = 0
                    if last is not None:
                        for row in ("n", "p"):
                            a, b = last.side(row, False), col.side(row, True)
                            share += (a is not None and a == b) - (a is not None and b is not None and a != b)
                    out.append((-share, len(out), col, nf_, pf_))
        out.sort(key=lambda t: (t[0], t[1]))
        return out

    reached, front = {}, {}
    storage = set(goal.storage) if goal else set()

    def rank_key(cols):
        w, d, t = G.order_metrics(cols, nets, storage)
        got = {"storage_drain": d, "diffusion": t, "width": w, "wire_span": G.wire_span(cols)}
        return tuple(got[r] for r in goal.rank)

    def known(cols):
        """(drain, diffusion) of the left end and the boundaries between columns"""
        counts = G.node_counts(cols)
        costs = [G.boundary_cost(cols, i, nets, counts, storage) for i in range(-1, len(cols) - 1)]
        return sum(c[1] for c in costs), sum(c[2] for c in costs)

    if goal:
        for cols in goal.seed:
            if G.layout_width(cols, nets) <= goal.cap:
                best.append((rank_key(cols), G.layout_width(cols, nets), G.wire_span(cols), list(cols)))
        best.sort(key=lambda t: t[0])

    def dfs(cols, rem_n, rem_p):
        visited[0] += 1
        if visited[0] > nodes:
            return
        if cols:
            w = G.layout_width(cols, nets)
            if goal is None:
                key = (tuple(sorted(id(f) for f in rem_n + rem_p)), cols[-1].side("n", False),
                       cols[-1].side("p", False))
                if key in reached and w > reached[key]:
                    return
                reached[key] = min(w, reached.get(key, w))
            else:
                key = (tuple(sorted(id(f) for f in rem_n + rem_p)), repr(cols[-1]))
                here = G.order_metrics(cols, nets, storage)
                seen = front.setdefault(key, set())
                if any(e != here and all(a <= b for a, b in zip(e, here)) for e in seen):
                    return
                seen.add(here)
        if not rem_n and not rem_p:
            if goal is None:
                best.append((G.layout_width(cols, nets), G.wire_span(cols), list(cols)))
                best.sort(key=lambda t: (t[0], t[1]))
            elif G.layout_width(cols, nets) <= goal.cap:
                best.append((rank_key(cols), G.layout_width(cols, nets), G.wire_span(cols), list(cols)))
                best.sort(key=lambda t: t[0])
            del best[keep * 4:]
            return
        if goal is None:
            if len(best) >= keep and cols and lower_bound(cols, rem_n, rem_p) > best[min(len(best), keep) - 1][0]:
                return
        elif cols:
            low = lower_bound(cols, rem_n, rem_p)
            if low > goal.cap:
                return
            if len(best) >= keep:
                d, t = known(cols)
                first = {"storage_drain": d, "diffusion": t, "width": low, "wire_span": 0}[goal.rank[0]]
                if first > best[keep - 1][0][0]:
                    return
        for _, _, col, nf_, pf_ in candidates(cols, rem_n, rem_p):
            cols.append(col)
            dfs(cols, [f for f in rem_n if f is not nf_], [f for f in rem_p if f is not pf_])
            cols.pop()
            if visited[0] > nodes:
                return

    dfs([], n_f, p_f)
    if goal:
        best = [b[1:] for b in best]
    seen, out = set(), []
    for w, s, cols in best:
        sig = tuple((c.g, c.n and (c.n.dev, c.n.a), c.p and (c.p.dev, c.p.a)) for c in cols)
        if sig not in seen:
            seen.add(sig)
            out.append((w, s, cols))
    return out[:keep], visited[0]


def as_data(result):
    orders, visited = result
    return visited, [(w, s, [repr(c) for c in cols]) for w, s, cols in orders]


def compare_search(G, name, nodes, goal=False):
    """(fast, plain) search results of cell `name` with module G, as plain data; goal: the
    second search, with the placement goal of spec.yaml built from the first's orders."""
    cell = CELLS[name]
    g = None
    if goal:
        orders, _ = G.order_columns(cell, G.Nets(cell), cell.order)
        g = G.placement_goal(cell, orders[0][0], orders)
    fast = as_data(G.order_columns(cell, G.Nets(cell), cell.order, nodes=nodes, goal=g))
    plain = as_data(plain_order_columns(G, cell, G.Nets(cell), cell.order, nodes=nodes, goal=g))
    return fast, plain


@pytest.mark.parametrize("name", LOGIC)
def test_search_same_as_recomputation_at_a_small_budget(name):
    """Every logic cell at 1500 nodes: the folded C-elements stop at the budget (1501
    visited), the small cells end their search before it."""
    fast, plain = compare_search(L, name, 1500)
    assert fast == plain, f"{name}: the search differs from the plain recomputation at 1500 nodes"


@pytest.mark.parametrize("name,nodes", [("yarcs_c2asym_f2n", L.SEARCH_NODES), ("yarcs_c2wf_f0", L.SEARCH_NODES),
                                        ("yarcs_c2sym_f2", 12000), ("yarcs_c2vb_f2p", 12000)])
def test_search_same_as_recomputation(name, nodes):
    """Two searches to their end (every bound and memo in play) and two folded cells
    further into their budget."""
    fast, plain = compare_search(L, name, nodes)
    assert fast == plain, f"{name}: the search differs from the plain recomputation at {nodes} nodes"
    assert fast[0] <= nodes + 1 and fast[1], f"{name}: {fast[0]} nodes, {len(fast[1])} orders"


@pytest.mark.parametrize("name", LOGIC)
def test_goal_search_same_as_recomputation_at_a_small_budget(name):
    """The second search (the placement goal: admissible width, storage drain, diffusion)
    on every logic cell at 1500 nodes."""
    fast, plain = compare_search(L, name, 1500, goal=True)
    assert fast == plain, f"{name}: the goal search differs from the plain recomputation at 1500 nodes"


@pytest.mark.parametrize("name,nodes", [("yarcs_c2wf_f2p", L.SEARCH_NODES), ("yarcs_c2asym_f2n", L.SEARCH_NODES),
                                        ("yarcs_c2vb_f2p", 6000)])
def test_goal_search_same_as_recomputation(name, nodes):
    """Two goal searches to their end and one folded cell further into its budget."""
    fast, plain = compare_search(L, name, nodes, goal=True)
    assert fast == plain, f"{name}: the goal search differs from the plain recomputation at {nodes} nodes"
    assert fast[0] <= nodes + 1 and fast[1], f"{name}: {fast[0]} nodes, {len(fast[1])} orders"


def test_goal_orders_are_admissible_and_ranked():
    """Every order the goal search returns fits its cap, and they come least storage drain
    first (then diffusion), by order_metrics recomputed here."""
    for name in ("yarcs_c2wf_f2p", "yarcs_c2asym_f2n", "yarcs_inv_x4"):
        cell = CELLS[name]
        nets = L.Nets(cell)
        orders, _ = L.order_columns(cell, nets, cell.order)
        g = L.placement_goal(cell, orders[0][0], orders)
        got, _ = L.order_columns(cell, nets, cell.order, goal=g)
        keys = [L.order_metrics(cols, nets, g.storage) for _, _, cols in got]
        assert all(k[0] <= g.cap for k in keys), name
        assert [(k[1], k[2]) for k in keys] == sorted((k[1], k[2]) for k in keys), name
        assert keys[0][1] <= min(L.order_metrics(c, nets, g.storage)[1] for _, _, c in orders
                                 if L.layout_width(c, nets) <= g.cap), name


def planted(tmp_path, old, new, why):
    """A copy of generators/logic.py with `old` replaced by `new`, imported as a module."""
    return planting.planted(tmp_path, old, new, why, "tests/test_generator_search.py")


def test_planted_stale_boundary_width_is_caught(tmp_path):
    """A copy that keeps a shared boundary's width when its series node gains a second
    place (no contact added there): the comparison finds the difference."""
    G = planted(tmp_path, "                        s_in = add(add(s_in, between(cols[j], cols[j + 1], new)),\n"
                          "                                   between(cols[j], cols[j + 1], counts), -1)\n",
                "                        pass\n", "a shared boundary keeps its width")
    fast, plain = compare_search(G, "yarcs_c2sym_f2", 1500)
    assert fast != plain, "the planted stale width went unseen"


# ------------------------------------------------------------------ the router's checks
def ref_fits(shapes, net, cand):
    """Shapes.fits with klayout's regions only."""
    for layer, sp, wmin, edge in (("li1", L.LI_S, L.LI_W, L.LI_S // 2), ("met1", L.M1_S, L.M1_W, L.M1_S // 2)):
        bs = cand.get(layer, [])
        if not bs:
            continue
        c = db.Region()
        for b in bs:
            if b.left < edge or b.right > shapes.width - edge:
                return False
            c.insert(b)
        if not (c.sized(sp) & shapes._region(layer, exclude=net)).is_empty():
            return False
        own = shapes._region(layer, nets={net}) + c
        if not own.space_check(sp).is_empty() or not own.width_check(wmin).is_empty():
            return False
    bs = cand.get("mcon", [])
    if bs:
        own = {(b.left, b.bottom, b.right, b.top) for b in shapes.by["mcon"].get(net, [])}
        allm = shapes._region("mcon")
        for i, b in enumerate(bs):
            if (b.left, b.bottom, b.right, b.top) in own:
                continue
            if b.left < L.MCON_S // 2 or b.right > shapes.width - L.MCON_S // 2:
                return False
            if not (db.Region(b).sized(L.MCON_S) & allm).is_empty():
                return False
            for c in bs[:i]:
                if c != b and not (db.Region(b).sized(L.MCON_S) & db.Region(c)).is_empty():
                    return False
    return True


def ref_access(router, shapes, x, y):
    if not (db.Region(router.mcon_at(x, y)).sized(L.MCON_S) & shapes._region("mcon")).is_empty():
        return False
    pad = router.via_pad(x, y)
    if pad.left < L.M1_S // 2 or pad.right > router.pl.width - L.M1_S // 2:
        return False
    return (db.Region(pad).sized(L.M1_S) & shapes._region("met1")).is_empty()


def ref_joins_pin(router, chosen, net, o):
    if net not in chosen:
        return True
    own = db.Region()
    for b in router.base.by["li1"].get(net, []) + o.get("li1", []):
        own.insert(b)
    return not own.interacting(db.Region(chosen[net][0])).is_empty()


class Differs(Exception):
    pass


def routed_with_checks(G, name, monkeypatch, stop=False):
    """Draw cell `name` with module G, every router check also asked of klayout: (calls per
    check, the calls where the two differ); stop: raise Differs at the first."""
    calls, differ = {}, []

    def checked(check, fast, ref):
        def f(*a):
            got, want = fast(*a), ref(*a)
            calls[check] = calls.get(check, 0) + 1
            if got != want:
                differ.append(f"{check}{a[1:]}: {got}, klayout {want}")
                if stop:
                    raise Differs(differ[-1])
            return got
        return f

    monkeypatch.setattr(G.Shapes, "fits", checked("fits", G.Shapes.fits, ref_fits))
    monkeypatch.setattr(G.Router, "access", checked("access", G.Router.access, ref_access))
    monkeypatch.setattr(G.Router, "joins_pin", checked("joins_pin", G.Router.joins_pin, ref_joins_pin))
    from generators.cells import draw_row_frame
    from generators.draw import new_layout
    G.generate(new_layout(), CELLS[name], build_cells.library_row(), draw_row_frame)
    return calls, differ


@pytest.mark.parametrize("name", ["yarcs_c2asym_f0", "yarcs_inv_x4", "yarcs_c2wf_f2p"])
def test_router_checks_same_as_klayout(name, monkeypatch):
    """Every check asked while the cell is routed (thousands of fits and pin joins, a few
    hundred via accesses) answers as klayout's regions do."""
    calls, differ = routed_with_checks(L, name, monkeypatch)
    assert not differ, f"{name}: {len(differ)} router checks differ from klayout's:\n" + "\n".join(differ[:10])
    assert calls.get("fits", 0) > 50 and calls.get("access", 0) > 5 and calls.get("joins_pin", 0) > 0, calls


def test_planted_touch_as_space_error_is_caught(tmp_path, monkeypatch):
    """A copy whose space check counts boxes exactly a space apart as too close: the
    comparison with klayout finds it on a routed cell."""
    G = planted(tmp_path, "                        if l < or_ and ol < r and b < ot and ob < t:\n"
                          "                            return True\n        return False\n\n    @staticmethod",
                "                        if l <= or_ and ol <= r and b <= ot and ob <= t:\n"
                "                            return True\n        return False\n\n    @staticmethod",
                "a touch counts as a space error")
    with pytest.raises(Differs):
        routed_with_checks(G, "yarcs_c2asym_f0", monkeypatch, stop=True)


def random_box(rng, step, flat=False):
    x0, y0 = rng.randrange(0, 12) * step, rng.randrange(0, 12) * step
    w = 0 if flat else rng.randrange(1, 5) * step
    return L.box(x0, y0, x0 + w, y0 + rng.randrange(1, 5) * step)


def test_near_same_as_klayout_sizing_on_random_boxes():
    """Shapes.near against Region(cand).sized(d) & Region(other nets) on boxes laid on a
    grid of d/2 (so boxes touch, overlap and lie exactly d apart often), with boxes
    added after a copy and taken back, and a box of no area (klayout decides there)."""
    rng = random.Random(20261218)
    seen = {True: 0, False: 0}
    touch = 0
    for trial in range(1500):
        layer, d = rng.choice([("li1", L.LI_S), ("met1", L.M1_S), ("mcon", L.MCON_S)])
        step = d // 2
        s = L.Shapes(100000, 100000)
        for net in ("A", "B", "C"):
            for _ in range(rng.randrange(0, 3)):
                s.add(net, layer, random_box(rng, step))
        s = s.copy()
        later = {net: [random_box(rng, step, flat=(trial % 97 == 0)) for _ in range(rng.randrange(0, 3))]
                 for net in ("A", "B")}
        for net, bs in later.items():
            s.push(net, {layer: bs})
        if trial % 3 == 0:
            s.pop("B", {layer: later["B"]})
        cand = [random_box(rng, step) for _ in range(rng.randrange(1, 4))]
        exclude = rng.choice(["A", "B", None])
        c = db.Region()
        for b in cand:
            c.insert(b)
        want = not (c.sized(d) & s._region(layer, exclude=exclude)).is_empty()
        got = s.near(layer, [L._tup(b) for b in cand], d, exclude)
        # a grown candidate box exactly meeting another net's box (no area in common)
        grown = [db.Box(b.left - d, b.bottom - d, b.right + d, b.top + d) for b in cand]
        touch += not want and any(g.touches(o) for g in grown for n, bs in s.by[layer].items() if n != exclude
                                  for o in bs)
        assert got == want, (f"trial {trial}: near {got}, klayout {want}: {layer} d={d} cand {cand} "
                             f"exclude {exclude} boxes {s.by[layer]}")
        seen[want] += 1
    assert min(seen.values()) > 200, f"the random cases are one-sided: {seen}"
    assert touch > 100, f"only {touch} cases with boxes exactly a space apart"


def test_planted_goal_without_right_end_drain_is_caught(tmp_path):
    """A copy of the goal search whose prefix figures leave out the right end's drain: the
    comparison with the plain recomputation finds it."""
    G = planted(tmp_path, "                here = (w, first[1] + s_in[1] + last[1], first[2] + s_in[2] + last[2])\n",
                "                here = (w, first[1] + s_in[1], first[2] + s_in[2] + last[2])\n",
                "the goal search forgets the right end's drain")
    fast, plain = compare_search(G, "yarcs_c2wf_f2p", L.SEARCH_NODES, goal=True)
    assert fast != plain, "the planted drain error went unseen"
