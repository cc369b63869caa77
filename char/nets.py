"""The nets of an extracted netlist named as the hand-written CDL names them.

Magic names a net without a label after a point of its geometry (a_485_107); the R+C
netlist splits each net into nodes (YB's a_485_107.t0, a_485_107.n2, ...).  The hardening
figures (hardness/qcrit.py, hardness/drain_area.py) are given per net of the CDL (YB, N1, ...):
this module finds which extracted net is which.

  base_net("a_485_107.t3") == "a_485_107"      the net of an R+C node
  devices(netlist, cell)                       the MOS devices of a SPICE/CDL subcircuit
  cdl_names(cell, netlist)                     {extracted net: CDL net}
  floating_gates(cell, netlist)                the devices whose gate reaches no pin and no
                                               diffusion, each named as the CDL names it

A netlist is a SPICE file or a list of Mos already read (hardness/drain_geometry.py feeds the
devices KLayout extracts from a GDS).

The match is a colour refinement over the two device graphs, LVS-style: parallel
fingers merge into one device of their total W, the ports keep their names, and every
other net takes the colour of its devices (type, W, L, which terminal) and of their other
nets, until nothing changes.  Each colour must then hold one net on each side.  LVS has
already matched the two; a net this cannot tell apart (a netlist that does not match its
CDL, or a symmetry LVS resolved by guessing) is an error naming the cell and the nets.
"""
import re
from collections import defaultdict
from pathlib import Path
from typing import NamedTuple

from char.common import CharError

_NODE_SUFFIX = re.compile(r"\.[tn]\d+$")
_MOS = {"nfet": "n", "pfet": "p"}


class Mos(NamedTuple):
    name: str
    type: str        # n | p
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    params: dict


def base_net(node):
    """The net an R+C node belongs to (Magic's extresist names nodes <net>.tK / <net>.nK)."""
    return _NODE_SUFFIX.sub("", node)


def _lines(path):
    out, cur = [], ""
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+"):
            cur += " " + raw[1:]
            continue
        if cur:
            out.append(cur)
        cur = raw
    if cur:
        out.append(cur)
    return out


def subckt(path, cell):
    """(ports, body lines) of `.subckt cell` in a SPICE or CDL file."""
    ports, body, inside = None, [], False
    for line in _lines(path):
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == cell:
            ports, inside = [t for t in tok[2:] if "=" not in t], True
            continue
        if inside and tok[0].lower().startswith(".ends"):
            break
        if inside and not tok[0].startswith("*"):
            body.append(re.sub(r"\s\*\*.*$", "", line.strip()))
    if ports is None:
        raise CharError(f"{path}: no .subckt {cell}")
    return ports, body


def devices(path, cell):
    """[Mos] of the subcircuit: every X/M line on a g5v0d10v5 model (node names as written)."""
    out = []
    for line in subckt(path, cell)[1]:
        tok = line.split()
        if tok[0][0] not in "XxMm":
            continue
        pos = [t for t in tok[1:] if "=" not in t]
        params = {k.lower(): v for k, v in (t.split("=", 1) for t in tok[1:] if "=" in t)}
        model = pos[-1] if pos else ""
        kind = next((v for k, v in _MOS.items() if k in model), None)
        if kind is None or len(pos) < 5:
            continue
        try:
            w, l = float(params["w"]), float(params["l"])
        except (KeyError, ValueError):
            raise CharError(f"{path}: {tok[0]} has no numeric w= and l=") from None
        out.append(Mos(tok[0], kind, pos[0], pos[1], pos[2], pos[3], w, l, params))
    return out


def _layout(netlist, name):
    """(devices, what to name in a message) of a netlist file or a [Mos] list."""
    if isinstance(netlist, (list, tuple)):
        return list(netlist), f"{name} (the given devices)"
    return devices(netlist, name), str(netlist)


def _graph(devs, net_of):
    """Parallel fingers merged: {(type, gate, frozenset(d, s), round(L)): total W}."""
    merged = defaultdict(float)
    for m in devs:
        key = (m.type, net_of(m.g), frozenset((net_of(m.d), net_of(m.s))), round(m.l, 4))
        merged[key] += m.w
    return [(t, g, tuple(sorted(sd)), l, round(w, 4)) for (t, g, sd, l), w in merged.items()]


def _refine(graph, ports):
    nets = {g for _, g, _, _, _ in graph} | {n for _, _, sd, _, _ in graph for n in sd}
    colour = {n: (n if n in ports else "?") for n in nets}
    for _ in range(len(nets) + 1):
        sig = defaultdict(list)
        for t, g, sd, l, w in graph:
            a, b = (sd + sd)[:2]
            sig[g].append(("g", t, l, w, tuple(sorted((colour[a], colour[b])))))
            sig[a].append(("sd", t, l, w, colour[g], colour[b]))
            if b != a:
                sig[b].append(("sd", t, l, w, colour[g], colour[a]))
            else:
                sig[a].append(("sd", t, l, w, colour[g], colour[a]))
        full = {n: repr((colour[n], sorted(map(repr, sig[n])))) for n in nets if n not in ports}
        # each distinct signature becomes a short name (the same on both sides: one refinement
        # over both graphs), so colours do not nest and grow round after round
        short = {f: f"c{i}" for i, f in enumerate(sorted(set(full.values())))}
        new = {n: (n if n in ports else short[full[n]]) for n in nets}
        if len(set(new.values())) == len(set(colour.values())):
            break
        colour = new
    return colour


def cdl_names(cell, netlist, cdl=None, strict=True):
    """{extracted net: CDL net} of the cell's netlist (R+C or LVS), the rails and ports
    included.  cell: a cells.library Cell (its CDL and ports) or a name with cdl given;
    netlist: a SPICE file or a [Mos] list (node names as written).  strict=False: a netlist
    that does not match its CDL (a damaged layout) gives the nets that still match one to
    one, the rest left out."""
    name = cell if isinstance(cell, str) else cell.name
    cdl = Path(cdl) if cdl else Path(cell.cdl)
    lay, where = _layout(netlist, name)
    sch = devices(cdl, name)
    if not lay:
        raise CharError(f"{where}: no MOS devices in .subckt {name}")
    ports = set(subckt(cdl, name)[0])
    g_lay = _graph(lay, base_net)
    g_sch = _graph(sch, lambda n: n)
    # one refinement over both graphs at once: the same colour means the same net
    tagged = [(t, ("L", g) if g not in ports else g, tuple(("L", n) if n not in ports else n for n in sd), l, w)
              for t, g, sd, l, w in g_lay]
    tagged += [(t, ("S", g) if g not in ports else g, tuple(("S", n) if n not in ports else n for n in sd), l, w)
               for t, g, sd, l, w in g_sch]
    colour = _refine(tagged, ports)
    by = defaultdict(lambda: {"L": [], "S": []})
    for n, c in colour.items():
        if isinstance(n, tuple):
            by[c][n[0]].append(n[1])
    out = {p: p for p in ports}
    bad = []
    for c, side in by.items():
        if len(side["L"]) == 1 and len(side["S"]) == 1:
            out[side["L"][0]] = side["S"][0]
        else:
            bad.append(f"layout {sorted(side['L']) or '-'} vs CDL {sorted(side['S']) or '-'}")
    if bad and strict:
        raise CharError(f"{where}: nets of {name} not matched one to one with {cdl}: " + "; ".join(sorted(bad)))
    return out


def device_names(cell, netlist, cdl=None, strict=True):
    """{extracted device name: CDL device name (without X)} through the net match:
    a device of the layout is the CDL device of its type, gate and source/drain nets
    (fingers of one CDL device share its name)."""
    name = cell if isinstance(cell, str) else cell.name
    cdl = Path(cdl) if cdl else Path(cell.cdl)
    nets = cdl_names(cell, netlist, cdl, strict)
    cdl_devs = devices(cdl, name)
    out = {}
    for m in _layout(netlist, name)[0]:
        net = lambda n: nets.get(base_net(n))
        g, d, s_ = net(m.g), net(m.d), net(m.s)
        # the CDL device of the same type, L, gate and source/drain nets; where the match
        # lost a net (a damaged layout), the one whose known nets fit, if it is the only one
        fits = [c for c in cdl_devs if c.type == m.type and round(c.l, 4) == round(m.l, 4)
                and (g is None or c.g == g)
                and (d is None or d in (c.d, c.s)) and (s_ is None or s_ in (c.d, c.s))
                and (d is None or s_ is None or {d, s_} == {c.d, c.s})]
        names = sorted({c.name.lstrip("Xx") for c in fits})
        out[m.name] = "/".join(names) if len(names) == 1 or (g and d and s_ and names) else "?"
    return out


class Floating(NamedTuple):
    device: str        # the extracted device (X7)
    type: str          # n | p
    net: str           # the extracted net its gate is on (a_110_432#)
    cdl_device: str    # the CDL device it is ("MPB"), "?" when no one join of its net matches
    cdl_net: str       # the CDL net its gate belongs on ("B"), or "?"

    def text(self, cell):
        kind = f"{self.type}fet"
        if self.cdl_device == "?":
            return (f"{cell}: gate of extracted {self.device} ({kind}) floats: its net {self.net} "
                    f"reaches no pin and no diffusion")
        return (f"{cell}: gate of {self.cdl_device} (extracted {self.device}, {kind}) is not on net "
                f"{self.cdl_net}: floating (its net {self.net} reaches no pin and no diffusion)")


# joins tried at most when naming several floating nets at once (each a refinement of a
# cell's few devices: well under a second in all)
MAX_JOINS = 2000


def floating_gates(cell, netlist, cdl=None):
    """[Floating] of the netlist's devices whose gate net reaches no port and no source or
    drain: a gate cut from its input or from the node that drives it (LVS sees only a net
    more; the simulation may still pass).  Each is named as the CDL names it: the floating
    nets are joined to other nets of the netlist, every choice in turn, and the choice under
    which the netlist matches its CDL one to one names the CDL net and the device.  An
    undamaged netlist gives []."""
    import itertools
    name = cell if isinstance(cell, str) else cell.name
    cdl = Path(cdl) if cdl else Path(cell.cdl)
    lay, _ = _layout(netlist, name)
    ports = set(subckt(cdl, name)[0])
    sd = {base_net(n) for m in lay for n in (m.d, m.s)}
    gate = {}
    for m in lay:
        gate.setdefault(base_net(m.g), []).append(m)
    loose = sorted(n for n in gate if n not in sd and n not in ports)
    if not loose:
        return []
    targets = sorted(ports | sd)
    found = None
    if len(targets) ** len(loose) <= MAX_JOINS:
        for choice in itertools.product(targets, repeat=len(loose)):
            join = dict(zip(loose, choice))
            moved = [m._replace(g=join.get(base_net(m.g), m.g)) for m in lay]
            try:
                nets = cdl_names(cell, moved, cdl)
                devs = device_names(cell, moved, cdl)
            except CharError:
                continue
            found = (join, nets, devs)
            break
    out = []
    for net in loose:
        for m in gate[net]:
            if found:
                join, nets, devs = found
                out.append(Floating(m.name, m.type, net, devs.get(m.name, "?"), nets.get(join[net], "?")))
            else:
                out.append(Floating(m.name, m.type, net, "?", "?"))
    return out
