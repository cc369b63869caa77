"""Critical charge of every sensitive drain of a cell in every stable state (spec.yaml
hardening), from its extracted R+C netlist: the measurement engine of the hardness study.

Per cell and corner two ngspice runs, one thread each, in the cell's run folder:

  states   one operating point per stable state, all states' copies in one circuit:
           every reachable (inputs, output) of char/logic.py, the inputs on the rails
           and a nodeset on the output; the output must sit within
           tolerances.hold_state_rail_frac of its level, else the state does not hold
           (an error naming the cell, state and the nodes left between the rails).
  strikes  ONE session (hardness/session.py: ngspice driven command by command, each next
           transient chosen from the last one's outcome; strikes.cmd in the run folder
           holds every command).  A terminal is an R+C node on which a device's drain or
           source diffusion sits; it is sensitive when its junction is reverse-biased in
           that state's DC solution: an n-diffusion terminal above threshold_frac x vdd
           (the strike's current flows out of the node into the body), a p-diffusion
           terminal below it (into the node from the body).  A site is a state and one
           sensitive terminal.  One circuit per state (state_<s>.cir) holds one copy of
           the cell in that state, the fan-out inverter it drives and a strike source per
           site, each at zero but the one struck, whose waveform each transient sets in
           place (`alter`: no `reset`, which reads the models again).  Every sensitive terminal is
           struck.  Magic gives every device terminal its own node, so a net's shared or
           folded drain has several, joined by li1; a node's figure is the least over its
           terminals.  Its lead (the largest AD/AS) is searched in full; each other
           terminal is struck just below the lead's first flip and searched on only when it
           flips there (hardness/qcrit.py search_follower), so the node's figure is exact
           and a terminal not below its lead is recorded as "not below".
  search   the first flip on the grid of hardening.search (hardness/search.py): the
           transient criterion first, each of its transients stopped at the output's
           crossing (ngspice `stop when`: the transient up to there is the whole run's, so
           its verdict is decided); then, in a hold state, the upset, whose first flip is
           at or above the transient's, struck first there; the lead is struck first at
           the median of the session's earlier leads, the other pulses at the main pulse's
           figure.  Every charge struck is a grid point, so a monotonic outcome gives the
           bracket a bisection of the whole grid gives, to the last digit.

Criteria: transient = the output crosses threshold_frac x vdd after the strike (every
state); upset = the output on the wrong side of it upset_ns after the strike (the holds:
a state the inputs do not force).  A vector that does not flip at q_max is reported as
such ("no flip", no number); one that flips at every tested charge is reported below
its bracket's top.  A node's figure is the minimum over its terminals, a state's the
minimum over its nodes.

Bodies: Magic's R+C netlist ties the device bodies through a resistor network (VNB.tK,
VPB.tK) that ends at the cell's own VNB/VPB label; a cell of this library holds no tap (the
tap cells do), so the network is not the path a collected charge takes to a tap, and a large
strike returning through it forward-biases junctions against kOhms (nodes near 18 V:
../shared/notes/toolchain.md).  The engine ties every device body to its ideal rail
(body="rails", the bench's VNB and VPB) and returns the strike current there.  The side run
(body_side(), `--body-side`) measures what that changes: body="netlist" keeps the network
for the devices and returns the strike at the rail (the tie alone: within
hardening.body_side.rel_max), body="netlist-return" also returns the strike into the struck
device's own body node (reported).

  .venv/bin/python -m hardness.qcrit --cell C --corner K [--out F] [--run-dir D] [--body MODE]
  .venv/bin/python -m hardness.qcrit --body-side [--out F]
"""
import argparse
import json
import math
import re
import resource
import sys
import time
from pathlib import Path

from char import logic, nets
from hardness import search
from hardness.session import Session
from char.common import (ROOT, CharError, NgspiceFailed, cell_of, corner, load_spec, model_lib,
                         prepare_run_dir, rel, run_ngspice)

OUT_DIR = ROOT / "build" / "study" / "qcrit"
RUN_DIR = ROOT / "build" / "run" / "qcrit"
SECTION = "spec.yaml hardening"
CRITERIA = ("transient", "upset")
BODY_MODES = ("rails", "netlist", "netlist-return")
# the rails of the bench: VPWR and VPB on the supply, VGND and VNB on ground
RAIL_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
DIFF_TYPE = {"n": "VNB", "p": "VPB"}


# ---------------------------------------------------------------- settings
def _num(where, v, lo=None, whole=False):
    ok = isinstance(v, (int, float)) and not isinstance(v, bool) and (not whole or float(v).is_integer())
    if not ok or (lo is not None and v <= lo):
        kind = "a whole number" if whole else "a number"
        raise CharError(f"{where}: needs {kind}{f' > {lo:g}' if lo is not None else ''}, got {v!r}")
    return int(v) if whole else float(v)


def settings(spec=None):
    """spec.yaml hardening, checked; a broken entry is named."""
    spec = spec or load_spec()
    h = spec.get("hardening")
    if not isinstance(h, dict):
        raise CharError(f"{SECTION}: section missing")
    cors = h.get("corners")
    if not isinstance(cors, list) or not cors:
        raise CharError(f"{SECTION}.corners: needs a list of corner names")
    for c in cors + list(h.get("pulse_corners") or []):
        if c not in (spec.get("corners") or {}):
            raise CharError(f"{SECTION}: corner {c!r} is not a row of spec.yaml corners")
    pulses = h.get("pulses")
    if not isinstance(pulses, list) or not pulses:
        raise CharError(f"{SECTION}.pulses: needs a list of {{name, tr_ps, tf_ps, upset_ns, tmax_ps}}")
    names = []
    for i, p in enumerate(pulses):
        where = f"{SECTION}.pulses[{i}]"
        if not isinstance(p, dict) or not isinstance(p.get("name"), str) or not re.fullmatch(r"[a-z]\w*", p["name"]):
            raise CharError(f"{where}: needs a name (lower-case word)")
        tr, tf = _num(f"{where}.tr_ps", p.get("tr_ps"), 0), _num(f"{where}.tf_ps", p.get("tf_ps"), 0)
        if tf <= tr:
            raise CharError(f"{where}: tf_ps ({tf:g}) must exceed tr_ps ({tr:g})")
        _num(f"{where}.upset_ns", p.get("upset_ns"), 0)
        _num(f"{where}.tmax_ps", p.get("tmax_ps"), 0)
        names.append(p["name"])
    if len(set(names)) != len(names):
        raise CharError(f"{SECTION}.pulses: names repeat ({names})")
    if h.get("main_pulse") not in names:
        raise CharError(f"{SECTION}.main_pulse: {h.get('main_pulse')!r} is not one of the pulses {names}")
    if not isinstance(h.get("pulse_corners"), list):
        raise CharError(f"{SECTION}.pulse_corners: needs a list of corner names")
    if not isinstance(h.get("pulse_cells"), list) or not all(isinstance(c, str) for c in h["pulse_cells"]):
        raise CharError(f"{SECTION}.pulse_cells: needs a list of cell names")
    _num(f"{SECTION}.strike_ns", h.get("strike_ns"), 0)
    thr = _num(f"{SECTION}.threshold_frac", h.get("threshold_frac"), 0)
    if thr >= 1:
        raise CharError(f"{SECTION}.threshold_frac: needs a number between 0 and 1, got {thr!r}")
    s = h.get("search")
    if not isinstance(s, dict):
        raise CharError(f"{SECTION}.search: needs q_min_fc, q_max_fc, steps")
    qmin = _num(f"{SECTION}.search.q_min_fc", s.get("q_min_fc"), 0)
    qmax = _num(f"{SECTION}.search.q_max_fc", s.get("q_max_fc"), 0)
    if qmax <= qmin:
        raise CharError(f"{SECTION}.search: q_max_fc ({qmax:g}) must exceed q_min_fc ({qmin:g})")
    _num(f"{SECTION}.search.steps", s.get("steps"), 0, whole=True)
    if not isinstance(h.get("tran_options"), str):
        raise CharError(f"{SECTION}.tran_options: needs ngspice option text")
    if not isinstance(h.get("load"), str):
        raise CharError(f"{SECTION}.load: needs a cell name")
    for k in ("references", "kit_references"):
        if not isinstance(h.get(k, []), list):
            raise CharError(f"{SECTION}.{k}: needs a list of cell names")
    return h


def pulses_at(h, corner_name, cell=None):
    """The pulses run on a cell at a corner: the main pulse everywhere, the rest at
    pulse_corners on the cells of pulse_cells (every cell when cell is None)."""
    shaped = corner_name in h["pulse_corners"] and (cell is None or cell in h["pulse_cells"])
    return [p for p in h["pulses"] if p["name"] == h["main_pulse"] or shaped]


def cells(spec=None):
    """The cells measured: the drain-area check's (every logic cell with a statetable, then
    hardening.references)."""
    from hardness import drain_area
    return drain_area.cells(spec)


# ---------------------------------------------------------------- states
def states(lg):
    """[(key, record)] of every reachable stable state: key 'ABY=010'; record: the input
    levels, the output level, 'forced' or 'hold', the criteria it is judged on and a label
    ('00', '11', 'hold Y=0 (A=1 B=0)')."""
    out = []
    for vec, q in lg.states():
        held = lg.determined(vec) is None
        key = "".join(lg.inputs) + lg.out + "=" + "".join(map(str, vec)) + str(q)
        ins = " ".join(f"{p}={v}" for p, v in zip(lg.inputs, vec))
        if held:
            label = f"hold {lg.out}={q} ({ins})"
        elif len(set(vec)) == 1 and len(vec) > 1:
            label = "".join(map(str, vec))
        else:
            label = f"{ins} ({lg.out}={q})"
        out.append((key, {"inputs": dict(zip(lg.inputs, vec)), "y": q, "kind": "hold" if held else "forced",
                          "criteria": list(CRITERIA) if held else ["transient"], "label": label}))
    return out


# ---------------------------------------------------------------- the netlist
class Dut:
    """The extracted netlist of one cell, ready to copy into a bench: its elements with
    node names, the MOS terminals, and the CDL name of every net."""

    def __init__(self, cell, netlist, cdl=None, body="rails"):
        if body not in BODY_MODES:
            raise CharError(f"body {body!r}: one of {', '.join(BODY_MODES)}")
        self.name = cell if isinstance(cell, str) else cell.name
        self.netlist = Path(netlist)
        if not self.netlist.exists():
            raise CharError(f"{rel(self.netlist)}: netlist of {self.name} missing (make extract)")
        self.ports, body_lines = nets.subckt(self.netlist, self.name)
        for p in RAIL_NODES:
            if p not in self.ports:
                raise CharError(f"{rel(self.netlist)}: .subckt {self.name} has no port {p}")
        # a netlist that no longer matches its CDL (a damaged layout) is still measured: its
        # nets that match keep the CDL's names, the rest Magic's
        try:
            self.cdl_net = nets.cdl_names(cell, self.netlist, cdl)
            self.mismatch = ""
        except CharError as e:
            self.cdl_net = nets.cdl_names(cell, self.netlist, cdl, strict=False)
            self.mismatch = str(e)
        self.cdl_dev = nets.device_names(cell, self.netlist, cdl, strict=False)
        self.elements = []        # (name, [nodes], rest of the line)
        self.terminals = {}       # (node, type) -> [(device, role)]
        self.area = {}            # (node, type) -> the AD/AS Magic gives its device terminals (um2)
        self.body_of = {}         # device -> its body node in the netlist
        for line in body_lines:
            tok = line.split()
            head = tok[0][0].upper()
            if head in "XM":
                pos = [t for t in tok[1:] if "=" not in t]
                model = pos[-1]
                typ = "n" if "nfet" in model else "p" if "pfet" in model else None
                if typ is None:
                    raise CharError(f"{rel(self.netlist)}: {tok[0]} is not a g5v0d10v5 device ({model})")
                d, g, s, b = pos[:4]
                self.body_of[tok[0]] = b
                node_b = DIFF_TYPE[typ] if body == "rails" else b
                self.elements.append((tok[0], [d, g, s, node_b], " ".join(tok[5:])))
                props = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
                for node, role in ((d, "d"), (s, "s")):
                    self.terminals.setdefault((node, typ), []).append((tok[0], role))
                    self.area[(node, typ)] = self.area.get((node, typ), 0.0) + _area(props.get(f"a{role}"))
            elif head in "RC":
                self.elements.append((tok[0], tok[1:3], " ".join(tok[3:])))
            else:
                raise CharError(f"{rel(self.netlist)}: element {tok[0]} of {self.name} not known to the "
                                f"strike bench (X, M, R, C)")
        self._node_ids = {}
        self.body_mode = body

    def net(self, node):
        """CDL name of the net an R+C node belongs to."""
        base = nets.base_net(node)
        return self.cdl_net.get(base, base)

    def described(self, net):
        """A net for a message: its CDL name, or (a net the CDL match lost) Magic's name and
        the devices it drives and sits on."""
        if net in self.cdl_net.values():
            return net
        gates, sd = [], []
        for name, nodes, _ in self.elements:
            if name in self.body_of:
                dev = f"{name} ({self.cdl_dev.get(name, '?')})"
                if nets.base_net(nodes[1]) == net:
                    gates.append(dev)
                if net in (nets.base_net(nodes[0]), nets.base_net(nodes[2])):
                    sd.append(dev)
        return f"{net} (gate of {', '.join(gates) or 'none'}; diffusion of {', '.join(sd) or 'none'})"

    def candidate_terminals(self):
        """(node, type) of every diffusion terminal not on a rail, sorted."""
        return sorted(t for t in self.terminals if self.net(t[0]) not in RAIL_NODES)

    def node_id(self, node):
        return self._node_ids.setdefault(node, f"{len(self._node_ids)}")

    def copy(self, tag, port_nodes):
        """Lines of one copy: element names and inner nodes suffixed by tag, the ports on
        port_nodes; returns (lines, node renamer)."""
        def ren(n):
            if n in port_nodes:
                return port_nodes[n]
            return f"{tag}_{self.node_id(n)}"
        lines = [f"{name}_{tag} " + " ".join(ren(n) for n in nodes) + f" {rest}" for name, nodes, rest in self.elements]
        return lines, ren


def _area(text):
    """An AD/AS value of Magic's netlist in um2 (0 where none is written)."""
    try:
        return float(text) if text else 0.0
    except ValueError:
        return 0.0


def representatives(dut, sens):
    """Each sensitive node's lead per state and diffusion type: its terminal of that (net,
    type) with the largest AD/AS (ties: the first by name).  Magic's R+C netlist gives every
    device its own terminal node, so a net whose diffusion is shared by several devices, or
    folded into several islands, has several terminals, joined by li1.  Returns (the leads'
    sens entries, {(state, lead, type): [the node's other sensitive terminals]})."""
    groups = {}
    for item in sens:
        key, node, typ, _ = item
        groups.setdefault((key, dut.net(node), typ), []).append(item)
    out, stands = [], {}
    for items in groups.values():
        rep = min(items, key=lambda it: (-round(dut.area.get((it[1], it[2]), 0.0), 6), it[1]))
        out.append(rep)
        stands[(rep[0], rep[1], rep[2])] = sorted(it[1] for it in items if it is not rep)
    order = {id(it): i for i, it in enumerate(sens)}
    out.sort(key=lambda it: order[id(it)])
    return out, stands


def load_subckt(h, run_dir):
    """The fan-out load: the extracted netlist of hardening.load staged in the run folder
    (ngspice reads Magic's trailing '**' notes as parameters: they are dropped)."""
    name = h["load"]
    path = ROOT / "build" / "ext" / f"{name}.rc.spice"
    if not path.exists():
        raise CharError(f"{rel(path)}: netlist of the load {name} ({SECTION}.load) missing (make extract)")
    ports, body = nets.subckt(path, name)
    for p in ("A", "Y", *RAIL_NODES):
        if p not in ports:
            raise CharError(f"{rel(path)}: the load {name} has no port {p} ({SECTION}.load)")
    text = [f"* the fan-out load: {rel(path)}", f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"]
    out = Path(run_dir) / "load.spice"
    out.write_text("\n".join(text) + "\n")
    return out, name, ports


def _ports_of_state(dut, lg, st, tag):
    nodes = dict(RAIL_NODES)
    for p, v in st["inputs"].items():
        nodes[p] = "vpwr" if v else "0"
    nodes[lg.out] = f"{tag}_out"
    return nodes


def _load_line(tag, out_node, load_name, load_ports):
    nodes = {"A": out_node, "Y": f"{tag}_lo", **RAIL_NODES}
    return f"XL_{tag} " + " ".join(nodes[p] for p in load_ports) + f" {load_name}"


def _header(title, cor, options):
    return [f"* {title}", f".lib {model_lib()} {cor['models']}", f".temp {cor['temp_c']}",
            f".option {options}", f"VDD vpwr 0 {float(cor['vdd']):g}"]


# ---------------------------------------------------------------- DC states
def dc_states(dut, lg, cor, h, run_dir, spec):
    """{state key: {R+C node: volts}} of every stable state (one op, all states in one
    circuit); the output must hold its level (tolerances.hold_state_rail_frac)."""
    vdd = float(cor["vdd"])
    load_path, load_name, load_ports = load_subckt(h, run_dir)
    lines = _header(f"yarcs strike bench, DC states: {dut.name} at {cor['name']}", cor, "")
    lines.append(f".include {load_path.name}")
    sts = states(lg)
    probes = {}
    nodes_all = sorted({n for _, nodes, _ in dut.elements for n in nodes})
    for i, (key, st) in enumerate(sts):
        tag = f"s{i}"
        ports = _ports_of_state(dut, lg, st, tag)
        body, ren = dut.copy(tag, ports)
        lines += [f"* state {key} ({st['label']})", *body, _load_line(tag, ports[lg.out], load_name, load_ports),
                  f".nodeset v({ports[lg.out]})={st['y'] * vdd:g}"]
        probes[key] = {n: ren(n) for n in nodes_all if ren(n) not in ("0", "vpwr")}
    lines += [".control", "op"]
    for i, (key, _) in enumerate(sts):
        for n, node in probes[key].items():
            lines.append(f'echo "DC {key} {n} $&v({node})"')
    lines += [".endc", ".end"]
    deck = Path(run_dir) / "states.cir"
    deck.write_text("\n".join(lines) + "\n")
    out = run_ngspice(deck, run_dir)
    volts = {key: {} for key, _ in sts}
    for line in out.splitlines():
        m = re.match(r"^DC (\S+) (\S+) (\S+)$", line.strip())
        if m and m.group(1) in volts:
            try:
                volts[m.group(1)][m.group(2)] = float(m.group(3))
            except ValueError:
                raise CharError(f"{rel(deck)}: no DC value of {m.group(2)} in state {m.group(1)}") from None
    frac = float(spec["tolerances"]["hold_state_rail_frac"])
    for key, st in sts:
        v = volts[key]
        if lg.out not in v:
            raise CharError(f"{rel(deck)}: no DC solution of {dut.name} in state {key}")
        want = st["y"] * vdd
        if not holds(v[lg.out], st["y"], vdd, frac):
            mid = [dut.described(n) for n in sorted({dut.net(n) for n, x in v.items() if frac * vdd < x < (1 - frac) * vdd})]
            raise CharError(
                f"{dut.name} at {cor['name']}: state {key} ({st['label']}) does not hold: {lg.out} = "
                f"{v[lg.out]:.3f} V at DC, not within {frac:g} x vdd of {want:g} V; node(s) between the rails: "
                f"{', '.join(mid) or 'none'} (see {rel(deck)})")
    return sts, volts


def holds(v_out, level, vdd, frac):
    """The output at DC within frac x vdd of its state's level (tolerances.hold_state_rail_frac)."""
    return abs(v_out - level * vdd) <= frac * vdd


def reverse_biased(typ, v, vdd, thr):
    """A diffusion terminal's junction is reverse-biased: n above, p below thr x vdd."""
    return v > thr * vdd if typ == "n" else v < thr * vdd


def sensitive(dut, sts, volts, vdd, thr):
    """[(state key, node, type, volts)] of every reverse-biased diffusion terminal."""
    out = []
    for key, _ in sts:
        for node, typ in dut.candidate_terminals():
            v = volts[key].get(node)
            if v is None:
                raise CharError(f"{dut.name}: no DC value of terminal {node} in state {key}")
            if reverse_biased(typ, v, vdd, thr):
                out.append((key, node, typ, v))
    return out


# ---------------------------------------------------------------- the strike session
def state_circuit(dut, lg, cor, h, run_dir, st, key, sites, s_idx):
    """The circuit of one state's sites (a site: a sensitive terminal of one diffusion
    type): the cell in that state, its fan-out load and one strike source per site (IS<k>
    on site k's terminal), each at zero until its own transients set it (`alter`).  A
    current source at zero adds nothing to the circuit's equations, so each site's
    transients are those of a circuit holding its source alone; the circuit (and the
    models of its devices) is read once per state, not once per site.
    sites: [(k, terminal, type)].  Returns (its file in the run folder, the output node)."""
    vdd = float(cor["vdd"])
    load_path, load_name, load_ports = load_subckt(h, run_dir)
    tag = f"s{s_idx}"
    ports = _ports_of_state(dut, lg, st, tag)
    body, ren = dut.copy(tag, ports)
    ts = float(h["strike_ns"])
    lines = _header(f"yarcs strike bench: {dut.name} at {cor['name']}, state {key} ({st['label']}): "
                    f"{len(sites)} site(s)", cor, h["tran_options"])
    lines += [f".include {load_path.name}", *body, _load_line(tag, ports[lg.out], load_name, load_ports)]
    for k, node, typ in sites:
        t = ren(node)
        # n: out of the node into the body; p: into the node from the body.  The body is the
        # ideal rail, or (body="netlist-return") the struck device's own body node
        if dut.body_mode == "netlist-return":
            ret = ren(dut.body_of[dut.terminals[(node, typ)][0][0]])
        else:
            ret = "0" if typ == "n" else "vpwr"
        src = f"EXP(0 0 {ts:g}n 5p {ts:g}n 50p)"
        lines += [f"* site {k}: {typ} terminal {node} ({dut.net(node)})",
                  f"IS{k} {t} {ret} {src}" if typ == "n" else f"IS{k} {ret} {t} {src}"]
    lines += [f".nodeset v({ports[lg.out]})={st['y'] * vdd:g}", ".end"]
    path = Path(run_dir) / f"state_{s_idx}.cir"
    path.write_text("\n".join(lines) + "\n")
    return path, ports[lg.out]


class Striker:
    """The transients of one site in the session: strike(j, pulse, stop) runs the transient
    at grid point j of spec.yaml hardening.search and returns (crossed, upset, stopped).
    crossed: the output crossed threshold_frac x vdd after the strike (the transient
    criterion); upset: it sits on the wrong side of it upset_ns after the strike (None when
    the run stopped); stop: end the transient at the crossing (ngspice `stop when`), whose
    verdict is then decided: the transient up to that point is the whole run's."""

    def __init__(self, session, h, cor, y, out_node, where, source="is0"):
        self.s, self.h, self.y, self.o, self.where, self.src = session, h, y, out_node, where, source.lower()
        self.thr = float(h["threshold_frac"]) * float(cor["vdd"])
        s = h["search"]
        self.qmin, self.qmax, self.n = float(s["q_min_fc"]) * 1e-15, float(s["q_max_fc"]) * 1e-15, 2 ** int(s["steps"])
        self.runs = []              # (pulse, j, crossed, upset, stopped)

    def q(self, j):
        return search.grid_q(j, self.qmin, self.qmax, self.n)

    def strike(self, j, pulse, stop):
        t_end = (float(self.h["strike_ns"]) + float(pulse["upset_ns"])) * 1e-9
        below = self.y == 1           # the output falls from 1 or rises from 0
        rel_op = "lt" if below else "gt"
        # the source's waveform altered in place: a `reset` (what alterparam needs) re-reads
        # the circuit and its models and cost more than a whole transient
        tr, tf, ts = float(pulse["tr_ps"]) * 1e-12, float(pulse["tf_ps"]) * 1e-12, float(self.h["strike_ns"]) * 1e-9
        cmd = [f"alter @{self.src}[exp] = [ 0 {self.q(j) / (tf - tr):.12e} {ts:.9e} {tr:.9e} {ts:.9e} {tf:.9e} ]"]
        if stop:
            cmd.append(f"stop when v({self.o}) {rel_op} {self.thr:.9g}")
        cmd += [f"tran 1p {t_end:.6e} 0 {float(pulse['tmax_ps']):g}p",
                "let tlast = time[length(time) - 1]",
                f"let ex = {'vecmin' if below else 'vecmax'}(v({self.o}))",
                f"let crossed = ex {rel_op} {self.thr:.9g}",
                f"let upset = v({self.o})[length(time) - 1] {rel_op} {self.thr:.9g}",
                "let stopped = tlast lt " + f"{t_end * (1 - 1e-6):.9e}",
                'echo "RUN $&crossed $&upset $&stopped $&tlast"']
        cmd += ["delete all", "destroy all"] if stop else ["destroy all"]
        out = self.s.send(cmd)
        got = [l.split()[1:] for l in out.splitlines() if l.startswith("RUN ")]
        if len(got) != 1 or len(got[0]) != 4:
            raise CharError(f"{self.where}: transient at {self.q(j) * 1e15:.4g} fC ({pulse['name']} pulse) gave no "
                            f"result (log {rel(self.s.log_path)})")
        try:
            crossed, upset, stopped = (float(x) > 0.5 for x in got[0][:3])
            tlast = float(got[0][3])
        except ValueError:
            raise CharError(f"{self.where}: transient at {self.q(j) * 1e15:.4g} fC ({pulse['name']} pulse): "
                            f"unreadable result {got[0]} (log {rel(self.s.log_path)})") from None
        # a transient ends at its window's end, or (stop) at its crossing: anything else
        # (an abort ngspice did not name) has no verdict
        if stopped and not (stop and crossed):
            raise CharError(f"{self.where}: transient at {self.q(j) * 1e15:.4g} fC ({pulse['name']} pulse) stopped "
                            f"at {tlast * 1e9:.4f} ns of {t_end * 1e9:g} ns without a crossing (log "
                            f"{rel(self.s.log_path)})")
        self.runs.append((pulse["name"], j, crossed, None if stopped else upset, stopped))
        return crossed, (None if stopped else upset), stopped

    def done(self):
        """The site's source back at zero: the next site of the state strikes alone."""
        ts = float(self.h["strike_ns"]) * 1e-9
        self.s.send([f"alter @{self.src}[exp] = [ 0 0 {ts:.9e} 5e-12 {ts:.9e} 5e-11 ]"])


def search_site(striker, pulse, criteria, seed=None, step=None):
    """{criterion: (grid index of the first flip (n + 1: no flip at q_max), True)} of one
    site and pulse.  The transient criterion first, each transient stopped at its crossing;
    then the upset (a hold state), whose first flip is at or above the transient's (an
    output that never crossed cannot sit on the wrong side), struck first at the
    transient's own first flip (where most upsets of a node struck through the feedback
    lie), then a few grid points above it, then by bisection.  seed: {criterion: grid
    index} to strike first (the main pulse's figures for the other pulses)."""
    n = striker.n
    seed = seed or {}
    jt, _ = search.first_flip(lambda j: striker.strike(j, pulse, stop=True)[0], n, seed=seed.get("transient"),
                              step=step or 1)
    out = {"transient": (jt, True)}
    if "upset" in criteria:
        if jt > n:
            out["upset"] = (n + 1, True)          # q_max never crossed: it cannot upset there
        else:
            s_u = seed.get("upset")
            s_u = jt if s_u is None or s_u < jt else s_u
            ju, _ = search.first_flip(lambda j: striker.strike(j, pulse, stop=False)[1], n, lo=jt - 1,
                                      seed=s_u, step=step if s_u != jt and step else UPSET_STEP)
            out["upset"] = (ju, True)
    return out


def search_follower(striker, pulse, criteria, lead):
    """Another terminal of a node whose lead terminal (`lead`: its search_site result at
    this pulse) is known: the node's figure is the least over its terminals, so this one
    needs its own figure only where it lies below the lead's.  Struck once just below the
    lead's first flip (per criterion): no flip there puts its own first flip at or above
    the lead's ((lead's index, False): "not below"); a flip there is searched on down to
    its own first flip ((index, True)).  Either way the node's least first flip is exact."""
    n = striker.n
    out = {}
    jl = lead["transient"][0]
    f_t = lambda j: striker.strike(j, pulse, stop=True)[0]  # noqa: E731
    if jl > n:                                 # the lead never flips: does this one, at q_max?
        if f_t(n):
            out["transient"] = (search.first_flip(f_t, n, hi=n, seed=n - 1, step=1)[0], True)
        else:
            out["transient"] = (n + 1, True)
    elif jl <= 1 or not f_t(jl - 1):          # the grid's first point, or no flip just below the lead
        out["transient"] = (jl, False)
    else:
        out["transient"] = (search.first_flip(f_t, n, hi=jl - 1, seed=jl - 2, step=1)[0], True)
    if "upset" in criteria:
        jul = lead["upset"][0]
        jt, exact = out["transient"]
        # charges below its first crossing cannot upset it
        lo = min(jt, n + 1) - 1 if exact else max(jl - 1, 0)
        f_u = lambda j: striker.strike(j, pulse, stop=False)[1]  # noqa: E731
        if lo >= n:
            out["upset"] = (n + 1, True)
        elif jul > n:
            out["upset"] = (search.first_flip(f_u, n, lo=lo, hi=n, seed=n - 1, step=1)[0], True) if f_u(n) \
                else (n + 1, True)
        elif jul - 1 <= lo or not f_u(jul - 1):
            out["upset"] = (jul, False)
        else:
            out["upset"] = (search.first_flip(f_u, n, lo=lo, hi=jul - 1, seed=jul - 2, step=1)[0], True)
    return out


# the upset's gallop out of its seed: one run just above the transient's first flip
# catches the upsets a few grid points above it (most strikes through the feedback), a
# bisection the rest (a strike on the output itself, whose upset lies far above)
UPSET_STEP = 4
# a pulse seeded from the main pulse's figure of its site; a node's lead from the median
# of the session's earlier leads (the grid points of one cell's leads spread over about
# 200: a gallop of 16 reaches most in two or three runs)
PULSE_STEP = 8
LEARN_STEP = 16


def child_cpu():
    """CPU seconds of this process's finished children (ngspice runs one at a time here)."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _result(found, striker, lead=None):
    """A vector's record of one pulse from its (first-flip grid index, exact); not exact:
    a terminal not below its node's lead (`lead`), whose own figure was not sought."""
    j, exact = found
    n = striker.n
    if not exact:
        return {"result": "not below", "qcrit_fc": None, "lead": lead,
                "bracket_fc": [round(striker.q(j - 1) * 1e15, 4) if j > 1 else None, None]}
    if j > n:
        return {"result": "no flip", "qcrit_fc": None, "bracket_fc": [round(striker.qmax * 1e15, 4), None]}
    if j <= 1:
        return {"result": "below", "qcrit_fc": None, "bracket_fc": [None, round(striker.q(j) * 1e15, 6)]}
    lo, hi = striker.q(j - 1) * 1e15, striker.q(j) * 1e15
    return {"result": "flip", "qcrit_fc": round(math.sqrt(lo * hi), 4), "bracket_fc": [round(lo, 4), round(hi, 4)]}


# ---------------------------------------------------------------- one cell, one corner
def measure(cell, netlist, corner_name, run_dir, spec=None, cdl=None, body="rails", only=None, pulse_names=None):
    """Every vector of one cell at one corner: the result record (see write()).
    only: [(state key, terminal, criterion)] to strike (a subset: the body side run; each
    its own full search); pulse_names: these pulses only (default: the corner's)."""
    spec = spec or load_spec()
    h = settings(spec)
    cor = corner(corner_name, spec)
    cell_obj = cell_of(cell) if isinstance(cell, str) else cell
    lg = logic.Logic(cell_obj)
    if lg.kind not in ("comb", "seq"):
        raise CharError(f"{cell_obj.name}: a {lg.kind} cell has no states to strike")
    run_dir = prepare_run_dir(run_dir)
    dut = Dut(cell_obj, netlist, cdl, body)
    vdd = float(cor["vdd"])
    t0, c0 = time.process_time(), child_cpu()
    sts, volts = dc_states(dut, lg, cor, h, run_dir, spec)
    sens = sensitive(dut, sts, volts, vdd, float(h["threshold_frac"]))
    sens_all = [[key, node, typ, round(v, 6)] for key, node, typ, v in sens]
    st_of = dict(sts)
    # every sensitive terminal is struck; each node's lead (its largest AD/AS) first, its
    # other terminals after it, each needing its own figure only below the lead's
    leads, others = representatives(dut, sens)
    lead_of, ordered = {}, []
    for key, node, typ, _ in leads:
        ordered.append((key, node, typ))
        lead_of[(key, node, typ)] = None
        for other in others[(key, node, typ)]:
            ordered.append((key, other, typ))
            lead_of[(key, other, typ)] = node
    pick = None if only is None else set(map(tuple, only))
    sites = {}
    for key, node, typ in ordered:
        crits = [c for c in st_of[key]["criteria"] if pick is None or (key, node, c) in pick]
        if crits:
            sites[(key, node, typ)] = crits
    if only is not None:                        # a subset: each site its own figure, searched in full
        lead_of = {site: None for site in lead_of}
    if not sites:
        raise CharError(f"{cell_obj.name} at {corner_name}: no sensitive terminal in any state")
    pulses = pulses_at(h, corner_name, cell_obj.name)
    if pulse_names is not None:
        pulses = [p for p in h["pulses"] if p["name"] in pulse_names]
    main = next((p for p in pulses if p["name"] == h["main_pulse"]), None)
    pulses = ([main] if main else []) + [p for p in pulses if p is not main]
    c1 = child_cpu()
    res, runs, found = {}, {}, {p["name"]: [] for p in pulses}
    for old in run_dir.glob("state_*.cir"):
        old.unlink()
    by_state = {}
    for k, (key, node, typ) in enumerate(sites):
        by_state.setdefault(key, []).append((k, node, typ))
    try:
        with Session(run_dir, "strikes") as sess:
            for s_idx, (key, group) in enumerate(by_state.items()):
                path, out_node = state_circuit(dut, lg, cor, h, run_dir, st_of[key], key, group, s_idx)
                # noinit: no table of the initial solution printed for each transient
                sess.send([f"source {path.name}", "option noinit"])
                for k, node, typ in group:
                    crits = sites[(key, node, typ)]
                    where = f"{cell_obj.name} at {corner_name}, state {key}, {typ} terminal {node} ({dut.net(node)})"
                    striker = Striker(sess, h, cor, st_of[key]["y"], out_node, where, f"IS{k}")
                    lead = lead_of[(key, node, typ)]
                    for p in pulses:
                        if lead is not None:
                            res[(key, node, typ, p["name"])] = search_follower(striker, p, crits,
                                                                              res[(key, lead, typ, p["name"])])
                        elif p is main or main is None:
                            # struck first where the session's earlier leads flipped (their
                            # median): the charges of one cell's nodes lie close together
                            seen = sorted(found[p["name"]])
                            seed = {"transient": seen[len(seen) // 2]} if seen else None
                            res[(key, node, typ, p["name"])] = search_site(striker, p, crits, seed, LEARN_STEP)
                        else:
                            seed = {c: j for c, (j, _) in res[(key, node, typ, main["name"])].items()}
                            res[(key, node, typ, p["name"])] = search_site(striker, p, crits, seed, PULSE_STEP)
                        jt = res[(key, node, typ, p["name"])]["transient"][0]
                        if lead is None and jt <= striker.n:
                            found[p["name"]].append(jt)
                    striker.done()
                    runs[(key, node, typ)] = striker.runs
                sess.send(["remcirc"])
    except NgspiceFailed as e:
        raise CharError(f"{cell_obj.name} at {corner_name}: the strike session failed: {e}") from None
    c2 = child_cpu()
    grid = Striker(None, h, cor, 1, None, "")
    vrecs = []
    for (key, node, typ), crits in sites.items():
        site_runs = runs[(key, node, typ)]
        for crit in crits:
            vrecs.append({
                "state": key, "node": dut.net(node), "terminal": node, "type": typ, "criterion": crit,
                "dc_v": round(volts[key][node], 6),
                "devices": [f"{d} ({dut.cdl_dev.get(d, '?')}, {role})" for d, role in dut.terminals[(node, typ)]],
                "lead": lead_of[(key, node, typ)],
                "pulses": {p["name"]: _result(res[(key, node, typ, p["name"])][crit], grid, lead_of[(key, node, typ)])
                           for p in pulses},
                # the site's transients (both criteria of a hold state come from one site's runs)
                "site_transients": {"full": sum(1 for r in site_runs if not r[4]),
                                    "stopped": sum(1 for r in site_runs if r[4])}})
    pulses = sorted(pulses, key=lambda p: [q["name"] for q in h["pulses"]].index(p["name"]))
    n_full = sum(1 for rr in runs.values() for r in rr if not r[4])
    n_stop = sum(1 for rr in runs.values() for r in rr if r[4])
    return {
        "cell": cell_obj.name, "corner": corner_name, "netlist": rel(netlist), "body": body,
        "netlist_mismatch": dut.mismatch, "subset": only is not None,
        "strike_at": "every sensitive terminal; each node's lead (its largest AD/AS) searched, its other terminals "
                     "only below the lead's figure",
        "vdd": vdd, "threshold_v": float(h["threshold_frac"]) * vdd,
        "load": h["load"], "search": h["search"], "tran_options": h["tran_options"],
        "method": "grid search (hardness/search.py): the first flip on the grid of spec.yaml hardening.search; "
                  "each site's transient criterion first, its runs stopped at the crossing, then its upset",
        "pulses": pulses, "main_pulse": h["main_pulse"],
        "states": {key: {**st, "dc": {dut.net(nd): round(v, 6) for nd, v in sorted(volts[key].items())
                                      if nets.base_net(nd) == nd or nd == lg.out}}
                   for key, st in sts},
        "terminals": [{"node": nd, "type": t, "net": dut.net(nd), "area_um2": round(dut.area.get((nd, t), 0.0), 6),
                       "devices": [f"{d} ({dut.cdl_dev.get(d, '?')}, {role})" for d, role in dut.terminals[(nd, t)]]}
                      for nd, t in dut.candidate_terminals()],
        "sensitive_terminals": sens_all,
        "vectors": vrecs,
        "summary": summarise(vrecs, sts, pulses),
        "transients": {"sites": len(sites), "full": n_full, "stopped": n_stop},
        # every transient of every site: [pulse, grid index, crossed, upset (None: stopped), stopped]
        "runs": [{"state": key, "terminal": node, "type": typ, "lead": lead_of[(key, node, typ)],
                  "runs": [list(r) for r in runs[(key, node, typ)]]} for (key, node, typ) in sites],
        "cpu_s": {"states": round(c1 - c0, 3), "strikes": round(c2 - c1, 3),
                  "python": round(time.process_time() - t0, 3)},
        "decks": [rel(Path(run_dir) / "states.cir"), rel(Path(run_dir) / "strikes.cmd"),
                  *(rel(q) for q in sorted(Path(run_dir).glob("state_*.cir"), key=lambda q: int(q.stem[6:])))],
    }


def summarise(vrecs, sts, pulses):
    """Per pulse, state and criterion: each node's figure (min over its terminals) and the
    state's minimum with its node; 'no flip' when no terminal flipped at q_max."""
    out = {}
    for p in pulses:
        name = p["name"]
        per = {}
        for key, st in sts:
            per[key] = {}
            for crit in st["criteria"]:
                nodes = {}
                for v in vrecs:
                    if v["state"] != key or v["criterion"] != crit:
                        continue
                    r = v["pulses"][name]
                    cur = nodes.get(v["node"])
                    val = order(r)
                    if cur is None or val < order(cur):
                        nodes[v["node"]] = {**r, "terminal": v["terminal"], "type": v["type"]}
                worst = min(nodes.items(), key=lambda kv: order(kv[1]), default=None)
                per[key][crit] = {"nodes": nodes,
                                  "min": None if worst is None else {"node": worst[0], **worst[1]}}
        out[name] = per
    return out


def order(r):
    """Sort key of a result: below the search < a figure < no flip (or no sensitive node,
    or a terminal not below its node's lead, whose own figure was not sought: the lead's
    figure is the node's)."""
    if r["result"] == "below":
        return -1.0
    if r["result"] in ("no flip", "no node", "not below"):
        return math.inf
    return r["qcrit_fc"]


# ---------------------------------------------------------------- the side runs
def side_settings(spec, key, needs):
    """(hardening, its side-run entry `key`, where, rel_max), checked: the entry names a
    corner of the engine and a cell it measures; a broken one is named."""
    h = settings(spec)
    b = h.get(key)
    where = f"{SECTION}.{key}"
    if not isinstance(b, dict):
        raise CharError(f"{where}: needs {needs}")
    if b.get("corner") not in h["corners"]:
        raise CharError(f"{where}.corner: {b.get('corner')!r} is not one of {SECTION}.corners")
    if b.get("cell") not in cells(spec):
        raise CharError(f"{where}.cell: {b.get('cell')!r} is not a cell the engine measures")
    return h, b, where, _num(f"{where}.rel_max", b.get("rel_max"), 0)


# ---------------------------------------------------------------- the body tie's side run
def body_side(spec=None, out_dir=OUT_DIR, run_dir=RUN_DIR / "body_side"):
    """The engine's figures with the bodies tied to the ideal rails (its own result of
    hardening.body_side.cell at .corner) against the same vectors with Magic's body network
    kept, at the main pulse, on every vector whose tied figure lies below q_max_fc / 1.5 (a
    larger strike through the network's kOhms forward-biases junctions:
    ../shared/notes/toolchain.md): body="netlist" (the strike returned at the rail: the tie
    alone, its largest relative difference within rel_max) and body="netlist-return" (the
    strike returned through the network into the struck device's body node: reported)."""
    spec = spec or load_spec()
    h, b, where, rel_max = side_settings(spec, "body_side", "cell, corner, q_max_fc, rel_max")
    qmax = _num(f"{where}.q_max_fc", b.get("q_max_fc"), float(h["search"]["q_min_fc"]))
    tied_path = out_path(b["cell"], b["corner"], out_dir)
    if not tied_path.exists():
        raise CharError(f"{rel(tied_path)}: the engine's result missing (make qcrit)")
    tied = json.loads(tied_path.read_text())
    main = h["main_pulse"]
    pick = [(v["state"], v["terminal"], v["criterion"]) for v in tied["vectors"]
            if v["pulses"][main]["qcrit_fc"] is not None and v["pulses"][main]["qcrit_fc"] < qmax / 1.5]
    side = json.loads(json.dumps(spec))
    side["hardening"]["search"]["q_max_fc"] = qmax
    side["hardening"]["pulse_corners"] = []
    out = {"cell": b["cell"], "corner": b["corner"], "pulse": main, "q_max_fc": qmax, "rel_max": rel_max,
           "tied": rel(tied_path)}
    for mode in ("netlist", "netlist-return"):
        rec = measure(b["cell"], ROOT / tied["netlist"], b["corner"], Path(run_dir) / mode, side, body=mode,
                      only=pick)
        by = {(v["state"], v["terminal"], v["criterion"]): v["pulses"][main] for v in rec["vectors"]}
        pairs = []
        for v in tied["vectors"]:
            key = (v["state"], v["terminal"], v["criterion"])
            if key not in by:
                continue
            a_, n = v["pulses"][main], by[key]
            pair = {"state": key[0], "node": v["node"], "terminal": key[1], "type": v["type"], "criterion": key[2],
                    "tied_fc": a_["qcrit_fc"], "side_fc": n["qcrit_fc"], "side_result": n["result"]}
            # a vector that no longer flips within q_max moved by more than q_max / 1.5 allows
            pair["rel"] = round(n["qcrit_fc"] / a_["qcrit_fc"] - 1, 6) if n["qcrit_fc"] is not None else \
                round(qmax / a_["qcrit_fc"] - 1, 6)
            pairs.append(pair)
        out[mode] = {"vectors": len(pairs), "pairs": pairs, "cpu_s": rec["cpu_s"]}
        out[mode]["largest"], ok = side_verdict(pairs, rel_max)
        if mode == "netlist":
            out["pass"] = ok
    return out


def side_verdict(pairs, rel_max):
    """A side run's verdict: (the pair of the largest relative difference, every difference
    within rel_max either side of zero); a pair whose outcome differs in kind (rel None:
    'no flip' against a figure) fails; no pair passes."""
    worst = max(pairs, key=lambda p: math.inf if p["rel"] is None else abs(p["rel"]), default=None)
    return worst, worst is None or (worst["rel"] is not None and abs(worst["rel"]) <= rel_max)


def out_path(cell_name, corner_name, out_dir=OUT_DIR):
    return Path(out_dir) / f"{cell_name}__{corner_name}.json"


def write(rec, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp")
    tmp.write_text(json.dumps(rec, indent=1, sort_keys=False) + "\n")
    tmp.replace(path)
    return path


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell")
    ap.add_argument("--corner")
    ap.add_argument("--netlist", help="default build/ext/<cell>.rc.spice")
    ap.add_argument("--out")
    ap.add_argument("--run-dir")
    ap.add_argument("--body", default="rails", choices=BODY_MODES)
    ap.add_argument("--body-side", action="store_true", help="the body tie's side run (hardening.body_side)")
    a = ap.parse_args(argv)
    try:
        if a.body_side:
            rec = body_side()
            print(write(rec, a.out or OUT_DIR / "body_side.json"))
            if not rec["pass"]:
                w = rec["netlist"]["largest"]
                raise CharError(f"{SECTION}.body_side: tying the bodies to the rails moved the critical charge of "
                                f"{rec['cell']} state {w['state']} node {w['node']} ({w['criterion']}) by "
                                f"{w['rel'] * 100:+.2f} %, more than rel_max {rec['rel_max'] * 100:g} %")
            return 0
        if not (a.cell and a.corner):
            raise CharError("--cell and --corner are needed (or --body-side)")
        netlist = Path(a.netlist) if a.netlist else ROOT / "build" / "ext" / f"{a.cell}.rc.spice"
        run_dir = Path(a.run_dir) if a.run_dir else RUN_DIR / f"{a.cell}__{a.corner}"
        rec = measure(a.cell, netlist, a.corner, run_dir, body=a.body)
        print(write(rec, a.out or out_path(a.cell, a.corner)))
    except CharError as e:
        print(f"hardness.qcrit: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
