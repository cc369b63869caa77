"""Sign-off contexts for DRC: every cell of cells/topologies.yaml placed as a placer would.

  row:   tap | cell | tap | cell | tap ... : every logic cell between two taps, one row
                                                           -> <out>/ctx_row.gds
  array: rows of equal length, odd rows flipped about x (FS) so neighbours share a rail;
         junction rows: every side of every cell meets every side of every cell (itself
         included) once: N|N, FN|N, N|FN and FN|FN of each pair, so each vertical cell side
         faces each other, the mirror images (FS, S) in the flipped rows; pair rows: every
         cell faces every cell across VPWR and across VGND; taps at both row ends and so
         often that every diffusion lies within the latch-up reach of a tap, in its own
         row or (a junction of two wide cells) in a row sharing its rail: a row of taps
         and fillers below and above the rest, as a block's neighbouring rows
                                                           -> <out>/ctx_array.gds
Beside each GDS, <name>.json lists the placed instances (cell, row, x, flips), so a DRC
error is named by the cell it lies in.  Cells are read from build/gds/<cell>.gds; widths
from each cell's boundary (235/4) in whole sites of spec.yaml.

A batch context (build_batch) holds many such rows side by side, each a "slot" with
its own copies of its cells under names of its own ('<cell>__<slot>'), the slots
batch_gap() apart: one checker run judges every slot, each error named by its slot.

  .venv/bin/python -m flow.arrays [--out DIR]
"""
import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from flow import common

BOUNDARY = (235, 4)
# Latch-up: every diffusion within 15 um of a tap contact (Magic drc(full) LU.2 / LU.3,
# kit sky130A.tech).  Taps are placed at most 2 * REACH_UM apart (centre to centre), 1 um
# inside the rule, as the block's tapcell -distance 14 does.
REACH_UM = 14.0
# The latch-up reach itself (LU.2 / LU.3): the longest distance a checker looks across
# for the layers we draw, so two slots of a batch must lie farther apart than this.
LATCHUP_UM = 15.0
# The abutment array is checked in groups of at most this many junctions (cell-side
# pairs), side by side: the array grows with the square of the cell count, a group does not.
JUNCTIONS_PER_GROUP = 120


def _site():
    spec = common.load_spec()
    return spec["row"]["site"]["width_um"], spec["row"]["height_um"]


def _load(ly, cell_name, gds_dir=None):
    """Copy cell `cell_name` (and its subcells) from <gds_dir>/<cell>.gds into ly."""
    gds = common.cell_gds(cell_name, gds_dir)
    existing = ly.cell(cell_name)
    if existing is not None:
        return existing
    src = db.Layout()
    src.read(str(gds))
    c = src.cell(cell_name)
    if c is None:
        raise common.FlowError(f"{gds}: no top cell named {cell_name}")
    tgt = ly.create_cell(cell_name)
    tgt.copy_tree(c)
    return tgt


def cell_width(cell):
    """Cell width in um from its boundary layer (235/4), else from its bbox; checked on sites."""
    ly = cell.layout()
    site_w, row_h = _site()
    li = ly.find_layer(*BOUNDARY)
    has_bnd = li is not None and not cell.bbox_per_layer(li).empty()
    b = cell.bbox_per_layer(li) if has_bnd else cell.bbox()
    w = b.width() * ly.dbu
    sites = w / site_w
    if abs(sites - round(sites)) > 1e-6:
        raise common.FlowError(f"{cell.name}: width {w:.3f} um is not a whole number of "
                               f"{site_w} um sites (spec.yaml row.site)")
    if has_bnd and (abs(b.height() * ly.dbu - row_h) > 1e-6 or b.left != 0 or b.bottom != 0):
        raise common.FlowError(f"{cell.name}: boundary {b} is not (0,0)-(w,{row_h}) (spec.yaml row)")
    return round(w, 3)


def _entry(e):
    """A row entry: 'cell' (as drawn) or ('cell', True) mirrored about its vertical axis
    (LEF SYMMETRY X Y lets the placer use FN and S as well as N and FS)."""
    return (e, False) if isinstance(e, str) else (e[0], bool(e[1]))


def orientation(flip, my):
    return {(False, False): "N", (True, False): "FS", (False, True): "FN", (True, True): "S"}[(flip, my)]


def place_rows(ly, top, rows, x0=0.0):
    """rows: list of lists of row entries, left to right from x0.  Row r sits at y = r * row height,
    odd rows mirrored about x (MX) so neighbouring rows share their VPWR or VGND rail.
    Returns [{cell, row, x0, x1, y0, y1, orient}] in um."""
    site_w, row_h = _site()
    dbu = ly.dbu
    placed, widths = [], {}
    for r, entries in enumerate(rows):
        x = x0
        flip = r % 2 == 1
        y = (r + 1) * row_h if flip else r * row_h
        for e in entries:
            name, my = _entry(e)
            c = ly.cell(name)
            if name not in widths:      # once per cell: cell_width reads spec.yaml
                widths[name] = cell_width(c)
            w = widths[name]
            # N, FS (MX), FN (MY) or S (R180); a y-mirrored cell's origin moves to its right side
            rot = {(False, False): db.Trans.R0, (True, False): db.Trans.M0,
                   (False, True): db.Trans.M90, (True, True): db.Trans.R180}[(flip, my)]
            xo = x + w if my else x
            t = db.Trans(rot, round(xo / dbu), round(y / dbu))
            top.insert(db.CellInstArray(c.cell_index(), t))
            placed.append(dict(cell=name, row=r, x0=round(x, 3), x1=round(x + w, 3),
                               y0=round(r * row_h, 3), y1=round((r + 1) * row_h, 3),
                               orient=orientation(flip, my)))
            x = round(x + w, 3)
    return placed


# ------------------------------------------------------------------ the row context
def row_context(cells, tap):
    """tap | cell | tap | cell | ... | tap for every logic cell of the list."""
    row = [tap]
    for name, c in cells.items():
        if c.kind == "logic":
            row += [name, tap]
    return [row]


# ------------------------------------------------------------------ the abutment array
def junctions(names):
    """Every unordered pair of cell sides, (cell, 'L'|'R'), loops included: the abutments
    a placer can make (N|N, FN|N, N|FN, FN|FN of every pair; mirror images are the same)."""
    tokens = [(n, s) for n in names for s in "LR"]
    return {tuple(sorted((a, b))) for i, a in enumerate(tokens) for b in tokens[i:]}


def _other(tok):
    return (tok[0], "R" if tok[1] == "L" else "L")


def junction_trail(names, start):
    """Instances [(cell, mirrored)] whose abutments cover every junction of `names`,
    starting after an instance exposing side `start` on its right.  Greedy walk: from
    the side exposed on the right, take an unused junction at that side; the next
    instance shows the junction's other side on its left, and its opposite side on its
    right.  When no junction is left at the exposed side, the walk goes on at an
    unused one (that abutment is checked twice: harmless)."""
    todo = junctions(names)
    at = {}
    for j in sorted(todo):
        for t in set(j):
            at.setdefault(t, []).append(j)
    seq, state = [], start

    def left(tok):          # next instance shows `tok` on its left
        mirrored = tok[1] == "R"
        return (tok[0], mirrored), _other(tok)

    while todo:
        cands = [j for j in at.get(state, []) if j in todo]
        if not cands:
            j = min(todo)
            # an instance showing j[0] on its right, then the junction itself
            inst, _ = left(_other(j[0]))
            seq.append(inst)
            state = j[0]
            continue

        def score(j):
            nxt = _other(j[1] if j[0] == state else j[0])
            return (-sum(1 for k in at.get(nxt, []) if k in todo and k != j), j)
        j = min(cands, key=score)
        todo.discard(j)
        partner = j[1] if j[0] == state else j[0]
        inst, state = left(partner)
        seq.append(inst)
    return seq


class _Row:
    """One row being filled left to right; a tap goes in whenever the next instance would
    leave a diffusion out of reach of the last tap."""

    def __init__(self, tap, widths):
        self.tap, self.w = tap, widths
        self.items, self.x, self.last_tap = [], 0.0, None
        self.add((tap, False))

    def add(self, inst):
        name = inst[0]
        if name == self.tap:
            self.last_tap = self.x + self.w[name] / 2
        self.items.append(inst)
        self.x = round(self.x + self.w[name], 3)

    def fits(self, inst):
        """Would `inst` and then a tap keep the two taps within 2 * REACH_UM?"""
        return self.x + self.w[inst[0]] + self.w[self.tap] / 2 - self.last_tap <= 2 * REACH_UM + 1e-9

    def push(self, inst):
        """Add inst; if it would break the tap reach, put a tap and a copy of the previous
        instance first, so the previous|inst abutment is still made (after the tap)."""
        if inst[0] != self.tap and not self.fits(inst):
            prev = self.items[-1]
            self.add((self.tap, False))
            if prev != (self.tap, False):
                self.add(prev)
        self.add(inst)


def _fill_to(row, width, fills, widths, site_w):
    """Add fillers (no diffusion) to `row` for `width` um."""
    need = round(width / site_w)
    while need > 0:
        f = next((f for f in fills if round(widths[f] / site_w) <= need), None)
        if f is None:
            raise common.FlowError(f"flow/arrays.py: no filler fits {need} site(s) (fillers {fills})")
        row.add((f, False))
        need -= round(widths[f] / site_w)


def all_pairs(names):
    """Every unordered pair of cells (a, b), a == b included, in the cell list's order."""
    return [(a, b) for i, a in enumerate(names) for b in names[i:]]


def pair_rows(pairs, tap, widths, fills, site_w):
    """Three rows (N, FS, N), column by column: each pair of cells (a, b), b in the top and
    bottom rows and a in the middle one, so a meets b across VPWR and across VGND; each
    column padded with fillers to its wider cell; a column of taps whenever the next
    column would leave a diffusion out of reach."""
    rows = [_Row(tap, widths) for _ in range(3)]
    x, last = widths[tap], widths[tap] / 2
    for a, b in pairs:
        w = max(widths[a], widths[b])
        if x + w + widths[tap] / 2 - last > 2 * REACH_UM + 1e-9:
            for r in rows:
                r.add((tap, False))
            last, x = x + widths[tap] / 2, x + widths[tap]
        for r, c in zip(rows, (b, a, b)):
            r.add((c, False))
            _fill_to(r, w - widths[c], fills, widths, site_w)
        x = round(x + w, 3)
    return rows


def group_count(names, per_group=JUNCTIONS_PER_GROUP):
    """How many groups the abutment array is checked in: its junctions in groups of at
    most `per_group`.  A count, never the machine's cores: every machine builds and checks
    the same layouts."""
    if per_group < 1:
        raise common.FlowError(f"flow/arrays.py: junctions per group {per_group}: must be >= 1")
    return max(1, -(-len(junctions(names)) // per_group))


def _fills(cells, widths):
    fills = sorted((n for n, c in cells.items() if c.kind == "fill"), key=lambda n: (-widths[n], n))
    if not fills:
        raise common.FlowError("cells/topologies.yaml: the abutment array needs a filler cell")
    return fills


def array_groups(cells, tap, widths, n_groups=1):
    """The abutment array as `n_groups` arrays checked apart: [rows of row entries] per
    group.  The junction trail (every side of every cell against every side of every
    cell) is cut into n_groups pieces that overlap by one instance, so the abutment at
    each cut is made at the start of the next piece; the pair columns (every cell
    against every cell across each rail) are shared out in order; the union of the groups
    makes every abutment of the one array (n_groups=1 is that array)."""
    names = list(cells)
    fills = _fills(cells, widths)
    site_w, _ = _site()
    pairs = all_pairs(names)
    seq = junction_trail(names, (tap, "R"))
    n = max(1, min(n_groups, len(pairs), len(seq)))
    # cut both lists where their running width passes each n-th of its total, so the
    # groups are of about one size
    cut_p = _cuts([max(widths[a], widths[b]) for a, b in pairs], n)
    cut_s = _cuts([widths[name] for name, _ in seq], n)
    groups = []
    for g in range(n):
        piece = seq[max(0, cut_s[g] - 1):cut_s[g + 1]]
        groups.append(_group_rows(piece, pairs[cut_p[g]:cut_p[g + 1]], tap, widths, fills, site_w))
    # every cell in all four orientations (N and FN in an even row, FS and S in an odd
    # one) somewhere in the array: what no group has goes into the last group
    out = groups[-1]
    for name in names:
        for parity in (0, 1):
            for my in (False, True):
                if not any((name, my) in r.items for rows in groups for r in rows[parity::2]):
                    last = max(i for i in range(len(out)) if i % 2 == parity)
                    out[last].push((name, my))
    return [_guarded(rows, tap, fills, widths, site_w) for rows in groups]


def _guarded(rows, tap, fills, widths, site_w):
    """A group's rows between two rows of taps and fillers (taps within the reach), as a
    block's rows have rows above and below: every row then shares each rail with a row
    whose taps lie within the reach of any x, so a junction of two cells wider together
    than the reach between their own row's taps (the x2 F4 C-elements are 19.68 um) is
    still tapped, as the block's tap grid taps it."""
    # padded with the rows to one length (a tap the guard needs for the reach lengthens it)
    *padded, guard = _pad_rows(list(rows) + [_Row(tap, widths)], tap, fills, widths, site_w)
    return [guard] + padded + [guard]


def _cuts(sizes, n):
    """Indices 0 = c0 <= c1 ... <= cn = len(sizes): slice k holds about sum(sizes) / n."""
    total, run, cuts = sum(sizes), 0.0, [0]
    for i, w in enumerate(sizes):
        run += w
        while len(cuts) < n and run >= total * len(cuts) / n - 1e-9:
            cuts.append(i + 1)
    cuts += [len(sizes)] * (n + 1 - len(cuts))
    return cuts


def _group_rows(seq, pairs, tap, widths, fills, site_w):
    """One group's rows: the junction instances `seq` in rows as long as its three pair rows,
    then those (they start on an unflipped row)."""
    prs = pair_rows(pairs, tap, widths, fills, site_w)
    target = max(r.x for r in prs)
    out, row = [], _Row(tap, widths)
    for inst in seq:
        if row.x >= target:
            prev = row.items[-1]
            out.append(row)
            row = _Row(tap, widths)
            if prev != (tap, False):
                row.push(prev)          # the abutment prev|inst is made in the new row
        row.push(inst)
    out.append(row)
    # the pair rows follow (N, FS, N or FS, N, FS): either way the middle row shares
    # one rail with the row below and the other with the row above
    return out + prs


def _pad_rows(out, tap, fills, widths, site_w):
    """Every row padded with fillers to one length and ended with a tap; a tap put in for
    the reach while padding lengthens that row, so pad again to the new longest row."""
    length = max(r.x + widths[tap] for r in out)
    for _ in range(10):
        padded = [_pad(r, length, fills, widths, site_w) for r in out]
        longest = max(p.x for p in padded)
        if all(abs(p.x - longest) < 1e-6 for p in padded):
            return [p.items for p in padded]
        length = longest
    raise common.FlowError("flow/arrays.py: the array's rows cannot be padded to one length "
                           f"with the fillers {fills}")


def array_context(cells, tap, widths=None):
    """Rows of row entries of the whole abutment array in one: the junction rows (every
    side of every cell against every side of every cell) and three pair rows (every cell
    against every cell across each rail); rows end in taps and are padded with fillers to
    one length."""
    return array_groups(cells, tap, widths, 1)[0]


def _pad(row, length, fills, widths, site_w):
    import copy
    r = copy.deepcopy(row)
    tap = r.tap
    k = 0
    need = round((length - widths[tap] - r.x) / site_w)
    while need > 0 and fills:
        f = next((f for f in fills if round(widths[f] / site_w) <= need), None)
        if f is None:
            break
        r.push((f, k % 2 == 1))
        k += 1
        need = round((length - widths[tap] - r.x) / site_w)
    r.add((tap, False))
    return r


def covered(placed):
    """Junctions made by a placement: {(cell, side) pairs} of horizontally abutting
    instances in each row."""
    side = {"N": ("L", "R"), "FS": ("L", "R"), "FN": ("R", "L"), "S": ("R", "L")}
    out = set()
    rows = {}
    for p in placed:
        rows.setdefault(p["row"], []).append(p)
    for r in rows.values():
        r.sort(key=lambda p: p["x0"])
        for a, b in zip(r, r[1:]):
            out.add(tuple(sorted(((a["cell"], side[a["orient"]][1]), (b["cell"], side[b["orient"]][0])))))
    return out


def build(kind, out_dir=None, gds_dir=None, rows=None, cells=None):
    """Write the context GDS `kind` (row|array) and its placement list; returns the GDS path."""
    out_dir = Path(out_dir or common.BUILD / "drc_ctx")
    cells = cells if cells is not None else common.library()
    tap = common.the_tap(cells)
    ly = db.Layout()
    ly.dbu = 0.001
    widths = {n: cell_width(_load(ly, n, gds_dir)) for n in cells} if rows is None else {}
    if rows is None:
        if kind == "row":
            rows = row_context(cells, tap)
        elif kind == "array":
            rows = array_context(cells, tap, widths=widths)
        else:
            raise common.FlowError(f"unknown context {kind!r} (row|array)")
    for name in dict.fromkeys(_entry(e)[0] for r in rows for e in r):
        _load(ly, name, gds_dir)
    top = ly.create_cell(f"ctx_{kind}")
    placed = place_rows(ly, top, rows)
    for c in [c for c in ly.top_cells() if c.cell_index() != top.cell_index()]:
        ly.prune_cell(c.cell_index(), -1)       # cells read for their width only
    path = common.write_gds(ly, out_dir / f"ctx_{kind}.gds")
    side = out_dir / f"ctx_{kind}.json"
    side.write_text(json.dumps(placed, indent=0) + "\n")
    return path


# ------------------------------------------------------------------ the batch context
def longest_rule_um():
    """The longest distance any check looks across: every distance rule of the rule table
    (rules/sky130_hv.py, um) and the latch-up reach."""
    from rules import sky130_hv as T
    return max([r.value for r in T.R.values() if r.unit == "um"] + [LATCHUP_UM])


def batch_gap():
    """Empty space (um, whole sites) between two slots of a batch: one site more than the
    longest rule distance, so no error can reach from one slot into the next."""
    site_w, _ = _site()
    return round((int(longest_rule_um() / site_w) + 1) * site_w, 3)


def build_batch(slots, out_dir, name="ctx_batch"):
    """slots: [(slot, gds folder, row entries)], each row like a row context (tap | cell |
    tap ...).  Every slot gets its own copy of each of its cells, read from its folder and
    named '<cell>__<slot>' (a checker that reports in a cell's own frame then names the
    slot), placed as one row; the slots lie side by side in that one row, batch_gap() apart,
    so the batch is as high as a row context.  Writes <out>/<name>.gds and <name>.json (the
    placed instances, each with its slot and its cell's name in the list) -> the GDS path."""
    out_dir = Path(out_dir)
    seen = set()
    for slot, _, _ in slots:
        if slot in seen or "__" in slot:
            raise common.FlowError(f"flow/arrays.py: batch slot name {slot!r} repeated or holding '__'")
        seen.add(slot)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    placed, x = [], 0.0
    for slot, gds_dir, entries in slots:
        rename = {}
        for base in dict.fromkeys(_entry(e)[0] for e in entries):
            src = db.Layout()
            gds = common.cell_gds(base, gds_dir)
            src.read(str(gds))
            c = src.cell(base)
            if c is None:
                raise common.FlowError(f"{gds}: no top cell named {base}")
            tgt = ly.create_cell(f"{base}__{slot}")
            tgt.copy_tree(c)
            tgt.flatten(-1, True)           # no shared subcells between slots
            rename[base] = tgt.name
        row = [(rename[_entry(e)[0]], _entry(e)[1]) for e in entries]
        here = place_rows(ly, top, [row], x0=x)
        for p in here:
            p["slot"], p["base"] = slot, p["cell"].rsplit("__", 1)[0]
        placed += here
        x = round(max(p["x1"] for p in here) + batch_gap(), 3)
    path = common.write_gds(ly, out_dir / f"{name}.gds")
    (out_dir / f"{name}.json").write_text(json.dumps(placed, indent=0) + "\n")
    return path


def group_name(k):
    return f"array_g{k}"


def build_groups(out_dir=None, gds_dir=None, cells=None, n_groups=None):
    """Write the abutment array's groups (ctx_array_g<k>.gds and .json, k from 0) and
    remove the files of groups beyond them (an older, larger split); returns the GDS paths."""
    out_dir = Path(out_dir or common.BUILD / "drc_ctx")
    cells = cells if cells is not None else common.library()
    tap = common.the_tap(cells)
    ly = db.Layout()
    ly.dbu = 0.001
    widths = {n: cell_width(_load(ly, n, gds_dir)) for n in cells}
    n = n_groups or group_count(list(cells))
    groups = array_groups(cells, tap, widths, n)
    paths = [build(group_name(k), out_dir, gds_dir, rows=rows, cells=cells) for k, rows in enumerate(groups)]
    keep = {p.name for p in paths} | {p.with_suffix(".json").name for p in paths}
    for old in list(out_dir.glob("ctx_array_g*.gds")) + list(out_dir.glob("ctx_array_g*.json")):
        if old.name not in keep:
            old.unlink()
    return paths


def placements(gds):
    """The placement list written beside a context GDS (empty if none)."""
    p = Path(gds).with_suffix(".json")
    return json.loads(p.read_text()) if p.exists() else []


def cell_at(placed, bbox, cell=None):
    """Names of the placed cells an error box (um) touches, e.g. 'yarcs_inv_x1 (row 0, x 0.96, N)'.
    A checker that reports in a placed cell's own frame (`cell`, the kit deck does for
    errors inside one cell) names that cell."""
    if cell and any(p["cell"] == cell for p in placed):
        return [f"{cell} (in the cell)"]
    if not bbox:
        return []
    x0, y0, x1, y1 = bbox
    return [f"{p['cell']} (row {p['row']}, x {p['x0']:.2f}, {p['orient']})" for p in placed
            if p["x0"] <= x1 and x0 <= p["x1"] and p["y0"] <= y1 and y0 <= p["y1"]]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(common.BUILD / "drc_ctx"))
    a = ap.parse_args(argv)
    for kind in ("row", "array"):
        print(build(kind, a.out))
    return 0


if __name__ == "__main__":
    sys.exit(common.cli("flow.arrays", main))
