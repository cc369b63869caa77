"""LEF view of the yarcs cells, read from their GDS with klayout.db.

    .venv/bin/python -m generators.lef [--gds-dir build/gds] [--out lib/lef/yarcs.lef] [--check]

Writes SITE unithv (no kit or flow file defines a 4.07 um site, so the cell LEF
carries it) and one MACRO per cell of cells/topologies.yaml:
  SIZE     from the boundary layer 235/4
  pins     inputs/outputs on li1 from the pin shapes 67/16 named by labels 67/5;
           VPWR/VGND on met1 from the rail pin shapes 68/16 named by labels 68/5;
           VPB/VNB as pins without geometry (nwell/substrate: the sky130hs tech LEF
           has no well layers), so that global_connect and write_verilog
           -include_pwr_gnd see them
  OBS      every other li1, mcon and met1 shape of the cell
All coordinates are integer database units printed with three decimals, and all
lists are sorted, so a regeneration from the same GDS is byte-identical.
--check compares with the existing file instead of writing it (exit 1 if different).
"""
import argparse
import pathlib
import sys

import klayout.db as db
import yaml

from cells.library import LibraryError, load as load_cells

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYERS = {  # GDS layer/datatype, as in rules/sky130_hv.py
    "boundary": (235, 4),
    "li1": (67, 20), "li1_pin": (67, 16), "li1_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20), "met1_pin": (68, 16), "met1_label": (68, 5),
}
USE = {"input": "SIGNAL", "output": "SIGNAL"}
DIRECTION = {"input": "INPUT", "output": "OUTPUT"}


class LefError(Exception):
    """Bad input; the message names the GDS, the cell and what is wrong."""


def _um(v):
    """Integer dbu (1 nm) -> fixed three-decimal micron text."""
    sign = "-" if v < 0 else ""
    v = abs(int(v))
    return f"{sign}{v // 1000}.{v % 1000:03d}"


def _box_um(b):
    return f"({_um(b.left)}, {_um(b.bottom)})-({_um(b.right)}, {_um(b.top)})"


def _rect(b):
    return f"RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;"


def _boxes(region):
    """Merged region -> sorted list of boxes (Manhattan shapes only), cut in horizontal
    bands at each vertex height: a vertical pin strip with a jog stays one full-width box."""
    region = region.merged()
    if not region.is_empty() and region.non_rectilinear().count():
        raise LefError("non-Manhattan shape")
    out = []
    for poly in region.each():
        for t in poly.decompose_trapezoids(db.Polygon.TD_simple):
            out.append(t.bbox())
    return sorted(out, key=lambda b: (b.left, b.bottom, b.right, b.top))


def _nets(layout, cell):
    """li1-mcon-met1 connectivity of the cell, nets named by the labels 67/5 and 68/5."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    lay = {k: l2n.make_layer(layout.layer(*LAYERS[k]), k) for k in ("li1", "mcon", "met1")}
    txt = {k: l2n.make_text_layer(layout.layer(*LAYERS[k + "_label"]), k + "_label")
           for k in ("li1", "met1")}
    for r in lay.values():
        l2n.connect(r)
    l2n.connect(lay["li1"], lay["mcon"])
    l2n.connect(lay["mcon"], lay["met1"])
    for k, t in txt.items():
        l2n.connect(lay[k], t)
    l2n.extract_netlist()
    return l2n, lay


def _named_pin_shapes(layout, cell, nets, metal, where):
    """{net name: [boxes]} of the pin shapes on `metal` (li1 or met1).

    A pin shape takes the name of the net it sits on (labels on the drawn layer,
    joined through mcon/met1), so a second pin shape of a net needs no label of its own.
    """
    l2n, lay = nets
    pin_layer = LAYERS[metal + "_pin"]
    lab = LAYERS[metal + "_label"]
    pins = db.Region(cell.begin_shapes_rec(layout.layer(*pin_layer))).merged()
    labels = sorted({it.shape().text.string for it in cell.begin_shapes_rec(layout.layer(*lab)).each()
                     if it.shape().is_text()})
    named = {}
    for poly in pins.each():
        probe = poly.decompose_trapezoids(db.Polygon.TD_htrapezoids)[0].bbox().center()
        net = l2n.probe_net(lay[metal], probe)
        name = (net.name if net is not None else "") or ""
        if not name:
            raise LefError(f"{where}: {metal} pin shape {pin_layer[0]}/{pin_layer[1]} at "
                           f"{_box_um(poly.bbox())} is on net without a label: needs exactly one label "
                           f"{lab[0]}/{lab[1]} on its net (the cell's {metal} labels {', '.join(labels) or 'none'} "
                           f"sit elsewhere: a label moved off its pin, or onto another net's shape)")
        if "," in name:
            raise LefError(f"{where}: {metal} pin shape {pin_layer[0]}/{pin_layer[1]} at "
                           f"{_box_um(poly.bbox())} is on net {name}: labels {name.replace(',', ' and ')} "
                           f"on one net (a label moved onto another net's shape, or a short); needs "
                           f"exactly one label {lab[0]}/{lab[1]} on its net")
        named.setdefault(name, db.Region()).insert(poly)
    return {n: _boxes(r) for n, r in named.items()}, pins


def cell_view(gds, name):
    """Read one cell's GDS: size, pins and obstructions, all in dbu."""
    where = f"{gds} (cell {name})"
    if not gds.is_file():
        raise LefError(f"{gds}: missing; run `.venv/bin/python -m generators.build_cells` first")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as e:
        raise LefError(f"{where}: not a readable GDS ({e})") from None
    if abs(layout.dbu - 0.001) > 1e-12:
        raise LefError(f"{where}: dbu {layout.dbu}, expected 0.001")
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{where}: no top cell named {name}")
    reg = {k: db.Region(cell.begin_shapes_rec(layout.layer(*v)))
           for k, v in LAYERS.items() if not k.endswith("_label")}
    bnd = reg["boundary"].merged()
    if bnd.count() != 1 or not bnd[0].is_box():
        raise LefError(f"{where}: boundary 235/4 must be one rectangle, found {bnd.count()} shapes")
    box = bnd[0].bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{where}: boundary 235/4 must start at (0,0), found {box}")
    nets = _nets(layout, cell)
    sig, li1_pins = _named_pin_shapes(layout, cell, nets, "li1", where)
    pwr, met1_pins = _named_pin_shapes(layout, cell, nets, "met1", where)
    # a pin shape must sit on drawn metal, or the LEF promises metal that is not there
    for lay, pins in (("li1", li1_pins), ("met1", met1_pins)):
        bare = pins - reg[lay]
        if not bare.is_empty():
            raise LefError(f"{where}: {lay} pin shape not covered by drawn {lay}: {bare.bbox()}")
    obs = {
        "li1": _boxes(reg["li1"] - li1_pins),
        "mcon": _boxes(reg["mcon"]),
        "met1": _boxes(reg["met1"] - met1_pins),
    }
    return {"w": box.width(), "h": box.height(), "sig": sig, "pwr": pwr, "obs": obs}


def _site_lines(site):
    w = round(site["width_um"] * 1000)
    h = round(site["height_um"] * 1000)
    return [f"SITE {site['name']}",
            "  CLASS CORE ;",
            "  SYMMETRY Y ;",
            f"  SIZE {_um(w)} BY {_um(h)} ;",
            f"END {site['name']}", ""]


def macro_lines(name, entry, view, site):
    """LEF lines of one macro; `entry` is the cells.library.Cell of `name`."""
    where = f"cells/topologies.yaml: {name}"
    pins = entry.pins
    h_site = round(site["height_um"] * 1000)
    w_site = round(site["width_um"] * 1000)
    if view["h"] != h_site or view["w"] % w_site:
        raise LefError(f"{where}: size {_um(view['w'])} x {_um(view['h'])} is not a whole "
                       f"number of {site['name']} sites ({_um(w_site)} x {_um(h_site)})")
    cls = {"tap": "CORE WELLTAP", "fill": "CORE SPACER"}.get(entry.kind, "CORE")
    if entry.tie:           # a placer's tie insertion looks for these classes
        levels = set(entry.tie.values())
        if len(levels) == 1:
            cls = "CORE TIEHIGH" if levels == {1} else "CORE TIELOW"
    out = [f"MACRO {name}",
           f"  CLASS {cls} ;",
           "  ORIGIN 0.000 0.000 ;",
           f"  SIZE {_um(view['w'])} BY {_um(view['h'])} ;",
           "  SYMMETRY X Y ;",
           f"  SITE {site['name']} ;"]

    def pin(pname, direction, use, layer, boxes):
        out.extend([f"  PIN {pname}", f"    DIRECTION {direction} ;", f"    USE {use} ;"])
        if boxes:
            out.extend(["    PORT", f"      LAYER {layer} ;"])
            out.extend(f"        {_rect(b)}" for b in boxes)
            out.append("    END")
        out.append(f"  END {pname}")

    for kind in ("input", "output"):
        for p in pins.get(kind, []):
            if p not in view["sig"]:
                raise LefError(f"{where}: pin {p} has no li1 pin shape 67/16 with label 67/5 "
                               f"(li1 pins found: {', '.join(sorted(view['sig'])) or 'none'})")
            pin(p, DIRECTION[kind], USE[kind], "li1", view["sig"][p])
    declared = set(pins.get("input", [])) | set(pins.get("output", []))
    extra = sorted(set(view["sig"]) - declared)
    if extra:
        raise LefError(f"{where}: GDS has li1 pins {extra} not listed in topologies.yaml")
    for p in pins.get("power", []):
        if p not in view["pwr"]:
            raise LefError(f"{where}: power pin {p} has no met1 pin shape 68/16 with label 68/5")
        pin(p, "INOUT", "GROUND" if p == "VGND" else "POWER", "met1", view["pwr"][p])
    for p in pins.get("bulk", []):
        pin(p, "INOUT", "GROUND" if p == "VNB" else "POWER", None, [])
    out.append("  OBS")
    for layer in ("li1", "mcon", "met1"):
        if view["obs"][layer]:
            out.append(f"    LAYER {layer} ;")
            out.extend(f"      {_rect(b)}" for b in view["obs"][layer])
    out.extend(["  END", f"END {name}", ""])
    return out


def render(gds_dir, root=ROOT):
    spec = yaml.safe_load((root / "spec.yaml").read_text())
    try:
        cells = load_cells(root / "cells/topologies.yaml")
    except LibraryError as e:
        raise LefError(str(e)) from None
    site = spec["row"]["site"]
    lines = ["# yarcs cell LEF, written by generators/lef.py from build/gds/*.gds; do not edit.",
             "# Use with the sky130hs tech LEF (its layer pitches equal the hvl tracks).",
             "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    lines += _site_lines(site)
    for name in sorted(cells):
        view = cell_view(pathlib.Path(gds_dir) / f"{name}.gds", name)
        lines += macro_lines(name, cells[name], view, site)
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds-dir", default=str(ROOT / "build/gds"))
    ap.add_argument("--out", default=str(ROOT / "lib/lef/yarcs.lef"))
    ap.add_argument("--check", action="store_true", help="compare, do not write")
    a = ap.parse_args(argv)
    try:
        text = render(a.gds_dir)
    except LefError as e:
        print(f"generators/lef.py: {e}", file=sys.stderr)
        return 2
    out = pathlib.Path(a.out)
    if a.check:
        same = out.is_file() and out.read_text() == text
        print(f"{out}: {'matches' if same else 'DIFFERS from'} a fresh regeneration")
        return 0 if same else 1
    # write whole-or-nothing: a failed run above leaves the old file in place
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".lef.tmp")
    tmp.write_text(text)
    tmp.replace(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
