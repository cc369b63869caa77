"""The one generator of logic cells: a topology entry and its CDL in, a klayout.db cell out.

Three steps, each an algorithm over the cell's devices, with every number from the rule
table (rules/sky130_hv.py) and the row template (generators/template.py):

1. Columns (order_columns).  Each device is cut into N_F fingers of W_F = W/N_F.  A gate
   column holds an n finger and a p finger on the same gate net (one poly strip through the
   row) or a finger alone.  A depth-first search over column sequences and finger
   orientations looks for shared diffusion along a path common to the n and p rows (an Euler
   path where one exists; a diffusion break where none does), scoring each sequence by the
   cell width its column boundaries need (uncontacted shared diffusion, contacted diffusion,
   break) and then by wire span.  The search is bounded by a node count.  The narrowest
   order's width is the column bound; a second search (spec.yaml placement) then ranks the
   orders whose cell stays within one site of it by the source/drain area on the storage
   nets (placement.storage_nets, an entry's `storage`), then by all source/drain diffusion, each area as
   place() draws it.  Each storage net's least area over every single-strip arrangement
   of the fingers (drain_bound) is recorded beside the width bound.
2. Routing (Router).  Terminals are the diffusion contact strips and the gate contacts
   (poly licon on one of the two gate-contact levels of the gap).  Every net is joined by
   one of: a straight li1 bar (n and p diffusion of the net in one column), an li1 strap
   along a gate-contact level, or a met1 trunk on one of the template's met1 tracks reached
   from each terminal by an li1 branch and an mcon.  A depth-first track assignment over the
   nets checks each candidate against what is drawn (li1, met1, mcon spacing, width, notch,
   the cell sides) and backs up on a conflict.
3. Pins.  Each signal pin gets an li1 shape centred on an li1 pin track (x = offset + k *
   pitch), joined to its net and reachable from at least two met1 tracks where the router's
   li1-met1 via fits clear of the cell's met1 and mcon.  Pins that find no place send the
   search back to the next routing, then to the next column placement (the block slid inside
   the site slack, then one more site).

The result is the cell, its width and a record of the choices (column order, lower bound),
with the licons meant for each contact (contact_plan: the most that fit in each S/D column,
one per gate contact) and the places where the cell list puts each net (terminal_probes):
build_cells writes the first beside the GDS and checks the drawn cell against the second
(generators/connect.py) before the GDS becomes a product.
"""
import itertools
import math
from dataclasses import dataclass, field

import klayout.db as db

from rules.sky130_hv import v
from generators import template as T
from generators.connect import Probe

SEARCH_NODES = 200000       # column-order search: nodes visited at most
KEEP_ORDERS = 12            # column orders handed to the router, best first
ROUTE_NODES = 4000          # routing search: candidate placements tried per column order
ROUTE_SOLUTIONS = 60        # routings tried for pins per column order and shift


class GenError(ValueError):
    """The generator cannot draw a cell; the message names the cell and the rule."""


def nm(x):
    return int(round(x * 1000))


# ----------------------------------------------------------------------------- rules (nm)
L_MIN = nm(v("hvpoly.13"))
LICON = nm(v("licon.1"))
LICON_SP = nm(v("licon.2"))
LICON_GATE = nm(v("licon.11"))         # diffusion licon to HV gate
DIFF_ENC = nm(v("licon.5c"))           # diffusion around a diffusion licon
POLY_ENC = nm(v("licon.8a"))           # poly past a poly licon (one direction pair)
LI_ENC = nm(v("li.5"))                 # li1 past a licon on two opposite sides
LI_W = nm(v("li.1"))
LI_S = nm(v("li.3"))
LI_AREA = v("li.6") * 1e6
MCON = nm(v("ct.1"))
MCON_S = nm(v("ct.2"))
M1_W = nm(v("m1.1"))
M1_S = nm(v("m1.2"))
M1_ENC = nm(v("m1.4"))
M1_ENC_END = nm(v("m1.5"))
M1_AREA = v("m1.6") * 1e6
POLY_S = nm(v("poly.2"))
DIFF_S = nm(v("hvdifftap.15a"))
DIFF_PAST_GATE = nm(v("poly.7"))
POLY_DIFF_S = nm(v("poly.4"))
# a shared diffusion between fingers of unequal W steps down past the wider gate's poly.7
# extension, poly.4 clear of the narrower gate
STEP_W = DIFF_PAST_GATE + POLY_DIFF_S
NPC_ENC = nm(v("licon.15"))
HALF_LI = LI_W // 2
KEEP = "__keep_"            # pseudo-net of the met1 and mcon kept free for a pin's router access
HALF_MC = MCON // 2


def r5(x):
    """Round nm down to the 5 nm grid."""
    return int(math.floor(x / 5.0)) * 5


# ----------------------------------------------------------------------------- fingers, columns
@dataclass(frozen=True)
class Finger:
    dev: str
    type: str           # nfet | pfet
    g: str
    l: int              # nm
    wf: int             # nm
    a: str              # diffusion net on the left
    b: str              # diffusion net on the right
    k: int              # gate column index within the device
    s: int = 1          # stacked strips the column crosses (diffusion splitting), each wf wide

    def flipped(self):
        return Finger(self.dev, self.type, self.g, self.l, self.wf, self.b, self.a, self.k, self.s)


@dataclass
class Column:
    g: str
    l: int
    n: Finger = None
    p: Finger = None

    def side(self, row, left):
        f = self.n if row == "n" else self.p
        if f is None:
            return None
        return f.a if left else f.b


def fingers_of(cell):
    out = []
    for d in cell.devices:
        wf = nm(d.w) // d.nf if nm(d.w) % d.nf == 0 else None
        if wf is None or wf % 5:
            raise GenError(f"cells/topologies.yaml: {cell.name}: device {d.name} W {d.w} / {d.nf} fingers "
                           f"is off the 5 nm grid (rule x.1b)")
        # a split device's N_F fingers lie in d.strips stacked strips: N_F / strips columns,
        # each one Finger crossing every strip
        for k in range(d.columns):
            # folded fingers alternate: s d s d ... so neighbours share diffusion
            a, b = (d.s, d.d) if k % 2 == 0 else (d.d, d.s)
            out.append(Finger(d.name, d.type, d.g, nm(d.l), wf, a, b, k, d.strips))
    return out


def can_share(fa, fb):
    """Two fingers' diffusion can merge across a boundary: as many strips, and of equal W
    where stacked (a stacked strip's place depends on the W of the strips nearer the gap)."""
    return fa.s == fb.s and (fa.s == 1 or fa.wf == fb.wf)


class Nets:
    """What each net needs: is it a rail, a pin, on a gate; where it lies on diffusion."""

    def __init__(self, cell):
        self.pins = set(cell.signal_pins)
        self.gates = {d.g for d in cell.devices}
        self.rails = {"VGND", "VPWR"}

    def threshold(self, net):
        """Places at which a diffusion node needs a contact: a rail, a pin or a gate net at
        any, a series node only when it lies at more than one."""
        return 0 if net in self.rails or net in self.pins or net in self.gates else 2

    def needs_contact(self, net, count):
        """A diffusion node needs a contact unless it is a series node seen at one place only."""
        return count >= self.threshold(net)


# drawn length (nm) of a diffusion region with one gate (an end, or one side of a break)
END_W = {True: LICON_GATE + LICON + DIFF_ENC, False: DIFF_PAST_GATE}


def shared_len(wa, wb, contacted):
    """Least drawn length (nm) of a diffusion region between two gates, fingers of W wa, wb:
    a contact between them (licon.11 either side of a licon.1) or poly.2 apart, and past the
    wider finger's poly.7 step with poly.4 to the narrower gate where the widths differ."""
    w = 2 * LICON_GATE + LICON if contacted else POLY_S
    return max(w, STEP_W) if wa != wb else w


def shared_area(length, wa, wb):
    """Area (nm2) of a region between two gates as place() draws it: the narrower finger's
    band over the whole length, the wider finger's band poly.7 past its own gate."""
    return length * min(wa, wb) + DIFF_PAST_GATE * abs(wa - wb)


def boundary_need(cols, i, nets, counts):
    """Width (nm) of the boundary right of column i (i = -1: left cell end, len: right end),
    and per row what lies there: ('shared', net, contacted) | ('break', a, b) | ('end', net)
    | ('start', net) | None."""
    left = cols[i] if i >= 0 else None
    right = cols[i + 1] if i + 1 < len(cols) else None
    per_row, width = {}, 0
    for row in ("n", "p"):
        a = left.side(row, False) if left else None
        b = right.side(row, True) if right else None
        if a is None and b is None:
            per_row[row] = None
            continue
        fa = (left.n if row == "n" else left.p) if left else None
        fb = (right.n if row == "n" else right.p) if right else None
        if a is not None and b is not None and a == b and can_share(fa, fb):
            c = nets.needs_contact(a, counts.get(a, 0))
            per_row[row] = ("shared", a, c)
            width = max(width, shared_len(fa.wf, fb.wf, c))
        elif a is not None and b is not None:
            per_row[row] = ("break", a, b)
            width = max(width, END_W[nets.needs_contact(a, 2)] + DIFF_S + END_W[nets.needs_contact(b, 2)])
        elif a is not None:
            per_row[row] = ("end", a)
            width = max(width, END_W[nets.needs_contact(a, 2)])
        else:
            per_row[row] = ("start", b)
            width = max(width, END_W[nets.needs_contact(b, 2)])
    if left is not None and right is not None:
        width = max(width, POLY_S)
    return width, per_row


def boundary_areas(cols, i, nets, width, per_row):
    """{(row, net): nm2} of the source/drain diffusion at boundary i, as place() draws it
    (width, per_row: boundary_need's): a shared region spans the boundary, an end or either
    side of a break is END_W long."""
    left = cols[i] if i >= 0 else None
    right = cols[i + 1] if i + 1 < len(cols) else None
    out = {}
    for row, what in per_row.items():
        if what is None:
            continue
        fl = (left.n if row == "n" else left.p) if left else None
        fr = (right.n if row == "n" else right.p) if right else None
        if what[0] == "shared":
            parts = [(what[1], shared_area(width, fl.wf, fr.wf) * fl.s)]
        else:
            parts = []
            if what[0] in ("break", "end"):
                parts.append((what[1], END_W[nets.needs_contact(what[1], 2)] * fl.wf * fl.s))
            if what[0] in ("break", "start"):
                net = what[2] if what[0] == "break" else what[1]
                parts.append((net, END_W[nets.needs_contact(net, 2)] * fr.wf * fr.s))
        for net, a in parts:
            out[(row, net)] = out.get((row, net), 0) + a
    return out


def boundary_cost(cols, i, nets, counts, storage=()):
    """(width nm, storage-net diffusion nm2, all source/drain diffusion nm2) of boundary i."""
    w, rows = boundary_need(cols, i, nets, counts)
    d = t = 0
    for (_, net), a in boundary_areas(cols, i, nets, w, rows).items():
        t += a
        d += a if net in storage else 0
    return w, d, t


def node_counts(cols):
    """net -> number of (boundary, row) places where the net's diffusion lies."""
    counts = {}
    for i in range(-1, len(cols)):
        left = cols[i] if i >= 0 else None
        right = cols[i + 1] if i + 1 < len(cols) else None
        for row in ("n", "p"):
            nets = {x for x in ((left.side(row, False) if left else None),
                                (right.side(row, True) if right else None)) if x is not None}
            for n in nets:
                counts[n] = counts.get(n, 0) + 1
    return counts


def layout_width(cols, nets, side=None):
    """Width (nm, before the site rounding) of an order; side: diffusion to each cell side
    (nm, the row's diff_side; default the library row's)."""
    counts = node_counts(cols)
    w = 2 * (nm(T.DIFF_SIDE) if side is None else side) + sum(c.l for c in cols)
    for i in range(-1, len(cols)):
        w += boundary_need(cols, i, nets, counts)[0]
    return w


def order_metrics(cols, nets, storage=(), side=None):
    """(width nm, storage-net diffusion nm2, all source/drain diffusion nm2) of an order."""
    counts = node_counts(cols)
    w, d, t = 2 * (nm(T.DIFF_SIDE) if side is None else side) + sum(c.l for c in cols), 0, 0
    for i in range(-1, len(cols)):
        bw, bd, bt = boundary_cost(cols, i, nets, counts, storage)
        w, d, t = w + bw, d + bd, t + bt
    return w, d, t


def drain_areas(cols, nets, storage):
    """{net: {"n": um2, "p": um2}} of each storage net's source/drain diffusion in an order."""
    counts = node_counts(cols)
    out = {net: {"n": 0, "p": 0} for net in storage}
    for i in range(-1, len(cols)):
        w, rows = boundary_need(cols, i, nets, counts)
        for (row, net), a in boundary_areas(cols, i, nets, w, rows).items():
            if net in out:
                out[net][row] += a
    return {net: {t: round(a / 1e6, 6) for t, a in v.items()} for net, v in out.items()}


def storage_nets(cell, names):
    """The nets a cell stores state on, by the placer's rule: the spec's names present in the
    cell (spec.yaml placement.storage_nets) and the entry's `storage`, in that order."""
    have = cell.nets()
    out = [n for n in names if n in have]
    return out + [n for n in cell.storage if n not in out]


def drain_bound(cell, nets, net, typ):
    """Least source/drain area (nm2) of `net` on `typ` (nfet | pfet) diffusion that any
    single-strip arrangement of the cell's fingers can give.  Each finger side on the net is
    a terminal; a diffusion region touches at most two gates, so it serves one terminal (an
    end, or one side of a break: END_W long) or two of different fingers (between their
    gates: shared_len long, shared_area).  The bound is the least sum over every way of
    pairing the terminals.  The region is contacted where the net needs a contact
    (Nets.needs_contact) at the fewest places its terminals can lie: half of them, rounded
    up, per diffusion type."""
    fingers = fingers_of(cell)
    terms = {t: [(k, f) for k, f in enumerate(fingers) if f.type == t for x in (f.a, f.b) if x == net]
             for t in ("nfet", "pfet")}
    c = nets.needs_contact(net, sum((len(v) + 1) // 2 for v in terms.values()))
    mine = terms[typ]
    memo = {}

    def least(mask):
        """Least area of the terminals in `mask` (bit k: mine[k])."""
        if not mask:
            return 0
        if mask in memo:
            return memo[mask]
        i = (mask & -mask).bit_length() - 1
        rest = mask & ~(1 << i)
        fi, a = mine[i]
        wi = a.wf
        best = END_W[c] * wi * a.s + least(rest)
        for j in range(i + 1, len(mine)):
            if rest >> j & 1 and mine[j][0] != fi and can_share(a, mine[j][1]):
                wj = mine[j][1].wf
                best = min(best, shared_area(shared_len(wi, wj, c), wi, wj) * a.s + least(rest & ~(1 << j)))
        memo[mask] = best
        return best

    return least((1 << len(mine)) - 1)


def drain_bounds(cell, nets, storage):
    """{net: {"n": um2, "p": um2}} of drain_bound for every storage net."""
    return {net: {t[0]: round(drain_bound(cell, nets, net, t) / 1e6, 6) for t in ("nfet", "pfet")}
            for net in storage}


def wire_span(cols):
    """Sum over nets of the column-index span of their terminals (the router's work)."""
    pos = {}
    for i, c in enumerate(cols):
        for net in (c.g, c.side("n", True), c.side("n", False), c.side("p", True), c.side("p", False)):
            if net and net not in ("VGND", "VPWR"):
                pos.setdefault(net, []).append(i)
    return sum(max(p) - min(p) for p in pos.values())


# the figures a Goal may rank orders by (spec.yaml placement.minimise)
RANKS = ("storage_drain", "diffusion", "width", "wire_span")


@dataclass(frozen=True)
class Goal:
    """What the second column-order search minimises: orders whose width (before the site
    rounding) is at most `cap` nm, ranked by the figures of `rank` (RANKS) in turn, the
    drain area counted on the `storage` nets; `seed`: orders (column lists) to start from."""
    cap: int
    storage: tuple
    rank: tuple
    seed: tuple = ()


def order_columns(cell, nets, hint=None, nodes=SEARCH_NODES, keep=KEEP_ORDERS, goal=None, side=None):
    """Best column sequences (list of Column lists), best first, by (width, wire span);
    with a Goal, the admissible ones by the goal's figures in turn.

    A node of the search is a prefix of columns.  What a node needs is carried down the path
    rather than recomputed over its whole prefix: the fingers left (a bit mask: the same set
    as the lists), the node counts (a column adds places, never removes one), the width of
    the boundaries between columns (one changes only when a series node it shares gains a
    second place and needs its contact) and the candidate columns, which depend only on the
    fingers left and the last column's right nets.  Every width is boundary_need's own and
    every bound lower_bound's, so the search visits, counts and keeps what a recomputation
    over the prefix at each node does.

    With a Goal each boundary also carries its diffusion areas (boundary_cost): a prefix is
    cut when no order through it fits the cap, or when its inner boundaries and left end
    alone (which only grow: a contact added widens a boundary) exceed the kept orders' first
    figure; of two prefixes with the same fingers left and the same last column, one at
    least as wide, as much storage drain and as much diffusion as the other, and not equal
    to it, goes no further."""
    fingers = fingers_of(cell)
    n_f = [f for f in fingers if f.type == "nfet"]
    p_f = [f for f in fingers if f.type == "pfet"]
    keys = sorted({(f.g, f.l) for f in fingers})
    best = []          # (width, span, cols); with a goal (rank key, width, span, cols)
    storage = frozenset(goal.storage) if goal else frozenset()
    visited = [0]
    hint_rank = {d: i for i, d in enumerate(hint or [])}
    bit = {id(f): 1 << i for i, f in enumerate(fingers)}

    side = nm(T.DIFF_SIDE) if side is None else side

    def rest(rem_n, rem_p):
        """lower_bound's part for the fingers still to place: no order that starts with the
        placed columns is narrower than its boundaries known so far (left of the last column:
        a contact can only be added later), a poly space for each later column and a
        diffusion end on the right."""
        later = 0
        for key in keys:
            later += max(sum(1 for f in rem_n if (f.g, f.l) == key), sum(1 for f in rem_p if (f.g, f.l) == key))
        rem_l = sum(max([f.l for f in rem_n + rem_p if (f.g, f.l) == key] or [0]) *
                    max(sum(1 for f in rem_n if (f.g, f.l) == key), sum(1 for f in rem_p if (f.g, f.l) == key))
                    for key in keys)
        return rem_l + later * POLY_S + DIFF_PAST_GATE

    def candidates(cols, rem_n, rem_p):
        last = cols[-1] if cols else None
        out = []
        for key in keys:
            ns = [f for f in rem_n if (f.g, f.l) == key]
            ps = [f for f in rem_p if (f.g, f.l) == key]
            if not ns and not ps:
                continue
            # fingers of one device are alike: take the lowest-numbered one left
            n_opts = list({f.dev: f for f in sorted(ns, key=lambda f: -f.k)}.values()) or [None]
            p_opts = list({f.dev: f for f in sorted(ps, key=lambda f: -f.k)}.values()) or [None]
            for nf_, pf_ in itertools.product(n_opts, p_opts):
                for nflip, pflip in itertools.product((False, True) if nf_ else (False,),
                                                      (False, True) if pf_ else (False,)):
                    nn = nf_.flipped() if nf_ and nflip else nf_
                    pp = pf_.flipped() if pf_ and pflip else pf_
                    col = Column(key[0], key[1], nn, pp)
                    if hint_rank:
                        devs = [f.dev for f in (nn, pp) if f]
                        nxt = min((hint_rank.get(f.dev, 1e9) for f in rem_n + rem_p), default=1e9)
                        if min(hint_rank.get(d, 1e9) for d in devs) != nxt:
                            continue
                    # shared diffusion with the last column first (Euler path), then the rest
                    share = 0
                    if last is not None:
                        for row in ("n", "p"):
                            a, b = last.side(row, False), col.side(row, True)
                            share += (a is not None and a == b) - (a is not None and b is not None and a != b)
                    out.append((-share, len(out), col, nf_, pf_))
        out.sort(key=lambda t: (t[0], t[1]))
        return out

    # Memos.  Keys by id() are safe: every Column lives in `alike` until the search ends.
    cands = {}          # (fingers left, last column's right nets) -> [(column, its finger bits)]
    alike = {}          # (gate, L, n finger, p finger) -> the one Column object of that value
    sides = {}          # id(column) -> (n left, n right, p left, p right) nets
    ends = {}           # id(column) -> (width left of it as the first column, right of it as the last)
    rests = {}          # fingers left -> rest()
    pairs = {}          # (id(left), id(right)) -> (n net shared, p net shared, {contact flags: width})
    th = {x: nets.threshold(x) for f in fingers for x in (f.a, f.b)}    # needs_contact(x, k): k >= th[x]

    def children(cols, mask, key):
        got = cands.get(key)
        if got is None:
            rem_n = [f for f in n_f if mask & bit[id(f)]]
            rem_p = [f for f in p_f if mask & bit[id(f)]]
            got = []
            for _, _, col, nf_, pf_ in candidates(cols, rem_n, rem_p):
                col = alike.setdefault((col.g, col.l, col.n, col.p), col)
                if id(col) not in sides:
                    sides[id(col)] = (col.side("n", True), col.side("n", False),
                                      col.side("p", True), col.side("p", False))
                    ends[id(col)] = (boundary_cost([col], -1, nets, {}, storage),
                                     boundary_cost([col], 0, nets, {}, storage))
                got.append((col, (bit[id(nf_)] if nf_ else 0) | (bit[id(pf_)] if pf_ else 0)))
            cands[key] = got
        return got

    def between(left, right, counts):
        """boundary_cost of the boundary between two columns, under `counts`: it reads the
        counts only to ask needs_contact of the net each row shares there."""
        pair = pairs.get((id(left), id(right)))
        if pair is None:
            ls, rs = sides[id(left)], sides[id(right)]
            pair = pairs[(id(left), id(right))] = (ls[1] if ls[1] is not None and ls[1] == rs[0] else None,
                                                   ls[3] if ls[3] is not None and ls[3] == rs[2] else None, {})
        sn, sp, widths = pair
        key = (sn is not None and counts.get(sn, 0) >= th[sn], sp is not None and counts.get(sp, 0) >= th[sp])
        w = widths.get(key)
        if w is None:
            w = widths[key] = boundary_cost([left, right], 0, nets, counts, storage)
        return w

    reached = {}        # (fingers left, last column's right nets) -> narrowest width seen
    front = {}          # goal: (fingers left, last column) -> {(width, drain, diffusion)} seen

    def add(x, y, sign=1):
        return (x[0] + sign * y[0], x[1] + sign * y[1], x[2] + sign * y[2])

    def rank_key(w, d, t, s):
        got = {"storage_drain": d, "diffusion": t, "width": w, "wire_span": s}
        return tuple(got[r] for r in goal.rank)

    def dfs(cols, mask, counts, s_in, sum_l, first):
        """cols: the prefix, its last column new; counts, s_in (the boundaries between
        columns), sum_l, first (the left end): the same for the prefix without its last
        column.  s_in and first are boundary_cost triples (width, drain, diffusion)."""
        visited[0] += 1
        if visited[0] > nodes:
            return
        if cols:
            c = cols[-1]
            cs = sides[id(c)]
            # node_counts of the prefix: the new column's left nets join the old right end
            # (unless already there), its right nets make the new right end
            new = dict(counts)
            if len(cols) == 1:
                places = cs
                first = ends[id(c)][0]
            else:
                ls = sides[id(cols[-2])]
                places = (cs[0] if cs[0] != ls[1] else None, cs[2] if cs[2] != ls[3] else None, cs[1], cs[3])
            flips = ()
            for x in places:
                if x is not None:
                    k = new[x] = new.get(x, 0) + 1
                    if k == th[x]:          # one place at a time: it needs its contact from now on
                        flips += (x,)
            # the boundaries that share a net which needs its contact from now on widen
            if flips:
                for j in range(len(cols) - 2):
                    sn, sp, _ = pairs[(id(cols[j]), id(cols[j + 1]))]
                    if sn in flips or sp in flips:
                        s_in = add(add(s_in, between(cols[j], cols[j + 1], new)),
                                   between(cols[j], cols[j + 1], counts), -1)
            counts = new
            sum_l += c.l
            if len(cols) > 1:
                s_in = add(s_in, between(cols[-2], c, counts))
            last = ends[id(c)][1]
            w = 2 * side + sum_l + first[0] + s_in[0] + last[0]
            key = (mask, cs[1], cs[3])
            if goal is None:
                if key in reached and w > reached[key]:
                    return
                reached[key] = min(w, reached.get(key, w))
            else:
                here = (w, first[1] + s_in[1] + last[1], first[2] + s_in[2] + last[2])
                seen_ = front.setdefault((mask, id(c)), set())
                if any(e != here and e[0] <= here[0] and e[1] <= here[1] and e[2] <= here[2] for e in seen_):
                    return
                seen_.add(here)
        else:
            key = None
        if not mask:
            w = w if cols else layout_width(cols, nets, side)
            s = wire_span(cols)
            if goal is None:
                best.append((w, s, list(cols)))
                best.sort(key=lambda t: (t[0], t[1]))
            elif w <= goal.cap:
                best.append((rank_key(*here, s), w, s, list(cols)))
                best.sort(key=lambda t: t[0])
            del best[keep * 4:]
            return
        if cols and (goal is not None or len(best) >= keep):
            r = rests.get(mask)
            if r is None:
                r = rests[mask] = rest([f for f in n_f if mask & bit[id(f)]], [f for f in p_f if mask & bit[id(f)]])
            low = 2 * side + first[0] + s_in[0] + sum_l + r
            if goal is None:
                if low > best[min(len(best), keep) - 1][0]:
                    return
            elif low > goal.cap:
                return
            elif len(best) >= keep:
                lows = {"storage_drain": first[1] + s_in[1], "diffusion": first[2] + s_in[2], "width": low,
                        "wire_span": 0}
                if lows[goal.rank[0]] > best[keep - 1][0][0]:
                    return
        for col, bits in children(cols, mask, key):
            cols.append(col)
            dfs(cols, mask & ~bits, counts, s_in, sum_l, first)
            cols.pop()
            if visited[0] > nodes:
                return

    if goal is not None:
        for cols in goal.seed:
            w, d, t = order_metrics(cols, nets, storage, side)
            if w <= goal.cap:
                s = wire_span(cols)
                best.append((rank_key(w, d, t, s), w, s, list(cols)))
        best.sort(key=lambda t: t[0])
    dfs([], sum(bit.values()), {}, (0, 0, 0), 0, (0, 0, 0))
    if not best:
        raise GenError(f"{cell.name}: no column order found" + (" within the width cap" if goal else ""))
    if goal is not None:
        best = [b[1:] for b in best]
    # distinct orders, best first
    seen, out = set(), []
    for w, s, cols in best:
        sig = order_sig(cols)
        if sig not in seen:
            seen.add(sig)
            out.append((w, s, cols))
    return out[:keep], visited[0]


# ----------------------------------------------------------------------------- placement
@dataclass
class Term:
    net: str
    kind: str            # diff | gate
    row: str = None      # n | p (diff)
    x: int = 0           # centre x (nm)
    box: tuple = None    # li1 of the contact strip (diff)
    col: int = -1        # gate column index


@dataclass
class Placed:
    width: int
    cols: list
    gates: list                      # (x0, x1) per column
    diffs: list                      # (row, x0, x1, y0, y1) diffusion rectangles
    contacts: list                   # (row, net, x, (y0, y1)) diffusion contacts and their band
    terms: list
    lower_bound: int = 0


def place(cell, cols, nets, row, shift=0, extra_sites=0):
    """x of every column for the order `cols`, the block slid right by `shift` nm."""
    counts = node_counts(cols)
    side = nm(row.diff_side)
    needs = [boundary_need(cols, i, nets, counts) for i in range(-1, len(cols))]
    lb = 2 * side + sum(c.l for c in cols) + sum(w for w, _ in needs)
    site = nm(T.SITE_W)
    width = (math.ceil(lb / site) + extra_sites) * site
    if shift > width - lb:
        return None

    def bands(row_, f, wf=None):
        return finger_band(row, row_, f.wf if wf is None else wf, f.s)

    x = side + shift
    gates, diffs, contacts, terms = [], [], [], []
    # boundary k (k = 0 .. len(cols)) lies left of column k
    bx = []
    for k, (w, rows) in enumerate(needs):
        bx.append((x, x + w))
        x += w
        if k < len(cols):
            gates.append((x, x + cols[k].l))
            x += cols[k].l
    for k, (w, rows) in enumerate(needs):
        x0, x1 = bx[k]
        for row_, what in rows.items():
            if what is None:
                continue
            left = cols[k - 1] if k > 0 else None
            right = cols[k] if k < len(cols) else None
            fl = (left.n if row_ == "n" else left.p) if left else None
            fr = (right.n if row_ == "n" else right.p) if right else None
            kind = what[0]
            if kind == "shared":
                _, net, contacted = what
                # the narrower finger's W across the boundary; the wider one's W for poly.7
                # past its own gate only (the step stays poly.4 clear of the narrower gate)
                wf = min(fl.wf, fr.wf)
                bs = bands(row_, fl, wf)
                diffs += [(row_, x0, x1, y0, y1) for y0, y1 in bs]
                if fl.wf > wf:
                    diffs += [(row_, x0, x0 + DIFF_PAST_GATE) + b for b in bands(row_, fl)]
                if fr.wf > wf:
                    diffs += [(row_, x1 - DIFF_PAST_GATE, x1) + b for b in bands(row_, fr)]
                if contacted:
                    cx = (x0 + x1) // 2
                    cx -= cx % 5
                    contacts.append((row_, net, cx, bs))
            else:
                pieces = []
                if kind in ("break", "end"):
                    net = what[1]
                    c = nets.needs_contact(net, 2)
                    pieces.append((net, fl, x0, x0 + END_W[c], c, "L"))
                if kind in ("break", "start"):
                    net = what[2] if kind == "break" else what[1]
                    c = nets.needs_contact(net, 2)
                    pieces.append((net, fr, x1 - END_W[c], x1, c, "R"))
                for net, f, a, b, c, sidech in pieces:
                    bs = bands(row_, f)
                    diffs += [(row_, a, b, y0, y1) for y0, y1 in bs]
                    if c:
                        cx = a + LICON_GATE + HALF_MC if sidech == "L" else b - LICON_GATE - HALF_MC
                        contacts.append((row_, net, cx, bs))
    # diffusion under each gate
    for k, c in enumerate(cols):
        for row_, f in (("n", c.n), ("p", c.p)):
            if f is not None:
                diffs += [(row_, gates[k][0], gates[k][1], y0, y1) for y0, y1 in bands(row_, f)]
    for row_, net, cx, bs in contacts:
        # one li1 strip over the licons of every strip of the contact
        ys = sorted(y for y0, y1 in bs for y in strip_licons(row, row_, y0, y1))
        box = (cx - HALF_LI, ys[0] - HALF_MC - LI_ENC, cx + HALF_LI, ys[-1] + HALF_MC + LI_ENC)
        terms.append(Term(net, "diff", row_, cx, box))
    for k, c in enumerate(cols):
        terms.append(Term(c.g, "gate", None, (gates[k][0] + gates[k][1]) // 2, None, k))
    return Placed(width, cols, gates, diffs, contacts, terms, lb)


# Magic rebuilds hvntm from the n diffusion (hvntm.3 round it) and closes the gaps narrower
# than hvntm.2 by growing and shrinking half of one grid step less (sky130A.tech, templayer
# hvntm_generate: grow 345, shrink 345), so two n diffusions exactly HVNTM_GAP apart leave a
# gap it neither closes nor passes (hvntm.2).  Two cells abut with their n diffusions
# d_left + d_right apart: every cell keeps d <= SIDE_NEAR or d >= SIDE_FAR at each side, so
# no two of them sum to HVNTM_GAP (the abutment array checks every pair)
HVNTM_GAP = nm(v("hvntm.2")) + 2 * nm(v("hvntm.3")) - nm(5 * 0.001)
SIDE_NEAR = r5((HVNTM_GAP - 1) // 2)
SIDE_FAR = HVNTM_GAP - nm(T.DIFF_SIDE) + 5


def ndiff_sides(pl):
    """(left, right) nm from the cell sides to its n diffusion (None where it has none)."""
    xs = [(x0, x1) for row_, x0, x1, _, _ in pl.diffs if row_ == "n"]
    if not xs:
        return None, None
    return min(x0 for x0, _ in xs), pl.width - max(x1 for _, x1 in xs)


def sides_abut(pl):
    """No side of the placement leaves its n diffusion in (SIDE_NEAR, SIDE_FAR)."""
    return all(d is None or d <= SIDE_NEAR or d >= SIDE_FAR for d in ndiff_sides(pl))


def licon_centres(lo, hi):
    out, y = [], lo
    while y + LICON <= hi:
        out.append(y + HALF_MC)
        y += LICON + LICON_SP
    return out


def diff_licons(y0, y1, top=False):
    """Centres (nm) of the licons of a diffusion contact column over the band [y0, y1]: the
    most that fit at the licon.2 pitch with licon.5c of diffusion round each, from the bottom
    (top: from the top)."""
    ys = licon_centres(y0 + DIFF_ENC, y1 - DIFF_ENC)
    return [y0 + y1 - y for y in reversed(ys)] if top else ys


def strip_licons(row, row_, y0, y1):
    """diff_licons of a contact on row_ of `row`: on a split row (template.split_row) the p
    licons sit at the top of each strip, away from the gap, so that the li1 pin bars of the
    inputs find two met1 tracks clear of every contact strip there."""
    return diff_licons(y0, y1, top=row.base is not None and row_ == "p")


def finger_band(row, row_, wf, strips=1):
    """[(y0, y1)] nm of a finger of width wf on row_, one band per strip, the strip at the
    gap first (n: down from the n diffusion top, p: up from the p diffusion bottom), the
    strips hvdifftap.15a apart, as place() draws it."""
    out = []
    for i in range(strips):
        off = i * (wf + DIFF_S)
        if row_ == "n":
            out.append((nm(row.ndiff_top) - off - wf, nm(row.ndiff_top) - off))
        else:
            out.append((nm(row.pdiff_bot) + off, nm(row.pdiff_bot) + off + wf))
    return out


def contact_plan(pl, router, levels):
    """What the generator means to contact, per place, with the licons it draws there:
    every diffusion contact column (S/D columns numbered by their x, left to right, n and p
    at one x sharing a number) and every gate contact (one licon: a gate-contact level is
    one licon tall and its li1 pad one li1 wide).  Written beside the GDS by build_cells."""
    xs = sorted({cx for _, _, cx, _ in pl.contacts})
    sd = []
    for row_, net, cx, bs in pl.contacts:
        for i, (y0, y1) in enumerate(bs):
            sd.append({"column": xs.index(cx), "row": row_, "net": net, "x_um": cx / 1000,
                       "diff_um": [y0 / 1000, y1 / 1000], "licons": len(diff_licons(y0, y1))}
                      | ({"strip": i} if len(bs) > 1 else {}))
    sd.sort(key=lambda r: (r["column"], r["row"], r.get("strip", 0)))
    gates = []
    for k, col in enumerate(pl.cols):
        lo, hi = router.lev[levels[k]]
        gates.append({"column": k, "net": col.g, "x_um": (pl.gates[k][0] + pl.gates[k][1]) // 2 / 1000,
                      "level": levels[k], "level_um": [lo / 1000, hi / 1000],
                      "poly_um": [pl.gates[k][0] / 1000, pl.gates[k][1] / 1000], "licons": 1})
    return {"sd": sd, "gate": gates}


def terminal_probes(cell, pl, row):
    """Where the cell list says each net must be (generators/connect.py): each finger's gate
    on the poly over its diffusion and its diffusion one nm either side of the gate."""
    out = []
    for k, col in enumerate(pl.cols):
        x0, x1 = pl.gates[k]
        for row_, f in (("n", col.n), ("p", col.p)):
            if f is None:
                continue
            for i, (y0, y1) in enumerate(finger_band(row, row_, f.wf, f.s)):
                yc = (y0 + y1) // 2
                name = f"{f.dev}.{f.k}" + (f" strip {i}" if f.s > 1 else "")
                out += [Probe(f.g, "poly", (x0 + x1) // 2, yc, f"gate of {name} (column {k})"),
                        Probe(f.a, "sd", x0 - 1, yc, f"diffusion of {name} left of column {k}"),
                        Probe(f.b, "sd", x1 + 1, yc, f"diffusion of {name} right of column {k}")]
    return out


# ----------------------------------------------------------------------------- routing
def box(x0, y0, x1, y1):
    return db.Box(int(x0), int(y0), int(x1), int(y1))


def _tup(b):
    return b.left, b.bottom, b.right, b.top


def _near(cand, d, boxes):
    """Does any box of `cand` grown by d on every side overlap one of `boxes` (area, not a
    touch)?  That is Region(cand).sized(d) & Region(boxes) not empty, for boxes of positive
    width and height: a union of boxes grown by d (klayout's sizing of a Manhattan polygon,
    square corners) is the union of the grown boxes, and two unions of boxes share area
    exactly when two of their boxes do."""
    for l, b, r, t in cand:
        l, b, r, t = l - d, b - d, r + d, t + d
        for ol, ob, or_, ot in boxes:
            if l < or_ and ol < r and b < ot and ob < t:
                return True
    return False


def _flat(t):
    """A box of no area: klayout's Region decides what it does (Shapes.fits asks klayout)."""
    return t[0] >= t[2] or t[1] >= t[3]


def _prepare(cb, d):
    """(boxes, boxes grown by d, bounding box of the grown ones, a box of no area among them)"""
    cb = tuple(cb)
    grown = tuple((l - d, b - d, r + d, t + d) for l, b, r, t in cb)
    bbox = (min(g[0] for g in grown), min(g[1] for g in grown), max(g[2] for g in grown), max(g[3] for g in grown))
    return cb, grown, bbox, any(_flat(t) for t in cb)


class Shapes:
    """li1 / met1 / mcon boxes per net, with the spacing checks the router needs.  The boxes
    are also kept as (left, bottom, right, top) tuples: fits() measures the space to other
    nets on them, and asks klayout only what needs a polygon (a net's own space, notch and
    width; a box of no area), each answer kept for the same net boxes and candidate.  The
    boxes a copy starts with stay while the router adds and takes back its own above them:
    a candidate's space to those is measured once."""
    LAYERS = ("li1", "met1", "mcon")

    def __init__(self, width, height, memo=None):
        self.by = {k: {} for k in self.LAYERS}
        self.tup = {k: {} for k in self.LAYERS}
        self.dyn = {k: {} for k in self.LAYERS}     # net -> its tuples added since the copy
        self.hull = {k: {} for k in self.LAYERS}    # net -> bounding box of those
        self.width, self.height = width, height
        self.flat = False               # a box of no area was added
        self._cache = {}
        self._memo = {} if memo is None else memo       # shared by copies: answers by content
        self._cands = {}                # id(cand) -> (cand, its boxes as tuples per layer)
        self._still = {}                # (layer, grown boxes, exclude) -> near the boxes of the copy

    def copy(self):
        s = Shapes(self.width, self.height, self._memo)
        s.by = {k: {n: list(b) for n, b in d.items()} for k, d in self.by.items()}
        s.tup = {k: {n: list(b) for n, b in d.items()} for k, d in self.tup.items()}
        s.flat = self.flat
        return s

    def add(self, net, layer, b):
        self.by[layer].setdefault(net, []).append(b)
        t = _tup(b)
        self.tup[layer].setdefault(net, []).append(t)
        self.dyn[layer].setdefault(net, []).append(t)
        h = self.hull[layer].get(net)
        self.hull[layer][net] = t if h is None else (min(h[0], t[0]), min(h[1], t[1]), max(h[2], t[2]), max(h[3], t[3]))
        self.flat = self.flat or _flat(t)
        self._cache.clear()

    def region(self, layer, nets=None, exclude=None):
        key = (layer, tuple(sorted(nets)) if nets else None, exclude)
        if key not in self._cache:
            self._cache[key] = self._region(layer, nets, exclude)
        return self._cache[key]

    def _region(self, layer, nets=None, exclude=None):
        r = db.Region()
        for n, bs in self.by[layer].items():
            if (nets is None or n in nets) and n != exclude:
                for b in bs:
                    r.insert(b)
        return r

    SPACE = {"li1": LI_S, "met1": M1_S, "mcon": MCON_S}

    def _tuples(self, cand):
        """{layer: (boxes as tuples, each grown by the layer's space, their bounding box)}.
        The candidate is kept with them, so its id names it as long as the entry lives."""
        got = self._cands.get(id(cand))
        if got is None:
            got = self._cands[id(cand)] = (cand, {k: _prepare([_tup(b) for b in bs], self.SPACE[k])
                                                  for k, bs in cand.items() if bs})
        return got[1]

    def near(self, layer, cb, d, exclude=None, each=False, prep=None):
        """Region(cb).sized(d) & (every net's boxes on `layer` but exclude's) not empty (each:
        that of one box of cb at least).  prep: _prepare(cb, d)."""
        cb, grown, bbox, flat = prep or _prepare(cb, d)
        if self.flat or flat:
            other = self.region(layer, exclude=exclude)
            for part in ([(t,) for t in cb] if each else [cb]):
                c = db.Region()
                for t in part:
                    c.insert(box(*t))
                if not (c.sized(d) & other).is_empty():
                    return True
            return False
        tup, dyn = self.tup[layer], self.dyn[layer]
        still = self._still.get((layer, grown, exclude))
        if still is None:
            still = self._still[(layer, grown, exclude)] = self._scan(
                grown, bbox, ((n, bs[:len(bs) - len(dyn.get(n, ()))]) for n, bs in tup.items()), exclude)
        if still:
            return True
        gl, gb, gr, gt = bbox
        for n, (hl, hb, hr, ht) in self.hull[layer].items():
            if n == exclude or not (gl < hr and hl < gr and gb < ht and hb < gt):
                continue
            for ol, ob, or_, ot in dyn[n]:
                # the grown candidate's bounding box first: most boxes lie outside it
                if gl < or_ and ol < gr and gb < ot and ob < gt:
                    for l, b, r, t in grown:
                        if l < or_ and ol < r and b < ot and ob < t:
                            return True
        return False

    @staticmethod
    def _scan(grown, bbox, nets, exclude):
        """near() over (net, boxes) pairs, the grown candidate and its bounding box given."""
        gl, gb, gr, gt = bbox
        for n, bs in nets:
            if n == exclude:
                continue
            for ol, ob, or_, ot in bs:
                if gl < or_ and ol < gr and gb < ot and ob < gt:
                    for l, b, r, t in grown:
                        if l < or_ and ol < r and b < ot and ob < t:
                            return True
        return False

    def _own_ok(self, layer, net, cb, sp, wmin):
        """The net's boxes on `layer` with the candidate's: no space or width error."""
        key = (layer, sp, wmin, tuple(self.tup[layer].get(net, ())), cb)
        ok = self._memo.get(key)
        if ok is None:
            c = db.Region()
            for t in cb:
                c.insert(box(*t))
            own = self.region(layer, nets={net}) + c
            ok = self._memo[key] = own.space_check(sp).is_empty() and own.width_check(wmin).is_empty()
        return ok

    def fits(self, net, cand, rails_ok=False):
        """Can `net` add the boxes cand = {layer: [Box]} without breaking a rule?"""
        ct = self._tuples(cand)
        for layer, sp, wmin, edge in (("li1", LI_S, LI_W, LI_S // 2), ("met1", M1_S, M1_W, M1_S // 2)):
            prep = ct.get(layer)
            if not prep:
                continue
            cb = prep[0]
            for t in cb:
                if t[0] < edge or t[2] > self.width - edge:
                    return False
            if self.near(layer, cb, sp, net, prep=prep):
                return False
            if not self._own_ok(layer, net, cb, sp, wmin):
                return False
        prep = ct.get("mcon")
        if prep:
            cb = prep[0]
            own = self.tup["mcon"].get(net, ())
            new = [t for t in cb if t not in own]       # the same contact again is no new one
            for t in new:
                if t[0] < MCON_S // 2 or t[2] > self.width - MCON_S // 2:
                    return False
            if new and self.near("mcon", new, MCON_S, each=True, prep=prep if len(new) == len(cb) else None):
                return False
            for i, t in enumerate(cb):
                if t in own:
                    continue
                # two of the candidate's own contacts a grid step apart merge into one mcon
                # longer than ct.1 allows: distinct contacts keep ct.2 between them
                for c in cb[:i]:
                    if c != t and (_near((t,), MCON_S, (c,)) if not (_flat(t) or _flat(c)) else
                                   not (db.Region(box(*t)).sized(MCON_S) & db.Region(box(*c))).is_empty()):
                        return False
        return True

    def push(self, net, cand):
        for layer, bs in cand.items():
            for b in bs:
                self.add(net, layer, b)

    def pop(self, net, cand):
        for layer, bs in cand.items():
            if not bs:
                continue
            dyn = self.dyn[layer].get(net, [])
            for _ in bs:
                self.by[layer][net].pop()
                self.tup[layer][net].pop()
                if dyn:
                    dyn.pop()
                else:                   # a box the copy started with: measure again
                    self._still.clear()
            if dyn:
                self.hull[layer][net] = (min(t[0] for t in dyn), min(t[1] for t in dyn),
                                         max(t[2] for t in dyn), max(t[3] for t in dyn))
            else:
                self.hull[layer].pop(net, None)
        self._cache.clear()


class Router:
    def __init__(self, cell, placed, row, nets):
        self.cell, self.pl, self.row, self.nets = cell, placed, row, nets
        H = nm(T.ROW_H)
        self.H = H
        self.tracks = [nm(T.met1_track(k)) for k in range(T.M1_COUNT)]
        rail_half = nm(T.RAIL_W) // 2
        # usable tracks: the met1 of a strap clears the rails by m1.2
        self.usable = [k for k, y in enumerate(self.tracks)
                       if y - HALF_MC - M1_ENC - M1_S >= rail_half and y + HALF_MC + M1_ENC + M1_S <= H - rail_half]
        self.lev = {1: (nm(row.l1_bot), nm(row.l1_top))}
        if row.levels == 2:
            self.lev[2] = (nm(row.l2_bot), nm(row.l2_top))
        self.base = Shapes(placed.width, H)
        self._joins = {}
        self.pin_tracks = []
        k = 0
        while nm(T.li_pin_track(k)) + HALF_LI <= placed.width - LI_S // 2:
            if nm(T.li_pin_track(k)) - HALF_LI >= LI_S // 2:
                self.pin_tracks.append(nm(T.li_pin_track(k)))
            k += 1
        self._fixed()

    # -- shapes every solution has: rails, diffusion contact strips, rail connections
    def _fixed(self):
        s, H, W = self.base, self.H, self.pl.width
        s.add("VGND", "li1", box(0, -HALF_LI, W, HALF_LI))
        s.add("VPWR", "li1", box(0, H - HALF_LI, W, H + HALF_LI))
        rail_half = nm(T.RAIL_W) // 2
        s.add("VGND", "met1", box(0, -rail_half, W, rail_half))
        s.add("VPWR", "met1", box(0, H - rail_half, W, H + rail_half))
        k = 0
        while nm(T.li_pin_track(k)) + HALF_MC <= W:
            x = nm(T.li_pin_track(k))
            for y, net in ((0, "VGND"), (H, "VPWR")):
                s.add(net, "mcon", box(x - HALF_MC, y - HALF_MC, x + HALF_MC, y + HALF_MC))
            k += 1
        for t in self.pl.terms:
            if t.kind != "diff":
                continue
            x0, y0, x1, y1 = t.box
            if t.net == "VGND" and t.row == "n":
                y0 = -HALF_LI
            if t.net == "VPWR" and t.row == "p":
                y1 = H + HALF_LI
            if t.net in ("VGND", "VPWR") and not ((t.net == "VGND") == (t.row == "n")):
                raise GenError(f"{self.cell.name}: {t.net} on {t.row} diffusion cannot reach its rail")
            s.add(t.net, "li1", box(x0, y0, x1, y1))

    def gate_pad(self, x, level):
        lo, hi = self.lev[level]
        return box(x - HALF_LI, lo - LI_ENC, x + HALF_LI, hi + LI_ENC)

    def reach(self, term, y, level):
        """li1 boxes taking a terminal's strip (diff) or gate pad at `level` to cover y +- an mcon."""
        if term.kind == "diff":
            x0, y0, x1, y1 = term.box
            return [box(x0, min(y0, y - HALF_MC), x1, max(y1, y + HALF_MC))]
        pad = self.gate_pad(term.x, level)
        return [box(pad.left, min(pad.bottom, y - HALF_MC), pad.right, max(pad.top, y + HALF_MC))]

    def mcon_at(self, x, y):
        return box(x - HALF_MC, y - HALF_MC, x + HALF_MC, y + HALF_MC)

    def trunk(self, xs, y):
        x0 = min(xs) - HALF_MC - M1_ENC_END
        x1 = max(xs) + HALF_MC + M1_ENC_END
        h = MCON + 2 * M1_ENC
        # m1.6: a short trunk grows to the minimum area
        need = int(math.ceil(M1_AREA / h / 5.0)) * 5
        if x1 - x0 < need:
            grow = need - (x1 - x0)
            x0 -= grow // 2 + (grow // 2) % 5
            x1 = x0 + max(need, x1 - x0)
            x1 += (5 - x1 % 5) % 5
        return box(x0, y - h // 2, x1, y + h // 2)

    def net_terms(self):
        out = {}
        for t in self.pl.terms:
            if t.net in ("VGND", "VPWR"):
                if t.kind == "gate":
                    raise GenError(f"{self.cell.name}: a gate on the rail {t.net} (column {t.col}): "
                                   f"use a tie cell")
                continue
            out.setdefault(t.net, []).append(t)
        # one terminal per (kind, row, x): two fingers on one contact are one terminal
        for n, ts in out.items():
            seen, uniq = set(), []
            for t in ts:
                key = (t.kind, t.row, t.x)
                if key not in seen:
                    seen.add(key)
                    uniq.append(t)
            out[n] = uniq
        return out

    def options(self, net, terms):
        """Ways to join a net's terminals, cheapest first: {layer: [Box]} each."""
        opts = []
        diffs = [t for t in terms if t.kind == "diff"]
        gates = [t for t in terms if t.kind == "gate"]
        ymid = (nm(self.row.ndiff_top) + nm(self.row.pdiff_bot)) // 2
        # straight li1 bars joining n and p strips of the net in one column
        bars, merged = [], set()
        for tn in diffs:
            for tp in diffs:
                if tn.row == "n" and tp.row == "p" and tn.x == tp.x:
                    bars.append(box(tn.box[0], tn.box[1], tn.box[2], tp.box[3]))
                    merged |= {id(tn), id(tp)}
        variants = [(bars, [t for t in diffs if id(t) not in merged], True)] if bars else []
        variants.append(([], diffs, False))
        for bar_boxes, rest_diffs, barred in variants:
            groups = [("bar", b) for b in bar_boxes] + [("diff", t) for t in rest_diffs] + [("gate", t) for t in gates]
            if len(groups) == 1:
                li = list(bar_boxes)
                for kind, t in groups:
                    if kind == "gate":
                        for lev in self.lev:
                            opts.append((0, {"li1": li + [self.gate_pad(t.x, lev)]}))
                    elif kind == "diff":
                        opts.append((0, {"li1": [box(*t.box)]}))
                    else:
                        opts.append((0, {"li1": li}))
                continue
            # li1 strap along a gate-contact level
            for lev in self.lev:
                lo, hi = self.lev[lev]
                y0, y1 = lo - LI_ENC, hi + LI_ENC
                ym = (lo + hi) // 2
                li = list(bar_boxes)
                xs = []
                for kind, t in groups:
                    if kind == "gate":
                        li.append(self.gate_pad(t.x, lev))
                        xs.append(t.x)
                    elif kind == "diff":
                        li += self.reach(t, ym, lev)
                        xs.append(t.x)
                    else:
                        xs.append((t.left + t.right) // 2)
                li.append(box(min(xs) - HALF_LI, y0, max(xs) + HALF_LI, y1))
                cost = (max(xs) - min(xs)) // 10 + sum(b.height() for b in li) // 50
                opts.append((cost, {"li1": li}))
            # met1 trunk on a track
            for k in self.usable:
                y = self.tracks[k]
                lev = 1 if y <= ymid else max(self.lev)
                li, mc, xs = list(bar_boxes), [], []
                ext = 0
                for kind, t in groups:
                    if kind == "bar":
                        x = (t.left + t.right) // 2
                        if not (t.bottom <= y - HALF_MC and y + HALF_MC <= t.top):
                            li.append(box(t.left, min(t.bottom, y - HALF_MC), t.right, max(t.top, y + HALF_MC)))
                    else:
                        x = t.x
                        r = self.reach(t, y, lev)
                        li += r
                        ext += sum(b.height() for b in r)
                    xs.append(x)
                    mc.append(self.mcon_at(x, y))
                cost = 200 + (max(xs) - min(xs)) // 10 + ext // 20
                opts.append((cost, {"li1": li, "mcon": mc, "met1": [self.trunk(xs, y)]}))
        opts.sort(key=lambda o: o[0])
        return [o for _, o in opts]

    def solutions(self, pins=(), nodes=ROUTE_NODES, limit=ROUTE_SOLUTIONS):
        """Routings with pins, depth first: the pins (the most constrained) take their place
        and keep two router accesses free, then the nets take tracks.  Yields (shapes, pins)."""
        terms = self.net_terms()
        order = sorted(terms, key=lambda n: (-(max(t.x for t in terms[n]) - min(t.x for t in terms[n])), n))
        opts = {n: self.options(n, terms[n]) for n in order}
        state = self.base.copy()
        count = [0, 0]
        chosen = {}

        def dfs_pins(i):
            if i == len(pins):
                yield from dfs(0)
                return
            net = pins[i]
            for b, xp, ys in self.pin_candidates(state, net, terms.get(net, [])):
                count[0] += 1
                if count[0] > nodes or count[1] >= limit:
                    return
                keep = {"met1": [self.via_pad(xp, y) for y in ys], "mcon": [self.mcon_at(xp, y) for y in ys]}
                state.push(net, {"li1": [b]})
                state.push(KEEP + net, keep)
                chosen[net] = (b, xp, ys)
                yield from dfs_pins(i + 1)
                del chosen[net]
                state.pop(KEEP + net, keep)
                state.pop(net, {"li1": [b]})

        def dfs(i):
            if count[0] > nodes or count[1] >= limit:
                return
            if i == len(order):
                count[1] += 1
                yield state, dict(chosen)
                return
            net = order[i]
            for o in opts[net]:
                count[0] += 1
                if count[0] > nodes:
                    return
                if self.joins_pin(chosen, net, o) and state.fits(net, o):
                    state.push(net, o)
                    yield from dfs(i + 1)
                    state.pop(net, o)
        yield from dfs_pins(0)

    def joins_pin(self, chosen, net, o):
        """A pin is placed before the routing, against a contact strip of its net or a gate
        pad at either level; it joins its net only if the routing draws that pad: the pin's
        li1 must touch the net's contact strips or the li1 of the option `o`."""
        if net not in chosen:
            return True
        # the answer is kept with `o`, so its id names it as long as the entry lives
        key = (net, _tup(chosen[net][0]), id(o))
        got = self._joins.get(key)
        if got is None:
            got = self._joins[key] = (o, self._joins_pin(chosen, net, o))
        return got[1]

    def _joins_pin(self, chosen, net, o):
        own = db.Region()
        for b in self.base.by["li1"].get(net, []) + o.get("li1", []):
            own.insert(b)
        return not own.interacting(db.Region(chosen[net][0])).is_empty()

    # -- pins
    def via_pad(self, x, y):
        """met1 of the router's via (L1M1_PR, long side along the track)."""
        return box(x - HALF_MC - M1_ENC_END, y - HALF_MC - M1_ENC, x + HALF_MC + M1_ENC_END, y + HALF_MC + M1_ENC)

    def pin_candidates(self, shapes, net, terms, most=24):
        """Places for the pin of `net`, smallest first: (li1 box centred on an li1 pin track,
        x, the two met1 track ys kept free for the router's via).  The box joins the net's
        contact strip or one of its gate pads (either gate-contact level)."""
        lanes = list(shapes.by["li1"].get(net, []))
        for t in terms:
            if t.kind == "gate":
                lanes += [self.gate_pad(t.x, lev) for lev in self.lev]
        out, seen = [], set()
        for r in lanes:
            for xp in self.pin_tracks:
                xn = min(max(xp, r.left + HALF_LI), r.right - HALF_LI)
                if r.right - r.left < LI_W or abs(xp - xn) > nm(T.LI_PIN_PITCH) // 2:
                    continue
                half = abs(xp - xn) + HALF_LI
                for k1, k2 in zip(self.usable, self.usable[1:]):
                    y0 = self.tracks[k1] - HALF_MC
                    y1 = self.tracks[k2] + HALF_MC
                    # reach the lane: overlap it by at least one li1 width (or cover a pad)
                    y0 = min(y0, max(r.bottom, min(y1, r.top) - LI_W))
                    y1 = max(y1, min(r.top, max(y0, r.bottom) + LI_W))
                    # a box of positive width and height (y0 < y1 round two tracks)
                    key = (xp - half, y0, xp + half, y1)
                    if key not in seen:
                        seen.add(key)
                        out.append(((key[2] - key[0]) * (key[3] - key[1]), xp, key, (self.tracks[k1], self.tracks[k2])))
        out.sort(key=lambda t: (t[0], t[1], t[2][1]))
        good = []
        for _, xp, key, ys in out:
            b = box(*key)
            if shapes.fits(net, {"li1": [b]}) and all(self.access(shapes, xp, y) for y in ys):
                good.append((b, xp, list(ys)))
                if len(good) >= most:
                    break
        return good

    def access(self, shapes, x, y):
        """Can the router drop its li1-met1 via (L1M1_PR) at (x, y), clear of the cell?"""
        if shapes.near("mcon", (_tup(self.mcon_at(x, y)),), MCON_S):
            return False
        pad = self.via_pad(x, y)
        if pad.left < M1_S // 2 or pad.right > self.pl.width - M1_S // 2:
            return False
        return not shapes.near("met1", (_tup(pad),), M1_S)


# ----------------------------------------------------------------------------- drawing
@dataclass
class Result:
    cell: object
    width: float
    lower_bound: float
    order: list
    search_nodes: int
    shift: int
    pins: dict = field(default_factory=dict)
    contacts: dict = field(default_factory=dict)     # contact_plan
    probes: list = field(default_factory=list)       # terminal_probes
    search_nodes_goal: int = 0                       # the second search's nodes
    storage: list = field(default_factory=list)      # the storage nets (storage_nets)
    drain: dict = field(default_factory=dict)        # drain_areas of the drawn order, um2
    drain_bound: dict = field(default_factory=dict)  # drain_bounds, um2
    width_cap: float = 0.0                           # the admissible width before rounding, um
    row: object = None                               # the row drawn on (cell_row)


def placement_spec(spec=None):
    """spec.yaml placement, checked: a broken value names the file and the key."""
    pl = (spec or T.SPEC).get("placement")
    where = "spec.yaml: placement"
    if not isinstance(pl, dict):
        raise GenError(f"{where}: missing (width_slack_sites, minimise, storage_nets)")
    slack = pl.get("width_slack_sites")
    if not isinstance(slack, int) or isinstance(slack, bool) or slack < 1:
        raise GenError(f"{where}.width_slack_sites: a whole number of sites >= 1, got {slack!r}")
    rank = pl.get("minimise")
    if not isinstance(rank, list) or not rank or any(r not in RANKS for r in rank) or len(set(rank)) != len(rank):
        raise GenError(f"{where}.minimise: a list of distinct figures of {', '.join(RANKS)}, got {rank!r}")
    names = pl.get("storage_nets")
    if not isinstance(names, list) or not all(isinstance(n, str) for n in names):
        raise GenError(f"{where}.storage_nets: a list of net names, got {names!r}")
    return slack, tuple(rank), list(names)


def width_cap(bound, slack):
    """The widest admissible order (nm before the site rounding): its cell, rounded up to
    whole sites, narrower than the column bound plus `slack` sites."""
    site = nm(T.SITE_W)
    return (math.ceil((bound + slack * site) / site) - 1) * site


def placement_goal(cell, bound, seed=(), spec=None):
    """The Goal of spec.yaml placement for a cell whose column bound is `bound` nm."""
    slack, rank, names = placement_spec(spec)
    return Goal(width_cap(bound, slack), tuple(storage_nets(cell, names)), rank, tuple(c for _, _, c in seed))


def order_sig(cols):
    """An order as data: gate, n finger (device, left net), p finger per column."""
    return tuple((c.g, c.n and (c.n.dev, c.n.a), c.p and (c.p.dev, c.p.a)) for c in cols)


def cell_row(cell, row):
    """The row a cell is drawn on: the library row `row`, or where its split devices' strip
    stacks do not fit it, template.split_row (one gate-contact level, the library's levels
    kept at the sides)."""
    stack = {t: max([T.strip_stack(d.wf, d.strips) for d in cell.devices if d.type == t] or [0])
             for t in ("nfet", "pfet")}
    if all(d.strips == 1 for d in cell.devices):
        return row
    try:
        return T.split_row(row, stack["nfet"], stack["pfet"])
    except ValueError as e:
        raise GenError(f"cells/topologies.yaml: {cell.name}: {e}") from None


def generate(layout, cell, row, draw_frame):
    """Draw logic cell `cell` (cells.library.Cell) into `layout`; returns Result."""
    nets = Nets(cell)
    row = cell_row(cell, row)
    side = nm(row.diff_side)
    for d in cell.devices:
        band = nm(row.wn if d.type == "nfet" else row.wp)
        if nm(T.strip_stack(d.wf, d.strips)) > band:
            raise GenError(f"cells/topologies.yaml: {cell.name}: device {d.name} finger W {d.w / d.nf:g} um "
                           f"in {d.strips} strip(s) exceeds the row's {d.type} band {band / 1000:g} um")
    orders, visited = order_columns(cell, nets, cell.order, side=side)
    best_lb = orders[0][0]
    # the second search: the admissible orders (spec.yaml placement) by its figures in turn
    goal = placement_goal(cell, best_lb, orders)
    ranked, visited2 = order_columns(cell, nets, cell.order, goal=goal, side=side)
    sigs = {order_sig(cols) for _, _, cols in ranked}
    orders = ranked + [o for o in orders if order_sig(o[2]) not in sigs]
    bounds = drain_bounds(cell, nets, goal.storage)
    tried = []
    site = nm(T.SITE_W)
    # the placements by the cell width they give, narrowest first (an order one site
    # narrower with a site of slack before a wider order without); equal widths as listed
    sites = [math.ceil(layout_width(o[2], nets, side) / site) for o in orders]
    tries = sorted(((sites[k] + extra, extra, k) for extra in (0, 1, 2) for k in range(len(orders))),
                   key=lambda t: (t[0], t[1]))
    for _, extra, k in tries:
        w, span, cols = orders[k]
        lb = layout_width(cols, nets, side)
        slack = (math.ceil(lb / site) + extra) * site - lb
        shifts = sorted(range(0, slack + 1, 5), key=lambda s: (abs(s - slack // 2) if extra else s))
        for shift in shifts[:40]:
            pl = place(cell, cols, nets, row, shift, extra)
            if pl is None or not sides_abut(pl):
                continue
            router = Router(cell, pl, row, nets)
            for shapes, pins in router.solutions(cell.signal_pins):
                c, levels = draw(layout, cell, pl, row, router, shapes, pins, draw_frame)
                return Result(c, pl.width / 1000, best_lb / 1000, cols, visited, shift, pins,
                              contact_plan(pl, router, levels), terminal_probes(cell, pl, row),
                              visited2, list(goal.storage), drain_areas(cols, nets, goal.storage), bounds,
                              goal.cap / 1000, row)
            tried.append((extra, shift))
    raise GenError(f"cells/topologies.yaml: {cell.name}: no routing with pins found "
                   f"({len(orders)} column orders, {len(tried)} placements tried)")


def draw(layout, cell, pl, row, router, shapes, pins, draw_frame):
    from generators.draw import Cell as DrawCell
    c = DrawCell(layout, cell.name)
    W = pl.width / 1000
    draw_frame(c, W, row=row)
    um = lambda x: x / 1000  # noqa: E731

    def rect(key, b):
        c.box(key, um(b.left), um(b.bottom), um(b.right), um(b.top))

    # diffusion, merged per row
    reg = db.Region()
    for row_, x0, x1, y0, y1 in pl.diffs:
        reg.insert(box(x0, y0, x1, y1))
    reg.merge()
    for poly in reg.each():
        for t in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            rect("diff", t.bbox())
    # poly per column: through the rows it serves, to its gate contact
    pads = {}
    for net, bs in shapes.by["li1"].items():
        for b in bs:
            pads.setdefault(net, []).append(b)
    lev_of = {}
    for k, col in enumerate(pl.cols):
        xg = (pl.gates[k][0] + pl.gates[k][1]) // 2
        level = None
        for b in shapes.by["li1"].get(col.g, []):
            for lev in router.lev:
                pad = router.gate_pad(xg, lev)
                if b.left <= pad.left and b.right >= pad.right and b.bottom <= pad.bottom and b.top >= pad.top:
                    level = level or lev
        if level is None:
            raise GenError(f"{cell.name}: gate column {k} ({col.g}) got no contact")
        lev_of[k] = level
        lo, hi = router.lev[level]
        y0 = nm(row.poly_bot) if col.n else lo - POLY_ENC
        y1 = nm(row.poly_top) if col.p else hi + POLY_ENC
        rect("poly", box(pl.gates[k][0], y0, pl.gates[k][1], y1))
        c.square("licon", um(xg), um((lo + hi) / 2), LICON / 1000)
    # npc over the whole gate-contact band, edge to edge: abutting cells' bands merge
    if pl.cols:
        lo, hi = router.lev[1][0] - NPC_ENC, router.lev[max(router.lev)][1] + NPC_ENC
        rect("npc", box(0, lo, pl.width, hi))
    # diffusion contacts
    for row_, net, cx, bs in pl.contacts:
        for y0, y1 in bs:
            for cy in strip_licons(row, row_, y0, y1):
                c.square("licon", um(cx), um(cy), LICON / 1000)
    # li1, mcon, met1 of the routing (rails are the frame's)
    pin_nets = set(cell.signal_pins)
    for net, bs in shapes.by["li1"].items():
        if net.startswith(KEEP):
            continue
        r = db.Region()
        for b in bs:
            if net in ("VGND", "VPWR") and (b.bottom < 0 or b.top > router.H) and b.width() == pl.width:
                continue            # the rail strip itself: drawn by the frame
            r.insert(b)
        r.merge()
        for poly in r.each():
            for t in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                rect("li1", t.bbox())
                if net in pin_nets:
                    rect("li1_pin", t.bbox())
    for net, bs in shapes.by["mcon"].items():
        if net.startswith(KEEP):
            continue
        for b in bs:
            if net in ("VGND", "VPWR") and (b.bottom < 0 or b.top > router.H):
                continue
            rect("mcon", b)
    for net, bs in shapes.by["met1"].items():
        if net.startswith(KEEP):
            continue
        for b in bs:
            if net in ("VGND", "VPWR") and b.width() == pl.width:
                continue
            rect("met1", b)
    for net, (b, xp, ys) in sorted(pins.items()):
        c.label("li1_label", net, um(xp), um(ys[0]))
    return c.cell, lev_of
