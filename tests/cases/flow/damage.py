"""Damaged copies of the library, made by code in a tmp folder (never in the tree),
and the gates run on them.  Each damage returns a short description with the
coordinates (um, cell frame) of what it changed."""
import shutil
from pathlib import Path

import klayout.db as db

from flow import arrays, common, drc, lvs, xor
from rules import sky130_hv as T

C2 = "yarcs_c2sym_f0"
TAP = "yarcs_tap"
G = int(round(T.GRID * 1000))          # one grid step in dbu (1 nm)


def copy_lib(dst):
    """Copy the built library GDS (build/gds/yarcs_*.gds) into dst; returns dst."""
    dst = Path(dst)
    dst.mkdir(parents=True, exist_ok=True)
    for cell in (TAP, C2):
        common.cell_gds(cell)
    for f in common.GDS_DIR.glob("yarcs_*.gds"):
        shutil.copy(f, dst / f.name)
    return dst


def open_cell(lib, cell=C2):
    ly = db.Layout()
    ly.read(str(Path(lib) / f"{cell}.gds"))
    return ly, ly.cell(cell)


def save(ly, lib, cell=C2):
    ly.write(str(Path(lib) / f"{cell}.gds"))


def layer(ly, key):
    return ly.layer(*T.LAYERS[key])


def um(b):
    return f"({b.left / 1000:.3f}, {b.bottom / 1000:.3f})-({b.right / 1000:.3f}, {b.top / 1000:.3f})"


# ------------------------------------------------------------------ damages
def cut_spacing(ly, cell, key, rule):
    """Move one `key` box one grid step towards a neighbour that sits exactly at `rule`'s
    minimum spacing (horizontally), so the spacing becomes value - grid."""
    s_min = int(round(T.v(rule) * 1000))
    shapes = cell.shapes(layer(ly, key))
    boxes = [s for s in shapes.each() if s.is_box()]
    for a in boxes:
        for b in boxes:
            ba, bb = a.box, b.box
            overlap_y = min(ba.top, bb.top) - max(ba.bottom, bb.bottom)
            if overlap_y > 0 and bb.left - ba.right == s_min:
                shapes.transform(b, db.Trans(db.Vector(-G, 0)))
                return (f"{key} box {um(bb)} moved {T.GRID} um left: {rule} spacing to {um(ba)} "
                        f"now {T.v(rule) - T.GRID:.3f} um")
    raise AssertionError(f"no {key} pair at exactly {rule} = {T.v(rule)} um in {cell.name}")


def grow_npc_to_gate(ly, cell):
    """Grow the npc one grid step towards the n gates, which it clears by exactly npc.4."""
    npc = cell.shapes(layer(ly, "npc"))
    diff = db.Region(cell.shapes(layer(ly, "diff")))
    poly = db.Region(cell.shapes(layer(ly, "poly")))
    gate = diff & poly
    s = next(iter(npc.each()))
    b = s.box
    below = [g for g in gate.each() if g.bbox().top <= b.bottom]
    gap = min(b.bottom - g.bbox().top for g in below)
    assert gap == int(round(T.v("npc.4") * 1000)), f"npc clears the gate by {gap} nm, not npc.4"
    npc.replace(s, db.Box(b.left, b.bottom - G, b.right, b.top))
    return f"npc {um(b)} grown {T.GRID} um down: npc.4 to the n gates now {T.v('npc.4') - T.GRID:.3f} um"


def poly_licons(ly, cell):
    licon = cell.shapes(layer(ly, "licon"))
    diff = db.Region(cell.shapes(layer(ly, "diff"))) + db.Region(cell.shapes(layer(ly, "tap")))
    poly = db.Region(cell.shapes(layer(ly, "poly")))
    out = []
    for s in licon.each():
        r = db.Region(s.polygon)
        if not (r & poly).is_empty() and (r & diff).is_empty():
            out.append(s.box)
    return sorted(out, key=lambda b: (b.left, b.bottom))


def strap_mcons(ly, cell):
    """mcons that are not on the rails (the one mcon at each end of a met1 strap)."""
    h = int(round(common.load_spec()["row"]["height_um"] * 1000))
    out = []
    for s in cell.shapes(layer(ly, "mcon")).each():
        b = s.box
        if not (b.bottom < 0 < b.top or b.bottom < h < b.top):
            out.append(b)
    return sorted(out, key=lambda b: (b.left, b.bottom))


def remove_box(ly, cell, key, box):
    shapes = cell.shapes(layer(ly, key))
    for s in shapes.each():
        if s.is_box() and s.box == box:
            shapes.erase(s)
            return f"{key} {um(box)} removed"
    raise AssertionError(f"no {key} box {um(box)}")


def y_feedback_strap(ly, cell):
    """(met1 strap box, its two mcons) of the wire taking Y to the Y-gated devices:
    the strap whose mcon sits on the li1 shape carrying the Y pin label."""
    li = db.Region(cell.shapes(layer(ly, "li1")))
    li.merge()
    y_pts = [s.text.trans.disp for s in cell.shapes(layer(ly, "li1_label")).each()
             if s.is_text() and s.text.string == "Y"]
    assert y_pts, f"no Y label on li1 in {cell.name}"
    y_li = [p for p in li.each() if p.inside(y_pts[0]) or p.bbox().contains(y_pts[0])]
    assert y_li, "no li1 under the Y label"
    y_li = db.Region(y_li[0])
    mc = [b for b in strap_mcons(ly, cell) if not (y_li & db.Region(b)).is_empty()]
    assert mc, "no strap mcon on the Y li1"
    for s in cell.shapes(layer(ly, "met1")).each():
        if s.is_box() and s.box.contains(mc[0].center()):
            ends = [b for b in strap_mcons(ly, cell) if s.box.contains(b.center())]
            return s.box, ends
    raise AssertionError("no met1 strap over the Y mcon")


def cut_y_feedback(ly, cell):
    """Cut the Y feedback met1 strap in the middle with a m1.2-wide gap."""
    strap, ends = y_feedback_strap(ly, cell)
    assert len(ends) == 2, f"Y strap {um(strap)} has {len(ends)} mcons"
    gap = int(round(T.v("m1.2") * 1000))
    mid = (ends[0].right + ends[1].left) // 2
    mid -= mid % G
    x0, x1 = mid - gap // 2, mid - gap // 2 + gap
    assert ends[0].right < x0 and x1 < ends[1].left, "no room between the strap's mcons"
    met1 = cell.shapes(layer(ly, "met1"))
    for s in met1.each():
        if s.is_box() and s.box == strap:
            met1.erase(s)
            break
    met1.insert(db.Box(strap.left, strap.bottom, x0, strap.top))
    met1.insert(db.Box(x1, strap.bottom, strap.right, strap.top))
    return f"Y feedback met1 strap {um(strap)} cut at x = {x0 / 1000:.3f}..{x1 / 1000:.3f} um"


def plant_kit_cell(lib, kit_gds, name):
    """A kit cell copied into the library under a yarcs name."""
    ly = db.Layout()
    ly.read(str(kit_gds))
    ly.top_cell().name = name
    ly.write(str(Path(lib) / f"{name}.gds"))
    return f"{Path(kit_gds).name} planted as {name}"


# ------------------------------------------------------------------ gates
def drc_gate(lib, work, kind="row"):
    gds = arrays.build(kind, Path(work) / "ctx", lib)
    top = f"ctx_{kind}"
    runs = drc.run_all(gds, Path(work) / f"drc_{kind}", top)
    ok, msg = drc.gate(runs)
    return ok, msg, runs


def lvs_gate(lib, work, cell=C2):
    r = lvs.lvs_cell(cell, gds=Path(lib) / f"{cell}.gds", workdir=Path(work) / f"lvs_{cell}",
                     out_spice=Path(work) / f"{cell}.lvs.spice")
    return r.passed, r.summary(), r


def xor_gate(lib, kit=None):
    equal, nearest, *_ = xor.check_library(lib, kit)
    return not equal, f"equal pairs: {equal}", equal
