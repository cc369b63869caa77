"""Source/drain diffusion area per net measured on a cell's GDS by geometry (klayout.db),
apart from Magic's extraction: the second opinion on hardness/drain_area.py's AD/AS sums.

  extract(gds, cell=None)          Geometry: KLayout's devices and the area per KLayout net
  cdl_areas(cell, gds, cdl=None)   {CDL net: {"n": um2, "p": um2}} and the devices, CDL-named

Layers are the rule table's (rules/sky130_hv.py LAYERS).  Source/drain diffusion is
diff not under poly, n or p by its implant (nsdm, psdm); the gate is diff under poly.
Nets are traced through licon, li1, mcon and met1; a diffusion reached by no contact (the
one between two gates of a series stack) is a net of its own.  The port nets take their
names from the text labels (li1 pins, met1 rails); the other nets are named as the CDL
names them by char/nets.py's matcher, fed KLayout's own device extraction (one MOS
device per gate: type, W, L and its gate and source/drain nets).

A net's area is the area of every source/drain diffusion shape on it, counted once:
nothing here apportions a diffusion between the devices next to it (KLayout's own AS/AD
per device, which do, are kept beside it for the record).  The bodies are not traced: a
device's bulk is VNB or VPB by its type (neither the area nor the net match reads it).
"""
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

from char.common import CharError, rel
from char.nets import Mos, cdl_names, device_names
from rules.sky130_hv import LAYERS

# the layers read (rules/sky130_hv.py names); labels are texts on the *_label layers
POLYGON_LAYERS = ("diff", "poly", "licon", "li1", "mcon", "met1", "nsdm", "psdm")
TEXT_LAYERS = ("li1_label", "met1_label")
# what each contact or label layer joins (the kit's stack: diff/poly - licon - li1 - mcon - met1)
CONNECT = (("nsd", "licon"), ("psd", "licon"), ("poly", "licon"), ("licon", "li1"), ("li1", "mcon"),
           ("mcon", "met1"), ("li1", "li1_label"), ("met1", "met1_label"))
MODEL = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}
BULK = {"n": "VNB", "p": "VPB"}


class Geometry(NamedTuple):
    gds: Path
    cell: str
    devices: list       # [Mos] on KLayout's net names; params: KLayout's as/ad/ps/pd (um2, um)
    nets: dict          # {KLayout net: {"n": um2, "p": um2}} of source/drain diffusion
    total: dict         # {"n": um2, "p": um2} of all source/drain diffusion of the cell
    shapes: dict        # {KLayout net: {"n": Region, "p": Region}} those shapes (dbu, flat)
    dbu: float


def _layout(gds, cell):
    gds = Path(gds)
    if not gds.is_file():
        raise CharError(f"{rel(gds)}: GDS missing")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise CharError(f"{rel(gds)}: not a readable GDS ({e})") from None
    if cell is None:
        tops = ly.top_cells()
        if len(tops) != 1:
            raise CharError(f"{rel(gds)}: {len(tops)} top cells, name the cell")
        return ly, tops[0]
    top = ly.cell(cell)
    if top is None:
        raise CharError(f"{rel(gds)}: no cell {cell}")
    return ly, top


def extract(gds, cell=None):
    """Geometry of `cell` (default: the only top cell) of a GDS file."""
    ly, top = _layout(gds, cell)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    reg = {}
    for key in POLYGON_LAYERS + TEXT_LAYERS:
        idx = ly.find_layer(*LAYERS[key])
        idx = ly.layer(*LAYERS[key]) if idx is None else idx     # absent: an empty layer
        reg[key] = l2n.make_text_layer(idx, key) if key in TEXT_LAYERS else l2n.make_polygon_layer(idx, key)
    diff, poly = reg["diff"], reg["poly"]
    for t, implant in (("n", "nsdm"), ("p", "psdm")):
        d = diff & reg[implant]
        reg[f"{t}sd"], reg[f"{t}gate"] = d - poly, d & poly
        l2n.register(reg[f"{t}sd"], f"{t}sd")
        l2n.register(reg[f"{t}gate"], f"{t}gate")
    for t in ("n", "p"):
        ex = db.DeviceExtractorMOS3Transistor(t)
        l2n.extract_devices(ex, {"SD": reg[f"{t}sd"], "G": reg[f"{t}gate"], "P": poly})
    for key in ("nsd", "psd", "poly", "licon", "li1", "mcon", "met1"):
        l2n.connect(reg[key])
    for a, b in CONNECT:
        l2n.connect(reg[a], reg[b])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    um2 = ly.dbu ** 2
    if circuit is None:
        raise CharError(f"{rel(gds)}: KLayout found no circuit {top.name}")
    nets, total, shapes = {}, {"n": 0.0, "p": 0.0}, {}
    for net in circuit.each_net():
        sh = {t: l2n.shapes_of_net(net, reg[f"{t}sd"], True) for t in ("n", "p")}
        a = {t: r.area() * um2 for t, r in sh.items()}
        nets[net.expanded_name()], shapes[net.expanded_name()] = a, sh
        for t in a:
            total[t] += a[t]
    # every source/drain shape lies on some net: a shape lost here would go unmeasured
    # (the drawn figure from flat booleans, apart from the netlist's deep layers)
    flat = {k: db.Region(top.begin_shapes_rec(ly.layer(*LAYERS[k]))) for k in ("diff", "poly", "nsdm", "psdm")}
    # diffusion of neither or both types would be measured wrong or not at all
    for what, odd in (("under neither nsdm nor psdm", flat["diff"] - flat["nsdm"] - flat["psdm"]),
                      ("under both nsdm and psdm", flat["diff"] & flat["nsdm"] & flat["psdm"])):
        if not odd.is_empty():
            raise CharError(f"{rel(gds)}: diff {what} in {top.name} at {odd.bbox().to_dtype(ly.dbu)} "
                            f"({odd.area() * um2:.4f} um2)")
    for t, implant in (("n", "nsdm"), ("p", "psdm")):
        drawn = ((flat["diff"] & flat[implant]) - flat["poly"]).area() * um2
        if abs(drawn - total[t]) > 1e-9:
            raise CharError(f"{rel(gds)}: {t}-diffusion {drawn:.5f} um2 drawn, {total[t]:.5f} um2 on nets")
    devs = []
    for d in circuit.each_device():
        t = d.device_class().name
        par = {p.name.lower(): d.parameter(p.id()) for p in d.device_class().parameter_definitions()}
        net = {n: d.net_for_terminal(d.device_class().terminal_id(n)).expanded_name() for n in ("S", "G", "D")}
        devs.append(Mos(d.expanded_name(), t, net["D"], net["G"], net["S"], BULK[t], round(par["w"], 4),
                        round(par["l"], 4), {**{k: par[k] for k in ("as", "ad", "ps", "pd")}, "model": MODEL[t]}))
    if not devs:
        raise CharError(f"{rel(gds)}: no MOS devices in {top.name} (diff under poly with nsdm/psdm)")
    return Geometry(Path(gds), top.name, devs, nets, total, shapes, ly.dbu)


def cdl_areas(cell, gds, cdl=None, geometry=None):
    """{"nets": {CDL net: {"n": um2, "p": um2}}, "devices": [...]} of the GDS, its nets named
    as the CDL names them.  cell: a cells.library Cell or a name with cdl given.  A net
    with diffusion that matches no CDL net keeps KLayout's name (so it is compared, not
    lost)."""
    name = cell if isinstance(cell, str) else cell.name
    geo = geometry or extract(gds, name)
    try:
        names = cdl_names(cell, geo.devices, cdl)
        dev_names = device_names(cell, geo.devices, cdl)
    except CharError as e:
        raise CharError(f"{rel(gds)}: {e}") from None
    nets = {}
    for k, a in geo.nets.items():
        n = names.get(k, k)
        cur = nets.setdefault(n, {"n": 0.0, "p": 0.0})
        for t in ("n", "p"):
            cur[t] += a[t]
    devices = [{"device": m.name, "cdl_device": dev_names[m.name], "type": m.type, "d": names.get(m.d, m.d),
                "g": names.get(m.g, m.g), "s": names.get(m.s, m.s), "w": m.w, "l": m.l,
                "as": round(m.params["as"], 6), "ad": round(m.params["ad"], 6)} for m in geo.devices]
    return {"nets": {k: {t: round(v, 6) for t, v in a.items()} for k, a in sorted(nets.items())},
            "devices": devices, "total": {t: round(v, 6) for t, v in geo.total.items()}}
