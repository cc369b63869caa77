"""Exposed source/drain diffusion area per net of a cell, from its extracted netlist,
checked against the GDS measured by geometry (hardness/drain_geometry.py).

  from_netlist(cell, netlist, cdl=None)   per CDL net: n and p diffusion area (um2) summed
                                          from the AD/AS of every device terminal on it
                                          (drain -> ad, source -> as), and every terminal
  sensitive_area(areas, [(net, "n"|"p")]) the summed area of those (net, type) pairs
  disagreements(magic, geometry, tol)     [(net, type, magic, geometry)] beyond tol, [] if none
  measure(cell, netlist, gds, cdl=None)   both measures, per net and type, and the verdict

  .venv/bin/python -m hardness.drain_area [--cell C ...] [--out-dir build/study/drain_area]
      writes <out-dir>/<cell>.json for every C-element (a logic cell with a statetable in
      cells/topologies.yaml) and spec.yaml hardening.references, or the cells named, from
      build/ext/<cell>.rc.spice and build/gds/<cell>.gds.  A cell whose two measures
      disagree writes <cell>.rejected.json instead, keeps its previous <cell>.json and the
      exit code is 1, the cell and the nets named.  One cell may be measured from other
      files (a kit cell: --netlist, --gds, --cdl).

The tolerance is spec.yaml hardening.drain_area: a (net, type) disagrees when
|magic - geometry| > abs_um2 + rel x geometry.

How Magic (8.3.629, the kit's sky130A tech) apportions a diffusion shared by two devices,
measured on yarcs_c2sym_f0: its extractor writes with each device terminal (.ext `device`
lines) the area of the diffusion next to that gate; a diffusion between two gates is cut
in two, each device taking half (0.28 um between two gates x W 0.84 gives each 0.1176 um2;
the uncontacted diffusion between the two gates of a series stack, N1 there, 0.21 um x
0.84, gives each 0.0882 um2), and an end diffusion goes whole to its one device (0.2394
um2). The R+C netlist (ext2spice extresist on, build/ext/*.rc.spice) prints those
per-terminal figures; a plain ext2spice (with or without -d) instead divides each net's
whole diffusion area of one type equally among the net's terminals of that type (XN:
0.1582 um2 at each of its three terminals where the R+C netlist has 0.2394, 0.1176,
0.1176). Either way the terminals of one net sum to that net's diffusion area counted
once: summing AD/AS per net does not double count (checked here on every cell against the
geometry, which counts each shape once and apportions nothing). A single terminal's AD/AS
is not a physical region's area.
"""
import argparse
import json
import sys
from pathlib import Path

import yaml

from cells.library import RAILS
from hardness import drain_geometry
from char.common import ROOT, SPEC, CharError, library, load_spec, rel
from char.nets import base_net, device_names, devices, cdl_names

OUT_DIR = ROOT / "build" / "study" / "drain_area"
EXT_DIR = ROOT / "build" / "ext"
GDS_DIR = ROOT / "build" / "gds"
TYPES = ("n", "p")
RAIL_NETS = frozenset(RAILS.values())
MIN_W_UM = 0.01        # a device narrower than this is written in metres, not um


def _where(path=SPEC):
    return f"{rel(path)} hardening.drain_area"


def tolerance(spec=None, path=SPEC):
    """spec.yaml hardening.drain_area {rel, abs_um2}, checked: a missing or broken entry
    raises CharError naming the file and the entry."""
    spec = spec if spec is not None else load_spec(path)
    where = _where(path)
    hard = spec.get("hardening") if isinstance(spec, dict) else None
    st = hard.get("drain_area") if isinstance(hard, dict) else None
    if not isinstance(st, dict):
        raise CharError(f"{where}: missing (a mapping {{rel: ..., abs_um2: ...}})")
    out = {}
    for key in ("rel", "abs_um2"):
        v = st.get(key)
        if v is None:
            raise CharError(f"{where}.{key}: missing")
        if not isinstance(v, (int, float)) or isinstance(v, bool) or v != v or v < 0 or v == float("inf"):
            raise CharError(f"{where}.{key}: {v!r} must be a number >= 0")
        out[key] = float(v)
    if out["rel"] >= 1:
        raise CharError(f"{where}.rel: {out['rel']} must lie below 1 (a fraction of the area)")
    if out["rel"] == 0 and out["abs_um2"] == 0:
        raise CharError(f"{where}: rel and abs_um2 both 0 (printed AD/AS are rounded)")
    out["source"] = where
    return out


def cells(spec=None, lib=None, path=SPEC):
    """The cells measured: every logic cell with a statetable (cells/topologies.yaml), then
    spec.yaml hardening.references."""
    spec = spec if spec is not None else load_spec(path)
    lib = lib if lib is not None else library()
    hard = spec.get("hardening") if isinstance(spec, dict) else None
    refs = hard.get("references") if isinstance(hard, dict) else None
    if not isinstance(refs, list):
        raise CharError(f"{rel(path)} hardening.references: a list of cell names, got {refs!r}")
    for n in refs:
        if n not in lib:
            raise CharError(f"{rel(path)} hardening.references: {n} is not a cell of cells/topologies.yaml")
    c2 = [n for n, c in lib.items() if c.statetable]
    return c2 + [n for n in refs if n not in c2]


def cell_ref(cell, cdl=None):
    """(name, CDL path) of a cells.library Cell, a (name, cdl) pair, or a name with cdl
    given (a kit cell) or of the cell list."""
    if isinstance(cell, (tuple, list)):
        name, cdl = cell
    elif isinstance(cell, str):
        name = cell
        if cdl is None:
            lib = library()
            if name not in lib:
                raise CharError(f"cells/topologies.yaml: no cell {name} (give its CDL for a kit cell)")
            cdl = lib[name].cdl
    else:
        name, cdl = cell.name, (cdl or cell.cdl)
    cdl = Path(cdl)
    if not cdl.is_file():
        raise CharError(f"{rel(cdl)}: CDL of {name} missing")
    return name, cdl


def _number(text, where):
    """A plain number: Magic writes AD/AS in um2 with the models' um scale (w=1.4); a
    suffixed or SI figure (ad=1.96e-13) would be another unit."""
    try:
        return float(text)
    except ValueError:
        raise CharError(f"{where}: {text!r} is not a plain number (um2)") from None


def from_netlist(cell, netlist, cdl=None):
    """Magic's figures of an extracted netlist: {"cell", "netlist", "cdl", "nets": {CDL net:
    {"n": um2, "p": um2, "rail": bool}}, "terminals": [{"node", "net", "device",
    "cdl_device", "terminal", "type", "area"}]}.  Every net of the CDL's devices is listed
    (a gate-only net with 0); rails (VGND, VPWR) are flagged."""
    name, cdl = cell_ref(cell, cdl)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharError(f"{rel(netlist)}: extracted netlist of {name} missing")
    lay = devices(netlist, name)
    for m in lay:
        if m.w < MIN_W_UM:
            raise CharError(f"{rel(netlist)}: {m.name} of {name} has w={m.w:g}: not in um (AD/AS must be um2)")
    names = cdl_names(name, netlist, cdl)
    cdl_dev = device_names(name, netlist, cdl)
    nets = {}
    for m in devices(cdl, name):
        for n in (m.d, m.g, m.s):
            nets.setdefault(n, {"n": 0.0, "p": 0.0})
    terms = []
    for m in lay:
        for term, node, key in (("d", m.d, "ad"), ("s", m.s, "as")):
            if key not in m.params:
                raise CharError(f"{rel(netlist)}: {m.name} of {name} has no {key}= (not an extraction with areas)")
            area = _number(m.params[key], f"{rel(netlist)}: {m.name} {key}")
            net = names[base_net(node)]
            nets.setdefault(net, {"n": 0.0, "p": 0.0})[m.type] += area
            terms.append({"node": node, "net": net, "device": m.name, "cdl_device": cdl_dev[m.name],
                          "terminal": term, "type": m.type, "area": area})
    out = {n: {"n": round(a["n"], 6), "p": round(a["p"], 6), "rail": n in RAIL_NETS} for n, a in sorted(nets.items())}
    return {"cell": name, "netlist": rel(netlist), "cdl": rel(cdl), "nets": out, "terminals": terms}


def _nets(areas):
    return areas["nets"] if isinstance(areas, dict) and isinstance(areas.get("nets"), dict) else areas


def sensitive_area(areas, sensitive):
    """The summed area (um2) of the (net, "n"|"p") pairs of `sensitive` in `areas` (a
    from_netlist result or its "nets"); a pair named twice counts once."""
    nets = _nets(areas)
    total = 0.0
    for net, typ in dict.fromkeys(tuple(p) for p in sensitive):
        if typ not in TYPES:
            raise CharError(f"sensitive pair ({net}, {typ}): the type must be n or p")
        if net not in nets:
            raise CharError(f"sensitive pair ({net}, {typ}): no net {net} (nets: {', '.join(sorted(nets))})")
        total += nets[net][typ]
    return total


def disagreements(magic, geometry, tol):
    """[(net, type, magic um2, geometry um2)] of every (net, type) whose two figures differ
    by more than tol["abs_um2"] + tol["rel"] x geometry; [] when they agree.  A net in one
    measure only counts 0 in the other."""
    magic, geometry = _nets(magic), _nets(geometry)
    bad = []
    for net in sorted(set(magic) | set(geometry)):
        for t in TYPES:
            m = magic.get(net, {}).get(t, 0.0)
            g = geometry.get(net, {}).get(t, 0.0)
            if abs(m - g) > tol["abs_um2"] + tol["rel"] * abs(g):
                bad.append((net, t, m, g))
    return bad


def message(cell, bad, tol):
    """One line per disagreement, naming the cell and the net."""
    lim = f"tolerance {tol['abs_um2']} um2 + {tol['rel']} x geometry ({tol.get('source', _where())})"
    return (f"{cell}: the extracted netlist's AD/AS and the GDS's diffusion disagree ({lim}):\n  " +
            "\n  ".join(f"{cell} net {n} {t}-diffusion: Magic {m:.5f} um2, geometry {g:.5f} um2 "
                        f"(difference {m - g:+.5f})" for n, t, m, g in bad))


def check(cell, magic, geometry, tol):
    """Raise CharError (message()) when the two measures disagree."""
    bad = disagreements(magic, geometry, tol)
    if bad:
        raise CharError(message(cell, bad, tol))


def measure(cell, netlist, gds, cdl=None, tol=None, spec=None):
    """The record of one cell: both measures per net and type, Magic's terminals, KLayout's
    devices, the tolerance and the verdict (agree, disagreements, largest difference)."""
    tol = tol or tolerance(spec)
    name, cdl = cell_ref(cell, cdl)
    mag = from_netlist((name, cdl), netlist)
    geo = drain_geometry.cdl_areas(name, gds, cdl)
    bad = disagreements(mag, geo, tol)
    nets = {}
    worst = None
    for net in sorted(set(mag["nets"]) | set(geo["nets"])):
        rec = {"rail": net in RAIL_NETS}
        for t in TYPES:
            m, g = mag["nets"].get(net, {}).get(t, 0.0), geo["nets"].get(net, {}).get(t, 0.0)
            rec[t] = {"magic": m, "geometry": g, "difference": round(m - g, 6)}
            # the largest difference; among equal ones the largest area
            if worst is None or (abs(m - g), g) > (abs(worst["difference"]), worst["geometry"]):
                worst = {"net": net, "type": t, "difference": round(m - g, 6), "magic": m, "geometry": g}
        nets[net] = rec
    return {"cell": name, "gds": rel(gds), "netlist": mag["netlist"], "cdl": mag["cdl"], "tolerance": tol,
            "agree": not bad, "largest_difference": worst,
            "disagreements": [{"net": n, "type": t, "magic": m, "geometry": g} for n, t, m, g in bad],
            "message": message(name, bad, tol) if bad else "",
            "nets": nets, "magic_terminals": mag["terminals"], "geometry_devices": geo["devices"],
            "geometry_total": geo["total"]}


def write(record, out_dir=OUT_DIR):
    """<cell>.json when the measures agree (replacing the old one), else <cell>.rejected.json
    beside it, the previous <cell>.json kept.  Returns the path written."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    good, rej = out_dir / f"{record['cell']}.json", out_dir / f"{record['cell']}.rejected.json"
    target = good if record["agree"] else rej
    tmp = target.with_name(target.name + ".tmp")
    tmp.write_text(json.dumps(record, indent=1) + "\n")
    tmp.replace(target)
    if record["agree"] and rej.exists():
        rej.unlink()
    return target


def _kit_files(name):
    """(GDS, CDL) of a kit cell read in place."""
    from cells.kit import KitError, cell_dir
    try:
        d = cell_dir(name)
    except KitError as e:
        raise CharError(str(e)) from None
    return d / f"{name}.gds", d / f"{name}.cdl"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", action="append", help="a cell (repeatable); default: the C-elements and "
                    "spec.yaml hardening.references")
    ap.add_argument("--out-dir", default=str(OUT_DIR))
    ap.add_argument("--spec", default=str(SPEC), help="the specification (default spec.yaml)")
    ap.add_argument("--netlist", help="one cell's extracted netlist (default build/ext/<cell>.rc.spice)")
    ap.add_argument("--gds", help="one cell's GDS (default build/gds/<cell>.gds, a kit cell's in the kit)")
    ap.add_argument("--cdl", help="one cell's CDL (default the cell list's, a kit cell's in the kit)")
    a = ap.parse_args(argv)
    fails = []
    try:
        try:
            spec = load_spec(a.spec)
        except yaml.YAMLError as e:
            raise CharError(f"{rel(a.spec)}: not readable YAML ({e})") from None
        tol = tolerance(spec, a.spec)
        todo = a.cell or cells(spec, path=a.spec)
        if (a.netlist or a.gds or a.cdl) and len(todo) != 1:
            raise CharError("--netlist, --gds and --cdl name one cell's files: give one --cell")
        lib = library()
        for name in todo:
            if name in lib:
                gds, cdl = GDS_DIR / f"{name}.gds", lib[name].cdl
            else:
                gds, cdl = _kit_files(name)
            gds, cdl = Path(a.gds or gds), Path(a.cdl or cdl)
            netlist = Path(a.netlist or EXT_DIR / f"{name}.rc.spice")
            rec = measure((name, cdl), netlist, gds, tol=tol)
            target = write(rec, a.out_dir)
            w = rec["largest_difference"]
            if rec["agree"]:
                print(f"hardness.drain_area: {name}: agree (largest difference {w['difference']:+.6f} um2, "
                      f"{w['net']} {w['type']}); wrote {rel(target)}")
            else:
                fails.append(f"{rec['message']}\n  (wrote {rel(target)}; {name}.json kept)")
    except CharError as e:
        print(f"hardness.drain_area: {e}", file=sys.stderr)
        return 1
    if fails:
        print("hardness.drain_area: FAILED\n" + "\n".join(fails), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
