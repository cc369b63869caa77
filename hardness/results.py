"""Reading the critical-charge engine's results (hardness/qcrit.py) for every figure made
from them: each stable state's minimum over its nodes and criteria (the Liberty's
yarcs_qcrit_min_fc, the datasheets, the report), checked first against the result's own
vectors, so a summary that does not follow from them is refused wherever it is read.

  .venv/bin/python -m hardness.results --corner K [--qcrit-dir D]
      writes <qcrit-dir>/minima__<corner>.json: every C-element's minimum at the corner and
      where it is (char/merge.py writes it into the Liberty), or a note (no flip up to the
      search's top; a corner outside spec.yaml hardening.corners)
"""
import argparse
import json
import sys
from pathlib import Path

from char.common import CharError, library, load_spec, rel
from hardness.qcrit import OUT_DIR, order, out_path, settings, summarise


def summary_disagreements(rec):
    """[text] of every (pulse, state, criterion) whose summary in an engine result is not
    what its vectors give (hardness/qcrit.py summarise: each node's figure the minimum over
    its terminals, the state's minimum over its nodes, with node, terminal and type); []
    when it is.  Read as the result holds them, nothing measured again."""
    try:
        sts = list(rec["states"].items())
        again = summarise(rec["vectors"], sts, rec["pulses"])
    except (KeyError, TypeError, AttributeError) as e:
        return [f"the vectors cannot be summarised ({type(e).__name__}: {e})"]
    out = []
    for p, per in again.items():
        held = (rec.get("summary") or {}).get(p)
        if not isinstance(held, dict):
            out.append(f"pulse {p}: no summary")
            continue
        for key, crits in per.items():
            for crit, x in crits.items():
                got = (held.get(key) or {}).get(crit)
                if got == x:
                    continue
                if not isinstance(got, dict):
                    out.append(f"pulse {p}, state {key}, {crit}: no summary")
                elif got.get("min") != x["min"]:
                    out.append(f"pulse {p}, state {key}, {crit}: the summary's minimum is {_txt(got.get('min'))}, "
                               f"the vectors give {_txt(x['min'])}")
                else:
                    out.append(f"pulse {p}, state {key}, {crit}: the summary's node figures differ from the vectors'")
    return out


def _txt(m):
    if not isinstance(m, dict):
        return "none"
    fig = f"{m.get('qcrit_fc')} fC" if m.get("result") == "flip" else m.get("result")
    return f"{fig} at {m.get('node')}"


def load_qcrit(path, cell, corner_name, spec=None):
    """The engine's result of one cell at one corner (hardness/qcrit.py), checked: the cell,
    the corner, the ideal-rail bodies and spec.yaml's main pulse."""
    path = Path(path)
    h = settings(spec or load_spec())
    try:
        rec = json.loads(path.read_text())
    except FileNotFoundError:
        raise CharError(f"{rel(path)}: no critical-charge result of {cell} at {corner_name} (run `make qcrit`, "
                        f"or python -m hardness.qcrit --cell {cell} --corner {corner_name})") from None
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
    bad = summary_disagreements(rec)
    if bad:
        raise CharError(f"{rel(path)}: {cell} at {corner_name}: the summary does not follow from the result's own "
                        f"vectors: {bad[0]}{f' (and {len(bad) - 1} more)' if len(bad) > 1 else ''} (rerun `make qcrit`)")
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
            if worst is None or order(m) < order(worst):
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
    worst = min(per, key=order, default=None)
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


def qcrit_minima(corner_name, names, qcrit_dir=OUT_DIR, spec=None):
    """{cell: qcrit_min() record} of the C-elements among `names` at a corner; at a corner
    outside spec.yaml hardening.corners each has fc None and a note saying so."""
    spec = spec or load_spec()
    h = settings(spec)
    out = {}
    for name in names:
        if corner_name not in h["corners"]:
            out[name] = {"fc": None, "at": None, "note": "yarcs_qcrit_min_fc: not measured at this corner "
                                                        "(spec.yaml hardening.corners)"}
            continue
        path = out_path(name, corner_name, qcrit_dir)
        out[name] = qcrit_min(load_qcrit(path, name, corner_name, spec), path)
    return out


def write_minima(corner_name, qcrit_dir=OUT_DIR, spec=None, cells=None):
    """<qcrit_dir>/minima__<corner>.json of every C-element (a logic cell with a statetable)
    of the cell list (or of `cells`)."""
    spec = spec or load_spec()
    names = [n for n, c in library().items() if c.statetable and (cells is None or n in cells)]
    rec = {"corner": corner_name, "cells": qcrit_minima(corner_name, names, qcrit_dir, spec)}
    out = Path(qcrit_dir) / f"minima__{corner_name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(f".{out.name}.tmp")
    tmp.write_text(json.dumps(rec, indent=1) + "\n")
    tmp.replace(out)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", action="append", required=True)
    ap.add_argument("--qcrit-dir", default=str(OUT_DIR))
    a = ap.parse_args(argv)
    try:
        for c in a.corner:
            print(rel(write_minima(c, a.qcrit_dir)))
    except CharError as e:
        print(f"hardness.results: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
