"""The kit's cheapest C2 of kit cells (spec.yaml c2_compare.kit_pair), extracted like ours.

The kit (sky130_fd_sc_hvl, read in place from ../shared/kit) has no C-element; the pair
o21a_1 -> a21o_1 with Y fed back is one.  Each kit cell of the pair is extracted from its
GDS by Magic the way the flow extracts ours (flow/extract.py: ext2sim + extresist, all C;
the kit's signal pins are li1 labels, rails and VPB/VNB met1 labels, ports as they are),
its port order from the kit's CDL; then one netlist holds both cells and a wrapper
subcircuit named after the pair with the pins A B Y and the supplies, its instances
wired as the spec entry says:

  build/study/kit/<kit cell>.rc.spice     each kit cell, extracted (Magic runs in build/run/study)
  build/study/kit/<pair>.rc.spice         both, and .subckt <pair> A B Y VGND VNB VPB VPWR

Area: the sum of the kit cells' areas, from their LEF SIZE (the check reads the GDS
prBoundary 236/0 instead).

  .venv/bin/python -m study.kit_pair            (extracts the pair of spec.yaml)
"""
import sys
from pathlib import Path

from char.common import ROOT, SUPPLY_NETS, CharError, rel
from flow import common as flow_common

KIT_DIR = ROOT / "build" / "study" / "kit"
RUN_DIR = ROOT / "build" / "run" / "study"
WHERE = "spec.yaml c2_compare.kit_pair"


def kit_folder():
    """The kit's hvl library (flow/common.py KIT_HVL: ../shared/kit or $YARCS_KIT_HVL)."""
    kit = Path(flow_common.KIT_HVL)
    if not (kit / "cells").is_dir():
        raise CharError(f"nokit: the kit's sky130_fd_sc_hvl is not at {kit} (needed by {WHERE})")
    return kit


def kit_view(cell, ext):
    """A kit cell's view in place: cells/<base>/<cell>.<ext>, base = the name without the
    library prefix and the drive (sky130_fd_sc_hvl__o21a_1 -> o21a)."""
    if "__" not in cell:
        raise CharError(f"{WHERE}: {cell!r} is not a kit cell name (<library>__<cell>_<drive>)")
    base = cell.split("__", 1)[1].rsplit("_", 1)[0]
    p = kit_folder() / "cells" / base / f"{cell}.{ext}"
    if not p.exists():
        raise CharError(f"nokit: kit view {p} missing (kit cell {cell} of {WHERE})")
    return p


def pair_cells(pair):
    """The distinct kit cells of the pair, in instance order."""
    out = []
    for inst in pair["instances"]:
        if inst["cell"] not in out:
            out.append(inst["cell"])
    return out


def netlist_path(pair):
    return KIT_DIR / f"{pair['name']}.rc.spice"


def wrapper(pair, netlists):
    """The .subckt of the pair: its pins, then the supplies; the instances by the kit's
    port order (flow/lvs.py read_subckt of each extracted netlist)."""
    from flow.lvs import read_subckt
    pins = list(pair["pins"]["input"]) + list(pair["pins"]["output"])
    ports = pins + sorted(SUPPLY_NETS)
    lines = [f"* {pair['name']}: the kit's C2 of kit cells ({WHERE}), {len(pair['instances'])} instances",
             f".subckt {pair['name']} {' '.join(ports)}"]
    for inst in pair["instances"]:
        where = f"{WHERE}.instances {inst.get('name')}"
        kports, _ = read_subckt(netlists[inst["cell"]], inst["cell"])
        wiring = dict(inst.get("pins") or {})
        odd = sorted(set(wiring) - set(kports))
        if odd:
            raise CharError(f"{where}: {inst['cell']} has no pin(s) {odd} (its ports: {kports})")
        nets = []
        for p in kports:
            if p in SUPPLY_NETS:
                nets.append(p)
            elif p in wiring:
                nets.append(str(wiring[p]))
            else:
                raise CharError(f"{where}: pin {p} of {inst['cell']} is not wired (give it in pins)")
        lines.append(f"{inst['name']} {' '.join(nets)} {inst['cell']}")
    used = {str(n) for inst in pair["instances"] for n in (inst.get("pins") or {}).values()}
    missing = sorted(set(pins) - used)
    if missing:
        raise CharError(f"{WHERE}: pair pin(s) {missing} on no instance")
    lines.append(f".ends {pair['name']}")
    return "\n".join(lines) + "\n"


def device_count(netlist, cell):
    from flow.lvs import read_subckt
    return sum(1 for line in read_subckt(netlist, cell)[1] if line[0] in "XxMm")


def extract_cells(cells, out_dir=KIT_DIR, run_dir=RUN_DIR, where=WHERE):
    """Extract each kit cell (read in place) into out_dir/<cell>.rc.spice; {cell: path}.
    Each must have as many devices as the kit's own netlist of the cell (a lost layer or
    label shows).  A failed extraction keeps the previous file (extract_rc replaces only
    on success)."""
    from flow.extract import extract_rc
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    netlists = {}
    for cell in cells:
        try:
            netlists[cell], _ = extract_rc(cell, gds=kit_view(cell, "gds"), cdl=kit_view(cell, "cdl"),
                                           workdir=Path(run_dir) / f"rc_{cell}", out=out_dir / f"{cell}.rc.spice")
        except flow_common.FlowError as e:
            raise CharError(f"{where}: extraction of kit cell {cell}: {e}") from None
        got, want = device_count(netlists[cell], cell), device_count(kit_view(cell, "spice"), cell)
        if got != want:
            raise CharError(f"{rel(netlists[cell])}: {got} devices extracted from {kit_view(cell, 'gds')}, the kit's "
                            f"{kit_view(cell, 'spice').name} has {want}")
    return netlists


def build(pair, out_dir=KIT_DIR, run_dir=RUN_DIR):
    """Extract every kit cell of the pair and write the pair's netlist; returns its path."""
    out_dir = Path(out_dir)
    netlists = extract_cells(pair_cells(pair), out_dir, run_dir)
    text = [f"* {pair['name']}: kit cells extracted by study/kit_pair.py (Magic R+C, as flow/extract.py)"]
    for cell, path in netlists.items():
        text.append(f"* from {rel(path)}\n" + Path(path).read_text())
    text.append(wrapper(pair, netlists))
    out = out_dir / f"{pair['name']}.rc.spice"
    tmp = out.with_name(f".{out.name}.tmp")
    tmp.write_text("\n".join(text))
    tmp.replace(out)
    return out


def lef_area(pair):
    """(um2, source text): the sum of the kit cells' LEF SIZE, one per instance."""
    from char.area import lef_sizes
    total, parts = 0.0, []
    for inst in pair["instances"]:
        sizes = lef_sizes(kit_view(inst["cell"], "lef"))
        if inst["cell"] not in sizes:
            raise CharError(f"{kit_view(inst['cell'], 'lef')}: no MACRO {inst['cell']} SIZE")
        w, h = sizes[inst["cell"]]
        total += w * h
        parts.append(f"{w:g} x {h:g}")
    return round(total, 6), "kit LEF SIZE " + " + ".join(parts)


def main(argv=None):
    from study.c2_compare import settings
    try:
        out = build(settings()["kit_pair"])
    except CharError as e:
        print(f"study.kit_pair: {e}", file=sys.stderr)
        return 2
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
