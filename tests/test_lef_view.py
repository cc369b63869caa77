"""LEF view gates: lib/lef/yarcs.lef is what generators/lef.py makes from the cells'
GDS, its li1 pins sit on the li1 tracks of spec.yaml, and every LEF pin rectangle
lies on the GDS pin shape of the same name.  A damaged copy ("a LEF pin moved off
its shape") must be caught by the equality and by the coverage check.

The checks here read the LEF with their own small parser and name the GDS pin
shapes with their own KLayout connectivity, so they do not trust generators/lef.py.
"""
import re
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from conftest import once
from products import fresh as fresh_product
from generators import lef as lefgen
from rules import sky130_hv as T_RULES

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "lib/lef/yarcs.lef"
GDS_DIR = ROOT / "build/gds"
SPEC = yaml.safe_load((ROOT / "spec.yaml").read_text())
TOPO = yaml.safe_load((ROOT / "cells/topologies.yaml").read_text())["cells"]
LOGIC = [n for n, e in TOPO.items() if e["kind"] == "logic"]
# every signal pin of every logic cell: (cell, pin)
PINS = [(n, p) for n in LOGIC for k in ("input", "output") for p in TOPO[n]["pins"].get(k, [])]
PIN_LAYERS = {"li1": ((67, 20), (67, 16), (67, 5)), "met1": ((68, 20), (68, 16), (68, 5))}


def gds(cell):
    p = GDS_DIR / f"{cell}.gds"
    return fresh_product([p], "build/gds/.done", "cells")[0]


# --- an independent LEF reader: {macro: {"size": (w, h), "pins": {pin: [(layer, x1, y1, x2, y2)]}}}
def parse_lef(text):
    macros, macro, pin, layer, in_obs = {}, None, None, None, False
    for raw in text.splitlines():
        t = raw.split("#", 1)[0].strip().rstrip(";").split()
        if not t:
            continue
        if t[0] == "MACRO":
            macro = macros.setdefault(t[1], {"size": None, "pins": {}, "dir": {}})
        elif macro is None:
            continue
        elif t[0] == "SIZE":
            macro["size"] = (float(t[1]), float(t[3]))
        elif t[0] == "PIN":
            pin, in_obs = t[1], False
            macro["pins"][pin] = []
        elif t[0] == "DIRECTION" and pin:
            macro["dir"][pin] = t[1]
        elif t[0] == "OBS":
            pin, in_obs = None, True
        elif t[0] == "LAYER":
            layer = t[1]
        elif t[0] == "RECT" and pin and not in_obs:
            macro["pins"][pin].append((layer,) + tuple(float(v) for v in t[1:5]))
        elif t[0] == "END" and len(t) > 1 and pin and t[1] == pin:
            pin = None
        elif t[0] == "END" and len(t) > 1 and t[1] in macros:
            macro, pin, in_obs = None, None, False
    return macros


def gds_pin_regions(cell, metal):
    """{net name: Region of pin shapes} of one cell; nets named by their labels."""
    drawn, pin_l, label_l = PIN_LAYERS[metal]
    layout = db.Layout()
    layout.read(str(gds(cell)))
    top = layout.cell(cell)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    li = l2n.make_layer(layout.layer(67, 20), "li")
    mc = l2n.make_layer(layout.layer(67, 44), "mc")
    m1 = l2n.make_layer(layout.layer(68, 20), "m1")
    for a in (li, mc, m1):
        l2n.connect(a)
    l2n.connect(li, mc)
    l2n.connect(mc, m1)
    l2n.connect(li, l2n.make_text_layer(layout.layer(67, 5), "lit"))
    l2n.connect(m1, l2n.make_text_layer(layout.layer(68, 5), "m1t"))
    l2n.extract_netlist()
    layer = {"li1": li, "met1": m1}[metal]
    out = {}
    for poly in db.Region(top.begin_shapes_rec(layout.layer(*pin_l))).merged().each():
        for part in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            net = l2n.probe_net(layer, part.bbox().center())
            out.setdefault(net.name if net else "", db.Region()).insert(part)
    return out


def uncovered_pins(lef_text, tol_um, only=None):
    """[(macro, pin, rect)] of LEF pin rectangles not inside the same-named GDS pin shape
    (grown by tol_um); `only`: check these macros only."""
    bad = []
    for name, m in parse_lef(lef_text).items():
        if only and name not in only:
            continue
        regions = {metal: gds_pin_regions(name, metal) for metal in PIN_LAYERS}
        for pin, rects in m["pins"].items():
            for layer, *r in rects:
                shape = regions[layer].get(pin, db.Region()).sized(round(tol_um * 1000))
                box = db.Region(db.Box(*(round(v * 1000) for v in r)))
                if not (box - shape).is_empty():
                    bad.append((name, pin, tuple(r)))
    return bad


def _landing(rects, off, pitch, h_min):
    """{(x, y0, y1)} (nm): bands of the pin's li1 union, at least h_min tall, whose two
    sides are equally far from the li1 pin track x: landing strips centred on a track."""
    r = db.Region()
    for _, x1, y1, x2, y2 in rects:
        r.insert(db.Box(*(round(v * 1000) for v in (x1, y1, x2, y2))))
    out = set()
    for poly in r.merged().each():
        for band in poly.decompose_trapezoids(db.Polygon.TD_simple):
            b = band.bbox()
            if b.height() < h_min or (b.left + b.right) % 2:
                continue
            xc = (b.left + b.right) // 2
            if (xc - off) % pitch == 0:
                out.add((xc, b.bottom, b.top))
    return out


def off_track_pins(lef_text):
    """[(macro, pin, li1 bbox centre)] of li1 pins without a landing strip centred on an
    li1 pin track (x = offset + k*pitch): a band of the pin, at least one mcon tall, whose
    sides are equally far from the track."""
    tr = SPEC["row"]["li1_pin_tracks"]
    off, pitch = round(tr["offset_um"] * 1000), round(tr["pitch_um"] * 1000)
    h_min = round(T_RULES.v("ct.1") * 1000)
    bad = []
    for name, m in parse_lef(lef_text).items():
        for pin, rects in m["pins"].items():
            li = [r for r in rects if r[0] == "li1"]
            if li and not _landing(li, off, pitch, h_min):
                xs = [x for r in li for x in (r[1], r[3])]
                bad.append((name, pin, round((min(xs) + max(xs)) / 2, 3)))
    return bad


def move_pin_rect(text, macro, pin, dx, dy=0.0):
    """The LEF text with every RECT of `pin` in `macro` moved by (dx, dy) um: the whole
    pin moved, as a hand edit or a stale LEF would move it."""
    m = re.search(rf"(MACRO {macro}\n.*?  PIN {pin}\n)(.*?)(  END {pin}\n)", text, re.S)
    assert m and "RECT" in m.group(2), f"{macro}/{pin}: no RECT in the LEF"

    def shift(r):
        x1, y1, x2, y2 = (float(r.group(i)) for i in range(1, 5))
        return f"RECT {x1 + dx:.3f} {y1 + dy:.3f} {x2 + dx:.3f} {y2 + dy:.3f} ;"
    body = re.sub(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", shift, m.group(2))
    return text[:m.start(2)] + body + text[m.end(2):]


def fresh():
    return once("lef_fresh", lambda: lefgen.render(GDS_DIR))


def committed():
    assert LEF.is_file(), f"{LEF} missing: make lef-update"
    return LEF.read_text()


def test_committed_lef_equals_regeneration():
    assert committed() == fresh(), (f"{LEF} differs from a fresh regeneration from build/gds "
                                f"(run `make lef-update` and commit it)")


def test_lef_has_every_cell_with_its_pins():
    macros = parse_lef(committed())
    assert sorted(macros) == sorted(TOPO)
    site = SPEC["row"]["site"]
    for name, entry in TOPO.items():
        m = macros[name]
        pins = entry["pins"]
        for p in pins.get("input", []):
            assert m["dir"][p] == "INPUT", (name, p)
        for p in pins.get("output", []):
            assert m["dir"][p] == "OUTPUT", (name, p)
        want = {p for k in ("input", "output", "power", "bulk") for p in pins.get(k, [])}
        assert set(m["pins"]) == want, name
        w, h = m["size"]
        assert h == site["height_um"] and round(w * 1000) % round(site["width_um"] * 1000) == 0
        if "sites" in entry:
            assert round(w / site["width_um"]) == entry["sites"], name


def test_site_defined_in_cell_lef():
    site = SPEC["row"]["site"]
    m = re.search(rf"SITE {site['name']}\n(.*?)END {site['name']}", committed(), re.S)
    assert m, f"SITE {site['name']} not defined in {LEF}"
    assert "CLASS CORE ;" in m.group(1) and "SYMMETRY Y ;" in m.group(1)
    assert f"SIZE {site['width_um']:.3f} BY {site['height_um']:.3f} ;" in m.group(1)


def test_li1_pins_on_tracks():
    assert off_track_pins(committed()) == []


def test_lef_pins_covered_by_gds_pin_shapes():
    assert uncovered_pins(committed(), SPEC["tolerances"]["lef_pin_offset_um"]) == []


# --- the damaged copies: each signal pin of each logic cell moved off its shape ------
@pytest.mark.parametrize("cell,pin", PINS)
def test_damaged_lef_pin_caught(cell, pin):
    """No move passes both checks; one grid step each way and a whole track each way are
    caught by the regeneration check and by the pin-on-shape check."""
    text, new = committed(), fresh()
    tol = SPEC["tolerances"]["lef_pin_offset_um"]
    assert move_pin_rect(text, cell, pin, 0.0) == new
    assert uncovered_pins(text, tol, only=[cell]) == []
    for dx, dy in ((0.005, 0.0), (-0.005, 0.0), (0.0, 0.005), (0.0, -0.005), (0.48, 0.0), (-0.48, 0.0)):
        damaged = move_pin_rect(text, cell, pin, dx, dy)
        assert damaged != new, f"{cell}/{pin} moved ({dx}, {dy}): equality check missed it"
        bad = uncovered_pins(damaged, tol, only=[cell])
        assert any(b[:2] == (cell, pin) for b in bad), f"{cell}/{pin} moved ({dx}, {dy}): pin-on-shape check missed it"
    print(f"caught by the LEF regeneration check and the pin-on-shape check: {cell}/{pin} moved "
          f"one grid step (each of 4 ways) and one track (both ways)")


@pytest.mark.parametrize("cell,pin", PINS)
@pytest.mark.parametrize("dx,off", [(0.0, False), (0.005, True), (-0.005, True), (0.48, False)])
def test_track_check_edges(cell, pin, dx, off):
    """The pin moved one grid step loses the landing strips it had on its tracks; moved a
    whole pitch, the same strips land on the next track (the coverage check catches that)."""
    tr = SPEC["row"]["li1_pin_tracks"]
    o, pitch = round(tr["offset_um"] * 1000), round(tr["pitch_um"] * 1000)
    h_min = round(T_RULES.v("ct.1") * 1000)

    def landing(text):
        return _landing([r for r in parse_lef(text)[cell]["pins"][pin] if r[0] == "li1"], o, pitch, h_min)
    text = committed()
    before = landing(text)
    assert before and not [b for b in off_track_pins(text) if b[:2] == (cell, pin)]
    after = landing(move_pin_rect(text, cell, pin, dx))
    d = round(dx * 1000)
    if off:
        assert not before & after, f"{cell}/{pin} moved {dx} um: landing strips {before} still on track"
    else:
        assert after == {(x + d, y0, y1) for x, y0, y1 in before}, (cell, pin, dx, before, after)


def test_lef_generator_errors_name_the_file(tmp_path):
    """A missing cell GDS gives a clear error naming the file; the old LEF is kept."""
    out = tmp_path / "yarcs.lef"
    out.write_text("old\n")
    rc = lefgen.main(["--gds-dir", str(tmp_path / "nowhere"), "--out", str(out)])
    assert rc == 2
    assert out.read_text() == "old\n"
    with pytest.raises(lefgen.LefError, match=r"nowhere/yarcs_\w+\.gds: missing"):
        lefgen.render(tmp_path / "nowhere")


def test_unlabelled_pin_shape_is_an_error(tmp_path):
    """A li1 pin shape on a net without a label cannot be named: error, not a guess."""
    C2 = LOGIC[0]
    layout = db.Layout()
    layout.read(str(gds(C2)))
    top = layout.cell(C2)
    # a lone li1 island with a pin shape and no label
    box = db.Box(-2000, 1000, -1830, 1500)
    top.shapes(layout.layer(67, 20)).insert(box)
    top.shapes(layout.layer(67, 16)).insert(box)
    path = tmp_path / f"{C2}.gds"
    layout.write(str(path))
    with pytest.raises(lefgen.LefError, match=r"pin shape 67/16 .* without a label"):
        lefgen.cell_view(path, C2)


def test_macro_class_by_kind():
    """Taps are WELLTAP, fillers SPACER, tie cells TIEHIGH / TIELOW (a placer inserting ties
    looks for these), every other cell plain CORE."""
    text = committed()
    for name, entry in TOPO.items():
        m = re.search(rf"MACRO {name}\n  CLASS ([A-Z ]+) ;", text)
        assert m, name
        want = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}.get(entry["kind"], "CORE")
        if entry.get("tie"):
            want = "CORE TIEHIGH" if set(entry["tie"].values()) == {1} else "CORE TIELOW"
        assert m.group(1) == want, (name, m.group(1))
