"""Damaged copies of the library, made by code in a tmp folder (never in the tree), and
the gates run on them.  Every damage works on any cell: what it changes is found from the
geometry (shapes at a rule's limit, contacts that are the only link of a node, pin labels)
and from the cell list, never from per-cell coordinates.  Each damage returns a short
description with the coordinates (um, cell frame) of what it changed."""
import shutil
from pathlib import Path

import klayout.db as db

from flow import arrays, common, drc, lvs, xor
from rules import sky130_hv as T

G = int(round(T.GRID * 1000))          # one grid step in dbu (1 nm)
CONDUCTORS = ("sd", "tap", "poly", "li1", "met1")
# contact layer -> (lower conductors, upper conductor)
CONTACTS = {"licon": (("sd", "tap", "poly"), "li1"), "mcon": (("li1",), "met1")}


def logic_cells():
    return [n for n, c in common.library().items() if c.kind == "logic"]


def copy_lib(dst, cells=None):
    """Copy the built library GDS (every cell of the list, or `cells`) into dst; returns dst."""
    dst = Path(dst)
    dst.mkdir(parents=True, exist_ok=True)
    for cell in cells or common.library():
        shutil.copy(common.cell_gds(cell), dst / f"{cell}.gds")
    return dst


def open_cell(lib, cell):
    ly = db.Layout()
    ly.read(str(Path(lib) / f"{cell}.gds"))
    return ly, ly.cell(cell)


def save(ly, lib, cell):
    common.write_gds(ly, Path(lib) / f"{cell}.gds")


def layer(ly, key):
    return ly.layer(*T.LAYERS[key])


def region(ly, cell, key):
    return db.Region(cell.begin_shapes_rec(layer(ly, key))).merged()


def um(b):
    return f"({b.left / 1000:.3f}, {b.bottom / 1000:.3f})-({b.right / 1000:.3f}, {b.top / 1000:.3f})"


def dbu(x):
    return int(round(x * 1000))


# ------------------------------------------------------------------ a spacing at a rule's limit
def _gap(a, b):
    """(axis, gap, a side) of two boxes facing each other across x or y with a common
    extent, else None.  side: +1 when b lies right of / above a."""
    oy = min(a.top, b.top) - max(a.bottom, b.bottom)
    ox = min(a.right, b.right) - max(a.left, b.left)
    if oy > 0 and b.left >= a.right:
        return ("x", b.left - a.right, +1)
    if oy > 0 and a.left >= b.right:
        return ("x", a.left - b.right, -1)
    if ox > 0 and b.bottom >= a.top:
        return ("y", b.bottom - a.top, +1)
    if ox > 0 and a.bottom >= b.top:
        return ("y", a.bottom - b.top, -1)
    return None


def _grown(a, axis, side, d):
    if axis == "x":
        return db.Box(a.right, a.bottom, a.right + d, a.top) if side > 0 else \
            db.Box(a.left - d, a.bottom, a.left, a.top)
    return db.Box(a.left, a.top, a.right, a.top + d) if side > 0 else \
        db.Box(a.left, a.bottom - d, a.right, a.bottom)


def spacing_candidates(ly, cell, key, rule, width_rule):
    """[(drawn box A, neighbour box B, axis, side, gap)]: pairs of drawn `key` boxes of two
    different polygons facing each other at a gap >= the rule, nearest first."""
    s_min = dbu(T.v(rule))
    merged = region(ly, cell, key)
    polys = list(merged.each())

    def poly_of(b):
        c = db.Region(b)
        return next(i for i, p in enumerate(polys) if not (db.Region(p) & c).is_empty())
    boxes = [s.box for s in cell.shapes(layer(ly, key)).each() if s.is_box()]
    owner = [poly_of(b) for b in boxes]
    h = dbu(common.load_spec()["row"]["height_um"])
    out = []
    for i, a in enumerate(boxes):
        if min(a.width(), a.height()) < dbu(T.v(width_rule)):
            continue
        if a.bottom <= 0 or a.top >= h:       # rails run on into the neighbours: leave them
            continue
        for j, b in enumerate(boxes):
            if owner[i] == owner[j]:
                continue
            g = _gap(a, b)
            if g and g[1] >= s_min:
                out.append((a, b, g[0], g[2], g[1]))
    return sorted(out, key=lambda c: (c[4], c[0].left, c[0].bottom, c[1].left, c[1].bottom))


def cut_spacing(ly, cell, key, rule, width_rule, below=True):
    """Grow one drawn `key` box towards its nearest facing neighbour (another polygon) so
    their spacing becomes rule - grid (below=True) or exactly the rule (below=False).
    Only a growth that breaks no other spacing or width of the layer is taken: KLayout's
    own space/width check of the result must see this one pair only (below) or nothing."""
    s_min = dbu(T.v(rule))
    target = s_min - G if below else s_min
    shapes = cell.shapes(layer(ly, key))
    for a, b, axis, side, gap in spacing_candidates(ly, cell, key, rule, width_rule):
        grow = _grown(a, axis, side, gap - target)
        trial = (region(ly, cell, key) + db.Region(grow)).merged()
        space = trial.space_check(s_min)
        width = trial.width_check(dbu(T.v(width_rule)))
        if width.count():
            continue
        if below:
            near = db.Region(grow).sized(s_min)
            if not space.count() or any(not near.interacting(db.Region(e.bbox())).count()
                                        for e in space.each()):
                continue
        elif space.count():
            continue
        if gap != target:
            shapes.insert(grow)
        d = T.v(rule) - T.GRID if below else T.v(rule)
        return (f"{cell.name}: {key} box {um(a)} grown {(gap - target) / 1000:.3f} um towards {um(b)}: "
                f"{rule} spacing {gap / 1000:.3f} -> {d:.3f} um")
    raise AssertionError(f"{cell.name}: no {key} pair can be brought to {rule} = {T.v(rule)} um "
                         f"without breaking another rule")


# ------------------------------------------------------------------ connectivity, contacts
def _conductors(ly, cell):
    diff = region(ly, cell, "diff")
    poly = region(ly, cell, "poly")
    return {"sd": diff - poly, "tap": region(ly, cell, "tap"), "poly": poly,
            "li1": region(ly, cell, "li1"), "met1": region(ly, cell, "met1"),
            "gate": diff & poly}


def _terminals(ly, cell, cond):
    """Polygons that matter to LVS: S/D regions, taps, poly over diff (gates), the
    polygons under a pin label and the rails."""
    out = set()
    for k in ("sd", "tap"):
        out |= {(k, i) for i in range(cond[k].count())}
    gates = cond["gate"]
    for i, p in enumerate(cond["poly"].each()):
        if db.Region(p).interacting(gates).count():
            out.add(("poly", i))
    for key, lab in (("li1", "li1_label"), ("met1", "met1_label")):
        pts = [s.text.trans.disp for s in cell.shapes(layer(ly, lab)).each() if s.is_text()]
        for i, p in enumerate(cond[key].each()):
            if any(p.inside(db.Point(q.x, q.y)) for q in pts):
                out.add((key, i))
    return out


def contacts(ly, cell):
    """[(contact layer, box, polygons it joins)] of every drawn contact."""
    cond = _conductors(ly, cell)
    polys = {k: list(cond[k].each()) for k in CONDUCTORS}
    out = []
    for key, (lows, up) in CONTACTS.items():
        for s in cell.shapes(layer(ly, key)).each():
            r = db.Region(s.bbox())
            ends = [(k, i) for k in lows + (up,) for i, p in enumerate(polys[k])
                    if not (db.Region(p) & r).is_empty()]
            out.append((key, s.bbox(), ends))
    return out, cond


def _components(nodes, edges):
    parent = {n: n for n in nodes}

    def find(a):
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a
    for e in edges:
        for a, b in zip(e, e[1:]):
            parent[find(a)] = find(b)
    return {n: find(n) for n in nodes}


def only_contacts(ly, cell):
    """[(contact layer, box)] of the contacts each of which is the only link between two
    parts of a net that both hold a device terminal or a pin: removing one leaves an open
    that LVS must see."""
    cons, cond = contacts(ly, cell)
    nodes = [(k, i) for k in CONDUCTORS for i in range(cond[k].count())]
    terms = _terminals(ly, cell, cond)
    whole = _components(nodes, [c[2] for c in cons])
    out = []
    for n, (key, box, ends) in enumerate(cons):
        if len(ends) < 2:
            continue
        part = _components(nodes, [c[2] for m, c in enumerate(cons) if m != n])
        # the contact's ends fall apart, and each side still holds a terminal
        groups = {part[e] for e in ends}
        if len(groups) < 2:
            continue
        sides = [{x for x in nodes if part[x] == g} for g in groups]
        if all(s & terms for s in sides):
            out.append((key, box))
    return sorted(out, key=lambda c: (c[0], c[1].left, c[1].bottom))


def remove_box(ly, cell, key, box):
    shapes = cell.shapes(layer(ly, key))
    for s in shapes.each():
        if s.bbox() == box:
            shapes.erase(s)
            return f"{cell.name}: {key} {um(box)} removed (the only contact of its node)"
    raise AssertionError(f"{cell.name}: no {key} box {um(box)}")


def internal_straps(ly, cell):
    """met1 shapes off the rails that join two or more contacts: internal wires."""
    h = dbu(common.load_spec()["row"]["height_um"])
    mcons = [s.bbox() for s in cell.shapes(layer(ly, "mcon")).each()]
    out = []
    for p in region(ly, cell, "met1").each():
        b = p.bbox()
        if b.bottom <= 0 <= b.top or b.bottom <= h <= b.top:
            continue
        on = [m for m in mcons if b.contains(m.center())]
        if len(on) >= 2:
            out.append((b, sorted(on, key=lambda m: (m.left, m.bottom))))
    return out


def cut_strap(ly, cell, strap, ends):
    """Cut an internal met1 strap between its first two contacts: an m1.2-wide gap that
    keeps the contacts' m1.5 enclosure where the strap is long enough, else the whole
    stretch between them (an open for LVS; DRC is not the gate asked here)."""
    gap, enc = dbu(T.v("m1.2")), dbu(T.v("m1.5"))
    a, b = ends[0], ends[1]
    horizontal = strap.width() >= strap.height()
    lo, hi = (a.right, b.left) if horizontal else (a.top, b.bottom)
    assert hi > lo, f"{cell.name}: the strap's contacts {um(a)} and {um(b)} touch"
    if hi - lo >= gap + 2 * enc:
        mid = (lo + hi) // 2
        mid -= mid % G
        c0, c1 = mid - gap // 2, mid - gap // 2 + gap
    else:
        c0, c1 = lo, hi
    cut = db.Box(c0, strap.bottom - 10, c1, strap.top + 10) if horizontal else \
        db.Box(strap.left - 10, c0, strap.right + 10, c1)
    met1 = cell.shapes(layer(ly, "met1"))
    rest = (region(ly, cell, "met1") - db.Region(cut))
    for s in list(met1.each()):
        met1.erase(s)
    met1.insert(rest)
    return f"{cell.name}: met1 strap {um(strap)} cut at {um(cut)}"


# ------------------------------------------------------------------ pin labels
def move_label(ly, cell, pin):
    """Move pin `pin`'s li1 label onto the li1 shape of another signal net (a pin of the
    cell if there is one, else any li1 shape not under a label)."""
    lab = layer(ly, "li1_label")
    li = region(ly, cell, "li1")
    texts = {s.text.string: s for s in cell.shapes(lab).each() if s.is_text()}
    assert pin in texts, f"{cell.name}: no li1 label {pin}"
    own = [p for p in li.each() if p.inside(texts[pin].text.trans.disp.to_p())]
    rails = dbu(common.load_spec()["row"]["height_um"])
    others = []
    for name, s in sorted(texts.items()):
        if name != pin:
            others.append((0, name, s.text.trans.disp.to_p()))
    for p in li.each():
        b = p.bbox()
        if p in own or b.bottom <= 0 or b.top >= rails:
            continue
        pt = p.decompose_trapezoids(db.Polygon.TD_htrapezoids)[0].bbox().center()
        if not any(p.inside(q) for _, _, q in others):
            others.append((1, "an unlabelled net", pt))
    assert others, f"{cell.name}: no other li1 net to move label {pin} onto"
    _, onto, pt = sorted(others, key=lambda o: (o[0], o[1], o[2].x, o[2].y))[0]
    old = texts[pin].text.trans.disp
    texts[pin].text = db.Text(pin, db.Trans(pt.x, pt.y))
    return (f"{cell.name}: li1 label {pin} moved from ({old.x / 1000:.3f}, {old.y / 1000:.3f}) onto "
            f"{onto} at ({pt.x / 1000:.3f}, {pt.y / 1000:.3f})")


def swap_labels(ly, cell, a, b):
    """Exchange the positions of pin labels `a` and `b` (li1 label and li1 pin layers): the
    layout's inputs swapped, every shape left where it is."""
    moved = []
    for key in ("li1_label", "li1_pin"):
        if key not in T.LAYERS:
            continue
        texts = {s.text.string: s for s in cell.shapes(layer(ly, key)).each() if s.is_text()}
        if a in texts and b in texts:
            ta, tb = texts[a].text.trans, texts[b].text.trans
            texts[a].text = db.Text(a, tb)
            texts[b].text = db.Text(b, ta)
            moved.append(key)
    assert moved, f"{cell.name}: no li1 labels {a} and {b} to swap"
    return f"{cell.name}: pin labels {a} and {b} exchanged ({', '.join(moved)})"


def asymmetric_pairs(cell):
    """[(a, b)] input pairs whose exchange changes the cell's logic (its next state or
    function at some input vector and state), from the cell's entry."""
    from char.logic import Logic
    import itertools
    lg = Logic(cell)
    out = []
    for i, j in itertools.combinations(range(len(lg.inputs)), 2):
        for vec in itertools.product((0, 1), repeat=len(lg.inputs)):
            sw = list(vec)
            sw[i], sw[j] = sw[j], sw[i]
            if any(lg.next(vec, q) != lg.next(tuple(sw), q) for q in (0, 1)):
                out.append((lg.inputs[i], lg.inputs[j]))
                break
    return out


def finger_gates(ly, cell, gen_record):
    """[(device, finger index, "nfet"|"pfet", left net, right net, gate box)] of every
    finger, matched to the drawn gates (poly over diffusion) of its row left to right from
    the generator's record (build/gds/<cell>.gen.json: the column order, each finger's
    left|right nets).  A column of a split device (diffusion splitting) crosses stacked
    strips: one gate per strip, each listed with its column's finger, the strip at the gap
    first."""
    gates = _conductors(ly, cell)["gate"]
    row_mid = dbu(common.load_spec()["row"]["height_um"]) // 2
    out = []
    for typ, below in (("nfet", True), ("pfet", False)):
        cols = {}
        for g in gates.each():
            b = g.bbox()
            if (b.center().y < row_mid) == below:
                cols.setdefault((b.left, b.right), []).append(b)
        row = [sorted(bs, key=lambda b: -b.top if below else b.bottom) for _, bs in sorted(cols.items())]
        specs = [col[1] if typ == "nfet" else col[2] for col in gen_record["order"]]
        specs = [x for x in specs if x]
        assert len(specs) == len(row), f"{cell.name}: {len(row)} {typ} gate columns drawn, {len(specs)} in the record"
        for x, strips in zip(specs, row):
            dev, rest = x.split(".", 1)
            k, nets = rest.split(":", 1)
            left, right = nets.split("|")
            for gate in strips:
                out.append((dev, int(k), typ, left, right, gate))
    return out


def _cut_diff(ly, cell, box):
    diff_l = layer(ly, "diff")
    rest = db.Region(cell.begin_shapes_rec(diff_l)).merged() - db.Region(box)
    cell.shapes(diff_l).clear()
    cell.shapes(diff_l).insert(rest)


def cut_keeper_output(ly, cell, lib_cell, gen_record):
    """Cut each keeper device's drain (its output, the node it holds) from that node: the
    diffusion removed in a strip one grid step narrower than the contact's gate spacing
    (licon.11) beside the keeper's gate, on the drain's side, so the gate keeps its
    source and the contacted diffusion beyond the strip stays the node's."""
    devs = {d.name: d for d in lib_cell.devices}
    strip = dbu(T.v("licon.11")) - G
    out = []
    for dev, k, typ, left, right, gate in finger_gates(ly, cell, gen_record):
        if dev not in lib_cell.keeper:
            continue
        drain = devs[dev].d
        assert drain in (left, right), f"{cell.name}: {dev} drain {drain} not beside its gate ({left}|{right})"
        x0 = gate.right if right == drain else gate.left - strip
        box = db.Box(x0, gate.bottom - 10, x0 + strip, gate.top + 10)
        _cut_diff(ly, cell, box)
        out.append(f"{dev} drain ({drain}) diffusion cut at {um(box)}")
    assert out, f"{cell.name}: no keeper device found in the generator's columns"
    return f"{cell.name}: " + "; ".join(out)


def folded_finger(lib_cell, ly, cell, gen_record):
    """The first finger, left to right in the n row then the p row, of a device drawn in
    two or more fingers: (device, finger index, type, left net, right net, gate box)."""
    nf = {d.name: d.nf for d in lib_cell.devices}
    for f in finger_gates(ly, cell, gen_record):
        if nf[f[0]] > 1:
            return f
    raise AssertionError(f"{cell.name}: no device of two or more fingers")


def split_strip(lib_cell, ly, cell, gen_record, strip=1):
    """Strip `strip` (0: at the gap) of the first gate column, left to right in the n row
    then the p row, of a split device: (device, finger index, type, left net, right net,
    that strip's gate box)."""
    strips = {d.name: d.strips for d in lib_cell.devices}
    seen = {}
    for f in finger_gates(ly, cell, gen_record):
        if strips[f[0]] > 1:
            i = seen[f[:3]] = seen.get(f[:3], -1) + 1
            if i == strip:
                return f
    raise AssertionError(f"{cell.name}: no split device with a strip {strip}")


def drop_finger(ly, cell, lib_cell, gen_record, pick=None):
    """One finger of a folded device dropped: the diffusion under its gate removed (the
    poly stays, over field), so that finger is no transistor and its two sides are two
    islands; the device keeps its other fingers, W short by one finger's W.  In a split
    device that finger is one strip of a gate column (finger_gates)."""
    dev, k, typ, left, right, gate = pick or folded_finger(lib_cell, ly, cell, gen_record)
    _cut_diff(ly, cell, db.Box(gate.left, gate.bottom - 10, gate.right, gate.top + 10))
    d = next(x for x in lib_cell.devices if x.name == dev)
    return (f"{cell.name}: finger {k} of {dev} ({d.nf} x {d.w / d.nf:g} um, {left}|{right}) dropped: its "
            f"channel's diffusion {um(gate)} removed")


def remove_finger_drain_contact(ly, cell, lib_cell, gen_record, pick=None):
    """Every licon of the contact on the drain side of one finger of a folded device (the
    finger folded_finger picks) removed: the drain of that finger (and of a finger sharing
    the contact) reaches its net no longer.  In a split device the finger is one strip:
    only that strip's licons go, its drain island's only contact."""
    dev, k, typ, left, right, gate = pick or folded_finger(lib_cell, ly, cell, gen_record)
    d = next(x for x in lib_cell.devices if x.name == dev)
    drain = d.d
    assert drain in (left, right), f"{cell.name}: {dev} drain {drain} not beside its gate ({left}|{right})"
    lic = layer(ly, "licon")
    diff = region(ly, cell, "diff")
    island = next(p for p in diff.each() if db.Region(p).interacting(db.Region(gate)).count())
    side = [s for s in cell.shapes(lic).each() if island.bbox().contains(s.bbox().center()) and
            db.Region(island).interacting(db.Region(s.bbox())).count() and
            ((s.bbox().left >= gate.right) if right == drain else (s.bbox().right <= gate.left))]
    assert side, f"{cell.name}: no licon on the drain side of {dev} finger {k}"
    near = min(side, key=lambda s: abs(s.bbox().center().x - gate.center().x)).bbox().center().x
    gone = [s.bbox() for s in side if s.bbox().center().x == near]
    for s in list(cell.shapes(lic).each()):
        if s.bbox() in gone:
            cell.shapes(lic).erase(s)
    return (f"{cell.name}: the drain contact ({drain}, {len(gone)} licon(s) at x {near / 1000:.3f} um) of finger {k} "
            f"of {dev} ({left}|{right}) removed")


# ------------------------------------------------------------------ the kit-cell plant
def plant_kit_cell(lib, cell, kit_shape):
    """The kit cell `kit_shape` (an xor.Shape3) copied into the library under our `cell`'s name."""
    ly = db.Layout()
    ly.read(kit_shape.source)
    src = ly.cell(kit_shape.name)
    out = db.Layout()
    out.dbu = ly.dbu
    out.create_cell(cell).copy_tree(src)
    common.write_gds(out, Path(lib) / f"{cell}.gds")
    return f"{cell}: replaced by the kit's {kit_shape.name} ({Path(kit_shape.source).name}) renamed"


def has_internal_met1(cell):
    """Does the built cell draw met1 of its own (off the rails)?"""
    ly, top = open_cell(common.GDS_DIR, cell)
    h = dbu(common.load_spec()["row"]["height_um"])
    return bool(internal_straps(ly, top)) or any(
        not (b.bbox().bottom <= 0 or b.bbox().top >= h) for b in region(ly, top, "met1").each())


def plant_edge_errors(ly, cell):
    """A square of li1 and one of diffusion, each half its width rule (li.1, hvdifftap.14),
    against both side edges of the cell, each where its layer leaves room (its spacing rule
    from every shape of the layer): errors of the kit deck and Magic (li.1) and of our deck
    (hvdifftap.14) that lie on the cell's outer edges."""
    h = dbu(common.load_spec()["row"]["height_um"])
    w = cell.bbox().width()
    out = []
    for key, width_rule, space_rule in (("li1", "li.1", "li.3"), ("diff", "hvdifftap.14", "hvdifftap.15a")):
        size = dbu(T.v(width_rule)) // 2 // G * G
        keep = dbu(T.v(space_rule))
        have = region(ly, cell, key)
        for x0 in (0, w - size):
            for y in range(keep, h - size - keep, G):
                box = db.Box(x0, y, x0 + size, y + size)
                if not have.interacting(db.Region(box).sized(keep)).count():
                    cell.shapes(layer(ly, key)).insert(box)
                    have = have + db.Region(box)
                    out.append(f"{key} {um(box)}")
                    break
            else:
                raise AssertionError(f"{cell.name}: no room for a {key} square on the edge at x {x0 / 1000:.3f}")
    return f"{cell.name}: planted " + ", ".join(out)


# ------------------------------------------------------------------ the DRC batch
# (layer, spacing rule, width rule, {checker: text its error category holds})
CUTS = [("li1", "li.3", "li.1", {"kit": "li.3", "magic": "(li.3)"}),
        ("met1", "m1.2", "m1.1", {"kit": "m1.2", "magic": "(met1.2)"})]
LIBRARY = "library"


def cut_slot(cell, rule, below):
    return f"{cell}_{rule.replace('.', '')}_{'below' if below else 'at'}"


def keeper_slot(cell):
    return f"{cell}_keeper_cut"


def planted_slot():
    return f"{common.the_tap()}_planted"


def copy_name(cell, slot):
    """The name a slot's copy of `cell` has in the batch (flow/arrays.py build_batch)."""
    return f"{cell}__{slot}"


def drc_copies(work):
    """Every damaged copy DRC must judge, made in folders under `work`:
    {slot: (gds folder, cells of the slot's row, description, or None and the error that
    stopped the damage)}.  The undamaged library (its row context), each logic cell's
    spacing cuts below and at li.3 and m1.2 (m1.2 only where the cell draws met1 of its
    own), each keeper cell's cut output, and the planted slot: a row whose tap has errors
    on both its edges, so on the slot's outer edges (flow/drc.py split_by_slot must name
    that slot only)."""
    import json
    cells = common.library()
    tap = common.the_tap(cells)
    logic = logic_cells()
    out = {LIBRARY: (common.GDS_DIR, arrays.row_context(cells, tap)[0], "the undamaged library")}

    def one(slot, cell, damage_fn, row=None):
        lib = copy_lib(Path(work) / slot)
        ly, top = open_cell(lib, cell)
        try:
            what = damage_fn(ly, top)
        except AssertionError as e:
            out[slot] = (None, None, str(e))
            return
        save(ly, lib, cell)
        out[slot] = (lib, row or [tap, cell, tap], what)

    for cell in logic:
        for key, rule, width_rule, _ in CUTS:
            if key == "met1" and not has_internal_met1(cell):
                continue
            for below in (False, True):
                one(cut_slot(cell, rule, below), cell,
                    lambda ly, top: cut_spacing(ly, top, key, rule, width_rule, below=below))
    for cell in logic:
        if cells[cell].keeper:
            rec = json.loads((common.GDS_DIR / f"{cell}.gen.json").read_text())
            one(keeper_slot(cell), cell, lambda ly, top: cut_keeper_output(ly, top, cells[cell], rec))
    # the planted slot (a logic cell between planted taps) between two clean ones: the
    # library and the first cut at the rule
    one(planted_slot(), tap, plant_edge_errors, [tap, logic[0], tap])
    slots = list(out)
    slots.insert(1, slots.pop())
    return {s: out[s] for s in slots}


def drc_batch(work):
    """drc_copies(work) judged in one batch context, each checker run once (flow/drc.py
    check_batch) -> ({slot: (passed, message, runs, description)}, the batch's placements,
    the whole runs); a copy whose damage could not be made has (None, its error, [], None)."""
    copies = drc_copies(work)
    slots = [(s, lib, row) for s, (lib, row, _) in copies.items() if lib is not None]
    judged, placed, runs = drc.check_batch(slots, Path(work) / "drc_batch")
    return ({s: (judged[s] + (what,)) if lib is not None else (None, what, [], None)
             for s, (lib, _, what) in copies.items()}, placed, runs)


# ------------------------------------------------------------------ damaged copies of a CDL
def planted_cdl(cell, out, text, what):
    """A copy of `cell`'s CDL holding `text`, written to `out`; its first lines say it is a
    deliberate test bug and what was changed.  -> out."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* DELIBERATE TEST BUG: a damaged copy of {common.library()[cell].cdl.name} made by the "
                   f"tests (tests/cases/flow/damage.py), never the cell's CDL: {what}\n" + text)
    return out


def subckt_line(text, cell):
    """(start, end) of the `.SUBCKT cell` line in a CDL text (no continuation lines)."""
    import re
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s[^\n]*$", text, re.M | re.I)
    assert m, f"{cell}: no .SUBCKT {cell} line"
    assert not text[m.end():].startswith("\n+"), f"{cell}: .SUBCKT line continued; cannot edit its ports"
    return m.start(), m.end()


def swap_subckt_ports(cell, a, b, out):
    """`cell`'s CDL with ports a and b exchanged on its .SUBCKT line (names and body
    unchanged) -> (copy, description)."""
    text = common.library()[cell].cdl.read_text()
    i, j = subckt_line(text, cell)
    head, ports = text[i:j].split()[:2], text[i:j].split()[2:]
    assert a in ports and b in ports and a != b, f"{cell}: ports {a}, {b} not both on {ports}"
    ia, ib = ports.index(a), ports.index(b)
    ports[ia], ports[ib] = b, a
    what = f"{cell}: ports {a} and {b} swapped on the .SUBCKT line ({' '.join(ports)})"
    return planted_cdl(cell, out, text[:i] + " ".join(head + ports) + text[j:], what), what


def drop_subckt_port(cell, port, out):
    """`cell`'s CDL with `port` left off its .SUBCKT line (a garbled port list)."""
    text = common.library()[cell].cdl.read_text()
    i, j = subckt_line(text, cell)
    toks = text[i:j].split()
    assert port in toks[2:], f"{cell}: no port {port}"
    what = f"{cell}: port {port} left off the .SUBCKT line"
    return planted_cdl(cell, out, text[:i] + " ".join(t for t in toks if t != port) + text[j:], what), what


def scale_device(cell, device, param, factor, out):
    """`cell`'s CDL with device's `param` (w or l) multiplied by `factor`, written with
    enough digits that the change is exact to 1e-7 um -> (copy, old, new, description)."""
    import re
    text = common.library()[cell].cdl.read_text()
    m = re.search(rf"^(X{re.escape(device)}\s.*?\b{param}=)([0-9.]+)", text, re.M | re.I)
    assert m, f"{cell}: {device} {param} not in its CDL"
    old = float(m.group(2))
    new = round(old * factor, 7)
    what = f"{cell}: {device} {param} {old} -> {new:.7f} (x{factor:.7f})"
    return planted_cdl(cell, out, text[:m.start(2)] + f"{new:.7f}" + text[m.end(2):], what), old, new, what


# ------------------------------------------------------------------ gates
def lvs_gate(lib, work, cell):
    r = lvs.lvs_cell(cell, gds=Path(lib) / f"{cell}.gds", workdir=Path(work) / f"lvs_{cell}",
                     out_spice=Path(work) / f"{cell}.lvs.spice")
    return r.passed, r.summary(), r


def lvs_gates(libs, work, cell, cdls=None):
    """lvs_gate of `cell` from each library folder of `libs` (against each CDL of `cdls`,
    default the cell's), the extractions in one Magic run -> [(passed, message, result)]
    in order; a copy whose extraction or comparison could not run raises."""
    cdls = cdls or [None] * len(libs)
    jobs = [(cell, Path(lib) / f"{cell}.gds", Path(work) / f"lvs{n}_{cell}", Path(work) / f"{cell}.{n}.lvs.spice", cdl)
            for n, (lib, cdl) in enumerate(zip(libs, cdls))]
    out = []
    for r in lvs.lvs_many(jobs, Path(work) / "magic_lvs"):
        if isinstance(r, Exception):
            raise r
        out.append((r.passed, r.summary(), r))
    return out


def xor_gate(lib, kit=None, names=None):
    equal, nearest, *_ = xor.check_library(lib, kit, names)
    return not equal, f"equal pairs: {equal}", equal
