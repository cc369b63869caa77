"""The report's hardness section: per C-element and stable state the minimum critical charge
(hardness/qcrit.py) at every corner and for every pulse shape, the exposed drain area per node
and the part of it that is sensitive in each state (hardness/drain_area.py), the inverters (ours
and the kit's inv_1, study/qcrit_kit.py) as a reference, the body tie's and the terminals'
side runs and the independent check (hardness/qcrit_check.py).

  report_lines()                 the Markdown section (report/make_report.py)
  table(spec)                    the figures it prints, as data
"""
import json
import math
from pathlib import Path

from hardness import results
from hardness import qcrit, qcrit_check
from char.common import CharError, load_spec, rel

DRAIN_DIR = qcrit.ROOT / "build" / "study" / "drain_area"


def _load(path):
    path = Path(path)
    if not path.exists():
        return None
    return json.loads(path.read_text())


def cells(spec):
    h = qcrit.settings(spec)
    return qcrit.cells(spec) + list(h.get("kit_references") or [])


def state_minima(rec):
    """{state: its minimum over nodes and criteria at the main pulse} (hardness/results.py's
    reading of the engine's result, as the Liberty and the datasheets have it)."""
    return {m["state"]: m for m in results.qcrit_states(rec)}


def fig(m):
    if m is None or m["result"] == "no node":
        return "n/a"
    if m["result"] == "no flip":
        return "no flip"
    if m["result"] == "below":
        return "below the search"
    return f"{m['qcrit_fc']:.1f}"


def sensitive_pairs(rec, key):
    """{(net, type)} struck in a state (the engine's reverse-biased terminals)."""
    return {(v["node"], v["type"]) for v in rec["vectors"] if v["state"] == key}


def sensitive_areas(drain, rec):
    """{state: (n um2, p um2)} of the drain area struck in each state: the drain-area
    record's nets (hardness/drain_area.py, Magic's AD/AS) over the engine record's
    reverse-biased terminals."""
    out = {}
    for key in rec["states"]:
        pairs = sensitive_pairs(rec, key)
        out[key] = tuple(sum(drain["nets"][net][t]["magic"] for net, t_ in pairs if t_ == t and net in drain["nets"])
                         for t in ("n", "p"))
    return out


def table(spec=None):
    """{cell: {corner: engine record}} of every measured cell (missing ones left out)."""
    spec = spec or load_spec()
    h = qcrit.settings(spec)
    out = {}
    for c in cells(spec):
        recs = {k: _load(qcrit.out_path(c, k)) for k in h["corners"]}
        out[c] = {k: r for k, r in recs.items() if r is not None}
    return out


def report_lines(spec=None):
    spec = spec or load_spec()
    try:
        h = qcrit.settings(spec)
    except CharError as e:
        return ["## Critical charge and exposed drain area", "", f"Not built: {e}", ""]
    main = h["main_pulse"]
    cors = list(h["corners"])
    data = table(spec)
    out = ["## Critical charge and exposed drain area", ""]
    if not any(data.values()):
        return out + ["Not built in this run (build/study/qcrit missing: make qcrit).", ""]
    pm = {p["name"]: p for p in h["pulses"]}
    caps = ", ".join(f"{p['name']} {p['tmax_ps']:g} ps" for p in h["pulses"])
    s = h["search"]
    out += [
        f"Every stable state of each cell (from its statetable; a hold is a state its inputs do not force), its "
        f"output driving one extracted {h['load']}. A strike is a double-exponential current Q/(tf - tr) "
        f"(exp(-t/tf) - exp(-t/tr)) at every node with a reverse-biased drain junction in that state's DC "
        f"solution, at each of the node's terminals in the R+C netlist: an "
        f"n-diffusion terminal above {h['threshold_frac']:g} x vdd (current out of the node), a p-diffusion "
        f"terminal below it (current into the node). Transient: the output crosses "
        f"{h['threshold_frac']:g} x vdd; upset (holds): the output on the wrong side upset_ns after the strike. "
        f"The critical charge is the first flip on a grid in log Q from {s['q_min_fc']:g} to {s['q_max_fc']:g} fC "
        f"of 2^{s['steps']} steps (bracket {(s['q_max_fc'] / s['q_min_fc']) ** (1 / 2 ** s['steps']) * 100 - 100:.2f} "
        f"%), found by hardness/search.py from fewer transients than a bisection needs, to the same grid point; a "
        f"transient stops at its crossing; each node's lead terminal (largest AD/AS) is searched, its other "
        f"terminals only below the lead's figure. One ngspice session per cell and corner, one circuit per state "
        f"and terminal; a step cap per pulse ({caps}). Bodies on the "
        f"ideal rails, the strike returned there (hardness/qcrit.py). A node's figure is the minimum over its "
        f"diffusion types, a state's over its nodes and criteria; 'no flip': none at {s['q_max_fc']:g} fC.", ""]
    # ---- the main table
    pmain = pm[main]
    out += [f"### Minimum critical charge per state, fC ({main} pulse: tr {pmain['tr_ps']:g} ps, tf "
            f"{pmain['tf_ps']:g} ps, upset judged {pmain['upset_ns']:g} ns after the strike)", "",
            "| cell | state | " + " | ".join(cors) + " |", "|---|---|" + "---|" * len(cors)]
    for cell, recs in data.items():
        if not recs:
            out.append(f"| {cell} | not built | " + " | ".join("" for _ in cors) + " |")
            continue
        first = next(iter(recs.values()))
        for n, key in enumerate(first["states"]):
            label = first["states"][key]["label"]
            vals = []
            for k in cors:
                b = state_minima(recs[k])[key] if k in recs else None
                vals.append("n/a" if b is None else f"{fig(b)} ({b['node']}, {b['criterion']})")
            out.append(f"| {cell if n == 0 else ''} | {key} {label} | " + " | ".join(vals) + " |")
    out += ["", "Worst node of each cell (main pulse, every state and corner):", ""]
    for cell, recs in data.items():
        worst = None
        for k, r in recs.items():
            for key, b in state_minima(r).items():
                if worst is None or qcrit.order(b) < qcrit.order(worst[0]):
                    worst = (b, k)
        if worst:
            b, k = worst
            out.append(f"- {cell}: {fig(b)} fC at {b['node']} ({b['criterion']}) in state {b['state']} at {k}")
    # ---- the pulse shapes
    pcs = [k for k in cors if k in h["pulse_corners"]]
    for k in pcs:
        names = [p["name"] for p in qcrit.pulses_at(h, k)]
        out += ["", f"### Pulse shapes at {k}: minimum per state and criterion, fC", "",
                f"The cells of spec.yaml hardening.pulse_cells ({', '.join(h['pulse_cells'])}); the others "
                f"at the main pulse only.", "",
                "| cell | state | criterion | " + " | ".join(f"{n} ({pm[n]['tr_ps']:g}/{pm[n]['tf_ps']:g} ps)"
                                                           for n in names) + " |",
                "|---|---|---|" + "---|" * len(names)]
        for cell, recs in data.items():
            r = recs.get(k)
            if not r or any(n not in r["summary"] for n in names):
                continue            # a cell measured at the main pulse only (hardening.pulse_cells)
            first = True
            for key, st in r["states"].items():
                for crit in st["criteria"]:
                    vals = [fig(r["summary"][n][key][crit]["min"]) + f" ({r['summary'][n][key][crit]['min']['node']})"
                            for n in names]
                    out.append(f"| {cell if first else ''} | {key} | {crit} | " + " | ".join(vals) + " |")
                    first = False
    # ---- drain area
    out += ["", "### Exposed drain area per node, um2 (the R+C netlist's AD/AS per net, equal to the GDS's "
            "diffusion by geometry within spec.yaml hardening.drain_area)", "",
            "| cell | node | n | p | sensitive in (tt) |", "|---|---|---|---|---|"]
    for cell in data:
        d = _load(DRAIN_DIR / f"{cell}.json")
        if d is None:
            out.append(f"| {cell} | not built | | | |")
            continue
        r = data[cell].get(cors[0])
        first = True
        for net, x in d["nets"].items():
            if x.get("rail") or not (x["n"]["magic"] or x["p"]["magic"]):
                continue            # a rail, or a net on gates only
            sens = [key for key in (r["states"] if r else []) if any(p[0] == net for p in sensitive_pairs(r, key))]
            out.append(f"| {cell if first else ''} | {net} | {x['n']['magic']:.4f} | {x['p']['magic']:.4f} | "
                       f"{', '.join(s_.split('=')[1] for s_ in sens) or '-'} |")
            first = False
    out += ["", "Sensitive drain area per state at tt, um2 (n / p / total):", ""]
    for cell in data:
        d = _load(DRAIN_DIR / f"{cell}.json")
        r = data[cell].get(cors[0])
        if d is None or r is None:
            continue
        parts = [f"{key.split('=')[1]} {n:.3f} / {p:.3f} / {n + p:.3f}"
                 for key, (n, p) in sensitive_areas(d, r).items()]
        out.append(f"- {cell}: " + "; ".join(parts))
    # ---- the side run and the check
    side = _load(qcrit.OUT_DIR / "body_side.json")
    if side:
        a, b = side["netlist"]["largest"], side["netlist-return"]["largest"]
        out += ["", f"Body tie (side run, {side['cell']} at {side['corner']}, {side['netlist']['vectors']} vectors "
                f"below {side['q_max_fc'] / 1.5:.0f} fC): Magic's body network kept for the devices, the strike "
                f"returned at the rail, moved no figure by more than {abs(a['rel']) * 100:.2f} % ({a['node']}, "
                f"{a['state']}, {a['criterion']}; limit {side['rel_max'] * 100:g} %). Returning the strike through "
                f"that network as well moved figures by up to {b['rel'] * 100:+.1f} % ({b['type']}-strike on "
                f"{b['node']}, {b['state']}, {b['criterion']}): the in-cell network ends at the cell's own label, "
                f"not at a tap cell, so the engine keeps the rails."]
    # ---- every terminal of a node: where another terminal lies below the lead
    low, n_follow = [], 0
    for cell, recs in data.items():
        for k, r in recs.items():
            lead = {(v["state"], v["terminal"], v["criterion"]): v for v in r["vectors"] if v.get("lead") is None}
            for v in r["vectors"]:
                if v.get("lead") is None:
                    continue
                n_follow += 1
                f, l_ = v["pulses"][main], lead.get((v["state"], v["lead"], v["criterion"]), {}).get("pulses", {}).get(main)
                if f and l_ and f["qcrit_fc"] is not None and l_["qcrit_fc"] is not None:
                    low.append((f["qcrit_fc"] / l_["qcrit_fc"] - 1, cell, k, v["state"], v["node"], v["criterion"]))
    if n_follow:
        low.sort()
        big = [x for x in low if x[0] < -0.01]
        w = low[0] if low else None
        out += ["", f"Every terminal of a node ({main} pulse, every cell and corner): Magic's R+C netlist gives each "
                f"device its own terminal node, so a shared or folded drain has several. Of {n_follow} vectors at a "
                f"node's other terminals, {len(low)} lie below the lead's figure"
                + (f", {len(big)} of them by more than 1 %, most {w[0] * 100:+.2f} % ({w[1]} at {w[2]}, {w[3]} "
                   f"{w[4]}, {w[5]})" if w else "") + "; the node's figure is the least over its terminals."]
    chk = []
    for cell, recs in data.items():
        for k, r in recs.items():
            c = _load(qcrit_check.out_path(cell, k))
            if not c:
                continue
            ef = qcrit_check.engine_node_figures(r)
            for v in c["vectors"]:
                e = ef.get((v["state"], v["node"], v["criterion"]))
                if v["qcrit_fc"] is not None and e and e > 0 and not math.isinf(e):
                    chk.append((abs(e / v["qcrit_fc"] - 1), cell, k))
    if chk:
        w = max(chk)
        out += ["", f"Independent check (hardness/qcrit_check.py: a behavioural current source, its own operating "
                f"points and a sweep refined around the crossing): {len(chk)} terminal figures, the engine within "
                f"{w[0] * 100:.2f} % of them at most ({w[1]} at {w[2]}; limit {h['check']['rel'] * 100:g} %)."]
    return out + [""]
