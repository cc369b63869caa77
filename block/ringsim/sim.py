"""The routed ring after extraction, in ngspice, and the same ring unwired, of our
cells and of the kit's.

  extract   the routed ring's merged GDS, flattened by KLayout with every leaf cell's
            signal-pin label renamed to the net its instance connects (the routed DEF
            gives each placed instance's name, the routed netlist its nets; power and
            bulk labels dropped: the block's own VPWR/VGND pins stay), then Magic R+C
            like a cell (flow/magic_extract.tcl, mode rc: ext2sim + extresist on the
            flat cell, all C): the cells' devices and internal R and C, the wires' R
            and C.  (With the leaf cells' own A/B/Y labels left in, many nets share a
            name and extresist crashed on the flat block; renamed, it holds.)  Checks:
            as many devices as the instances' own extracted netlists hold, and a node
            of every net of the ring.
  spice     the bench (block/ringsim/bench.sp.tmpl) at each corner of spec.yaml ring_sim:
            the supply ramps from 0 with start low, no initial condition on any node;
            every net is sampled at the end of the hold and must sit within
            tolerances.hold_state_rail_frac x vdd of its level in the held state (the
            one stable state of the ring's logic with start low, block/ringsim/graph.py);
            then start rises.  Cycle time: the mean period of the observed net's rising
            50 % crossings over `cycles` whole cycles after `skip_cycles`; each measured
            cycle must swing within the rail fraction of both rails.  Energy per
            handshake: the supply energy over those whole cycles / cycles (VPWR and VPB
            share the source; the output buffers and their load are included).
  unwired   the same bench on the ring of the netlist with no wiring: our cells' own
            extracted netlists (build/ext), and the kit's (ring_sim.kit: each of our
            cells as kit cells, each kit cell extracted from its GDS in the kit, read in
            place, the same way: study/kit_pair.py).

Products in build/<block> (the block flow's folder of spec.yaml ring_sim.block): sim/ring.rc.spice,
extraction.json, extracted.json, unwired.json; runs in build/run/ring.

  .venv/bin/python -m block.ringsim.sim extract  [--gds G --def D --verilog V --top T]
  .venv/bin/python -m block.ringsim.sim spice   [--netlist build/<block>/sim/ring.rc.spice]
  .venv/bin/python -m block.ringsim.sim unwired
"""
import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from block.ringsim import graph as ring_graph
from char.common import (ROOT, SUPPLY_NETS, CharError, corner, fill_template, instance_line, jobs, library,
                         load_spec, model_lib, netlist_of, prepare_run_dir, rel, run_ngspice, subckt_ports)

SECTION = "spec.yaml ring_sim"
RUN_DIR = ROOT / "build" / "run" / "ring"
BENCH = Path(__file__).resolve().parent / "bench.sp.tmpl"
RING_SUBCKT = "XRING"
TOL_KEYS = ("cycle_rel", "energy_rel", "kit_energy_rel")
BENCH_KEYS = ("ramp_ns", "hold_ns", "start_slew_ns", "run_ns", "step_ps", "skip_cycles", "cycles")
# KLU: the same waveform as ngspice's default Sparse solver, 2.5x faster on the extracted ring
OPTIONS = "reltol=1e-3 klu"


# ---------------------------------------------------------------- spec
def settings(spec=None):
    """spec.yaml ring_sim, checked, with the block's netlist and start input (block/blocks.yaml
    entry `block`); a broken entry is named."""
    from block import blocks
    spec = spec or load_spec()
    s = spec.get("ring_sim")
    if not isinstance(s, dict):
        raise CharError(f"{SECTION}: section missing (block, observe, corners, timing_corners, bench, tolerance, kit)")
    for k in ("block", "observe"):
        if not isinstance(s.get(k), str) or not s[k]:
            raise CharError(f"{SECTION}.{k}: needs a name")
    try:
        b = blocks.get(s["block"])
    except blocks.BlockError as e:
        raise CharError(f"{SECTION}.block: {e}") from None
    if not b.start:
        raise CharError(f"{SECTION}.block: block {b.name} of {blocks.WHERE} names no start input")
    for k in ("corners", "timing_corners"):
        cors = s.get(k)
        if not isinstance(cors, list) or not cors:
            raise CharError(f"{SECTION}.{k}: needs a list of corner names")
        for c in cors:
            if c not in (spec.get("corners") or {}):
                raise CharError(f"{SECTION}.{k}: {c!r} is not a row of spec.yaml corners")
    bench = s.get("bench")
    if not isinstance(bench, dict) or set(bench) != set(BENCH_KEYS):
        raise CharError(f"{SECTION}.bench: needs exactly {', '.join(BENCH_KEYS)}")
    for k in BENCH_KEYS:
        v = bench[k]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or v < 0 or (v == 0 and k != "skip_cycles"):
            raise CharError(f"{SECTION}.bench.{k}: needs a number > 0, got {v!r}")
        if k in ("skip_cycles", "cycles") and int(v) != v:
            raise CharError(f"{SECTION}.bench.{k}: needs a whole number, got {v!r}")
    tol = s.get("tolerance")
    if not isinstance(tol, dict) or set(tol) != set(TOL_KEYS):
        raise CharError(f"{SECTION}.tolerance: needs exactly {', '.join(TOL_KEYS)}")
    for k in TOL_KEYS:
        if isinstance(tol[k], bool) or not isinstance(tol[k], (int, float)) or not 0 < tol[k] < 1:
            raise CharError(f"{SECTION}.tolerance.{k}: needs a fraction between 0 and 1, got {tol[k]!r}")
    if not isinstance(s.get("kit"), dict) or not s["kit"]:
        raise CharError(f"{SECTION}.kit: needs our cell -> kit cells entries")
    return dict(s, netlist=rel(b.netlist), start=b.start, top=b.top, routed=routed_products(b))


def routed_products(b):
    """The block flow's products of the ring (block/block.mk): build/<name>/<name>.*."""
    return {"gds": b.product(".gds"), "def": b.product(".def"), "verilog": b.product(".v"),
            "odb": b.product(".odb"), "spef": b.product(".{corner}.spef"), "done": b.out / ".done"}


def rail_frac(spec=None):
    spec = spec or load_spec()
    try:
        return float(spec["tolerances"]["hold_state_rail_frac"])
    except (KeyError, TypeError, ValueError):
        raise CharError("spec.yaml tolerances.hold_state_rail_frac: missing") from None


def ring_of(s, path=None):
    ring = ring_graph.read_ring(ROOT / (path or s["netlist"]))
    where = rel(ring.path)
    if s["start"] not in ring.inputs:
        raise CharError(f"{SECTION}.start: {s['start']!r} is not an input of {where} ({', '.join(ring.inputs)})")
    if s["observe"] not in ring.nets():
        raise CharError(f"{SECTION}.observe: {s['observe']!r} is no net of {where}")
    return ring


def held(ring, s):
    return ring_graph.held_state(ring, {s["start"]: 0})


# ---------------------------------------------------------------- extraction of the routed ring
def def_components(def_path):
    """{(master, x, y): instance} of the routed DEF's placed components (x, y in dbu)."""
    text = Path(def_path).read_text()
    comps = text.split("COMPONENTS", 1)[1].split("END COMPONENTS", 1)[0]
    out = {}
    for m in re.finditer(r"^\s*-\s+(\S+)\s+(\S+)\s+.*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)",
                         comps, re.M):
        out[(m.group(2), int(m.group(3)), int(m.group(4)))] = m.group(1)
    return out


def label_nets(gds, def_path, ring, top, out):
    """The merged GDS flattened, every leaf signal-pin label renamed to its net; returns
    (path, {instance: cell} of the labelled instances)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    tc = ly.cell(top)
    if tc is None:
        raise CharError(f"{rel(gds)}: no top cell {top}")
    cells = library()
    comps = def_components(def_path)
    boundary = ly.find_layer(235, 4)
    texts, done = [], {}
    for inst in tc.each_inst():
        child = inst.cell
        if child.name not in cells:
            continue                                # vias of the DEF
        if inst.is_complex():
            raise CharError(f"{rel(gds)}: {child.name} placed with a magnification or an odd angle (not from a DEF)")
        box = child.bbox_per_layer(boundary).transformed(inst.trans) if boundary is not None else None
        if box is None or box.empty():
            raise CharError(f"{rel(gds)}: cell {child.name} has no boundary (235/4) to place it by")
        name = comps.get((child.name, box.left, box.bottom))
        if name is None:
            raise CharError(f"{rel(gds)}: {child.name} at ({box.left}, {box.bottom}) is no component of {rel(def_path)}")
        done[name] = child.name
        pins = ring.pins.get(name)
        if cells[child.name].kind == "logic" and pins is None:
            raise CharError(f"{rel(def_path)}: instance {name} ({child.name}) is not in {rel(ring.path)}")
        for li in ly.layer_indexes():
            for sh in child.shapes(li).each(db.Shapes.STexts):
                p = sh.text.string
                if pins and p in pins:
                    texts.append((li, db.Text(pins[p], inst.trans * sh.text.trans)))
    missing = sorted(set(ring.pins) - set(done))
    if missing:
        raise CharError(f"{rel(gds)}: instance(s) {missing} of {rel(ring.path)} not placed")
    for c in ly.each_cell():
        if c.cell_index() == tc.cell_index():
            continue
        for li in ly.layer_indexes():
            for sh in list(c.shapes(li).each(db.Shapes.STexts)):
                c.shapes(li).erase(sh)
    tc.flatten(-1, True)
    for li, t in texts:
        tc.shapes(li).insert(t)
    from flow.common import write_gds
    return write_gds(ly, out), done


def device_count(netlist, cell):
    from flow.lvs import read_subckt
    return sum(1 for line in read_subckt(netlist, cell)[1] if line[0] in "XxMm")


def products_dir(s=None):
    """build/<block>: the block flow's folder of the ring, where these products go too."""
    return (s or settings())["routed"]["done"].parent


def extract_routed(gds, def_path, verilog, top, out=None, run_dir=RUN_DIR / "extract"):
    """Magic R+C of the routed ring (module text) into out (default
    build/<block>/sim/ring.rc.spice); its record goes to build/<block>/extraction.json."""
    out = Path(out) if out else products_dir() / "sim" / "ring.rc.spice"
    from flow.common import FlowError
    from flow.lvs import extract
    ring = ring_graph.read_ring(verilog)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    flat, placed = label_nets(gds, def_path, ring, top, run_dir / f"{top}_flat.gds")
    try:
        spice, secs = extract(flat, top, run_dir, "rc", run_dir / f"{top}.rc.spice")
    except FlowError as e:
        raise CharError(f"{rel(gds)}: Magic R+C extraction of the routed ring: {e}") from None
    from flow.extract import rc_stats
    want, cells_r, cells_c = 0, 0, 0.0
    for inst, cell in placed.items():
        if library()[cell].kind == "logic":
            want += device_count(netlist_of(cell, "ext"), cell)
            _, r, _, c_ff = rc_stats(netlist_of(cell, "ext"))
            cells_r, cells_c = cells_r + r, cells_c + c_ff
    got = device_count(spice, top)
    if got != want:
        raise CharError(f"{rel(spice)}: {got} devices extracted, the instances' own netlists (build/ext) hold {want}")
    nodes = set(re.findall(r"(?<![\w.])([A-Za-z_]\w*)(?=[\s.])", Path(spice).read_text()))
    lost = [n for n in ring.nets() if n not in nodes]
    if lost:
        raise CharError(f"{rel(spice)}: no node of net(s) {lost}")
    text = Path(spice).read_text()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(f".{out.name}.tmp")
    tmp.write_text(f"* the routed ring {top} from {rel(gds)}, flattened with net labels "
                   f"(block/ringsim/sim.py), Magic R+C\n" + text)
    tmp.replace(out)
    _, n_r, n_c, c_ff = rc_stats(out)
    rec = {"netlist": rel(out), "gds": rel(gds), "def": rel(def_path), "verilog": rel(verilog), "top": top,
           "devices": got, "resistors": n_r, "capacitors": n_c, "c_total_ff": round(c_ff, 3),
           # the instances' own extracted netlists (build/ext) summed: what the wires add is the rest
           "cells_resistors": cells_r, "cells_c_total_ff": round(cells_c, 3), "magic_s": round(secs, 2)}
    write_json(rec, products_dir() / "extraction.json")
    return rec


# ---------------------------------------------------------------- the rings as decks
def supply_nets(ports):
    return {p: ("vpwr" if SUPPLY_NETS[p] == "vpwr" else "0") for p in ports if p in SUPPLY_NETS}


def extracted_deck(netlist, ring, top=None):
    """(includes, instances, probe {net: node}) of the flat extracted ring."""
    top = top or ring.module
    ports = subckt_ports(netlist, top)
    nets = supply_nets(ports)
    probe = {}
    for p in ports:
        if p not in nets:
            nets[p] = p
    for n in ring.nets():
        probe[n] = n if n in ports else f"{RING_SUBCKT.lower()}.{n}"
    for p in ring.inputs + ring.outputs:
        if p not in ports:
            raise CharError(f"{rel(netlist)}: .subckt {top} has no port {p} (a pin of {rel(ring.path)})")
    return [f".include {Path(netlist).resolve()}"], \
        [f"{RING_SUBCKT} " + " ".join(nets[p] for p in ports) + f" {top}"], probe


def kit_equivalent(s, cell_name, cells):
    """The kit cells that stand for one of ours: a pair-like dict (name, pins, instances)."""
    where = f"{SECTION}.kit.{cell_name}"
    entry = s["kit"].get(cell_name)
    if entry is None:
        raise CharError(f"{SECTION}.kit: no entry for {cell_name} (a cell of the ring)")
    spec = load_spec()
    if entry == "c2_compare.kit_pair":
        entry = {"instances": spec["c2_compare"]["kit_pair"]["instances"]}
    if not isinstance(entry, dict) or not isinstance(entry.get("instances"), list) or not entry["instances"]:
        raise CharError(f"{where}: needs instances (name, cell, pins) or the text c2_compare.kit_pair")
    for i, inst in enumerate(entry["instances"]):
        if not isinstance(inst, dict) or not all(inst.get(k) for k in ("name", "cell", "pins")):
            raise CharError(f"{where}.instances[{i}]: needs name, cell and pins")
    c = cells[cell_name]
    return {"name": f"kit_{cell_name}", "pins": {"input": c.inputs, "output": c.outputs},
            "instances": entry["instances"]}


def unwired_deck(ring, source, s, run_dir):
    """(includes, instances, probe) of the ring with no wiring: each instance of the
    netlist as our cell's extracted netlist (source yarcs) or its kit cells (kit)."""
    from study import kit_pair
    cells = library()
    used = list(dict.fromkeys(ring.cells.values()))
    includes, lines = [], []
    if source == "yarcs":
        nl = {c: netlist_of(c, "ext") for c in used}
        for c, p in nl.items():
            if not p.exists():
                raise CharError(f"{rel(p)}: netlist of {c} missing (make extract)")
            includes.append(f".include {p.resolve()}")
        subckt = {c: (nl[c], c) for c in used}
    elif source == "kit":
        pairs = {c: kit_equivalent(s, c, cells) for c in used}
        kit_cells = list(dict.fromkeys(i["cell"] for p in pairs.values() for i in p["instances"]))
        kit_dir = Path(run_dir) / "kit"
        netlists = kit_pair.extract_cells(kit_cells, kit_dir, Path(run_dir) / "kit_run", where=f"{SECTION}.kit")
        includes += [f".include {p.resolve()}" for p in netlists.values()]
        wrappers = kit_dir / "kit_ring_cells.spice"
        wrappers.write_text("".join(kit_pair.wrapper(p, netlists) for p in pairs.values()))
        includes.append(f".include {wrappers.resolve()}")
        subckt = {c: (wrappers, pairs[c]["name"]) for c in used}
    else:
        raise CharError(f"unwired ring source {source!r}: yarcs or kit")
    for inst, pins in ring.pins.items():
        path, name = subckt[ring.cells[inst]]
        nets = dict(pins)
        nets.update(supply_nets(SUPPLY_NETS))
        lines.append(instance_line(f"X{inst}", path, nets, name))
    return includes, lines, {n: n for n in ring.nets()}


def kit_verilog(ring, s, module=None):
    """(Verilog text of the ring of kit cells, {instance: [its nets inside]}): each of our
    instances replaced by its kit cells (ring_sim.kit), a pin the entry names after our
    cell's pin on that pin's net, any other on a net of the instance (<inst>_<name>)."""
    cells = library()
    module = module or f"{ring.module}_kit"
    body, inner, nets = [], {}, set(ring.nets())
    for inst, pins in ring.pins.items():
        eq = kit_equivalent(s, ring.cells[inst], cells)
        for k in eq["instances"]:
            conns = []
            for kp, n in k["pins"].items():
                if n in pins:
                    net = pins[n]
                else:
                    net = f"{inst}_{n}"
                    inner.setdefault(inst, [])
                    if net not in inner[inst]:
                        inner[inst].append(net)
                conns.append(f".{kp}({net})")
            body.append(f"  {k['cell']} {inst}_{k['name']} ({', '.join(conns)});")
    wires = sorted((nets | {n for v in inner.values() for n in v}) - set(ring.inputs) - set(ring.outputs))
    ports = list(ring.inputs) + list(ring.outputs)
    text = [f"// the ring {ring.module} of {rel(ring.path)} in kit cells (spec.yaml ring_sim.kit), unwired",
            f"module {module} ({', '.join(ports)});",
            f"  input {', '.join(ring.inputs)};", f"  output {', '.join(ring.outputs)};",
            f"  wire {', '.join(wires)};", *body, "endmodule", ""]
    return "\n".join(text), inner


# ---------------------------------------------------------------- the bench
def write_deck(what, includes, instances, probe, ring, s, cor, run_dir, load_pf):
    run_dir = prepare_run_dir(run_dir)
    b = s["bench"]
    vdd = float(cor["vdd"])
    t_hold = b["ramp_ns"] + b["hold_ns"]
    sample = [n for n in ring.nets() if n != s["start"]]
    meas = [f"meas tran h{k} find v({probe[n]}) at={t_hold:g}n" for k, n in enumerate(sample)]
    echo = "echo RES held " + " ".join(f"h{k}=$&h{k}" for k in range(len(sample)))
    loads = [f"CL{k} {p} 0 {load_pf:g}p" for k, p in enumerate(ring.outputs)]
    text = fill_template(BENCH, {
        "WHAT": what, "CORNER": cor["name"], "MODEL_LIB": model_lib(), "MODELS": cor["models"],
        "INCLUDES": "\n".join(includes), "TEMP": cor["temp_c"], "OPTIONS": OPTIONS, "VDD": f"{vdd:g}",
        "RAMP": f"{b['ramp_ns']:g}n", "THOLD": f"{t_hold:g}n", "TSR": f"{b['start_slew_ns'] / 0.6:g}n",
        "START": s["start"], "INSTANCES": "\n".join(instances), "LOADS": "\n".join(loads),
        "TSTEP": f"{b['step_ps']:g}p", "TSTOP": f"{t_hold + b['run_ns']:g}n", "MEAS": "\n".join(meas),
        "ECHO": echo, "WAVE": "wave.txt", "OBS": probe[s["observe"]],
        "PROBES": " ".join(f"v({probe[n]})" for n in sample)})
    deck = Path(run_dir) / "ring.cir"
    deck.write_text(text)
    return deck, sample


def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear between points), rising or falling."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])


def analyse(t, v, i, vdd, t_start, skip, cycles, frac, where):
    """(cycle s, energy J per cycle, record) from the waveform after t_start."""
    sel = t >= t_start
    t, v, i = t[sel], v[sel], i[sel]
    rises = crossings(t, v, vdd / 2)
    need = skip + cycles + 1
    if len(rises) < need:
        raise CharError(f"{where}: {len(rises)} rising crossings of vdd/2 after start, {need} needed "
                        f"(skip {skip}, then {cycles} whole cycles): the ring does not oscillate")
    t0, t1 = rises[skip], rises[skip + cycles]
    w = (t >= t0) & (t <= t1)
    vmin, vmax = float(v[w].min()), float(v[w].max())
    if vmin > frac * vdd or vmax < (1 - frac) * vdd:
        raise CharError(f"{where}: the observed net swings {vmin:.3f} .. {vmax:.3f} V over the measured cycles, "
                        f"not within {frac:g} x vdd of both rails")
    # the supply energy over [t0, t1]: trapezoids on the simulator's own points, the
    # window's ends interpolated
    tt = np.concatenate(([t0], t[w], [t1]))
    ii = np.concatenate(([np.interp(t0, t, i)], i[w], [np.interp(t1, t, i)]))
    energy = -vdd * float(np.sum((ii[1:] + ii[:-1]) / 2 * np.diff(tt)))
    periods = np.diff(rises[skip:skip + cycles + 1])
    return (t1 - t0) / cycles, energy / cycles, {
        "rises_after_start": int(len(rises)), "swing_v": [round(vmin, 4), round(vmax, 4)],
        "period_spread_ns": round(float(periods.max() - periods.min()) * 1e9, 5),
        "window_ns": [round(t0 * 1e9, 4), round(t1 * 1e9, 4)]}


def read_wave(path, nets=()):
    """time, v(obs), i(supply), {net: v} from ngspice wrdata (each vector after its own
    time column: t v(obs) t i t v(net) ...)."""
    data = np.loadtxt(path)
    want = 2 * (2 + len(nets))
    if data.ndim != 2 or data.shape[1] != want:
        raise CharError(f"{rel(path)}: expected {want} columns (time and value of v(obs), i(supply) and "
                        f"{len(nets)} nets), got {data.shape}")
    return data[:, 0], data[:, 1], data[:, 3], {n: data[:, 5 + 2 * k] for k, n in enumerate(nets)}


def edges(t, waves, vdd, t0, t1):
    """{net: {"rise": [ns], "fall": [ns]}}: each net's vdd/2 crossings in [t0, t1]."""
    out = {}
    for n, v in waves.items():
        rec = {}
        for key, rising in (("rise", True), ("fall", False)):
            x = crossings(t, v, vdd / 2, rising)
            rec[key] = [round(float(y) * 1e9, 5) for y in x if t0 <= y <= t1]
        out[n] = rec
    return out


def held_offenders(volts, state, vdd, frac):
    """[(net, level, volts)] of the nets not within frac x vdd of their held level."""
    return [(n, state[n], v) for n, v in volts.items() if abs(v - state[n] * vdd) > frac * vdd]


def run_bench(what, deck_parts, ring, s, corner_name, run_dir, spec=None):
    """One ring at one corner: held state, cycle time, energy per handshake."""
    spec = spec or load_spec()
    cor = corner(corner_name, spec)
    vdd = float(cor["vdd"])
    frac = rail_frac(spec)
    load_pf = float(spec["block_sdc"]["output_load_pf"])
    includes, instances, probe = deck_parts
    deck, sample = write_deck(what, includes, instances, probe, ring, s, cor, run_dir, load_pf)
    from char.common import parse_res
    out = run_ngspice(deck, run_dir)
    r = parse_res(out, rel(deck), only={"held"})
    if "held" not in r:
        raise CharError(f"{rel(deck)}: no held-state samples in the ngspice output")
    volts = {n: r["held"][f"h{k}"] for k, n in enumerate(sample)}
    state = held(ring, s)
    bad = held_offenders(volts, state, vdd, frac)
    if bad:
        raise CharError(f"{rel(deck)}: {what} at {corner_name}: with start low the ring does not hold the stated state: "
                        + ", ".join(f"{n} {v:.3f} V (held level {lv})" for n, lv, v in bad[:6]))
    b = s["bench"]
    t, v, i, waves = read_wave(Path(run_dir) / "wave.txt", sample)
    t_hold = (b["ramp_ns"] + b["hold_ns"]) * 1e-9
    cyc, e, rec = analyse(t, v, i, vdd, t_hold, int(b["skip_cycles"]), int(b["cycles"]), frac,
                          f"{rel(deck)} ({what} at {corner_name})")
    # every net's edges over the measured cycles and one cycle either side (the stage delays)
    lo, hi = rec["window_ns"][0] * 1e-9 - cyc, rec["window_ns"][1] * 1e-9 + cyc
    rec["edges_ns"] = edges(t, {n: w for n, w in waves.items() if n != s["start"]}, vdd, lo, hi)
    return {"cycle_ns": cyc * 1e9, "energy_per_handshake_pj": e * 1e12, "vdd": vdd,
            "held_v": {n: round(x, 5) for n, x in volts.items()}, "held_state": {n: state[n] for n in sample},
            "deck": rel(deck), **rec}


def bench_settings(s, spec):
    b = s["bench"]
    return {**b, "observe": s["observe"], "start": s["start"], "output_load_pf": spec["block_sdc"]["output_load_pf"],
            "hold_state_rail_frac": rail_frac(spec), "options": OPTIONS}


def sim_extracted(netlist, s=None, spec=None, run_root=RUN_DIR / "extracted", n_jobs=None):
    """The extracted routed ring at every corner of ring_sim (runs side by side)."""
    spec = spec or load_spec()
    s = s or settings(spec)
    ring = ring_of(s)
    parts = extracted_deck(netlist, ring)
    with ThreadPoolExecutor(max(1, min(n_jobs or jobs(), len(s["corners"])))) as ex:
        res = list(ex.map(lambda c: run_bench("the routed ring, extracted", parts, ring, s, c,
                                              Path(run_root) / c, spec), s["corners"]))
    return {"netlist": rel(netlist), "ring": rel(ring.path), "bench": bench_settings(s, spec),
            "corner_order": s["corners"], "held_state": held(ring, s), "corners": dict(zip(s["corners"], res))}


def sim_unwired(s=None, spec=None, run_root=RUN_DIR / "unwired", n_jobs=None):
    """Our ring and the kit's, both unwired, at every corner of ring_sim; beside each,
    the Liberty's figures (block/ringsim/timing.py): ours, the formula's cycle time and
    OpenSTA's energy per cycle (no parasitics); the kit's, OpenSTA's energy per cycle
    from the kit's own Liberty where the kit has a Liberty file of the corner."""
    from block.ringsim import timing as ring_timing
    from cells import kit as kit_lib
    spec = spec or load_spec()
    s = s or settings(spec)
    ring = ring_of(s)
    state = held(ring, s)
    parts = {src: unwired_deck(ring, src, s, Path(run_root) / src) for src in ("yarcs", "kit")}
    todo = [(src, c) for src in parts for c in s["corners"]]
    with ThreadPoolExecutor(max(1, min(n_jobs or jobs(), len(todo)))) as ex:
        res = list(ex.map(lambda j: run_bench(f"the ring unwired ({j[0]})", parts[j[0]], ring, s, j[1],
                                              Path(run_root) / f"{j[0]}__{j[1]}", spec), todo))
    out = {"ring": rel(ring.path), "bench": bench_settings(s, spec), "held_state": state, "corner_order": s["corners"],
           "kit": {c: kit_equivalent(s, c, library())["instances"] for c in sorted(set(ring.cells.values()))},
           "yarcs": {}, "kit_ring": {}, "liberty": {"yarcs": {}, "kit_ring": {}}}
    for (src, c), r in zip(todo, res):
        out["yarcs" if src == "yarcs" else "kit_ring"][c] = r
    design = {"verilog": ring.path, "top": ring.module}
    kit_v, inner = kit_verilog(ring, s)
    kit_file = Path(run_root) / "kit_ring.v"
    kit_file.write_text(kit_v)
    for c in s["corners"]:
        lt = ring_timing.corner_timing(ring, ring.path, state, s, c, Path(run_root) / f"sta_yarcs__{c}", design,
                                       None, spec, icarus=False)
        out["liberty"]["yarcs"][c] = {"formula_cycle_ns": lt["formula_cycle_ns"], "sta_energy": lt["sta_energy"],
                                      "critical_cycle": lt["formula"]["critical_cycle"]}
        lib = kit_lib.lib_path(c)
        if lib.exists():
            toggle = lt["sta_energy"]["toggling_nets"]
            # a kit instance's inside nets toggle with its output (the pair's feedback net)
            toggle = toggle + [n for i, v in inner.items()
                               if any(ring.pins[i][p] in toggle for p in library()[ring.cells[i]].outputs) for n in v]
            out["liberty"]["kit_ring"][c] = {"liberty": rel(lib), "sta_energy": ring_timing.power(
                c, [lib], Path(run_root) / f"sta_kit__{c}", {"verilog": kit_file, "top": f"{ring.module}_kit"},
                out["kit_ring"][c]["cycle_ns"], toggle, None, float(spec["block_sdc"]["output_load_pf"]))}
    return out


# ---------------------------------------------------------------- the report
def report_lines(out_dir=None):
    """The report's section: the routed ring extracted, its timing from the Liberty, and
    the unwired ring beside the kit's (build/<block>/*.json)."""
    from block.ringsim import timing as ring_timing
    out_dir = Path(out_dir) if out_dir else products_dir()
    lines = ["## The four-stage ring: extracted, gate level, beside the kit", ""]
    ext, unw = out_dir / "extracted.json", out_dir / "unwired.json"
    if ext.exists():
        d = json.loads(ext.read_text())
        cors = d["corner_order"]
        b = d["bench"]
        xr = json.loads((out_dir / "extraction.json").read_text()) if (out_dir / "extraction.json").exists() else {}
        wires = (f"; the instances' own netlists hold {xr['cells_resistors']} R and {xr['cells_c_total_ff']:.1f} fF, "
                 f"the wires add {xr['resistors'] - xr['cells_resistors']} R and "
                 f"{xr['c_total_ff'] - xr['cells_c_total_ff']:.1f} fF") if "cells_resistors" in xr else ""
        lines += [f"The routed ring ({d['ring']}) from its merged GDS, Magic R+C on the flat block "
                  f"({xr.get('devices', '?')} devices, {xr.get('resistors', '?')} R, {xr.get('capacitors', '?')} C"
                  f"{wires}; extresist holds on the flat block once each leaf cell's pin labels are renamed to their "
                  "nets: with the cells' own A/B/Y labels left in, many nets share a name and Magic crashed), "
                  "in ngspice from the supply ramp "
                  f"({b['ramp_ns']:g} ns) with {b['start']} low and no initial condition on any node; the held state "
                  f"sampled {b['hold_ns']:g} ns later (every net within {b['hold_state_rail_frac']:g} x vdd of its "
                  f"level), then {b['start']} rises. Cycle time: the mean period of {b['observe']} over "
                  f"{b['cycles']} whole cycles after {b['skip_cycles']}; energy per handshake: the supply energy over "
                  f"those cycles / {b['cycles']} (output buffers and {b['output_load_pf']:g} pF per output "
                  f"included). Time step {b['step_ps']:g} ps.", "",
                  "Held state with start low: " + " ".join(f"{n}={v}" for n, v in d["held_state"].items()
                                                            if n != b["start"]), "",
                  "| figure | " + " | ".join(cors) + " |", "|---|" + "---|" * len(cors),
                  "| cycle time ns (extracted, ngspice) | " + " | ".join(f"{d['corners'][c]['cycle_ns']:.3f}" for c in cors) + " |",
                  "| energy per handshake pJ | " + " | ".join(f"{d['corners'][c]['energy_per_handshake_pj']:.3f}" for c in cors) + " |"]
        tim = out_dir / "timing.json"
        if tim.exists():
            t = json.loads(tim.read_text())
            row = lambda key: " | ".join(f"{t['corners'][c][key]:.3f}" if c in t["corners"] else "-" for c in cors)
            lines += [f"| cycle time ns (Icarus, OpenSTA SDF) | {row('icarus_cycle_ns')} |",
                      f"| cycle time ns (formula, OpenSTA stage delays) | {row('formula_cycle_ns')} |",
                      "| energy per cycle pJ (OpenSTA report_power, Liberty + SPEF) | " + " | ".join(
                          f"{t['corners'][c]['sta_energy']['energy_per_cycle_pj']:.3f}" if c in t["corners"] else "-"
                          for c in cors) + " |"]
            lines += [""] + ring_timing.report_notes(t)
            tc = [c for c in t["timing_corners"] if c in t["corners"] and c in d["corners"]]
            stages = {c: (ring_timing.stage_delays(d["corners"][c]["edges_ns"], t["corners"][c]["formula"]["critical_cycle"]),
                          t["corners"][c]["icarus_stages_ns"], t["corners"][c]["formula_stages_ns"]) for c in tc}
            ring = ring_of(settings())
            lines += ["", "Each stage's share of the cycle: its arcs on the critical cycle summed, from the extracted "
                      "ring's waveforms (ngspice), from Icarus's and from the formula (ns):", "",
                      "| stage | " + " | ".join(f"{c} ngspice / Icarus / formula" for c in tc) + " |",
                      "|---|" + "---|" * len(tc)]
            for inst in stages[tc[0]][0]:
                lines.append(f"| {inst} ({ring.cells.get(inst, '?')}) | " + " | ".join(
                    " / ".join(f"{x[inst]:.3f}" for x in stages[c]) for c in tc) + " |")
            # a factor 2 in one stage adds that stage's delays to the cycle time
            rel_tol = settings()["tolerance"]["cycle_rel"]
            moved = {c: {i: (t["corners"][c]["formula_cycle_ns"] + f) / d["corners"][c]["cycle_ns"] - 1
                         for i, f in stages[c][2].items()} for c in tc}
            caught = [i for i in stages[tc[0]][0] if all(moved[c][i] > rel_tol for c in tc)]
            lines += ["", f"A factor 2 planted in one stage's delays (in the SDF, in the formula's input) adds that "
                      f"stage's share to the cycle time: the formula then stands, against the extracted cycle time, at "
                      + ", ".join(f"{i} " + "/".join(f"{moved[c][i]:+.0%}" for c in tc) for i in stages[tc[0]][0])
                      + f" ({', '.join(tc)}). The cycle-time gate ({rel_tol:.0%}) alone catches "
                      + (", ".join(caught) if caught else "none")
                      + f"; the stage gate (each stage's share within {rel_tol:.0%} of the extracted ring's) catches "
                      "every stage (tests/test_ring_sim.py plants each)."]
        else:
            lines += ["", f"Gate-level timing not built in this run ({rel(tim)} missing: make ring-timing)."]
        lines.append("")
    else:
        lines += [f"Not built in this run ({rel(ext)} missing: make ring-sim).", ""]
    if unw.exists():
        u = json.loads(unw.read_text())
        cors = u["corner_order"]
        lines += ["Unwired, ours beside the kit's: the same ring netlist, no wiring; ours of the cells' extracted "
                  "netlists, the kit's of kit cells extracted from the kit's GDS the same way (read in place): "
                  + "; ".join(f"{c} as {' + '.join(i['cell'].split('__')[-1] for i in v)}" for c, v in u["kit"].items())
                  + ".", "",
                  "| ring (unwired) | figure | " + " | ".join(cors) + " |", "|---|---|" + "---|" * len(cors)]
        for key, name in (("yarcs", "yarcs"), ("kit_ring", "kit")):
            lines.append(f"| {name} | cycle time ns | " + " | ".join(f"{u[key][c]['cycle_ns']:.3f}" for c in cors) + " |")
            lines.append(f"| {name} | energy per handshake pJ | "
                         + " | ".join(f"{u[key][c]['energy_per_handshake_pj']:.3f}" for c in cors) + " |")
        lib = u["liberty"]
        lines.append("| yarcs | cycle time ns (formula, Liberty) | " + " | ".join(
            f"{lib['yarcs'][c]['formula_cycle_ns']:.3f}" for c in cors) + " |")
        lines.append("| yarcs | energy per cycle pJ (OpenSTA, Liberty) | " + " | ".join(
            f"{lib['yarcs'][c]['sta_energy']['energy_per_cycle_pj']:.3f}" for c in cors) + " |")
        lines.append("| kit | energy per cycle pJ (OpenSTA, the kit's Liberty) | " + " | ".join(
            f"{lib['kit_ring'][c]['sta_energy']['energy_per_cycle_pj']:.3f}" if c in lib["kit_ring"] else "n/a"
            for c in cors) + " |")
        kit_lib = ", ".join(lib["kit_ring"]) or "none"
        notes = [f"- The kit's own Liberty exists for {kit_lib} only (its tt figures are JSON per cell, no ff): "
                 "elsewhere n/a. It is SkyWater's characterisation, not ours: "
                 + ", ".join(f"{c} {lib['kit_ring'][c]['sta_energy']['energy_per_cycle_pj'] / u['kit_ring'][c]['energy_per_handshake_pj'] - 1:+.0%}"
                             for c in lib["kit_ring"]) + " against the kit ring in our bench (ours: within "
                 + f"{max(abs(lib['yarcs'][c]['sta_energy']['energy_per_cycle_pj'] / u['yarcs'][c]['energy_per_handshake_pj'] - 1) for c in cors):.0%}).",
                 "- The kit ring's cycle time has no second figure to meet (the kit's cells have no logic entry of "
                 "ours for the formula); it is shown for the energy's context.",
                 "- yarcs_c2asym_f0 (next Y = A&(B|Y)) is o21a_1 alone in the kit ring (X = (A1|A2)&B1, A1 = B, "
                 "A2 = Y, B1 = A); the symmetric C2s are the pair of spec.yaml c2_compare.kit_pair."]
        lines.append("| kit / yarcs | energy per handshake | " + " | ".join(
            f"{u['kit_ring'][c]['energy_per_handshake_pj'] / u['yarcs'][c]['energy_per_handshake_pj']:.2f}" for c in cors) + " |")
        lines += [""] + notes + [""]
    else:
        lines += [f"Unwired comparison not built in this run ({rel(unw)} missing: make ring-kit).", ""]
    return lines


def write_json(data, out):
    from char.characterize import write_json as wj
    return wj(data, out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="step", required=True)
    sub.add_parser("block", help="print the ring's block name (block/block.mk)")
    e = sub.add_parser("extract")
    for k in ("gds", "def", "verilog", "top"):
        e.add_argument(f"--{k}", help="default: the block's routed product (spec.yaml ring_sim.block)")
    e.add_argument("--out", help="default build/<block>/sim/ring.rc.spice")
    sp = sub.add_parser("spice")
    sp.add_argument("--netlist", help="default build/<block>/sim/ring.rc.spice")
    sp.add_argument("--out", help="default build/<block>/extracted.json")
    sp.add_argument("--jobs", type=int)
    u = sub.add_parser("unwired")
    u.add_argument("--out", help="default build/<block>/unwired.json")
    u.add_argument("--jobs", type=int)
    sub.add_parser("report")
    a = ap.parse_args(argv)
    try:
        if a.step == "block":
            print(load_spec()["ring_sim"]["block"])
        elif a.step == "extract":
            s = settings()
            r = s["routed"]
            rec = extract_routed(a.gds or r["gds"], getattr(a, "def") or r["def"], a.verilog or r["verilog"],
                                 a.top or s["top"], a.out)
            print(json.dumps(rec, indent=1))
        elif a.step == "spice":
            d = products_dir()
            print(write_json(sim_extracted(Path(a.netlist or d / "sim" / "ring.rc.spice"), n_jobs=a.jobs),
                             a.out or d / "extracted.json"))
        elif a.step == "unwired":
            print(write_json(sim_unwired(n_jobs=a.jobs), a.out or products_dir() / "unwired.json"))
        else:
            print("\n".join(report_lines()))
    except CharError as e:
        print(f"block.ringsim.sim {a.step}: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
