"""One Liberty file per corner from the per-cell results (char/characterize.py).

usage: python -m char.merge --corner CORNER [--in-dir build/char/cells] [--out-dir build/char]
                            [--qcrit-dir build/study/qcrit]

The cells come in the order of cells/topologies.yaml whatever order the results were
made in, and nothing of a run (time, host, folder) is written: the same results give
the same bytes.  Areas come from the layout views (char/area.py) at merge time, so a
changed LEF does not need a new simulation.

Each C-element (a logic cell with a statetable) carries its minimum critical charge at the
corner, read as data from the hardness step's minima (hardness/results.py, `make qcrit`:
<qcrit-dir>/minima__<corner>.json, from the engine's results checked against their own
vectors): the minimum over every stable state, sensitive node and criterion at spec.yaml
hardening.main_pulse, and where it is.  A corner outside spec.yaml hardening.corners has
no such figure; the cell then says so in a comment.
"""
import argparse
import json
import sys
from pathlib import Path

from char import liberty, logic
from char.area import cell_areas
from char.common import ROOT, CharError, corner, lib_name, library, load_spec, rel

QCRIT_DIR = ROOT / "build" / "study" / "qcrit"     # hardness/qcrit.py's results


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


# ---------------------------------------------------------------- critical charge
def read_minima(path, corner_name, names):
    """{C-element: {"fc": fC or None, "at": text or None, "note": text or None}} of `names`
    from the per-corner minima the hardness step writes (hardness/results.py,
    <qcrit-dir>/minima__<corner>.json), checked: the corner, every name present, each entry
    a figure with its place or a note."""
    path = Path(path)
    try:
        rec = json.loads(path.read_text())
    except FileNotFoundError:
        raise CharError(f"{rel(path)}: no critical-charge minima at {corner_name} (run `make qcrit`, or "
                        f"python -m hardness.results --corner {corner_name})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise CharError(f"{rel(path)}: not a file of critical-charge minima ({e}; rerun `make qcrit`)") from None
    if not isinstance(rec, dict) or rec.get("corner") != corner_name or not isinstance(rec.get("cells"), dict):
        raise CharError(f"{rel(path)}: not the critical-charge minima of {corner_name} (rerun `make qcrit`)")
    out = {}
    for name in names:
        e = rec["cells"].get(name)
        ok = isinstance(e, dict) and (
            (isinstance(e.get("fc"), (int, float)) and not isinstance(e.get("fc"), bool) and isinstance(e.get("at"), str))
            or (e.get("fc") is None and e.get("at") is None and isinstance(e.get("note"), str)))
        if not ok:
            raise CharError(f"{rel(path)}: {name}: no minimum (a figure with its place, or a note): {e!r} "
                            f"(rerun `make qcrit`)")
        out[name] = {"fc": None if e["fc"] is None else float(e["fc"]), "at": e.get("at"), "note": e.get("note")}
    return out


def write_corner(corner_name, in_dir, out_dir, spec=None, cells=None, qcrit_dir=QCRIT_DIR):
    spec = spec or load_spec()
    out = Path(out_dir) / f"{lib_name(corner_name, spec)}.lib"
    res = results(corner_name, in_dir, spec, cells)
    c2 = [lg.name for lg, _ in res if lg.kind == "seq"]
    minima = read_minima(Path(qcrit_dir) / f"minima__{corner_name}.json", corner_name, c2) if c2 else {}
    return liberty.write_library(corner_name, res, cell_areas(spec), out, spec, qcrit=minima)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", action="append", required=True)
    ap.add_argument("--in-dir", default=str(ROOT / "build" / "char" / "cells"))
    ap.add_argument("--out-dir", default=str(ROOT / "build" / "char"))
    ap.add_argument("--qcrit-dir", default=str(QCRIT_DIR), help="the critical-charge results (make qcrit)")
    a = ap.parse_args(argv)
    try:
        for c in a.corner:
            print(write_corner(c, a.in_dir, a.out_dir, qcrit_dir=a.qcrit_dir))
    except CharError as e:
        print(f"char.merge: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
