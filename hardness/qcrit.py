"""Critical charge of every sensitive drain of a cell in every stable state (spec.yaml
hardening), from its extracted R+C netlist: the measurement engine of the hardness study.

Per cell and corner two ngspice runs, one thread each, in the cell's run folder:

  states   one operating point per stable state, all states' copies in one circuit:
           every reachable (inputs, output) of char/logic.py, the inputs on the rails
           and a nodeset on the output; the output must sit within
           tolerances.hold_state_rail_frac of its level, else the state does not hold
           (an error naming the cell, state and the nodes left between the rails).
  strikes  every vector of the cell and corner in ONE session (one ngspice process): a
           vector is (state, sensitive node and diffusion type, criterion).  A terminal
           is an R+C node on which a device's drain or source diffusion sits; it is
           sensitive when its junction is reverse-biased in that state's DC solution: an
           n-diffusion terminal above threshold_frac x vdd (the strike's current flows
           out of the node into the body), a p-diffusion terminal below it (into the
           node from the body).  Magic gives every device terminal its own node, so a
           net's shared or folded drain has several, joined by li1: the engine strikes
           each node and type at one of them (representatives: the largest AD/AS), and
           the side run (terminal_side(), `--terminal-side`) strikes every terminal of
           one cell and bounds the difference (hardening.terminal_side).  Each vector is
           its own copy of the cell (and of the fan-out inverter it drives); the session
           sources circuits of at most hardening.batch copies in turn, each bisecting
           its copies side by side: per pulse one transient at q_max, then `steps`
           transients, each copy at the geometric mean of its own bracket (alterparam +
           reset).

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
  .venv/bin/python -m hardness.qcrit --body-side | --terminal-side [--out F]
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
    _num(f"{SECTION}.batch", h.get("batch"), 0, whole=True)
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
    """The engine strikes each sensitive node of a state once per diffusion type: at the
    terminal of that (net, type) with the largest AD/AS (ties: the first by name).  Magic's
    R+C netlist gives every device its own terminal node, so a net whose diffusion is shared
    by several devices, or folded into several islands, has several terminals, joined by
    li1 of a few ohms; the side run (terminal_side) strikes every terminal of a cell and
    bounds how far they differ.  Returns (the vectors' sens entries, {(state, node, type):
    [the other sensitive terminals it stands for]})."""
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
def strike_deck(dut, lg, cor, h, run_dir, sts, vectors, pulses, plant=None):
    """The session's deck (strikes.cir): it sources the batch circuits strikes_<b>.cir in turn,
    each at most hardening.batch copies (one per vector) with every pulse's bisection in its
    own .control, and removes each after its run.  One ngspice process, the models of
    each batch read once.  plant: {vector index: 'sign'} strikes that vector's terminal with
    the other type's polarity (a planted error for the checks' tests)."""
    batch = int(h["batch"])
    run_dir = Path(run_dir)
    for old in run_dir.glob("strikes_*.cir"):
        old.unlink()
    groups = [list(range(i, min(i + batch, len(vectors)))) for i in range(0, len(vectors), batch)]
    session = [f"* yarcs strike session: {dut.name} at {cor['name']}, {len(vectors)} vectors in "
               f"{len(groups)} circuit(s) of at most {batch}", ".control", "set noaskquit"]
    for b, ks in enumerate(groups):
        name = f"strikes_{b}.cir"
        (run_dir / name).write_text("\n".join(_batch_lines(dut, lg, cor, h, run_dir, sts, vectors, ks, pulses,
                                                             plant, f"{b + 1} of {len(groups)}")) + "\n")
        session += [f"source {name}", "remcirc"]
    session += [".endc", ".end"]
    deck = run_dir / "strikes.cir"
    deck.write_text("\n".join(session) + "\n")
    return deck


def _batch_lines(dut, lg, cor, h, run_dir, sts, vectors, ks, pulses, plant, label):
    """One circuit of the session: a copy per vector k of ks (the cell in its state, its
    fan-out load, the strike source) and every pulse's bisection of them side by side."""
    vdd = float(cor["vdd"])
    thr = float(h["threshold_frac"]) * vdd
    s = h["search"]
    qmin, qmax, steps = float(s["q_min_fc"]) * 1e-15, float(s["q_max_fc"]) * 1e-15, int(s["steps"])
    ts = float(h["strike_ns"])
    load_path, load_name, load_ports = load_subckt(h, run_dir)
    lines = _header(f"yarcs strike bench: {dut.name} at {cor['name']}, circuit {label}: vectors {ks[0]}..{ks[-1]}",
                    cor, h["tran_options"])
    lines.append(f".include {load_path.name}")
    first = pulses[0]
    lines.append(f".param tr={first['tr_ps']:g}p tf={first['tf_ps']:g}p ts={ts:g}n")
    st_of = dict(sts)
    outs = {}
    for k in ks:
        key, node, typ, crit = vectors[k]
        st = st_of[key]
        tag = f"v{k}"
        ports = _ports_of_state(dut, lg, st, tag)
        body, ren = dut.copy(tag, ports)
        t = ren(node)
        pol = typ if not (plant and plant.get(k) == "sign") else {"n": "p", "p": "n"}[typ]
        # n: out of the node into the body; p: into the node from the body.  The body is
        # the ideal rail, or (body="netlist-return") the struck device's own body node
        if dut.body_mode == "netlist-return":
            ret = ren(dut.body_of[dut.terminals[(node, typ)][0][0]])
        else:
            ret = "0" if pol == "n" else "vpwr"
        src = f"EXP(0 {{q{k}/(tf-tr)}} {{ts}} {{tr}} {{ts}} {{tf}})"
        lines += [f"* vector {k}: state {key}, {typ} terminal {node} ({dut.net(node)}), {crit}", *body,
                  _load_line(tag, ports[lg.out], load_name, load_ports),
                  f".param q{k}={qmax:g}",
                  f"IS{k} {t} {ret} {src}" if pol == "n" else f"IS{k} {ret} {t} {src}",
                  f".nodeset v({ports[lg.out]})={st['y'] * vdd:g}"]
        outs[k] = ports[lg.out]
    ctl = [".control", "set noaskquit"]
    for p in pulses:
        t_end = ts + float(p["upset_ns"])
        ctl += [f"* ---- pulse {p['name']}: tr {p['tr_ps']:g} ps, tf {p['tf_ps']:g} ps",
                f"alterparam tr={p['tr_ps']:g}p", f"alterparam tf={p['tf_ps']:g}p"]
        ctl += [f"let lo{k} = {qmin:g}" for k in ks]
        ctl += [f"let hi{k} = {qmax:g}" for k in ks]
        ctl += [f"let top{k} = 0" for k in ks]
        ctl += [f"let q{k} = {qmax:g}" for k in ks]
        ctl += ["let step = 0", f"repeat {steps + 1}"]
        ctl += [f"  alterparam q{k} = $&q{k}" for k in ks]
        # the pulse's step cap: every vector's accuracy its own, whatever else the circuit holds
        ctl += ["  reset", f"  tran 1p {t_end:g}n 0 {float(p['tmax_ps']):g}p",
                "  let tlast = time[length(time) - 1]",
                f'  echo "STEP {p["name"]} $&step $&tlast"']
        for k in ks:
            key, node, typ, crit = vectors[k]
            y = st_of[key]["y"]
            o = outs[k]
            if crit == "transient":
                ctl.append(f"  let ex = {'vecmin' if y else 'vecmax'}(v({o}))")
            else:
                ctl.append(f"  let ex = v({o})[length(time) - 1]")
            flip = f"ex lt {thr:g}" if y else f"ex gt {thr:g}"
            ctl += [f"  if {flip}", f"    let hi{k} = q{k}", "    if step eq 0", f"      let top{k} = 1", "    end",
                    "  else", "    if step gt 0", f"      let lo{k} = q{k}", "    end", "  end"]
        ctl += ["  destroy all", "  let step = step + 1"]
        # the next charge: the bracket's geometric mean; a vector that did not flip at the
        # top rests at zero charge
        ctl += [f"  let q{k} = sqrt(lo{k} * hi{k}) * top{k}" for k in ks]
        ctl += ["end"]
        ctl += [f'echo "RES {p["name"]} {k} $&top{k} $&lo{k} $&hi{k}"' for k in ks]
    ctl += [".endc", ".end"]
    return lines + ctl


def parse_strikes(out, deck, vectors, pulses, t_ends):
    """{pulse: {vector: (flipped at top, lo, hi)}}; every transient must have reached its end."""
    res = {p["name"]: {} for p in pulses}
    for line in out.splitlines():
        m = re.match(r"^STEP (\S+) (\S+) (\S+)$", line.strip())
        if m:
            try:
                t_last, t_end = float(m.group(3)), t_ends[m.group(1)]
            except (ValueError, KeyError):
                raise CharError(f"{rel(deck)}: transient {m.group(2)} of pulse {m.group(1)} gave no time") from None
            if t_last < t_end * (1 - 1e-6):
                raise CharError(f"{rel(deck)}: transient {m.group(2)} of pulse {m.group(1)} stopped at "
                                f"{t_last * 1e9:.4f} ns of {t_end * 1e9:g} ns (see its log)")
        m = re.match(r"^RES (\S+) (\d+) (\S+) (\S+) (\S+)$", line.strip())
        if m and m.group(1) in res:
            try:
                res[m.group(1)][int(m.group(2))] = (float(m.group(3)) > 0.5, float(m.group(4)), float(m.group(5)))
            except ValueError:
                raise CharError(f"{rel(deck)}: no result for vector {m.group(2)} of pulse {m.group(1)}") from None
    for p in pulses:
        missing = [k for k in range(len(vectors)) if k not in res[p["name"]]]
        if missing:
            raise CharError(f"{rel(deck)}: no result for vector(s) {missing[:5]} of pulse {p['name']}")
    return res


def child_cpu():
    """CPU seconds of this process's finished children (ngspice runs one at a time here)."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


# ---------------------------------------------------------------- one cell, one corner
def measure(cell, netlist, corner_name, run_dir, spec=None, cdl=None, body="rails", plant=None, only=None,
            every_terminal=False, pulse_names=None):
    """Every vector of one cell at one corner: the result record (see write()).
    only: [(state key, terminal, criterion)] to strike (a subset: the body side run); plant: see
    strike_deck; every_terminal: strike every sensitive terminal, not one per node and type
    (the terminal side run); pulse_names: these pulses only (default: the corner's)."""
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
    stands = {}
    if not every_terminal:
        sens, stands = representatives(dut, sens)
    st_of = dict(sts)
    vectors = [(key, node, typ, crit) for key, node, typ, _ in sens for crit in st_of[key]["criteria"]]
    if only is not None:
        vectors = [v for v in vectors if (v[0], v[1], v[3]) in set(map(tuple, only))]
    if not vectors:
        raise CharError(f"{cell_obj.name} at {corner_name}: no sensitive terminal in any state")
    pulses = pulses_at(h, corner_name, cell_obj.name)
    if pulse_names is not None:
        pulses = [p for p in h["pulses"] if p["name"] in pulse_names]
    deck = strike_deck(dut, lg, cor, h, run_dir, sts, vectors, pulses, plant)
    c1 = child_cpu()
    try:
        out = run_ngspice(deck, run_dir)
    except NgspiceFailed as e:
        raise CharError(f"{cell_obj.name} at {corner_name}: the strike session failed: {e}") from None
    c2 = child_cpu()
    t_ends = {p["name"]: (float(h["strike_ns"]) + float(p["upset_ns"])) * 1e-9 for p in pulses}
    res = parse_strikes(out, deck, vectors, pulses, t_ends)
    qmin = float(h["search"]["q_min_fc"])
    vrecs = []
    for k, (key, node, typ, crit) in enumerate(vectors):
        rec = {"state": key, "node": dut.net(node), "terminal": node, "type": typ, "criterion": crit,
               "dc_v": round(volts[key][node], 6),
               "devices": [f"{d} ({dut.cdl_dev.get(d, '?')}, {role})" for d, role in dut.terminals[(node, typ)]],
               "stands_for": stands.get((key, node, typ), []),
               "pulses": {}}
        for p in pulses:
            top, lo, hi = res[p["name"]][k]
            lo_fc, hi_fc = lo * 1e15, hi * 1e15
            if not top:
                rec["pulses"][p["name"]] = {"result": "no flip", "qcrit_fc": None, "bracket_fc": [float(h["search"]["q_max_fc"]), None]}
            elif lo_fc <= qmin * (1 + 1e-9):
                rec["pulses"][p["name"]] = {"result": "below", "qcrit_fc": None, "bracket_fc": [None, round(hi_fc, 6)]}
            else:
                rec["pulses"][p["name"]] = {"result": "flip", "qcrit_fc": round(math.sqrt(lo_fc * hi_fc), 4),
                                            "bracket_fc": [round(lo_fc, 4), round(hi_fc, 4)]}
        vrecs.append(rec)
    return {
        "cell": cell_obj.name, "corner": corner_name, "netlist": rel(netlist), "body": body,
        "netlist_mismatch": dut.mismatch, "subset": only is not None, "planted": bool(plant),
        "strike_at": "every sensitive terminal" if every_terminal else
                     "one terminal per sensitive node and diffusion type (its largest AD/AS)",
        "vdd": vdd, "threshold_v": float(h["threshold_frac"]) * vdd,
        "load": h["load"], "search": h["search"], "tran_options": h["tran_options"],
        "pulses": pulses, "main_pulse": h["main_pulse"],
        "states": {key: {**st, "dc": {dut.net(n): round(v, 6) for n, v in sorted(volts[key].items())
                                      if nets.base_net(n) == n or n == lg.out}}
                   for key, st in sts},
        "terminals": [{"node": n, "type": t, "net": dut.net(n), "area_um2": round(dut.area.get((n, t), 0.0), 6),
                       "devices": [f"{d} ({dut.cdl_dev.get(d, '?')}, {role})" for d, role in dut.terminals[(n, t)]]}
                      for n, t in dut.candidate_terminals()],
        "sensitive_terminals": sens_all,
        "vectors": vrecs,
        "summary": summarise(vrecs, sts, pulses),
        "cpu_s": {"states": round(c1 - c0, 3), "strikes": round(c2 - c1, 3),
                  "python": round(time.process_time() - t0, 3)},
        "decks": [rel(Path(run_dir) / "states.cir"), rel(deck),
                  *(rel(p) for p in sorted(Path(run_dir).glob("strikes_*.cir"), key=lambda p: int(p.stem[8:])))],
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
    """Sort key of a result: below the search < a figure < no flip (or no sensitive node)."""
    if r["result"] == "below":
        return -1.0
    if r["result"] in ("no flip", "no node"):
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


# ---------------------------------------------------------------- every terminal's side run
def terminal_side(spec=None, out_dir=OUT_DIR, run_dir=RUN_DIR / "terminal_side"):
    """The engine's figures (one terminal per sensitive node and type: representatives)
    against every sensitive terminal struck, hardening.terminal_side.cell at .corner, main
    pulse: each terminal's figure beside the one of the terminal that stands for it, the
    largest relative difference within rel_max."""
    spec = spec or load_spec()
    h, b, where, rel_max = side_settings(spec, "terminal_side", "cell, corner, rel_max")
    eng_path = out_path(b["cell"], b["corner"], out_dir)
    if not eng_path.exists():
        raise CharError(f"{rel(eng_path)}: the engine's result missing (make qcrit)")
    eng = json.loads(eng_path.read_text())
    main = h["main_pulse"]
    rec = measure(b["cell"], ROOT / eng["netlist"], b["corner"], run_dir, spec, every_terminal=True,
                  pulse_names=[main])
    by_term = {(v["state"], v["terminal"], v["criterion"]): v for v in rec["vectors"]}
    pairs = []
    for v in eng["vectors"]:
        for t in [v["terminal"], *v.get("stands_for", [])]:
            o = by_term.get((v["state"], t, v["criterion"]))
            if o is None:
                raise CharError(f"{b['cell']} at {b['corner']}: terminal {t} of {v['node']} (state {v['state']}, "
                                f"{v['criterion']}) not struck by the side run")
            pairs.append({"state": v["state"], "node": v["node"], "type": v["type"], "criterion": v["criterion"],
                          "terminal": t, "stands_for_it": v["terminal"],
                          "engine": v["pulses"][main], "side": o["pulses"][main]})
    for p in pairs:
        p["rel"] = pair_rel(p["engine"], p["side"])
    struck = {(v["state"], v["terminal"], v["criterion"]) for v in rec["vectors"]}
    covered = {(p["state"], p["terminal"], p["criterion"]) for p in pairs}
    worst, ok = side_verdict(pairs, rel_max)
    return {"cell": b["cell"], "corner": b["corner"], "pulse": main, "rel_max": rel_max, "engine": rel(eng_path),
            "terminals": len({p["terminal"] for p in pairs}), "vectors": len(pairs),
            "not_covered": sorted(map(list, struck - covered)), "pairs": pairs, "largest": worst,
            "pass": ok and not (struck - covered), "cpu_s": rec["cpu_s"]}


def pair_rel(engine, side):
    """A terminal's figure against its representative's: the relative difference, 0 where
    both are alike beyond a figure ('no flip' both, 'below' both), None where only one is."""
    if engine["qcrit_fc"] is not None and side["qcrit_fc"] is not None:
        return round(side["qcrit_fc"] / engine["qcrit_fc"] - 1, 6)
    return 0.0 if engine["result"] == side["result"] else None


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
    ap.add_argument("--terminal-side", action="store_true",
                    help="every terminal against its representative (hardening.terminal_side)")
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
        if a.terminal_side:
            rec = terminal_side()
            print(write(rec, a.out or OUT_DIR / "terminal_side.json"))
            if not rec["pass"]:
                w = rec["largest"]
                if rec["not_covered"]:
                    raise CharError(f"{SECTION}.terminal_side: vectors struck but not covered by a representative: "
                                    f"{rec['not_covered'][:5]}")
                moved = "differs in kind" if w["rel"] is None else f"differs by {w['rel'] * 100:+.2f} %"
                raise CharError(f"{SECTION}.terminal_side: in {rec['cell']} state {w['state']} node {w['node']} "
                                f"({w['criterion']}) terminal {w['terminal']} {moved} from {w['stands_for_it']}, "
                                f"which stands for it; rel_max {rec['rel_max'] * 100:g} %")
            return 0
        if not (a.cell and a.corner):
            raise CharError("--cell and --corner are needed (or --body-side, --terminal-side)")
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
