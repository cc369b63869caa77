"""LVS gate: Magic extraction (ext2spice lvs) + netgen against the hand-written CDL.

Pass only on a unique match with no property errors and equal pin lists (netgen
prints "Circuits match uniquely." even when W/L differ, so property errors are read
from its report and JSON).  W/L are compared to half a grid step (flow/netgen_setup.tcl);
the kit's own 1 % tolerance would let a one-grid-step W error through.

Folded devices: the layout has N_F fingers of W/N_F; netgen's kit setup adds parallel
devices' W, so they match the CDL's one device of total W (a one-grid-step W error on
the total, or on one finger, stays a property error: the tolerance is half a grid step
over the largest W of the schematic).

A failed comparison names what netgen's counts leave unnamed: two ports on one net (from
Magic's .ext) and each floating gate ("gate of MPB (extracted X7, pfet) is not on net B:
floating ..."; char/nets.py floating_gates, as the extraction tests name it).

Port order: netgen matches the top cell's pins by name, so a CDL whose .SUBCKT line lists
two ports swapped would match; a netlist that instantiates the cell by position would wire
them crosswise.  The gate therefore also compares the CDL's .SUBCKT port order with the
order every view uses (the entry's pins: input, output, power, bulk; cells/library.py
canonical_ports) and fails naming the cell and the ports out of place ("A and B swapped").

A cell without devices (tap, filler) cannot be compared by netgen ("no elements"): its
gate is the connectivity of the extracted .ext.  Tap: nwell (VPB) tied to VPWR,
substrate (VNB) tied to VGND, VPWR and VGND apart.  Filler: all four ports present,
no device, VPWR and VGND apart.

  .venv/bin/python -m flow.lvs [CELL ...]      (default: every cell of cells/topologies.yaml)
"""
import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from flow import common


class LvsToolError(common.FlowError):
    pass


@dataclass
class LvsResult:
    cell: str
    passed: bool
    unique: bool = False
    property_errors: list = field(default_factory=list)
    pin_errors: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    seconds: float = 0.0
    report: str = ""

    def summary(self):
        state = "PASS" if self.passed else "FAIL"
        bits = [f"unique={self.unique}"]
        if self.property_errors:
            bits.append(f"property errors: {'; '.join(self.property_errors[:4])}")
        if self.pin_errors:
            bits.append(f"pin errors: {'; '.join(self.pin_errors[:4])}")
        bits += self.notes[:6]
        return f"LVS {self.cell}: {state} ({', '.join(bits)}) [{self.report}]"


# ------------------------------------------------------------------ extraction
# what Magic writes into the run folder for a cell: removed before each run, so a
# diagnosis never reads an earlier run's files
MAGIC_FILES = (".ext", ".sim", ".nodes", ".res.ext")


def extract(gds, cell, workdir, mode, out):
    """Magic extraction of `cell` from `gds` in run folder `workdir` into spice file `out`.
    A failed run is an error naming the cell and, where the layout's .ext shows it, what is
    wrong (two ports on one net: Magic's extresist dies on them without output)."""
    gds, workdir, out = Path(gds).resolve(), Path(workdir).resolve(), Path(out).resolve()
    if not gds.exists():
        raise common.MissingInput(f"{gds} missing: build it with `.venv/bin/python -m generators.build_cells`")
    workdir.mkdir(parents=True, exist_ok=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = workdir / (out.name + ".tmp")
    for f in [tmp] + [workdir / f"{cell}{ext}" for ext in MAGIC_FILES]:
        f.unlink(missing_ok=True)
    cmd = [common.tool("magic"), "-dnull", "-noconsole", "-rcfile", common.magicrc(),
           common.FLOW_DIR / "magic_extract.tcl"]
    rc, text, secs = common.run(cmd, workdir, f"magic_{mode}.log",
                                env={"YARCS_GDS": str(gds), "YARCS_CELL": cell,
                                     "YARCS_MODE": mode, "YARCS_OUT": str(tmp)})
    if "YARCS_EXTRACT_DONE" not in text or not tmp.exists():
        log = f"log {workdir}/magic_{mode}.log"
        shorts = shorted_ports(workdir / f"{cell}.ext")
        if shorts:
            raise LvsToolError(f"{cell}: {shorts_text(shorts)} in the layout (a pin label on another "
                               f"net's shape, or a short between them): Magic's {mode} extraction "
                               f"cannot keep them apart and stopped ({log})")
        err = [l.split("\t", 1)[-1] for l in text.splitlines() if "YARCS_EXTRACT_ERROR" in l]
        why = err[0] if err else (f"Magic ended without output (exit status {rc}"
                                  f"{', killed by signal %d' % -rc if rc < 0 else ''})")
        raise LvsToolError(f"magic {mode} extraction of {cell} failed: {why} ({log})")
    tmp.replace(out)          # only a finished extraction replaces the previous one
    return out, secs


def shorted_ports(ext_path, ports=None):
    """[[port, port, ...]] groups of ports that a Magic .ext puts on one net (each group in
    the order of `ports`, default the .ext's own ports); [] when the .ext is missing.
    `ports` may name ports Magic dropped for sharing a net (they are then aliases)."""
    ext_path = Path(ext_path)
    if not ext_path.exists():
        return []
    nets, ext_ports = ext_nets(ext_path)
    names = list(ports) if ports is not None else sorted(ext_ports)
    groups = {}
    for p in names:
        if p in nets:
            groups.setdefault(nets[p], []).append(p)
    return [g for g in groups.values() if len(g) > 1]


def shorts_text(groups):
    """'ports HI and VGND are one net' (one clause per group)."""
    return "; ".join(f"ports {', '.join(g[:-1])} and {g[-1]} are one net" for g in groups)


def extract_many(jobs, workdir):
    """LVS extraction of several [(gds, cell, out spice)] in ONE Magic run (run folder
    `workdir`): one start-up for many copies of cells (flow/magic_extract_many.tcl, each
    job as extract(mode lvs) would do it).  -> [(out, error message or None)], in order;
    only a finished job replaces its out file."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    todo, lines = [], []
    for n, (gds, cell, out) in enumerate(jobs):
        gds, out = Path(gds).resolve(), Path(out).resolve()
        if not gds.exists():
            raise common.MissingInput(f"{gds} missing: build it with `.venv/bin/python -m generators.build_cells`")
        if any(c in f"{gds}{cell}{out}" for c in "\t\n"):
            raise LvsToolError(f"{gds} / {cell} / {out}: a tab or newline in a job")
        out.parent.mkdir(parents=True, exist_ok=True)
        tmp = workdir / f"job{n}_{out.name}.tmp"
        todo.append((out, tmp))
        lines.append(f"{gds}\t{cell}\t{tmp}\n")
    (workdir / "jobs.txt").write_text("".join(lines))
    cmd = [common.tool("magic"), "-dnull", "-noconsole", "-rcfile", common.magicrc(),
           common.FLOW_DIR / "magic_extract_many.tcl"]
    rc, text, secs = common.run(cmd, workdir, "magic_lvs_many.log", env={"YARCS_JOBS": str(workdir / "jobs.txt")})
    done = {l.split("\t")[1] for l in text.splitlines() if l.startswith("YARCS_EXTRACT_DONE\t")}
    errs = {l.split("\t")[1]: l.split("\t", 2)[-1] for l in text.splitlines() if l.startswith("YARCS_EXTRACT_ERROR\t")}
    res = []
    for (gds, cell, _), (out, tmp) in zip(jobs, todo):
        if str(tmp) in done and tmp.exists():
            tmp.replace(out)
            res.append((out, None))
        else:
            res.append((out, f"magic lvs extraction of {cell} from {gds} failed: "
                             f"{errs.get(str(tmp), 'no output')} (log {workdir}/magic_lvs_many.log)"))
    return res, secs


# ------------------------------------------------------------------ netlists
_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s*(.*)$", re.I)


def read_subckt(path, cell):
    """(ports, device lines) of subckt `cell` in a SPICE/CDL file (continuations joined)."""
    lines, cur = [], ""
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+"):
            cur += " " + raw[1:]
            continue
        if cur:
            lines.append(cur)
        cur = raw
    if cur:
        lines.append(cur)
    ports, body, inside = None, [], False
    for line in lines:
        m = _SUBCKT.match(line)
        if m and m.group(1) == cell:
            ports, inside = m.group(2).split(), True
            continue
        if inside and re.match(r"^\s*\.ends", line, re.I):
            break
        if inside and line.strip() and not line.lstrip().startswith("*"):
            body.append(line.strip())
    if ports is None:
        raise LvsToolError(f"{path}: no .subckt {cell}")
    return ports, body


def device_sizes(path, cell):
    """[(name, model, w, l)] of the X/M devices in subckt `cell`."""
    _, body = read_subckt(path, cell)
    out = []
    for line in body:
        if line[0] not in "XxMm":
            continue
        toks = line.split()
        params = dict(t.split("=", 1) for t in toks if "=" in t)
        pos = [t for t in toks[1:] if "=" not in t]
        if "w" in params and "l" in params:
            out.append((toks[0], pos[-1], float(params["w"]), float(params["l"])))
    return out


def property_tolerance(cdl, cell):
    """Relative W/L tolerance: half a grid step over the largest W or L of the schematic."""
    from rules.sky130_hv import GRID
    sizes = device_sizes(cdl, cell)
    if not sizes:
        return None
    return round(0.5 * GRID / max(max(w, l) for _, _, w, l in sizes), 6)


# ------------------------------------------------------------------ netgen
def parse_netgen(report_text, json_data, cell):
    """(unique, property_errors, pin_errors, notes) from netgen's report and JSON."""
    final = report_text.split("Final result:")[-1] if "Final result:" in report_text else ""
    unique = "Circuits match uniquely." in final
    props, pins, notes = [], [], []
    top = None
    for entry in json_data or []:
        if entry.get("name") in ([cell, cell],):
            top = entry
    if top is None:
        notes.append("no top-cell entry in netgen JSON")
        unique = False
    else:
        if top.get("badnets") or top.get("badelements"):
            unique = False
            notes.append(f"{len(top.get('badnets', []))} bad nets, "
                         f"{len(top.get('badelements', []))} bad elements")
        if top.get("nets") and top["nets"][0] != top["nets"][1]:
            notes.append(f"nets {top['nets'][0]} (layout) vs {top['nets'][1]} (schematic)")
        for pair in top.get("properties", []) or []:
            props.append(" vs ".join(f"{d[0]} {' '.join('='.join(p) for p in d[1])}" for d in pair))
        p = top.get("pins")
        if p and sorted(p[0]) != sorted(p[1]):
            pins.append(f"layout pins {sorted(p[0])} vs schematic {sorted(p[1])}")
    if "Property errors were found" in report_text and not props:
        props.append("netgen: property errors were found")
    if "(no matching pin)" in report_text.split("Final result:")[0].split("Subcircuit pins:")[-1]:
        pins.append("a pin has no match")
    for line in report_text.splitlines():
        if "disconnected node" in line and len(notes) < 8:
            notes.append(line.strip())
    if not unique:
        for key in ("Netlists do not match", "Top level cell failed pin matching",
                    "Circuits match with", "failed pin matching"):
            if key in report_text:
                notes.append(key)
    return unique, props, pins, notes


# ------------------------------------------------------------------ floating gates
def floating_gate_notes(lay_spice, cdl, cell):
    """One note per layout device whose gate reaches no pin and no diffusion, named as the
    CDL names it (char/nets.py floating_gates, the one finder the extraction tests use)."""
    from char import nets            # the netlist matcher; it imports nothing of flow
    try:
        return [f.text(cell).split(": ", 1)[1] for f in nets.floating_gates(cell, lay_spice, cdl)]
    except nets.CharError as e:       # a netlist the matcher cannot read: netgen's counts stand
        return [f"floating gates not named: {e}"]


def run_netgen(lay_spice, cdl, cell, workdir):
    workdir = Path(workdir).resolve()
    tol = property_tolerance(cdl, cell)
    if tol is None:
        raise LvsToolError(f"{cdl}: subckt {cell} has no devices with w and l; netgen cannot compare it")
    rpt = workdir / "netgen.rpt"
    js = workdir / "netgen.json"
    for f in (rpt, js):
        if f.exists():
            f.unlink()
    cmd = [common.tool("netgen"), "-batch", "lvs", f"{Path(lay_spice).resolve()} {cell}",
           f"{Path(cdl).resolve()} {cell}", common.FLOW_DIR / "netgen_setup.tcl", rpt, "-json"]
    rc, text, secs = common.run(cmd, workdir, "netgen.log",
                                env={"YARCS_KIT_SETUP": str(common.netgen_setup()),
                                     "YARCS_PROP_TOL": str(tol)})
    if not rpt.exists():
        raise LvsToolError(f"netgen wrote no report for {cell} (log {workdir}/netgen.log)")
    data = json.loads(js.read_text()) if js.exists() else None
    return rpt.read_text(), data, secs


def port_order_errors(cdl, cell, order):
    """[message] when the CDL's .SUBCKT ports of `cell` are not in `order` (the views'
    order, cells/library.py canonical_ports), else []."""
    from cells.library import port_order_error
    if not order:
        raise LvsToolError(f"{cell}: no port order to compare {cdl} with (a cell outside "
                           f"cells/topologies.yaml needs its entry's canonical_ports)")
    bad = port_order_error(cell, read_subckt(cdl, cell)[0], list(order))
    return [f"{bad} ({cdl})"] if bad else []


def lvs_devices(cell, gds, cdl, workdir, out_spice, order):
    """LVS of a logic cell against `cdl`: netgen's unique match without property errors,
    and the CDL's .SUBCKT ports in `order` (the views' order)."""
    order_errs = port_order_errors(cdl, cell, order)
    lay, t1 = extract(gds, cell, workdir, "lvs", out_spice)
    text, data, t2 = run_netgen(lay, cdl, cell, workdir)
    unique, props, pins, notes = parse_netgen(text, data, cell)
    pins = order_errs + pins
    passed = unique and not props and not pins
    if not passed:          # what netgen's counts do not name: shorted ports, floating gates
        shorts = shorted_ports(Path(workdir) / f"{cell}.ext", read_subckt(cdl, cell)[0])
        notes = ([f"{shorts_text(shorts)} in the layout"] if shorts else []) \
            + floating_gate_notes(lay, cdl, cell) + notes
    return LvsResult(cell, passed, unique, props, pins, notes, t1 + t2, str(Path(workdir) / "netgen.rpt"))


# ------------------------------------------------------------------ tap: connectivity of the .ext
def ext_nets(ext_path):
    """{name: net id} from a Magic .ext file: ports, nodes, substrate, joined by equiv."""
    parent = {}

    def find(a):
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a
    ports = set()
    for line in Path(ext_path).read_text().splitlines():
        toks = re.findall(r'"[^"]*"|\S+', line)
        if not toks:
            continue
        kind = toks[0]
        if kind in ("port", "node", "substrate") and len(toks) > 1:
            name = toks[1].strip('"')
            find(name)
            if kind == "port":
                ports.add(name)
        elif kind == "equiv" and len(toks) > 2:
            a, b = find(toks[1].strip('"')), find(toks[2].strip('"'))
            parent[a] = b
    return {n: find(n) for n in list(parent)}, ports


def lvs_tap(cell, gds, workdir, out_spice, ties=(("VPB", "VPWR"), ("VNB", "VGND")),
            apart=(("VPWR", "VGND"),)):
    """The tap's stated test: nwell tied to VPWR, substrate tied to VGND, rails apart."""
    lay, secs = extract(gds, cell, workdir, "lvs", out_spice)
    ext = Path(workdir) / f"{cell}.ext"
    nets, ports = ext_nets(ext)
    errs, notes = [], []
    for a, b in ties + apart:
        for n in (a, b):
            if n not in ports:
                errs.append(f"{n} is not a port of the extracted {cell}")
    for a, b in ties:
        if a in nets and b in nets and nets[a] != nets[b]:
            errs.append(f"{a} is not tied to {b}")
    for a, b in apart:
        if a in nets and b in nets and nets[a] == nets[b]:
            errs.append(f"{a} is shorted to {b}")
    notes.append("ties: " + ", ".join(f"{a}={b}" for a, b in ties))
    return LvsResult(cell, not errs, not errs, [], errs, notes, secs, str(ext))


def lvs_fill(cell, gds, workdir, out_spice, ports=("VPWR", "VGND", "VPB", "VNB")):
    """A filler's stated test: its four ports, no device, rails apart."""
    r = lvs_tap(cell, gds, workdir, out_spice, ties=(), apart=(("VPWR", "VGND"),))
    _, body = read_subckt(out_spice, cell)
    devs = [l.split()[0] for l in body if l[0] in "XxMm"]
    nets, found = ext_nets(Path(workdir) / f"{cell}.ext")
    errs = [f"{p} is not a port of the extracted {cell}" for p in ports if p not in found]
    if devs:
        errs.append(f"a filler has no devices, found {devs}")
    errs = sorted(set(r.pin_errors + errs))
    return LvsResult(cell, not errs, not errs, [], errs, ["no devices; rails apart"], r.seconds, r.report)


# ------------------------------------------------------------------ driver
def cells_to_check(names=None):
    """{name: Cell} of the cell list (every kind), or of `names` (unknown ones refused)."""
    cells = common.library()
    if names:
        unknown = [n for n in names if n not in cells]
        if unknown:
            raise common.FlowError(f"cells/topologies.yaml: no cell {', '.join(unknown)}")
        cells = {n: cells[n] for n in names}
    return cells


def lvs_cell(cell, gds=None, cdl=None, workdir=None, out_spice=None, kind=None, order=None):
    """LVS of one cell of the list: logic cells against their CDL (or `cdl`), taps and
    fillers by their stated connectivity test; the CDL's .SUBCKT port order against
    `order` (default the entry's port_order; a cell outside the list must give it)."""
    entry = common.library().get(cell)
    if entry is None and kind is None:
        raise common.FlowError(f"cells/topologies.yaml: no cell {cell}")
    kind = kind or entry.kind
    order = order or (entry.port_order if entry else None)
    gds = Path(gds) if gds else common.cell_gds(cell)
    workdir = Path(workdir) if workdir else common.BUILD / "run" / f"lvs_{cell}"
    out_spice = Path(out_spice) if out_spice else common.EXT_DIR / f"{cell}.lvs.spice"
    cdl = Path(cdl) if cdl else (entry.cdl if entry else None)
    if cdl is None or not cdl.exists():
        raise common.MissingInput(f"{cdl or 'no CDL'} missing (schematic of {cell})")
    if kind in ("tap", "fill"):
        # no devices to compare, but the block's netlist instantiates its CDL too
        r = (lvs_tap if kind == "tap" else lvs_fill)(cell, gds, workdir, out_spice)
        errs = port_order_errors(cdl, cell, order)
        if errs:
            r.passed, r.unique, r.pin_errors = False, False, errs + r.pin_errors
        return r
    return lvs_devices(cell, gds, cdl, workdir, out_spice, order)


def lvs_many(jobs, workdir):
    """LVS of several copies of logic cells [(cell, gds, run folder, out spice[, cdl])]:
    their extractions in one Magic run (extract_many), then netgen on each in its own run
    folder against the job's CDL (default the cell's) and the CDL's .SUBCKT port order
    against the entry's -> [LvsResult or LvsToolError], in order (a copy whose
    extraction or comparison failed gets its error)."""
    lib = common.library()
    for cell, *_ in jobs:
        if cell not in lib or lib[cell].kind != "logic":
            raise common.FlowError(f"cells/topologies.yaml: {cell} is not a logic cell (lvs_many takes logic cells)")
    cdls = [Path(j[4]) if len(j) > 4 and j[4] else lib[j[0]].cdl for j in jobs]
    ext, secs = extract_many([(gds, cell, out) for cell, gds, _, out, *_ in jobs], workdir)
    out = []
    for (cell, gds, run, *_), cdl, (spice, err) in zip(jobs, cdls, ext):
        if err:
            out.append(LvsToolError(err))
            continue
        Path(run).mkdir(parents=True, exist_ok=True)
        try:
            order_errs = port_order_errors(cdl, cell, lib[cell].port_order)
            text, data, t2 = run_netgen(spice, cdl, cell, run)
        except LvsToolError as e:           # this copy's error; the others are still compared
            out.append(e)
            continue
        unique, props, pins, notes = parse_netgen(text, data, cell)
        pins = order_errs + pins
        if not (unique and not props and not pins):
            notes = floating_gate_notes(spice, cdl, cell) + notes
        out.append(LvsResult(cell, unique and not props and not pins, unique, props, pins, notes,
                             secs / len(jobs) + t2, str(Path(run) / "netgen.rpt")))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--gds-dir", default=str(common.GDS_DIR), help="cell GDS folder (default build/gds)")
    ap.add_argument("--out-dir", default=str(common.EXT_DIR), help="netlist folder (default build/ext)")
    ap.add_argument("--run-dir", default=str(common.BUILD / "run"), help="run folders lvs_<cell> here")
    a = ap.parse_args(argv)
    ok, lines = True, []
    for cell in cells_to_check(a.cells):
        try:
            r = lvs_cell(cell, gds=common.cell_gds(cell, a.gds_dir), workdir=Path(a.run_dir) / f"lvs_{cell}",
                         out_spice=Path(a.out_dir) / f"{cell}.lvs.spice")
            line = r.summary() + f" ({r.seconds:.1f} s)"
            ok &= r.passed
        except common.FlowError as e:       # one cell's broken input does not hide the others
            line, ok = f"LVS {cell}: FAIL ({e})", False
        print(line)
        lines.append(line)
    if not a.cells:
        Path(a.out_dir).mkdir(parents=True, exist_ok=True)
        (Path(a.out_dir) / "lvs_summary.txt").write_text("\n".join(lines) + "\n")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(common.cli("flow.lvs", main))
