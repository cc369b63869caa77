"""One Liberty file per corner from the per-cell results (char/characterize.py).

usage: python -m char.merge --corner CORNER [--in-dir build/char/cells] [--out-dir build/char]

The cells come in the order of cells/topologies.yaml whatever order the results were
made in, and nothing of a run (time, host, folder) is written: the same results give
the same bytes.  Areas come from the layout views (char/area.py) at merge time, so a
changed LEF does not need a new simulation.
"""
import argparse
import json
import sys
from pathlib import Path

from char import liberty, logic
from char.area import cell_areas
from char.common import ROOT, CharError, corner, lib_name, library, load_spec


def load_result(path, cell, corner_name):
    path = Path(path)
    try:
        res = json.loads(path.read_text())
    except FileNotFoundError:
        raise CharError(f"{path}: no characterisation result of {cell} at {corner_name} "
                        f"(run `make char` or python -m char.characterize --cell {cell} --corner {corner_name})")
    except json.JSONDecodeError as e:
        raise CharError(f"{path}: not a characterisation result ({e})")
    if res.get("cell") != cell or res.get("corner", {}).get("name") != corner_name:
        raise CharError(f"{path}: holds {res.get('cell')} at {res.get('corner', {}).get('name')}, "
                        f"expected {cell} at {corner_name}")
    return res


def results(corner_name, in_dir, spec=None, cells=None):
    """[(Logic, result)] of every cell of the list (or of `cells`), in the list's order.
    Cells without logic (tap, fill) need no result file."""
    spec = spec or load_spec()
    corner(corner_name, spec)
    out = []
    for name, cell in library().items():
        if cells and name not in cells:
            continue
        lg = logic.Logic(cell)
        if lg.kind is None:
            res = {"cell": name, "kind": None}
        else:
            res = load_result(Path(in_dir) / f"{name}__{corner_name}.json", name, corner_name)
            if res.get("kind") != lg.kind:
                raise CharError(f"{in_dir}/{name}__{corner_name}.json: a {res.get('kind')} result, the cell list "
                                f"says {lg.kind} (rerun `make char`)")
        out.append((lg, res))
    return out


def write_corner(corner_name, in_dir, out_dir, spec=None, cells=None):
    spec = spec or load_spec()
    out = Path(out_dir) / f"{lib_name(corner_name, spec)}.lib"
    return liberty.write_library(corner_name, results(corner_name, in_dir, spec, cells), cell_areas(spec), out, spec)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", action="append", required=True)
    ap.add_argument("--in-dir", default=str(ROOT / "build" / "char" / "cells"))
    ap.add_argument("--out-dir", default=str(ROOT / "build" / "char"))
    a = ap.parse_args(argv)
    try:
        for c in a.corner:
            print(write_corner(c, a.in_dir, a.out_dir))
    except CharError as e:
        print(f"char.merge: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
