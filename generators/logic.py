"""The one generator of logic cells: a topology entry and its CDL in, a klayout.db cell out.

Three steps, each an algorithm over the cell's devices, with every number from the rule
table (rules/sky130_hv.py) and the row template (generators/template.py):

1. Columns (order_columns).  Each device is cut into N_F fingers of W_F = W/N_F.  A gate
   column holds an n finger and a p finger on the same gate net (one poly strip through the
   row) or a finger alone.  A depth-first search over column sequences and finger
   orientations looks for shared diffusion along a path common to the n and p rows (an Euler
   path where one exists; a diffusion break where none does), scoring each sequence by the
   cell width its column boundaries need (uncontacted shared diffusion, contacted diffusion,
   break) and then by wire span.  The search is bounded by a node count.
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
    k: int              # finger index within the device

    def flipped(self):
        return Finger(self.dev, self.type, self.g, self.l, self.wf, self.b, self.a, self.k)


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
        for k in range(d.nf):
            # folded fingers alternate: s d s d ... so neighbours share diffusion
            a, b = (d.s, d.d) if k % 2 == 0 else (d.d, d.s)
            out.append(Finger(d.name, d.type, d.g, nm(d.l), wf, a, b, k))
    return out


class Nets:
    """What each net needs: is it a rail, a pin, on a gate; where it lies on diffusion."""

    def __init__(self, cell):
        self.pins = set(cell.signal_pins)
        self.gates = {d.g for d in cell.devices}
        self.rails = {"VGND", "VPWR"}

    def needs_contact(self, net, count):
        """A diffusion node needs a contact unless it is a series node seen at one place only."""
        return net in self.rails or net in self.pins or net in self.gates or count > 1


def boundary_need(cols, i, nets, counts):
    """Width (nm) of the boundary right of column i (i = -1: left cell end, len: right end),
    and per row what lies there: ('shared', net, contacted) | ('break', a, b) | ('end', net)
    | ('start', net) | None."""
    left = cols[i] if i >= 0 else None
    right = cols[i + 1] if i + 1 < len(cols) else None
    per_row, width = {}, 0
    end_w = {True: LICON_GATE + LICON + DIFF_ENC, False: DIFF_PAST_GATE}
    for row in ("n", "p"):
        a = left.side(row, False) if left else None
        b = right.side(row, True) if right else None
        if a is None and b is None:
            per_row[row] = None
            continue
        if a is not None and b is not None and a == b:
            c = nets.needs_contact(a, counts.get(a, 0))
            per_row[row] = ("shared", a, c)
            width = max(width, 2 * LICON_GATE + LICON if c else POLY_S)
            fa = left.n if row == "n" else left.p
            fb = right.n if row == "n" else right.p
            if fa.wf != fb.wf:
                width = max(width, STEP_W)
        elif a is not None and b is not None:
            per_row[row] = ("break", a, b)
            width = max(width, end_w[nets.needs_contact(a, 2)] + DIFF_S + end_w[nets.needs_contact(b, 2)])
        elif a is not None:
            per_row[row] = ("end", a)
            width = max(width, end_w[nets.needs_contact(a, 2)])
        else:
            per_row[row] = ("start", b)
            width = max(width, end_w[nets.needs_contact(b, 2)])
    if left is not None and right is not None:
        width = max(width, POLY_S)
    return width, per_row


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


def layout_width(cols, nets):
    counts = node_counts(cols)
    w = 2 * nm(T.DIFF_SIDE) + sum(c.l for c in cols)
    for i in range(-1, len(cols)):
        w += boundary_need(cols, i, nets, counts)[0]
    return w


def wire_span(cols):
    """Sum over nets of the column-index span of their terminals (the router's work)."""
    pos = {}
    for i, c in enumerate(cols):
        for net in (c.g, c.side("n", True), c.side("n", False), c.side("p", True), c.side("p", False)):
            if net and net not in ("VGND", "VPWR"):
                pos.setdefault(net, []).append(i)
    return sum(max(p) - min(p) for p in pos.values())


def order_columns(cell, nets, hint=None, nodes=SEARCH_NODES, keep=KEEP_ORDERS):
    """Best column sequences (list of Column lists), best first, by (width, wire span)."""
    fingers = fingers_of(cell)
    n_f = [f for f in fingers if f.type == "nfet"]
    p_f = [f for f in fingers if f.type == "pfet"]
    keys = sorted({(f.g, f.l) for f in fingers})
    best = []          # (width, span, cols)
    visited = [0]
    hint_rank = {d: i for i, d in enumerate(hint or [])}

    side = nm(T.DIFF_SIDE)

    def lower_bound(cols, rem_n, rem_p):
        """No order that starts with `cols` is narrower: boundaries left of the last column
        are known (a contact can only be added later), each later one is at least a poly
        space and the right end at least a diffusion end."""
        counts = node_counts(cols)
        known = sum(boundary_need(cols, i, nets, counts)[0] for i in range(-1, len(cols) - 1))
        placed_l = sum(c.l for c in cols)
        # columns still to come: at least max(n, p) fingers of the remaining keys
        later = 0
        for key in keys:
            later += max(sum(1 for f in rem_n if (f.g, f.l) == key), sum(1 for f in rem_p if (f.g, f.l) == key))
        rem_l = sum(max([f.l for f in rem_n + rem_p if (f.g, f.l) == key] or [0]) *
                    max(sum(1 for f in rem_n if (f.g, f.l) == key), sum(1 for f in rem_p if (f.g, f.l) == key))
                    for key in keys)
        return 2 * side + known + placed_l + rem_l + later * POLY_S + DIFF_PAST_GATE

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

    reached = {}        # (fingers left, last column's right nets) -> narrowest width seen

    def dfs(cols, rem_n, rem_p):
        visited[0] += 1
        if visited[0] > nodes:
            return
        if cols:
            key = (tuple(sorted(id(f) for f in rem_n + rem_p)), cols[-1].side("n", False), cols[-1].side("p", False))
            w = layout_width(cols, nets)
            if key in reached and w > reached[key]:
                return
            reached[key] = min(w, reached.get(key, w))
        if not rem_n and not rem_p:
            w = layout_width(cols, nets)
            s = wire_span(cols)
            best.append((w, s, list(cols)))
            best.sort(key=lambda t: (t[0], t[1]))
            del best[keep * 4:]
            return
        if len(best) >= keep and cols and lower_bound(cols, rem_n, rem_p) > best[min(len(best), keep) - 1][0]:
            return
        for _, _, col, nf_, pf_ in candidates(cols, rem_n, rem_p):
            cols.append(col)
            dfs(cols, [f for f in rem_n if f is not nf_], [f for f in rem_p if f is not pf_])
            cols.pop()
            if visited[0] > nodes:
                return

    dfs([], n_f, p_f)
    if not best:
        raise GenError(f"{cell.name}: no column order found")
    # distinct orders, best first
    seen, out = set(), []
    for w, s, cols in best:
        sig = tuple((c.g, c.n and (c.n.dev, c.n.a), c.p and (c.p.dev, c.p.a)) for c in cols)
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
    side = nm(T.DIFF_SIDE)
    needs = [boundary_need(cols, i, nets, counts) for i in range(-1, len(cols))]
    lb = 2 * side + sum(c.l for c in cols) + sum(w for w, _ in needs)
    site = nm(T.SITE_W)
    width = (math.ceil(lb / site) + extra_sites) * site
    if shift > width - lb:
        return None

    def yband(row_, wf):
        return finger_band(row, row_, wf)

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
    end_w = {True: LICON_GATE + LICON + DIFF_ENC, False: DIFF_PAST_GATE}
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
                y0, y1 = yband(row_, wf)
                diffs.append((row_, x0, x1, y0, y1))
                if fl.wf > wf:
                    diffs.append((row_, x0, x0 + DIFF_PAST_GATE) + yband(row_, fl.wf))
                if fr.wf > wf:
                    diffs.append((row_, x1 - DIFF_PAST_GATE, x1) + yband(row_, fr.wf))
                if contacted:
                    cx = (x0 + x1) // 2
                    cx -= cx % 5
                    contacts.append((row_, net, cx, (y0, y1)))
            else:
                pieces = []
                if kind in ("break", "end"):
                    net = what[1]
                    c = nets.needs_contact(net, 2)
                    pieces.append((net, fl, x0, x0 + end_w[c], c, "L"))
                if kind in ("break", "start"):
                    net = what[2] if kind == "break" else what[1]
                    c = nets.needs_contact(net, 2)
                    pieces.append((net, fr, x1 - end_w[c], x1, c, "R"))
                for net, f, a, b, c, sidech in pieces:
                    y0, y1 = yband(row_, f.wf)
                    diffs.append((row_, a, b, y0, y1))
                    if c:
                        cx = a + LICON_GATE + HALF_MC if sidech == "L" else b - LICON_GATE - HALF_MC
                        contacts.append((row_, net, cx, (y0, y1)))
    # diffusion under each gate
    for k, c in enumerate(cols):
        for row_, f in (("n", c.n), ("p", c.p)):
            if f is not None:
                y0, y1 = yband(row_, f.wf)
                diffs.append((row_, gates[k][0], gates[k][1], y0, y1))
    for row_, net, cx, (y0, y1) in contacts:
        ys = diff_licons(y0, y1)
        box = (cx - HALF_LI, ys[0] - HALF_MC - LI_ENC, cx + HALF_LI, ys[-1] + HALF_MC + LI_ENC)
        terms.append(Term(net, "diff", row_, cx, box))
    for k, c in enumerate(cols):
        terms.append(Term(c.g, "gate", None, (gates[k][0] + gates[k][1]) // 2, None, k))
    return Placed(width, cols, gates, diffs, contacts, terms, lb)


def licon_centres(lo, hi):
    out, y = [], lo
    while y + LICON <= hi:
        out.append(y + HALF_MC)
        y += LICON + LICON_SP
    return out


def diff_licons(y0, y1):
    """Centres (nm) of the licons of a diffusion contact column over the band [y0, y1]: the
    most that fit at the licon.2 pitch with licon.5c of diffusion round each, from the bottom."""
    return licon_centres(y0 + DIFF_ENC, y1 - DIFF_ENC)


def finger_band(row, row_, wf):
    """(y0, y1) nm of a finger of width wf on row_ (n: below the n diffusion top, p: above
    the p diffusion bottom), as place() draws it."""
    if row_ == "n":
        return nm(row.ndiff_top) - wf, nm(row.ndiff_top)
    return nm(row.pdiff_bot), nm(row.pdiff_bot) + wf


def contact_plan(pl, router, levels):
    """What the generator means to contact, per place, with the licons it draws there:
    every diffusion contact column (S/D columns numbered by their x, left to right, n and p
    at one x sharing a number) and every gate contact (one licon: a gate-contact level is
    one licon tall and its li1 pad one li1 wide).  Written beside the GDS by build_cells."""
    xs = sorted({cx for _, _, cx, _ in pl.contacts})
    sd = []
    for row_, net, cx, (y0, y1) in pl.contacts:
        sd.append({"column": xs.index(cx), "row": row_, "net": net, "x_um": cx / 1000,
                   "diff_um": [y0 / 1000, y1 / 1000], "licons": len(diff_licons(y0, y1))})
    sd.sort(key=lambda r: (r["column"], r["row"]))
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
            y0, y1 = finger_band(row, row_, f.wf)
            yc = (y0 + y1) // 2
            name = f"{f.dev}.{f.k}"
            out += [Probe(f.g, "poly", (x0 + x1) // 2, yc, f"gate of {name} (column {k})"),
                    Probe(f.a, "sd", x0 - 1, yc, f"diffusion of {name} left of column {k}"),
                    Probe(f.b, "sd", x1 + 1, yc, f"diffusion of {name} right of column {k}")]
    return out


# ----------------------------------------------------------------------------- routing
def box(x0, y0, x1, y1):
    return db.Box(int(x0), int(y0), int(x1), int(y1))


class Shapes:
    """li1 / met1 / mcon boxes per net, with the spacing checks the router needs."""
    LAYERS = ("li1", "met1", "mcon")

    def __init__(self, width, height):
        self.by = {k: {} for k in self.LAYERS}
        self.width, self.height = width, height
        self._cache = {}

    def copy(self):
        s = Shapes(self.width, self.height)
        s.by = {k: {n: list(b) for n, b in d.items()} for k, d in self.by.items()}
        return s

    def add(self, net, layer, b):
        self.by[layer].setdefault(net, []).append(b)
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

    def fits(self, net, cand, rails_ok=False):
        """Can `net` add the boxes cand = {layer: [Box]} without breaking a rule?"""
        for layer, sp, wmin, edge in (("li1", LI_S, LI_W, LI_S // 2), ("met1", M1_S, M1_W, M1_S // 2)):
            bs = cand.get(layer, [])
            if not bs:
                continue
            c = db.Region()
            for b in bs:
                if b.left < edge or b.right > self.width - edge:
                    return False
                c.insert(b)
            other = self.region(layer, exclude=net)
            if not (c.sized(sp) & other).is_empty():
                return False
            own = self.region(layer, nets={net}) + c
            if not own.space_check(sp).is_empty() or not own.width_check(wmin).is_empty():
                return False
        bs = cand.get("mcon", [])
        if bs:
            own = {(b.left, b.bottom, b.right, b.top) for b in self.by["mcon"].get(net, [])}
            allm = self.region("mcon")
            for i, b in enumerate(bs):
                if (b.left, b.bottom, b.right, b.top) in own:
                    continue            # the same contact again
                if b.left < MCON_S // 2 or b.right > self.width - MCON_S // 2:
                    return False
                if not (db.Region(b).sized(MCON_S) & allm).is_empty():
                    return False
                # two of the candidate's own contacts a grid step apart merge into one mcon
                # longer than ct.1 allows: distinct contacts keep ct.2 between them
                for c in bs[:i]:
                    if c != b and not (db.Region(b).sized(MCON_S) & db.Region(c)).is_empty():
                        return False
        return True

    def push(self, net, cand):
        for layer, bs in cand.items():
            for b in bs:
                self.add(net, layer, b)

    def pop(self, net, cand):
        for layer, bs in cand.items():
            for _ in bs:
                self.by[layer][net].pop()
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
        self.lev = {1: (nm(row.l1_bot), nm(row.l1_top)), 2: (nm(row.l2_bot), nm(row.l2_top))}
        self.base = Shapes(placed.width, H)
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
                        for lev in (1, 2):
                            opts.append((0, {"li1": li + [self.gate_pad(t.x, lev)]}))
                    elif kind == "diff":
                        opts.append((0, {"li1": [box(*t.box)]}))
                    else:
                        opts.append((0, {"li1": li}))
                continue
            # li1 strap along a gate-contact level
            for lev in (1, 2):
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
                lev = 1 if y <= ymid else 2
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
                lanes += [self.gate_pad(t.x, lev) for lev in (1, 2)]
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
                    b = box(xp - half, y0, xp + half, y1)
                    key = (b.left, b.bottom, b.right, b.top)
                    if key not in seen:
                        seen.add(key)
                        out.append((b.area(), xp, b, (self.tracks[k1], self.tracks[k2])))
        out.sort(key=lambda t: (t[0], t[1], t[2].bottom))
        good = []
        for _, xp, b, ys in out:
            if shapes.fits(net, {"li1": [b]}) and all(self.access(shapes, xp, y) for y in ys):
                good.append((b, xp, list(ys)))
                if len(good) >= most:
                    break
        return good

    def access(self, shapes, x, y):
        """Can the router drop its li1-met1 via (L1M1_PR) at (x, y), clear of the cell?"""
        m1 = shapes.region("met1")
        mc = shapes.region("mcon")
        if not (db.Region(self.mcon_at(x, y)).sized(MCON_S) & mc).is_empty():
            return False
        pad = self.via_pad(x, y)
        if pad.left < M1_S // 2 or pad.right > self.pl.width - M1_S // 2:
            return False
        return (db.Region(pad).sized(M1_S) & m1).is_empty()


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


def generate(layout, cell, row, draw_frame):
    """Draw logic cell `cell` (cells.library.Cell) into `layout`; returns Result."""
    nets = Nets(cell)
    H = nm(T.ROW_H)
    for d in cell.devices:
        band = nm(row.wn if d.type == "nfet" else row.wp)
        if nm(d.w) // d.nf > band:
            raise GenError(f"cells/topologies.yaml: {cell.name}: device {d.name} finger W {d.w / d.nf:g} um "
                           f"exceeds the row's {d.type} band {band / 1000:g} um")
    orders, visited = order_columns(cell, nets, cell.order)
    best_lb = orders[0][0]
    tried = []
    for extra in (0, 1, 2):
        for w, span, cols in orders:
            lb = layout_width(cols, nets)
            site = nm(T.SITE_W)
            slack = (math.ceil(lb / site) + extra) * site - lb
            shifts = sorted(range(0, slack + 1, 5), key=lambda s: (abs(s - slack // 2) if extra else s))
            for shift in shifts[:40]:
                pl = place(cell, cols, nets, row, shift, extra)
                if pl is None:
                    continue
                router = Router(cell, pl, row, nets)
                for shapes, pins in router.solutions(cell.signal_pins):
                    c, levels = draw(layout, cell, pl, row, router, shapes, pins, draw_frame)
                    return Result(c, pl.width / 1000, best_lb / 1000, cols, visited, shift, pins,
                                  contact_plan(pl, router, levels), terminal_probes(cell, pl, row))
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
            for lev in (1, 2):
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
        lo, hi = router.lev[1][0] - NPC_ENC, router.lev[2][1] + NPC_ENC
        rect("npc", box(0, lo, pl.width, hi))
    # diffusion contacts
    for row_, net, cx, (y0, y1) in pl.contacts:
        for cy in diff_licons(y0, y1):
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
