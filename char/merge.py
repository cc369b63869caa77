"""One Liberty file per corner from the per-cell results (char/characterize.py).

usage: python -m char.merge --corner CORNER [--in-dir build/char/cells] [--out-dir build/char]
                            [--qcrit-dir build/study/qcrit]

The cells come in the order of cells/topologies.yaml whatever order the results were
made in, and nothing of a run (time, host, folder) is written: the same results give
the same bytes.  Areas come from the layout views (char/area.py) at merge time, so a
changed LEF does not need a new simulation.

Each C-element (a logic cell with a statetable) carries its minimum critical charge at the
corner, read as data from the critical-charge engine's result (char/qcrit.py, `make
qcrit`: <qcrit-dir>/<cell>__<corner>.json): the minimum over every stable state, sensitive
node and criterion at spec.yaml hardening.main_pulse, and where it is.  A corner outside
spec.yaml hardening.corners has no such result; the cell then says so in a comment.
"""
import argparse
import json
import sys
from pathlib import Path

from char import liberty, logic, qcrit
from char.area import cell_areas
from char.common import ROOT, CharError, corner, lib_name, library, load_spec, rel

QCRIT_DIR = qcrit.OUT_DIR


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
def load_qcrit(path, cell, corner_name, spec=None):
    """The engine's result of one cell at one corner (char/qcrit.py), checked: the cell,
    the corner, the ideal-rail bodies and spec.yaml's main pulse."""
    path = Path(path)
    h = qcrit.settings(spec or load_spec())
    try:
        rec = json.loads(path.read_text())
    except FileNotFoundError:
        raise CharError(f"{rel(path)}: no critical-charge result of {cell} at {corner_name} (run `make qcrit`, "
                        f"or python -m char.qcrit --cell {cell} --corner {corner_name})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise CharError(f"{rel(path)}: not a critical-charge result ({e}; rerun `make qcrit`)") from None
    if not isinstance(rec, dict) or (rec.get("cell"), rec.get("corner")) != (cell, corner_name):
        got = (rec.get("cell"), rec.get("corner")) if isinstance(rec, dict) else (None, None)
        raise CharError(f"{rel(path)}: holds {got[0]} at {got[1]}, expected {cell} at {corner_name}")
    if rec.get("body") != "rails":
        raise CharError(f"{rel(path)}: a side run with body {rec.get('body')!r}, not the engine's ideal-rail "
                        f"bodies (rerun `make qcrit`)")
    if rec.get("main_pulse") != h["main_pulse"]:
        raise CharError(f"{rel(path)}: main pulse {rec.get('main_pulse')!r}, spec.yaml hardening.main_pulse is "
                        f"{h['main_pulse']!r} (rerun `make qcrit`)")
    states, summary = rec.get("states"), (rec.get("summary") or {}).get(h["main_pulse"])
    if not isinstance(states, dict) or not states or not isinstance(summary, dict) or set(summary) != set(states):
        raise CharError(f"{rel(path)}: no states, or a summary of pulse {h['main_pulse']} that does not cover them "
                        f"(rerun `make qcrit`)")
    return rec


def qcrit_states(rec, path="the result"):
    """Per stable state (the result's order) at its main pulse: the state's worst over its
    criteria and nodes, {"state", "label", "kind", "result", "qcrit_fc", "node",
    "criterion", "type"}; on a tie the first criterion of the state's list (transient
    before upset).  "result" is "flip", "no flip", "below" or "no node" (no sensitive
    node in that state)."""
    out = []
    summary = rec["summary"][rec["main_pulse"]]
    for key, st in rec["states"].items():
        worst = None
        try:
            crits = [(c, summary[key][c]["min"]) for c in st["criteria"]]
        except (KeyError, TypeError):
            raise CharError(f"{rel(path)}: state {key}: no summary of each of its criteria at pulse "
                            f"{rec['main_pulse']} (rerun `make qcrit`)") from None
        for crit, m in crits:
            if m is None:
                continue
            if not isinstance(m, dict) or not isinstance(m.get("node"), str) or \
                    m.get("result") not in ("flip", "no flip", "below") or \
                    (m["result"] == "flip" and not isinstance(m.get("qcrit_fc"), (int, float))):
                raise CharError(f"{rel(path)}: state {key} {crit}: the minimum {m!r} is none of flip (a number), "
                                f"no flip, below at a node")
            if worst is None or qcrit.order(m) < qcrit.order(worst):
                worst = {**m, "criterion": crit}
        rec_st = {"state": key, "label": st.get("label", key), "kind": st.get("kind")}
        if worst is None:
            out.append({**rec_st, "result": "no node", "qcrit_fc": None, "node": None, "criterion": None,
                        "type": None})
        else:
            out.append({**rec_st, "result": worst["result"], "qcrit_fc": worst.get("qcrit_fc"),
                        "node": worst["node"], "criterion": worst["criterion"], "type": worst.get("type")})
    return out


def qcrit_min(rec, path="the result"):
    """The minimum over every state, node and criterion at the main pulse: {"fc", "at",
    "note"}; fc None with a note when no strike up to the search's top flipped the cell.
    A strike flipping it below the search's bottom has no figure: an error."""
    per = [s for s in qcrit_states(rec, path) if s["result"] != "no node"]
    worst = min(per, key=qcrit.order, default=None)
    pulse = rec["main_pulse"]
    if worst is not None and worst["result"] == "below":
        raise CharError(f"{rel(path)}: {rec['cell']} at {rec['corner']}, state {worst['state']} node {worst['node']} "
                        f"{worst['criterion']}: flips below the search's bottom (spec.yaml hardening.search.q_min_fc "
                        f"{rec.get('search', {}).get('q_min_fc')} fC): no minimum to write")
    if worst is None or worst["result"] == "no flip":
        top = rec.get("search", {}).get("q_max_fc")
        top = f"{top:g}" if isinstance(top, (int, float)) else top
        return {"fc": None, "at": None,
                "note": f"yarcs_qcrit_min_fc: none, no strike up to {top} fC flipped it in any state ({pulse} pulse)"}
    return {"fc": float(worst["qcrit_fc"]), "at": f"{worst['state']} {worst['node']} {worst['criterion']}",
            "note": None}


def qcrit_minima(corner_name, names, qcrit_dir=QCRIT_DIR, spec=None):
    """{cell: qcrit_min() record} of the C-elements among `names` at a corner; at a corner
    outside spec.yaml hardening.corners each has fc None and a note saying so."""
    spec = spec or load_spec()
    h = qcrit.settings(spec)
    out = {}
    for name in names:
        if corner_name not in h["corners"]:
            out[name] = {"fc": None, "at": None, "note": "yarcs_qcrit_min_fc: not measured at this corner "
                                                        "(spec.yaml hardening.corners)"}
            continue
        path = qcrit.out_path(name, corner_name, qcrit_dir)
        out[name] = qcrit_min(load_qcrit(path, name, corner_name, spec), path)
    return out


def write_corner(corner_name, in_dir, out_dir, spec=None, cells=None, qcrit_dir=QCRIT_DIR):
    spec = spec or load_spec()
    out = Path(out_dir) / f"{lib_name(corner_name, spec)}.lib"
    res = results(corner_name, in_dir, spec, cells)
    c2 = [lg.name for lg, _ in res if lg.kind == "seq"]
    return liberty.write_library(corner_name, res, cell_areas(spec), out, spec,
                                 qcrit=qcrit_minima(corner_name, c2, qcrit_dir, spec))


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
