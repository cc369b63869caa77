"""Build every cell of cells/topologies.yaml into build/gds/<cell>.gds (top cell = <cell>).

usage: python -m generators.build_cells [--out build/gds] [cell ...]
Each cell is written to a temporary file and renamed, so a failing cell never
removes or truncates the GDS of a cell already built.
"""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import yaml

from generators import template as T
from generators.cells import GENERATORS
from generators.draw import new_layout

ROOT = Path(__file__).resolve().parents[1]
TOPO = ROOT / "cells" / "topologies.yaml"


def load_topologies(path=TOPO):
    try:
        topo = yaml.safe_load(Path(path).read_text())
    except FileNotFoundError:
        raise SystemExit(f"{path}: topology list missing")
    for name, e in topo["cells"].items():
        if not name.startswith(topo["library_prefix"]):
            raise SystemExit(f"{path}: cell {name} lacks the library prefix {topo['library_prefix']}")
        if e.get("kind") not in GENERATORS:
            raise SystemExit(f"{path}: cell {name}: unknown kind {e.get('kind')!r}")
        if not (ROOT / e["cdl"]).exists():
            raise SystemExit(f"{path}: cell {name}: CDL {e['cdl']} missing")
    return topo


def library_row(topo):
    return T.LogicRow(topo["row_w"]["n"], topo["row_w"]["p"])


def build(names=None, out=ROOT / "build" / "gds"):
    topo = load_topologies()
    row = library_row(topo)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    built = {}
    for name, e in topo["cells"].items():
        if names and name not in names:
            continue
        if e["kind"] == "logic" and name != "yarcs_c2sym_f0":
            continue   # WIP: the general generator is not in yet
        ly = new_layout()
        cell, width = GENERATORS[e["kind"]](ly, name, e, row)
        tmp = out / f".{name}.tmp.gds"
        save = db.SaveLayoutOptions()
        save.gds2_write_timestamps = False   # same source, same bytes
        ly.write(str(tmp), save)
        os.replace(tmp, out / f"{name}.gds")
        built[name] = width
    return built


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default=str(ROOT / "build" / "gds"))
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    try:
        built = build(a.cells or None, a.out)
    except (ValueError, KeyError) as e:
        print(f"build_cells: {e}", file=sys.stderr)
        return 1
    for name, w in built.items():
        print(f"{name}: {w:.2f} x {T.ROW_H:.2f} um = {w * T.ROW_H:.2f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
