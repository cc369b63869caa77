"""The generator's own connectivity check of a drawn cell, before its GDS becomes a product.

Conductors are the drawn layers: diffusion and tap cut into pieces by the poly (a device
does not join its source and drain), poly, licon, li1, mcon, met1; licon joins diffusion or
poly to li1, mcon joins li1 to met1 (klayout.db LayoutToNetlist, no devices).  Each probe
is a place where the cell list says a net must be: a device terminal (the gate on the
poly, the diffusion each side of it), a pin label, a rail label.  The check asks:

  - every probe lands on something drawn;
  - every net's probes lie on ONE connected piece (else the net is cut, e.g. a pin whose
    li1 misses its gate contact);
  - no piece carries two nets (a short);
  - every drawn gate (diffusion under poly) is a device of the cell list.

A failure names the cell, the net and the probes of each piece.
"""
from dataclasses import dataclass

import klayout.db as db

from rules.sky130_hv import LAYERS

CONDUCTORS = ("sd", "poly", "licon", "li1", "mcon", "met1")
VIAS = (("sd", "licon"), ("poly", "licon"), ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"))


class ConnectError(ValueError):
    """A drawn cell whose nets are not as its cell list says; names the cell and the net."""


@dataclass(frozen=True)
class Probe:
    net: str
    layer: str          # sd | poly | li1 | met1
    x: int              # nm
    y: int              # nm
    what: str           # e.g. "gate of MNB.0 (column 1)", "pin label B"

    def where(self):
        return f"{self.what} at ({self.x / 1000:g}, {self.y / 1000:g})"


def _region(ly, cell, key):
    li = ly.find_layer(*LAYERS[key])
    return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))


def label_probes(ly, cell):
    """Pin labels on li1 and rail labels on met1, as probes."""
    out = []
    for key, layer in (("li1_label", "li1"), ("met1_label", "met1")):
        li = ly.find_layer(*LAYERS[key])
        if li is None:
            continue
        for s in cell.shapes(li).each():
            if s.is_text():
                d = s.text.trans.disp
                out.append(Probe(s.text.string, layer, d.x, d.y, f"{'pin' if layer == 'li1' else 'rail'} "
                                                             f"label {s.text.string}"))
    return out


def pieces(ly, cell):
    """(LayoutToNetlist with the cell's conductors connected, {layer: Region})."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    regs = {}
    for key in ("diff", "tap", "poly", "licon", "li1", "mcon", "met1"):
        li = ly.find_layer(*LAYERS[key])
        regs[key] = l2n.make_layer(li, key) if li is not None else l2n.make_layer(key)
    regs["sd"] = (regs["diff"] + regs["tap"]) - regs["poly"]
    l2n.register(regs["sd"], "sd")
    for k in CONDUCTORS:
        l2n.connect(regs[k])
    for a, b in VIAS:
        l2n.connect(regs[a], regs[b])
    l2n.extract_netlist()
    return l2n, regs


def problems(ly, cell, probes, labels=(), name=None):
    """What is wrong with the connectivity of `cell` (a klayout.db Cell of `ly`) against
    `probes` and the cell's own labels (each name in `labels` must be labelled): a list of
    messages, empty when every net is one piece and no piece is shared."""
    name = name or cell.name
    l2n, regs = pieces(ly, cell)
    found = label_probes(ly, cell)
    out = [f"{name}: pin {n} has no label" for n in labels if n not in {p.net for p in found}]
    probes = list(probes) + found
    piece_of = {}                       # probe -> cluster id
    for p in probes:
        net = l2n.probe_net(regs[p.layer], db.Point(p.x, p.y))
        if net is None:
            out.append(f"{name}: net {p.net}: nothing drawn on {p.layer} at the {p.where()}")
        else:
            piece_of[p] = net.cluster_id
    by_net = {}
    for p, cid in piece_of.items():
        by_net.setdefault(p.net, {}).setdefault(cid, []).append(p)
    for net, parts in sorted(by_net.items()):
        if len(parts) > 1:
            desc = " | ".join(", ".join(p.where() for p in ps) for ps in
                              sorted(parts.values(), key=lambda ps: (ps[0].x, ps[0].y)))
            out.append(f"{name}: net {net} is not connected: {len(parts)} separate pieces: {desc}")
    by_piece = {}
    for p, cid in piece_of.items():
        by_piece.setdefault(cid, {}).setdefault(p.net, []).append(p)
    for cid, nets in by_piece.items():
        if len(nets) > 1:
            desc = "; ".join(f"{n}: {ps[0].where()}" for n, ps in sorted(nets.items()))
            out.append(f"{name}: nets {' and '.join(sorted(nets))} are shorted in one piece ({desc})")
    # every drawn gate is a device the probes know
    gate_probes = [p for p in probes if p.layer == "poly"]
    for g in (regs["diff"] & regs["poly"]).merged().each():
        if not any(g.inside(db.Point(p.x, p.y)) for p in gate_probes):
            b = g.bbox()
            out.append(f"{name}: a gate (diffusion under poly) at ({b.center().x / 1000:g}, "
                       f"{b.center().y / 1000:g}) is no device of the cell list")
    return out


def check(ly, cell, probes, labels=(), name=None):
    """Raise ConnectError listing every problem (see problems)."""
    bad = problems(ly, cell, probes, labels, name)
    if bad:
        raise ConnectError("drawn cell fails its connectivity check:\n    " + "\n    ".join(bad))
